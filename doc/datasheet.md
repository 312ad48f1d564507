# napquad datasheet

napquad delivers two 200 mV peak sines at about 50 kHz, VO2 leading VO1 by 90°, from a 1.7 to 1.9 V supply at 0 to 70 °C. It needs a 1 µA reference current, a 1.0 V common mode (VCM) and an amplitude reference VREF, whose difference from VCM sets the peak amplitude. The measured characteristics, with the run that made each one, are in the results tables of the README. Every offset and ratio figure in this datasheet and in the README is without trim.

## Operation

The oscillator is two integrators in a loop. OTA 1 drives node 1 with +Gm1·v2 and OTA 2 drives node 2 with −Gm2·v1, each into a 10 pF MIM capacitor, so

    f0 = sqrt(Gm1·Gm2 / (C1·C2)) / 2π

and each Gm is set by its degeneration resistor Rs, as Gm = (2/Rs)·x/(1 + x) with x = gm·Rs/2 of the input pair (about 3 here). The resistor R loads node 1 and gm3 cancels it. Oscillation holds at gm3·R = 1, and gm3 does not enter f0, so the amplitude loop trims gm3's tail and leaves the frequency alone.

When EN rises, node 2 is released from VREF and the amplitude loop is released from its preset about 40 µs later. The amplitude settles within 5 % in about 0.44 ms.

## Error budget

The figures of this build are from the CI run of 2026-12-25. The core's terms come from its admittance bench on the extracted core (`signoff run signoff/napquad_core.toml`), which holds both nodes at VCM and measures each admittance at 50 kHz. The whole-circuit figures come from `signoff run signoff/napquad.toml` on the extracted core.

The phase of VO2 against VO1 departs from 90° by

    phase error ≈ atan(G2 / ω0·C2) − φ(OTA2) − Cc/C2

where G2 is the net conductance at node 2, φ(OTA2) the excess phase of OTA 2 from its input to its output, and Cc the coupling capacitance from node 1 to node 2. A positive G2 leads, while the OTA term and the coupling lag, so they partly cancel. In this build G2 is slightly negative at 50 kHz, so every term lags. To first order the Gm and capacitor mismatch do not move the phase, because they only scale one integrator.

| Source | Sensitivity at 48 kHz (ω0·C2 = 3.2 µS) | This build, tt |
|---|---|---|
| Node-2 conductance G2 | 0.018° per nS | −2.18 nS net on the extracted core, so this term lags by 0.039° |
| OTA 2 excess phase and coupling | 1° per degree, and 0.0054° per fF of Cc | the phase of Gm2 on the extracted core is −0.059°, which includes Cc = 4.31 fF |
| Integrator 2 from the admittances | | 0.096° |
| Gm and capacitor mismatch | none to first order | |
| Whole circuit, `osc` bench | | 0.136° (0.074° at ss_cold, 0.222° at ff_hot) |
| Whole circuit, 30 mismatch samples | | 0.096 to 0.189°, σ 0.027° |

The amplitude ratio is

    |VO1/VO2| = sqrt(Gm1·C2 / (Gm2·C1)) · A1/A2

where A1 and A2 are the follower gains. A Gm or capacitor mismatch therefore moves the ratio by half as much, and a follower gain mismatch fully.

| Source | Sensitivity | This build, tt |
|---|---|---|
| Gm mismatch between the OTAs | 0.043 dB per 1 % | σ(Gm)/Gm 0.42 % per OTA (`ota_gm_match`), so 0.026 dB σ |
| Capacitor mismatch C1 against C2 | 0.043 dB per 1 % | eight 625 µm² units each, small against the Gm term |
| Follower gain mismatch | 0.087 dB per 1 % | with the capacitors about 0.019 dB σ, by difference from the total |
| Systematic Gm and node capacitance | 0.043 dB per 1 % | Gm1/Gm2 = 1.0002, C1/C2 = 1.0004, so −0.001 dB |
| Whole circuit, 30 mismatch samples (`ratio` bench) | | mean −0.037 dB, σ 0.032 dB, −0.131 dB at 3σ |

The core's admittances leave only −0.001 dB of systematic ratio, but the whole circuit without mismatch gives −0.031 dB, so about 0.03 dB of the mean arises outside the core's small-signal admittances (large-signal operation or the output loads) and is not traced yet.

## Frequency trim

napquad has no frequency trim yet. Its frequency before trim spans 40.7 to 57.4 kHz over the corners on the extracted core, which is within the specification's ±25 %, and 36.5 to 63.6 kHz over the crossings, which is not (see the README, Crossings). A trim from 10 to 100 kHz cannot come from the bias of the degenerated pairs (see the README, Later work).
