# poweron: supply level drawing current with EN low

The first cut held the level's output node low with an NFET on EN's inverse, so the inverter after it drew nothing. With EN low the hold drew 249 nA (poweron bench, tt, 2026-12-25) against a 10 nA limit. With EN low the divider's bottom switch is open, so every tap, hys included, floats to VDD. The detect NFET then conducts backwards, from hys through the divider to the clamped node.

The node is now held at VDD by a PFET on EN instead, where both ends of the detect NFET sit at VDD and nothing flows. The hold draws 0.056 nA with EN low at tt.
