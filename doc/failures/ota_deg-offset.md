# ota_deg: output offset from small PFET units

With 1/2 PFET units and 2/4 NFET units (W/L in um), 30 mismatch samples of the `ota` bench at tt (`--samples 30`) gave a sigma of 141 nA for the output current with both inputs at VCM. In the loop that moves each node's DC level by Ios/Gm, so about 45 mV sigma. The largest term is the two-unit PFET reference of the fold source, whose threshold mismatch scales all 2.5 uA of Ip.

Going to 1/4 PFET and 2/8 NFET units brought the sigma down to 71 nA (about 23 mV at the nodes). Longer PFET units were tried and rejected. With 1/8 units (and 2/8 NFET units) the output resistance at Z = 1.25 V fell to 36 MOhm at ss_cold, because the fold source then needs more of the 0.27 V left below VDD, and with 1/16 units it fell to 19 MOhm at tt and 10 MOhm at ss_cold. The larger pb capacitance also raised the excess phase to 0.15 to 0.16 degree.

The remaining offset is not compensated here. It should be checked against the node swing in the `osc` bench at ss_cold.
