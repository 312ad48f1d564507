napquad model, 10 ms from enable at a fixed 50 ns step, for the spectra of VO1 and VO2
* The Verilog-A model alone, with the pin conditions of the harness. The corner's conditions and the
* card of the core's parameters are those of tt here; scripts/model_records.py puts each corner's in
* their place. By hand, from the project's root after make model: ngspice -b benches/model_spectrum.sp
.param vdd=1.8 iref=1e-6 vcm=1.0 vref=1.2
.include model/napquad.spice
.include model/napquad_tt.mod
.include benches/harness.spice

VDDS vdd_drive 0 {vdd}
VEN en_drive 0 pwl(0 0 10u 0 10.01u {vdd})
VREFS vref_drive 0 {vref}

.control
pre_osdi build/model/napquad.osdi
set num_threads=1
save v(en) v(vo1) v(vo2)
tran 50n 10m 0 50n
let en = v(en)
let vo1 = v(vo1)
let vo2 = v(vo2)
set wr_singlescale
set wr_vecnames
wrdata spectrum.dat en vo1 vo2
.endc
.end
