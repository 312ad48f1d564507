* napquad: quadrature oscillator with amplitude control
.subckt napquad VDD VSS EN IREF VCM VREF VO1 VO2

Xbias VDD VSS IREF EN BO1 BF1 BO2 BF2 BDET BAGC bias
Xcore VDD VSS VCM VREF N1 N2 VO1 VO2 BO1 BF1 BO2 BF2 ITAIL EN EN core

* amplitude loop
Xdet VDD VSS VO1 VCM VREF DET DETREF BDET EN peakdet
Xagc VDD VSS DET DETREF ITAIL BAGC EN agc

* VO2 dummy: the detector's input coupling network, so both outputs see the same load
XCDUM DUMMY VO2 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XRD1 DUMMY DUMMY_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1255
XRD2 DUMMY_1 DUMMY_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1255
XRD3 DUMMY_2 DUMMY_3 VSS sky130_fd_pr__res_high_po w=0.35 l=1255
XRD4 DUMMY_3 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=1255
.ends napquad
