napquad core admittances at 50 kHz, both nodes held
.include cells/vdba.spice
.include cells/core.spice
.param boff=250n

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
VREF vref 0 {vref}
VCMS vcm_drive 0 {vcm}
RCM vcm_drive vcm 1k
CCM vcm 0 100p

* bias as the bias block delivers it; ITAIL off, so G1 is R and the parasitics alone
IBO1 vddb bo1 250n
IBF1 vddb bf1 250n
IBO2 vddb bo2 {boff}
IBF2 vddb bf2 250n
IITAIL vddb itail 0

* both nodes held at VCM; i(vn1) and i(vn2) flow from the node into the source
VN1 n1 0 dc {vcm} ac 1
VN2 n2 0 dc {vcm} ac 0
XDUT vdd 0 vcm vref n1 n2 w1 w2 bo1 bf1 bo2 bf2 itail en core
CL1 w1 0 10p
RL1 w1 0 100k
CL2 w2 0 10p
RL2 w2 0 100k

.control
set num_threads=1
let w = 2*pi*50k
save i(vn1) i(vn2) v(w1) v(w2)

* node 1 driven: OTA2, node 1 and follower 1
ac lin 1 50k 50k
let y11 = i(vn1)
let y21 = i(vn2)
let fol1_gain = mag(v(w1))
let g1_ns = -real(y11)*1e9
let c1_pf = -imag(y11)/w*1e12
let gm2_us = mag(y21)*1e6
let gm2_phase_deg = 180/pi*ph(-y21)

* node 2 driven: OTA1, node 2 and follower 2
alter @vn1[acmag] = 0
alter @vn2[acmag] = 1
ac lin 1 50k 50k
let y12 = i(vn1)
let y22 = i(vn2)
let fol2_gain = mag(v(w2))
let g2_ns = -real(y22)*1e9
let c2_pf = -imag(y22)/w*1e12
let gm1_us = mag(y12)*1e6
let gm1_phase_deg = 180/pi*ph(y12)

* integrator 2 with node 2 free: v2/v1 = -y21/y22, ideally +90 degrees
let lead = 180/pi*ph(-ac1.y21/y22)
let int2_phase_error_deg = abs(lead - 90)
let ratio_db = 10*log10(gm1_us*c2_pf/(ac1.gm2_us*ac1.c1_pf)) + 20*log10(ac1.fol1_gain/fol2_gain)
let freq_khz = sqrt(gm1_us*ac1.gm2_us/(ac1.c1_pf*c2_pf))/(2*pi)*1e3

* coupling from node 1 to node 2 with OTA2's bias off
alterparam boff=0
reset
alter @vn1[acmag] = 1
alter @vn2[acmag] = 0
ac lin 1 50k 50k
let cc_ff = imag(i(vn2))/w*1e15

* figures
foreach name gm2_us gm2_phase_deg g1_ns c1_pf fol1_gain
  let $name = ac1.$name
end
foreach name gm1_us gm1_phase_deg g2_ns c2_pf fol2_gain int2_phase_error_deg ratio_db freq_khz
  let $name = ac2.$name
end
print gm1_us gm1_phase_deg gm2_us gm2_phase_deg g1_ns g2_ns c1_pf c2_pf cc_ff
print fol1_gain fol2_gain int2_phase_error_deg ratio_db freq_khz
.endc
.end
