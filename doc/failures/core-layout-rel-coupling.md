# core layout: release line beside node 2

The first extraction of the second drawing showed 11.0 fF from N2 to REL against 1.6 fF from N1 to REL. The park switch's REL riser ran 1.1 um from node 2's metal4 bus for about 140 um, and in the core channel the REL track lay one slot above N2's over the 120 um where both run. REL is static while the loop runs, so this was capacitance that node 1 does not see, and each edge of REL couples into node 2 at release.

The VDD riser now runs next to the bus and REL one pitch further out, and the channel is ordered so that N1 and N2 each lie between VSS and a quiet line (VCM or VDD), with REL below them next to EN. N2 to REL is now 0.4 fF.
