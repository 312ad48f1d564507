# ota_deg: width-ratioed mirrors land in different model bins

The first cut set its current ratios by width. The 250 nA reference was an NFET 1/4 (W/L in um) feeding 6/4 tails and a 3.8/4 sink, the fold source was a PFET 9.8/2 against a 1/2 diode, and the PFET cascode gate came from a low-density 0.42/8 diode. In the `ota` bench at tt (`signoff sim signoff/napquad.toml ota --corner tt --schematic`) the fold node sat at 0.17 V. The fold source delivered 0.89 uA instead of 2.45 uA and the tails 2.0 uA instead of 1.5 uA, so M2 was pulled into triode and the cascode was off.

SKY130 bins its MOSFET models by W and L, and the threshold moves between bins. That run showed 1.05 V for the 9.8/2 PFET, 0.90 V for the 0.42/8 diode and 1.19 V for the 4/1 cascode, so neither the mirror ratios nor the cascode bias came out as drawn.

Every ratio is now built from identical unit devices placed as separate instances (NFET 2/8, PFET 1/4, PFET cascode 1/0.5). The cascode gate is taken from the reference branch through a resistor (RPB) rather than from a diode of another size. The fold source carries 1.0 uA more than the N-side tail, so the collapsed state cannot hold.
