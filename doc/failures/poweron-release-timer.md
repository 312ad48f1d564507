# poweron: release timer at a low supply and at ff_hot

The first release timer precharged its ramp through a minimum lvt PFET on ENI and discharged it with one 50 nA unit of the AGC's bias input. On the slow ramp of the poweron bench, REL followed VDD from about 0.4 V to 0.9 V, 8 µs before the supply was anywhere near the threshold. Below about 1 V the precharge PFET is off, so the ramp sat at VSS and the buffer read it as expired.

REL is now the NOR of the buffered ramp and the inverted ENI, so it cannot rise while ENI is low, whatever the ramp holds.

Once the delay was lengthened to about 110 µs (six bias units in series, about 8 nA), REL never rose at ff_hot in the powerup bench. The lvt precharge PFET leaks about as much at 70 °C, with its gate at VDD, as the stack sinks. The precharge device is now a regular PFET. The tail and load devices of the comparator first used W=0.42 L=20, which stopped the ss_cold run with "Pclm is not positive" as the detector's droop sink did, so they are W=0.6 L=20.
