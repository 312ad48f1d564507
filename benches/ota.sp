ota_deg testbench
.include cells/ota_deg.spice

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VCM vcm 0 {vcm}
IBIAS vddb bias 250n
VEN en_src 0 {vdd}
REN en_src en 1k

* Z is held at VCM, so i(vz) is the output current
VP p 0 dc {vcm} ac 1 sin({vcm} 0.25 50k)
VN n 0 dc {vcm} ac 0
VZ z vcm dc 0 ac 0
X1 vdd 0 p n z bias en ota_deg

.control
set num_threads=1
save i(vz) i(vdd)

* output offset current with both inputs at VCM
op
let ota_ioffset_na = 1e9*i(vz)
print ota_ioffset_na

* Gm and excess phase at 50 kHz, from P as OTA1 is driven
ac lin 1 50k 50k
let ota_gm_us = 1e6*mag(i(vz))
let ota_phase_p_deg = -180/pi*ph(i(vz))
print ota_gm_us ota_phase_p_deg

* from N as OTA2 is driven, whose excess phase is the one that sets the quadrature
alter @vp[acmag] = 0
alter @vn[acmag] = 1
ac lin 1 50k 50k
let ota_gm_n_us = 1e6*mag(i(vz))
let ota_phase_deg = -180/pi*ph(-i(vz))
print ota_gm_n_us ota_phase_deg
alter @vn[acmag] = 0

* output resistance at Z = VCM, VCM - 0.25 V and VCM + 0.25 V
alter @vp[acmag] = 0
alter @vz[acmag] = 1
ac lin 1 10 10
let ota_rout_mohm = -1e-6/real(i(vz))
print ota_rout_mohm
alter @vz[dc] = -0.25
ac lin 1 10 10
let ota_rout_lo_mohm = -1e-6/real(i(vz))
print ota_rout_lo_mohm
alter @vz[dc] = 0.25
ac lin 1 10 10
let ota_rout_hi_mohm = -1e-6/real(i(vz))
print ota_rout_hi_mohm
alter @vz[dc] = 0

* distortion and supply current over three whole cycles after two settling cycles
tran 50n 100u 40u 50n
linearize i(vz) i(vdd)
let n = length(time) - 1
let t = time[0,n-1]
let iz = i(vz)[0,n-1]
let w = 2*pi*50k
let a1 = 2*mean(iz*cos(w*t))
let b1 = 2*mean(iz*sin(w*t))
let harmonics = 0
let k = 2
while k < 10
  let ak = 2*mean(iz*cos(k*w*t))
  let bk = 2*mean(iz*sin(k*w*t))
  let harmonics = harmonics + ak*ak + bk*bk
  let k = k + 1
end
let ota_thd_pct = 100*sqrt(harmonics/(a1*a1 + b1*b1))
let ota_idd_ua = -1e6*mean(i(vdd)[0,n-1])
print ota_thd_pct ota_idd_ua
.endc
.end
