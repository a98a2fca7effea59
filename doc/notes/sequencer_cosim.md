# Sequencer as co-simulated logic (tried, not kept)

The synthesised sequencer's 341 transistors are evaluated at every time
point of the modulator bench, although they switch once a chopper period.
We tried running its gate netlist as logic inside the same ngspice run,
and the modulator bench keeps the transistor sequencer, because the saving
was small.

## What was tried
The gate netlist build/seq/chopper_seq.v, with the kit's functional Verilog
cell models, ran in Icarus through ngspice's d_cosim (ivlng), wrapped with
one input vector and one output vector. clk, rst_n, rate0 and rate1 entered
through adc_bridge at vdd/2, with the Liberty input capacitance of the
replaced pins as capacitors (14.28 fF on clk, 28.38 fF on rst_n, 1.884 fF
on each rate pin). chop and int_reset left through dac_bridge (50 ps edges)
into one sky130_fd_sc_hd__buf_1 each, from the kit's SPICE cells, and
those drove clockgen. A d_cosim delay of 125 ps put the chop and int_reset
edges at clockgen within 30 ps of the transistor sequencer's at tt.

## Measurements
Both decks were the one that signoff wrote for the modulator bench at tt on
the extracted integrator 1, cut to 52 counted cycles (tstop
tclk+(86.75+2*release)*period), each run alone on one core with
`time taskset -c N ngspice -b modulator.sp`.

| Figure | Transistor sequencer | Co-simulated sequencer |
|---|---|---|
| CPU time (user) | 369.3 s | 320.4 s |
| transient iterations | 86348 | 151868 |
| transient timepoints | 16060 (2998 rejected) | 39708 (9996 rejected) |
| circuit equations | 4891 | 2960 |
| chop edge, co-simulated less transistor | | -0.023 to +0.030 ns |

The first decision after reset is made on x2 of +0.023 mV in one run and
-0.069 mV in the other, so bit 0 differs and the loops part for four
cycles. From cycle 4 on the bits agree, and x1 differs by at most
0.022 mV.

## Cause
Any event-driven instance in the deck makes this ngspice take more than
twice the time points, mostly in the few nanoseconds after each clk edge.
An adc_bridge alone on a DC node did the same in a small deck (6694 against
2713 time points). The d_cosim settings (irreversible, queue size), the
bridge edge times and minbreak did not change it. The equations saved are
therefore mostly spent again, and the run is 13 % cheaper, where chop and
int_reset from bench sources had made it about 50 % cheaper.

## Other settings tried on the same deck
- `.options bypass=1`: 391.5 s and 85,956 iterations against 369 to 388 s
  and 86,348, so no saving. The kit's BSIM4 devices are evaluated at every
  iteration either way.
- A 10 ns step limit in place of 5 ns is in the simulation-time note.
