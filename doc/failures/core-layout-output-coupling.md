# core layout: OTA output track beside pb

After the first clean LVS the extracted core showed 10.3 fF from N1 to OTA1's `pb` and 12.2 fF from N1 to its `ncas`, against 2.4 fF and 9.5 fF on the node 2 side. The output track of each OTA (the cascode drains, Z) ran in the channel above the PFET row directly between the `ncas` and `pb` tracks over most of the half width. Charge coupled into `pb` is multiplied by the mirror ratio into the fold source and shows up as excess phase, and the two sides did not match.

The channel is now ordered `pb`, `pbx`, `ncx`, `ncas`, fold, VDD, Z, and the next channel starts with VSS, so the output runs between the two supplies. The channel under the pair row likewise puts its output track between VSS and VDD. After the change N1 to `pb` is below 2 fF, and N1 to `ncas` is 6.7 fF against 6.9 fF for N2.
