# napquad datasheet

napquad delivers two 200 mV peak sines at about 50 kHz, VO2 leading VO1 by 90°, from a 1.7 to 1.9 V supply at 0 to 70 °C. It is meant to drive the excitation and demodulation paths of a bioimpedance front end. It needs a 1 µA reference current, a 1.0 V common mode (VCM) and an amplitude reference VREF, whose difference from VCM sets the peak amplitude. Every offset and ratio figure in this datasheet is without trim, because napquad has no trim yet.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.7 to 1.9 V |
| VSS | ground | 0 V |
| EN | input | high runs the oscillator once VDD has passed the power-on threshold; low parks it and stops its bias |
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

While EN is low, a long-channel switch holds node 2 at VREF, a second one holds node 1 at VCM, the detector is reset and the bias block, the detector and the AGC are off. EN may rise after VDD or be tied to it. A supply-good hold (`cells/poweron.spice`) raises the internal enable ENI once EN is high and VDD has passed its threshold. ENI turns on the bias block and the followers' bias. About 110 µs later the hold raises REL, which opens both switches, starts the OTAs and gm3 at the AGC's preset of about 150 nA, releases the detector and starts the AGC's own 40 µs timer for the preset. The delay lets the AGC's reference charge its 20 pF zero capacitor, which is empty after every enable. The loop therefore starts from the target amplitude without needing noise to start, whichever way it was powered. At tt the amplitude then overshoots to about 260 mV and settles from above, as the start-up plot below shows.

| Power-on hold, schematic | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| VDD at which ENI rises, slow ramp | 1.572 | 1.572 | 1.571 | V |
| VDD at which ENI falls again | 1.533 | 1.534 | 1.532 | V |
| ENI to REL | 112 | 126 | 98 | µs |
| Hold current, EN high | 0.58 | 0.50 | 0.66 | µA |
| Hold current, EN low | 0.04 | 0.03 | 1.3 | nA |
| Settling from VDD at 95 %, 20 µs ramp, EN tied to VDD | 0.578 | 0.612 | 0.534 | ms |
| Settling from VDD at 95 %, 1 ms ramp, EN tied to VDD | 0.500 | 0.582 | 0.433 | ms |

The threshold is VCM times 11/7 rising and 11.5/7.5 falling, a resistor ratio against VCM, so it hardly moves over the corners. VCM must therefore be present before VDD reaches about 1.5 V. Without the hold the oscillator meets its rows at 1.55 V at tt and ss_cold, and with it at 1.6 V, just above the threshold. The figures above come from `signoff sim` on the poweron and powerup benches at commit 8087429 on 2026-12-25, with the core as its schematic.

With EN low, napquad draws 14.3 µA at tt, all of it into the two 100 kΩ loads, because today's followers stay biased by their loads (VO1 rests near 0.62 V and VO2 near 0.81 V). Without the loads the IP draws 0.33 nA at tt and 3.8 nA at ff_hot. The standby bench takes IREF from a supply of its own, so neither figure holds the reference's current. The followers that turn off with EN low will remove the load current.

![VO1 and VO2 after EN rises, tt](plots/startup.png)

![VO1 and VO2 in steady state, tt](plots/waveforms.png)

![Spectrum of VO1, tt](plots/spectrum.png)

The plots come from the `osc` bench at tt on the extracted core, run by `make plots`. The spectrum is that of a 0.5 ms record (23 whole cycles), so its floor is set by the record, not by the circuit. The model's spectra over 200 cycles and more are in the model records (see Model). Each plot's run is named in `doc/plots/README.md`.

## Characteristics

Each row below is a row of the sign-off configurations, with the least, typical (tt) and greatest value over the three sign-off corners: tt (1.8 V, 27 °C, typical passives), ss_cold (1.7 V, 0 °C, high passives) and ff_hot (1.9 V, 70 °C, low passives). "extracted core" means the whole circuit with the core as Magic extracts it (capacitance only) and the detector, AGC and bias as transistor schematics; "schematic" means a block bench on the block's schematic with junction areas and estimated wire loads; "extracted" means the core alone, extracted; "model against extracted core" compares the Verilog-A model with the extracted core.

<!-- characteristics: begin -->
<!-- Generated by `make datasheet` (scripts/datasheet.py) from `signoff run` of every configuration, commit 907bd8d, 2026-12-25; edit the generator, not this table. -->

| Parameter | Limit | Min | Typ | Max | Unit | Source and conditions |
|---|---|---|---|---|---|---|
| Quadrature phase error, VO1 against VO2, extracted core | ≤ 1 | 0.07379 | 0.1363 | 0.2217 | deg | extracted core, tt, ss_cold, ff_hot |
| Amplitude ratio VO1/VO2, mean and 3 sigma of mismatch, no trim | -0.3 to 0.3 | -0.1315 |  | 0.05838 | dB | extracted core, 3sigma of 30 samples at tt |
| Oscillation frequency before trim | 37.5 to 62.5 | 40.72 | 48.15 | 57.39 | kHz | extracted core, tt, ss_cold, ff_hot |
| THD of VO1 in steady state | ≤ 1 | 0.293 | 0.361 | 0.4528 | % | extracted core, tt, ss_cold, ff_hot |
| Regulated amplitude of VO1, peak | 160 to 240 | 198.2 | 200 | 201.2 | mV | extracted core, tt, ss_cold, ff_hot |
| Amplitude settled within 5% after enable | ≤ 1 | 0.4233 | 0.4427 | 0.4427 | ms | extracted core, tt, ss_cold, ff_hot |
| Supply current from VDD, loads included | ≤ 60 |  | 34.21 |  | uA | extracted core, tt |
| Regulated quadrature cycles in the last 0.5 ms, typical corner | ≥ 15 |  | 23 |  |  | extracted core, tt |
| Regulated quadrature cycles in the last 0.5 ms | ≥ 15 | 20 | 23 | 28 |  | extracted core, tt, ss_cold, ff_hot |
| Amplitude overshoot after a 20 mV step of VREF | ≤ 10 | 0.02424 | 0.02424 | 0.1087 | % | extracted core, tt, ss_cold, ff_hot |
| Verilog-A model against transistors, oscillation frequency | ≤ 3 | 0.5156 | 0.5481 | 0.5775 | % | model against extracted core, tt, ss_cold, ff_hot |
| Quadrature phase error, extracted core, typical corner (stretch) | ≤ 0.3 |  | 0.1363 |  | deg | extracted core, tt |
| Gm2 against Gm1 on the extracted core, both biased by the bias block | -1 to 1 | -0.03016 | -0.01584 | 4.83e-04 | % | extracted core, tt, ss_cold, ff_hot |
| Quadrature phase error in each mismatch sample | ≤ 1 | 0.09647 |  | 0.1885 | deg | extracted core, every one of 30 samples at tt |
| Regulated amplitude of VO1 in each mismatch sample | 160 to 240 | 186.5 |  | 216.3 | mV | extracted core, every one of 30 samples at tt |
| OTA transconductance at 50 kHz | 2.5 to 3.9 | 3.087 | 3.27 | 3.472 | uS | schematic, tt, ss_cold, ff_hot |
| OTA excess phase at 50 kHz, from N to Z as OTA2 is driven | ≤ 0.12 | 0.05171 | 0.07137 | 0.09126 | deg | schematic, tt, ss_cold, ff_hot |
| OTA output resistance at Z = VCM | ≥ 100 | 554 | 596 | 625.4 | MOhm | schematic, tt, ss_cold, ff_hot |
| OTA output resistance at Z = VCM - 0.25 V | ≥ 100 | 606.6 | 665.5 | 724.2 | MOhm | schematic, tt, ss_cold, ff_hot |
| OTA output resistance at Z = VCM + 0.25 V | ≥ 100 | 267.1 | 413.8 | 437.5 | MOhm | schematic, tt, ss_cold, ff_hot |
| OTA output resistance at Z = VCM + 0.25 V, 1.7 V and 70 C at each corner's process and passives | ≥ 100 | 136.7 | 151.8 | 162.8 | MOhm | schematic, tt, ss_cold, ff_hot, vdd = 1.7, temp = 70 |
| OTA supply current | ≤ 5 |  | 4.575 |  | uA | schematic, tt |
| OTA Gm mismatch, one instance (1 % between two) | ≤ 0.0071 | 0.004179 |  | 0.004179 |  | schematic, sigma/mean of 30 samples at tt |
| Follower gain into 10 pF and 100 kOhm | ≥ 0.95 | 0.9478 | 0.95 | 0.9508 |  | schematic, tt, ss_cold, ff_hot |
| Follower HD2 at 200 mV, 50 kHz | ≤ 0.3 | 0.1985 | 0.1985 | 0.2008 | % | schematic, tt, ss_cold, ff_hot |
| Follower supply current, load included | ≤ 10 |  | 9.809 |  | uA | schematic, tt |
| gm3 times R at the top of the ITAIL range | ≥ 2 | 2.426 | 3.003 | 3.505 |  | schematic, tt, ss_cold, ff_hot |
| Third harmonic of the gm3 current at 52 mV on the tap | ≤ 8 | 2.712 | 3.386 | 3.915 | % | schematic, tt, ss_cold, ff_hot |
| gm3 output conductance at node 1 | ≤ 20 | 7.838 | 7.838 | 8.256 | nS | schematic, tt, ss_cold, ff_hot |
| Detector error against a 200 mV, 50 kHz sine | -10 to 10 | -0.8439 | -0.04853 | 0.5389 | mV | schematic, tt, ss_cold, ff_hot |
| Detector supply current | ≤ 4 |  | 1.369 |  | uA | schematic, tt |
| Amplitude settled again within 1 ms after EN is low for 50 us | ≤ 1 | 0.1788 | 0.4841 | 0.4841 | ms | extracted core, tt, ss_cold, ff_hot |
| Supply current with EN low, the output loads included | ≤ 20 | 14.62 | 15.53 | 16.69 | uA | extracted core, tt, ss_cold, ff_hot |
| gm3 tail held by the AGC while EN is low, about 1.5 G1 | 120 to 180 | 149.4 | 153.1 | 158.4 | nA | schematic, tt, ss_cold, ff_hot |
| Top clamp of the gm3 tail, at least 2 G1 with the gm3 bench | ≥ 300 | 346.6 | 349.5 | 349.5 | nA | schematic, tt, ss_cold, ff_hot |
| Bottom clamp of the gm3 tail, well below the crossing gm3 R = 1 | ≤ 50 | 12.04 | 15.51 | 18.91 | nA | schematic, tt, ss_cold, ff_hot |
| AGC supply current, bias input included | ≤ 2 |  | 1.169 |  | uA | schematic, tt |
| AGC transistors around a behavioural envelope, overshoot for a 20 mV step | ≤ 10 | 0.1278 | 2.946 | 6.372 | % | schematic, tt, ss_cold, ff_hot |
| Bias block supply current, IREF excluded | ≤ 4 |  | 3.278 |  | uA | schematic, tt |
| Lowest bias output, 250 nA nominal | ≥ 225 | 251.2 | 251.7 | 252.3 | nA | schematic, tt, ss_cold, ff_hot |
| Highest bias output, 250 nA nominal | ≤ 275 | 252.5 | 253.1 | 253.8 | nA | schematic, tt, ss_cold, ff_hot |
| Largest bias output with EN low | ≤ 1 | 0.001567 | 0.002133 | 0.03365 | nA | schematic, tt, ss_cold, ff_hot |
| Bias outputs within 2 % of final after the EN edge | ≤ 10 | 1.696 | 1.729 | 1.832 | us | schematic, tt, ss_cold, ff_hot |
| Phase error of integrator 2 from the core's admittances at 50 kHz | ≤ 1 | 0.06427 | 0.09622 | 0.1329 | deg | extracted, tt, ss_cold, ff_hot |
| Coupling capacitance from N1 to N2, OTA2 biased off | ≤ 10 | 4.268 | 4.306 | 4.379 | fF | extracted, tt, ss_cold, ff_hot |
| Amplitude ratio VO1/VO2 that the core's admittances and follower gains give, without mismatch | -0.05 to 0.05 | -0.00387 | -0.001205 | 9.29e-04 | dB | extracted, tt, ss_cold, ff_hot |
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
| Power-up settling | the same, counted from the time at which VDD reaches 95 % of its final value, with EN tied to VDD through 1 kΩ |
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

The model bench (`napquad_meas/model.py`, bench `model`) measures Gm1, Gm2 and their compression over ±200 mV, G1, G2, C1, C2, gm3 against ITAIL and the follower gains on the extracted core at the corner, with the core biased by the bias block. It then runs the model with them and the transistor oscillator beside it. The sign-off run gives the frequency agreement in Characteristics (model_agreement, at most 3 %). The AGC's values in the model are the design values of the AGC cell, so the model's settling differs from the transistors' (0.64 against 0.44 ms at tt, 0.78 against 0.42 ms at ss_cold and 0.38 against 0.43 ms at ff_hot, in the sign-off run named in Characteristics), and its settling figures are for comparison between conditions, not for sign-off.

`make spectra` and `make agc-sweep` run the long records on the model: the spectrum of VO1 over at least 200 cycles at each corner, and the amplitude loop's settling against VREF from 150 to 250 mV above VCM and against steps of ±20 mV. Their results, with the runs that made them, are in the model records (`doc/model-records.md`).

## Frequency trim

napquad has no frequency trim yet. A trim from 10 to 100 kHz cannot come from the bias of the degenerated pairs (see the README, Later work).

## Layout

![Core layout](core-layout.png)

The core (both VDBAs, gm3, C1, C2, R, the park switch and the node-2 dummy) is 86,089 µm². C1 and C2 are eight 25 × 25 µm MIM units each in one common-centroid array with a ring of dummies, and the two OTAs' degeneration resistors are interleaved in one bank.
