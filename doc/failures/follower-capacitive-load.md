# follower: distortion into 10 pF alone

With 10 pF and no resistor on the output, the output PFET (MO) keeps only the sink's 3.75 µA less the X source's 3.5 µA, and the `follower` bench (2026-12-25) gives a standing current of 0.30 µA at tt, 0.28 µA at ss_cold and 0.51 µA at ff_hot against the capacitor's 1.26 µA peak at 100 kHz. MO cuts off once a cycle. THD at 200 mV is 0.78 % (tt), 1.12 % (ss_cold) and 0.40 % (ff_hot) at 50 kHz, and 2.05 %, 2.45 % and 1.44 % at 100 kHz. Into the specification's load at 100 kHz it is 0.105 %, 0.122 % and 0.090 %. The `osc_capload` bench gives a VO1 THD of 0.90 % (tt), 1.01 % (ss_cold) and 0.65 % (ff_hot).

The distortion that is left once MO stays on comes from node X. X must swing by about 30 mV to move MO's current, MO works in weak inversion, so X carries a second harmonic of about 2 mV at tt and 50 kHz. That harmonic drives a current through every capacitance at X (the 3.2 pF of accumulation capacitors behind RZ, CM and MO's gate), and the current can only come from MF, whose Vgs then carries it to OUT. With the compensation removed the output HD2 fell from 82 µV to 24 µV, and with the accumulation capacitors kept but CM removed it was 64 µV, both at the cost of the step response.

We tried three things in a copy of the follower bench with the cell's sizes changed (tt unless named, 2026-12-25). First, the X source cut to 7 units (1.75 µA) with the sink cut to 14 units, because 8 units with 15 sink units raised the supply to 10.10 µA at tt. MO then kept 1.75 µA, but THD into 10 pF alone was 0.079 % at 50 kHz and 0.69 % at 100 kHz, since MO's current still swings by a factor of six at 100 kHz and MF's transconductance halved. Second, the compensation retuned for the new current (1 to 4 accumulation units, RZ of 30 to 72 kOhm, CM of 15 to 30 µm square). No setting held the step overshoot under 10 % at ff_hot (10.1 % at best) without raising the THD into the specification's load at ss_cold above today's 0.051 % (0.057 % to 0.074 %), so the cell was left as it was. Third, a class-AB output: the sink gates taken off BIAS through 1 MOhm and driven from X through 3 pF, so that the sink falls as MO rises and the two exponentials cancel most of X's second harmonic. With an ideal resistor and capacitor this gave 0.020 % at 50 kHz and 0.039 % at 100 kHz into 10 pF alone, and 0.026 % and 0.043 % into the specification's load, but the step overshoot rose to 13 % to 36 % across the compensation settings tried, and the one setting that brought it under 10 % (CM of 30 µm square) gave back most of the gain (0.115 % at 100 kHz into 10 pF alone). The class-AB output is the way forward. It still needs its bias resistor from the kit (about 1 mm of res_high_po per follower) and a new compensation of X for the added gain of the sink path.

The class-AB output is now in the cell, all from kit devices. The sink gates (SG) hang on a res_high_po of about 0.8 MOhm (RB) and follow X through two 30 × 30 µm MIM units (CC, about 3.7 pF). RB does not go to BIAS. At turn-on X falls from VDD by about 0.5 V and kicks SG below VSS, and RB then drew the charge of CC out of BIAS, which starved the X source's mirror and held OUT 100 mV high for 14 µs (`follower_start` of 14.4 µs at tt in a copy of the bench). RB therefore hangs on its own 250 nA diode (SB, fed by one more X-source unit), so the kick only leaves the sink off for a few microseconds while MF's current, and with it OUT, is already right.

The sink path raises the loop gain about tenfold into 10 pF alone, and the first settings rang by 15 % to 30 %. Into 10 pF and 100 kOhm, MO runs at 6 µA and the loop is faster still, so the resistive load wanted a small RZ and the capacitive load a large one. A 2 kOhm source resistor on MO (RS) lowers its transconductance at 6 µA and resolves the conflict, and X is now compensated by 16 accumulation units behind a 28 kOhm RZ with a 18 × 18 µm CM. X source and sink are now ten and twelve units (2.5 µA and 3.4 µA), and the supply is 9.94 µA at tt. On the `follower` bench (2026-12-25) the THD into 10 pF alone at 100 kHz is 0.029 % (tt), 0.029 % (ss_cold) and 0.044 % (ff_hot), into the specification's load at 100 kHz 0.023 %, 0.043 % and 0.015 %, and the overshoot is at most 8.0 % (ss_cold). The `osc_capload` bench on the schematic gives a VO1 THD of 0.099 % (tt), 0.099 % (ss_cold) and 0.121 % (ff_hot). The drawn core still carries the earlier follower.
