napquad agc loop around a behavioural envelope and detector

.param taud=20u vdl=1.0 tstep=2m

* supplies, bias block and enable
VDDB vddb 0 {vdd}
IREF vddb iref {iref}
RIREF vddb iref 100meg
VEN enp 0 pwl(0 0 10u 0 10.01u {vdd})
REN enp en 1k
XBIAS vddb 0 iref en bo1 bf1 bo2 bf2 bdet bagc bias
XLO1 bo1 bo1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF1 bf1 bf1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLO2 bo2 bo2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF2 bf2 bf2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLD bdet bdet 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* device under test into a negres-like diode
VDDA vdda 0 {vdd}
XDUT vdda 0 in ref itail bagc en agc
VTM itail itaild 0
XNT itaild itaild 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stand-in for the oscillator: envelope A of node 1, dA/dt = A*(gm3 - 1/R)/(2*C1), gm3*R = ITAIL/100 nA
* A is frozen while EN is low, because node 2 is parked at the target amplitude
BENV 0 env I = v(en) > {vdd/2} ? 1e-6*v(env)*(i(vtm)/100n - 1)/(2*10p*3meg) : 0
CENV env 0 1u
.ic v(env)=0.2

* stand-in for the detector: gain 0.95 with a first-order lag on the amplitude, outputs reset
* to VSS while EN is low and back at their level within a few us, through a 2 pF hold node
VSTEP stp 0 pwl(0 0 {tstep} 0 {tstep+1u} 0.02)
BDC dcx 0 V = v(en) > {vdd/2} ? {vdl} : 0
RDC dcx dc 1meg
CDC dc 0 2p
BAMP ampx 0 V = 0.95*v(env)
RAMP ampx amp 1meg
CAMP amp 0 {taud/1meg}
BIN inx 0 V = v(dc)*(1 + v(amp)/{vdl})
RIN inx in 10k
CIN in 0 2p
BREF refx 0 V = v(dc)*(1 + (0.19 + v(stp))/{vdl})
RREF refx ref 10k
CREF ref 0 2p

.control
set num_threads=1
let settle_worst = 0
let overshoot_worst = 0
foreach lag 20u 50u
  alterparam taud=$lag
  reset
  save v(env)
  tran 0.5u 3.5m

  * settling from EN, against the level held before the step
  meas tran abefore avg v(env) from=1.8m to=2m
  let bad = (abs(v(env)/abefore - 1) gt 0.05)*(time lt 2m)
  let settle_us = (vecmax(bad*time) - 10u)*1e6
  if settle_us > settle_worst
    let settle_worst = settle_us
  end

  * overshoot after the REF step, relative to the step
  meas tran aafter avg v(env) from=3.3m to=3.5m
  meas tran apeak max v(env) from=2m to=3.5m
  let overshoot_pct = 100*(apeak - aafter)/(aafter - abefore)
  if overshoot_pct > overshoot_worst
    let overshoot_worst = overshoot_pct
  end
  echo "lag $lag: settle $&settle_us us, overshoot $&overshoot_pct %"
  destroy all
end
echo "agc_loop_settle_us = $&settle_worst"
echo "agc_loop_overshoot_pct = $&overshoot_worst"
.endc
.end
