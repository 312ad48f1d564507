# agc_range: preset current read at a single time point

The agc_range bench read the preset tail at one instant, 8 µs after the AGC's EN. Read that way the preset was 148 nA at tt, but 156 nA with a 0.1 µs step limit, and at ff_hot 170 nA against 146 nA. The 12 to 35 nA differences appeared as currents in the gate and body of the ITAIL switch, of either sign, and came from the integration of the switch's charge at 0.5 µs steps rather than from the circuit.

Averaged over 20 µs of the preset the tail is 153.6 nA at tt with either step, so the bench now takes the mean from 133 µs to 153 µs, inside the preset at every corner.
