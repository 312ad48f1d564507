* core bias from the bias block itself, as the oscillator has it, so a slip in the block reaches the model
* {itail} feeds gm3's tail; {boff} has no source here, so the coupling step is not read in this bench
VDDB vddb 0 {vdd}
IREF vddb iref {iref}
RIREF vddb iref 100meg
XBIAS vddb 0 iref en bo1 bf1 bo2 bf2 bdet bagc bias
* the detector's and the AGC's bias inputs, as those blocks load them
XLDET bdet bdet 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XLAGC1 bagc bagc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLAGC2 bagc bagc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLAGC3 bagc bagc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLAGC4 bagc bagc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLAGC5 bagc bagc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
IITAIL vddb itail {itail}
