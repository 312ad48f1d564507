# core layout: CC's two bottom plates and lone via pads

The first DRC run of the class-AB follower stacked CC's two units with their metal3 bottom plates 1.0 um apart, below the 1.2 um that KLayout asks between bottom plates (capm.2b), and Magic flagged each MIM edge within 1.34 um of the other unit's metal3 (capm.11). Both plates are SG, so the gap is now filled with metal3 and the two units share one bottom plate, as the units of the main capacitor array do.

The same run found two pads under the metal area minimum. The SM spine was left with a single via3 once RS's lower head reached MO's strip channel, and the via2 and via3 that join CM's top-plate strap to the XC riser had only their own 0.44 um metal3 pad (m3.6). The spine was dropped and the pad widened to 0.5 x 0.5 um.
