# core layout: class-AB follower over the area budget

The class-AB follower adds two 30 x 30 um MIM units (CC), an 800 um res_high_po (RB), RS, and twelve more 10/10 accumulation units on XC. The first drawing that passed LVS put RB (a snake of 44 fingers of 18.2 um) under a block of four 4-finger accumulation rows, with CC and CM over both, and gave tracks for XC and VDD in the channel under the block and a spine for SM. The follower came out 68 x 156 um and the core 101,090 um2, above the 0.1 mm2 budget, because gm3 and the hold switch sit on top of follower 1 and every um of follower height raises the whole core.

The accumulation block is wired in metal2 alone, so the MIM plates can lie over it and over RB. RB is now a snake of 50 fingers of 16.0 um (2.2 um lower, extracted l = 799.6 um). XC needs no track: a metal2 riser joins the block's XC bars to RZ's upper head and to a via stack under CM's top-plate strap. The block's VDD riser drops into the X source row's strip channel, and RS's lower head is jogged past its ring up to the SM track in MO's strip channel, so SM needs neither a gate-channel track nor a spine. The core is now 98,764 um2 (signoff run of the core configuration, 2026-12-25).

The extracted follower adds about 200 fF of wiring on SG (mostly SG's bottom plate to VSS and VDD), 108 fF on X and 383 fF on XC (the block's n-well), against 3.7 pF of CC and about 13 pF on XC.
