napquad amplitude ratio, from the parked state until settled
.include cells/vdba.spice
.include cells/core.spice
.include cells/napquad.spice
.include benches/harness.spice

VDDS vdd_drive 0 {vdd}
VEN en_drive 0 pwl(0 0 10u 0 10.01u {vdd})
VREFS vref_drive 0 {vref}

.control
set num_threads=1
save v(vo1) v(vo2)
tran 0.1u 1.01m 0.6m 0.1u
let vo1 = v(vo1)
let vo2 = v(vo2)
set wr_singlescale
set wr_vecnames
wrdata ratio.dat vo1 vo2
.endc
.end
