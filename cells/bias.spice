* napquad bias: 250 nA sources from the reference current, gated by EN

.subckt bias VDD VSS IREF EN BO1 BF1 BO2 BF2 BDET BAGC

* enable inverter
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, EN edge is 10 ns
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* reference input, four 250 nA units stacked as diodes
XMNR1 NG NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide LVT keeps NG near 0.5 V at ss_cold
XMNR2 NG NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR3 NG NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR4 NG NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC1 IREF IREF NG VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, short for headroom
XMNC2 IREF IREF NG VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC3 IREF IREF NG VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC4 IREF IREF NG VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sinks for the PFET reference (two units) and the cascode bias
XMNM1 NS1 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK1 PG IREF NS1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNM2 NS2 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK2 PG IREF NS2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNM3 NS3 NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK3 PC IREF NS3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias
XMPB PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, puts PC about 0.4 V below the cascode need

* PFET reference, low-voltage cascode, 500 nA
XMPRM1 PS0 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching, sigma(dI/I) about 1.1 %
XMPRC1 PG PC PS0 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPRM2 PS0 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRC2 PG PC PS0 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs
XMPM1 PS1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC1 BO1 PC PS1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM2 PS2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC2 BF1 PC PS2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM3 PS3 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC3 BO2 PC PS3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM4 PS4 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC4 BF2 PC PS4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM5 PS5 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC5 BDET PC PS5 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM6 PS6 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC6 BAGC PC PS6 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off state
XMSN NG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ takes the whole IREF while EN is low
XMSG PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSC PC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
