# core layout: stubs from two rows on one track

In the second drawing the PFET row and the pair row share one channel, with the PFET strips reaching it from below and the pair's strips from above. Nets that both rows use (`VDD`, `fold`, `Z`, `ncas`) had one track each, and Magic found met2.2 and via2 spacing errors where a stub from above and one from below landed about 0.3 to 0.5 um apart on the same track (the island's n-tap against a PFET dummy, M1B's drain against the first fold source unit, MND1 against an MPS unit). Two stubs of different nets on one x would have been shorts.

Each of these nets now has a lower track and an upper track (`Zu`, `VDDu`, `foldu`, `ncasu`), joined by a short spine, and the tracks reached from below lie under those reached from above. A stub from below then never crosses into the span of a stub from above. The island's n-taps use the x of M1A's and M1B's drain stubs, so they share those stubs.
