# Chopper sequencer: bench, reset test and flow

## Reset
int_reset is high while rst_n is low and falls on the eighth rising clk edge
after rst_n rises. While rst_n is low the common-mode loops of both OTAs are
held, and once that hold is released the common mode of x1 and x2 needs
several cycles to settle. The integrators therefore stay in reset (output
shorts, summing-node resets) for eight cycles after the release, and the
edge where int_reset falls starts counted cycle 0.

The eight cycles are timed by the chopper's own 3-bit count, which runs
during int_reset instead of being held at 0. int_reset is a single
flip-flop, set asynchronously by rst_n and cleared at the edge where count
is 7. count wraps to 0 at that edge, so the first half period starts from
count 0 and chop 0, with active_rate sampled from rate at that edge. A new
fall of rst_n clears count, so a reset that arrives before int_reset has
fallen still gets its full eight cycles. int_reset stays a register output
because it drives analog switches, where a decoded glitch would matter.

The two-flop shift register that timed the earlier two-cycle reset is gone.
Synthesis by flow/synth.tcl (`make build/seq/chopper_seq.spice`) gives:

| Netlist | Cells | Flip-flops | MOSFETs | Cell area (um2) |
|---|---|---|---|---|
| Two-cycle reset | 28 | 8 | 341 | 332.8 |
| Eight-cycle reset | 26 | 7 | 322 | 310.3 |

Cells and area come from build/seq/chopper_seq.stat. The SPICE netlist holds
cell instances only, so the MOSFETs are counted in the kit's subcircuit of
each instance:

```
KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
grep -o 'sky130_fd_sc_hd__\w*$' build/seq/chopper_seq.spice | while read cell; do
  sed -n "/^\.subckt $cell /,/^\.ends/p" $KIT | grep -c 'sky130_fd_pr__[np]fet'
done | paste -sd+ | bc
```

## Self-checking bench
model/sequencer_tb.sv wraps the real-number model, which takes chop and
int_reset from rtl/chopper_seq.sv, and holds its own description of what the
sequencer must do. It checks that every rate code gives a chopper period of
2, 4, 8 and 16 cycles, that chop changes only at a rising clk edge, that a
new rate code takes effect only at the next chopper boundary (the pins change
at many points of the period, at a boundary and between clk edges among
them), that int_reset is high while rst_n is low and for exactly eight cycles
after (rst_n released at several phases of clk, in phi2 among them, and reset
asserted in mid-run), and that the model converts after each of its eight
resets (bit mean and charge-balance estimate of +0.25 V within 0.02 and
0.01). model/sequencer.tcl runs it on the RTL and again on the gate netlist
that flow/synth.tcl makes from a copy of the RTL, with the kit's cell models
(FUNCTIONAL, UNIT_DELAY=#1), and prints the sum of failures.

The reset test, model/sequencer_reset_tb.sv, samples chop, int_reset and y
sixteen times a cycle from power-up and through a reset in mid-run, and
counts every unknown or floating value, on the RTL and on the gates. With
rst_n low from time 0 the RTL sees no falling edge of rst_n, so its chop and
int_reset stay unknown until the first clk edge; the test counts from that
edge at power-up, and through the whole of every later reset. The gates are
known from 1 ns.

The bench allows CONVERT_CYCLES + RESET_CYCLES + 8 cycles for a conversion
to finish after each release. Its last reset changes rate while rst_n is
low, just after the first edge of the release and just after the edge where
int_reset falls.

The planted fault fault_rate_decode puts 4 where 3 belongs in the fs/8 row of
the rate decode. While the bench was written, a patched copy gave 50,086
failures (25,043 on the RTL and as many on the gates), and seven other slips
tried by hand in scratch copies gave 231 to 58,598 each. With the
eight-cycle reset the patched copy gives the same 50,086. Two reset slips
were also tried in scratch copies: int_reset cleared at count 6 (seven
cycles) gave 6,496 failures, and a count that stops at 7 instead of wrapping
gave 118,416.

## Flow
flow/sequencer_flow.tcl runs the stock OpenROAD-flow-scripts flow for
sky130hd on rtl/chopper_seq.sv (flow/chopper_seq.mk), then opens the routed
design with both corners' Liberty and reads the worst setup and hold slack
and the violations: the router's DRC count, the antenna nets and pins, and
the slew, fanout, capacitance, setup and hold counts of the final report.

- Corners: ss_100C_1v60 and ff_n40C_1v95, the kit's views nearest the
  specification's 1.62 to 1.98 V and -40 to 125 C.
- The SDC derates every cell and net by 5 % (0.95 early, 1.05 late) and adds
  0.2 ns of clock uncertainty at 195.3125 ns. rate and rst_n are budgeted
  as outputs of logic on the same clock, settled within a fifth of a period,
  and chop and int_reset must settle within half a period, because the
  clock generator uses them from phi2 on. The port budgets count from the
  built clock tree (at_mean_arrival of signoff's SDC helper).
- Timing is repaired after the clock tree in the post-CTS hook, with the SDC
  read again, and the tie cell is padded by one site before every
  legalisation (the npc.2 trap of the stock flow).
- The die is 70 um square, so the stock power grid has room for its straps.

## Results
With the two-cycle reset, `signoff sim signoff/kerchop.toml sequencer` and
`... sequencer_flow`, run on the working tree that became 34676c6, printed
failures = 0 over 293,966 checks, unknown_outputs = 0, a worst setup slack
of 95.67 ns, a worst hold slack of 0.119 ns and no violations. The flow took
3 to 4 minutes on a shared machine.

With the eight-cycle reset the same two commands, pinned to two cores
(`taskset -c 0,1`), gave:

| Figure | Value |
|---|---|
| Failures of the self-checking bench (RTL and gates) | 0 of 295,118 checks |
| Unknown outputs (RTL and gates) | 0 of 118,892 samples |
| Worst setup slack | 95.42 ns |
| Worst hold slack | 0.120 ns |
| Violations (router DRC, antenna, final report) | 0 |

The bench took 7.5 CPU-seconds and the flow 90 CPU-seconds (1 min 44 s of
wall time).
