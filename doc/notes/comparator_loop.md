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

Without mismatch, the comparator decides right at every corner for every input of 0.1 mV and above, in either direction after either previous decision. The model can therefore take the comparator as ideal with an offset and a hysteresis each below 0.1 mV. With mismatch, the offset grows to several millivolts while the hysteresis stays below 0.13 mV (next section).

## Offset and hysteresis with mismatch

A third comparator (Xofs) in benches/comparator.sp finds its own trip points by successive approximation. It has the loop's source impedance, input common mode and supply, shares the p1 bus, and takes a copy of the current that biasgen delivers to Xloop. Its cycles run in groups of four (-250 mV, up trial, +250 mV, down trial), so each trial follows the opposite decision after a fully switched preamp, as in the loop. The trial level starts at 0 and moves by 16 mV, halving over ten groups, which covers +/-32 mV and leaves each trip point within 0.031 mV. The bench prints offset_mv, the magnitude of the mean of the two trip points, and hysteresis_mv, the magnitude of their difference, together with the signed trip_up_mv and trip_down_mv. A reading near 32 mV means that the search ran out of range. Planted offsets of +7.3 mV and -20 mV were read back as +7.281 mV and -20.0 mV at tt (scratch copies of the bench).

Without mismatch, tt, ss_cold and ff_hot each read offset_mv = 0 and hysteresis_mv = 0.062, which is one step of the search, so the true hysteresis is below 0.13 mV. The tt and ss_cold readings were made by `signoff sim signoff/kerchop.toml comparator --corner tt --out build/helper_f/nom_tt` and the same with ss_cold, and the nominal run that heads each mismatch run below gives the same. ss_hot was not run.

The mismatch runs were made by `signoff sim signoff/kerchop.toml comparator --corner CORNER --samples 8 -j 2 --out build/helper_f/mc_CORNER` for tt, ss_cold and ff_hot. The table gives the mean of the two trip points of Xofs, whose magnitude is offset_mv.

| Sample | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| 1 | +5.156 mV | +6.219 mV | +4.656 mV |
| 2 | +0.844 mV | +0.844 mV | +0.844 mV |
| 3 | +0.750 mV | +0.906 mV | +0.719 mV |
| 4 | -8.844 mV | -10.281 mV | -7.781 mV |
| 5 | -3.406 mV | -4.094 mV | -2.719 mV |
| 6 | -2.344 mV | -2.781 mV | -2.031 mV |
| 7 | -4.000 mV | -4.469 mV | -3.719 mV |
| 8 | -1.031 mV | -1.531 mV | -0.656 mV |
| worst offset_mv | 8.844 | 10.281 | 7.781 |
| standard deviation | 4.13 mV | 4.84 mV | 3.68 mV |
| worst hysteresis_mv | 0.062 | 0 | 0 |

The samples keep their seeds across corners, so each sample keeps its sign and ranks the same at every corner. The offset is largest at ss_cold. The hysteresis reads 0 or one search step in every sample.

The other figures spread as follows over the eight samples.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| decisions_wrong | 3 to 6 | 3 to 6 | 0 to 6 |
| delay_ns | 89.9 | 89.9 | 1.15 to 89.9 |
| idd_ua | 19.34 to 21.35 | 18.59 to 20.92 | 21.14 to 22.86 |
| kick_diff_uv | 494 to 516 | 440 to 460 | 510 to 539 |
| kick_cm_mv | 1.38 to 1.41 | 0.89 to 0.93 | 2.03 to 2.07 |
| loop_decisions_wrong | 2 to 8 | 4 to 10 | 0 to 8 |
| loop_delay_ns | 86.05 to 86.3 | 83.1 to 83.75 | 1.05 to 87.2 |
| loop_kick_diff_uv | 204 to 226 | 120 to 140 | 291 to 324 |
| loop_cm_mv | -31.05 to -30.70 | -30.83 to -30.55 | -30.57 to -30.33 |
| loop_ibias_ua | 4.51 to 5.41 | 2.97 to 3.76 | 7.01 to 8.06 |

Xcmp, Xloop and Xofs each draw their own mismatch. The decision tests of Xcmp (1 mV and below) and Xloop (4 mV and below) are smaller than a typical offset, so under mismatch about half of the small-input decisions go the other way. This is expected and is not a fault. The delay figures then read the end of their 90 ns window, because a decision against the expected sign never reaches the expected rail. The comparator_decisions and comparator_delay rows must therefore stay without samples.

### What the loop tolerates

A comparator offset at the quantizer input enters the loop at the same point as the quantisation error, so it is shaped in the same way and appears at the modulator input divided by the gain of both integrators. Its only visible effect is a shift of the mean level of x2 by the offset, which moves x2p and x2n by half of it each while the common mode is held. The worst sample (10.3 mV at ss_cold) moves each output of integrator 2 by 5.1 mV. In an earlier CI run x2 came within 0.58 V of a rail at ss_cold, which leaves 0.38 V above the 0.2 V headroom row (int2_headroom), so the offset takes 1.4 % of that margin, or 2.7 % if the whole offset is counted against one output.

We propose a mismatch row on comparator.offset_mv with a max of 20 mV, 8 samples, at ss_cold. That corner gives the largest offset of the three, and 20 mV is about twice its worst sample and four standard deviations from zero. An offset of 20 mV would still take only 10 mV a side (2.6 %) of the headroom margin, and the bound stays clear of the 32 mV edge of the search, so a failing reading is a measured one. The bench takes about 2.5 minutes a sample at ss_cold (148 s, against 131 s without Xofs, the two run side by side). The extra load of Xofs on p1 and vddl moved loop_delay_ns at ss_cold from 1.8 to 1.75 ns, one step of the 50 ps grid, and the other figures by less than 0.1 %.

## Modulator bench

To read the comparator truthfully in the loop, the modulator bench needs short steps across each decision. The two changes we tried, at ss_cold over 30 counted cycles:

| Change | Transient iterations per clock period | Relative cost |
| --- | --- | --- |
| none (80 counted cycles, earlier circuit) | 886 | 1.0 |
| `chgtol=1e-16` in .options | 1896 | 2.1 |
| PWL source with a corner every 50 ps, 1.5 to 9.5 ns after each clk rise | 2723 | 3.1 |

Without either change, a review of modulator.dat must not treat a disagreement between y and the sign of x2 as a comparator error.

## Third attempt

We looked for a setting cheaper than the two above. Each change was made on benches/modulator.sp alone, in a scratch copy of the project, and run over the bench's full 200 counted cycles with

    signoff sim signoff/kerchop.toml modulator --corner CORNER --samples 0 --out RUN

The copies also saved la, lb, pa_p, pa_n and the comparator's internal clk. Saving more signals does not change the time step. The iterations per clock period are the printed tran_iterations over the 234.8 clock periods of the transient. A disagreement is a counted cycle in which y, read 1 ns before p2d rises, differs from the sign of x2 at the p1 rise, with x2 of 0.1 mV or more (the comparator's bound above). The step column is the median over the 200 decisions of the longest step taken while la - lb grows from 20 mV to 0.9 V.

| Corner | Change in .options | Iterations per clock period | Relative cost | Disagreements | Step in regeneration | cb_error_pct |
| --- | --- | --- | --- | --- | --- | --- |
| tt | none | 1006 | 1.0 | 0 | 93 ps | 0.0025 |
| tt | `method=gear` | 1380 | 1.37 | 0 | 55 ps | 0.0028 |
| tt | `chgtol=1e-15` | 1378 | 1.37 | 0 | 45 ps | 0.0027 |
| ss_cold | none | 1006 | 1.0 | 1 | 131 ps | 0.0089 |
| ss_cold | `chgtol=1e-15` | 1540 | 1.53 | 0 | 57 ps | 0.0091 |

At tt the unchanged bench already follows x2 in every cycle, and only four counted cycles have x2 below 5 mV, so the tt runs differ only in their steps. The unchanged bench took a step longer than 90 ps (twice the regeneration time constant) in 120 of the 200 decisions, and gear and `chgtol=1e-15` did so in one each. The two cost the same, and `chgtol=1e-15` gave the shorter steps, so only it was run at ss_cold.

At ss_cold the unchanged bench decided cycle 16 against x2 (x2 = -2.62 mV, pa_p - pa_n = -13.2 mV, y = 1, a 140 ps step). With `chgtol=1e-15` every decision followed x2, including +1.82 mV (cycle 61) and -0.076 mV (cycle 189). Two decisions still took a step longer than 90 ps, and the longest was 125 ps. Cycle 0 reads an x2 below 0.02 mV in both runs, and the two runs part from that cycle on, so their cycles do not match one for one.

The other printed figures moved little. At tt, vest_v moved by 3 uV or less, and int1_margin_v, int2_margin_v, power_mw, dac_hold_ns, x1_cm_mv, x2_cm_mv and x1_chop_kick_mv by 1.3 % or less, with either change. model_agree_pct read 0.0150, 0.0153 and 0.0152 % (none, gear, `chgtol=1e-15`). The small readings depend on the step. x1_chop_overshoot_mv read 0.518, 1.303 and 0.332 mV, x1_start_mv read 0.017, 0.036 and 0.034 mV, and casn_vds_min_v moved by up to 9 %. At ss_cold, `chgtol=1e-15` moved int1_margin_v, int2_margin_v, power_mw, dac_hold_ns and x2_cm_mv by 1.2 % or less, and model_agree_pct from 0.0047 to 0.0045 %. There casn_vds_min_v fell from 0.1105 to 0.0924 V and casp_vsd_min_v from 0.146 to 0.1239 V, x1_start_mv rose from 1.121 to 1.878 mV, and sum_cm_drift_mv fell from 0.152 to 0.066 mV. No row of the specification reads these four.

Gear together with `chgtol=1e-15`, trtol and maxord were not run. Gear alone already costs as much as `chgtol=1e-15` at tt with longer steps, and it moved x1_chop_overshoot_mv the most of all the changes.

We recommend `chgtol=1e-15` in the .options line of the modulator bench (`.options method=trap reltol=1e-3 chgtol=1e-15 klu`) wherever modulator.dat must be read for comparator decisions. It costs 1.37 times the iterations at tt and 1.53 times at ss_cold, against 2.1 for `chgtol=1e-16`. It does not bound every step, and few counted cycles come close to the threshold, so a disagreement in a run with this setting must still be checked against the step across that decision before it is called a comparator error.

The bench in the project still runs without it. The change moves the
modulator bench, the longest of the check, by 1.4 to 1.5 times, and it has
not had a whole CI run.

## Fourth attempt, and the row

The modulator bench now prints decisions_against_x2, the number of counted
cycles in which y goes against the sign of x2 read 0.1 ns before the p1
rise that strobes the decision, for x2 of 0.5 mV or more, and the row
loop_decisions holds it to 0 at every corner. On the deck of the whole run
of 476b701 it reads 0 at tt, ss_hot and ff_hot and 1 at ss_cold (cycle 16,
x2 = -2.62 mV, y = +1), as found before.

We measured the candidates again by CPU time, each on a copy of the deck
that signoff wrote for the modulator bench (extracted integrator 1), run
alone on one core with `time taskset -c N ngspice -b modulator.sp`: 52
counted cycles at tt and 24 at ss_cold, which includes cycle 16.

| Change in .options | tt CPU | tt iterations | tt timepoints | ss_cold CPU | ss_cold iterations | ss_cold against x2 |
| --- | --- | --- | --- | --- | --- | --- |
| none | 369 to 388 s | 86,348 | 16,060 | 220 s | 58,186 | 1 |
| `chgtol=1e-15` | 621 s | 115,803 | 28,139 | 434 s | 86,860 | 0 |
| `method=gear` | 582 s | 117,942 | 25,400 | 418 s | 83,276 | 0 |

Both cost 1.6 to 2 times the CPU time, more than the iteration counts of
the third attempt suggested, because the time points grow faster than the
iterations. We also tried a time-step probe: a behavioural source that
copies v(la) - v(lb) onto a 100 fF capacitor of its own, so that the step
control would see the regeneration at a charge far above chgtol without
touching the circuit. It cost nothing (321 s and 83,495 iterations at tt,
193 s at ss_cold) and the ss_cold run decided cycle 16 right, but the steps
across the regeneration did not shorten (median 96 ps, longest 145 ps, over
90 ps in most decisions at tt), and a small deck showed that ngspice does
not limit the step on such a capacitor. The right decision at ss_cold was
therefore chance, and the probe was not kept.

No affordable setting resolves every decision, and the check does not
yet fit two cores without one, so the row stands in signoff/pending.

One reading of those runs is not explained. In most decisions of every run,
la - lb first moves 10 mV or more the wrong way before it regenerates the
right way, with the short steps as well, so it may be the circuit and not
the integration. It has not been traced, and no decision was lost to it in
the runs above.

## Fifth attempt: the latch resolved, paid for by merged fingers

The modulator bench now runs with `chgtol=1e-15`. It is paid for by
simulating the drawn integrator 1 with the fingers of each device merged
(doc/notes/simulation_time.md), which took 21 % off the deck's CPU time
for the same iterations. On the 24-cycle ss_cold copy of the fourth attempt
the two together decided every counted cycle with x2, cycle 16 included,
in 282.5 s of CPU against 220 s before either change.
In the release run of 3181988 the modulator bench, with both changes and
the common-mode hold, read decisions_against_x2 = 0 at every corner over its
200 counted cycles, the least decided x2 being 0.015 to 0.10 mV.
