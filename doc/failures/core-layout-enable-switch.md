# core layout: enable switch too narrow for the standard stubs

Every device in the core is wired the same way: a via on each source and drain strip and a metal2 stub up to its track, and a via on the gate contact and a stub down. The enable switch XMEN (PFET 0.42/0.15) broke both halves of that rule in Magic's DRC. Its source and drain strips are only 0.44 um apart, so the two 0.4 um via pads landed 0.04 um apart (met2.2), and the generator's unused upper gate contact is a 0.29 x 0.23 um metal1 pad, below the 0.083 um^2 minimum area (met1.6).

The source of XMEN is on VDD, so it is now joined in metal1 to its own n-tap ring, which is strapped to VDD like every other PFET ring. Only the drain takes a stub. The upper gate pad is widened outward to 0.32 x 0.32 um. Asking the generator for no upper contact (`topc 0`) was tried first, but it shifts the device off its origin, which the placement relies on.

The same run showed notches in the n-well over the PFET row, because the well box was sized from the short XMEN rather than from the 1/4 units (nwell.2a). The box now takes its height from the first unit of the row.
