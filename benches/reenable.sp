napquad re-enable, EN low for 50 us once running
.include cells/vdba.spice
.include cells/core.spice
.include cells/napquad.spice
.include benches/harness.spice

VDDS vdd_drive 0 {vdd}
VEN en_drive 0 pwl(0 0 10u 0 10.01u {vdd} 0.6m {vdd} 0.60001m 0 0.65m 0 0.65001m {vdd})
VREFS vref_drive 0 {vref}

.control
set num_threads=1
save v(en) v(vo1)
tran 0.1u 1.75m 0.4m 0.1u
let en = v(en)
let vo1 = v(vo1)
set wr_singlescale
set wr_vecnames
wrdata reenable.dat en vo1
.endc
.end
