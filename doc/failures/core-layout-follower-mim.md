# core layout: CM too close to the XC track

CM (1 pF, 22 x 22 um) sits above the accumulation capacitors, with its top plate strapped down by metal4 to the XC track that collects their strips. The first DRC run put its metal3 bottom plate 1.08 um from that track (capm.2b_a in KLayout, at least 1.2 um to unrelated metal3) and its MIM edge 1.28 um from it (capm.11 in Magic, at least 1.34 um). The same run found a lone via3 on the OUT spine at CM's height, whose 0.19 um2 metal3 pad is below the minimum area (m3.6).

CM is now placed with its MIM edge 2.0 um above the XC track. The OUT spine is extended in metal4 alone up to the bar that joins CM's bottom-plate contact, so no metal3 pad is left there.
