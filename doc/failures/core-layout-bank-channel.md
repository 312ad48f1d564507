# core layout: resistor bank tracks inside the OTA's shared channel

The second drawing first put the resistor bank on the axis with its bottom heads at a fixed height, and LVS merged `sn`, `pb` and `pcas` of OTA1 into one net. The bank's end tracks (the chain ends `sp`, `sn`, `pb`, `pcas` of both OTAs) ran at the same heights as the OTA's channel between the PFET row and the pair row, whose `sp`, `sn` and `pb` tracks reach out to the bank's spines at the OTA's inner edge. Where both met beside the axis, the metal3 tracks overlapped (met3.2 in Magic as well).

The bank is now placed from the top of that channel downwards, so its end tracks start one slot above the OTA's highest track. The spines at the inner edge climb from the OTA's tracks to the bank's, and no bank track reaches below the pair row any more.
