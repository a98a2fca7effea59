# Clock generator and switches

## Bootstrapped switch

`bootswitch` is a single nfet_01v8_lvt (W/L 1/0.15) whose gate is lifted to v(in)+vdd by a 135 fF MIM capacitor. While the switch is off, the top plate is charged to vdd through XM1 and the bottom plate is held at vss by XM2. When `on` rises, XM6 pulls `pass` down, XM3 connects the top plate to the gate, and XM4 ties the bottom plate to the input, so the gate-source voltage stays near vdd at any input level. XM5 keeps `pass` on the bottom plate for inputs near vdd, where XM6 would no longer conduct.

XM2 is driven by `off`, the next phase, and not by `on_b`. With `on_b` it turned on while the gate was still high and XM4 still tied the plate to the input, so every turn-off pulled `in` toward vss for about 0.2 ns. With `off` the bottom plate floats from turn-off until the next phase rises, and again from the end of that phase until turn-on.

The gate is discharged through three devices in series (XM8, XM11, XM9). XM8 takes its gate from the top plate, so at turn-off it follows the gate node down. XM11 has its gate at vdd, and XM10 parks `mid` at vdd while the switch is on, so XM9 never sees more than vdd. With a single cascode gated by vdd (the previous XM8), the cascode could only conduct once `mid` was below vdd-vt, while its drain was still at v(in)+vdd. It then carried v(in)+vt from drain to source at every turn-off (2.55 V at tt).

`in` must be the driven side. At turn-off the capacitor is pulled down with the gate, and through XM4 it drags an undriven `in` by up to about a volt.

| Port | Direction | Function |
|------|-----------|----------|
| in, out | analog | switched terminals, `in` also feeds the bottom plate and must be driven |
| on | input | conducts while high (p1d in the integrators) |
| on_b | input | complement of `on` |
| off | input | next phase, pulls the bottom plate to vss while high, must not overlap `on` |
| vdd, vss | supply | |

| Device | Type, W/L (um) | Function |
|--------|----------------|----------|
| XMS | nfet_01v8_lvt 1/0.15 | switch |
| XCB | cap_mim_m3_1 8 x 8 | bootstrap capacitor |
| XM1 | pfet_01v8 0.42/0.15 | charges the top plate while off |
| XM2 | nfet_01v8 0.42/0.15 | bottom plate to vss during `off` |
| XM3 | pfet_01v8 0.84/0.15 | top plate to gate while on |
| XM4 | nfet_01v8 0.84/0.15 | bottom plate to `in` while on |
| XM5, XM6 | nfet_01v8 0.42/0.15 | `pass` to the bottom plate while on |
| XM7 | pfet_01v8 0.42/0.15 | `pass` to vdd while off |
| XM8 | nfet_01v8 0.42/0.15 | upper discharge cascode, gate on the top plate |
| XM11 | nfet_01v8 0.42/0.15 | lower discharge cascode, gate at vdd |
| XM9 | nfet_01v8 0.42/0.15 | discharge switch |
| XM10 | pfet_01v8 0.42/0.15 | parks `mid` at vdd while on |

XM2 was 2 um wide to limit the bottom-plate undershoot at turn-on while it was driven by `on_b`. It is now off at turn-on, and at minimum width it kicks the floating plate less when `off` falls.

Figures from `tclsh scripts/ron_sweep.tcl CORNER` (benches/switches.sp, stress run with a full-swing input sampled onto 2 pF at 5.12 MHz, `on`, `on_b` and `off` from sources through 1 kohm, `off` rising 2.6 ns after `on` has fallen):

| Figure | ss_cold (1.62 V) | tt (1.8 V) | ff_hot (1.98 V) |
|--------|------------------|------------|-----------------|
| Ron, worst over 0.2 V to 1.45 V (tt and ff_hot to 1.6 V, where the sweep ends) | 912 ohm | 879 ohm | 926 ohm |
| Gate overdrive at 0.2 V / top of range | 1.56 / 1.55 V | 1.74 / 1.72 V | 1.90 / 1.87 V |
| Turn-off, `on` at 50 % to gate within 0.4 V of the input, worst | 0.21 ns | 0.19 ns | 0.19 ns |
| Worst gate-to-source/drain voltage (stress_oxide_v) | 1.73 V | 1.87 V | 2.01 V |
| Worst source/drain-to-body voltage (stress_junction_v) | 1.73 V | 1.87 V | 2.01 V |
| Worst drain-to-source voltage (stress_channel_v) | 1.73 V | 1.87 V | 2.01 V |
| Gate node and top plate against the substrate (stress_substrate_v) | 2.97 V | 3.32 V | 3.66 V |
| `stack` against the substrate (stress_stack_v) | 2.21 V | 2.72 V | 3.26 V |

XM8 now carries at most 1.32 V from drain to source and XM11 at most 1.66 V (pairs vg-vst and vst-vm in build/ron_sweep/CORNER.log). Before XM11 was added, the same command gave 2.40 V, 2.55 V and 2.55 V on XM8 at ss_cold, tt and ff_hot. Ron*C is 1.8 ns with Cs1 (2 pF) and 0.5 ns with Cs2 (0.5 pF) at ss_cold, against the 9 ns limit.

### Voltage limits

The SkyWater SKY130 PDK documentation gives, in its device details for the 1.8V NMOS FET, the 1.8V low-VT NMOS FET and the 1.8V PMOS FET, the "Operating Voltages where SPICE models are valid": VDS and VGS from 0 to 1.95 V (PMOS 0 to -1.95 V) and VBS from +0.3 to -1.95 V (PMOS -0.1 to +1.95 V). These are the ranges over which the models were fitted, not breakdown or lifetime ratings, and the kit on this machine (sky130A under $PDK_ROOT) holds no other limit. The only gate-oxide time limits in the kit are the disabled SOA checks in the model card of the thin-oxide varactor (cap_var_lvt), whose oxide (4.26 nm) matches that of nfet_01v8 (4.15 nm). They flag more than 2.071 V for over 100 ns, more than 2.161 V for over 20 ns and more than 2.301 V at any time.

The bounds we hold every 1.8 V device of a bootstrapped switch to:

| Quantity | Bound |
|---|---|
| abs(VGS), abs(VGD), abs(VDS) at any time, the whole run from t = 0 | 2.30 V, the row switch_stress of the modulator bench |
| the same, for levels held longer than a clock edge | 1.98 V, read from the waveforms, no row |
| source or drain to bulk, reverse | no bound of 1.95 V, figure printed |
| gate to bulk of a conducting main switch, gate node and top plate against the substrate | no oxide bound, figures printed |

The specification's own supply reaches 1.98 V at ff_hot, so every static gate of the chip, the standard cells included, already carries 1.98 V across its oxide and channel there, 30 mV over the model range. A bootstrapped switch must not stress a device more than an inverter on the same supply does, so 1.98 V is the bound for held levels. At every edge the clock phases themselves overshoot (p1_b and p2_b reach 2.11 V and p1 and p2 dip to -0.09 V at ff_hot, for up to 0.8 ns), and every device they drive sees that. For such short excursions we take the varactor card's limit at any time, 2.30 V, for the same thin oxide. The card flags 2.161 V only after 20 ns and 2.071 V only after 100 ns, while an edge lasts under 1 ns. The row reads the trapezoidal run of the bench, whose point-to-point alternation after fast edges can add up to about 0.2 V to a peak (below), so its figure errs high.

While the main switch XMS conducts, its channel is inverted and sits between v(in) and v(out), so the oxide carries only VGS and VGD, about vdd. The rest of its gate-to-bulk voltage, up to v(in), drops across the depletion layer between the channel and the p-well. This holds whenever the gate is boosted, because the gate then sits about vdd above in, far above the threshold. The gate node is also the drain of XM8 (n+ in the p-well), the top plate is the n-well of XM1 and XM3, and `stack` floats while the switch is on. These are reverse-biased junctions to v(in)+vdd and above, outside the VBS range of the models. The kit models the same n+ to p-well junction as the 5.5 V diode sky130_fd_pr__diode_pw2nd_05v5, with a breakdown of 11.7 V. Every bootstrapped switch has these junctions, so their figures are listed and not bounded.

The switch bench of `make ron-sweep` stays within the bound. At ff_hot a few of its nodes exceed 1.98 V by up to 34 mV at the edges (stress_oxide_v 2.014 V, stress_junction_v 2.014 V, stress_channel_v 2.013 V). `pass` and `mid` are inverter outputs of `on` and `on_b` and overshoot vdd by Miller coupling when their inputs switch. The top plate rises 30 mV above vdd at turn-on, when XM6 shares the charge of `pass` with the floating bottom plate, and the floating plate dips 25 mV below vss when `off` falls.

### Stress over the modulator run

`scripts/switch_stress.tcl` finds every bootstrapped switch in the netlists that the modulator bench simulates and saves the four terminals of each of its 12 MOSFETs. Schematic instances are found as instances of `bootswitch`. In the extracted integrator 1 the devices carry no names, so the schematic of integrator 1 names the instances, and a device belongs to an instance when one of its terminals is one of that instance's internal nets (xsin_p_gate, xota_xcmfb_xsw_op_top and so on). The script fails when an instance has no devices or a count other than that of the cell. There are 14 switches: Xsin_p, Xsin_n and the four CMFB switches of ota1 in the extracted integrator 1, and Xsx_p, Xsx_n, Xsx_short, Xsd_short and the four CMFB switches of ota2 in integrator 2.

We ran the modulator decks that signoff wrote in the whole check of 476b701 at four corners, shortened to the 32 reset cycles and 12 counted cycles (tstop = tclk + 46.75 periods), from t = 0, pinned to one core. The bench integrates with trapezoidal steps, which alternate from point to point after fast edges and add up to about 0.2 V to the peaks. At ff_hot we therefore also ran the same deck with `method=gear`, which we take as the reference. Cycle numbers count clk periods from the first edge, and counted cycles begin at cycle 34.

| Figure (worst device, cycle) | tt | ss_cold | ss_hot | ff_hot, trap | ff_hot, gear |
|---|---|---|---|---|---|
| abs(VGS), whole run | 2.19 V (ota2 Xsw_op XMS, 0.02) | 1.90 V | 1.98 V | 2.29 V | 2.46 V (ota2 Xsw_op XMS, 0.01) |
| abs(VGD), whole run | 2.10 V (ota1 Xsw_on XMS, 1.02) | 1.99 V | 2.00 V | 2.47 V | 2.48 V (ota1 Xsw_op XMS, 0.02) |
| abs(VDS), whole run | 1.97 V | 2.35 V (ota2 Xsw_op XM11, 1.00) | 2.08 V (Xsx_short XM11, 2.53) | 2.16 V | 2.16 V (ota1 Xsw_op XM9, 0.52) |
| abs(VGS), abs(VGD), abs(VDS), counted cycles | 2.08 V (Xsx_short XM3) | 1.84 V | 1.85 V | 2.27 V | 2.11 V (ota1 Xsw_op XM9, gate p2_b) |
| gate node or top plate against vss, whole run | 3.61 V (Xsx_short, 1.52) | 3.22 V | 3.23 V | 3.96 V (ota2 Xsw_on, 0.52) | 3.84 V (Xsx_p, 0.04) |
| the same, counted cycles | 2.94 V | 2.66 V | 2.63 V | 3.18 V | 3.08 V (Xsx_p) |
| gate to bulk of a conducting XMS, whole run | 3.61 V | 3.22 V | 3.23 V | 3.96 V | 3.84 V |
| reverse junction, whole run (`stack` of XM8 and XM11 included) | 3.61 V | 3.61 V | 3.62 V | 4.01 V | 3.84 V |

From cycle 12 on, the switches stay within the bound at every corner. At ff_hot (gear) no pair exceeds 2.16 V, and none stays above 1.985 V for longer than 0.7 ns. The 2.11 V is the overshoot of p2_b on the gate of XM9. The longest level above 1.98 V is `mid` of ota1's output switches at 1.9802 V for 11 ns, 1 mV above the local vdd, which we do not count. The 2.27 V of the trapezoidal run is point-to-point alternation (the gate node of Xsd_short swings between -0.17 V and 0.07 V on successive points after turn-off), and at tt the same alternation gives 2.08 V.

### Power-up

The operating point leaves the floating nodes of both CMFB networks at arbitrary levels, and x1 and x2 start at the rail. At ff_hot the x1 common mode sits at 1.95 V against a vcm of 0.99 V for 11 cycles (doc/notes/modulator_startup.md). The power-up at ff_hot and at ss_cold breaks the 2.30 V bound, and at tt the first edges give 2.19 V:

- At the first p1 edge (cycle 0.02) the Cr plate refp of ota1's output switches is kicked to 2.42 V while the switch is off, so its XMS carries 2.48 V from gate to drain. ota2's output switches see 2.46 V at the same edge.
- While ctl is still far from its level (cycles 0.25 to 12), refp rises up to 0.4 V over vdd for 0.38 ns at p1 edges, and XMS of ota1's output switches carries 2.35 V from gate to drain. After cycle 12 refp never exceeds vdd. The likely cause is the step of refbp from ctl to vbias at p1, which is the ctl error (0.83 V at the start), but refbp was not saved in these runs.
- The boosted nodes follow x1 and x2 up. The gate nodes and top plates reach 3.84 V (Xsx_p) against the substrate and 3.54 V on ota1's output switches, against 3.08 V in the counted cycles. Their n-wells and XM8 drains are junctions and stay far below the 11.7 V of the kit's diode model.
- At ss_cold and ss_hot the floating `stack` of ota2's output switches and of Xsx_short reaches 3.6 V while the switch is on. At turn-off, mid falls before XM11 has discharged it, and XM11 carries 2.35 V (ss_cold) and 2.08 V (ss_hot) from drain to source for about 0.1 ns in the first three cycles.

The figures above are those of the design before the common-mode hold.

### Common-mode hold

While rst_n is low, a kit inverter at the top level drives `hold` high. In each OTA's CMFB an nfet_01v8_lvt (XMrst_c, W/L 1/0.15) then ties ctl to the bias node, and in each integrator two nfet_01v8_lvt (XMrst_cp and XMrst_cn, W 10 um in integrator 1 and 4 um in integrator 2) clamp the outputs to vcm. rst_n is low at t = 0, so the operating point already has ctl at its bias and the outputs at vcm, and the first phase edges find every CMFB plate at its working level. The sequencer keeps int_reset high for eight cycles after rst_n rises, and the common-mode loops settle from the hold in that time.

We tried the hold on int_reset's `rst` first (three devices as above). It removed the overstress at every corner (worst 2.27 V), but the output common mode jumped when reset ended, to 119 mV on x1 and 53 mV on x2 at ff_hot at the first counted cycle, against the 50 mV of rows int1_cm and int2_cm. The balanced ctl sits 11 to 32 mV from the bias node, and after the release ctl can only move through the sense capacitors, which are about 0.17 (ota1) and 0.43 (ota2) of its capacitance, so the outputs swing several times that offset and settle by about a third a cycle. A weak hold on ctl without the clamps left ctl undefined at the operating point. With the hold on rst_n and int_reset eight cycles longer, short copies of the modulator deck (46 to 60 cycles from t = 0, the hold from a bench source) read at most 2.27 V and an x1 common mode of 35.7 mV at ff_hot, and five or twelve cycles were also within both rows.

The modulator bench with the hold, the eight-cycle int_reset, merged fingers and `chgtol=1e-15` (`signoff sim signoff/kerchop.toml modulator --corner CORNER --samples 0`, run once a corner outside CI, and the release run of 3181988 read the same figures):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| switch_stress_v, whole run from t = 0 | 1.973 V | 1.823 V | 1.732 V | 2.111 V |
| x1_cm_mv | 18.55 | 6.52 | 25.88 | 35.3 |
| x2_cm_mv | 6.45 | 12.11 | 14.65 | 32.05 |
| x1_start_mv | 0.031 | 1.128 | 2.737 | 0.075 |

The worst device at ff_hot is XM9 of ota1's output switch Xsw_op, whose gate is p2_b: its overshoot at each edge gives 2.11 V from gate to source or drain in reset and in the counted cycles alike, the figure of the gear run of the design before the hold. The boosted nodes reach 3.15 V against the substrate at ff_hot, against 3.96 V before. The trapezoidal alternation that read up to 2.27 V in the counted cycles is gone with the shorter steps of `chgtol=1e-15`.

## Clock generator

`clockgen` is hand-written static CMOS (nfet_01v8, pfet_01v8) with RC delay elements (res_high_po_0p35, l=6, into a MIM capacitor). We use RC delays rather than inverter chains because an RC time constant spreads less across process, supply and temperature than gate delays do. The delay windows (1 ns to 2 ns, 2 ns to 5 ns, 1 ns to 3 ns) are only a factor of two or 2.5 wide.

- Non-overlap. Two NOR gates make `ph1` from clk high and `ph2` from clk low. Each NOR also takes an RC-delayed copy of the other phase's delayed output (`p2d` or `p1d`, taken at the loaded output net). A phase therefore cannot rise until the other phase's DAC-gate phase has fallen. This is the order required by the comparator, and it holds by construction.
- Delayed fall. `p1d` is the OR of `ph1` and an RC-delayed copy of `ph1`, so it rises with `p1` and falls about 1.5 ns after it.
- Drivers. Each output is driven by an inverter sized for its load (W 3/6 for 150 fF, 2/4 for 100 fF, 1.5/3 for 60 fF). True outputs are two stages from the NOR and complements one or three stages, so each complement leads or trails by one inverter delay.
- DAC gates. `dy_b` = NAND(`p2d`, `y`) and `dyn_b` = NAND(`p2d`, not `y`), each followed by an inverter.
- Chopper. A second NOR pair, fed by `chop` and its inverse, with RC-delayed feedback from `cha` and `chb`, gives non-overlapping `cha` and `chb`.
- Reset. `int_reset` is buffered to `rst` and `rst_b`.

| Port | Direction | Function |
|------|-----------|----------|
| clk | input | 5.12 MHz master clock |
| y | input | comparator decision |
| chop | input | chopper state from the sequencer flip-flop |
| int_reset | input | integrator reset request |
| p1, p1_b, p2, p2_b | output | non-overlapping phases and complements |
| p1d, p1d_b, p2d, p2d_b | output | delayed-fall phases and complements |
| dy, dy_b, dyn, dyn_b | output | DAC gates |
| cha, cha_b, chb, chb_b | output | chopper drives, `cha` high while chop = 0 |
| rst, rst_b | output | integrator reset drive |
| vdd, vss | supply | |

Results at tt from `signoff sim signoff/kerchop.toml clockgen --corner tt`, with edges taken at vdd/2 and the bench loads of 150 fF, 100 fF and 60 fF:

| Figure | tt | Required |
|--------|----|----------|
| gap_ns, least p1/p2 non-overlap | 3.18 | 2 to 5 |
| order_ns, least p2d fall to p1 rise (and p1d fall to p2 rise) | 1.66 | > 0 |
| delay_fall_ns, least p1d/p2d fall delay | 1.52 | 1 to 2 |
| delay_fall_max_ns, worst fall delay | 1.53 | 1 to 2 |
| dac_order_ns, least dy/dyn fall to p1 rise | 1.12 | > 0 |
| rise_skew_ns, p1d against p1 and p2d against p2 at the rising edge | 0.04 | |
| chop_gap_ns, least cha/chb non-overlap | 1.70 | 1 to 3 |
| reset_release_ns, int_reset release to rst fall | 0.24 | |
| idd_ua, average supply current with loads | 21.2 (38 uW) | 0.25 mW budget |

The tt values sit near the geometric centres of their windows. The CI run of commit e115035 ran the bench at all four corners:

| Figure | tt | ss_cold | ss_hot | ff_hot | Target |
|---|---|---|---|---|---|
| gap_ns | 3.18 | 5.75 | 4.89 | 2.29 | 2 to 5 |
| order_ns | 1.66 | 2.94 | 2.51 | 1.21 | > 0 (row clock_order) |
| delay_fall_ns | 1.52 | 2.81 | 2.38 | 1.08 | 1 to 2 |
| chop_gap_ns | 1.70 | 3.05 | 2.59 | 1.23 | 1 to 3 |
| idd_ua | 21.2 | 19.4 | 20.0 | 33.2 | |

The order holds at every corner. The RC delays still spread more than planned, so at ss_cold the gap (5.75 ns), the delayed fall (2.81 ns) and the chopper gap (3.05 ns) sit outside their design windows, and at ss_hot the delayed fall (2.38 ns) does too. None of these windows is a row, and the modulator meets its rows at every corner with them. Narrowing the spread is left for the clockgen rework.

The bench uses a 50 ps transient step. With 20 ps, ngspice stopped at the clk falling breakpoint (107.65 ns) with "timestep too small" on the clock source. With 10 ps and 50 ps it ran normally.

## Switch on-resistance sweep

`scripts/ron_sweep.tcl` runs benches/switches.sp in ngspice with the kit library for one corner. It writes `build/ron_sweep/CORNER.txt` and a merged `ron.txt`, and prints a Ron*C verdict for each switch over the levels it sees. The level is swept from 0.2 V to 1.6 V in 50 mV steps, with the switch held 5 mV either side of the level. The sizes are those of spice/integrator1.spice (nfet_01v8_lvt 4/0.15, pfet_01v8 6/0.15). For the transmission gate we estimated 1/0.15 plus 2/0.15, because the OTA sizes were not yet available. The OTA chopper capacitances (0.2 pF) and the CMFB capacitance (0.1 pF) are also estimates.

| Switch, capacitor, levels | ss_cold worst Ron | Ron*C | tt worst Ron | Ron*C |
|---------------------------|-------------------|-------|--------------|-------|
| nfet_lvt 4/0.15, 2 pF, 0.2 V to 0.5 V | 344 ohm | 0.69 ns | 271 ohm | 0.54 ns |
| nfet_lvt 4/0.15, 0.2 pF, 0.2 V to 0.3 V | 233 ohm | 0.05 ns | 219 ohm | 0.04 ns |
| pfet 6/0.15, 2 pF, vcm+0.5 V | 1502 ohm | 3.00 ns | 979 ohm | 1.96 ns |
| pfet 6/0.15, 0.2 pF, vdd-0.25 V | 1244 ohm | 0.25 ns | 750 ohm | 0.15 ns |
| transmission gate, 0.1 pF, vcm +/- 0.1 V | 325 kohm | 32.5 ns, fails | 5.7 kohm | 0.57 ns |
| bootswitch, 2 pF, whole range | 912 ohm | 1.82 ns | 879 ohm | 1.76 ns |
| bootswitch, 0.5 pF, whole range | 912 ohm | 0.46 ns | 879 ohm | 0.44 ns |

At ss_cold the transmission gate has a dead band around vcm (28 kohm at 0.80 V, 325 kohm at 0.90 V). The lvt NMOS alone is already 3.4 kohm at 0.80 V, and the PMOS alone is 420 kohm at 0.90 V. A CMFB switch that sits at vcm must therefore be a `bootswitch`, or the level it switches must be moved below about 0.6 V or above about 1.3 V. The input switches of integrator 1, the x1 sampling switches of integrator 2, the bottom-plate shorts of integrator 2 (Xsx_short, Xsd_short) and the CMFB switches at vcm and at the outputs of both OTAs are `bootswitch` cells.

The x1 and x2 reset shorts are transmission gates (nfet_01v8_lvt with pfet_01v8, W 10 um in integrator 1 and 4 um in integrator 2), driven by `rst` and `rst_b`. A bootstrapped switch held on from power-up never charges its bootstrap capacitor, so it cannot serve as a reset short (doc/notes/reset_short.md). The shorts close only during reset, when the outputs sit near vcm, and there the lvt device alone gives about 1.4 kohm (integrator 1) and 3.4 kohm (integrator 2) at ss_cold, which is ample for a short held for 32 cycles.
