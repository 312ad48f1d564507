# napquad

napquad is a 50 kHz quadrature sine source on SKY130 for the bioimpedance front end of a body-composition chip. Two resistor-degenerated OTAs charge two grounded 10 pF MIM capacitors in a two-integrator loop, and each node is buffered by a source follower (VO1, VO2). A 3 MOhm res_high_po resistor R loads node 1, and a small cross-coupled OTA (gm3) cancels that loss. The amplitude loop rectifies VO1 against VREF − VCM and trims only the tail current of gm3, so the oscillation frequency, sqrt(Gm1·Gm2/(C1·C2))/2π, does not move when the amplitude is regulated.

```
             +------------------------------- core ---------------------------------+
             |                                                                      |
             |   node 2 --> P  ota_deg 1  Z --> node 1 --> N  ota_deg 2  Z --> node 2 |
             |       VCM --> N                   VCM --> P                          |
             |                                                                      |
             |   node 1: C1, R to VCM (tap at 1/4), gm3 from the tap                |
             |   node 2: C2, dummy cap, park switch to VREF while EN is low         |
             |   follower 1: node 1 --> VO1          follower 2: node 2 --> VO2      |
             +----------------------------------------------------------------------+
  VO1 --> peakdet (VO1 peak against VREF - VCM) --> agc (integrator, zero, clamps) --> ITAIL of gm3
  IREF --> bias (six 250 nA outputs)        EN --> poweron (VDD above 1.57 V) --> ENI: bias on --> REL: node 2 released, OTAs, gm3 and detector on
```

While EN is low, node 2 is held at VREF and node 1 at VCM, and everything but the followers is off. A supply-good hold waits for EN and for VDD above about 1.57 V, turns the bias on, and about 110 µs later releases the nodes with gm3 preset to about 1.5/R, so the loop starts at the target amplitude without a noise kick, also when EN is tied to VDD.

## Results

The whole-circuit figures below simulate the drawn core as Magic extracts it (capacitance only), with `peakdet`, `agc` and `bias` as transistor schematics with junction areas and estimated wire loads. signoff's own table labels those runs "on the schematic", because they contain schematic cells. All figures were made by the CI run (`.ci/run`, which calls `signoff run` on `signoff/napquad.toml` and `signoff/napquad_core.toml`) on 2026-12-25 in a clean clone. The first configuration ended in SIGNOFF OPEN because the rows in `signoff/pending` are still open, and the second in SIGNOFF PASS. The corners are tt (1.8 V, 27 °C), ss_cold (1.7 V, 0 °C, high passives) and ff_hot (1.9 V, 70 °C, low passives).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| phase_error (deg) | ≤ 1.0, extracted | 0.136 | 0.074 | 0.222 | met, extracted core |
| phase_error_stretch (deg) | ≤ 0.3 at tt, extracted | 0.136 | | | met, extracted core (stretch) |
| amplitude_ratio (dB) | ±0.3, mean and 3σ of 30 samples | −0.131 worst | | | met, extracted core |
| frequency (kHz) | 37.5 to 62.5 | 48.15 | 40.72 | 57.39 | met, extracted core |
| thd (%) | ≤ 1.0 | 0.361 | 0.293 | 0.453 | met, extracted core |
| amplitude (mV) | 160 to 240 | 200.0 | 201.2 | 198.2 | met, extracted core |
| settling (ms) | ≤ 1.0 | 0.443 | 0.423 | 0.425 | met, extracted core |
| supply_current (µA) | ≤ 60 at tt | 34.2 | | | met, extracted core |
| function_tt (cycles) | ≥ 15 at tt | 23 | | | met, extracted core |
| function (cycles) | ≥ 15 | 23 | 20 | 28 | met, extracted core |
| agc_stability (%) | ≤ 10 | 0.024 | 0.109 | 0.057 | met, extracted core |
| model_agreement (%) | ≤ 3 | 0.548 | 0.516 | 0.578 | met, model against the extracted core |

The same run's 30 mismatch samples at tt (`ratio` bench, fixed seeds) give the spreads below. Every sample meets the phase error and the amplitude rows of the project's own configuration.

| Figure | Least | Greatest | Mean | σ |
|---|---|---|---|---|
| Amplitude ratio (dB) | −0.085 | 0.026 | −0.037 | 0.032 |
| Phase error (deg) | 0.096 | 0.189 | 0.138 | 0.027 |
| Amplitude (mV) | 186.5 | 216.3 | 200.8 | 6.9 |
| Frequency (kHz) | 47.38 | 49.02 | 48.12 | 0.37 |

The core alone (`signoff/napquad_core.toml`, kind analog) passes DRC in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS, and holds the rows below on the extracted netlist. Its bench holds both nodes at VCM and measures the admittances at 50 kHz.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| integrator_phase (deg) | ≤ 1.0 | 0.096 | 0.064 | 0.133 | met, extracted |
| coupling, N1 to N2 (fF) | ≤ 10 | 4.31 | 4.27 | 4.38 | met, extracted |
| systematic_ratio (dB) | ±0.05 | −0.001 | 0.001 | −0.004 | met, extracted |
| core area (µm²) | ≤ 100,000 | 86,089 | | | met |

The block rows are the design's own budgets, on short benches of one block each, with the blocks as schematics.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ota_gm (µS) | 2.5 to 3.9 | 3.27 | 3.09 | 3.47 | met |
| ota_phase (deg), from N as OTA2 is driven | ≤ 0.12 | 0.071 | 0.052 | 0.091 | met |
| ota_rout (MOhm), Z at VCM | ≥ 100 | 596 | 625 | 554 | met |
| ota_rout_low (MOhm), Z at VCM − 0.25 V | ≥ 100 | 666 | 724 | 607 | met |
| ota_rout_high (MOhm), Z at VCM + 0.25 V | ≥ 100 | 414 | 267 | 438 | met |
| ota_rout_high_hot (MOhm), the same at 1.7 V and 70 °C | ≥ 100 | 152 | 137 | 163 | met |
| ota_current (µA) | ≤ 5 at tt | 4.57 | | | met |
| ota_gm_match (σ/mean, 30 samples) | ≤ 0.0071 | 0.0042 | | | met |
| follower_gain | ≥ 0.95 | 0.950 | 0.951 | 0.948 | open |
| follower_hd2 (%) | ≤ 0.3 | 0.199 | 0.201 | 0.200 | met |
| follower_current (µA) | ≤ 10 at tt | 9.81 | | | met |
| gm3_range_top (gm3·R) | ≥ 2 | 3.00 | 3.51 | 2.43 | met |
| gm3_h3 (%) | ≤ 8 | 3.39 | 3.91 | 2.71 | met |
| gm3_gout (nS) | ≤ 20 | 7.84 | 7.93 | 8.26 | met |
| detector_error (mV) | ±10 | −0.05 | 0.54 | −0.84 | met |
| detector_current (µA) | ≤ 4 at tt | 1.37 | | | met |
| reenable (ms), extracted core | ≤ 1.0 | 0.484 | 0.179 | 0.425 | met |
| agc_preset (nA) | 120 to 180 | 153 | 149 | 158 | met |
| agc_top (nA) | ≥ 300 | 350 | 347 | 348 | met |
| agc_bottom (nA) | ≤ 50 | 15.5 | 12.0 | 18.9 | met |
| agc_current (µA) | ≤ 2 at tt | 1.17 | | | met |
| agc_loop_overshoot (%) | ≤ 10 | 2.95 | 0.13 | 6.37 | met |
| bias_current (µA) | ≤ 4 at tt | 3.28 | | | met |
| bias_output_low (nA) | ≥ 225 | 251.7 | 251.2 | 252.3 | met |
| bias_output_high (nA) | ≤ 275 | 253.1 | 252.5 | 253.8 | met |
| bias_off (nA) | ≤ 1 | 0.002 | 0.002 | 0.034 | met |
| bias_start (µs) | ≤ 10 | 1.73 | 1.70 | 1.83 | met |
| gm_balance (%), Gm2 against Gm1 biased by the bias block, extracted core | ±1 | −0.016 | 0.000 | −0.030 | met |
| standby_current (µA), EN low, loads included, extracted core | ≤ 20 | 15.53 | 14.62 | 16.69 | met |

Three faults are planted in copies of the project, and each is caught. In `bias` the pull-up of the cascode gate is driven from the inverted enable, which fails bias_output_low. In `bias` again, the mirror that feeds OTA2's bias gets a second unit, so OTA2 runs at twice its current, Gm2 rises 10 % and the model's frequency with it, which fails gm_balance on the model bench. In the core layout one letter of the capacitor array's common-centroid pattern is mistyped, so a unit of C2 lands on node 1, which fails LVS.

What is still open, with its figure and reason, is listed in `signoff/pending`, and CI prints that list at the end of every run.

### Model

`model/napquad.va` is a Verilog-A model of the oscillator for OpenVAF (`make model`). The model bench (`model` in `signoff/napquad.toml`) measures the core's parameters on the extracted core at each corner, with the core biased by the bias block, runs the model with them and runs the transistor oscillator beside it. The same CI run gave the figures below. The model's long spectra and amplitude-loop sweeps are in the model records (`doc/model-records.md`), and the datasheet tells how to use the model.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Model's frequency (kHz) | 48.41 | 40.93 | 57.72 |
| Transistors' frequency, extracted core (kHz) | 48.15 | 40.72 | 57.39 |
| freq_error_pct (%) | 0.548 | 0.516 | 0.578 |
| Model's phase error (deg) | 0.040 | 0.044 | 0.038 |
| Model's amplitude (mV) | 200.7 | 201.0 | 200.4 |
| Model's settling from EN (ms), transistors' in brackets | 0.64 (0.44) | 0.78 (0.42) | 0.38 (0.43) |

The model's phase error holds only the G2 term, because its OTAs have no excess phase. Its amplitude loop carries the design values of the detector and the AGC, so its settling differs from the transistors' by up to 0.36 ms.

### Standard library

`make stdlib` runs the whole circuit at tt through the kit's standard ngspice library, with the core as its schematic. The same CI run printed the figures below. The kit's standard library gives each `res_high_po_0p35` segment about 3.6 kΩ more than the sign-off library does (33.3 kΩ against 29.7 kΩ for a 29.6 µm segment at tt), so each OTA's Rs is about 12 % higher and the frequency lower.

| Figure | Standard library, schematic | Sign-off library, extracted core |
|---|---|---|
| Frequency (kHz) | 45.58 | 48.15 |
| Phase error (deg) | 0.067 | 0.136 |
| THD (%) | 0.378 | 0.361 |
| Amplitude (mV) | 211.8 | 200.0 |
| Settling (ms) | 0.489 | 0.443 |
| Supply current (µA) | 34.2 | 34.2 |
| Quadrature cycles | 21 | 23 |

### Crossings

`make crossings` (outside CI) ran every block's shortest bench, the core's admittance bench and `osc` once at each of seven crossings of process, supply, temperature and passives on 2026-12-25. Every figure is in the generated crossing runs document (`doc/crossings.md`). The frequency misses the window at two of them, as the plan expected, because the passives and the temperature move Gm/C the same way there and no gm·Rs/2 closes the spread. The later trim is the answer.

| Crossing | Frequency (kHz) | Phase error (deg) | Amplitude (mV) | Other misses |
|---|---|---|---|---|
| ss, 1.7 V, 0 °C, low passives | 63.64 (missed) | 0.231 | 201.7 | |
| ss, 1.7 V, 70 °C, high passives | 38.42 | 0.090 | 198.7 | follower_gain 0.9458 |
| ff, 1.7 V, 70 °C, low passives | 57.31 | 0.208 | 197.9 | follower_gain 0.9472 |
| ff, 1.7 V, 70 °C, high passives | 36.55 (missed) | 0.069 | 197.8 | follower_gain 0.9472 |
| ff, 1.9 V, 0 °C, high passives | 38.76 | 0.069 | 201.0 | |
| tt, 1.8 V, 0 °C, low passives | 62.41 | 0.219 | 201.3 | |
| tt, 1.8 V, 70 °C, high passives | 37.52 | 0.088 | 198.3 | follower_gain 0.9468 |

## Pins

| Pin | Direction | Condition on the benches |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| EN | input | high runs the oscillator, driven through 1 kOhm with a 10 ns edge |
| IREF | input | 1 µA sunk into the bias block's diode, 100 MOhm source |
| VCM | input | 1.0 V through 1 kOhm, 100 pF at the pin |
| VREF | input | 1.2 V through 10 kOhm; the amplitude target is VREF − VCM |
| VO1, VO2 | output | each loaded with 10 pF and 100 kOhm to VSS; VO2 leads VO1 by 90° |

## Layout of the core

The core (both VDBAs, gm3, C1, C2, R, the park switch and the node-2 dummy) is drawn by one Magic Tcl script, `layout/core.tcl`, from the kit's device generators, and `make layout` writes it to `build/layout/`. C1 and C2 are eight 25 × 25 µm MIM units each in one common-centroid 4 × 4 array with a ring of dummies on VSS, at 20 % top-plate coverage, and node 1 and node 2 are collected in alternate gaps between the rows and leave on opposite sides. The two OTAs' Rs and RPB segments are interleaved in one resistor bank with dummy ends, and both input pairs sit ABBA in isolated p-wells in one deep n-well. The followers are multi-finger in their own isolated p-wells beside their nodes. R is sixteen 202 µm units with its tap after the twelfth from N1, next to gm3. The schematic uses the same unit devices, so LVS compares like with like.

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

`make osc CORNER=ss_cold` picks another corner, and `make sim BENCH=ota CORNER=ff_hot` runs any one bench. The whole-circuit benches simulate the extracted core, so both targets draw the core first. One `osc` run took 51 s on one core on 2026-12-25, with the extraction of the core. The whole CI run (`.ci/run`: the tests, the layout, the model, `signoff run` on both configurations with their planted faults, and `make stdlib`) took 6 min 29 s of wall time on 8 cores on 2026-12-25, in a clean clone with an empty HOME.

Sign-off loads the kit's `combined` model library, while the IP's users include `sky130.lib.spice` from `libs.tech/ngspice`. `make stdlib` runs the `osc` deck once through that standard library (tt, 1.8 V, 27 °C) in `build/stdlib/`, prints the same figures, and fails on any ngspice error, a missing model or a failed measurement. CI runs it after `signoff run`. It took 88 s on one core on 2026-12-25.

The crossings are corners that pair the passives against temperature, supply and process, which the three sign-off corners do not cover. They are defined in `crossings/`, outside `signoff/`, so CI does not run them. `make crossings` runs the shortest bench of each block, the core admittance bench and `osc` once at each of them, four runs at once, and rewrites the generated crossing runs document (`doc/crossings.md`) with every figure and row verdict that `signoff sim` printed. It took 2.3 min on 2026-12-25.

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

The 10 to 100 kHz frequency trim is the next part. A degenerated pair cannot be tuned over that range by its bias current. With x = gm·Rs/2 the transconductance goes as x/(1 + x)/Rs, so at x = 3 an unlimited tail raises it only 1.33 times, and reaching 10 kHz takes about 17 times less bias, which leaves gm3 too little tail to hold 200 mV on 10 pF. The trim will therefore be a current-steering stage at each OTA's fold node, whose split is set by a trim current, so that no mirror enters the signal path. The steering pair moves Gm by about 1.5 % per mV of its offset, so it is sized from the ratio budget first (about 400 µm² a device), and its fold-node pole is checked at 10, 50 and 100 kHz before the core is redrawn with it. The same trim will bring the two crossings that miss the frequency window back inside it.
