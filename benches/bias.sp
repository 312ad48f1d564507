napquad bias testbench

* supplies and references
VDD vdd 0 {vdd}
IREF vdd iref {iref}
RIREF vdd iref 100meg
VEN enp 0 pwl(0 0 10u 0 10.01u {vdd})
REN enp en 1k

* enable transient into diode loads
XDUT vdd 0 iref en o1 o2 o3 o4 o5 o6 bias
VM1 o1 l1 0
VM2 o2 l2 0
VM3 o3 l3 0
VM4 o4 l4 0
VM5 o5 l5 0
VM6 o6 l6 0
XL1 l1 l1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2 l2 l2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL3 l3 l3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4 l4 l4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL5 l5 l5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL6 l6 l6 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compliance copy, outputs held by a swept source
VDD2 vdd2 0 {vdd}
IREF2 vdd2 iref2 {iref}
RIREF2 vdd2 iref2 100meg
XCOPY vdd2 0 iref2 vdd2 c1 c2 c3 c4 c5 c6 bias
VOUT vout 0 0.5
VC1 c1 vout 0
VC2 c2 vout 0
VC3 c3 vout 0
VC4 c4 vout 0
VC5 c5 vout 0
VC6 c6 vout 0

.control
set num_threads=1
save i(vdd) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6)
tran 10n 30u

* supply current
meas tran idd avg i(vdd) from=25u to=30u
let idd_ua = -idd*1e6
set bias_idd_ua = $&idd_ua

* off state and start-up from the EN edge
let offmask = (time gt 2u) and (time lt 9.9u)
let offmax = 0
let finalmin = 1
let finalmax = 0
let badany = 0*time
foreach probe vm1 vm2 vm3 vm4 vm5 vm6
  let icur = i($probe)
  let ifinal = icur[length(icur)-1]
  if vecmax(abs(icur)*offmask) > offmax
    let offmax = vecmax(abs(icur)*offmask)
  end
  if ifinal < finalmin
    let finalmin = ifinal
  end
  if ifinal > finalmax
    let finalmax = ifinal
  end
  let badany = badany + (abs(icur/ifinal - 1) gt 0.02)
end
let off_na = offmax*1e9
let start_us = (vecmax((badany gt 0)*time) - 10u)*1e6
set bias_off_na = $&off_na
set bias_start_us = $&start_us
set finalmin = $&finalmin
set finalmax = $&finalmax

* compliance over pin voltage and supply
save i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vc6)
dc vout 0.3 0.8 0.05 vdd2 1.7 1.9 0.1
let outmin = $finalmin
let outmax = $finalmax
foreach probe vc1 vc2 vc3 vc4 vc5 vc6
  if vecmin(i($probe)) < outmin
    let outmin = vecmin(i($probe))
  end
  if vecmax(i($probe)) > outmax
    let outmax = vecmax(i($probe))
  end
end
let out_min_na = outmin*1e9
let out_max_na = outmax*1e9

echo "bias_idd_ua = $bias_idd_ua"
echo "bias_out_min_na = $&out_min_na"
echo "bias_out_max_na = $&out_max_na"
echo "bias_off_na = $bias_off_na"
echo "bias_start_us = $bias_start_us"
.endc
.end
