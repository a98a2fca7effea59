# Common-mode start-up of the integrators

## What we saw
In the first modulator run at tt, with rst_n released after about two
cycles, the output common mode of x1 started at 1.73 V and needed about 15
cycles to reach vcm. int1_margin_v read 0.12 V, taken from the first counted
cycles.

## Cause
The sense capacitors of the switched-capacitor CMFB have no DC path, so the
operating point leaves the control node at an arbitrary level. Each cycle the
refresh capacitors remove about a third of the error (Cr = 75 fF against
Cc = 150 fF), so the output common mode settles with a time constant of about
three cycles from wherever it starts. A real power-up starts from discharged
capacitors and has the same settling.

## Fix
rst_n must stay low for at least 16 clock cycles after the supply and the
clock are up. The modulator bench holds it low for 16 cycles. The datasheet
lists this as a reset requirement.
