# agc: G1 released above VR after the ZP sink's late step

With the sink on ZP released by the lowest of the release timer's thresholds, G1 still left the preset 15 to 20 mV above where VR settles, and the amplitude sagged by up to 8 % after the release (osc bench, tt and ss_cold, 2026-12-25). At tt REL came at 145 µs and lifted ZP by 0.25 V as REF rose from VSS, and VR relaxed from 1.07 V towards 0.957 V. The sink then let go at 177 µs, 12 µs before the preset switch opened, and its 45 mV step on ZP pushed VR up again by 24 mV. The VR diodes pull back with a time constant near 8 µs at small excess, so G1 was released at 0.974 V.

The sink now lets go at the AGC's EN, together with REF's rise, and the low-threshold inverter on the ramp is gone. Both steps on ZP then settle in the whole preset window, and G1 leaves the preset within 2 mV of VR. The osc bench settles in 0.16 ms at tt (1.0 % overshoot) and 0.22 ms at ss_cold (2026-12-25). At ff_hot the overshoot rose from 5.8 % to 9.0 % (settling 0.37 ms), because the residual kick that had held G1 high is gone and the preset at ff_hot (gm3·R 1.21) lets the amplitude grow by about 12 % in the 43 µs window.

Running the detector's replica from the internal enable, so that ZP would reach its working level before REL, was tried and dropped. REF then rose with the bias block and ZP's fall through the sink dragged G1 and VR 0.2 V below VSS, so VR was still charging its 20 pF at REL, and the tt overshoot rose to 8 %.
