# agc: zero capacitor charged after every enable

The AGC's reference used to come from three PFETs with their gates at VSS, which kept VR, G1 and the zero capacitor C_z (20 pF) charged while EN was low. With VR mirrored from the AGC's bias input, all three start from VSS at every enable. When the bias comes up, G1 rises with VR and lifts ZP through C_z, and the charge that C_z needs (about 12 to 18 pC) must come from VR's 200 nA and leave through ZP's sink. With a 20 µs release delay, ZP was still 0.15 V high when the preset let go, it pulled G1 down through C_z, gm3's tail rose to 290 nA and VO1 reached 500 mV on the powerup bench at tt.

Three changes together fix it. The release delay is about 110 µs, which is longer than C_z takes to charge (about 90 µs at ff_hot). A 400 nA sink from the bias input holds ZP down until the follower input lets go of REF, because the follower's own sink follows the VR diodes, which carry little while C_z charges. The preset switch is 2/0.5 (NFET) and 4/0.5 (PFET), because at ss_cold the minimum switch left G1 70 mV below VR 8 µs after the AGC's enable, and agc_preset read 185 nA. The powerup bench now settles in 0.53 to 0.61 ms and agc_preset reads 149 to 169 nA.
