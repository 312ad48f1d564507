# poweron: park and hold switches against running OTAs

The first cut of the hold released ENI to the bias block and the core together, and REL about 20 µs later. With the OTAs running, OTA 1 drives node 1 with Gm1·(VREF − VCM), about 0.66 µA, while node 2 is parked. The node 1 hold (a PFET from VCM with its body at VDD, so about 1.0 V of Vsg against a body-raised threshold) cannot sink that. Node 1 rose 0.2 V and node 2 fell 0.28 V before REL, the loop started far from the parked state, and osc settled in 1.19 ms at tt with a first peak of 495 mV.

The OTAs' bias (BO1 and BO2) now passes through two NFET switches in the hold cell that close with REL, so the OTAs start together with the release, as they did from EN before the hold existed. The followers' bias (BF1 and BF2) still comes up with ENI.
