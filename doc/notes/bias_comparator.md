# Bias generator and comparator

## Bias generator

The reference is a constant-gm (beta-multiplier) loop. A unit NMOS diode (M1) and four parallel units with a source resistor (M2a to M2d, K = 4) share the gate line vbn, and a PMOS mirror (Mp1, Mp2) forces equal currents in the two branches. The 10.8 um high_po resistor sets 5 uA a branch at tt. Every NMOS output is a copy of the M1 unit (W/L 8/2), four for ib_ota1, two for ib_ota2 and one for ib_cmp, so the outputs sink 20, 10 and 5 uA.

The start-up shares its only current path with the vcmi divider. The bottom of the divider (st) reaches vss through Md, whose gate is vbn. While the core is off, Md is off and st follows vdd, so Ms conducts from vbp into vbn and starts the loop. Once the core runs, Md carries the 5 uA divider current at 9 mV and Ms is cut off. The start-up therefore draws nothing of its own in normal operation, and it needs no help from capacitive coupling.

vcmi is vdd/4, taken from a divider of eight 45 kohm high_po units and filtered by 1.8 pF. An NMOS source follower (four units, 20 uA) buffers it. Its gate is set by a replica device Mr at the same current density, whose source sits on the divider tap, so vcmi equals the tap voltage. The replica current is sunk again at the tap by a core unit, which leaves only the mirror mismatch in the divider. The output is decoupled by 20 pF of MIM (four 50 x 50 um plates) against the 2 pF sampling capacitors of integrator 1.

| Port | Direction | Function |
| --- | --- | --- |
| ib_ota1 | sink | 20 uA to the ota1 bias diode |
| ib_ota2 | sink | 10 uA to the ota2 bias diode |
| ib_cmp | sink | 5 uA to the comparator bias diode |
| vcmi | output | vdd/4, OTA input common mode and summing-node reset level |
| vdd, vss | supply | |

Sizing notes:

- The pfet_01v8 threshold is close to 1 V, so a PMOS diode at 0.7 uA/sq needs about 1.14 V at tt. The core PMOS are W/L 20 to keep the stack of Vsg, Vds(M2) and the resistor drop inside 1.62 V.
- The bias pins therefore sit about 1.15 V below vdd, not 0.7 V. At tt they are at 0.66 V. The NMOS units have Vdsat near 0.1 V and stay within 5 % of their 0.5 V current down to 0.2 V. That should cover ss_cold, where we expect the pins near 0.35 V with the block diodes sized as in ota1.
- The output conductance of the L = 2 um units is about 9 %/V, so the delivered current follows the pin voltage of each block by a few percent.
- vcmi follows the supply (0.405 V at 1.62 V, 0.495 V at 1.98 V). It sits 7 mV above vdd/4 at tt, from Md and the follower. The follower gives about 3 kohm at DC (27 mV for a 10 uA sink, 39 mV for a 10 uA source).

## Comparator

An NMOS pair (W/L 20/1, 5 uA a side, weak inversion) with 60 kohm high_po loads drives a StrongARM latch. Its gain is about 6 and its outputs sit 0.3 V below vdd, where the latch pair has ample overdrive. The tail node is at 0.27 V at tt and 0.14 V at ss_cold, where vcm is 0.81 V. The 5 uA from ib_cmp enters a pfet diode (W/L 7/1, the ota1 density), is mirrored into an NMOS diode and copied twice into the tail.

The StrongARM evaluates while strobe is high and precharges while it is low. Its tail device is deliberately weak (W/L 0.5/1, 31 to 63 uA peak over the corners), so the input pair integrates on da and db for about 0.2 ns before the cross pair conducts. A two-inverter buffer drives its clock, so the latch presents one small gate to the p1 bus. Its outputs drive a NOR set-reset latch through one inverter each. Both latch outputs are high during precharge, so y and y_b hold the last decision for the rest of the period. y is 1 when inp is above inn.

| Port | Direction | Function |
| --- | --- | --- |
| inp, inn | input | integrator 2 outputs |
| strobe | input | p1, evaluate while high |
| y, y_b | output | decision, held until the next strobe rise |
| ibias | bias | 5 uA sunk by biasgen |
| vdd, vss | supply | |

## Results at tt

The bias bench (`signoff sim signoff/kerchop.toml bias --corner tt`) loads each output with a pfet diode of the ota1 density (W = 28, 14 and 7 um, L = 1 um) through an ammeter. The intended point is an operating point with a nodeset on vbn and vbp. The same point is found without the nodeset, because the start-up removes the zero-current solution. Run (a) ramps vdd in 10 us, run (b) in 10 ms, and run (c) clamps vbp to vdd and vbn to vss until 5 us and then releases them. The current during the clamp is 9 pA, so run (c) starts from a true zero-current state. Each run's ratio is the output current furthest from its intended value.

| Figure | Value |
| --- | --- |
| iop_ota1_ua, iop_ota2_ua, iop_cmp_ua | 20.18, 10.09, 5.05 |
| startup_ratio_fast | 0.99998 |
| startup_ratio_slow | 0.99998 |
| startup_ratio_held | 0.99998 |
| startup_ratio | 0.99998 |
| clamped_ota1_ua | 8.8e-6 |
| vcmi_v | 0.457 |
| idd_ua | 75.1 |

idd_ua includes the 35.3 uA that flows through the block diodes. The generator itself draws 39.8 uA (72 uW), and 135 uW with the output branches, against 150 uW. With Ms disconnected, runs (a) and (c) stay at zero current (ratio below 1e-5), so the bench does catch a missing start-up.

## Comparator results

The comparator bench (`signoff sim signoff/kerchop.toml comparator --corner CORNER`) feeds each input from vcm through 10 kohm with 0.5 pF to ground. Fourteen cycles alternate in sign at 1, 0.5, 0.25 and 0.1 mV, with two 100 mV cycles, each followed by 0.1 mV of the other sign. The strobe comes through 1 kohm with 0.2 ns edges, and y and y_b carry 20 fF plus 15 fF of wire. The bias source is 5 uA at every corner.

| Figure | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| decisions_wrong | 0 | 0 | 0 | 0 |
| delay_ns | 1.4 | 2.1 | 2.25 | 1.15 |
| idd_ua | 20.3 | 19.6 | 20.3 | 21.9 |
| kick_diff_uv | 487 | 435 | 340 | 496 |
| kick_cm_mv | 1.40 | 0.91 | 0.96 | 2.04 |

At tt the comparator takes 37 uW (20.3 uA) against its 0.10 mW budget. The kickback figures are the largest input disturbances from 10 ns before each strobe rise to just before the next input step. The differential peak comes from the 100 mV cycles, where the preamp is fully switched. Both are sub-nanosecond spikes that decay with the 5 ns source time constant.

Two further runs were made with a temporarily edited bench. With every input step scaled down by 100 (10 uV to 1 uV, and 1 mV for the large cycles), all four corners still gave 0 wrong decisions, with delays of 1.25 to 2.95 ns and kick_diff_uv below 42. With the bias source at 3.4 uA, which is what biasgen is expected to deliver at ss_cold, the ss_cold run gave 0 wrong decisions and 2.05 ns at 13.6 uA. We also checked that y and y_b never move before the strobe edge. The first change comes 0.5 to 0.9 ns after the source edge starts, depending on the corner.

## Problems found

- The first hold latch was a NAND pair driven straight from the StrongARM outputs. Its gate load on la and lb depended on the stored state, and every decision of 1 mV or less repeated the previous one (6 of 14 wrong). One inverter on each latch output, followed by a NOR latch, made the load symmetric and removed the error.
- In run (c) the ammeter currents settled 0.5 % away from the operating point with trapezoidal integration, and the error moved with the time step. It was ringing in the diode capacitances, not a circuit state, and the bench now uses Gear integration.
- At ss_cold the comparator inverted all inputs of 1 mV or less (12 of 14 wrong, delay_ns 89.9). The latch tail was W/L 2/0.15 and drew about 420 uA, so da and db fell to vss within about 0.1 ns. With the NMOS threshold raised at -40 C, the cross pair only conducted near the end of that fall. The sign was right on da and db and wrong on la and lb, which points to the fast fall of da and db coupling through the cross-pair gate capacitance onto the opposite output. The preamp, the bias and the PMOS were not at fault. The latch input carried the right 6 mV, and the cross-coupled PMOS restored the losing output within 0.3 ns. A W/L 0.5/1 tail limits the peak current to 48 uA at ss_cold, the input pair now sets the sign on da and db first, and ss_cold gives 0 wrong at 2.1 ns. At tt and ss_hot the old latch had been right, even for 1 uV inputs.
- The bias generator has only been simulated at the typical corner. The ss_cold output compliance above is an estimate from tt.
