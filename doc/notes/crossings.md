# Crossed corners

The locked corners pair slow silicon with low supply and fast silicon with
high supply, and move the passives with the process. We also ran each
block's shortest bench once at the crossings that the specification's ranges
allow, outside CI, with sweeps/crossed.toml (which includes
signoff/kerchop.toml and adds these corners):

| Corner | Process | Supply | Temperature | Resistors and capacitors |
| --- | --- | --- | --- | --- |
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ff_hot_low_supply | ff | 1.62 V | 125 C | high |
| ff_cold_high_supply | ff | 1.98 V | -40 C | high |
| ss_hot_high_supply | ss | 1.98 V | 125 C | low |
| tt_hot_low_supply | tt | 1.62 V | 125 C | nominal |

`make -j2 crossings` runs `signoff sim sweeps/crossed.toml BENCH --corner C
--samples 0` for every pair and leaves the logs in build/crossed. The benches
are ota1, ota2, bias, clockgen, noise (on the extracted integrator 1) and
comparator.

## Result
Every row of those benches was met at every crossing. The figures closest to
their limits:

| Figure (row limit) | Worst | At |
| --- | --- | --- |
| ota1 gain_db (at least 55) | 61.96 | ff_hot_low_supply |
| ota1 pm_deg (at least 60) | 74.5 | ff_cold_high_supply |
| ota1 cm_shift_mv (at most 30) | 22.9 | ss_hot_high_supply |
| ota2 gain_db (at least 55) | 62.8 | ff_hot_low_supply |
| ota2 pm_deg (at least 60) | 82.5 | ss_hot_high_supply |
| ota2 cm_shift_mv (at most 30) | 21.0 | ss_hot_high_supply |
| bias startup_ratio (0.9 to 1.1) | 1.000 | every crossing |
| clockgen order_ns (at least 0) | 1.50 | ff_cold_high_supply |
| noise noise_uvrms (at most 15) | 13.22 | ss_hot_high_supply |
| comparator decisions_wrong and loop_decisions_wrong (0) | 0 | every crossing |
| comparator delay_ns (at most 20) | 2.0 | ss_cold_passives_low |

The clock generator's windows, which are not rows, stayed as wide as at the
locked corners (gap_ns 2.87 to 4.50, chop_gap_ns 1.54 to 2.42). ota1's slew
rate, not a row either, was 12.4 V/us at ff_cold_high_supply, close to the
11.3 V/us of the locked ss_cold corner. We have not looked into why a fast
corner slews that slowly.

The noise and ota1 runs above were made before the pair-gate tracks of ota1
were moved away from the chopper drives (see the offset note); that change
moved the tt noise estimate by less than 0.01 uVrms.
