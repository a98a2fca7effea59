# Simulation time of the modulator bench

The whole modulator holds 784 MOSFETs, 341 of them in the synthesised
sequencer's standard cells, and 97 MIM capacitors. One run covers 16 reset
cycles and 200 counted cycles, 42.7 us of simulated time.

## Solver settings
We timed ten cycles of the same deck at tt with four settings:

| Settings | CPU time | Timepoints |
|---|---|---|
| gear, reltol 1e-4, step 0.5 ns at most | 218 s | 10745 |
| gear, default reltol, no step limit | 99 s | 4500 |
| trap, reltol 1e-3, step 5 ns at most | 71 s | 1974 |
| trap, reltol 1e-3, step 5 ns at most, KLU | 47 s | 1991 |

With KLU the x1 samples stayed within 0.3 mV of the gear run at reltol 1e-4
over the same bit sequence, so the bench uses trapezoidal integration,
reltol 1e-3, a 5 ns step limit and KLU. The offset bench uses the same
settings. With mismatch off it then read 7.9 uV at tt, against 12.8 uV with
gear at reltol 1e-4.

## Run at ss_cold
`signoff sim signoff/kerchop.toml modulator --corner ss_cold`, with ngspice's
`rusage all` at the end of the run:

| Figure | Value |
|---|---|
| total elapsed time | 721 s |
| CPU time (user, from the shell's time) | 692 s |
| transient iterations | 224906 |
| transient timepoints | 39748 (31838 accepted, 7910 rejected) |
| circuit equations | 4472 |

The same bench took 16 minutes of wall time at tt with eight other runs on
the machine. The bench's `minutes` is set to 25, about twice the ss_cold
time.

## Whole CI run
`bash .ci/run` on a clean clone, with an empty HOME, on 8 cores:

| Commit | Wall time | In `make test` | CPU time (user) |
|---|---|---|---|
| e115035 | 9 min 5 s | 544 s | 49 min 48 s |
| 6e7154e | 8 min 7 s | 487 s | 49 min 13 s |
| 8b50c36 | 9 min 52 s | 591 s | 58 min 38 s |
| 18219bd | 7 min 54 s | 474 s | 48 min 44 s |

The four modulator runs, one a corner, set the wall time.

## Second pass: counts, solver and extraction
The same CI run took 22 min 55 s and 141 CPU-minutes on a slower machine,
with the modulator at 1211 to 1366 s a corner for the same 219,000
iterations. Seconds depend on the machine and on what else runs on it, so
the modulator bench now prints tran_iterations and tran_timepoints from
ngspice's rusage report, and runs are compared by those counts.

We tried looser step control on a 40-cycle copy of the bench at tt (the
schematic integrator 1), against gear at reltol 1e-4 with a 0.5 ns step
limit (132,079 iterations, 40,030 timepoints):

| Settings | Iterations | Timepoints | x1 against gear |
| --- | --- | --- | --- |
| trap, reltol 1e-3, KLU (the bench) | 38,999 | 7,107 | within 0.04 mV over the 16 cycles before the first differing bit |
| the same, abstol 1e-9 | 39,078 | 7,082 | within 0.14 mV over 16 cycles |
| the same, abstol 1e-10, vntol 1e-5 | 39,222 | 7,113 | first bit differs |
| the same, trtol 10 | 30,648 | 5,678 | first bit differs, y and x1 no longer fit the difference equation |
| the same, trtol 15 | 25,175 | 4,587 | x1 0.5 V off within 3 cycles |

The first bit after reset is decided on x2 = 0, so any numerical difference
can flip it, and the comparison stops at the first differing bit. The
bench's settings stay within 0.3 mV of gear, as before. The tolerances
change nothing, and a looser trtol saves 20 to 35 % of the iterations but
lets the latch of the comparator resolve wrongly (see the comparator note),
so we kept the settings.

With integrator 1 extracted, a 40-cycle run took 41,591 iterations against
about 39,000 on the schematic, but each iteration costs about 1.6 times as
much. The drawn OTA has 202 transistors where the schematic has about 114,
because every finger of an interdigitated device is its own transistor, and
device evaluation is two thirds of the analysis time. Dropping every
extracted capacitor under 1 fF (737 of 1062) saved only 5 %.

Full modulator runs on the extracted integrator 1, with other simulations on
the machine:

| Corner | Iterations | Timepoints | Wall time |
| --- | --- | --- | --- |
| tt | 230,980 | 40,978 | 28 min 44 s |
| ss_cold | 220,570 | 39,866 | 27 min 48 s |

The power-up reset grew from 16 to 32 cycles in 941fc6d. In its CI run the
four modulator runs took 218,861 (ff_hot) to 237,035 (tt) iterations; their
45 to 49 minutes each are not comparable with the earlier runs, because the
machine was shared (see the table below).

In the CI run of 7c8cee8, alone on the machine with 8 jobs, the four
modulator runs took 203,796 (ff_hot) to 220,675 (tt) iterations and 23 min
41 s to 25 min 20 s each, and an offset sample at ss_cold 221 to 327 s.

The bench's `minutes` was 90, three times the slowest finished run, and is
now 100, twice the 49 minutes of the shared run of 941fc6d.
Four runs on the schematic, started while about twelve other simulations
shared the eight cores, had not finished after the old 25 minutes.


## Whole CI with the drawn integrator 1
| Run | Jobs | Wall time | Notes |
| --- | --- | --- | --- |
| `bash .ci/run` on a clean clone of 0a811c0 | 8 | 45 min 21 s (2721 s) | a run with 2 jobs and a single modulator run shared the machine for most of it |
| the same for 7c8cee8 | 8 | 31 min 29 s (1889 s) | alone on the machine; SIGNOFF FAIL on int1_cm at ff_hot, now pending |
| the same for c7a434b | 8 | 37 min 19 s (2239 s) | alone on the machine; SIGNOFF OPEN, int1_cm pending |
| `JOBS=2 bash .ci/run` on a clean clone of b32abda | 2 | stopped after 72 min | see below |
| `bash .ci/run` on a clean clone of 941fc6d | 8 | 55 min 17 s (3317 s) | the 1100-cycle sine run, block characterisation runs and two Icarus and OpenROAD helpers shared the machine throughout (load average up to 16); SIGNOFF OPEN |
| `bash .ci/run` on clean clones of 34676c6 and d5e5069 | 8 | stopped by hand | a concurrent run had shown that they would fail (the model's SNDR at ss_hot, then the fault that this leaves unjudgeable); both shared the machine with a release run and the chopper-rate sweeps |
| `bash .ci/run` on a clean clone of 14317e1 | 8 | 58 min 1 s (3481 s) | the long sine run shared the first half; the sndr benches, the model's block runs beside the four modulator runs and the sndr fault at four corners are new; SIGNOFF OPEN (model_sndr at ss_hot and its fault), 225 passed, 0 failed |
| `bash .ci/run` on a clean clone of b72b892 | 8 | 84 min 33 s (5073 s) | two modulator runs of the comparator-step experiment and the OTA bench traces shared the machine (load averages 10 to 18); the comparator bench ran out of its 6 minutes at every corner; SIGNOFF FAIL on those rows and on the pending row of the model's fault, which was now caught |
| `bash .ci/run` on a clean clone of 06bf641 | 8 | 70 min 18 s (4218 s) | one modulator run of the same experiment and a `make -j2 sndr-rates` run, stopped after 6 minutes, shared its first minutes, and it ran alone after that; SIGNOFF PASS for both configurations, 236 passed, 0 failed |

The run with 2 jobs had finished integrator 1's checks, the four modulator
runs (two at a time, about 26 and 37 minutes a pair, with the 8-job run
beside it for the second pair), and the ota1, ota2 and bias benches when we
stopped it to free the machine. Still to run were the 20 offset samples at
ss_cold (about 6 minutes each on the extracted integrator 1), the comparator
at four corners and six mismatch samples, the clock generator with eight
samples, the ten OTA mismatch samples and the OTA1 fault at four corners,
about 90 more minutes two at a time. The whole run would then take well over
the 120 minutes that CI allows, so on a machine with two cores the present
check does not fit. The costs are the extracted integrator 1 (1.6 times the
schematic's cost an iteration) in the modulator and in the 20 offset
samples. Merging the fingers of each drawn device in the simulated netlist,
or a shorter offset run, are the candidates; neither is done.

## Comparator bench

The comparator bench takes about two minutes a corner alone on the
machine, and its `minutes` was 6. It ran out of that time twice with the
machine loaded: in the release run of 34676c6 (load averages near 25) and in
the CI run of b72b892, where two modulator runs of another experiment shared
the eight cores with CI's own jobs (load average near 15). Every comparator
row then reads as not measured. The bench's `minutes` is now 15, so that a
loaded CI machine does not turn a slow run into a failed check.

## CPU time of the whole check
CPU time is counted in user seconds from the shell's `times` around each
tool run: a wrapper ahead of ngspice, vvp, magic, netgen, klayout,
openroad, yosys and iverilog on the PATH logged each run's folder and its
children's user time, outside the project. Wall seconds, and ngspice's
own elapsed and analysis times, are not used, because runs shared the
machine. The run was `bash .ci/run` on a clean clone of 476b701, with
JOBS=4, pinned to four cores (`taskset -c 4-7`), while single decks ran on
the other cores. It took 5269 s in `make test`, SIGNOFF PASS on both
configurations, 236 passed, 0 failed, and the shell counted 285.8
CPU-minutes (user and system) for the whole of .ci/run.

| Bench runs | Runs | CPU |
| --- | --- | --- |
| modulator, transistor deck, one a corner | 4 | 4704 s |
| sndr and its fault, model records in Icarus | 160 | 3693 s |
| offset, mismatch samples at ss_cold | 20 | 3147 s |
| modulator, block runs of the model's characterisation | 24 | 1369 s |
| fault_model_sndr, block runs | 26 | 936 s |
| sndr, block runs | 24 | 695 s |
| comparator, mismatch samples | 6 | 464 s |
| comparator | 4 | 315 s |
| fault_ota1 (ota1 at four corners) | 4 | 168 s |
| ota1, mismatch samples | 5 | 163 s |
| clockgen, mismatch samples | 8 | 146 s |
| ota1 | 4 | 144 s |
| ota2, mismatch samples | 5 | 124 s |
| ota2 | 4 | 114 s |
| clockgen | 4 | 85 s |
| noise, both configurations | 7 | 82 s |
| integrator 1 and its fault: DRC, extraction and LVS in klayout, magic and netgen | 48 | 67 s |
| bias and its samples, sequencer benches and fault, modulator records, synthesis, flow (top level) | 57 | 30 s |
| all logged runs | | 16446 s (274.1 min) |

The four modulator runs read 1140 to 1204 s each and the offset samples
132 to 213 s. Each characterisation spent 248 to 258 s (modulator) and 99
to 123 s (sndr) in the offset deck, whose 64 cycles were its longest run,
the rest in the OTA transfers (23 to 64 s), the noise deck (3 to 65 s),
the comparator trip points (17 to 22 s) and the capacitor ratios. A model
record of 69,632 cycles took 25 to 28 s in Icarus, and every sndr run and
the sndr fault's reruns needed 20 of them. What the logged runs leave out
(11.7 CPU-minutes) is Tcl itself: the spectra, the post scripts, the unit
tests and the OpenROAD flow, whose openroad calls the wrapper did not see.

### Changes tried
Each change was measured on a copy of the modulator deck that signoff wrote
at tt on the extracted integrator 1, cut to 52 counted cycles and run alone
on one core. The present deck took 369 to 388 s, 86,348 iterations and
16,060 timepoints.

| Change | CPU | Iterations | Timepoints | x1 | Kept |
| --- | --- | --- | --- | --- | --- |
| sequencer as co-simulated gate logic (doc/notes/sequencer_cosim.md) | 320 s | 151,868 | 39,708 | within 0.022 mV from cycle 4, bit 0 a tie | no, 13 % |
| `.options bypass=1` | 392 s | 85,956 | 16,114 | | no, no saving |
| step limit 10 ns in place of 5 ns | 429 s | 82,732 | 14,986 | not compared | no, 4 % fewer iterations |
| `chgtol=1e-15` or gear, for the latch (comparator note) | 582 to 621 s | 115,803 to 117,942 | 25,400 to 28,139 | | no, 1.6 times |

The changes kept take CPU from the other benches:

- The model's records run in Verilator: 0.2 s a record against 20 s in
  Icarus (tt tables), with the same record bit for bit (model note). The
  compile costs about 12 s once a bench.
- The model's table search starts from its last segment (28 % off a record
  in Icarus, records unchanged).
- The offset samples stop after the 32 chopped cycles: a quarter off each.
  Cutting their reset from 16 to 8 cycles was tried on four samples at
  ss_cold and moved the worst offset from 121 to 202 uV, because the
  common-mode loops had not settled, so the reset stays.
- The characterisation runs the offset deck over 16 chopped cycles and
  takes OTA1's own offset from an operating point (offset note), which
  halves its longest run.

### The whole check on two cores
`JOBS=2 taskset -c 0,1 bash .ci/run` on a clean clone of 211e0fd, with an
empty HOME and a copy of the shared folder beside it, the same wrapper on
the PATH, and nothing else on cores 0 and 1, took 4975 s (82 min 55 s) in
`make test`, within the 100 minutes that a machine with two cores allows.
integrator1.toml ended SIGNOFF PASS and kerchop.toml SIGNOFF OPEN (40 of
42 spec items, the two open ones on the pending list; faults 3 of 3), and
the unit tests gave 336 passed, 0 failed. The shell counted 159.9
CPU-minutes for the whole of .ci/run.

| Bench runs | Runs | CPU |
| --- | --- | --- |
| modulator, transistor deck, one a corner | 4 | 3408 s |
| offset, mismatch samples at ss_cold | 20 | 1826 s |
| modulator, block runs of the model's characterisation | 32 | 644 s |
| fault_model_sndr, block runs | 30 | 571 s |
| comparator, mismatch samples | 6 | 459 s |
| sndr, block runs | 28 | 433 s |
| comparator | 4 | 251 s |
| ota1 and its samples, fault_ota1 | 13 | 439 s |
| ota2 and its samples | 9 | 218 s |
| clockgen and its samples | 12 | 204 s |
| noise, both configurations | 7 | 83 s |
| integrator 1, bias, sequencer and the rest | | 79 s |
| all logged runs | | 8615 s (143.6 min) |

The model's records and their Verilator builds are not in the logged runs
(the wrapper did not cover them); the shell's total includes them.

Measured the same way, the whole check fell from 285.8 to 159.9
CPU-minutes, 56 % of the run of 476b701, so the half that we aimed at was
not reached. Part of the fall is not ours: the modulator decks are
unchanged and took the same iterations (236,227 at tt), yet read 852 s
each here against 1140 to 1204 s on the four loaded cores of the first run,
so the first run's CPU seconds ran about a third high. The changes saved
the model's records (61.5 CPU-minutes in Icarus, a few minutes now), a
quarter of every offset sample and about half of each characterisation.
The four modulator runs, 57 CPU-minutes, are now more than a third of the
check, and the sequencer's transistors cost about half of each (a
52-cycle copy took 308.7 s of CPU with them and 149.3 s with chop and
int_reset from bench sources, design review D4).

The same check on eight cores, `bash .ci/run` on a clean clone of 0d76253
(211e0fd with the docs and the pending list of its run), took 1834 s
(30 min 34 s) in `make test` with the same verdicts, 336 passed, 0 failed,
and 195.6 CPU-minutes. With eight jobs on eight cores each run's CPU
seconds read about a fifth higher than on two, for the same work.

## Merged fingers, and the latch resolved
Magic writes every finger of a drawn device as its own MOSFET, so the
extracted integrator 1 held 210 MOSFETs against 123 distinct devices.
Fingers that share all four nets, model, W and L are one device in parallel.
scripts/merge_fingers.tcl writes each group once with `m` and `mult` set to
the finger count (`mult` scales the kit's mismatch spread to the group's
whole area) and the junction areas and perimeters averaged, so that their
sums stay exact. `make build` runs it on signoff's own extraction
(`signoff extract -D merged= signoff/integrator1.toml integrator1`), and
both configurations name the result as the cell's `extracted` netlist.
signoff's pex check then reads it as an extraction of the layout: a copy
with the count of one device dropped failed there ("is not an extraction of
this cell"), and the merged netlist passed DRC, LVS, pex and the noise row of
signoff/integrator1.toml.

Both changes were timed on copies of the modulator deck that signoff wrote,
each run alone on one core with the shell's `time`:

| Deck | Change | CPU | Iterations | Timepoints | Equations |
| --- | --- | --- | --- | --- | --- |
| tt, 20 counted cycles, from the two-core run of 211e0fd | none | 174.3 s | 52,953 | 10,082 | 4891 |
| the same | merged fingers | 138.0 s | 53,191 | | 4456 |
| the same | merged fingers, `chgtol=1e-15` | 232.3 s | 71,458 | 17,347 | 4456 |
| ss_cold, 24 counted cycles, from the run of 476b701 | none (fourth attempt) | 220 s | 58,186 | | |
| the same | merged fingers, `chgtol=1e-15` | 282.5 s | 85,797 | 19,645 | 4456 |

Merging took 21 % of the CPU time off the modulator deck for the same
iterations, because each merged group is evaluated once. x1 at every read
of the 20-cycle run stayed within 0.005 mV of the unmerged deck, with the
same bits. The merged deck with `chgtol=1e-15` decided every counted cycle
of the ss_cold copy with x2 (cycle 16, which went against x2 = -2.62 mV
before, now follows it), at 1.28 to 1.33 times the CPU time of the deck
before either change. The modulator bench now runs with both.

### The release run on two cores
`CI_TARGET=release JOBS=2 taskset -c 0,1 bash .ci/run` on a clean clone of
3181988, with an empty HOME, a copy of the shared folder beside it, the same
wrapper on the PATH and nothing else on cores 0 and 1, took 4784 s (79 min
44 s) in `make release`. Both configurations ended SIGNOFF PASS under the
release bars (42 of 42 spec items, faults 3 of 3 and 1 of 1), and the unit
tests gave 358 passed, 0 failed. The shell counted 154.4 CPU-minutes for the
whole of .ci/run.

| Bench runs | Runs | CPU | Two-core run of 211e0fd |
| --- | --- | --- | --- |
| modulator, transistor deck, one a corner | 4 | 3955 s | 3408 s |
| offset, mismatch samples at ss_cold | 20 | 1473 s | 1826 s |
| fault_model_sndr, block runs | 31 | 458 s | 571 s |
| modulator, block runs of the model's characterisation | 32 | 450 s | 644 s |
| sndr, block runs | 28 | 425 s | 433 s |
| comparator, mismatch samples | 6 | 393 s | 459 s |
| comparator | 4 | 261 s | 251 s |
| ota1 and its samples, fault_ota1 | 13 | 397 s | 439 s |
| ota2 and its samples | 9 | 196 s | 218 s |
| clockgen and its samples | 12 | 194 s | 204 s |
| noise, both configurations | 7 | 50 s | 83 s |
| integrator 1, bias, sequencer and the rest | | 73 s | 79 s |
| all logged runs | | 8325 s (138.8 min) | 8615 s (143.6 min) |

The modulator decks read 940 s (tt), 1177 s (ss_cold), 939 s (ss_hot) and
898 s (ff_hot), for 287,750 to 370,695 iterations against 219,182 to
236,256 before. They now carry `chgtol=1e-15` and eight reset cycles in
place of two, and the merged fingers pay for most of it. The merged fingers
also took a fifth off the offset samples and the characterisation's offset
decks. The whole check is 54 % of the 285.8 CPU-minutes of the run of
476b701, so the half is still not reached; the four modulator decks are
now 47 % of the logged CPU time.

### The default check on slower cores
`JOBS=2 taskset -c 0,1 bash .ci/run` on a clean clone of 4771b9c (3181988
with documents changed), with an empty HOME, a copy of the shared folder
beside it and nothing else on cores 0 and 1, ran the default `make test`
on a later machine (AMD EPYC, 2.0 GHz in /proc/cpuinfo). Both
configurations ended SIGNOFF PASS and the unit tests gave 358 passed, 0
failed, but `make test` took 9253 s (154 min 13 s), over the 100 minutes
that two cores allow, and the shell counted 299.6 CPU-minutes for the whole
of .ci/run. The CPU-time wrapper was not on the PATH, so there is no
per-bench table.

| Modulator deck | Iterations | Timepoints | Elapsed, from ngspice | Release run's CPU |
| --- | --- | --- | --- | --- |
| tt | 330,177 | 79,536 | 1865 s | 940 s |
| ss_cold | 370,695 | 84,288 | 2381 s | 1177 s |
| ss_hot | 313,609 | 75,907 | 2271 s | 939 s |
| ff_hot | 287,750 | 70,355 | 1953 s | 898 s |

The decks span the same 287,750 to 370,695 iterations as in the release
run (the section above gives only that range, not each corner), and the
check's CPU time rose 1.94 times, so the work looks the same and each core
about half as fast. Neither run meets the architecture's simulation budget
of 130 CPU-minutes for the whole check and 10 for each modulator deck; the
release run came nearest, at 154.4 and 15.0 to 19.6. The pending list holds
it.
