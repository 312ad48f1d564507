# follower: gain short of 0.95 at 8.5 uA

The first cut used an LVT follower of W/L = 40/0.5 (um) with a 3 uA sink. The `follower` bench gave a gain of 0.940 at tt, 0.940 at ss_cold and 0.937 at ff_hot for 8.5 uA including the load. With the body tied to the source the gain is gm/(gm + 1/RL + gds). In that run the device had a gm/I of only about 24 per volt, short of deep weak inversion, and 2.8 uS of gds at L = 0.5, both against the 10 uS of the 100 kOhm load.

A wider and longer device (200/1) and a 3.75 uA sink give 0.950 at tt, 0.951 at ss_cold and 0.948 at ff_hot, at 9.8, 9.4 and 10.4 uA. A gain of 0.95 and a total of 10 uA can only be met together at the edge. More current raises the output DC level and with it the load current, so the sink current buys little gain.

A third attempt widened the device further. At 600/2 with a 3.25 uA sink the gain was 0.951 to 0.954 at the three corners (follower bench), but the `osc` bench at tt then gave a phase error of 0.363 degree instead of 0.131, and 300/1.5 gave 0.194 degree. The follower's gate hangs on the integrating node, and the part of its Cgs that is not bootstrapped works against an output that lags the node, so it adds a conductance at node 2 that the phase error follows. The main figure was kept, the 200/1 device stays, and the gain row stays open at 0.948 at ff_hot.

The super source follower removes the trade. Its device current is held by the X source, so the gain no longer depends on the load, and the `follower` bench gives 0.9878 to 0.9887 at the three corners with a 60 x 2 µm device and a gate charge of 0.5 pC.
