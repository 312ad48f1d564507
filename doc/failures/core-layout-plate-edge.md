# core layout: top-plate edge coupling at 3 um

Magic has no parasitic rule for the MIM top-plate plane, so the coupling from a top plate's edge to the other node's metal4 bus is not extracted. The second drawing first widened the gaps between capacitor rows from 3.5 to 7.4 um, which keeps every bus 3.1 um from the plates. A 2-D section of the stack (the metal3 bottom-plate sheet on VSS under the gap, the top plate 0.04 um above it, the 1.2 um metal4 bus at 4.02 um), which gives 31 aF/um at 0.95 um, still gives 10.8 aF/um at 3.1 um. With 150 um of node 1 bus and 177 um of node 2 bus beside the other node's plates that is 3.5 fF, a third of the coupling row. A grounded metal4 strip halfway between plate and bus only halved it (5.9 aF/um), because most of the field leaves the plate's upper face.

The row pitch is now 35.6 um (gaps of 10.6 um, 4.7 um from bus to plate, 6.3 aF/um), which adds 2.0 fF to the extracted Cc. The array is still lower than R, so the core's area does not change.
