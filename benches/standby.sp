napquad standby current, EN held low
.include cells/vdba.spice
.include cells/core.spice
.include cells/napquad.spice
.include benches/harness.spice

VDDS vdd_drive 0 {vdd}
VEN en_drive 0 0
VREFS vref_drive 0 {vref}

.control
set num_threads=1
save i(vsup) v(vo1) v(vo2)
tran 0.1u 100u

* idle current from the transient, since a failed operating point would pass silently
meas tran idd avg i(vsup) from=50u to=100u
meas tran vo1_dc avg v(vo1) from=50u to=100u
meas tran vo2_dc avg v(vo2) from=50u to=100u
let standby_ua = -idd*1e6
let load_ua = (vo1_dc + vo2_dc)/100k*1e6
print standby_ua load_ua
.endc
.end
