# ota_deg: output distortion above 0.1 % within 5 uA

The `ota` bench drives P with 250 mV at 50 kHz and reads the THD of the Z current. The final cut gives 0.49 % at tt, 0.39 % at ss_cold and 0.66 % at ff_hot, almost all third harmonic, against a 0.1 % target. The target is not met.

Only the N-side drain is folded to Z, so the whole output current (0.78 uA peak at Gm = 3.14 uS) flows through Rs and moves each 1.5 uA tail by about half its value. A split-tail pair in weak inversion has HD3 of roughly (i/I0)^2/(12 (1 + gm Rs/2)), and with i/I0 near 0.5 that is a few tenths of a percent. Folding both drains and recombining them in an NFET mirror would halve i/I0, but at about 0.6 uA a mirror with a pole above 25 MHz has a ratio sigma of several percent, which breaks both the phase and the matching budgets. In a run with 2.0 uA tails HD3 fell to 0.27 % at 5.8 uA of supply current. Reaching 0.1 % needs tails near 2.6 uA, about 7 uA per OTA.

At node 1 the capacitor divides a third-harmonic current by 8/3 relative to the fundamental, so 0.5 % of current distortion is about 0.2 % of voltage distortion there. This is charged against the whole-circuit THD limit of the specification.
