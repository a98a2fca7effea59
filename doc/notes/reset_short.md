# Integrator reset short that never closed

## What we saw
The first 20-sample offset run at ss_cold read up to 772 uV, and several
samples started the counted cycles with x1 far from zero (-0.42 V in one).
During reset x1p and x1n sat 0.41 V apart, although the reset was meant to
short them.

## Cause
The short between x1p and x1n (and x2p and x2n) was a bootstrapped switch
driven by rst. int_reset is high from power-up, so the switch never had an
off phase to charge its bootstrap capacitor, and its gate was never lifted.
The OTA then held its offset times its gain across the open short. A large
x1 during the DAC pattern leaks through finite gain each cycle, the fault of
the design review's offset case, and reads as offset.

## Fix
Both shorts are now transmission gates (nfet_01v8_lvt and pfet_01v8). During
reset the outputs sit at vcm, 0.81 V at ss_cold, below the band where a
transmission gate stops conducting, and the lvt device alone gives about
1.4 kohm there. A bootstrapped switch is used only where it is clocked every
cycle.
