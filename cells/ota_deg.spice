* ota_deg: degenerated transconductor, NFET pair folded into PFET cascodes

.subckt ota_deg VDD VSS P N Z BIAS EN

* bias input, one NFET unit at 250 nA
* Every ratio below is a count of identical units (NFET 2/8, PFET 1/4, PFET
* cascode 1/0.5), because the kit's W bins move the threshold between sizes.
XMB0 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PFET gate and cascode bias, 500 nA
* RPB drops about 0.14 V, which with the Vsg step from the 1/4 units to the
* 1/0.5 cascodes leaves the fold sources about 0.3 V. Two units here halve the
* mirror ratio into MPS, because signal coupled into pb through the MPS drain
* capacitance is multiplied by that ratio and shows up as excess phase.
* XKB copies the tails' cascode at about their current density, so the reference
* units sit at the tails' 0.17 V drain and the fold source carries the same
* shortfall as the tails. Without it Z sourced 35 to 68 nA at balance.
XMNB0 nbx BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB1 nbx BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKB pcas BIAS nbx VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Any longer and the output cascode runs out of room at Z = VCM + 0.25 V with
* high resistors, 1.7 V and 70 C, where the drop is largest.
XRPB0 pb rpb1 VSS sky130_fd_pr__res_high_po_0p35 l=30
XRPB1 rpb1 rpb2 VSS sky130_fd_pr__res_high_po_0p35 l=30
XRPB2 rpb2 rpb3 VSS sky130_fd_pr__res_high_po_0p35 l=30
XRPB3 rpb3 rpb4 VSS sky130_fd_pr__res_high_po_0p35 l=30
XRPB4 rpb4 rpb5 VSS sky130_fd_pr__res_high_po_0p35 l=30
XRPB5 rpb5 rpb6 VSS sky130_fd_pr__res_high_po_0p35 l=30
XRPB6 rpb6 rpb7 VSS sky130_fd_pr__res_high_po_0p35 l=30
XRPB7 rpb7 rpb8 VSS sky130_fd_pr__res_high_po_0p35 l=30
XRPB8 rpb8 rpb9 VSS sky130_fd_pr__res_high_po_0p35 l=30
XRPB9 rpb9 pcas VSS sky130_fd_pr__res_high_po_0p35 l=30
XMPB0 pbx pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB1 pbx pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBC0 pb pcas pbx VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBC1 pb pcas pbx VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NFET cascode bias, about 125 nA through two stacked PFET units
* The LVT plus regular diode stack puts the sink drain near 0.4 V, well inside
* the room left below Z = 0.75 V.
XMPN1 ncx pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN2 ncas pb ncx VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND1 ncas ncas ncm ncm sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND2 ncm ncm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable
* With EN low pb is pulled to VDD, so every PFET source is off and Z floats.
* The NFET side follows BIAS, which the bias block leaves unpowered.
XMEN pb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair, weak inversion at 1.5 uA, body to source in isolated p-wells
* Only the N-side drain is folded to Z, so no mirror sits in the signal path and
* Gm is set by Rs and the pair alone. The P-side drain goes straight to VDD.
* Each side is two halves, so the layout can place them ABBA.
XM1A VDD P sp sp sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1B VDD P sp sp sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2A fold N sn sn sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2B fold N sn sn sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* degeneration, about 245 kOhm, so gm*Rs/2 is near 4.3 and Gm is near 3.3 uS
* Eight segments, so the layout can interleave both OTAs' Rs in one array.
XRS0 sp rs1 VSS sky130_fd_pr__res_high_po_0p35 l=29.6
XRS1 rs1 rs2 VSS sky130_fd_pr__res_high_po_0p35 l=29.6
XRS2 rs2 rs3 VSS sky130_fd_pr__res_high_po_0p35 l=29.6
XRS3 rs3 rs4 VSS sky130_fd_pr__res_high_po_0p35 l=29.6
XRS4 rs4 rs5 VSS sky130_fd_pr__res_high_po_0p35 l=29.6
XRS5 rs5 rs6 VSS sky130_fd_pr__res_high_po_0p35 l=29.6
XRS6 rs6 rs7 VSS sky130_fd_pr__res_high_po_0p35 l=29.6
XRS7 rs7 sn VSS sky130_fd_pr__res_high_po_0p35 l=29.6

* split tails, six units each, cascoded
* The tail conductance adds to Gm when the signal is on the folded side and takes
* from it on the other side, 1.9 % apart between the two integrators uncascoded.
* The cascodes are pair units on BIAS, which leaves the tails about 0.16 V.
XKP sp BIAS tp VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XKN sn BIAS tn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT10 tp BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT11 tp BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT12 tp BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT13 tp BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT14 tp BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT15 tp BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT20 tn BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT21 tn BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT22 tn BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT23 tn BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT24 tn BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT25 tn BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fold source, ten units (2.5 uA = 1.5 uA pair + 1.0 uA cascode)
* Ip must stay above the N-side tail, otherwise M2 can pull the fold node into
* a second, collapsed operating point.
XMPS0 fold pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS1 fold pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS2 fold pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS3 fold pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS4 fold pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS5 fold pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS6 fold pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS7 fold pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS8 fold pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS9 fold pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output cascodes, four short units to keep their gate-source capacitance small
XMPC0 Z pcas fold VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC1 Z pcas fold VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC2 Z pcas fold VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC3 Z pcas fold VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascoded sink, four units (1.0 uA), cascode at moderate inversion
XMNC Z ncas zx VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS0 zx BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS1 zx BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS2 zx BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS3 zx BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ota_deg
