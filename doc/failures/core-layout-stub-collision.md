# core layout: resistor heads and pair stubs on the same column

The resistor bank of RS and RPB sits below the deep n-well of the input pairs, and both were first wired into one channel between them. The bank's top heads send stubs up to their tracks and the pair row sends its source, drain and strap stubs down into the same tracks. In the first DRC run two via2 cuts overlapped (via2.2) where the seventh RS bar lay exactly under the p-tap strap of X2_M2A. Two stubs from opposite sides on one x would have shorted `sp` or `sn` of one OTA to another net.

The chain ends of the bank (`sp`, `sn`, `pb`, `pcas` of each OTA) now land in their own group of tracks below the pair channel. Short metal4 spines join the RS ends to the pair channel, and `pb` and `pcas` go out to the spines at the side of each half. Stubs from above and from below never share a group any more. The script also refuses to draw when two tracks or two spines of different nets come within reach of each other.
