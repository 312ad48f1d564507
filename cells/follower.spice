* follower: super source follower with power-down

.subckt follower VDD VSS IN OUT BIAS EN

* enable inverter
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias input, one 250 nA unit, and the PFET reference for the X source
XMB0 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR0 PG BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD0 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink gate bias, its own 250 nA diode so that the coupling capacitor's charge at turn-on never pulls on BIAS
XMCB SB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 SB SB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* X source, ten units (2.5 uA), which sets MF's current and leaves MO 0.9 uA into 10 pF alone
XMC0 X PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 X PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 X PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 X PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 X PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC5 X PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC6 X PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC7 X PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC8 X PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC9 X PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower, body to source in an isolated p-well
* Its drain reaches X through a switch, so with EN low X can sit at VDD while OUT is at VSS.
* The switch is LVT because its gate drive is only X, and long because it holds off VDD at ff_hot.
XMSW0 D ENB X VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF0 D IN OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF1 D IN OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF2 D IN OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF3 D IN OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF4 D IN OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMF5 D IN OUT OUT sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output PFET, which supplies the load and the sink
* Wide LVT units keep its Vsg, and with it X, high enough for MF at IN = VCM + 0.25 V and ss_cold.
* RS lowers MO's transconductance at the resistive load's 6 uA, where the loop is fastest, and
* so damps the step; 2 kOhm costs only 12 mV of headroom.
XMO0 OUT X SM VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMO1 OUT X SM VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMO2 OUT X SM VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMO3 OUT X SM VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRS SO SM VSS sky130_fd_pr__res_high_po w=0.35 l=2 $ about 2 kOhm
XMEO0 SO ENB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ standard VT, stacked with MO when off
XMEO1 SO ENB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sink, twelve units (3.4 uA), class AB
* Its gates hang on SB through RB and follow X through CC, so the sink falls as MO rises. Both
* devices then share the load current, X swings less, and MO no longer cuts off into 10 pF alone.
* RB and CC put the corner near 40 kHz; a smaller RB trades THD into 10 pF for THD into 100 kOhm.
XMS0 OUT SG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1 OUT SG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 OUT SG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 OUT SG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 OUT SG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5 OUT SG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS6 OUT SG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS7 OUT SG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS8 OUT SG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS9 OUT SG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS10 OUT SG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS11 OUT SG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB SB SG VSS sky130_fd_pr__res_high_po w=0.35 l=800 $ about 0.8 MOhm
XCC0 X SG sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, bottom plate on SG
XCC1 X SG sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* compensation of X
* RZ puts a zero near the output pole, so MOS capacitance holds the step overshoot where a bare
* capacitor would need several times more. CM returns part of the charge that a fast input edge takes
* from XC, which trims the slow overshoot tail. The sink path raises the loop gain about tenfold into
* 10 pF alone, hence 13 pF here, and X now swings little enough that this costs no THD. CM still does,
* because its current flows in MF.
XRZ X XC VSS sky130_fd_pr__res_high_po w=0.35 l=28 $ about 28 kOhm
XCX0 XC VDD XC XC sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ accumulation, gate on VDD, well on XC
XCX1 XC VDD XC XC sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCX2 XC VDD XC XC sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCX3 XC VDD XC XC sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCX4 XC VDD XC XC sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCX5 XC VDD XC XC sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCX6 XC VDD XC XC sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCX7 XC VDD XC XC sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCX8 XC VDD XC XC sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCX9 XC VDD XC XC sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCX10 XC VDD XC XC sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCX11 XC VDD XC XC sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCX12 XC VDD XC XC sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCX13 XC VDD XC XC sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCX14 XC VDD XC XC sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCX15 XC VDD XC XC sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCM XC OUT sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.7 pF, bottom plate on OUT

* off state: OUT at VSS, X and PG at VDD, BIAS and the sink gate at VSS
XMOFF OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXU X EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MO starts from off when EN rises
XMGU PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBD BIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD SG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends follower
