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
  IREF --> bias (six 250 nA outputs)        EN --> bias on, agc preset released, node 2 released
```

While EN is low, node 2 is held at VREF and gm3 is preset to about 1.5/R, so the loop starts at the target amplitude without a noise kick and settles in under 0.5 ms.

## Results

All figures below are from the schematic (transistor netlists with junction areas and estimated wire loads, no layout extracted yet). They were made by the CI run (`.ci/run`, which calls `signoff run signoff/napquad.toml`) on 2026-12-25 in a clean clone, and that run ended in SIGNOFF OPEN because the rows in `signoff/pending` are still open. The corners are tt (1.8 V, 27 °C), ss_cold (1.7 V, 0 °C, high passives) and ff_hot (1.9 V, 70 °C, low passives).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| phase_error (deg) | ≤ 1.0, extracted | 0.131 | 0.077 | 0.201 | met on the schematic; the core is not drawn yet |
| phase_error_stretch (deg) | ≤ 0.3 at tt, extracted | 0.131 | | | met on the schematic (stretch) |
| amplitude_ratio (dB) | ±0.3, mean and 3σ of 30 samples | −0.210 worst | | | met; samples from −0.190 to −0.067, σ 0.030 |
| frequency (kHz) | 37.5 to 62.5 | 48.73 | 41.25 | 58.13 | met |
| thd (%) | ≤ 1.0 | 0.307 | 0.283 | 0.356 | met |
| amplitude (mV) | 160 to 240 | 199.8 | 201.0 | 197.9 | met |
| settling (ms) | ≤ 1.0 | 0.456 | 0.441 | 0.401 | met |
| supply_current (µA) | ≤ 60 at tt | 34.4 | | | met |
| function_tt (cycles) | ≥ 15 at tt | 24 | | | met |
| function (cycles) | ≥ 15 | 24 | 20 | 28 | met |
| agc_stability (%) | ≤ 10 | 0.064 | 0.109 | 0.028 | met |
| model_agreement (%) | ≤ 3 | | | | open, the model is not built yet |

The block rows are the design's own budgets, on short benches of one block each.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ota_gm (µS) | 2.5 to 3.9 | 3.13 | 2.95 | 3.33 | met |
| ota_phase (deg) | ≤ 0.12 | 0.139 | 0.140 | 0.141 | open |
| ota_rout (MOhm), Z at VCM | ≥ 100 | 705 | 743 | 647 | met |
| ota_rout_low (MOhm), Z at VCM − 0.25 V | ≥ 100 | 777 | 847 | 701 | met |
| ota_rout_high (MOhm), Z at VCM + 0.25 V | ≥ 100 | 478 | 262 | 510 | met |
| ota_current (µA) | ≤ 5 at tt | 4.62 | | | met |
| ota_gm_match (σ/mean, 30 samples) | ≤ 0.0071 | 0.0035 | | | met |
| follower_gain | ≥ 0.95 | 0.950 | 0.951 | 0.948 | open |
| follower_hd2 (%) | ≤ 0.3 | 0.198 | 0.201 | 0.200 | met |
| follower_current (µA) | ≤ 10 at tt | 9.81 | | | met |
| gm3_range_top (gm3·R) | ≥ 2 | 2.99 | 3.49 | 2.42 | met |
| gm3_h3 (%) | ≤ 8 | 3.39 | 3.91 | 2.71 | met |
| gm3_gout (nS) | ≤ 20 | 7.84 | 7.93 | 8.26 | met |
| detector_error (mV) | ±10 | −0.05 | 0.54 | −0.84 | met |
| detector_current (µA) | ≤ 4 at tt | 1.37 | | | met |
| reenable (ms) | ≤ 1.0 | 0.457 | 0.489 | 0.418 | met |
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

What is still open, with its figure and reason, is listed in `signoff/pending`, and CI prints that list at the end of every run. The quadrature phase error and its stretch row are specified on the extracted core, so their schematic figures do not close them.

## Pins

| Pin | Direction | Condition on the benches |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| EN | input | high runs the oscillator, driven through 1 kOhm with a 10 ns edge |
| IREF | input | 1 µA sunk into the bias block's diode, 100 MOhm source |
| VCM | input | 1.0 V through 1 kOhm, 100 pF at the pin |
| VREF | input | 1.2 V through 10 kOhm; the amplitude target is VREF − VCM |
| VO1, VO2 | output | each loaded with 10 pF and 100 kOhm to VSS; VO2 leads VO1 by 90° |

## Getting started

The project needs ngspice, Python 3 with NumPy and pytest, GNU make, and `signoff`, the project's sign-off command. `signoff` is not installed by this repository and must be on PATH. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

```
make osc        # installs what is missing, runs the oscillator at tt and prints its figures
make test       # installs what is missing, runs the measurement tests, then signoff run
make stdlib     # runs the oscillator at tt through the kit's standard ngspice library
make crossings  # runs the block benches and the oscillator at the seven crossings
```

`make osc CORNER=ss_cold` picks another corner, and `make sim BENCH=ota CORNER=ff_hot` runs any one bench. One `osc` run takes about 35 s on one core. The whole CI run (`.ci/run`: the tests and `signoff run`) took 1 min 58 s of wall time on 8 cores on 2026-12-25, before `make stdlib` was added to it.

Sign-off loads the kit's `combined` model library, while the IP's users include `sky130.lib.spice` from `libs.tech/ngspice`. `make stdlib` runs the `osc` deck once through that standard library (tt, 1.8 V, 27 °C) in `build/stdlib/`, prints the same figures, and fails on any ngspice error, a missing model or a failed measurement. CI runs it after `signoff run`. It takes about 65 s on one core.

The crossings are corners that pair the passives against temperature, supply and process, which the three sign-off corners do not cover. They are defined in `crossings/`, outside `signoff/`, so CI does not run them. `make crossings` runs the shortest bench of each block, the core admittance bench and `osc` once at each of them, four runs at once, and rewrites the generated crossing runs document (`doc/crossings.md`) with every figure and row verdict that `signoff sim` printed. It takes about 2 min.

## Contents

| Path | What it holds |
|---|---|
| `cells/` | one SPICE subcircuit per block: `ota_deg`, `follower`, `vdba`, `negres`, `core`, `peakdet`, `agc`, `bias`, `napquad` |
| `benches/` | ngspice decks, one per bench, and `harness.spice` with the pin conditions above |
| `napquad_meas/` | the Python measurements run after each whole-circuit deck |
| `tests/` | pytest tests of the measurements on synthetic signals |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the seven crossing corners and the two configurations that add them to the sign-off ones |
| `scripts/` | the tool installer, the standard-library run and the crossing runs generator |
| `doc/design_review.rst` | the review table of the plan and its results in this build |
| `doc/datasheet.md` | operation and the error budget of phase and amplitude ratio |
| `doc/crossings.md` | the crossing runs, generated by `make crossings` |
| `doc/failures/` | a short note for each design failure met on the way |

## Later work

The core layout (common-centroid pairs, mirrors and capacitor array, drawn in Magic from the kit's device generators) and its extracted resimulation, the Verilog-A model with its parameter benches, and the planted faults are not built yet.

The 10 to 100 kHz frequency trim is planned after those. A degenerated pair cannot be tuned over that range by its bias current. With x = gm·Rs/2 the transconductance goes as x/(1 + x)/Rs, so at x = 3 an unlimited tail raises it only 1.33 times, and reaching 10 kHz takes about 17 times less bias, which leaves gm3 too little tail to hold 200 mV on 10 pF. The trim must therefore be a current-gain stage after the degenerated pair, with its ratio set by a trim bias current, and its range, headroom and distortion must be checked at 10 kHz and at 100 kHz before the core is drawn, because the drawn core would otherwise have to be redrawn for it.
