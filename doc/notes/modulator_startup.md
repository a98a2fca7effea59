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
rst_n must stay low for at least 32 clock cycles after the supply and the
clock are up. The modulator bench holds it low for 32 cycles. The datasheet
lists this as a reset requirement.

## Why 32 and not 16
The first requirement was 16 cycles. Once most of OTA1's top current was put
under CMFB control (119 um of 126 in XMcm), the whole CI run of 7c8cee8 read
the x1 common mode 75.3 mV above vdd/2 at the first counted cycle at ff_hot,
falling to 32 mV within about ten cycles. A 58-cycle copy of the modulator
bench at ff_hot on the extracted integrator 1, with ctl, the bias node and
the CMFB plates saved, showed why:

| cycle | x1 common mode - vcm (mV) | ctl - bias node (mV) | across Cc (mV) |
|---|---|---|---|
| 0 (operating point) | 928 | -832 | 1801 |
| 5 | 908 | -330 | 1279 |
| 10 | 811 | -17 | 868 |
| 12 | 532 | 18 | 555 |
| 17 (last in reset) | 98 | 18 | 120 |
| 18 (first counted) | 75 | 18 | 97 |
| 30 and later | 32 | 19 | 54 |

The operating point leaves ctl 0.83 V below its working level. While x1 sits
at the rail, each refresh moves ctl by about Cr/(Cr + Cc + Cg) of the error,
where Cg is the 1.3 pF of the two XMcm gates, so ctl slews about 0.1 V a
cycle and needs 11 cycles. Only then does the linear settling of a third of
the error a cycle start, which needs about 15 more cycles to come within a
few millivolts. The reset equilibrium is not different from the running one:
the CMFB had simply not finished. With 32 cycles of reset the state at the
first counted cycle is the one this run reached at cycle 33, within 1 mV of
its settled 32 mV.

## Common-mode hold
The slew from an arbitrary ctl put x1 and x2 at a rail for the first cycles
after power-up, where the bootstrapped switches saw more than the kit's
2.30 V instant limit (doc/notes/clockgen_switches.md). While rst_n is low,
ctl of both OTAs is now tied to its bias node and the integrator outputs are
clamped to vcm, so the operating point and the first edges start from the
working levels. The hold ends when rst_n rises, and int_reset stays high for
eight more cycles, in which the common-mode loops move ctl by the 11 to 32 mV
that separate the balanced level from the bias node. The modulator bench
with the hold read the x1 common mode within 35.3 mV of vdd/2 at ff_hot over
the counted cycles, 32.4 mV before, and within 6.5 to 25.9 mV at the other
corners (the runs named in the clockgen note). rst_n still needs 32 cycles
low at power-up, which the datasheet keeps, but the hold itself settles ctl
within tens of nanoseconds.
