napquad power-on hold: release threshold on a slow supply ramp, current with EN high and low

* slow ramp: 1.2 V in 20 us, up to {vdd} over 700 us (at most 1 V/ms), 100 us flat, and back down to 1.2 V
VDDR vddr 0 pwl(0 0 20u 1.2 720u {vdd} 820u {vdd} 1.52m 1.2)

* the hold on its own supply, EN tied to VDD through 1k
VPOR vddr vpor 0
REN vddr en 1k
VCMS vcm_drive 0 {vcm}
RCM vcm_drive vcm 1k
CCM vcm 0 100p
XDUT vpor 0 en vcm bagc eni rel bo1 bo2 oo1 oo2 poweron

* bias block on ENI, its outputs into their consumers' input diodes
IREF vddr iref {iref}
RIREF vddr iref 100meg
XBIAS vddr 0 iref eni bo1 bf1 bo2 bf2 bdet bagc bias
XLO1 oo1 oo1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF1 bf1 bf1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO2 oo2 oo2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF2 bf2 bf2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLD bdet bdet 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLA1 bagc bagc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLA2 bagc bagc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLA3 bagc bagc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLA4 bagc bagc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLA5 bagc bagc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gates on ENI and REL: the OTAs' enable switches, the park and hold switches, the detector's and AGC's inverters
XGE1 vddr eni vddr vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGE2 vddr eni vddr vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR1 vddr rel vddr vddr sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR2 vddr rel vddr vddr sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR3 vddr rel vddr vddr sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR4 vddr rel vddr vddr sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGR5 vddr rel vddr vddr sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGR6 0 rel 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* a hold with VCM at half the supply, from a 2k/2k divider with 100 pF at the pin
* Its supply ramps from 0 V at about 1.2 V/ms, so its own level sets the release.
VDDM vddm 0 pwl(0 0 1.5m {vdd})
REM vddm enm 1k
RCMT vddm vcmm 2k
RCMB vcmm 0 2k
CCMM vcmm 0 100p
XMID vddm 0 enm vcmm bagcm enim relm bo1m bo2m oo1m oo2m poweron
IREFM vddm irefm {iref}
RIREFM vddm irefm 100meg
XBIASM vddm 0 irefm enim bo1m bf1m bo2m bf2m bdetm bagcm bias
XLMO1 oo1m oo1m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLMF1 bf1m bf1m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLMO2 oo2m oo2m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLMF2 bf2m bf2m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLMD bdetm bdetm 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLMA1 bagcm bagcm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLMA2 bagcm bagcm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLMA3 bagcm bagcm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLMA4 bagcm bagcm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLMA5 bagcm bagcm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* a second hold with EN low at the full supply
VDDO vddo 0 {vdd}
VPOFF vddo vpoff 0
RENO 0 eno 1k
XOFF vpoff 0 eno vcm bagco enio relo 0 0 oo1o oo2o poweron
XLO bagco bagco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLOO1 oo1o oo1o 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOO2 oo2o oo2o 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(vddr) v(eni) v(rel) i(vpor) i(vpoff) v(vddm) v(enim) v(relm)
tran 0.1u 1.52m

* thresholds, from the first edges of ENI, so a glitch at a low supply is caught
meas tran ton when v(eni)=0.75 rise=1
meas tran toff when v(eni)=0.75 fall=1
meas tran trel when v(rel)=0.75 rise=1
meas tran vrise find v(vddr) at=ton
meas tran vfall find v(vddr) at=toff
let hys_mv = (vrise - vfall)*1e3
let release_us = (trel - ton)*1e6

* release level and delay with VCM at half the supply
meas tran tonm when v(enim)=0.75 rise=1
meas tran trelm when v(relm)=0.75 rise=1
meas tran vrisem find v(vddm) at=tonm
let releasem_us = (trelm - tonm)*1e6

* currents over the last 50 us of the flat top, and with EN low
meas tran ion avg i(vpor) from=770u to=820u
meas tran ioff avg i(vpoff) from=770u to=820u
let on_ua = ion*1e6
let off_na = abs(ioff)*1e9

echo "por_rise_v = $&vrise"
echo "por_fall_v = $&vfall"
echo "por_hysteresis_mv = $&hys_mv"
echo "por_release_us = $&release_us"
echo "por_level_midrail_v = $&vrisem"
echo "por_release_midrail_us = $&releasem_us"
echo "por_on_ua = $&on_ua"
echo "por_off_na = $&off_na"
.endc
.end
