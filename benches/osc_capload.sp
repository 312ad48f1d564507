napquad oscillator, 2 ms from enable, 10 pF alone on each output
.include cells/vdba.spice
.include cells/core.spice
.include cells/napquad.spice
.include benches/harness_capload.spice

VDDS vdd_drive 0 {vdd}
VEN en_drive 0 pwl(0 0 10u 0 10.01u {vdd})
VREFS vref_drive 0 {vref}

.control
set num_threads=1
save v(en) v(vo1) v(vo2) i(vsup)
tran 0.1u 2.01m 0 0.1u
let en = v(en)
let vo1 = v(vo1)
let vo2 = v(vo2)
let idd = i(vsup)
set wr_singlescale
set wr_vecnames
wrdata osc.dat en vo1 vo2 idd
.endc
.end
