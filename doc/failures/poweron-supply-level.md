# poweron: a supply level that does not lean on VCM

The first supply level compared a PFET and NFET diode stack with sinks gated from VCM, as the comparator's own current sources are. With VCM at 1.0 V it tripped at 1.53 V (tt) and 1.62 V (ss_cold), too close to the comparator, and with VCM at half the supply it tripped at 0.34 V (ff_hot) to 1.08 V (ss_cold), because the sinks fade with VCM as the supply comes up (DC sweeps of the cell on its own, 2026-12-25). A plain poly resistor as the stack's load was no better: the high-resistance poly is about 0.6 MOhm per 600 um unit, so the detect NFET needed over 100 nA before it saw a threshold.

The level now compares the stack current with an NFET driven from the comparator's divider at 3/11 of VDD. The stack grows with the sum of a PFET and an NFET threshold, the detect NFET with a fraction of VDD against one NFET threshold, and the difference of the two thresholds moves little over the corners. Taking the gate from the divider first gave the wrong sense of hysteresis: once the comparator reads good, the divider's half unit opens and every tap rises, which raised the level by 0.35 V (from 1.0 V to 1.36 V at tt). The detect NFET's source is therefore on hys, so its drive falls by a twentieth once good, and a low supply forces good low, so the divider always holds its upper ratio while the level decides.
