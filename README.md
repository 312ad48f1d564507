# napquad

napquad is a 50 kHz quadrature sine source on SKY130 for the bioimpedance front end of a body-composition chip. Two resistor-degenerated OTAs charge two grounded 10 pF MIM capacitors in a two-integrator loop, and each node is buffered by a source follower (VO1, VO2). A 3 MOhm res_high_po resistor R loads node 1, and a small cross-coupled OTA (gm3) cancels that loss. The amplitude loop rectifies VO1 against VREF − VCM and trims only the tail current of gm3, so the oscillation frequency, sqrt(Gm1·Gm2/(C1·C2))/2π, does not move when the amplitude is regulated.

```
             +------------------------------- core ---------------------------------+
             |                                                                      |
             |   node 2 --> P  ota_deg 1  Z --> node 1 --> N  ota_deg 2  Z --> node 2 |
             |       VCM --> N                   VCM --> P                          |
             |                                                                      |
             |   node 1: C1, R to VCM (tap at 1/8), gm3 from the tap, hold to VCM   |
             |   node 2: C2, dummy cap, park switch to VREF                          |
             |   follower 1: node 1 --> VO1          follower 2: node 2 --> VO2      |
             +----------------------------------------------------------------------+
  VO1 --> peakdet (VO1 peak against VREF - VCM) --> agc (integrator, zero, clamps) --> ITAIL of gm3
  IREF --> bias (six 250 nA outputs)
  EN --> poweron (EN and VDD high enough) --> ENI: bias and followers on --> REL: nodes released, OTAs, gm3, detector and AGC on
```

Each follower is a super source follower: an LVT NFET follower whose current is held constant, with a PFET that supplies the load and a class-AB sink that follows the PFET's gate, so the load current no longer modulates the follower's Vgs and neither output device cuts off into 10 pF alone. While EN is low everything is off, the outputs sit at VSS, node 2 is held at VREF and node 1 at VCM. A supply-good hold (`poweron`) waits for EN, for VDD above about 1.57 V with a steady VCM of 1.0 V, and for VDD above a level of its own (1.33 to 1.44 V) when VCM follows the supply. It turns on the bias and the followers, and 95 to 140 µs later raises REL, which releases both nodes with gm3·R preset to about 1.2 from a reference that follows R's poly. The loop therefore starts at the target amplitude without a noise kick and stays within 10 % of it, also when EN is tied to VDD.

## Results

The whole-circuit figures below simulate the drawn core as Magic extracts it (capacitance only), with `poweron`, `peakdet`, `agc` and `bias` as transistor schematics with junction areas and estimated wire loads. signoff's own table labels those runs "on the schematic", because they contain schematic cells. All figures were made by `signoff run` on `signoff/napquad.toml` and `signoff/napquad_core.toml` at commit e56f837 on 2026-12-25, with the core drawn with the class-AB follower, the start that tracks G1 and the hold that works with VCM from the supply. Both configurations end in SIGNOFF PASS. The corners are tt (1.8 V, 27 °C), ss_cold (1.7 V, 0 °C, high passives) and ff_hot (1.9 V, 70 °C, low passives).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| phase_error (deg) | ≤ 1.0, extracted | 0.016 | 0.050 | 0.034 | met, extracted core |
| phase_error_stretch (deg) | ≤ 0.3 at tt, extracted | 0.016 | | | met, extracted core (stretch) |
| amplitude_ratio (dB) | ±0.3, mean and 3σ of 30 samples | −0.129 worst | | | met, extracted core |
| frequency (kHz) | 37.5 to 62.5 | 48.64 | 41.07 | 58.09 | met, extracted core |
| thd (%) | ≤ 1.0 | 0.106 | 0.110 | 0.126 | met, extracted core |
| amplitude (mV) | 160 to 240 | 200.5 | 201.7 | 198.6 | met, extracted core |
| settling (ms) | ≤ 1.0 | 0.159 | 0.225 | 0.387 | met, extracted core |
| supply_current (µA) | ≤ 60 at tt | 35.5 | | | met, extracted core |
| function_tt (cycles) | ≥ 15 at tt | 23 | | | met, extracted core |
| function (cycles) | ≥ 15 | 23 | 19 | 28 | met, extracted core |
| agc_stability (%) | ≤ 10 | 0.62 | 0.67 | 0.59 | met, extracted core |
| model_agreement (%) | ≤ 3 | 0.362 | 0.370 | 0.345 | met, model against the extracted core |

The second core adds the rows below to the whole circuit, all on the extracted core. The power-up rows ramp VDD from 0 V with EN tied to VDD through 1 kΩ and count from VDD at 95 %. The standby figure excludes the IREF source's own current, because the standby bench feeds IREF from a supply of its own. The midrail rows make VCM from the supply (VDD/2 through a 2 kΩ/2 kΩ divider with 100 pF at the pin, VREF 0.2 V above it through 10 kΩ), and the capload rows load each output with 10 pF alone. The start overshoot is the largest whole-cycle amplitude of VO1 after the release over the final amplitude.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| thd_vo2 (%) | ≤ 1.0 | 0.094 | 0.088 | 0.121 | met |
| thd_target, VO1 (%) | ≤ 0.15 | 0.106 | 0.110 | 0.126 | met |
| thd_vo2_target (%) | ≤ 0.15 | 0.094 | 0.088 | 0.121 | met |
| powerup_settling, 20 µs ramp (ms) | ≤ 1.0 | 0.158 | 0.248 | 0.384 | met |
| powerup_amplitude, 20 µs ramp (mV) | 160 to 240 | 200.5 | 201.7 | 198.6 | met |
| powerup_settling_slow, 1 ms ramp (ms) | ≤ 1.0 at tt | 0.101 | | | met |
| powerup_amplitude_slow, 1 ms ramp (mV) | 160 to 240 at tt | 200.5 | | | met |
| standby_current (µA), EN low, loads included | ≤ 1 | 0.0003 | 0.0002 | 0.0086 | met |
| supply_am (%), 20 mV at 1 kHz on VDD | ≤ 0.5 | 0.227 | 0.341 | 0.176 | met |
| reenable (ms), EN low for 50 µs | ≤ 1.0 | 0.198 | 0.270 | 0.420 | met |
| start_overshoot (%), largest cycle after the release over the final amplitude | ≤ 10 | 1.14 | 0.09 | 9.37 | met |
| settling_target (ms), from EN | ≤ 0.4 | 0.159 | 0.225 | 0.387 | met |
| powerup_overshoot (%), 20 µs ramp | ≤ 10 | 1.48 | 0.12 | 8.90 | met |
| powerup_settling_target (ms), 20 µs ramp | ≤ 0.4 | 0.158 | 0.248 | 0.384 | met |
| powerup_midrail_settling (ms), VCM = VDD/2, 20 µs ramp | ≤ 1.0 | 0.179 | 0.248 | 0.384 | met |
| powerup_midrail_amplitude (mV), VCM = VDD/2, 20 µs ramp | 160 to 240 | 200.5 | 201.7 | 198.6 | met |
| powerup_midrail_overshoot (%), VCM = VDD/2, 20 µs ramp | ≤ 10 | 1.03 | 1.15 | 8.36 | met |
| powerup_midrail_settling_slow (ms), VCM = VDD/2, 1 ms ramp | ≤ 1.0 at tt | 0.426 | | | met |
| powerup_midrail_amplitude_slow (mV), VCM = VDD/2, 1 ms ramp | 160 to 240 at tt | 200.5 | | | met |
| capload_thd (%), VO1, 10 pF alone on each output | ≤ 0.15 | 0.109 | 0.107 | 0.132 | met |
| capload_thd_vo2 (%), 10 pF alone on each output | ≤ 0.15 | 0.101 | 0.091 | 0.129 | met |
| capload_phase_error (deg), 10 pF alone on each output | ≤ 1.0 | 0.021 | 0.054 | 0.030 | met |

The same run's 30 mismatch samples at tt (`ratio` bench, fixed seeds) give the spreads below. Every sample meets the phase error and the amplitude rows of the project's own configuration.

| Figure | Least | Greatest | Mean | σ |
|---|---|---|---|---|
| Amplitude ratio (dB) | −0.093 | 0.048 | −0.037 | 0.031 |
| Phase error (deg) | 0.0004 | 0.180 | 0.068 | 0.054 |
| Amplitude (mV) | 184.2 | 215.8 | 202.3 | 7.8 |
| Frequency (kHz) | 47.80 | 49.35 | 48.56 | 0.37 |

The core alone (`signoff/napquad_core.toml`, kind analog) passes DRC in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS, and holds the rows below on the extracted netlist. Its bench holds both nodes at VCM and measures the admittances at 50 kHz. Magic has no parasitic rule for the MIM top-plate plane, so the coupling row leaves out the edge coupling from each top plate to the other node's metal4 buses. The second drawing keeps every node bus 4.7 µm from the other node's plates, where a 2-D solve gives about 6.3 aF/µm (31 aF/µm at 0.95 µm). With 150 µm of N1 and 177 µm of N2 at that spacing this adds about 2.0 fF, so Cc on silicon is about 3.9 fF at tt.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| integrator_phase (deg) | ≤ 1.0 | 0.037 | 0.069 | 0.002 | met, extracted |
| coupling, N1 to N2 (fF) | ≤ 10 | 1.91 | 1.88 | 1.98 | met, extracted (about 2.0 fF more by hand) |
| systematic_ratio (dB) | ±0.05 | −0.002 | 0.001 | −0.004 | met, extracted |
| core area (µm²) | ≤ 100,000 | 98,764 | | | met |

The block rows are the design's own budgets, on short benches of one block each, with the blocks as schematics.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ota_gm (µS) | 2.5 to 3.9 | 3.27 | 3.09 | 3.47 | met |
| ota_phase (deg), from N as OTA2 is driven | ≤ 0.12 | 0.072 | 0.054 | 0.091 | met |
| ota_rout (MOhm), Z at VCM | ≥ 100 | 605 | 632 | 567 | met |
| ota_rout_low (MOhm), Z at VCM − 0.25 V | ≥ 100 | 674 | 730 | 619 | met |
| ota_rout_high (MOhm), Z at VCM + 0.25 V | ≥ 100 | 424 | 278 | 450 | met |
| ota_rout_high_hot (MOhm), the same at 1.7 V and 70 °C | ≥ 100 | 163 | 148 | 173 | met |
| ota_offset (nA), Z current at balance | ±20 | −3.7 | −8.8 | −1.5 | met |
| ota_current (µA) | ≤ 5 at tt | 4.50 | | | met |
| ota_gm_match (σ/mean, 30 samples) | ≤ 0.0071 | 0.0041 | | | met |
| node1_h2 (%), node 1's H2 from its blocks at the loop's DC levels | ≤ 0.056 | 0.017 | 0.045 | 0.013 | met |
| follower_gain | ≥ 0.95 | 0.987 | 0.986 | 0.987 | met |
| follower_gain_swing, IN at VCM ± 0.25 V | ≥ 0.95 | 0.986 | 0.982 | 0.986 | met |
| follower_hd2 (%) | ≤ 0.3 | 0.003 | 0.014 | 0.012 | met |
| follower_thd (%) | ≤ 0.05 | 0.004 | 0.015 | 0.012 | met |
| follower_thd_100k (%), 100 kHz | ≤ 0.05 | 0.023 | 0.043 | 0.015 | met |
| follower_thd_cap (%), 10 pF alone | ≤ 0.05 | 0.014 | 0.016 | 0.018 | met |
| follower_thd_cap_100k (%), 10 pF alone, 100 kHz | ≤ 0.05 | 0.029 | 0.029 | 0.044 | met |
| follower_pfet_standing (µA), least current of either output device, 10 pF alone, 100 kHz | ≥ 0.2 | 0.62 | 0.54 | 0.79 | met |
| follower_overshoot (%), 20 mV steps | ≤ 10 | 6.5 | 8.0 | 4.8 | met |
| follower_current (µA), load included | ≤ 10 at tt | 9.94 | | | met |
| follower_off_output (mV), EN low | ≤ 1 | 0.0001 | 0.00005 | 0.0076 | met |
| follower_off_current (nA), EN low | ≤ 50 | 0.031 | 0.014 | 2.3 | met |
| follower_start (µs), OUT settled after EN | ≤ 5 | 1.90 | 2.31 | 0.78 | met |
| gm3_range_top (gm3·R) | ≥ 2 | 2.91 | 3.38 | 2.36 | met |
| gm3_h3 (%) | ≤ 1.5 | 0.84 | 0.98 | 0.67 | met |
| gm3_gout (nS) | ≤ 20 | 14.8 | 15.1 | 15.0 | met |
| detector_error (mV) | ±10 | 0.42 | 1.12 | −0.43 | met |
| detector_step (%), 2 mV step of VO1's amplitude | ≤ 10 | 0.49 | 0.64 | 0.32 | met |
| replica_step (%), 2 mV step of VREF | ≤ 10 | 3.66 | 2.53 | 4.77 | met |
| detector_current (µA) | ≤ 4 at tt | 1.37 | | | met |
| agc_preset (gm3·R at the preset) | 1.05 to 1.3 | 1.177 | 1.167 | 1.201 | met |
| agc_top (nA) | ≥ 300 | 415 | 392 | 423 | met |
| agc_bottom (nA) | ≤ 50 | 15.3 | 12.0 | 18.5 | met |
| agc_current (µA) | ≤ 2 at tt | 1.50 | | | met |
| agc_loop_overshoot (%) | ≤ 10 | 2.45 | 0.15 | 5.06 | met |
| bias_current (µA) | ≤ 4 at tt | 3.28 | | | met |
| bias_output_low (nA) | ≥ 225 | 251.7 | 251.2 | 252.3 | met |
| bias_output_high (nA) | ≤ 275 | 253.1 | 252.5 | 253.8 | met |
| bias_off (nA) | ≤ 1 | 0.002 | 0.002 | 0.034 | met |
| bias_start (µs) | ≤ 10 | 1.73 | 1.70 | 1.83 | met |
| por_threshold_rise (V) | 1.55 to 1.65 | 1.571 | 1.572 | 1.571 | met |
| por_threshold_fall (V) | ≥ 1.5 | 1.533 | 1.533 | 1.531 | met |
| por_hysteresis (mV) | ≥ 20 | 38.9 | 38.7 | 39.4 | met |
| por_release (µs), ENI to REL | 80 to 200 | 123 | 138 | 109 | met |
| por_current (µA), EN high | ≤ 1 at tt | 0.61 | | | met |
| por_off (nA), EN low | ≤ 10 | 0.06 | 0.04 | 2.5 | met |
| standby_unloaded (µA), outputs unloaded | ≤ 1 | 0.0003 | 0.0002 | 0.0086 | met |
| por_level_midrail (V), ENI rises with VCM = VDD/2 | 1.0 to 1.65 | 1.375 | 1.437 | 1.326 | met |
| por_release_midrail (µs), ENI to REL with VCM = VDD/2 | 80 to 200 | 112.5 | 132.2 | 95.2 | met |
| gm_balance (%), Gm2 against Gm1 biased by the bias block, extracted core | ±1 | −0.011 | 0.004 | −0.024 | met |

Every row is met. `follower_thd`, listed as missed by 2 % at ss_cold in the previous build, is met with the class-AB follower, which also holds the THD with 10 pF alone on the outputs.

Three faults are planted in copies of the project, and each is caught. In `bias` the pull-up of the cascode gate is driven from the inverted enable, which fails bias_output_low. In `bias` again, the mirror that feeds OTA2's bias gets a second unit, so OTA2 runs at twice its current, Gm2 rises 10 % and the model's frequency with it, which fails gm_balance on the model bench. In the core layout one letter of the capacitor array's common-centroid pattern is mistyped, so a unit of C2 lands on node 1, which fails LVS.

What is still open, with its figure and reason, is listed in `signoff/pending`, and CI prints that list at the end of every run.

### Model

`model/napquad.va` is a Verilog-A model of the oscillator for OpenVAF (`make model`). The model bench (`model` in `signoff/napquad.toml`) measures the core's parameters on the extracted core at each corner, with the core biased by the bias block, runs the model with them and runs the transistor oscillator beside it. The same sign-off run gave the figures below. The model's long spectra and amplitude-loop sweeps in the model records (`doc/model-records.md`) were made on the first drawing of the core and have not been run again, and the datasheet tells how to use the model.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Model's frequency (kHz) | 48.81 | 41.22 | 58.29 |
| Transistors' frequency, extracted core (kHz) | 48.64 | 41.07 | 58.09 |
| freq_error_pct (%) | 0.362 | 0.370 | 0.345 |
| Model's phase error (deg) | 0.003 | 0.006 | 0.001 |
| Model's amplitude (mV) | 200.5 | 200.8 | 200.3 |
| Model's settling from EN (ms), transistors' in brackets | 0 (0.16) | 0.46 (0.22) | 0.43 (0.39) |

The model's phase error holds only the G2 term, because its OTAs have no excess phase, and G2 is now −0.26 to −0.02 nS. Its amplitude loop carries the design values of the detector and the AGC (the preset at 117 nA) and has no power-on hold, so its settling differs from the transistors' by up to 0.24 ms. At tt every cycle of the model is within 5 % of the final amplitude from the release on, which the table gives as 0.

### Standard library

`make stdlib` runs the whole circuit at tt through the kit's standard ngspice library, with the core as its schematic. A run at commit e56f837 on 2026-12-25 printed the figures below, and the CI run at 7860cfa printed the same. The kit's standard library gives each `res_high_po_0p35` segment about 3.6 kΩ more than the sign-off library does (33.3 kΩ against 29.7 kΩ for a 29.6 µm segment at tt), so each OTA's Rs is about 12 % higher and the frequency lower.

| Figure | Standard library, schematic | Sign-off library, extracted core |
|---|---|---|
| Frequency (kHz) | 45.97 | 48.64 |
| Phase error (deg) | 0.022 | 0.016 |
| THD of VO1 (%) | 0.101 | 0.106 |
| THD of VO2 (%) | 0.073 | 0.094 |
| Amplitude (mV) | 212.3 | 200.5 |
| Settling (ms) | 0.205 | 0.159 |
| Start overshoot (%) | 3.9 | 1.1 |
| Supply current (µA) | 35.5 | 35.5 |
| Quadrature cycles | 22 | 23 |

### Crossings

`make crossings` (outside CI) ran every block's shortest bench, the core's admittance bench and `osc` once at each of seven crossings of process, supply, temperature and passives on 2026-12-25, at commit e56f837. Every figure is in the generated crossing runs document (`doc/crossings.md`). The frequency misses the window at three of them, because the passives and the temperature move Gm/C the same way there and no gm·Rs/2 closes the spread. The later trim is the answer. At the two cold, low-passive crossings the THD also misses the design's 0.15 % targets, though it stays far inside the specification's 1 %.

| Crossing | Frequency (kHz) | Phase error (deg) | THD VO1, VO2 (%) | Amplitude (mV) | Other misses |
|---|---|---|---|---|---|
| ss, 1.7 V, 0 °C, low passives | 64.38 (missed) | 0.056 | 0.194, 0.171 | 202.2 | |
| ss, 1.7 V, 70 °C, high passives | 38.77 | 0.040 | 0.082, 0.072 | 199.2 | |
| ff, 1.7 V, 70 °C, low passives | 58.01 | 0.030 | 0.131, 0.124 | 198.3 | |
| ff, 1.7 V, 70 °C, high passives | 36.88 (missed) | 0.057 | 0.072, 0.059 | 198.2 | |
| ff, 1.9 V, 0 °C, high passives | 39.10 | 0.063 | 0.086, 0.060 | 201.5 | follower_overshoot 10.7 % |
| tt, 1.8 V, 0 °C, low passives | 63.14 (missed) | 0.039 | 0.165, 0.151 | 201.7 | |
| tt, 1.8 V, 70 °C, high passives | 37.87 | 0.045 | 0.072, 0.063 | 198.8 | |

## Pins

| Pin | Direction | Condition on the benches |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| EN | input | high runs the oscillator, driven through 1 kOhm with a 10 ns edge |
| IREF | input | 1 µA sunk into the bias block's diode, 100 MOhm source |
| VCM | input | 1.0 V through 1 kOhm, 100 pF at the pin; also VDD/2 from a 2 kOhm/2 kOhm divider |
| VREF | input | 1.2 V through 10 kOhm; the amplitude target is VREF − VCM |
| VO1, VO2 | output | each loaded with 10 pF and 100 kOhm to VSS, or 10 pF alone; VO2 leads VO1 by 90° |

## Layout of the core

The core (both VDBAs, gm3, C1, C2, R, the two park switches and the node-2 dummy) is drawn by one Magic Tcl script, `layout/core.tcl`, from the kit's device generators, and `make layout` writes it to `build/layout/`. One OTA is drawn once as a cell and placed mirrored about the core's vertical axis, so each input pair sits in its own half and the fold and Z nodes stay inside their OTA. The pairs are ABBA in isolated p-wells, and the two OTAs' Rs and RPB segments form two interleaved banks with dummy ends on the axis. Every Z spine has VSS on one side and VDD on the other, and every row of units ends in dummies, the followers' multi-finger devices included. C1 and C2 are eight 25 × 25 µm MIM units each in one common-centroid array with a ring of dummies on VSS, at 20 % top-plate coverage. The capacitor rows are 35.6 µm apart, so node 1 and node 2 leave on opposite sides and every node bus stays 4.7 µm from the other node's top plates. Each follower is one block, drawn once and mirrored, beside its node, with its follower device in an isolated p-well and its accumulation capacitors in an n-well of their own, wired in metal2 only, so that the class-AB coupling capacitor and the output capacitor lie over them and over the sink's bias resistor. R is sixteen 202 µm units with its tap after the fourteenth from N1, next to gm3. The schematic uses the same unit devices, so LVS compares like with like.

The script has no router, packer or stacker, and it reads the generators' ring offsets from each placed cell's box. It is 753 lines, longer than the short script that the plan asks for, and that is listed in `signoff/pending`.

![Core layout](doc/core-layout.png)

The PNG is made by `layout/plot.py` from the GDS that `signoff extract signoff/napquad_core.toml core` writes.

## Getting started

The project needs ngspice, Magic, Netgen, KLayout, OpenVAF, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, GNU make, and `signoff`, the project's sign-off command. `make tools` installs what Debian's packages serve (ngspice, Netgen, KLayout, Python's packages). Magic, OpenVAF and `signoff` are not served there and must be on PATH. `make plots` also needs matplotlib, which it installs from PyPI (`requirements-plots.txt`). Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

```
make osc        # installs what is missing, runs the oscillator at tt and prints its figures
make layout     # draws the core into build/layout/
make model      # compiles the Verilog-A model into build/model/
make test       # installs what is missing, runs the measurement tests, draws the core, compiles the model, then signoff run on every configuration
make stdlib     # runs the oscillator at tt through the kit's standard ngspice library
make crossings  # runs the block benches and the oscillator at the seven crossings
make spectra    # the model's spectra of VO1 over at least 200 cycles at each corner
make agc-sweep  # the model's amplitude loop against VREF and its steps at each corner
make plots      # the datasheet's plots from their own osc runs
make datasheet  # the datasheet's characteristics table from the last signoff run
```

`make osc CORNER=ss_cold` picks another corner, and `make sim BENCH=ota CORNER=ff_hot` runs any one bench. The whole-circuit benches simulate the extracted core, so both targets draw the core first. One `osc` run took 51 s on one core on 2026-12-25, with the extraction of the core. The whole CI run (`.ci/run`: the tests, the layout, the model, `signoff run` on both configurations with their planted faults, and `make stdlib`) took 12 min 28 s of wall time on 8 cores on 2026-12-25 at commit 7860cfa, in a clean clone with an empty HOME, and ended with SIGNOFF PASS on both configurations.

Sign-off loads the kit's `combined` model library, while the IP's users include `sky130.lib.spice` from `libs.tech/ngspice`. `make stdlib` runs the `osc` deck once through that standard library (tt, 1.8 V, 27 °C) in `build/stdlib/`, prints the same figures, and fails on any ngspice error, a missing model or a failed measurement. CI runs it after `signoff run`. Its ngspice run took 121 s on one core in that CI run.

The crossings are corners that pair the passives against temperature, supply and process, which the three sign-off corners do not cover. They are defined in `crossings/`, outside `signoff/`, so CI does not run them. `make crossings` runs the shortest bench of each block, the core admittance bench and `osc` once at each of them, four runs at once, and rewrites the generated crossing runs document (`doc/crossings.md`) with every figure and row verdict that `signoff sim` printed. It took 4.1 min on 2026-12-25.

## Contents

| Path | What it holds |
|---|---|
| `cells/` | one SPICE subcircuit per block: `ota_deg`, `follower`, `vdba`, `negres`, `core`, `peakdet`, `agc`, `bias`, `poweron`, `napquad` |
| `layout/` | the core's Magic Tcl script and the script that plots it |
| `benches/` | ngspice decks, one per bench, and `harness.spice` with the pin conditions above |
| `napquad_meas/` | the Python measurements run after each whole-circuit deck, and the model bench |
| `tests/` | pytest tests of the measurements on synthetic signals, and the planted faults as patches (`tests/cases/`) |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `crossings/` | the seven crossing corners and the two configurations that add them to the sign-off ones |
| `scripts/` | the tool installer, the standard-library run, the crossing runs, the plots and the datasheet's table |
| `doc/design_review.rst` | the review table of the plan and its results in this build |
| `model/` | the Verilog-A model, its subcircuit wrapper and the parameter cards of the sign-off corners |
| `doc/datasheet.md` | pins, operating conditions, characteristics, the error budget and the model |
| `doc/plots/` | the datasheet's plots, generated by `make plots` (`scripts/plots.py`) |
| `doc/model-records.md` | the model's long spectra and amplitude-loop sweeps, generated by `make spectra` and `make agc-sweep` |
| `doc/crossings.md` | the crossing runs, generated by `make crossings` |
| `doc/core-layout.png` | the core layout, generated by `layout/plot.py` |
| `doc/failures/` | a short note for each design failure met on the way |

## Later work

The 10 to 100 kHz frequency trim is the next part, built on this floorplan. A degenerated pair cannot be tuned over that range by its bias current. With x = gm·Rs/2 the transconductance goes as x/(1 + x)/Rs, so at x = 3 an unlimited tail raises it only 1.33 times, and reaching 10 kHz takes about 17 times less bias, which leaves gm3 too little tail to hold 200 mV on 10 pF. The trim will therefore be an NFET steering pair between each input pair's drain and its fold node, whose split is set by a trim current through a translinear control, with the PFET cascode into Z kept so that Z keeps its output resistance. The steering pair moves Gm by about 1.5 % per mV of its offset, so it is sized from the ratio budget first, and its pole is checked at 10, 50 and 100 kHz before the core is redrawn with it. The same trim will bring the three crossings that miss the frequency window back inside it.
