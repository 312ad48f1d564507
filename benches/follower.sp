follower testbench
.include cells/follower.spice

* supplies, bias and enable
* The bias block's output is off while EN is low, so the bench source follows EN.
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IBIAS vddb bias pwl(0 0 10u 0 10.01u 250n)
VEN en_src 0 pwl(0 0 10u 0 10.01u {vdd})
REN en_src en 1k

* input through 1k, steps of 20 mV with 10 ns edges at VCM, VCM + 0.25 V and VCM - 0.25 V
VIN in_src 0 pwl(0 {vcm} 30u {vcm} 30.01u {vcm+0.02} 32u {vcm+0.02} 32.01u {vcm}
+ 34u {vcm} 44u {vcm+0.23} 48u {vcm+0.23} 48.01u {vcm+0.25} 50u {vcm+0.25} 50.01u {vcm+0.23}
+ 52u {vcm+0.23} 62u {vcm-0.25} 66u {vcm-0.25} 66.01u {vcm-0.23} 68u {vcm-0.23} 68.01u {vcm-0.25})
RIN in_src in 1k

* load of 10 pF and 100k on each copy
X1 vdd 0 in out bias en follower
CL out 0 10p
RL out 0 100k

* a second copy, enabled throughout, for the sine and small-signal runs
VDD2 vdd2 0 {vdd}
IBIAS2 vddb bias2 250n
VSHIFT in2_base 0 0
VIN2 in2_src in2_base dc {vcm} ac 1 sin({vcm} 0.2 50k)
RIN2 in2_src in2 1k
X2 vdd2 0 in2 out2 bias2 vdd2 follower
CL2 out2 0 10p
RL2 out2 0 100k

* copies for the sine runs: 10 pF alone at 50 and 100 kHz, the specification's load at 100 kHz
VDD3 vdd3 0 {vdd}
IBIAS3 vddb bias3 250n
VIN3 in3_src 0 dc {vcm} sin({vcm} 0.2 50k)
RIN3 in3_src in3 1k
X3 vdd3 0 in3 out3 bias3 vdd3 follower
CL3 out3 0 10p
VDD4 vdd4 0 {vdd}
IBIAS4 vddb bias4 250n
VIN4 in4_src 0 dc {vcm} sin({vcm} 0.2 100k)
RIN4 in4_src in4 1k
X4 vdd4 0 in4 out4 bias4 vdd4 follower
CL4 out4 0 10p
VDD5 vdd5 0 {vdd}
IBIAS5 vddb bias5 250n
VIN5 in5_src 0 dc {vcm} sin({vcm} 0.2 100k)
RIN5 in5_src in5 1k
X5 vdd5 0 in5 out5 bias5 vdd5 follower
CL5 out5 0 10p
RL5 out5 0 100k

.control
set num_threads=1
save v(out) i(vdd) i(vin) v(in2) v(out2) i(vdd2) i(vin2) v(out3) v(out4) v(out5)
save @m.x3.xmo0.msky130_fd_pr__pfet_01v8_lvt[id] @m.x3.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.x3.xmo2.msky130_fd_pr__pfet_01v8_lvt[id] @m.x3.xmo3.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.x4.xmo0.msky130_fd_pr__pfet_01v8_lvt[id] @m.x4.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.x4.xmo2.msky130_fd_pr__pfet_01v8_lvt[id] @m.x4.xmo3.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.x4.xms0.msky130_fd_pr__nfet_01v8[id] @m.x4.xms1.msky130_fd_pr__nfet_01v8[id] @m.x4.xms2.msky130_fd_pr__nfet_01v8[id] @m.x4.xms3.msky130_fd_pr__nfet_01v8[id] @m.x4.xms4.msky130_fd_pr__nfet_01v8[id] @m.x4.xms5.msky130_fd_pr__nfet_01v8[id] @m.x4.xms6.msky130_fd_pr__nfet_01v8[id] @m.x4.xms7.msky130_fd_pr__nfet_01v8[id] @m.x4.xms8.msky130_fd_pr__nfet_01v8[id] @m.x4.xms9.msky130_fd_pr__nfet_01v8[id] @m.x4.xms10.msky130_fd_pr__nfet_01v8[id] @m.x4.xms11.msky130_fd_pr__nfet_01v8[id]

* power-down, turn-on and steps
tran 5n 70u 0 5n

* EN low: OUT and the current from VDD
meas tran out_off avg v(out) from=5u to=10u
meas tran idd_off avg i(vdd) from=5u to=10u
let fol_off_out_mv = 1e3*out_off
let fol_off_idd_na = -1e9*idd_off
print fol_off_out_mv fol_off_idd_na

* turn-on, to OUT within 5 mV of its level at 25 to 30 us
meas tran out_on avg v(out) from=25u to=30u
let settled = abs(v(out) - out_on) lt 5m
let k = length(time) - 1
let tk = time[k]
while tk gt 25u
  let k = k - 1
  let tk = time[k]
end
while k gt 0
  if settled[k] eq 0
    break
  end
  let k = k - 1
end
let fol_start_us = 1e6*(time[k+1] - 10u)
print fol_start_us

* charge that the gate hands back to IN at turn-on
meas tran qin integ i(vin) from=10u to=25u
let fol_gate_charge_pc = 1e12*qin
print fol_gate_charge_pc

* overshoot of each step, relative to the step
meas tran b1 avg v(out) from=29.5u to=30u
meas tran p1 max v(out) from=30u to=31.5u
meas tran f1 avg v(out) from=31.5u to=32u
meas tran p2 min v(out) from=32u to=33.5u
meas tran f2 avg v(out) from=33.5u to=34u
meas tran b3 avg v(out) from=47.5u to=48u
meas tran p3 max v(out) from=48u to=49.5u
meas tran f3 avg v(out) from=49.5u to=50u
meas tran p4 min v(out) from=50u to=51.5u
meas tran f4 avg v(out) from=51.5u to=52u
meas tran b5 avg v(out) from=65.5u to=66u
meas tran p5 max v(out) from=66u to=67.5u
meas tran f5 avg v(out) from=67.5u to=68u
meas tran p6 min v(out) from=68u to=69.5u
meas tran f6 avg v(out) from=69.5u to=70u
let fol_overshoot_vcm_pct = 100*max((p1 - f1)/(f1 - b1), (f2 - p2)/(f1 - f2))
let fol_overshoot_high_pct = 100*max((p3 - f3)/(f3 - b3), (f4 - p4)/(f3 - f4))
let fol_overshoot_low_pct = 100*max((p5 - f5)/(f5 - b5), (f6 - p6)/(f5 - f6))
let fol_overshoot_pct = max(fol_overshoot_vcm_pct, max(fol_overshoot_high_pct, fol_overshoot_low_pct))
print fol_overshoot_vcm_pct fol_overshoot_high_pct fol_overshoot_low_pct fol_overshoot_pct

* small-signal gain, excess phase and input capacitance at 50 kHz, at VCM and both swing ends
ac lin 1 50k 50k
let fol_gain = mag(v(out2)/v(in2))
let fol_phase_deg = -180/pi*ph(v(out2)/v(in2))
let fol_cin_ff = -1e15*imag(i(vin2)/v(in2))/(2*pi*50k)
print fol_gain fol_phase_deg fol_cin_ff
alter vshift dc = 0.25
ac lin 1 50k 50k
let gain_high = mag(v(out2)/v(in2))
set gain_high = $&gain_high
alter vshift dc = -0.25
ac lin 1 50k 50k
let gain_low = mag(v(out2)/v(in2))
let fol_gain_swing = min($gain_high, gain_low)
print fol_gain_swing
alter vshift dc = 0

* distortion over three whole cycles at 50 kHz (six at 100 kHz) after two settling cycles
tran 50n 100u 40u 50n
linearize v(out2) i(vdd2) v(out3) v(out4) v(out5) @m.x4.xms0.msky130_fd_pr__nfet_01v8[id] @m.x4.xms1.msky130_fd_pr__nfet_01v8[id] @m.x4.xms2.msky130_fd_pr__nfet_01v8[id] @m.x4.xms3.msky130_fd_pr__nfet_01v8[id] @m.x4.xms4.msky130_fd_pr__nfet_01v8[id] @m.x4.xms5.msky130_fd_pr__nfet_01v8[id] @m.x4.xms6.msky130_fd_pr__nfet_01v8[id] @m.x4.xms7.msky130_fd_pr__nfet_01v8[id] @m.x4.xms8.msky130_fd_pr__nfet_01v8[id] @m.x4.xms9.msky130_fd_pr__nfet_01v8[id] @m.x4.xms10.msky130_fd_pr__nfet_01v8[id] @m.x4.xms11.msky130_fd_pr__nfet_01v8[id] @m.x3.xmo0.msky130_fd_pr__pfet_01v8_lvt[id] @m.x3.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.x3.xmo2.msky130_fd_pr__pfet_01v8_lvt[id] @m.x3.xmo3.msky130_fd_pr__pfet_01v8_lvt[id] @m.x4.xmo0.msky130_fd_pr__pfet_01v8_lvt[id] @m.x4.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.x4.xmo2.msky130_fd_pr__pfet_01v8_lvt[id] @m.x4.xmo3.msky130_fd_pr__pfet_01v8_lvt[id]
let n = length(time) - 1
let t = time[0,n-1]
foreach copy 2 3 4 5
  let vo = v(out$copy)[0,n-1]
  let w = 2*pi*50k
  if $copy > 3
    let w = 2*pi*100k
  end
  let a1 = 2*mean(vo*cos(w*t))
  let b1 = 2*mean(vo*sin(w*t))
  let fundamental = a1*a1 + b1*b1
  let k = 2
  let a2 = 2*mean(vo*cos(k*w*t))
  let b2 = 2*mean(vo*sin(k*w*t))
  let hd2_$copy = 100*sqrt((a2*a2 + b2*b2)/fundamental)
  let harmonics = 0
  while k < 10
    let ak = 2*mean(vo*cos(k*w*t))
    let bk = 2*mean(vo*sin(k*w*t))
    let harmonics = harmonics + ak*ak + bk*bk
    let k = k + 1
  end
  let thd_$copy = 100*sqrt(harmonics/fundamental)
end
let fol_hd2_pct = hd2_2
let fol_thd_pct = thd_2
let fol_thd_cap_pct = thd_3
let fol_thd_cap_100k_pct = thd_4
let fol_thd_100k_pct = thd_5
let fol_idd_ua = -1e6*mean(i(vdd2)[0,n-1])
let fol_out_dc_v = mean(v(out2)[0,n-1])
print fol_hd2_pct fol_thd_pct fol_thd_cap_pct fol_thd_cap_100k_pct fol_thd_100k_pct fol_idd_ua fol_out_dc_v

* output device currents with 10 pF alone: MO's mean, and the least of MO and of the sink at 100 kHz
let mo3 = @m.x3.xmo0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x3.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x3.xmo2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x3.xmo3.msky130_fd_pr__pfet_01v8_lvt[id]
let mo4 = @m.x4.xmo0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x4.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x4.xmo2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x4.xmo3.msky130_fd_pr__pfet_01v8_lvt[id]
let ms4 = @m.x4.xms0.msky130_fd_pr__nfet_01v8[id] + @m.x4.xms1.msky130_fd_pr__nfet_01v8[id] + @m.x4.xms2.msky130_fd_pr__nfet_01v8[id] + @m.x4.xms3.msky130_fd_pr__nfet_01v8[id] + @m.x4.xms4.msky130_fd_pr__nfet_01v8[id] + @m.x4.xms5.msky130_fd_pr__nfet_01v8[id] + @m.x4.xms6.msky130_fd_pr__nfet_01v8[id] + @m.x4.xms7.msky130_fd_pr__nfet_01v8[id] + @m.x4.xms8.msky130_fd_pr__nfet_01v8[id] + @m.x4.xms9.msky130_fd_pr__nfet_01v8[id] + @m.x4.xms10.msky130_fd_pr__nfet_01v8[id] + @m.x4.xms11.msky130_fd_pr__nfet_01v8[id]
let fol_pfet_ua = 1e6*mean(abs(mo3[0,n-1]))
let fol_pfet_min_ua = 1e6*vecmin(abs(mo4[0,n-1]))
let fol_sink_min_ua = 1e6*vecmin(abs(ms4[0,n-1]))
let fol_output_min_ua = min(fol_pfet_min_ua, fol_sink_min_ua)
print fol_pfet_ua fol_pfet_min_ua fol_sink_min_ua fol_output_min_ua
.endc
.end
