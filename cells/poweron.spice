* napquad poweron: supply-good hold, then the delayed release of the park and resets

.subckt poweron VDD VSS EN VCM BIAS ENI REL BO1 BO2 BO1_OUT BO2_OUT

* enable inverter
XMENP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic only
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply divider, seven units below the tap and four above
* The tap is compared with VCM, so the threshold is VCM times 11/7 rising and
* 11.5/7.5 falling, set by a resistor ratio rather than by a threshold voltage.
XRD0 VDD rd1 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD1 rd1 rd2 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD2 rd2 rd3 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD3 rd3 tap VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD4 tap rd5 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD5 rd5 rd6 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD6 rd6 rd7 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD7 rd7 rd8 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD8 rd8 rd9 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD9 rd9 rd10 VSS sky130_fd_pr__res_high_po_0p35 l=600
XRD10 rd10 hys VSS sky130_fd_pr__res_high_po_0p35 l=600
XRDH hys foot VSS sky130_fd_pr__res_high_po_0p35 l=300 $ half unit, shorted until the supply is good
XMHYS hys bad foot VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDS foot EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator, tap against VCM
* Both current sources take their gate from VCM, so they need no bias block and
* draw nothing once EN is low.
XMT1A ct VCM ct1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ three in series, about 150 nA; W=0.42 fails the ss model check
XMT1B ct1 VCM ct2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMT1C ct2 VCM ctx VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMT2 ctx EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1 cd VCM ct VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 for a few mV of offset
XM2 cx tap ct VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 cd cd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt leaves the pair its drain room at 1.5 V
XM4 cx cd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXU cx EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gain stage, good is high
XM5 good cx VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1A good VCM gs1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ five in series, a weak load for XM5
XMS1B gs1 VCM gs2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMS1C gs2 VCM gs3 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMS1D gs3 VCM gs4 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMS1E gs4 VCM gsx VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMS2 gsx EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGL good enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP bad good VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN bad good VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply level of the hold's own, so a VCM that follows the supply cannot open it early
* The stack current (a PFET and an NFET diode, two long units each) grows with
* VDD less both thresholds, the detect NFET with 3/11 of VDD less one, so the
* mirror wins above 1.3 to 1.45 V over the corners. The detect source sits on
* hys, so once good its drive falls by a twentieth, which gives the level its hysteresis.
XMLP1 lp lp lq VDD sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ long stack, about 30 nA at 1.8 V
XMLP2 lq lp VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMLN1 lp lp ln VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMLN2 ln lp lx VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMLS lx EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLM up lp VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ twice the stack current
XMLD up rd8 hys VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ width sets the level
XMLC up EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ up at VDD with EN low, where the divider floats up and XMLD would feed the inverter a middle level
XCLU up VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ outweighs the well junctions that pull up along with a fast supply
XMLIP low up VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, so low is high at a supply far below the regular PFET threshold
XMLIN low up VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* a low supply reads as bad, so the divider keeps its upper ratio, and holds ENI low directly
* The ENI inverter's PFET is off below about 0.9 V, where the NAND alone leaves ENI near VDD.
XMLF good low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLE ENI low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* internal enable, EN and good
XMNAP enib EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNBP enib good VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNAN enib EN nand VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNBN nand good VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEIP ENI enib VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEIN ENI enib VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release timer
* The ramp is discharged by six units of the AGC's bias input in series (about
* 8 nA), so REL cannot rise before the bias block is up. The delay, about 110 us,
* lets the AGC's reference charge its 20 pF zero capacitor before the loop starts.
* The capacitor hangs from VDD and is shorted while ENI is low, so it starts
* empty at any supply and the ramp follows VDD until the count begins.
XMTP ramp ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not lvt, whose off leakage at ff_hot is comparable to the 8 nA ramp current
XMTN1 ramp BIAS rt1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN2 rt1 BIAS rt2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN3 rt2 BIAS rt3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN4 rt3 BIAS rt4 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN5 rt4 BIAS rt5 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN6 rt5 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT ramp VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* release buffer, long first stage against the slow ramp
* REL also needs ENI, so it stays low while the supply is too low for the ramp's reset.
XMR1P rel1 ramp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1N rel1 ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2P rel2 rel1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2N rel2 rel1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3P rel3 rel2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR4P REL enib rel3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR3N REL rel2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4N REL enib VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OTA bias, passed on at REL
* The park and hold switches cannot sink an OTA's output current, so the OTAs
* start at the moment the nodes are let go.
XMO1 BO1_OUT REL BO1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 BO2_OUT REL BO2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends poweron
