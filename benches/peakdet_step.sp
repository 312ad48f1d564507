peakdet loops, 2 mV steps into the detector and into the replica
.include cells/follower.spice
.param amp=0.215 step=2.1m tdet=300u tref=460u

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vcms vcm_drive 0 {vcm}
Rcm vcm_drive vcm 1k
Ccm vcm 0 100p
Vrefs vref_drive 0 pwl(0 {vref} {tref} {vref} {tref+10n} {vref+2m})
Rref vref_drive vref 10k
Vens en_drive 0 pwl(0 0 10u 0 10.01u {vdd})
Ren en_drive en 1k

* the detector starts 20 us after the follower, as the IP releases it once the outputs are up
Vrel rel_drive 0 pwl(0 0 30u 0 30.01u {vdd})
Rrel rel_drive rel 1k

* node 1, its amplitude stepped at a zero crossing so that VO1 moves by about 2 mV
Bn1 n1 0 V = {vcm} + ({amp} + {step}*(time > {tdet}))*sin(2*pi*50e3*time)

* follower on node 1 and its load
Ibf vdd bf pwl(0 0 10u 0 10.01u 250n)
Xfol vdd 0 n1 vo1 bf en follower
Cl vo1 0 10p
Rl vo1 0 100k

* detector, with its bias current fed from the same supply
Ibd vddd bdet pwl(0 0 10u 0 10.01u 250n)
Xdut vddd 0 vo1 vcm vref det detref bdet rel peakdet

.control
set num_threads=1
save v(det) v(detref) v(vo1)
tran 0.02u 560u 160u 0.02u

* detector: its output once a cycle at node 1's rising zero crossing, so its ripple drops out
let before = 0
let after = 0
let peak = 0
let k = -5
while k < 8
  let tk = 300u + k*20u
  meas tran dk find v(det) at=$&tk
  if k < 0
    let before = before + dk/5
  end
  if k > 2
    let after = after + dk/5
  end
  if k >= 0
    if dk > peak
      let peak = dk
    end
  end
  let k = k + 1
end
let det_step_mv = (after - before)*1e3
let det_overshoot_pct = 100*(peak - after)/(after - before)

* replica: REFOUT around the VREF step
meas tran rbefore avg v(detref) from=440u to=460u
meas tran rafter avg v(detref) from=540u to=560u
meas tran rpeak max v(detref) from=460u to=560u
let ref_step_mv = (rafter - rbefore)*1e3
let ref_overshoot_pct = 100*(rpeak - rafter)/(rafter - rbefore)

print det_step_mv det_overshoot_pct ref_step_mv ref_overshoot_pct
.endc
.end
