# Chopper sequencer: bench, reset test and flow

## Self-checking bench
model/sequencer_tb.sv wraps the real-number model, which takes chop and
int_reset from rtl/chopper_seq.sv, and holds its own description of what the
sequencer must do. It checks that every rate code gives a chopper period of
2, 4, 8 and 16 cycles, that chop changes only at a rising clk edge, that a
new rate code takes effect only at the next chopper boundary (the pins change
at many points of the period, at a boundary and between clk edges among
them), that int_reset is high while rst_n is low and for exactly two cycles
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

The planted fault fault_rate_decode puts 4 where 3 belongs in the fs/8 row of
the rate decode. While the bench was written, a patched copy gave 50,086
failures (25,043 on the RTL and as many on the gates), and seven other slips
tried by hand in scratch copies gave 231 to 58,598 each.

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
`signoff sim signoff/kerchop.toml sequencer` and `... sequencer_flow`, run on
the working tree that became 34676c6, printed failures = 0 over 293,966
checks, unknown_outputs = 0, a worst setup slack of 95.67 ns, a worst hold
slack of 0.119 ns and no violations. The flow took 3 to 4 minutes on a
shared machine.
