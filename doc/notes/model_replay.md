# Model replay against the transistor run

The replay runs the real-number model on the bits and the start state of a
transistor run of the whole modulator and compares the model's x1 and x2
with the circuit's, cycle by cycle. It covers integrator 2, which the rows
that tie the model to the transistors cannot see. Those rows compare
charge-balance estimates, (vref sum(y) + (x1[N] - x1[0]) / a1) / N, which
equal the input for any integrator 2 and any comparator, while the SNDR rows
rest on the model.

## How it runs
The modulator bench's post script writes the circuit's record: the DC
input, the bit of every counted cycle, and x1 and x2 for cycles 0 to N,
read 1 ns before p1 falls, where x1 is read for the charge balance. The
model then runs in model/replay_tb.sv in one of three modes:

| Mode | What the model does |
|---|---|
| record | runs its own loop at the DC input and writes a record in the same format, x2 included |
| free | starts from the record's x1[0] and x2[0] and follows the record's bits in place of its comparator |
| step | as free, and also starts every cycle from the record's x1[n] and x2[n], so line n + 1 is one step of the model from the circuit's state |

The bench calls two tasks of the model in phi1, at the read: replay_bit
drives y and stops the model's own comparator from then on, and load_state
sets both halves of integrator 1 to x1/2 and integrator 2 to x2. Without a
replay bench neither is called, and records::run gives the same records bit
for bit (three records, DC, sine and a table transfer with noise, flicker
and offsets on, compared with cmp before and after the change).

The replay uses the modulator bench's own conditions. Its OTA tables,
gains, swings and settling fractions are the corner's characterisation, but
the capacitor ratios come from a nominal run of the capacitor deck
(characterise::capacitors with seed ""), because the bench has no mismatch,
and offsets, noise and flicker are zero. At all four corners the nominal
ratios read 0.250000, 0.250000, 0.500000 and 0.250000 (a1p, a1n, a2, b2),
against 0.250017, 0.249974, 0.4999 and 0.2498 for the fixed draw.

## Record format
One line per entry, numbers as %.17g, so a record reads back exactly.

| Line | Fields |
|---|---|
| 1 | `vin` and the differential input in volts |
| 2 to N + 1 | cycle n (0 to N - 1), bit (+1 or -1), x1, x2 |
| N + 2 | N, x1, x2 |

A missing file, a short or garbled line, a non-finite number, a bit other
than +1 or -1, or lists of the wrong lengths fail both the writer and the
reader.

## Procedures
model/replay.tcl holds them in the namespace replay.

| Procedure | Returns |
|---|---|
| write_record path vin bits x1 x2 | the path, after checking the lists |
| read_record path | a dict of vin, bits, x1 and x2 |
| compile directory ?model? | the compiled replay bench, on another copy of the model if given |
| run vvp directory parameters mode name ?source? ?vin? ?count? | the model's record in that mode |
| compare circuit model | x1_rms_mv, x1_max_mv, x2_rms_mv and x2_max_mv of model minus circuit over cycles 1 to N |
| check vvp directory parameters source | both forms as step_* and free_* figures |
| exceeded result | the figures above their bounds |
| parameters directory model_parameters | the replay parameters, after the nominal capacitor run |

compare fails on records of unequal length, on other inputs and on
different bits. Cycle 0 is the common start and is left out.

## Free-running or one step
Forced bits open the loop. A constant error in the x1 step integrates in x1,
and in x2 it integrates twice, since integrator 2 adds a2 x1 every cycle. A
free-running replay therefore drifts on small systematic errors, such as
the gain error of integrator 1 found below, which does not reach the SNDR.
Compared one step at a time, the same runs stay within a tenth of a
millivolt on x2. Both forms over the 200 counted cycles of the
modulator bench (+1/4 FS DC), read from the waveforms of a whole check run
of 476b701 (`bash .ci/run` on a clean clone, with JOBS=4), in mV:

| Corner | step x1 rms | step x1 max | step x2 rms | step x2 max | free x1 rms | free x1 max | free x2 rms | free x2 max |
|---|---|---|---|---|---|---|---|---|
| tt | 2.257 | 2.911 | 0.057 | 0.067 | 1.910 | 4.511 | 63.54 | 106.90 |
| ss_cold | 1.991 | 2.568 | 0.046 | 0.059 | 1.488 | 3.552 | 25.56 | 33.06 |
| ss_hot | 2.022 | 2.650 | 0.026 | 0.034 | 1.504 | 4.052 | 42.88 | 65.57 |
| ff_hot | 2.542 | 3.294 | 0.080 | 0.101 | 2.206 | 5.237 | 74.36 | 128.46 |

The free x2 figures are the drift described above, so only the step form
has bounds. The free form is printed beside it.

The step differences of x1 are a gain error. Split by the bit, they are
constant to within 0.011 mV (standard deviation), and each is the same
fraction of the step a1 (vin - y): the model's integrator 1 steps 0.93 %
less than the circuit's at tt, 0.82 % at ss_cold, 0.84 % at ss_hot and
1.05 % at ff_hot. Its integrator 2 agrees within 0.09 mV on average for
either bit. The cause of the x1 gain error has not been traced. The
capacitor deck counts the MIM units alone, so parasitic capacitance of the
extracted array at the Cs1 plates is one candidate.

## Bounds
A bound is the step difference that a model error large enough to cost
about 0.5 dB of peak SNDR would give. The errors tried are a gain error of
integrator 1 (a1p and a1n scaled together) and of integrator 2's x1 weight
(a2 alone). Scaling a2 and b2 together only scales x2, which the one-bit
comparator does not see.

The SNDR comes from single-amplitude records of the sndr bench's settings
(65536 points after 4096 cycles, bin 31, seed 1201, fs/2) at -6 to -2 dBFS,
with the tt parameters printed by the modulator bench and its OTA tables.
Between neighbouring amplitudes the SNDR moves by up to 3.6 dB, so a 0.5 dB
change is resolved only as a trend over the larger errors:

| Error | Mean SNDR, -6 to -2 dBFS | Peak SNDR | At |
|---|---|---|---|
| none | 83.84 dB | 85.32 dB | -3 dBFS |
| a1 + 3 % | 84.16 dB | 85.09 dB | -5 dBFS |
| a1 - 3 % | 84.61 dB | 86.13 dB | -3 dBFS |
| a1 + 6 % | 83.33 dB | 84.72 dB | -4 dBFS |
| a1 - 6 % | 85.02 dB | 86.36 dB | -5 dBFS |
| a2 + 3 % | 83.93 dB | 84.67 dB | -6 dBFS |
| a2 - 3 % | 84.45 dB | 86.93 dB | -4 dBFS |
| a2 + 6 % | 83.11 dB | 84.87 dB | -5 dBFS |
| a2 - 6 % | 85.42 dB | 86.34 dB | -4 dBFS |

A coarse scan before this one, on the tt tables with estimated noise and
offset values in place of the printed ones, at -5 to -3 dBFS, gave the same
picture in the mean of its three amplitudes: 20 % less a2 cost nothing,
3 % more a2 or a1 cost 0.7 and 1.7 dB, 10 % more cost 3.4 and 2.2 dB, and
50 % either way cost 3.8 to 14 dB.

A gain 6 % high in either integrator costs 0.5 to 0.7 dB of the mean and
0.45 to 0.6 dB of the peak, and the loop's overload moves down. Errors of
3 % either way stay within the scatter, and 6 % low reads 1 to 1.6 dB
better, so the loop is sensitive on the high side only. We set the
bounds at the differences of a 3 % error, half the error that costs
0.5 dB, because the scatter leaves the 0.5 dB point anywhere from about 3 to
6 %. The step differences grow linearly with the error (on a model record,
20 % gave twice the figures of 10 %), so a 6 % error reads twice the
figures below.

The step differences that these errors give on the circuit records depend
little on the corner:

| Error | step x1 rms | step x1 max | step x2 rms | step x2 max |
|---|---|---|---|---|
| a1 3 % either way | 7.25 to 7.28 | 9.37 | 0 | 0 |
| a2 3 % either way | 0 | 0 | 3.04 to 3.16 | 6.61 to 7.56 |

| Figure | Bound |
|---|---|
| replay_step_x1_rms_mv | 7.0 mV |
| replay_step_x1_max_mv | 9.0 mV |
| replay_step_x2_rms_mv | 3.0 mV |
| replay_step_x2_max_mv | 6.5 mV |

The rows replay_x1_rms, replay_x1_max, replay_x2_rms and replay_x2_max of
signoff/kerchop.toml hold these bounds, and replay::bounds holds the same
values for the unit tests of the planted slip. The measured x1 figures use
about a third of theirs, and the x2 figures at most 3 %.

## Planted slip
tests/faults/model_int2_slip.patch makes integrator 2 step from the new x1
of the cycle in place of the one held in phi1. tests/replay_cases.tcl
applies it to a copy under build/tests, replays a 64-cycle record that the
unpatched model wrote in its record mode (noise off, near-ideal OTAs), and
requires both step x2 figures above their bounds, the step x2 rms to equal
a2 times the rms step of x1 within 0.1 %, and step x1 to stay at zero. The
unpatched model replays the same record with exactly zero difference in
both forms. On the four circuit records the slip reads 120.8 to 121.2 mV
rms and 156.0 to 156.1 mV largest in step x2.

## How the figures were made
The figures above were made by scratch Tcl that is not kept, from the
modulator waveforms of that run and the model parameters it printed: the
same procedures of model/replay.tcl, characterise::capacitors with seed ""
at each corner, replays with a1 or a2 scaled, and records::sweep at the
listed amplitudes with a1 or a2 scaled. Every run was pinned to one core.
The printed offsets are magnitudes, so the SNDR runs used them unsigned.
The modulator bench now prints the step and free figures itself at every
corner.
