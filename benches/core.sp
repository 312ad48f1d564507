napquad core admittances at 50 kHz, both nodes held
.include cells/vdba.spice
.include cells/core.spice

VDD vdd 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
VREF vref 0 {vref}
VCMS vcm_drive 0 {vcm}
RCM vcm_drive vcm 1k
CCM vcm 0 100p

* bias: bench sources here; the model bench puts the bias block in their place
.param boff=250n itail=0
.include benches/core_bias.spice

* both nodes held at VCM; i(vn1) and i(vn2) flow from the node into the source
VN1 n1 0 dc {vcm} ac 1
VN2 n2 0 dc {vcm} ac 0
XDUT vdd 0 vcm vref n1 n2 w1 w2 bo1 bf1 bo2 bf2 itail en en core
CL1 w1 0 10p
RL1 w1 0 100k
CL2 w2 0 10p
RL2 w2 0 100k

.control
set num_threads=1
let w = 2*pi*50k
save i(vn1) i(vn2) v(w1) v(w2) v(n1) v(n2)

* follower DC shifts, both nodes at VCM
op
let vsh1_mv = (v(w1) - v(n1))*1e3
let vsh2_mv = (v(w2) - v(n2))*1e3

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

* gm3 against ITAIL, node 1 driven: gm3 = G1 with ITAIL off less G1 with it on
alter @vn1[acmag] = 1
alter @vn2[acmag] = 0
alterparam itail=100n
reset
ac lin 1 50k 50k
let gm3_us = (ac1.g1_ns*1e-9 + real(i(vn1)))*1e6
alterparam itail=200n
reset
ac lin 1 50k 50k
let gm3_200_us = (ac1.g1_ns*1e-9 + real(i(vn1)))*1e6
* the pair's tanh scale, seen through R's tap at a quarter of v1: gm3 = ITAIL/4/vk
let vk_mv = 100n/4/(ac3.gm3_us*1e-6)*1e3
let gm3_linearity = gm3_200_us/(2*ac3.gm3_us)

* coupling from node 1 to node 2 with OTA2's bias off and ITAIL off
alterparam boff=0
alterparam itail=0
reset
ac lin 1 50k 50k
let cc_ff = imag(i(vn2))/w*1e15

* figures
foreach name gm2_us gm2_phase_deg g1_ns c1_pf fol1_gain
  let $name = ac1.$name
end
foreach name gm1_us gm1_phase_deg g2_ns c2_pf fol2_gain int2_phase_error_deg ratio_db freq_khz
  let $name = ac2.$name
end
foreach name vsh1_mv vsh2_mv
  let $name = op1.$name
end
let gm3_us = ac3.gm3_us
let vk_mv = ac4.vk_mv
let gm3_linearity = ac4.gm3_linearity
print gm1_us gm1_phase_deg gm2_us gm2_phase_deg g1_ns g2_ns c1_pf c2_pf cc_ff
print fol1_gain fol2_gain vsh1_mv vsh2_mv gm3_us vk_mv gm3_linearity
print int2_phase_error_deg ratio_db freq_khz

* OTA transfer: each OTA's current at +-200 mV on its input node, the other node held at VCM,
* as the chord's shortfall against the small-signal Gm
alterparam boff=250n
reset
let gm1 = gm1_us*1e-6
let gm2 = gm2_us*1e-6
let vc = op1.v(n1)
let vhi = vc + 0.2
let vlo = vc - 0.2
set gm1 = $&gm1
set gm2 = $&gm2
set vc = $&vc
set vhi = $&vhi
set vlo = $&vlo
alter vn2 dc = $vhi
op
let i = i(vn1)
set ota1_hi = $&i
let w = v(w2)
set fol2_hi = $&w
alter vn2 dc = $vlo
op
let i = i(vn1)
set ota1_lo = $&i
let w = v(w2)
set fol2_lo = $&w
alter vn2 dc = $vc
alter vn1 dc = $vhi
op
let i = -i(vn2)
set ota2_hi = $&i
let w = v(w1)
set fol1_hi = $&w
alter vn1 dc = $vlo
op
let i = -i(vn2)
set ota2_lo = $&i
let w = v(w1)
set fol1_lo = $&w
let ota1_compression_pct = 100*(1 - ($ota1_hi - $ota1_lo)/0.4/$gm1)
let ota2_compression_pct = 100*(1 - ($ota2_hi - $ota2_lo)/0.4/$gm2)
print ota1_compression_pct ota2_compression_pct

* followers' second-order term, w = w0 + gain v + a2 v^2, from the same points
let fol1_a2 = ($fol1_hi + $fol1_lo - 2*op1.v(w1))/(2*0.04)
let fol2_a2 = ($fol2_hi + $fol2_lo - 2*op1.v(w2))/(2*0.04)
print fol1_a2 fol2_a2
.endc
.end
