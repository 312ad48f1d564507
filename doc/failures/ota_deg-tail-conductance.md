# ota_deg: tail conductance made the two integrators' Gm differ

The 30-sample `ratio` bench of the first build gave a mean of −0.12 dB, with VO1 always the smaller. The core's admittance bench (`core`, both nodes held at VCM) showed Gm1 = 3.132 µS against Gm2 = 3.190 µS at tt, and a copy of the `ota` bench that drove P and then N read 1.87 % between the two inputs. With ideal current sources in place of the split tails the two inputs agreed within 0.08 %, so the tails' output conductance was the cause. The tail at the driven side follows its source node. On the folded side (N, as OTA2 is driven) its current adds to the output, and on the other side (P, as OTA1 is driven) it takes from it.

Each split tail now has a cascode, a pair unit (LVT 20/1) with its gate on BIAS. The tail drains sit at 0.16 V and the pair sources at 0.30 V at ss_cold with the input at VCM − 0.25 V. The two inputs now agree within 0.05 % at every corner, and the ratio's mean on the schematic is about −0.01 dB (`signoff sim signoff/napquad.toml ratio --corner tt --samples 30`, 2026-12-25).

The node capacitances differed too (C1 = 10.30 pF against C2 = 10.19 pF), because R's poly and gm3's drains load node 1. Node 2 carries a pair of small MIM units for that. They are sized on the extracted core, because the wiring of the two nodes differs more than the devices do.
