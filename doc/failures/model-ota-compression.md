# model: frequency 1.6 % high with linear OTAs

The first model took each OTA as a linear Gm from the core's admittances at 50 kHz and ran 1.65 % faster than the transistors at tt (48.94 against 48.15 kHz). The row allows 3 %, but most of the gap had a cause we could name. At the regulated amplitude each OTA input swings about 211 mV, which is close to half of the split tail's range, so the pair's share of the input voltage grows at the peaks. A DC sweep of the extracted core gave a fundamental Gm about 1.1 % below the small-signal value at that swing, and both OTAs are in the loop.

Each OTA in the model is now i = isat·tanh(Gm·v/isat), with isat fitted to the chord of the OTA's DC transfer over ±200 mV, which the core bench now prints as `ota1_compression_pct` and `ota2_compression_pct` (1.32 % and 1.28 % at tt). The model bench then gives 0.55 % at tt, 0.51 % at ss_cold and 0.58 % at ff_hot.
