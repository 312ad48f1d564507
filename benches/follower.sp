follower testbench
.include cells/follower.spice

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IBIAS vddb bias 250n
VEN en_src 0 {vdd}
REN en_src en 1k

VIN in 0 dc {vcm} ac 1 sin({vcm} 0.2 50k)
X1 vdd 0 in out bias en follower
CL out 0 10p
RL out 0 100k

.control
set num_threads=1
save v(out) i(vdd)

* small-signal gain and excess phase at 50 kHz
ac lin 1 50k 50k
let fol_gain = mag(v(out))
let fol_phase_deg = -180/pi*ph(v(out))
print fol_gain fol_phase_deg

* distortion and supply current over three whole cycles after two settling cycles
tran 50n 100u 40u 50n
linearize v(out) i(vdd)
let n = length(time) - 1
let t = time[0,n-1]
let vo = v(out)[0,n-1]
let w = 2*pi*50k
let a1 = 2*mean(vo*cos(w*t))
let b1 = 2*mean(vo*sin(w*t))
let fundamental = a1*a1 + b1*b1
let k = 2
let a2 = 2*mean(vo*cos(k*w*t))
let b2 = 2*mean(vo*sin(k*w*t))
let fol_hd2_pct = 100*sqrt((a2*a2 + b2*b2)/fundamental)
let harmonics = 0
while k < 10
  let ak = 2*mean(vo*cos(k*w*t))
  let bk = 2*mean(vo*sin(k*w*t))
  let harmonics = harmonics + ak*ak + bk*bk
  let k = k + 1
end
let fol_thd_pct = 100*sqrt(harmonics/fundamental)
let fol_idd_ua = -1e6*mean(i(vdd)[0,n-1])
let fol_out_dc_v = mean(vo)
print fol_hd2_pct fol_thd_pct fol_idd_ua fol_out_dc_v
.endc
.end
