# agc: offset of the integrating OTA

The first integrating OTA used a degenerated pair built from split fingers, with short fold loads. Its input offset had a sigma of about 35 mV in mismatch runs at tt. The offset adds straight to the amplitude error, because the OTA compares the detector output with its replica, and the amplitude row allows only 40 mV.

The pair now runs at 5 nA without degeneration, in weak inversion where its gm/I is highest, and folds into long matched PFET loads (L = 20 um) and a long three-high NFET mirror. The low tail also sets the integrator's gm to about 70 nS, so the zero capacitor stays at 20 pF.
