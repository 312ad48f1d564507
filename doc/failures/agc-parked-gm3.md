# agc: gm3 runs node 1 away while node 2 is parked

With the OTAs' bias held until REL, gm3 still ran at its 150 nA preset from ENI. With the OTAs off, only R and the weak node 1 hold set node 1's DC level, and gm3·R is about 1.5 at the preset, so the node is unstable. Over the 110 µs before REL node 1 drifted from 0.93 V to 0.74 V on the powerup bench at tt, the loop started with VO1 swinging ±0.36 V, and the AGC ended on its bottom clamp with 248 mV still at VO1 after 2.5 ms.

The ITAIL mirror output now passes through a PFET switch on the AGC's own EN, which is REL in the IP, so gm3 comes up with the release as it did from EN before.
