# peakdet: headroom of the level shift and the OTA load

Two cuts of the detector failed on headroom.

The feedback level shift first used sky130_fd_pr__pfet_01v8 followers at 100 nA. Their Vsg was
0.95 V at tt, so OUT sat at 0.25 V and the droop sink had almost no voltage left. With
sky130_fd_pr__pfet_01v8_lvt at W=16 L=4, OUT sits at 0.67, 0.80 and 0.97 V at ss_cold, tt and
ff_hot. Note that lvt PFETs match poorly (10.9 mV um in the kit), so these followers are 64 um2.

A cut with plain pfet_01v8 devices as the OTA mirror loads was also run. At ss_cold their diode
drops the input device's drain below its source level near the peak, and the peakdet bench gave
det_gain = 0.62 instead of 0.96. The loads stay lvt, W=8 L=8 for matching.
