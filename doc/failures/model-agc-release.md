# model: amplitude dropped to 120 mV after enable

The first model fed the AGC's zero capacitor from the detector output from the moment EN rose, and released the preset at EN. The detector charges from zero to about 190 mV within a few cycles, and through the zero that step pulled the steering node up by 0.16 V, so ITAIL fell well below the value that sustains the oscillation. The model's amplitude fell to 118 mV before the integrator brought it back, while the transistors rose to 249 mV and settled from above.

The AGC cell feeds the zero's follower from the detector's reference while the preset holds, and lets go of both about 40 µs after EN through its own timer. The model now does the same, with the timer as an RC ramp, because OpenVAF gives no event functions. Its start-up has the same shape as the transistors' (a peak of 251 against 249 mV at tt), although at tt it settles more slowly (0.64 against 0.44 ms in the model bench), because the model's integrating OTA and steering pair carry the design values of the AGC cell rather than measured ones.
