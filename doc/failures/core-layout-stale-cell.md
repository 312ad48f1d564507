# core layout: follower drawn over the cell left from the last run

The first extraction with the super source follower shorted VDD to VSS, EN, W1, W2, BF1 and BF2, all on the substrate's net. `make layout` runs Magic in `build/layout/`, and `load follower` there read the previous run's `follower.mag` from disk instead of starting an empty cell. The new rows were painted over the old follower's sinks, island and ten-finger device, and the two drawings touched everywhere.

The OTA and the core had hidden the same trap until now, because their old and new drawings were identical. Every cell is now cleared right after it is loaded, so a rerun in a used build folder draws the same layout as a clean one.
