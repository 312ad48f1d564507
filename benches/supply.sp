napquad supply rejection, 20 mV at 1 kHz on VDD once the amplitude has settled
.include cells/vdba.spice
.include cells/core.spice
.include cells/napquad.spice
.include benches/harness.spice

* ripple from 0.8 ms; the post script skips its first period and reads the next whole one
VDDS vdd_drive 0 dc {vdd} sin({vdd} 20m 1k 0.8m)
VEN en_drive 0 pwl(0 0 10u 0 10.01u {vdd})
VREFS vref_drive 0 {vref}

.control
set num_threads=1
save v(vdd) v(vo1)
tran 0.1u 2.81m 0.7m 0.1u
let vdd = v(vdd)
let vo1 = v(vo1)
set wr_singlescale
set wr_vecnames
wrdata supply.dat vdd vo1
.endc
.end
