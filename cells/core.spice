* napquad core: two VDBA integrators, C1, C2, R with its tap, gm3 and the node-2 park switch
.subckt core VDD VSS VCM VREF N1 N2 W1 W2 BO1 BF1 BO2 BF2 ITAIL EN

* integrators
XV1 VDD VSS N2 VCM N1 W1 BO1 BF1 EN vdba
XV2 VDD VSS VCM N1 N2 W2 BO2 BF2 EN vdba

* integrating capacitors, top plate on the node
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XC2 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

* loss resistor R, four equal units so the tap sits at 1/4 from VCM
XR1 N1 RA VSS sky130_fd_pr__res_high_po w=0.35 l=808
XR2 RA RB VSS sky130_fd_pr__res_high_po w=0.35 l=808
XR3 RB TAP VSS sky130_fd_pr__res_high_po w=0.35 l=808
XR4 TAP VCM VSS sky130_fd_pr__res_high_po w=0.35 l=808

* negative conductance
XG3 VDD VSS N1 TAP VCM ITAIL negres

* node 1 carries R's poly and gm3's drains; a small MIM on node 2 matches them
XCD N2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

* park switch: holds node 2 at VREF while EN is low; long L keeps its off leakage small
XMPARK N2 EN VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42

* estimated wiring: node runs to the capacitor array and the followers, and their crossing
Cw_n1 N1 VSS 20f
Cw_n2 N2 VSS 20f
Cw_n1n2 N1 N2 2f
.ends core
