napquad agc control range with fixed detector levels

.param cmlo=0.5 cmhi=1.3

* supplies, bias block and enable
* The bias block comes up 120 us before the AGC's EN, as it does in the IP, where
* the AGC is enabled with REL.
VDDB vddb 0 {vdd}
IREF vddb iref {iref}
RIREF vddb iref 100meg
VEN enp 0 pwl(0 0 10u 0 10.01u {vdd})
REN enp enb 1k
XBIAS1 vddb 0 iref enb bl1 bl2 bh1 bh2 bx1 bx2 bias
VENA enap 0 pwl(0 0 130u 0 130.01u {vdd})
RENA enap en 1k
XBX1 bx1 bx1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBX2 bx2 bx2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector levels: balanced until 300 us, then IN 200 mV below or above REF
VREFLO reflo 0 {cmlo}
VREFHI refhi 0 {cmhi}
VINL1 inl1 0 pwl(0 {cmlo} 300u {cmlo} 301u {cmlo-0.2})
VINL2 inl2 0 pwl(0 {cmlo} 300u {cmlo} 301u {cmlo+0.2})
VINH1 inh1 0 pwl(0 {cmhi} 300u {cmhi} 301u {cmhi-0.2})
VINH2 inh2 0 pwl(0 {cmhi} 300u {cmhi} 301u {cmhi+0.2})

* four copies, detector near each end of its range, each into a negres-like diode
VDDL1 vddl1 0 {vdd}
VBL1 bl1 bl1m 0
XL1 vddl1 0 inl1 reflo tl1 bl1m en agc
VTL1 tl1 tl1d 0
XNL1 tl1d tl1d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

XL2 vddb 0 inl2 reflo tl2 bl2 en agc
VTL2 tl2 tl2d 0
XNL2 tl2d tl2d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

XH1 vddb 0 inh1 refhi th1 bh1 en agc
VTH1 th1 th1d 0
XNH1 th1d th1d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

XH2 vddb 0 inh2 refhi th2 bh2 en agc
VTH2 th2 th2d 0
XNH2 th2d th2d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gm3 at the preset: the preset current, once measured, into a negres beside a copy of R
.include cells/negres.spice
.param ipre=100n
VGCM gcm 0 {vcm}
VGOUT gout 0 {vcm}
VGTAP gtap 0 dc {vcm} ac 1
IPRE vddb gtail {ipre}
XG3 vddb 0 gout gtap gcm gtail negres
VREP rep 0 0.25
XRREP0 rep rep1 0 sky130_fd_pr__res_high_po_0p35 l=202
XRREP1 rep1 rep2 0 sky130_fd_pr__res_high_po_0p35 l=202
XRREP2 rep2 rep3 0 sky130_fd_pr__res_high_po_0p35 l=202
XRREP3 rep3 rep4 0 sky130_fd_pr__res_high_po_0p35 l=202
XRREP4 rep4 rep5 0 sky130_fd_pr__res_high_po_0p35 l=202
XRREP5 rep5 rep6 0 sky130_fd_pr__res_high_po_0p35 l=202
XRREP6 rep6 rep7 0 sky130_fd_pr__res_high_po_0p35 l=202
XRREP7 rep7 rep8 0 sky130_fd_pr__res_high_po_0p35 l=202
XRREP8 rep8 rep9 0 sky130_fd_pr__res_high_po_0p35 l=202
XRREP9 rep9 rep10 0 sky130_fd_pr__res_high_po_0p35 l=202
XRREP10 rep10 rep11 0 sky130_fd_pr__res_high_po_0p35 l=202
XRREP11 rep11 rep12 0 sky130_fd_pr__res_high_po_0p35 l=202
XRREP12 rep12 rep13 0 sky130_fd_pr__res_high_po_0p35 l=202
XRREP13 rep13 rep14 0 sky130_fd_pr__res_high_po_0p35 l=202
XRREP14 rep14 rep15 0 sky130_fd_pr__res_high_po_0p35 l=202
XRREP15 rep15 0 0 sky130_fd_pr__res_high_po_0p35 l=202

.control
set num_threads=1
save i(vtl1) i(vtl2) i(vth1) i(vth2) i(vddl1) i(vbl1) i(vgout) i(vrep)
tran 0.5u 2.5m

* preset, between EN and the release timer
* Averaged over 20 us, because a single point of the tail current carries the
* integration ringing of the switch's charge, about 10 % at 0.5 us steps.
meas tran presetlo avg i(vtl1) from=133u to=153u
meas tran presethi avg i(vth1) from=133u to=153u
let preset_na = 0.5*(presetlo + presethi)*1e9
set itail_preset_na = $&preset_na

* top and bottom of the range, worst of the two levels
meas tran toplo max i(vtl1) from=2.4m to=2.5m
meas tran tophi max i(vth1) from=2.4m to=2.5m
meas tran bottomlo min i(vtl2) from=2.4m to=2.5m
meas tran bottomhi min i(vth2) from=2.4m to=2.5m
let top = toplo
if tophi < top
  let top = tophi
end
let bottom = bottomlo
if bottomhi > bottom
  let bottom = bottomhi
end
let top_na = top*1e9
let bottom_na = bottom*1e9

* supply current of one copy, bias input included
meas tran iddagc avg i(vddl1) from=200u to=300u
meas tran ibias avg i(vbl1) from=200u to=300u
let idd_ua = (ibias - iddagc)*1e6
set itail_max_na = $&top_na
set itail_min_na = $&bottom_na
set agc_idd_ua = $&idd_ua

* gm3 R with the preset current, R from its copy
let preset_a = 0.5*(presetlo + presethi)
set preset_a = $&preset_a
alterparam ipre = $preset_a
reset
op
let rmeg = -0.25/i(vrep)/1e6
set rmeg = $&rmeg
ac lin 1 50k 50k
let gm3_preset_r = real(i(vgout))/8*1e6*$rmeg
set gm3_preset_r = $&gm3_preset_r

echo "itail_preset_na = $itail_preset_na"
echo "gm3_preset_r = $gm3_preset_r"
echo "itail_max_na = $itail_max_na"
echo "itail_min_na = $itail_min_na"
echo "agc_idd_ua = $agc_idd_ua"
.endc
.end
