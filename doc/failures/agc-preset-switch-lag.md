# agc: preset tail high at ss_cold while G1 lags VR

With the preset tail taken from the new reference, gm3·R at the preset came out 1.39 at tt and 1.41 at ff_hot, but 1.56 at ss_cold (agc_range bench, 2026-12-25). The reference itself tracked within 2 %. At ss_cold G1 sat 24 mV below VR through the whole preset, so the steering pair sent about 17 nA more to ITAIL.

VR is still creeping up when the AGC's EN rises, and it charges C_z through the preset switch. At 0 °C and 1.7 V both switch devices are nearly off at 1 V (the regular PFET sees a threshold near 1 V with its body at VDD), so the switch is a few megaohms and G1 trails VR by the charging current times that.

The PFET of the preset switch is now an lvt device of the same size. G1 follows VR within a few millivolts at ss_cold, and gm3·R at the preset is 1.38 there against 1.39 at tt before the final sizing.
