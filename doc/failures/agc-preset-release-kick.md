# agc: release kick at ff_hot from the floating follower input

With the preset at gm3·R 1.18 to 1.21 the start overshoot fell to 4.2 % at tt and 0.2 % at ss_cold, but stayed at 26.5 % at ff_hot (osc bench, 2026-12-25). At the release G1 dropped 16 mV below VR, so ITAIL rose by about 8 % just as the AGC let go, and the amplitude grew for another 110 µs.

The follower input FG took REF until the low-threshold inverter (PREA) fell and IN only after the high-threshold one (PREB). At ff_hot PREA falls near 0.35 V on the ramp and PREB near 0.9 V, about 25 µs apart. In between FG floated and rode up with ZP through the follower's gate, to 1.056 V against REF at 0.965 V, while ZP was still settling from the ZP sink's turn-off. Connecting IN then stepped FG down 85 mV and ZP 37 mV, and C_z carried the step to G1.

A third inverter (PREL, a strong PFET against a pull-down four times XMBN's) now opens REF only a few µs before PREB, and PREA still turns the ZP sink off early, so its step settles while G1 is held. FG floats for about 2 µs and G1 leaves the preset at VR.
