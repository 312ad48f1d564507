# agc: top clamp against the preset with reference tails

The preset tail (the steering pair's ITAIL side with G1 held at VR) is its own tail plus the current that RS carries from the other side, because the two tails differ. Once both tails were copies of the reference, every part of the preset followed UT over R's poly, but the top clamp (both tails together) followed it too, and the top must stay above 300 nA at ss_cold, where the reference is 16 % below tt.

Two preset copies against five gave gm3·R 1.39 at tt with the top at 310 nA at ss_cold. Raising the resistor to seven units and the top side to seven copies only moved the preset from 138 nA to 135 nA at tt, because the current through RS grows with the log of the tail ratio and made up for most of the smaller reference (agc_range bench, 2026-12-25).

The preset side is now a single copy of a larger reference (five resistor units) against seven copies. About 40 % of the preset current then comes through RS, which still follows the reference, and the top is about 3.5 times the preset, 391 nA at ss_cold.
