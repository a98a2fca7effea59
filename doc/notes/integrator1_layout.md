# Integrator 1 layout

Integrator 1 is drawn by layout/integrator1.tcl, a Magic script that uses the
kit's device generators (the sky130::*_draw procedures) and plain paint,
via and label commands. It sources layout/cap_array.tcl for the capacitor
array, layout/ota1.tcl for the OTA and layout/bootswitch.tcl for the
bootstrapped switch. `make layout` writes build/layout/integrator1.gds, and
signoff/integrator1.toml checks it (DRC in KLayout and Magic, LVS, and the
noise row on the extracted netlist). The picture in doc/integrator1_layout.png
comes from `make layout-png` (layout/plot.tcl, which renders through the
klayout module of $PYTHON_EXE).

![integrator 1](../integrator1_layout.png)

## Capacitor array
Every unit is a cap_mim_m3_1 of 15.66 x 15.66 um (0.5 pF) on a 19.2 um
pitch. The array is 11 x 9 units, a 9 x 7 core inside a ring of dummies.
Ci1 (16 units a side) fills the four half-rows beside the centre row, Cs1
(4 a side) and the x1 load (4 a side) sit in the rows next to the ring, and
the centre row and column are dummies. The pattern is point-symmetric, so
Cs1, Ci1 and the load of both sides share one centroid, and it is mirrored
between the p and n sides. Dummies have both plates on vss.

Each top plate is reached from met5 through via4, and every met5 track runs
only over units of its own net or over dummies. The summing nodes cross the
array over the dummy centre row with a vss track between them. Bottom plates
are reached through via2 on met2 tracks under each row.

## OTA1 and switches
ota1 places its input pair (ABBA, in its own n-well tied to the tail), the
sinks with their replicas (ABBA over two rows), and the top sources with the
bias mirror (ABBA, with the diode at the centre) each inside a guard ring.
Only vss taps the substrate. Large devices are split into fingers of at
least 7 um, so each finger stays in the schematic's model bin. ota1 sits to
the right of the array, so its inputs are about 5 um of met2 from the
summing-node columns. The switch row and the two input bootstrapped switches
sit beside it, and a bus of met3 tracks carries the ports, which are
labelled at its left end.

## Extracted parasitics
From `signoff sim signoff/kerchop.toml noise --corner tt`, which simulates
the extracted netlist (capacitance only):

| Net or pair | First cut | Now |
| --- | --- | --- |
| s_p, in all | 789 fF | 565 fF |
| s_n, in all | 755 fF | 562 fF |
| s_p to s_n | 167 fF | 6 fF |
| s_p to x1n / s_n to x1p | 70 / 29 fF | 2.1 / 0.4 fF |
| s_p to tp_n | 73 fF | 1.7 fF |
| x1p / x1n | 1054 / 1068 fF | 880 / 877 fF |
| tp_p / tp_n | 196 / 320 fF | 199 / 204 fF |
| bp_p / bp_n | 212 / 286 fF | 223 / 228 fF |

Of the 374 fF from each summing node to its x1 output, 357 fF is the 22 fF
that Magic extracts between the plates of every unit outside the device.
Cs1 and Ci1 carry it alike, so the ratio a1 stays at 0.25. The noise
estimate went from 14.27 to 13.34 uVrms at ff_hot with the rerouted array.

## Open points
- The array is common-centroid but each side's units are grouped in blocks,
  so a gradient cancels to first order only.
- The summing nodes still carry about 158 fF each to vss, mostly from the
  vss shield between them.
- The layout has not been compacted (412 x 233 um).
