# negres: lvt input pair loses output resistance at ff_hot

The first cut of the gm3 pair used sky130_fd_pr__nfet_01v8_lvt. The gm3 bench at ff_hot gave gm3_gout_ns = 21.8 for that pair, over the 20 nS target. When hot the lvt pair's
tail node sits at 0.63 V, so with OUT at 0.75 V the output device has only 0.12 V across it and
is close to leaving saturation.

The pair is now sky130_fd_pr__nfet_01v8, W=16 L=4. Its larger Vgs drops the tail node to 0.43 to
0.52 V, and the same bench gives 7.8 to 8.3 nS at every corner. gm3 at 100 nA falls from 0.36 to
0.32 uS at tt, which the AGC absorbs (ITAIL about 96 nA against the core's 3.22 MOhm).
