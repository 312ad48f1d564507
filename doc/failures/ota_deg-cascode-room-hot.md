# ota_deg: output cascode out of room at the hot, low-supply crossing

`make crossings` gave ota_rout_high = 74.9 MOhm at ff, 1.7 V, 70 °C with high passives, against the 100 MOhm row, and only 104.5 MOhm at ss, 1.7 V, 70 °C, high passives. An operating point at the first crossing put the fold node at 1.352 V with Z at 1.25 V, so the output cascode had 0.10 V across it. RPB sets the cascode gate below the fold source's gate, and with high resistors its drop grows from 0.16 V to 0.21 V, which pulls the fold node down.

RPB went from 350 to 300 µm. The same benches now give 122 MOhm and 143 MOhm there, and Z at VCM still holds 554 MOhm or more at the sign-off corners. The case stays in the project's configuration as the row ota_rout_high_hot, the `ota` bench at 1.7 V and 70 °C on each corner's process and passives.
