napquad amplitude loop, 20 mV step of VREF once settled
.include cells/vdba.spice
.include cells/core.spice
.include cells/napquad.spice
.include benches/harness.spice

VDDS vdd_drive 0 {vdd}
VEN en_drive 0 pwl(0 0 10u 0 10.01u {vdd})
VREFS vref_drive 0 pwl(0 {vref} 1.2m {vref} 1.201m {vref+0.02})

.control
set num_threads=1
save v(vref) v(vo1)
tran 0.1u 2.4m 0.6m 0.1u
let vref = v(vref)
let vo1 = v(vo1)
set wr_singlescale
set wr_vecnames
wrdata agc.dat vref vo1
.endc
.end
