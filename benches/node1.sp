napquad node 1 second harmonic, split by the block that makes it
.include cells/ota_deg.spice
.include cells/follower.spice
.include cells/negres.spice
.param amp=0.21 itail=100n c1node=10.6p dc1={vcm} dc2={vcm} ac1=1 ac2=0
.csparam amp={amp}
.csparam c1node={c1node}

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VCM vcm 0 {vcm}
VEN en 0 {vdd}
IBO1 vddb bo1 250n
IBO2 vddb bo2 250n
IBF1 vddb bf1 250n
IITAIL vddb itail {itail}

* each block sees node 1 from a source of its own, and node 2 in quadrature ahead of it
* i(vX) is the current that block pushes into its node
VOTA1 n1ota 0 dc {dc1} ac {ac1} sin({dc1} {amp} 50k)
VOTA2 n1in 0 dc {dc1} ac {ac1} sin({dc1} {amp} 50k)
VFOL n1fol 0 dc {dc1} ac {ac1} sin({dc1} {amp} 50k)
VRES n1res 0 dc {dc1} ac {ac1} sin({dc1} {amp} 50k)
VNEG n1neg 0 dc {dc1} ac {ac1} sin({dc1} {amp} 50k)
VCAP n1cap 0 dc {dc1} ac {ac1} sin({dc1} {amp} 50k)
VSW n1sw 0 dc {dc1} ac {ac1} sin({dc1} {amp} 50k)
VN2 n2 0 dc {dc2} ac {ac2} sin({dc2} {amp} 50k 0 0 90)

* OTA1 drives node 1 from node 2
XOTA1 vdd 0 n2 vcm n1ota bo1 en ota_deg

* OTA2 takes node 1 on N and drives node 2
XOTA2 vdd 0 vcm n1in n2 bo2 en ota_deg

* follower 1 into its load and the detector's coupling network
XFOL vdd 0 n1fol vo1 bf1 en follower
CL vo1 0 10p
RL vo1 0 100k
XCC coupled vo1 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XRB1 coupled rb1 0 sky130_fd_pr__res_high_po w=0.35 l=1255
XRB2 rb1 rb2 0 sky130_fd_pr__res_high_po w=0.35 l=1255
XRB3 rb2 rb3 0 sky130_fd_pr__res_high_po w=0.35 l=1255
XRB4 rb3 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=1255

* R, sixteen units with the tap after the fourteenth; gm3 takes the tap of this copy
XR0 n1res r1 0 sky130_fd_pr__res_high_po_0p35 l=202
XR1 r1 r2 0 sky130_fd_pr__res_high_po_0p35 l=202
XR2 r2 r3 0 sky130_fd_pr__res_high_po_0p35 l=202
XR3 r3 r4 0 sky130_fd_pr__res_high_po_0p35 l=202
XR4 r4 r5 0 sky130_fd_pr__res_high_po_0p35 l=202
XR5 r5 r6 0 sky130_fd_pr__res_high_po_0p35 l=202
XR6 r6 r7 0 sky130_fd_pr__res_high_po_0p35 l=202
XR7 r7 r8 0 sky130_fd_pr__res_high_po_0p35 l=202
XR8 r8 r9 0 sky130_fd_pr__res_high_po_0p35 l=202
XR9 r9 r10 0 sky130_fd_pr__res_high_po_0p35 l=202
XR10 r10 r11 0 sky130_fd_pr__res_high_po_0p35 l=202
XR11 r11 r12 0 sky130_fd_pr__res_high_po_0p35 l=202
XR12 r12 r13 0 sky130_fd_pr__res_high_po_0p35 l=202
XR13 r13 tap 0 sky130_fd_pr__res_high_po_0p35 l=202
XR14 tap r15 0 sky130_fd_pr__res_high_po_0p35 l=202
XR15 r15 vcm 0 sky130_fd_pr__res_high_po_0p35 l=202

* gm3 at the tail that cancels R
XNEG vdd 0 n1neg tap vcm itail negres

* C1, eight MIM units
XC0 n1cap 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1 n1cap 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2 n1cap 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3 n1cap 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC4 n1cap 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC5 n1cap 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC6 n1cap 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC7 n1cap 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* node 1 hold switch, off
XMHOLD n1sw vdd vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42

.control
set num_threads=1
save i(vota1) i(vota2) i(vfol) i(vres) i(vneg) i(vcap) i(vsw) i(vn2) v(vcm)

* the nodes' DC levels in the loop, from each OTA's offset current:
* node 2 holds -Gm2 (v1 - vcm) + ios2 = 0, node 1 ios1 + Gm1 (v2 - vcm) + ineg - (v1 - vcm)/R = 0
op
let vcm_dc = v(vcm)
let ios1 = i(vota1)
let ios2 = i(vn2)
let ineg = i(vneg)
ac lin 1 50k 50k
let gm2 = -real(i(vn2))
let rload = -1/real(i(vres))
alterparam ac1=0
alterparam ac2=1
reset
ac lin 1 50k 50k
let gm1 = real(i(vota1))
let offset1 = op1.ios2/ac1.gm2
let offset2 = (offset1/ac1.rload - op1.ios1 - op1.ineg)/gm1
let dc1 = op1.vcm_dc + offset1
let dc2 = op1.vcm_dc + offset2
let node1_offset_mv = offset1*1e3
let node2_offset_mv = offset2*1e3
echo "node1_offset_mv = $&node1_offset_mv"
echo "node2_offset_mv = $&node2_offset_mv"
set dc1 = $&dc1
set dc2 = $&dc2
alterparam dc1 = $dc1
alterparam dc2 = $dc2
reset
tran 0.02u 60u 20u 0.02u

* second and third harmonics of each current over the last two cycles, and the node-1 H2 and H3
* they make: at k w the loop's admittance is j w C1 (k - 1/k), so vk = ik / ((k - 1/k) w C1)
let wt = 2*pi*50e3*time
let last = length(time) - 1
let span = time[last] - time[0]
let w = 2*pi*50e3
let total_sin = 0
let total_cos = 0
let total3_sin = 0
let total3_cos = 0
foreach block vota1 vota2 vfol vres vneg vcap vsw
  let s2 = integ(i($block)*sin(2*wt))
  let c2 = integ(i($block)*cos(2*wt))
  let s2v = 2*s2[last]/span
  let c2v = 2*c2[last]/span
  let total_sin = total_sin + s2v
  let total_cos = total_cos + c2v
  let i2_na = sqrt(s2v^2 + c2v^2)*1e9
  let h2_dbc = 20*log10(sqrt(s2v^2 + c2v^2)/(1.5*w*c1node*amp) + 1e-30)
  echo "h2_na_$block = $&i2_na"
  echo "h2_dbc_$block = $&h2_dbc"
  let s3 = integ(i($block)*sin(3*wt))
  let c3 = integ(i($block)*cos(3*wt))
  let s3v = 2*s3[last]/span
  let c3v = 2*c3[last]/span
  let total3_sin = total3_sin + s3v
  let total3_cos = total3_cos + c3v
  let h3_dbc = 20*log10(sqrt(s3v^2 + c3v^2)/(8/3*w*c1node*amp) + 1e-30)
  echo "h3_dbc_$block = $&h3_dbc"
end
let total_na = sqrt(total_sin^2 + total_cos^2)*1e9
let node1_h2_dbc = 20*log10(sqrt(total_sin^2 + total_cos^2)/(1.5*w*c1node*amp))
echo "h2_total_na = $&total_na"
let node1_h3_dbc = 20*log10(sqrt(total3_sin^2 + total3_cos^2)/(8/3*w*c1node*amp))
let node1_h2_pct = 100*10^(node1_h2_dbc/20)
echo "node1_h2_dbc = $&node1_h2_dbc"
echo "node1_h2_pct = $&node1_h2_pct"
echo "node1_h3_dbc = $&node1_h3_dbc"
.endc
.end
