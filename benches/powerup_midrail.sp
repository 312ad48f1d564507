napquad power-up with EN tied to VDD and VCM at VDD/2
.include cells/vdba.spice
.include cells/core.spice
.include cells/napquad.spice
.include benches/harness_midrail.spice

* supply ramp from 0 to {vdd} in {ramp}; EN follows the supply through the harness's 1k
.param ramp=20u
VDDS vdd_drive 0 pwl(0 0 {ramp} {vdd})
VTIE en_drive vdd 0

.control
set num_threads=1
save v(vdd) v(vo1)
tran 0.1u 2.5m 0 0.1u
let vdd = v(vdd)
let vo1 = v(vo1)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat vdd vo1
.endc
.end
