# poweron: power-up with VCM at half the supply still dies at ss_cold and on the slow ramp

With the supply level and the reset timer, the hold releases as intended with VCM at half the supply. On the powerup_midrail bench at tt with the 1 ms ramp (2026-12-25), ENI rises at 780 µs (VDD at 1.40 V) and REL at 900 µs (VDD at 1.62 V), once each. The loop then starts with VO1 swinging from 0 to 1.04 V while the supply is still coming up. The detector holds about 1.0 V against a reference of 0.70 V, so the AGC keeps the gm3 tail low, the oscillation dies by 1.3 ms, and the detector only droops back below the reference near 1.8 ms. The post script finds 7 cycles and gives no figure. At ss_cold with the 20 µs ramp the same happens with the supply already full: VO1 peaks near 0.99 V between 0.1 and 0.2 ms and has no oscillation left at 2.5 ms (amplitude 0.0004 mV). With VCM at 1.0 V the same hold gives 0.64 ms (ss_cold) and 0.61 ms (tt, 1 ms ramp).

The first peak after release is set by the AGC's preset, which is too strong for these starts, and the detector's slow droop turns that peak into a dead loop. The hold cannot remove the peak. It could only release later on the slow ramp, by putting its level nearer 1.55 V, which was not tried because the level must stay below the comparator's threshold at ss_cold. The fix is expected from the preset.

That reading was wrong. The first peak came from node 2, which the core's park switch had not brought up to VREF by REL, as the note "napquad: node 2 left near VSS at REL with VCM at half the supply" describes, and the park assist at the top level fixed both starts without a change to the preset.
