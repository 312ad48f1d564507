# poweron: internal enable near VDD below 0.9 V

With the supply level in place and VCM at half the supply, ENI still followed VDD from about 0.4 V up to 0.72 V (tt) and above 0.9 V (ss_cold) on the poweron bench's 1.2 V/ms ramp, 2026-12-25, and so crossed the 0.75 V measuring level at ss_cold. The regular PFETs need about 0.9 V of gate drive at these currents, so below that every node with an NFET pull-down is low and every other node drifts up with the well junctions. The comparator reads good at any supply with VCM at half of it, the NAND's NFETs win, and ENI's inverter is left with nothing pulling it down.

Three changes fixed it. A 5 x 5 um MIM capacitor on the level's output node outweighs the well junctions that drag it up with the supply. The inverter after it has an lvt PFET, so its output is high at supplies far below the regular PFET threshold. And that output pulls ENI low directly through an NFET, as well as forcing good low. ENI now stays below 0.17 V until the level trips at every corner. The capacitor slows the level's rising edge, which put the level 0.05 to 0.1 V higher than the DC sweep gave, so the detect NFET was narrowed from 1.6 um to 1.2 um.
