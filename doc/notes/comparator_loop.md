# Comparator decisions inside the loop

## Cause

The wrong decisions read from modulator.dat come from the time step of the modulator bench, not from the comparator. The StrongARM latch regenerates with a time constant of about 45 ps at ss_cold (median 47 ps, from la - lb growing from 20 to 200 mV over 48 strobes of a run with short steps). The modulator bench runs trapezoidal integration at reltol 1e-3 with the default charge tolerance of 1e-14 C. That tolerance is larger than the whole charge swing of a latch node (a few fF over 1.8 V), so the step control does not see the latch regenerate, and the loop takes steps of 130 to 160 ps at tt and 300 to 500 ps at ss_cold across the decision. Once a step is longer than twice the regeneration time constant, trapezoidal integration turns the growing latch mode into one that changes sign on every step. The decision then depends on the number of steps taken while the latch resolves, not on the input. The point-to-point alternation shows on clk, la, lb, y and p2d in the saved waveforms.

The wrong decisions that we reproduced are listed below. They come from `signoff sim CONFIG BENCH --corner CORNER` on a copy of benches/modulator.sp with 80 counted cycles and the comparator's inner nodes saved, run with the modulator bench's own solver settings. x2 and pa_p - pa_n are read at the p1 rise, and y 1 ns before p2d rises. In every case the preamp output (pa_p - pa_n) at the strobe had the sign of x2 and about six times its size, so the preamp, its bias, the input common mode and the kickback had done their part, and the latch reversed it.

| Run | Cycle | x2 at strobe | pa_p - pa_n | y | Step across decision |
| --- | --- | --- | --- | --- | --- |
| tt | 16 | -2.28 mV | -13.8 mV | 1 | 130 to 160 ps |
| tt | 32 | +2.52 mV | +14.9 mV | 0 | 130 to 160 ps |
| ss_cold | 62 | +50.7 mV | +230 mV | 0 | 320 to 480 ps |

The same loop at ss_cold with `.options chgtol=1e-16` took steps of 6 to 20 ps across every decision and gave no disagreement in 30 counted cycles, down to 2.8 mV (cycle 16, pa_p - pa_n = -14.0 mV, y = 0). Forcing timepoints every 50 ps from 1.5 to 9.5 ns after each clk rise also gave none. The integrator 1, OTA and bootstrap switch schematics changed between the first runs and these two, so the cycles do not match one for one.

Replaying the ss_cold cycle 62 (x2p, x2n, p1 and vdd from the loop as PWL sources, biasgen for the bias) gave the right decision with the modulator bench's settings as well. The PWL corners are breakpoints and force short steps, so a small bench does not reproduce the loop's long steps. The other candidates were put into the comparator bench instead (next section), and none of them causes an error.

Note that the loop itself stays consistent. The DAC uses the same y that was decided, and the charge-balance estimate is built from y and x1, so cb_error remains valid with these flips. What is wrong is the reading of the comparator as a block.

## What the bench shows

benches/comparator.sp keeps its first comparator and stimulus unchanged. A second comparator (Xloop) now runs in the same transient under the loop's conditions:

- the strobe is p1 from clockgen, driven from a clk source through 200 ohm as in the modulator bench, with the phase buses loaded as the drivers are sized, and y drives clockgen's DAC gates and a buf_2
- the bias comes from biasgen, with pfet diodes on its other outputs as in the bias bench
- the supply has 1 ohm in series
- x2 comes through 2.5 kohm with 1.5 pF on each side, about the output of integrator 2 closed around Ci2
- the input common mode is about 30 mV below vcm at the strobe and still rising (the recovery after the end of phi2)
- each test cycle follows a 250 mV cycle of either sign, so each test decision either repeats or reverses the last one after a fully switched preamp
- the test inputs are 4, 1, 0.5, 0.25 and 0.1 mV of both signs, 20 decisions in all

The bench now sets `chgtol=1e-16` and lets the step grow to 1 ns. This runs the 7.95 us transient in about two minutes a corner, and at tt the original figures moved by less than 0.3 %. An earlier version with a fixed 50 ps limit took about ten minutes at tt and gave the same decisions.

| Figure | tt | ss_cold | ss_hot | ff_hot |
| --- | --- | --- | --- | --- |
| decisions_wrong | 0 | 0 | 0 | 0 |
| delay_ns | 1.4 | 2.05 | 2.2 | 1.15 |
| idd_ua | 20.26 | 19.55 | 20.28 | 21.87 |
| kick_diff_uv | 488 | 436 | 341 | 501 |
| kick_cm_mv | 1.40 | 0.91 | 0.96 | 2.05 |
| loop_decisions_wrong | 0 | 0 | 0 | 0 |
| loop_delay_ns | 1.25 | 1.8 | 1.95 | 1.0 |
| loop_kick_diff_uv | 216 | 132 | 138 | 310 |
| loop_cm_mv | -31.1 | -30.7 | -30.7 | -30.5 |
| loop_ibias_ua | 5.05 | 3.43 | 5.47 | 7.66 |

Each column was made by `signoff sim CONFIG comparator --corner CORNER`, with CONFIG a scratch configuration that includes signoff/kerchop.toml and nothing else for this bench. loop_kick_diff_uv is the largest difference between x2 and its source value from the strobe to the end of phi1. loop_cm_mv is the mean input common mode against vdd/2, 5 ns after each clk rise.

## Bound for the behavioural model

Without mismatch, the comparator decides right at every corner for every input of 0.1 mV and above, in either direction after either previous decision. The model can therefore take the comparator as ideal with an offset and a hysteresis each below 0.1 mV. Mismatch was not simulated. The input-referred offset from mismatch still has to be measured with samples at tt before a figure for it goes into the model.

## Modulator bench

To read the comparator truthfully in the loop, the modulator bench needs short steps across each decision. The two changes we tried, at ss_cold over 30 counted cycles:

| Change | Transient iterations per clock period | Relative cost |
| --- | --- | --- |
| none (80 counted cycles, earlier circuit) | 886 | 1.0 |
| `chgtol=1e-16` in .options | 1896 | 2.1 |
| PWL source with a corner every 50 ps, 1.5 to 9.5 ns after each clk rise | 2723 | 3.1 |

Without either change, a review of modulator.dat must not treat a disagreement between y and the sign of x2 as a comparator error.
