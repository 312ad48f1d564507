* napquad negres: negative conductance gm3 at node 1, set by ITAIL
.subckt negres VDD VSS OUT TAP VCM ITAIL

* tail mirror, 1:2, so the pair runs at twice ITAIL against the 1/8 tap
XM5 ITAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long for a 1:1 copy, pin 0.40 to 0.63 V over 20 to 400 nA
XM6A tail ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as XM5
XM6B tail ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as XM5

* input pair; TAP on the diode side, so the current into OUT rises with TAP
XM1 diode TAP tail VSS sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ weak inversion up to 300 nA; not lvt, so the tail sits low enough for OUT at 0.75 V
XM2 OUT VCM tail VSS sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ same as XM1; L=4 keeps its share of gout near 5 nS

* mirror load
XM3 diode diode VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ W/L=1 lifts the diode to about 0.83 V, close to OUT, for a small balance current
XM4 OUT diode VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as XM3
.ends negres
