# napquad datasheet

napquad delivers two 200 mV peak sines at about 50 kHz, VO2 leading VO1 by 90°, from a 1.7 to 1.9 V supply at 0 to 70 °C. It needs a 1 µA reference current, a 1.0 V common mode (VCM) and an amplitude reference VREF, whose difference from VCM sets the peak amplitude. The measured characteristics, with the run that made each one, are in the results tables of the README. Every offset and ratio figure in this datasheet and in the README is without trim.

## Operation

The oscillator is two integrators in a loop. OTA 1 drives node 1 with +Gm1·v2 and OTA 2 drives node 2 with −Gm2·v1, each into a 10 pF MIM capacitor, so

    f0 = sqrt(Gm1·Gm2 / (C1·C2)) / 2π

and each Gm is set by its degeneration resistor Rs, as Gm = (2/Rs)·x/(1 + x) with x = gm·Rs/2 of the input pair (about 3 here). The resistor R loads node 1 and gm3 cancels it. Oscillation holds at gm3·R = 1, and gm3 does not enter f0, so the amplitude loop trims gm3's tail and leaves the frequency alone.

When EN rises, node 2 is released from VREF and the amplitude loop is released from its preset about 40 µs later. The amplitude settles within 5 % in about 0.45 ms.

## Error budget

The figures of this build are from `signoff run signoff/napquad.toml` of 2026-12-25, on the schematic.

The phase of VO2 against VO1 departs from 90° by

    phase error ≈ atan(G2 / ω0·C2) − φ(OTA2) − Cc/C2

where G2 is the net conductance at node 2, φ(OTA2) the excess phase of OTA 2 from its input to its output, and Cc the coupling capacitance from node 1 to node 2. The G2 term leads, while the OTA term and the coupling lag, so they partly cancel. To first order the Gm and capacitor mismatch do not move the phase, because they only scale one integrator.

| Source | Sensitivity at 48.7 kHz (ω0·C2 = 3.1 µS) | This build, tt |
|---|---|---|
| Node-2 conductance G2 | 0.0186° per nS | OTA 2 output resistance 705 MOhm, 1.4 nS, 0.026° |
| OTA 2 excess phase | 1° per degree | 0.139° |
| Coupling Cc from node 1 to node 2 | 0.0057° per fF | 2 fF of estimated wiring, 0.011° |
| Gm and capacitor mismatch | none to first order | |
| Whole circuit, `osc` bench | | 0.131° |

The amplitude ratio is

    |VO1/VO2| = sqrt(Gm1·C2 / (Gm2·C1)) · A1/A2

where A1 and A2 are the follower gains. A Gm or capacitor mismatch therefore moves the ratio by half as much, and a follower gain mismatch fully.

| Source | Sensitivity | This build, tt |
|---|---|---|
| Gm mismatch between the OTAs | 0.043 dB per 1 % | σ(Gm)/Gm 0.35 % per OTA (`ota_gm_match`), so 0.021 dB σ |
| Capacitor mismatch C1 against C2 | 0.043 dB per 1 % | 5000 µm² each, small against the Gm term |
| Follower gain mismatch | 0.087 dB per 1 % | with the capacitors about 0.021 dB σ, by difference from the total |
| Node capacitance difference (systematic) | 0.043 dB per 1 % | node 1 carries R's poly and gm3, and a small MIM dummy matches it on node 2 |
| Whole circuit, 30 mismatch samples (`ratio` bench) | | mean −0.121 dB, σ 0.030 dB, −0.210 dB at 3σ |

The mean of −0.12 dB is systematic (VO1 smaller than VO2) and has not been traced to its source yet. It takes most of the ±0.3 dB window, and the mismatch takes the rest.

## Frequency trim

napquad has no frequency trim yet. Its frequency before trim spans 41 to 58 kHz over the corners, which is within the specification's ±25 %. A trim from 10 to 100 kHz cannot come from the bias of the degenerated pairs (see the README, Later work).
