Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it in numbers from the kit's models. Each finding below gives the failing case, its severity, the fix taken into the plan (or the reason for none), the bench or run that covers it, and what this build shows. R1 to R12 come from the first review, S1 from a second reading of the plan, the F rows from a reading of the first build and the L rows from a reading of the layout plan. The figures in this first table are those of the first drawing of the core, from its CI run of 2026-12-25 at commit 6efc7b5 (``signoff run`` on ``signoff/napquad.toml`` and ``signoff/napquad_core.toml``), with the whole circuit on the extracted core, unless the row names another run. The second core's figures are in the table that follows it.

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

Second core
-----------

The first build and its drawn core were read again as netlists, waveforms and layout, with the detector's loops stepped and the THD and headroom split by device (G rows), and the plan for the trim was worked by hand (T rows). The second core answers the G rows, T3 and T6. The other T rows are cases that the frequency trim must cover, and their column says so. The figures are from the sign-off run of the second core (``signoff run`` on both configurations at commit b44575f, 2026-12-25), with the whole circuit on the extracted core, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 14 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - This build
   * - G1
     - With EN tied to VDD and a 20 µs supply ramp the park, the detector resets and the AGC preset never act. The loop starts near 580 mV and settles in 2.1 to 3.4 ms, and at ff_hot it dies for 1 ms and restarts.
     - blocks settling from power-up
     - A supply-good hold (``poweron``) keeps the internal enable low until VDD has passed VCM × 11/7 and the bias is up, then releases the park, the detector and the AGC preset in their usual order.
     - ``powerup`` and ``poweron`` benches
     - Settled 0.563 to 0.623 ms after VDD reaches 95 % with a 20 µs ramp, 0.511 ms with a 1 ms ramp at tt, amplitude 198.6 to 201.8 mV. Threshold 1.571 to 1.572 V rising with 39 mV of hysteresis, release 98 to 126 µs after the internal enable.
   * - G2
     - The MIM top plates' edges lie 0.95 µm from the other node's metal4 buses, so about 8 to 10 fF of N1 to N2 coupling is missing from the 4.3 fF that Magic extracts.
     - hides a miss of the coupling row
     - The capacitor rows are 35.6 µm apart, so every node bus keeps 4.7 µm from the other node's plates, and the hand figure stands beside the coupling row.
     - ``coupling`` row with its hand figure
     - Cc 1.88 to 1.98 fF extracted. 150 µm of N1 and 177 µm of N2 face the other node's plates at 4.7 µm, about 6.3 aF/µm by the same 2-D solve that gives 31 aF/µm at 0.95 µm, so about 2.0 fF more on silicon.
   * - G3
     - OTA2 is a translated copy of OTA1 and each pair sits in the other OTA's half, so the fold wiring (about 69 fF per OTA) sets two thirds of the integrator phase error.
     - costs phase margin
     - One OTA drawn once and mirrored about the axis, each pair in its own half, fold and Z routed inside the OTA.
     - ``integrator_phase``, ``phase_error``
     - Fold wiring 39.4 fF per OTA. Integrator phase 0.010 to 0.074°, phase error 0.022 to 0.054° (0.074 to 0.222° on the first drawing).
   * - G4
     - VO1's THD is 0.29 to 0.45 % and VO2's 0.40 to 0.51 %: node 1 carries H2 of unknown source and gm3's H3, and the follower adds H2 from its load current swing.
     - costs margin
     - Super source follower, gm3 on R's tap at 1/8 with twice its tail, and node 1's H2 traced to the OTAs' systematic offset and removed (see the failure note on node 1's second harmonic).
     - ``thd_vo2``, ``thd_target``, ``thd_vo2_target``, ``follower_thd``, ``gm3_h3``, ``node1_h2``
     - THD 0.093 to 0.139 % at VO1 and 0.113 to 0.145 % at VO2, inside the 0.15 % targets. The follower's own THD is 0.038 to 0.051 %, over its 0.05 % row at ss_cold (listed). gm3's h3 0.67 to 0.98 %, node 1's H2 −68 to −78 dBc.
   * - G5
     - With EN low the IP draws 15.5 µA, 14.3 µA of it into the loads.
     - costs standby power
     - EN low turns off the followers (outputs at VSS), the OTAs, gm3, the detector and the AGC's reference.
     - ``standby_current`` (at most 1 µA, the IREF source excluded)
     - 0.21 to 5.7 nA.
   * - G6
     - The AGC's reference follows the supply, so 20 mV at 1 kHz on VDD modulates the amplitude by 2.7 %.
     - costs supply rejection
     - The reference is mirrored from the AGC's bias input.
     - ``supply_am``
     - AM 0.13 to 0.28 % and FM 5.5 to 6.5 Hz, against the 2.7 % and 23 Hz that the review found on the first build.
   * - G7
     - No row shows the stability of the detector's two loops.
     - a required showing is missing
     - The step bench is kept as rows.
     - ``detector_step``, ``replica_step``
     - Detector 0.32 to 0.64 %, replica 2.5 to 4.8 % for 2 mV steps.
   * - G8
     - Each Z spine runs beside bias spines, and one follower sink row has no end dummy.
     - costs margin
     - A VSS track beside each Z spine, end dummies on every row of units.
     - the second drawing
     - Every Z spine has VSS on one side and VDD on the other. N1 to ncas 0.24 fF and N1 to BO1 below 0.2 fF (6.3 and 6.2 fF before). Every row of units has end dummies, the followers' multi-finger devices included (two dummy fingers on OUT beside MF, a short unit on XC at each end of the compensation capacitors).
   * - G9
     - The layout script had grown into a channel router with a packer and a column stacker.
     - against the rule of a short script
     - Rows and straight local routes, offsets read from each placed cell's box.
     - the second drawing
     - No router, packer or stacker, and ring offsets are read from the boxes. The script is 758 lines against about 400 (listed), because the mirrored subcells, the shared channel's upper and lower tracks and the new follower's tables take the room.
   * - G10
     - Magic counts the metal4 strap over each MIM unit as capacitance to the bottom plate, so the extracted C1 and C2 read about 1 % high.
     - minor, a known bias
     - The datasheet says so, and the model takes the extracted values.
     - datasheet
     - Stated in the datasheet's Layout section. The model agrees within 0.34 to 0.37 %.
   * - T1
     - A steering pair in place of the PFET cascode leaves Z without cascode gain, 9 to 15 MΩ, 1.1 to 1.9° at 50 kHz.
     - blocks phase_error once the trim lands
     - NFET steering between the pair's drain and the fold node, with the PFET cascode kept.
     - trim benches
     - Trim not built yet (listed).
   * - T2
     - The AGC's proportional path is a capacitor ratio, so scaling only the integrator's current by α leaves the crossover near 2.3 kHz and the margin at 47° at 10 kHz.
     - blocks the AGC's overshoot at the trim's ends
     - The whole AGC gain scales by α, or one crossover near 1 kHz holds 70° at 10 kHz.
     - AGC rows at 10 and 100 kHz
     - Trim not built yet (listed).
   * - T3
     - The super source follower's local loop into 10 pF has ζ of 0.10 to 0.15 with 0.5 pF at its internal node.
     - blocks the follower's overshoot row
     - X is compensated by 36 kΩ in series with 3.2 pF of MOS capacitance to VDD, with 1 pF from the far side to OUT, since a bare capacitor needed about 26 pF and cost 0.28 % HD2.
     - ``follower_overshoot``, ``follower_thd``
     - Overshoot 7.6 to 9.8 % (11.1 % at the ff, 1.9 V, 0 °C, high-passives crossing, listed). THD 0.038 to 0.051 %, listed at ss_cold.
   * - T4
     - With PFET steering the supply reaches 58 to 60 µA.
     - leaves no margin on supply_current
     - NFET steering needs no extra fold current.
     - ``supply_current`` with the trim
     - Trim not built yet. Today 35.0 µA at tt.
   * - T5
     - With σ of the steering pair's offset at 0.5 mV, the ratio's mean + 3σ at 10 kHz reaches 0.30 dB.
     - costs ratio margin
     - σ of each pair's offset at most 0.3 mV.
     - 30-sample ratio at 10, 50 and 100 kHz
     - Trim not built yet. Today −0.117 dB at mean − 3σ at 50 kHz.
   * - T6
     - The followers' channel charge lifts node 2 by 0.11 V when they turn on after the park has opened.
     - costs start-up margin
     - The park and a hold of node 1 at VCM open on REL, about 110 µs after the followers are up (1.3 to 1.5 µs).
     - ``settling``, ``reenable``, ``powerup``
     - The new follower returns 0.50 to 0.58 pC to its input when it turns on, taken by VREF and VCM through the switches. Settling 0.560 to 0.634 ms, re-enable 0.609 to 0.631 ms.
   * - T7
     - At α = 0.9 the slowest crossing reaches only 99.9 kHz.
     - costs trim range
     - α from 0.045 to 0.93.
     - trim range rows
     - Trim not built yet (listed).
   * - T8
     - The macro plan named the 5 MΩ coupling resistor, while the trim needs a corner below 1.4 kHz.
     - wrong in the plan
     - The coupling network is sized for the trim.
     - detector error at 10 kHz
     - Trim not built yet (listed).

Clean start and any load
------------------------

The second core was run on a clean clone and then under conditions that its benches did not cover: starts from EN and from the supply, VCM made from the supply, and outputs loaded by 10 pF alone. Every start overshot by a third, a common way of making VCM defeated the power-on hold, and the THD with 10 pF alone missed the specification at ss_cold. The S rows below are those findings. The S1 of the first table is an earlier finding on the trim and is not the same case. The figures are from the sign-off run of this build (``signoff run`` on both configurations at commit e56f837, 2026-12-25), with the whole circuit on the extracted core (the core now drawn with the class-AB follower), unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 14 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - This build
   * - S1
     - Every start (EN, power-up, an EN glitch, a dip of VDD) reached 262 to 270 mV, 31 to 35 % above the final amplitude, about 0.1 ms after the release, and the AGC needed 0.3 ms more to pull it back. The park starts the loop at the target, and gm3's preset of about 1.5·G1 from a fixed share of the bias current made it grow.
     - costs settling and an excitation 35 % high at every start
     - The preset tail comes from a beta-multiplier reference across five of R's own 202 µm poly units, so it follows UT over R's poly and gm3·R at the preset stays near 1.2. The AGC's ZP sink now lets go at the AGC's enable, so G1 leaves the preset within about 2 mV of VR.
     - ``agc_preset`` (gm3·R), ``start_overshoot``, ``powerup_overshoot``, ``settling_target``, ``powerup_settling_target``
     - gm3·R at the preset 1.177 (tt), 1.167 (ss_cold), 1.201 (ff_hot). Start overshoot 1.14, 0.09 and 9.37 % on ``osc`` and 1.48, 0.12 and 8.90 % on ``powerup``. Settling from EN 0.159, 0.225 and 0.387 ms, from the supply 0.158, 0.248 and 0.384 ms. ff_hot has the least margin, because its preset is the highest.
   * - S2
     - With VCM = VDD/2 from a divider and EN tied to VDD, the comparison of 7/11·VDD with VCM is true at any supply, the internal enable rose near 0.8 V and REL followed at once. The loop started near 580 mV and settled 1.6 ms after VDD reached 95 % at tt, and was still far off at 2.5 ms at ss_cold and ff_hot.
     - blocks settling from power-up for a common way of making VCM
     - The hold has a supply level of its own (a PFET and an NFET diode against a tap of its divider, with hysteresis), and its release timer is shorted while ENI is low, so REL lags ENI by the full delay at any supply. Two lvt PFETs on REL park node 2 at VREF and node 1 at VCM, because the core's regular park switch barely conducts with VREF near 1.05 V.
     - ``por_level_midrail``, ``por_release_midrail``, ``powerup_midrail`` rows
     - Level with VCM = VDD/2 at 1.375, 1.437 and 1.326 V, ENI to REL 112.5, 132.2 and 95.2 µs. Settled 0.179, 0.248 and 0.384 ms after VDD at 95 % with a 20 µs ramp, 0.426 ms with a 1 ms ramp at tt, amplitude 198.6 to 201.7 mV, overshoot 1.03 to 8.36 %. The rows with VCM at 1.0 V are unchanged (rise 1.571 to 1.572 V).
   * - S3
     - With 10 pF and no resistor on each output, VO1's THD was 0.90 % (tt), 1.01 % (ss_cold) and 0.65 % (ff_hot), because the super source follower's PFET kept only 0.25 µA and cut off once a cycle.
     - the THD limit is missed with a load lighter than the specification's
     - A class-AB output. The sink (12 units) follows node X through 3.6 pF of MIM with its DC from its own 250 nA diode through 0.8 MΩ of poly, so it falls as the output PFET rises. The X source is 10 units (2.5 µA), the PFET has 2 kΩ in its source, and X is compensated again (28 kΩ, 16 accumulation units, 18 × 18 µm to OUT). Cutting the NFET follower's current alone was tried first and failed (the failure note on the capacitive load).
     - ``follower_thd_cap``, ``follower_thd_cap_100k``, ``follower_thd_100k``, ``capload_thd``, ``capload_thd_vo2``, ``capload_phase_error``
     - Follower THD into 10 pF alone 0.014 to 0.018 % at 50 kHz and 0.029 to 0.044 % at 100 kHz, into the specification's load 0.015 to 0.043 % at 100 kHz and 0.004 to 0.015 % at 50 kHz, so ``follower_thd`` is met again. Whole circuit with 10 pF alone: THD of VO1 0.107 to 0.132 %, of VO2 0.091 to 0.129 %, phase error 0.021 to 0.054°. The follower draws 9.94 µA at tt with its load.
   * - S4
     - ``layout/core.tcl`` holds the OTA, the follower and the core in one file with one set of track procedures, against the rule of a short script a block.
     - against the rule of a short script a block
     - One script a drawn block and one small file of drawing primitives, when the macro is drawn.
     - read at the review of the macro
     - The follower was redrawn in the same script, which went from 758 to 753 lines. The split waits for the macro and stays listed.
   * - S5
     - The datasheet gave VCM as 1.0 V only.
     - a range a user needs is not stated
     - The datasheet states VCM from VDD/2 to 1.0 V.
     - the ``powerup_midrail`` rows
     - Stated, with the hold's behaviour for each case, since the ``powerup_midrail`` rows are met at every corner.
   * - S6
     - The datasheet omitted where the 100 kΩ load returns; returned to VCM, the followers must sink it and cannot.
     - a user's condition is not stated
     - The load row names VSS; the buffer's description warns.
     - datasheet
     - Stated.
