napquad standby current, EN held low
.include cells/vdba.spice
.include cells/core.spice
.include cells/napquad.spice

* Pins as in the harness, except that IREF and its 100 MOhm come from a supply of
* their own, so VSUP carries only what the IP draws from VDD.
VSUP vdd 0 {vdd}
VEN en_drive 0 0
REN en_drive en 1k
VIREFS iref_supply 0 {vdd}
IREF iref_supply iref {iref}
RIREF iref_supply iref 100meg
VCMS vcm_drive 0 {vcm}
RCM vcm_drive vcm 1k
CCM vcm 0 100p
VREFS vref_drive 0 {vref}
RREF vref_drive vref 10k
CL1 vo1 0 10p
RL1 vo1 0 100k
CL2 vo2 0 10p
RL2 vo2 0 100k
XDUT vdd 0 en iref vcm vref vo1 vo2 napquad

* a second copy with its outputs unloaded but for 10 pF, for the IP's own current
VSUP2 vdd2 0 {vdd}
VIREFS2 iref_supply2 0 {vdd}
IREF2 iref_supply2 iref2 {iref}
RIREF2 iref_supply2 iref2 100meg
CL3 vo3 0 10p
CL4 vo4 0 10p
XBARE vdd2 0 en iref2 vcm vref vo3 vo4 napquad

.control
set num_threads=1
save i(vsup) i(vsup2) v(vo1) v(vo2)
tran 0.1u 100u

* idle current from the transient, since a failed operating point would pass silently
meas tran idd avg i(vsup) from=50u to=100u
meas tran vo1_dc avg v(vo1) from=50u to=100u
meas tran vo2_dc avg v(vo2) from=50u to=100u
meas tran idd_bare avg i(vsup2) from=50u to=100u
let standby_ua = -idd*1e6
let load_ua = (vo1_dc + vo2_dc)/100k*1e6
let standby_unloaded_ua = -idd_bare*1e6
print standby_ua load_ua standby_unloaded_ua
.endc
.end
