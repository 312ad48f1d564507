# peakdet: droop sink sizes outside the model

The droop sink needs about 0.5 nA from the 250 nA BIAS, so the first cut used one
sky130_fd_pr__nfet_01v8 at W=0.42 L=26. ngspice stopped with "could not find a valid modelname":
the continuous models used by sign-off end at L=20. At W=0.42 L=20 the tt run worked, but the
ss_cold run failed its operating point because BSIM reported "Pclm = -0.0043 is not positive" for
that bin.

The sink is now a stack of four W=0.6 L=20 devices, which gives about 0.6 nA (5.5 to 8.1 mV of
ripple on 2 pF) and runs at every corner.
