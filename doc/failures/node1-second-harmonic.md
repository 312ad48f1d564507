# Node 1 second harmonic from the OTAs' systematic offset

The first build carried H2 at −54.8 dBc on node 1 at tt and −50.8 dBc at ff_hot, with no block bench that showed it. The `node1` bench drives each block that touches node 1 from a source of its own (OTA1 from node 2 in quadrature, OTA2's input, follower 1 with its load and the detector's coupling network, R, gm3 on R's tap, C1 and the hold switch) and prints the second harmonic of the current that each one pushes into the node, and the node's H2 that the loop makes of their sum. At 2ω the loop's admittance at node 1 is jωC1(2 − 1/2), so a current i2 gives i2/(1.5ωC1).

With both nodes at VCM every block stayed below −69 dBc, and the sum came to −78 dBc. The oscillator's nodes do not sit at VCM, though. Each OTA sourced 54 nA into Z at balance (35 nA at ss_cold, 68 nA at ff_hot), which the loop cancels by moving node 1 to VCM + Ios2/Gm2 and node 2 the other way, +16.6 and −14.1 mV at tt. OTA1 then works 14 mV off its balance point, and its cubic term turns into a second-order one, 1.5·c3·δ·A relative to the fundamental. The bench, run at the DC levels that the offsets give, printed −57.5 dBc at tt and −53.3 dBc at ff_hot, within a dB or two of the oscillator's own figures.

The offset came from the tails. Their cascodes hold the tail drains at 0.17 V for headroom, so each tail unit carries about 3 % less than the bias diode's 250 nA, while the fold source, mirrored from reference units with their drains near 0.9 V, carried the full current. The reference units now sit under a copy of the tails' cascode (XKB, a pair unit at about the tails' current density), so the fold source carries the same shortfall. The output offset is −3.7, −8.8 and −1.5 nA at tt, ss_cold and ff_hot, the node offsets are under 5 mV, and the bench gives −81, −70 and −75 dBc. In the oscillator at tt (schematic) node 1's H2 fell from −56.3 to −78.5 dBc, its THD from 0.19 to 0.10 %, and the phase error from 0.134 to 0.110°. What is left at the outputs is the follower's H2 and node 1's H3.
