# napquad datasheet

napquad delivers two 200 mV peak sines at about 50 kHz, VO2 leading VO1 by 90°, from a 1.7 to 1.9 V supply at 0 to 70 °C. It is meant to drive the excitation and demodulation paths of a bioimpedance front end. It needs a 1 µA reference current, a 1.0 V common mode (VCM) and an amplitude reference VREF, whose difference from VCM sets the peak amplitude. Every offset and ratio figure in this datasheet is without trim, because napquad has no trim yet.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.7 to 1.9 V |
| VSS | ground | 0 V |
| EN | input | high runs the oscillator; low parks it and stops its bias |
| IREF | input | 1 µA sunk into the bias block's diode-connected NFET |
| VCM | input | common mode of both outputs' swing, 1.0 V |
| VREF | input | amplitude reference, the peak amplitude of VO1 is VREF − VCM |
| VO1 | output | sine, node 1 through a source follower, DC about 0.62 V at tt |
| VO2 | output | sine leading VO1 by 90°, node 2 through a matched follower |

## Operating conditions

The figures below hold under these conditions, which are those of every bench (`benches/harness.spice`).

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.7 | 1.8 | 1.9 | V |
| Temperature | 0 | 27 | 70 | °C |
| IREF, from a source of at least 100 MΩ | | 1.0 | | µA |
| VCM, through 1 kΩ with 100 pF at the pin | | 1.0 | | V |
| VREF − VCM, through 10 kΩ | 150 | 200 | 250 | mV |
| Load on VO1 and on VO2 | | 10 pF in parallel with 100 kΩ | | |
| EN edge, through 1 kΩ | | 10 | | ns |

The range of VREF − VCM is the one that the model's amplitude-loop sweep covers (see Model). The locked rows are judged at 200 mV only.

## Operation

The oscillator is two integrators in a loop. OTA 1 drives node 1 with +Gm1·v2 and OTA 2 drives node 2 with −Gm2·v1, each into a 10 pF MIM capacitor, so

    f0 = sqrt(Gm1·Gm2 / (C1·C2)) / 2π

and each Gm is set by its degeneration resistor Rs, as Gm = (2/Rs)·x/(1 + x) with x = gm·Rs/2 of the input pair (about 3 here). The resistor R loads node 1 and gm3 cancels it. Oscillation holds at gm3·R = 1, and gm3 does not enter f0, so the amplitude loop trims gm3's tail and leaves the frequency alone.

While EN is low, a long-channel switch holds node 2 at VREF, R holds node 1 at VCM, the detector is reset and the AGC holds gm3's tail at its preset of about 150 nA. When EN rises, the bias comes up within 2 µs, node 2 is released, and the loop starts from the target amplitude without needing noise to start. The AGC lets go of its preset about 40 µs later. The amplitude overshoots to about 250 mV and settles from above.

With EN low, napquad still draws about 15.5 µA at tt, because the followers stay on through their 100 kΩ loads (VO1 rests near 0.62 V and VO2 near 0.81 V). The standby bench (`benches/standby.sp`) run by `signoff sim signoff/napquad.toml standby --corner tt` at commit bd0c2ea on 2026-12-25 gave 15.53 µA, of which 14.33 µA flow into the two loads. A system that needs less in standby must disconnect the loads or pull the outputs low outside napquad.

![VO1 and VO2 after EN rises, tt](plots/startup.png)

![VO1 and VO2 in steady state, tt](plots/waveforms.png)

![Spectrum of VO1, tt](plots/spectrum.png)

The plots come from the `osc` bench at tt on the extracted core, run by `make plots`. The spectrum is that of a 0.5 ms record (23 whole cycles), so its floor is set by the record, not by the circuit. The model's spectra over 200 cycles and more are in the model records (see Model). Each plot's run is named in `doc/plots/README.md`.

## Characteristics

Each row below is a row of the sign-off configurations, with the least, typical (tt) and greatest value over the three sign-off corners: tt (1.8 V, 27 °C, typical passives), ss_cold (1.7 V, 0 °C, high passives) and ff_hot (1.9 V, 70 °C, low passives). "extracted core" means the whole circuit with the core as Magic extracts it (capacitance only) and the detector, AGC and bias as transistor schematics; "schematic" means a block bench on the block's schematic with junction areas and estimated wire loads; "extracted" means the core alone, extracted; "model and extracted core" compares the Verilog-A model with the extracted core.

<!-- characteristics: begin -->
<!-- characteristics: end -->

### Definitions

The whole-circuit figures are measured on VO1 and VO2 over the whole cycles of VO1 in the last 0.5 ms of a run of 2 ms from EN (`napquad_meas/`).

| Figure | Definition |
|---|---|
| Frequency | from VO1's rising crossings |
| Phase error | \|phase(VO2) − phase(VO1) − 90°\| of the two fundamentals |
| Amplitude | mean half peak-to-peak of VO1's cycles |
| Amplitude ratio | 20·log10 of VO1's fundamental over VO2's |
| THD | harmonics 2 to 10 of VO1 against its fundamental |
| Settling | time from EN's edge after which every cycle amplitude of VO1 stays within ±5 % of the mean of the last ten cycles |
| Supply current | mean current from VDD, loads included |
| Quadrature cycles | cycles with a VO1 amplitude of 160 to 240 mV whose VO2 crossing lies 90 ± 10° from VO1's |
| Overshoot | (peak envelope − final)/(final − initial)·100 after VREF steps by +20 mV, so it is relative to the step |

## Frequency over corners and crossings

![Oscillation frequency at the sign-off corners and at the crossings](plots/frequency.png)

The frequency spans 40.7 to 57.4 kHz over the sign-off corners, inside the specification's window of 37.5 to 62.5 kHz. At the seven crossings of process, supply, temperature and passives run by `make crossings` (the crossing runs document, `doc/crossings.md`), it spans 36.5 to 63.6 kHz and misses the window at two of them, where the passives and the temperature move Gm/C the same way. The frequency trim of later work is the answer for them.

## Error budget

The phase of VO2 against VO1 departs from 90° by

    phase error ≈ atan(G2 / ω0·C2) − φ(OTA2) − Cc/C2

where G2 is the net conductance at node 2, φ(OTA2) the excess phase of OTA 2 from its input to its output, and Cc the coupling capacitance from node 1 to node 2. A positive G2 leads, while the OTA term and the coupling lag. The amplitude ratio is

    |VO1/VO2| = sqrt(Gm1·C2 / (Gm2·C1)) · A1/A2

where A1 and A2 are the follower gains, so a Gm or capacitor mismatch moves the ratio by half as much, and a follower gain mismatch fully. To first order neither mismatch moves the phase, because each only scales one integrator.

We measured each term on the extracted core with the core's admittance bench at tt, which holds both nodes at VCM and measures each admittance at 50 kHz. The spreads come from 30 fixed-seed mismatch samples of that bench (`signoff sim signoff/napquad_core.toml core --corner tt --samples 30`, at commit fe16031 on 2026-12-25), and the whole-circuit figures from the sign-off run named in Characteristics.

| Term | Sensitivity at 48 kHz (ω0·C2 = 3.2 µS) | Measured, tt | Phase error | Amplitude ratio |
|---|---|---|---|---|
| Node-2 conductance G2 | 0.018° per nS | −2.19 nS mean, σ 0.077 nS | 0.039° lag, σ 0.001° | none |
| OTA 2 excess phase with Cc | 1° per degree, Cc 0.0054° per fF | −0.059° with Cc = 4.31 fF, σ 0.005° | 0.059° lag | none |
| Gm mismatch, Gm1 against Gm2 | 0.043 dB per 1 % | mean −0.06 %, σ 0.43 % | none to first order | σ 0.019 dB |
| Capacitor mismatch, C1 against C2 | 0.043 dB per 1 % | mean +0.044 %, σ 0.016 % | none to first order | −0.002 dB mean, σ below 0.001 dB |
| Follower gain mismatch | 0.087 dB per 1 % | mean +0.014 %, σ 0.050 % | none | σ 0.004 dB |
| Core, all terms together | | | 0.096°, σ 0.004° (integrator 2) | −0.004 dB mean, σ 0.019 dB |
| Whole circuit, `osc` and `ratio` benches | | | 0.136° at tt, 0.096 to 0.189° over 30 samples | −0.037 dB mean, σ 0.032 dB, −0.131 dB at 3σ |

The core's own terms account for σ 0.019 dB of the ratio and 0.096° of the phase error. The whole circuit adds about 0.03 dB of mean ratio, σ about 0.026 dB of ratio and 0.04° of phase error. Those come from outside the core's small-signal admittances, from the detector's input network on VO1 against its dummy on VO2 and from large-signal operation, and are not traced further yet.

## Model

`model/napquad.va` is a Verilog-A model of the whole oscillator, compiled by OpenVAF (`make model` writes `build/model/napquad.osdi`). It holds both integrators with their node conductances and capacitances, each OTA as a tanh whose small-signal slope is Gm, gm3 as a tanh of R's tap voltage scaled by its tail current, the follower gains and DC shifts, a continuous peak follower as the detector, and the AGC's integrating OTA, zero, steering pair and release timer. It reads as the loop equation

    (s·C1 + G1 − gm3)(s·C2 + G2) + Gm1·Gm2 = 0

`model/napquad.spice` wraps it in a subcircuit with the pins of the transistor cell, so a testbench can swap one for the other. Load the OSDI file (`pre_osdi build/model/napquad.osdi`) and include a parameter card, which defines the model `napquad_va`. The cards `model/napquad_tt.mod`, `model/napquad_ss_cold.mod` and `model/napquad_ff_hot.mod` are generated from the model bench at each sign-off corner.

The model bench (`napquad_meas/model.py`, bench `model`) measures Gm1, Gm2 and their compression over ±200 mV, G1, G2, C1, C2, gm3 against ITAIL and the follower gains on the extracted core at the corner, with the core biased by the bias block. It then runs the model with them and the transistor oscillator beside it. The sign-off run gives the frequency agreement in Characteristics (model_agreement, at most 3 %). The AGC's values in the model are the design values of the AGC cell, so the model settles more slowly than the transistors (0.64 against 0.44 ms at tt in the model bench run at commit 3794ee5), and its settling figures are for comparison between conditions, not for sign-off.

`make spectra` and `make agc-sweep` run the long records on the model: the spectrum of VO1 over at least 200 cycles at each corner, and the amplitude loop's settling against VREF from 150 to 250 mV above VCM and against steps of ±20 mV. Their results, with the runs that made them, are in the model records (`doc/model-records.md`).

## Frequency trim

napquad has no frequency trim yet. A trim from 10 to 100 kHz cannot come from the bias of the degenerated pairs (see the README, Later work).

## Layout

![Core layout](core-layout.png)

The core (both VDBAs, gm3, C1, C2, R, the park switch and the node-2 dummy) is 86,089 µm². C1 and C2 are eight 25 × 25 µm MIM units each in one common-centroid array with a ring of dummies, and the two OTAs' degeneration resistors are interleaved in one bank.
