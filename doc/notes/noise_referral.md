# Noise estimate taken at the wrong node

## What we saw
The first noise run at tt read 53 uVrms for the OTA term alone, against a
hand estimate near 9 uVrms for an input pair at gm/Id 14.5 and 84 uA a side.

## Cause
The script integrated the .noise density of x1 during phi2 and referred it to
the input through the signal gain a1 = Cs1/Ci1. During phi2 the OTA noise
reaches x1 through the noise gain 1/beta, about 1.3, but only the charge left
on Ci1 when phi2 ends stays in the loop. That charge carries the OTA noise
times (Cs1 + Cp)/Ci1, so dividing the x1 noise by a1 overstated the term about
five times.

## Fix
The noise bench now takes the differential voltage across Ci1,
(x1p - s_p) - (x1n - s_n), through noiseless controlled sources of the bench,
and refers it to the input through the gain of that same node (0.25 at DC).
The OTA term then read 10.0 uVrms at tt, close to the hand estimate.

The first crossover estimate, the closed-loop -3 dB point of x1, landed at
794 MHz because the Cs1 feedthrough keeps x1 near its low-frequency gain. The
bench now takes the crossover where the summing-node error, the feedthrough
times 1/(1 + T), reaches 1/sqrt(2) of its high-frequency value. That gives
30.8 MHz at tt, against 47.7 MHz from the Tian loop-gain run of the ota1
bench. The OTA term changes by 2 % between an upper limit of 308 MHz and one
of 10 GHz, so the estimate does not hang on that difference.
