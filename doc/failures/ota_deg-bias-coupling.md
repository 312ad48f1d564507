# ota_deg: fold-node swing coupled into the PFET gate lines

With unit devices in place the `ota` bench at tt gave 0.40 degree of excess phase at 50 kHz against a 0.12 degree budget. The fold node is only held by 1/gm of the cascodes, so it swings about 0.14 V per volt of input. That swing reaches the cascode gate (pcas) through the cascode gate-source capacitance and the fold-source gate (pb) through its drain capacitance. Whatever lands on pb is multiplied by the ten-to-one mirror ratio into the fold source. Holding pb and BIAS with ideal 1 nF capacitors in a copy of the bench dropped the phase to 0.10 degree, which located the path.

We shrank the cascode units from 1/2 to 1/0.5 (W/L in um) to cut their gate-source capacitance, which gave 0.18 degree. Doubling the pb reference branch to 500 nA halves the ratio into the fold source and gave 0.12 degree. With the longer units chosen for offset, the estimated wire loads and a shorter RPB (350 um, for Rout at the slow and hot crossing) the bench now reads 0.139 degree at tt, 0.140 at ss_cold and 0.141 at ff_hot.

A separate, low-impedance pcas branch and decoupling capacitors were left out. The capacitors would have to be tens of pF to act at 50 kHz.
