# follower: leakage with EN low at ff_hot

With EN low the follower holds X at VDD and OUT at VSS, and MF reaches X through a PFET switch. In the first cut of the off state that switch was an LVT 2/0.5 (W/L in µm) and MO's sources sat on VDD. The `follower` bench gave 0.70 nA from VDD at tt but 66 nA at ff_hot. An operating point at ff_hot put 43 nA in the switch, which holds the whole supply across a short LVT channel, and 6 nA in each of the four MO units at Vsg = 0.

The switch is now one LVT 10/2, which leaks 1.5 nA there and drops about 48 mV at IN = VCM + 0.25 V and ss_cold, still inside MF's headroom. MO's sources reach VDD through two standard-VT PFETs (MEO, 10/0.5) driven from the inverted enable, so MO and MEO are stacked when off. The standard device is fine there because its gate swings the full supply. The bench now gives 0.012 to 1.5 nA at the three corners.
