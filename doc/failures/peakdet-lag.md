# peakdet: lag at 2.5 kHz

The target for the detector was a lag of a few degrees at the 2.5 kHz crossover of the amplitude
loop. The peakdet bench, with a 5 % envelope at 2.5 kHz on the 215 mV node-1 sine, gives
det_lag_deg = 8.2 to 8.3 at tt, ss_cold and ff_hot. This cut does not meet the target.

The cause is the half-wave detector itself. It updates once per 20 us cycle at the positive peak,
which acts like a sample and hold with a delay of about half a period (9 degrees at 2.5 kHz). By estimate a
passive rectifier is worse, because its small-signal time constant times its ripple is fixed at
n UT times the period, so 15 mV of ripple costs about 48 us (37 degrees). That is why the
rectifier is closed around an OTA.

No fix is in this cut. Detecting both peaks would halve the delay, and the AGC must otherwise
budget about 8 degrees for the detector. After a 10 mV amplitude step the output settles in one
cycle when rising and in about two cycles when falling, where it is limited by the droop rate of
0.3 to 0.4 V/ms.
