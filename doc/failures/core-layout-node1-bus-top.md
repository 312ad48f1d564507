# core layout: gm3 lifted above node 1's bus

The super source follower is about 131 um tall against 45 um for the old one, so gm3 and the hold switch, which are placed above follower 1, moved up by about 60 um. LVS then reported N1 short of two pfet_01v8 drains, with one net left over at the gm3 load M4 and one at XMHOLD. Their node 1 tracks now lie at y = 255.8 and 264.1 um, above the top of node 1's metal4 bus (251.1 um, just over the last gap of the capacitor array), so the via3 at each track's end landed on nothing.

Where a node 1 or node 2 track ends on its bus, the bus is now drawn up to that track. Node 1's bus then runs past the top row of the array, which holds only VSS dummies, so it adds no coupling to node 2.
