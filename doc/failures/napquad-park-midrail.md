# napquad: node 2 left near VSS at REL with VCM at half the supply

With VCM made from the supply, the loop started with VO1 swinging from 0 to about 1 V, and the detector then held the AGC at its bottom until the oscillation had died (powerup_midrail bench, ss_cold with the 20 µs ramp and tt with the 1 ms ramp, 2026-12-25). The preset was suspected first, but node 2 was still at 0.16 V (ss_cold) and 0.15 V (tt) when REL rose, against VREF at 1.05 V and 1.01 V. The loop was therefore released from a 0.9 V displacement of node 2 instead of the 0.2 V that the park sets.

The core's park switch is a regular PFET with its body at VDD and its gate at VSS. With VREF near 1.05 V it has about 1 V of gate drive against a threshold raised by 0.65 V of body bias, so it passes about 20 nA and node 2 would need about 0.5 ms to reach VREF. With VCM at 1.0 V, VREF is 1.2 V, the switch conducts, and node 2 is parked within the supply ramp, which is why the benches with a fixed VCM never showed it.

The top level now has two lvt PFETs on REL beside the core's switches, from VREF to node 2 and from VCM to node 1, so both nodes carry the same extra capacitance and leakage. Node 2 reaches VREF within 20 µs of the supply, and the powerup_midrail bench at ss_cold settles in 0.52 ms with 0.4 % overshoot (2026-12-25).
