# peakdet: poly capacitance of the coupling resistor

The first cut coupled VO1 onto VCM through 2 pF and a single 10 MOhm res_high_po unit
(w=0.35, l=10040). At tt the coupled node carried only 0.91 of the VO1 swing, so the detector read
about 18 mV low. An AC run on the resistor alone showed why: the kit model lumps half of the body
capacitance at each terminal, 174 fF at the coupled node, against 2 pF.

The coupling is now 4 pF and 5 MOhm in four 1255 um units. The high-pass corner stays near 8 kHz, the body
load at the coupled node drops to 60 fF, and the peakdet bench now gives det_gain = 0.96 with the
larger input pair. The remaining loss is fixed by the replica offset (see the XMS2 comment in the
cell), and it tracks over corners because it is a capacitor ratio.
