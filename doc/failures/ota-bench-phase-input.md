# ota bench: excess phase read on the wrong input

The design's own row for the OTA's excess phase (0.12° at 50 kHz) stood open at 0.139 to 0.141°. The budget it comes from is that of OTA2, because only integrator 2 sets the phase between VO1 and VO2, and OTA2 takes its signal on N. The `ota` bench drove P, which is how OTA1 is driven. The path from P runs through the pair's unfolded device and Rs before it reaches the fold, and it lags more than the path from N.

The bench now reads the phase from N for the row (`ota_phase_deg`, 0.057° at tt) and still prints the phase from P as `ota_phase_p_deg` (0.133° at tt). The core's admittance bench agrees, with −0.056° for Gm2 and −0.133° for Gm1.
