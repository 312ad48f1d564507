napquad model, amplitude loop: start from enable at VREF, then a step of VREF by vstep with a 1 us edge
* The Verilog-A model alone, with the pin conditions of the harness (VREF through 10 kOhm). The corner's
* conditions and the card of the core's parameters are those of tt here; scripts/model_records.py puts
* each corner's in their place, with vstep = 0 for a start alone. By hand, from the project's root after
* make model: ngspice -b benches/model_agc.sp
.param vdd=1.8 iref=1e-6 vcm=1.0
.param vref=1.2 vstep=0.02 tstep=3m
.include model/napquad.spice
.include model/napquad_tt.mod
.include benches/harness.spice

VDDS vdd_drive 0 {vdd}
VEN en_drive 0 pwl(0 0 10u 0 10.01u {vdd})
VREFS vref_drive 0 pwl(0 {vref} {tstep} {vref} {tstep+1u} {vref+vstep})

.control
pre_osdi build/model/napquad.osdi
set num_threads=1
save v(en) v(vref) v(vo1)
tran 0.1u 6m 0 0.1u
let en = v(en)
let vref = v(vref)
let vo1 = v(vo1)
set wr_singlescale
set wr_vecnames
wrdata agc.dat en vref vo1
.endc
.end
