Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it in numbers from the kit's models. Each finding below gives the failing case, its severity, the fix taken into the plan (or the reason for none), the bench or run that covers it, and what this build shows. R1 to R12 come from the first review, S1 from a second reading of the plan. The figures are from ``signoff run signoff/napquad.toml`` of 2026-12-25 on the schematic, unless the row names another run.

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
     - Excess phase 0.139 to 0.141°, above the block's own 0.12° (open). Gm σ/mean 0.35 %. Ratio −0.210 dB at 3σ, phase error 0.077 to 0.201°.
   * - R2
     - PFET diode loads on the NFET pair leave its drains at 0.39 V at ss_cold, and the pair leaves saturation.
     - blocks every row at ss_cold
     - The fold holds the pair's drains near VDD − 0.25 V.
     - ``osc`` at ss_cold
     - Every whole-circuit row met at ss_cold (41.25 kHz, 0.077°, 0.283 %). The crossing runs are not done yet.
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
     - 41.25 to 58.13 kHz at the locked corners. The crossing runs are not done yet (listed).
   * - R8
     - The ratio budget sits at 0.28 dB, and thirty samples know σ only to ±13 %. The follower gain mismatch was left out.
     - costs margin
     - Gm σ ≤ 1.0 %, follower gain σ ≤ 0.2 %, and a dummy MIM on node 2 matches node 1's extra capacitance.
     - ``amplitude_ratio``, ``ota_gm_match``
     - 3σ worst −0.210 dB (mean −0.12 dB, σ 0.030 dB). The mean is above the plan's 0.05 dB.
   * - R9
     - Z swings ±282 mV at the amplitude window's edge, so the tail and follower stacks need Vgs ≤ 0.57 V at ss_cold.
     - costs margin
     - Z is budgeted at ±250 mV with a follower gain ≥ 0.95, body tied to source in an isolated p-well.
     - ``follower`` bench, ``osc`` at ss_cold
     - Gain 0.948 to 0.951 (open at tt and ff_hot). A wider follower meets it but raises the phase error.
   * - R10
     - A second configuration of kind analog that includes the kind-models limits file stops the tool.
     - blocks the layout's sign-off
     - The analog configuration carries its own corners and one row on the core.
     - ``signoff run`` on both configurations
     - Not built yet, the core is not drawn (listed).
   * - R11
     - The model's parameters held no node capacitance. C1 measures 11.3 pF at ss_cold and 8.8 pF at ff_hot, so a 10 pF model is 12 % off.
     - blocks model_agreement
     - A core bench measures C1 and C2 at each corner for the model. R is drawn 0.35 µm wide.
     - ``model_agreement``
     - R is 0.35 µm wide. The model is not built yet (listed).
   * - R12
     - About 55 transient runs, 30 of them mismatch samples, fit 30 minutes on 8 cores only if one ``osc`` run stays under about 3.5 CPU-minutes.
     - costs CI time
     - ``ratio`` starts from the parked state, and planted faults aim at the short block benches.
     - CI wall time
     - One ``osc`` run takes about 35 s, the whole CI run 1 min 58 s (2026-12-25).
   * - S1
     - A degenerated Gm cannot be tuned from 10 to 100 kHz by its bias. With x = gm·Rs/2 = 3 an unlimited tail raises Gm only 1.33 times, and 10 kHz needs about 17 times less bias, which leaves the gm3 tail below what 200 mV on 10 pF needs.
     - blocks the later trim
     - The trim is a current-gain stage after the degenerated pair with its ratio set by a trim current, checked for range, headroom and distortion at 10 and 100 kHz before the core is drawn.
     - trim benches, when the trim is built
     - The case holds. The ``ota`` bench at tt, run on 2026-12-25 with its bias current scaled in a copy of the deck, gives Gm = 3.13 µS at 250 nA, 3.43 µS at twice and 3.59 µS at four times that (14.5 µA for the OTA), and 0.91 µS at 1/17. The frequency would then span about 14 to 56 kHz. The trim is not built yet (listed).
