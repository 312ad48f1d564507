# agc: settling target missed at tt and ss_cold after the release

With the preset following G1 and the follower input switched just before the release, no start overshoots by more than 6 %, but the amplitude sags after the release at tt and ss_cold. The osc bench settles in 0.445 ms at tt and 0.583 ms at ss_cold, and the powerup bench in 0.401 ms and 0.571 ms, against the 0.4 ms target (2026-12-25). The settling limit of 1 ms is met.

At tt G1 leaves the preset 15 mV above where VR settles, and then ZP rises another 17 mV and lifts G1 through C_z. VR is still relaxing at the release from the step it took at REL, when DETREF and ZP rose from VSS and C_z pushed VR up. The diode stack that holds VR sinks hard but only slowly at small excess, so G1, which follows VR during the preset, is released from a level that is still high. ITAIL then falls about 3 % below the preset, the amplitude drops to 184 mV (−8 %), and the AGC needs about 0.25 ms to bring it back.

Before the follower input was changed, the release at tt happened to leave G1 close to VR (settling 0.157 ms), but ff_hot overshot 26.5 %. What is left is to have VR and ZP settled before the release, for example by precharging ZP to its working level while EN is low, or by a longer release delay at the AGC, which would change the release timer's window.

The second step came from the ZP sink, which let go 12 µs before the preset switch opened. Releasing it at EN fixed the sag, as "agc: G1 released above VR after the ZP sink's late step" describes.
