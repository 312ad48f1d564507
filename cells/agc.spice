* napquad agc: integrating OTA with its zero on IN alone, sets the gm3 tail current

.subckt agc VDD VSS IN REF ITAIL BIAS EN

* bias input, five 50 nA units
XMB1 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching, pin near 0.6 V
XMB2 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB5 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset reference: beta multiplier, about 1.2 UT ln(8) across a replica of R's poly
* The preset tail is this current, so gm3 R at the preset follows R's corner and the
* temperature instead of being a fixed share of the bias input.
XMP1 PN PP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, the two drains sit 1 V apart
XMP2 PP PP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0 PN PN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L = 2, about 63 nA at tt
XMN1 PP PN PS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units beside XMN0, a 3 x 3 array
XMN2 PP PN PS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN3 PP PN PS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN4 PP PN PS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN5 PP PN PS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN6 PP PN PS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN7 PP PN PS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN8 PP PN PS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP1 PS PR1 VSS sky130_fd_pr__res_high_po_0p35 l=202 $ five of R's 202 um units, 1.0 MOhm
XRP2 PR1 PR2 VSS sky130_fd_pr__res_high_po_0p35 l=202
XRP3 PR2 PR3 VSS sky130_fd_pr__res_high_po_0p35 l=202
XRP4 PR3 PR4 VSS sky130_fd_pr__res_high_po_0p35 l=202
XRP5 PR4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=202

* reference off while EN is low
XMPO PP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNO PN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference start-up: PU pulls PP down until a copy of the reference outruns the 20 nA from PC
XMUPA PUA PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series, as the release timer's
XMUPB PU PC PUA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMUN PU PN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMUO PU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMUK PP PU PK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMUE PK EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* steering tails, reference copies: one sets the preset with the share RS carries, all eight the top
XMTV1 SV PN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTG1 SG PN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTG2 SG PN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTG3 SG PN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTG4 SG PN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTG5 SG PN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTG6 SG PN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTG7 SG PN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steering pair, degenerated to about 0.6 uS
XMSV DT VR SV VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, keeps the tails in saturation at full steering
XMSG VDD G1 SG VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS SV SG VSS sky130_fd_pr__res_high_po w=0.35 l=862 $ 0.8 MOhm

* ITAIL mirror, passed on from EN
* gm3 stays off until EN, because while node 2 is parked nothing but R and the
* hold switch sets node 1's DC level, and gm3 at its preset would run it away.
XMDT DT DT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIT ITS DT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMITS ITAIL ENB ITS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reference VR, four copies of the PC diode (200 nA), so it follows the bias input and not the supply
XMA1 VR PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA2 VR PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA3 VR PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA4 VR PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR1 VR VR VM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode stack sinks hard when C_z pushes VR up
XMR2 VM VM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrating OTA: 5 nA pair folded into long, matched loads, about 70 nS
XMTO1 TOA BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series, 5 nA tail
XMTO2 TO BIAS TOA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1 F1 IN TO VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT for IN down to about 0.5 V
XMI2 F2 REF TO VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fold sources, 6 nA each, long so they match in moderate inversion
XMNL PL BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPL1 PL1 PL VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=20 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ eight times a fold source
XMPL2 PL PL PL1 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=20 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMF1A FA1 PL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF1B F1 PL FA1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF2A FA2 PL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF2B F2 PL FA2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC1 E1 PC F1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 G1 PC F2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC PC BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, leaves about 0.35 V across the fold sources

* output mirror, stacked cascode, long for matching
XMK1 E1 E1 D1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2 G1 E1 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1A DA1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1B DB1 D1 DA1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1C D1 D1 DB1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2A DA2 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2B DB2 D1 DA2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2C D2 D1 DB2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* top clamp: G1 held above VR - Vgs, just past full steering
XMCL VDD VR G1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom clamp: once ITAIL falls below 21 nA the spare sink current pulls G1 down
XMIX X DT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of ITAIL
XMEX X BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 21 nA, above the OTA's 10 nA
XMOX G1 VM X VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate at VM, never conducts back into G1

* integrator and zero
XCZ G1 ZP sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, zero at gm/C_z
XCI G1 VR sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.5 pF, sets the share of IN at G1

* follower on IN drives C_z, so the detector hold node sees only a gate
XMFO VDD FG ZP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFS ZP VM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the VR current

* start-up sink on ZP while EN is low
* VR and G1 rise from VSS when the bias comes up and lift ZP through C_z. The
* follower's own sink follows the VR diodes, which carry little while C_z charges,
* so this one is a fixed 400 nA from the bias input. It lets go at EN, together
* with REF's rise from VSS, so both steps on ZP settle in one go through the
* preset switch and G1 leaves the preset at VR.
XMFK ZP BIAS ZK VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight bias units wide
XMFKS ZK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* follower input: REF during preset, IN after; REF opens just before IN closes
XTRN FG PREL REF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTRP FG PRELB REF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTIN FG PREBB IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTIP FG PREB IN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* preset: G1 held at VR until IN is taken
XMS1N G1 PREB VR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, because C_z now charges through it after every enable
XMS1P G1 PREBB VR VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, since both are nearly off near 1 V at ss_cold and G1 lagged VR

* release timer, TM ramps from EN and releases about 40 us later
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTR TM ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTCA TMA PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series off the PC diode, about 20 nA
XMTCB TM PC TMA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCT TM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* two thresholds on the ramp: REF opens just before IN closes
* FG floats between the two and follows ZP through the follower's gate, so that
* gap is kept to a few us.
XMLP PREL TM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN PREL TM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down four times XMBN's, a little below its threshold
XML2P PRELB PREL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML2N PRELB PREL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP PREB TM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN PREB TM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down, high threshold
XMB2P PREBB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB2N PREBB PREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends agc
