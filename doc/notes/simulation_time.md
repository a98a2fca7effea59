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

The four modulator runs, one a corner, set the wall time. A run with `-j 2`
has not been timed.
