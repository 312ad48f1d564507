# core layout: NFET cascode bias diode drawn on the substrate

The first extraction of the core matched everything except one net in each OTA. Netgen reported `ncm` with an `nfet_01v8_lvt` body too few, and VSS with two bodies too many. The LVT diode XMND1 has its body on its own source (`ncm`), while the layout had placed it on the substrate next to XMND2 and XMNC, so its body went to VSS.

A body that is not VSS needs an isolated p-well. Each XMND1 now sits in a small deep n-well island of its own, with an n-well ring tapped to VDD and its p-tap ring strapped to `ncm`. The island is kept at the outer end of the pair row, well away from the PFET wells, because deep n-well must stay 4.5 um from any other n-well.
