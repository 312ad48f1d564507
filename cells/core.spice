* napquad core: two VDBA integrators, C1, C2, R with its tap, gm3 and the node-2 park switch
.subckt core VDD VSS VCM VREF N1 N2 W1 W2 BO1 BF1 BO2 BF2 ITAIL EN REL

* integrators
XV1 VDD VSS N2 VCM N1 W1 BO1 BF1 EN vdba
XV2 VDD VSS VCM N1 N2 W2 BO2 BF2 EN vdba

* integrating capacitors, eight 25 um MIM units each, top plate on the node
* The layout puts both in one common-centroid array with a ring of dummies on VSS.
XC1_0 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1_1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1_2 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1_3 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1_4 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1_5 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1_6 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1_7 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2_0 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2_1 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2_2 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2_3 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2_4 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2_5 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2_6 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2_7 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* loss resistor R, sixteen 202 um units, the tap after the fourteenth from N1
XR0 N1 R1 VSS sky130_fd_pr__res_high_po_0p35 l=202
XR1 R1 R2 VSS sky130_fd_pr__res_high_po_0p35 l=202
XR2 R2 R3 VSS sky130_fd_pr__res_high_po_0p35 l=202
XR3 R3 R4 VSS sky130_fd_pr__res_high_po_0p35 l=202
XR4 R4 R5 VSS sky130_fd_pr__res_high_po_0p35 l=202
XR5 R5 R6 VSS sky130_fd_pr__res_high_po_0p35 l=202
XR6 R6 R7 VSS sky130_fd_pr__res_high_po_0p35 l=202
XR7 R7 R8 VSS sky130_fd_pr__res_high_po_0p35 l=202
XR8 R8 R9 VSS sky130_fd_pr__res_high_po_0p35 l=202
XR9 R9 R10 VSS sky130_fd_pr__res_high_po_0p35 l=202
XR10 R10 R11 VSS sky130_fd_pr__res_high_po_0p35 l=202
XR11 R11 R12 VSS sky130_fd_pr__res_high_po_0p35 l=202
XR12 R12 R13 VSS sky130_fd_pr__res_high_po_0p35 l=202
XR13 R13 TAP VSS sky130_fd_pr__res_high_po_0p35 l=202
XR14 TAP R15 VSS sky130_fd_pr__res_high_po_0p35 l=202
XR15 R15 VCM VSS sky130_fd_pr__res_high_po_0p35 l=202

* negative conductance
XG3 VDD VSS N1 TAP VCM ITAIL negres

* node 1 carries R's poly and gm3's drains, so node 2 gets MIM units to match
XCD0 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCD1 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* park switches, held until REL: node 2 at VREF, node 1 at VCM
* REL rises only once the followers are up, so their channel charge is taken by
* VREF and VCM instead of lifting the nodes. Long L keeps the off leakage small.
XMPARK N2 REL VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMHOLD N1 REL VCM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends core
