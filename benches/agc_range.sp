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

.control
set num_threads=1
save i(vtl1) i(vtl2) i(vth1) i(vth2) i(vddl1) i(vbl1)
tran 0.5u 2.5m

* preset, before the release timer
meas tran presetlo find i(vtl1) at=138u
meas tran presethi find i(vth1) at=138u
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

echo "itail_preset_na = $itail_preset_na"
echo "itail_max_na = $&top_na"
echo "itail_min_na = $&bottom_na"
echo "agc_idd_ua = $&idd_ua"
.endc
.end
