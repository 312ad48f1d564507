# follower: varactor model overflows in the whole circuit

The compensation of X was first built from the kit's MOS varactor (sky130_fd_pr__cap_var_lvt, gate on VDD, well on XC). The `follower` bench ran cleanly at every corner, but `signoff sim signoff/napquad.toml osc --corner tt --schematic` stopped with "Error: -874.164 out of range for cosh" in the varactor of follower 1. The model's charge contains log(cosh((V − 0.24)/0.125)), which overflows once a Newton iteration puts about 110 V across the device, and the operating point of the whole deck does that. An error voids the run, so the varactor cannot be used.

The capacitors are now standard-VT PFETs in accumulation (10 x 10 µm, gate on VDD, source, drain and well on XC), which the BSIM model handles. They give 0.78 to 0.86 pF each across the corners, against 0.58 to 0.95 pF for the varactor, whose larger value at ff_hot had been holding the overshoot there. The retuned design is described in the note on the follower compensation.
