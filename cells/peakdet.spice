* napquad peakdet: closed-loop peak detector on VO1 and its replica on VREF
.subckt peakdet VDD VSS IN VCM VREF OUT REFOUT BIAS EN

* bias input
XMB BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ W/L=4 reference for the 1:530 droop stack

* enable inverter and resets
XMENP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, logic only
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, logic only
XMRST1 OUT enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ L=1 keeps off leakage well below the droop current at ff_hot
XMRST2 REFOUT enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ same as XMRST1

* level-shift current reference, 100 nA
XMFR shift_ref BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 as=0.93 ad=0.93 ps=6.98 pd=6.98 $ 0.4 of XMB
XMPR shift_ref shift_ref VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ long for matching XMP1 and XMP2

* VO1 is AC coupled onto VCM, so the detector and its replica share one DC reference whatever the follower's Vgs
XCC coupled IN sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF, top plate on the high-impedance side
XRB1 coupled coupled_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1255 $ 5 MOhm in four units, corner 8 kHz with XCC, body load 60 fF
XRB2 coupled_1 coupled_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1255 $ same as XRB1
XRB3 coupled_2 coupled_3 VSS sky130_fd_pr__res_high_po w=0.35 l=1255 $ same as XRB1
XRB4 coupled_3 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=1255 $ same as XRB1
Cw_coupled coupled VSS 5f
XMHC coupled EN VCM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the coupling node while the followers start; long L for small off leakage

* detector OTA, 400 nA tail
XMT1 tail_det BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=2 as=3.71 ad=3.71 ps=26.18 pd=26.18 $ 1.6 of XMB
XM1 mirror_det coupled tail_det VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ weak inversion for gm, 16 um2 for offset
XM2 drive_det shift_det tail_det VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same as XM1
XM3 mirror_det mirror_det VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt for drain headroom at ss_cold, 64 um2 for offset
XM4 drive_det mirror_det VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same as XM3

* charging diode, hold capacitor and droop
XMD1 drive_det drive_det OUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, so drive_det moves fast; lvt for headroom
XCH1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, ripple 5 to 8 mV with the droop stack
XMS1A OUT BIAS droop_1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 as=0.17 ad=0.17 ps=1.78 pd=1.78 $ stack of four for about 0.6 nA; W=0.42 fails the ss model check
XMS1B droop_1 BIAS droop_2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 as=0.17 ad=0.17 ps=1.78 pd=1.78 $ same as XMS1A
XMS1C droop_2 BIAS droop_3 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 as=0.17 ad=0.17 ps=1.78 pd=1.78 $ same as XMS1A
XMS1D droop_3 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 as=0.17 ad=0.17 ps=1.78 pd=1.78 $ same as XMS1A

* OUT is fed back one PFET Vgs up, so the OTA works near VCM while OUT stays low enough for the diode
XMF1 VSS OUT shift_det shift_det sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ W/L=4 puts OUT at 0.67 to 0.97 V; 64 um2 because lvt PFETs match poorly
XMP1 shift_det shift_ref VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XMPR

* replica OTA on VREF, a copy of the detector OTA
XMT2 tail_rep BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=2 as=3.71 ad=3.71 ps=26.18 pd=26.18 $ same as XMT1
XM5 mirror_rep VREF tail_rep VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same as XM1
XM6 drive_rep shift_rep tail_rep VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same as XM1
XM7 mirror_rep mirror_rep VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same as XM3
XM8 drive_rep mirror_rep VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same as XM3

* replica diode runs DC at about the detector's pulse current
XMD2 drive_rep drive_rep REFOUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as XMD1
XCH2 REFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, dominant pole of the replica loop

* The replica sink (about 60 nA) holds the replica OTA some 11 mV off balance, so REFOUT sits that much below
* a plain level shift of VREF. This cancels the coupling loss and the half ripple by which OUT averages below
* the peak, so it must be retrimmed whenever XCC, XRB or the droop stack changes.
XMS2 REFOUT BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=2 as=0.55 ad=0.55 ps=4.38 pd=4.38 $ 0.24 of XMB, trimmed for zero error at tt

* replica level shift
XMF2 VSS REFOUT shift_rep shift_rep sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ same as XMF1
XMP2 shift_rep shift_ref VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XMPR
.ends peakdet
