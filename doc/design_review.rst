Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it in numbers from the kit's models. Each finding below gives the failing case, its severity, the fix taken into the plan (or the reason for none), the bench or run that covers it, and what this build shows. R1 to R12 come from the first review, S1 from a second reading of the plan, the F rows from a reading of the first build and the L rows from a reading of the layout plan. The figures are from the CI run of 2026-12-25 (``signoff run`` on ``signoff/napquad.toml`` and ``signoff/napquad_core.toml``), with the whole circuit on the extracted core, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 14 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - This build
   * - R1
     - A symmetrical OTA has three 1:1 mirrors in the Gm path. Sized for matching their poles sit near 3.5 MHz (about 1.1° of lag at ff_hot), sized for speed the ratio's 3σ reaches 0.5 dB.
     - blocks phase or ratio
     - ``ota_deg`` is a folded cascode with one mirror in the signal path, so matching comes from Rs and the pair.
     - ``ota`` bench, ``amplitude_ratio``, ``phase_error``
     - Excess phase of OTA2's path (from N) 0.052 to 0.091°, met (the bench read the P path until this build). Gm σ/mean 0.42 %. Ratio −0.131 dB at 3σ, phase error 0.074 to 0.222° on the extracted core.
   * - R2
     - PFET diode loads on the NFET pair leave its drains at 0.39 V at ss_cold, and the pair leaves saturation.
     - blocks every row at ss_cold
     - The fold holds the pair's drains near VDD − 0.25 V.
     - ``osc`` at ss_cold
     - Every whole-circuit row met at ss_cold (40.72 kHz, 0.074°, 0.293 %), and every block bench works at all seven crossings (``make crossings``).
   * - R3
     - gm3 taking the full node-1 swing needs a 20 to 45 nA tail with a 67 mV linear range, so its current carries 26 % h3 and THD nears 1 %.
     - blocks THD
     - gm3 takes its input from a tap of R at 1/4 from VCM.
     - ``gm3`` bench, ``thd``
     - h3 of the gm3 current 2.7 to 3.9 %, THD 0.28 to 0.36 %.
   * - R4
     - With the AGC zero acting on VREF − detector, a 20 mV VREF step overshoots 24 % at 60° of margin. Measured against the amplitude the row would pass a poor loop.
     - blocks agc_stability
     - The zero is driven from the detector output alone, and overshoot_pct is relative to the step.
     - ``agc`` bench, ``agc_loop`` bench, measurement tests
     - Overshoot 0.03 to 0.11 % in the whole circuit and 0.13 to 6.4 % around the behavioural envelope.
   * - R5
     - A preset at the top of the gm3 range winds up during growth (VO1 near 360 mV), growth from noise is undefined, and re-enable leaves charge on C2.
     - blocks settling
     - Node 2 is parked at VREF while EN is low, gm3 is preset near 1.5·G1, and the AGC control is clamped at both ends.
     - ``settling``, ``reenable``, ``agc_range`` benches
     - Settling 0.40 to 0.46 ms, re-enable 0.42 to 0.49 ms, preset 149 to 158 nA, clamps 12 to 19 nA and 347 to 350 nA.
   * - R6
     - A rectifier charging a hold capacitor conducts only at the peak and needs about 60 mV more drive than its DC replica, so VO1 would settle near 260 mV.
     - blocks amplitude
     - The replica runs at the rectifier's peak current density.
     - ``peakdet`` bench, ``amplitude``
     - Detector error −0.84 to 0.54 mV, amplitude 197.9 to 201.0 mV.
   * - R7
     - At the crossings of passives against temperature RC spans 0.75 to 1.31, wider than the 1.67 of the frequency window, so no resistor-degenerated Gm holds it there.
     - blocks frequency at the crossings, outside CI
     - None in the architecture, which fixes a degenerated OTA. The typical frequency is centred on the locked corners, and the crossings are run and a miss is listed.
     - crossing runs, ``frequency``
     - 40.72 to 57.39 kHz at the locked corners on the extracted core, 8.6 % and 8.9 % inside the window. At the crossings 36.55 to 63.64 kHz, missed at ss, 1.7 V, 0 °C, low passives and at ff, 1.7 V, 70 °C, high passives (listed).
   * - R8
     - The ratio budget sits at 0.28 dB, and thirty samples know σ only to ±13 %. The follower gain mismatch was left out.
     - costs margin
     - Gm σ ≤ 1.0 %, follower gain σ ≤ 0.2 %, and a dummy MIM on node 2 matches node 1's extra capacitance.
     - ``amplitude_ratio``, ``ota_gm_match``
     - Mean −0.037 dB, σ 0.032 dB, −0.131 dB at 3σ on the extracted core. The core's admittances give −0.004 to 0.001 dB over the corners, so about 0.03 dB of the mean arises outside them and is not traced yet.
   * - R9
     - Z swings ±282 mV at the amplitude window's edge, so the tail and follower stacks need Vgs ≤ 0.57 V at ss_cold.
     - costs margin
     - Z is budgeted at ±250 mV with a follower gain ≥ 0.95, body tied to source in an isolated p-well.
     - ``follower`` bench, ``osc`` at ss_cold
     - Gain 0.948 to 0.951, open at tt (0.94997) and ff_hot. A wider follower meets it but raises the phase error.
   * - R10
     - A second configuration of kind analog that includes the kind-models limits file stops the tool.
     - blocks the layout's sign-off
     - The analog configuration carries its own corners and one row on the core.
     - ``signoff run`` on both configurations
     - ``signoff/napquad_core.toml`` has its own corners and three rows on the core, and passes (SIGNOFF PASS).
   * - R11
     - The model's parameters held no node capacitance. C1 measures 11.3 pF at ss_cold and 8.8 pF at ff_hot, so a 10 pF model is 12 % off.
     - blocks model_agreement
     - A core bench measures C1 and C2 at each corner for the model. R is drawn 0.35 µm wide.
     - ``model_agreement``
     - R is sixteen 0.35 × 202 µm units. The model bench measures C1 and C2 on the extracted core at each corner (10.65 pF at tt, 11.91 pF at ss_cold, 9.47 pF at ff_hot) with Gm1, Gm2, G1, G2, gm3 and the follower gains, and the model's frequency is 0.55 % above the transistors' at tt, 0.52 % at ss_cold and 0.58 % at ff_hot. With linear OTAs it was 1.6 % above at tt, because each OTA's Gm falls about 1 % at the regulated swing, so the model carries each OTA's compression, measured on the same bench.
   * - R12
     - About 55 transient runs, 30 of them mismatch samples, fit 30 minutes on 8 cores only if one ``osc`` run stays under about 3.5 CPU-minutes.
     - costs CI time
     - ``ratio`` starts from the parked state, and planted faults aim at the short block benches.
     - CI wall time
     - One ``osc`` run took 51 s on one core with the extraction. The model bench, whose transistor oscillator runs beside the model, takes about 45 s a corner, and the planted fault of the bias mirror aims at its ``gm_balance`` row rather than at the 30-sample row. The whole CI run, with the layout, the model, both configurations, their three faults and the standard-library run, took 6 min 29 s on 8 cores in a clean clone (2026-12-25).
   * - S1
     - A degenerated Gm cannot be tuned from 10 to 100 kHz by its bias. With x = gm·Rs/2 = 3 an unlimited tail raises Gm only 1.33 times, and 10 kHz needs about 17 times less bias, which leaves the gm3 tail below what 200 mV on 10 pF needs.
     - blocks the later trim
     - The trim is a current-gain stage after the degenerated pair with its ratio set by a trim current, checked for range, headroom and distortion at 10 and 100 kHz before the core is drawn.
     - trim benches, when the trim is built
     - The case holds. The ``ota`` bench at tt, run on 2026-12-25 with its bias current scaled in a copy of the deck, gives Gm = 3.13 µS at 250 nA, 3.43 µS at twice and 3.59 µS at four times that (14.5 µA for the OTA), and 0.91 µS at 1/17. The frequency would then span about 14 to 56 kHz. The trim is not built yet (listed).
   * - F1
     - The amplitude ratio's mean is −0.12 dB, systematic. Gm1/Gm2 = 0.982 because the split tails' output conductance adds to Gm on the folded side and takes from it on the other, and C1/C2 = 1.011 from R's poly and gm3 on node 1.
     - costs margin on ratio
     - Each split tail gets a cascode (a pair unit on BIAS), and node 2 gets MIM units sized on the extracted core.
     - core admittance bench (``systematic_ratio``), ``amplitude_ratio``
     - Gm1/Gm2 within 0.04 % at every corner, C1/C2 10.654/10.650 pF at tt. Systematic ratio −0.004 to 0.001 dB, whole-circuit mean −0.037 dB.
   * - F2
     - At the slow, cold, low-passive crossing the frequency is about 65 kHz and at the typical, hot, high-passive one about 38 kHz.
     - misses frequency at two crossings, outside CI
     - See L3. The crossings are run and recorded, and each miss is listed.
     - ``make crossings``
     - 63.64 kHz (ss, 0 °C, low) and 36.55 kHz (ff, 1.7 V, 70 °C, high) missed, 37.52 kHz at tt, 70 °C, high passives now inside. Listed.
   * - F3
     - The datasheet's phase formula added Cc/C2, while coupling from node 1 to node 2 is a lag.
     - wrong sign in a document
     - The formula and the budget subtract it.
     - datasheet
     - Corrected.
   * - F4
     - With EN low the IP still draws 15.5 µA at tt, because the followers stay biased through their loads.
     - undocumented
     - A standby bench gives the figure in the datasheet.
     - standby bench
     - The standby bench gives 15.53 µA at tt, 14.62 µA at ss_cold and 16.69 µA at ff_hot, of which 14.33 µA at tt flows into the two loads. The datasheet gives it, and the project's own row ``standby_current`` holds it to 20 µA.
   * - F5
     - The follower's single 200 µm device has no bin in the kit's standard ngspice library.
     - blocks any user of the standard library
     - The follower is ten 20/1 units, and ``make stdlib`` runs the whole circuit through that library in CI.
     - ``make stdlib``
     - Runs, 45.58 kHz, 0.067°, 211.8 mV at tt. That library gives each ``res_high_po_0p35`` segment about 3.6 kΩ more, so Rs is 12 % higher there.
   * - L1
     - N2 has no DC level of its own once the park switch opens, so an AC bench that drives N1 and reads N2 sits at a rail, and a layout slip needs about 150 fF to cross the 1.0° row.
     - blocks the core's row and the layout fault
     - The core's bench holds both nodes and measures admittances at 50 kHz, and Cc has its own 10 fF row.
     - ``signoff/napquad_core.toml``
     - Integrator phase 0.064 to 0.133°, Cc 4.27 to 4.38 fF. The layout fault is caught by LVS.
   * - L2
     - Magic extracts the metal4 over each MIM unit as 55 fF more at full coverage, 4.4 % on C1 and C2.
     - blocks model agreement, costs frequency margin
     - Top-plate coverage 20 %, C1 and C2 measured on the extracted core, the frequency centred there.
     - core admittance bench, ``frequency``
     - C1 and C2 are 3.5 % above the schematic at tt with all wiring. RS was shortened to 236.8 µm to centre the extracted frequency. The model takes C1 and C2 from the extracted core alone, and agrees with the transistors within 0.58 % at every corner (R11).
   * - L3
     - Raising gm·Rs/2 to cut the temperature drift widens the crossing spread, because Rs spans more than 2/gm across the extremes.
     - the proposed fix fails
     - Dropped. The crossings are listed and left to the trim.
     - ``make crossings``
     - Crossing spread 1.74 with gm·Rs/2 near 4.3.
   * - L4
     - The trim's steering pair moves Gm by about 1.5 % per mV of its offset, and a matched pair puts 0.3 to 0.4 pF on the fold node.
     - blocks ratio once the trim lands
     - The steering pair is sized from the ratio budget and its fold pole is run at 10, 50 and 100 kHz before the core is redrawn.
     - trim benches, later
     - Not built yet (listed).
   * - L5
     - The generator draws R's 808 µm units as single bars, so the core cannot fit 0.1 mm².
     - costs area
     - R is sixteen 202 µm units, in the schematic too.
     - core area
     - 86,089 µm².
