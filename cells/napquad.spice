* napquad: quadrature oscillator with amplitude control
.subckt napquad VDD VSS EN IREF VCM VREF VO1 VO2

* supply-good hold: ENI turns the blocks on, REL follows once the followers are up
Xpor VDD VSS EN VCM BAGC ENI REL BO1 BO2 BO1_OUT BO2_OUT poweron

Xbias VDD VSS IREF ENI BO1 BF1 BO2 BF2 BDET BAGC bias
Xcore VDD VSS VCM VREF N1 N2 VO1 VO2 BO1_OUT BF1 BO2_OUT BF2 ITAIL ENI REL core

* park assist, beside the core's own park and hold switches
* The core's switches are regular PFETs with their body at VDD. With VCM at half
* the supply, VREF is near 1.05 V and they barely conduct, so node 2 was still near
* VSS at REL and the loop started from a 0.9 V swing. The lvt pair parks both nodes
* within a few us; one on each node keeps their capacitance and leakage equal.
XMPA1 N1 REL VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMPA2 N2 REL VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* amplitude loop, released with the park so the detector never sees the followers start
Xdet VDD VSS VO1 VCM VREF DET DETREF BDET REL peakdet
Xagc VDD VSS DET DETREF ITAIL BAGC REL agc

* VO2 dummy: the detector's input coupling network, so both outputs see the same load
XCDUM DUMMY VO2 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XRD1 DUMMY DUMMY_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1255
XRD2 DUMMY_1 DUMMY_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1255
XRD3 DUMMY_2 DUMMY_3 VSS sky130_fd_pr__res_high_po w=0.35 l=1255
XRD4 DUMMY_3 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=1255
XMDH DUMMY REL VCM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ the detector's coupling hold, copied
.ends napquad
