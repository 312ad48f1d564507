negres gm3 against its tail current
.include cells/negres.spice
.param itail=100n

Vdd vdd 0 {vdd}
Vctl ctl 0 {vdd}
Vcm vcm 0 {vcm}

* OUT held at VCM; i(vout) is the current the cell pushes into node 1
Vout out 0 {vcm}
Vtap tap 0 dc {vcm} ac 1 sin({vcm} 26m 50k)
Itail ctl itail {itail}
Xdut vdd 0 out tap vcm itail negres

* copy of the core's R (sixteen 202 um units) to scale gm3 at each corner
Vrep rep 0 0.25
XRrep0 rep rep1 0 sky130_fd_pr__res_high_po_0p35 l=202
XRrep1 rep1 rep2 0 sky130_fd_pr__res_high_po_0p35 l=202
XRrep2 rep2 rep3 0 sky130_fd_pr__res_high_po_0p35 l=202
XRrep3 rep3 rep4 0 sky130_fd_pr__res_high_po_0p35 l=202
XRrep4 rep4 rep5 0 sky130_fd_pr__res_high_po_0p35 l=202
XRrep5 rep5 rep6 0 sky130_fd_pr__res_high_po_0p35 l=202
XRrep6 rep6 rep7 0 sky130_fd_pr__res_high_po_0p35 l=202
XRrep7 rep7 rep8 0 sky130_fd_pr__res_high_po_0p35 l=202
XRrep8 rep8 rep9 0 sky130_fd_pr__res_high_po_0p35 l=202
XRrep9 rep9 rep10 0 sky130_fd_pr__res_high_po_0p35 l=202
XRrep10 rep10 rep11 0 sky130_fd_pr__res_high_po_0p35 l=202
XRrep11 rep11 rep12 0 sky130_fd_pr__res_high_po_0p35 l=202
XRrep12 rep12 rep13 0 sky130_fd_pr__res_high_po_0p35 l=202
XRrep13 rep13 rep14 0 sky130_fd_pr__res_high_po_0p35 l=202
XRrep14 rep14 rep15 0 sky130_fd_pr__res_high_po_0p35 l=202
XRrep15 rep15 0 0 sky130_fd_pr__res_high_po_0p35 l=202

.control
set num_threads=1
save i(vout) i(vdd) i(vrep)

* balance
op
let gm3_offset_na = i(vout)*1e9
let rmeg = -0.25/i(vrep)/1e6
print gm3_offset_na

* gm3 at node 1 is an eighth of the pair's Gm
ac lin 1 50k 50k
let gm3_us = real(i(vout))/8*1e6
print gm3_us

* third harmonic over the last two of three cycles
tran 0.05u 60u 20u 0.05u
let wt = 2*pi*50e3*time
let last = length(time) - 1
let a1 = integ(i(vout)*sin(wt))
let b1 = integ(i(vout)*cos(wt))
let a3 = integ(i(vout)*sin(3*wt))
let b3 = integ(i(vout)*cos(3*wt))
let charge = integ(-i(vdd))
let gm3_h3_pct = 100*sqrt(a3[last]^2 + b3[last]^2)/sqrt(a1[last]^2 + b1[last]^2)
let gm3_idd_ua = charge[last]/40e-6*1e6
print gm3_h3_pct gm3_idd_ua

* output conductance, worst slope with TAP at balance
dc vout 0.75 1.25 0.01
let gout = -deriv(i(vout))
let gm3_gout_ns = vecmax(gout)*1e9
print gm3_gout_ns

* top of the range
alterparam itail=300n
reset
ac lin 1 50k 50k
let gm3_top_us = real(i(vout))/8*1e6
let gm3_top_r = gm3_top_us*op1.rmeg
print gm3_top_us gm3_top_r
.endc
.end
