# core: resistor segments in the layout against single bars in the schematic

The layout draws each OTA's Rs as eight segments and RPB as ten, interleaved with the other OTA's, while the schematic had one bar of each. LVS merges series resistors and passed on the total length, but the simulated value is not the same. Each `res_high_po_0p35` segment adds about 1 kΩ in the sign-off library, and about 3.6 kΩ more than a bar of the same length in the kit's standard library (33.3 kΩ against 29.7 kΩ for 29.6 µm at tt).

The schematic now has the same segments as the layout, so the schematic, the extracted core and the standard-library run all simulate the drawn resistors. With the added segment resistance and the 3.5 % of wiring and plate capacitance that extraction adds to C1 and C2, the extracted frequency at tt fell to 45.4 kHz. Rs was then shortened from 258 to 236.8 µm (eight 29.6 µm segments), which puts the extracted corners at 40.72, 48.15 and 57.39 kHz, 8.6 % and 8.9 % inside the window.
