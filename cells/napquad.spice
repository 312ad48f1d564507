* napquad: quadrature oscillator with amplitude control
.subckt napquad VDD VSS EN IREF VCM VREF VO1 VO2

Xbias VDD VSS IREF EN BO1 BF1 BO2 BF2 BDET BAGC bias
Xcore VDD VSS VCM VREF N1 N2 VO1 VO2 BO1 BF1 BO2 BF2 ITAIL EN core

* amplitude loop
Xdet VDD VSS VO1 VCM VREF DET DETREF BDET EN peakdet
Xagc VDD VSS DET DETREF ITAIL BAGC EN agc
.ends napquad
