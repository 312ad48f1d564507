# ota_deg: LVT cascode biased from BIAS

To save the NFET cascode bias branch we tried an LVT cascode on the Z sink with its gate tied to BIAS. In the `ota` bench the sink drain settled at 0.10 V at tt and 0.095 V at ss_cold. The sink was in triode, the output resistance at Z fell to 59 to 84 MOhm over the three corners, and the output offset rose to 81 nA at tt. The LVT cascode needs 0.49 V of Vgs at 1 uA, only 0.1 V below the 0.59 V of BIAS.

The cascode gate now comes from a 125 nA branch through an LVT diode stacked on a regular NFET diode. The sink drain sits at 0.37 to 0.44 V over the three corners.
