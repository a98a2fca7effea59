# Clock generator and switches

## Bootstrapped switch

`bootswitch` is a single nfet_01v8_lvt (W/L 1/0.15) whose gate is lifted to v(in)+vdd by a 135 fF MIM capacitor. While `on` is low the capacitor bottom plate is held at vss and the top plate is charged to vdd through a PMOS whose gate is the switch gate. When `on` rises, the top plate is connected to the gate and the bottom plate to the input, so the gate-source voltage stays near vdd at any input level. The gate is discharged through a cascode pair, and the cascode source is parked at vdd while the switch is on so the cascode never sees more than v(in) from drain to source.

| Port | Direction | Function |
|------|-----------|----------|
| in, out | analog | switched terminals, `in` also feeds the bottom plate |
| on | input | conducts while high (p1d in the integrators) |
| on_b | input | complement of `on` |
| vdd, vss | supply | |

Figures from `tclsh scripts/ron_sweep.tcl CORNER` (benches/switches.sp, stress run with a full-swing input sampled onto 2 pF at 5.12 MHz):

| Figure | ss_cold (1.62 V) | tt (1.8 V) | ff_hot (1.98 V) |
|--------|------------------|------------|-----------------|
| Ron, worst over 0.2 V to 1.45 V (tt and ff_hot to 1.6 V, where the sweep ends) | 958 ohm | 909 ohm | 947 ohm |
| Gate overdrive at 0.2 V / top of range | 1.55 / 1.50 V | 1.72 / 1.66 V | 1.88 / 1.81 V |
| Turn-off, `on` at 50 % to gate within 0.4 V of the input | 0.20 ns | 0.17 ns | 0.16 ns |
| Worst gate-to-source/drain voltage | 1.74 V | 1.92 V | 2.04 V |
| Worst source/drain-to-body voltage | 1.73 V | 1.93 V | 2.04 V |
| Worst drain-to-source voltage | 1.88 V | 2.11 V | 2.18 V |
| Gate node against the substrate | 2.92 V | 3.26 V | 3.60 V |

Ron*C is 1.9 ns with Cs1 (2 pF) and 0.5 ns with Cs2 (0.5 pF) at ss_cold, against the 9 ns limit.

Open points on stress:

- The gate-oxide and junction peaks exceed vdd by 0.06 V to 0.12 V for a few hundred picoseconds at turn-on. The `pass` node and the bottom plate dip below vss while the bottom plate floats, before XM4 ties it to the input. Widening XM2 from 0.42 um to 2 um and adding XM10 brought the peak down from 1.95 V to 1.74 V at ss_cold.
- The 2.18 V drain-to-source peak is on the cascode XM8 at turn-off, when XM9 pulls its source down before the gate node has fallen. A weaker XM9 or a delayed `on_b` for it should bring this under vdd. This has not been tried yet.
- The gate node reaches v(in)+vdd, which the drain junction of XM8 and the n-wells of XM1 and XM3 (tied to the top plate) see against the substrate. Every bootstrapped switch has this. We have not yet checked the rating of those junctions in the kit documentation.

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
| bootswitch, 2 pF, whole range | 958 ohm | 1.92 ns | 909 ohm | 1.82 ns |
| bootswitch, 0.5 pF, whole range | 958 ohm | 0.48 ns | 909 ohm | 0.45 ns |

At ss_cold the transmission gate has a dead band around vcm (28 kohm at 0.80 V, 325 kohm at 0.90 V). The lvt NMOS alone is already 3.4 kohm at 0.80 V, and the PMOS alone is 420 kohm at 0.90 V. A CMFB switch that sits at vcm must therefore be a `bootswitch`, or the level it switches must be moved below about 0.6 V or above about 1.3 V. The design now has no transmission gate: the CMFB switches at vcm and at the outputs, the x1 and x2 reset shorts and the bottom-plate shorts of integrator 2 are all `bootswitch` cells. The transmission-gate row stays in the sweep to show why.
