peakdet error against a 200 mV sine on VO1
.include cells/follower.spice
.param amp=0.215 mod=0

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vcms vcm_drive 0 {vcm}
Rcm vcm_drive vcm 1k
Ccm vcm 0 100p
Vrefs vref_drive 0 {vref}
Rref vref_drive vref 10k
Vens en_drive 0 pwl(0 0 10u 0 10.01u {vdd})
Ren en_drive en 1k

* the detector starts 20 us after the follower, as the IP releases it once the outputs are up
Vrel rel_drive 0 pwl(0 0 30u 0 30.01u {vdd})
Rrel rel_drive rel 1k

* node 1, with a 2.5 kHz envelope for the lag run
Bn1 n1 0 V = {vcm} + {amp}*(1 + {mod}*sin(2*pi*2.5e3*time))*sin(2*pi*50e3*time)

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
save v(vo1) v(det) v(detref) v(vref) v(vcm) i(vddd)

* three amplitudes about the target, measured over the last two cycles
let amps = vector(3)
let diffs = vector(3)
let ripples = vector(3)
let currents = vector(3)
let target = 0
let k = 0
foreach a 0.2 0.215 0.23
  alterparam amp = $a
  reset
  tran 0.05u 200u 160u 0.05u
  let last = length(time) - 1
  let span = time[last] - time[0]
  let gap = integ(v(det) - v(detref))
  let charge = integ(-i(vddd))
  let const.amps[const.k] = (vecmax(v(vo1)) - vecmin(v(vo1)))/2
  let const.diffs[const.k] = gap[last]/span
  let const.ripples[const.k] = vecmax(v(det)) - vecmin(v(det))
  let const.currents[const.k] = charge[last]/span
  let const.target = v(vref)[last] - v(vcm)[last]
  let const.k = const.k + 1
end
setplot const

* amplitude at which OUT meets REFOUT, from a straight-line fit
let xm = mean(amps)
let ym = mean(diffs)
let slope = mean((amps - xm)*(diffs - ym))/mean((amps - xm)^2)
let det_error_mv = (xm - ym/slope - target)*1e3
let det_gain = slope
let det_ripple_mv = ripples[1]*1e3
let det_idd_ua = currents[1]*1e6
print det_error_mv det_gain det_ripple_mv det_idd_ua

* lag of the output behind a 5 % envelope at 2.5 kHz, two whole periods
alterparam amp = 0.215
alterparam mod = 0.05
reset
tran 0.05u 900u 100u 0.05u
let wt = 2*pi*2.5e3*time
let last = length(time) - 1
let ins = integ(v(det)*sin(wt))
let quad = integ(v(det)*cos(wt))
let det_lag_deg = -atan(quad[last]/ins[last])*180/pi
print det_lag_deg
.endc
.end
