# Residual offset of the chopped integrator 1

## What we saw
The 20-sample offset run at ss_cold read from 37 uV to 800 uV, with samples 1
and 19 above the 500 uV limit. Chopping removed only a factor of 4 to 5 of the
raw offset. The OTA itself was the first suspect, but it is not the main
cause. Two errors that the chopper cannot remove came from outside the OTA's
signal path. The larger of them is made by the bench's y timing and not by the
circuit.

## How we looked
Every sample's run.sp carries its seed, so a copy run by hand in /tmp gives the
same number (800.38 uV for sample 19). The run takes about a minute at reltol
1e-3. We read the signed drift of x1 instead of its magnitude, and split each
cycle into its phi2 step and its phi1 step.

To remove the mismatch of one group of devices we added `mult=1e12` to those
instances in the copy. In the sky130 FET subcircuits `mult` enters only the
mismatch term of delvto and is not passed to the device. Each instance still
draws its random number, so every other device keeps the same draw. A copy of
`bootswitch` with the same change (`bootswitch_nm`) did the same for single
bootstrapped switches.

## Cause 1: DAC glitch from the bench's y edge
Sample 19, signed offsets in uV:

| mismatch left in | chopped | raw |
| --- | --- | --- |
| everything | -800 | -492 |
| everything but the ota1 core and CMFB devices | -745 | -708 |
| the ota1 core and CMFB devices only | -65 | 234 |
| everything but clockgen | -94 | 216 |
| everything but the p2d delay chain of clockgen | -163 | 135 |
| none | -28 | -5 |

The error came from clockgen and did not depend on the chopper state. Almost
all of it came from the one clock edge per DAC period where y goes from -1
to +1.

The bench moves y 3 ns after the clk edge. At ss_cold p2 falls 0.5 ns after
the edge and p2d falls 3.4 ns after it, so y changes while p2d is still high.
dy = p2d AND y then pulses to 1.61 V for about half a nanosecond, and the
y = +1 DAC switches turn on while the Cs1 top plates float. bp_n is pulled
from 1.31 V to 0.33 V and tp_n follows it to -0.56 V. The nfet_01v8_lvt
top-plate switches, with their gates at 0 V, then conduct and take charge
from s_n. The size of this
error depends on how far the pulse reaches. The mismatch of the p2d delay
chain moves the p2d fall by only 0.11 ns, yet that moved the offset of sample
19 by 640 uV.

This glitch cannot happen in the modulator. There y comes from the comparator,
which is strobed by p1, and p1 rises only after p2d has fallen (row
`dac_hold`). The leak falls in the phi1 after every change of y from -1 to +1.
With y at half the chopper rate it always lands on the same chopper
reversal, which is why the phi1 steps read earlier looked like an OTA offset
of about 1.5 mV in the crossed state.

With the y edge moved to 10 ns after the clk edge, every sample met the limit
(worst 314 uV, sample 10). benches/offset.sp now moves y 10 ns after the
edge.

## Cause 2: CMFB output-switch kick carried across the chopper reversal
Sample 10 was then the worst. Signed offsets in uV, with the bench's y edge at
10 ns:

| mismatch removed from | chopped | raw |
| --- | --- | --- |
| nothing | 314 | 975 |
| the ota1 core and CMFB devices | 177 | 25 |
| the same, and every bootswitch cell | -15 | 3 |
| the same, and the ota1 CMFB output switches | -11 | 2 |
| the same, and the ota1 CMFB vcm switches | 178 | 25 |
| the same, and the int1 input switches | 180 | 25 |

The CMFB output switches `Xsw_op` and `Xsw_on` are `bootswitch` cells. Their
bootstrap capacitor's bottom plate sits on the `in` terminal while on, and it
is pulled to vss at turn-off. With `in` on the output, the mismatch of the two
switches left a differential kick on x1 at the p2 fall. The summing nodes were
already floating and moved with it. In sample 10 without the ota1 core and
CMFB mismatch, the summing-node difference stepped by 2.8 mV and was still
1.2 mV from its settled value when cha fell 2 ns later. At the reversal each
pair gate (roughly 0.1 pF with its chopper switch) carries its summing node's
voltage to the other side. A difference set by the chopper state cancels
over two cycles, but this one has the same sign in both states and adds up.

Moving the chopper edge to 15 ns after the clk edge in a bench copy lowered the
sample 10 offset from 314 uV to 163 uV. This timing is set by clockgen and the
sequencer, not by the OTA.

## Fix in ota1
The output switches are now connected the other way round, `in` on the Cr side
(refp, refn) and `out` on the output. The bottom plate is then charged and
discharged from Cr, which is reset to vcm in every phi1. While the switch is
on, refp is at the output, so the gate still sits at the output plus vdd, and
the gate stress is the same as before. The ota1 bench holds the bootstrap node
at vdd + v(x1p) in phi2, which is still correct.

## Results
Offset at ss_cold over the 20 mismatch samples, in uV. The signoff columns are
magnitudes from `signoff sim signoff/kerchop.toml offset --corner ss_cold`.
The other two columns are signed values from the same run.sp files run by
hand, with the y edge moved to 10 ns.

| sample | signoff, old ota1 | signoff, new ota1 | y at 10 ns, old ota1 | y at 10 ns, new ota1 |
| --- | --- | --- | --- | --- |
| 1 | 505 | 446 | -103 | -52 |
| 2 | 242 | 314 | 0 | -54 |
| 3 | 45 | 29 | -39 | -39 |
| 4 | 58 | 15 | -63 | -16 |
| 5 | 40 | 51 | -52 | -46 |
| 6 | 37 | 104 | 16 | -3 |
| 7 | 480 | 487 | -73 | -56 |
| 8 | 392 | 399 | -63 | -30 |
| 9 | 230 | 182 | -223 | -182 |
| 10 | 222 | 151 | 314 | 234 |
| 11 | 73 | 233 | 88 | -24 |
| 12 | 140 | 111 | -127 | -105 |
| 13 | 52 | 10 | -52 | -13 |
| 14 | 146 | 132 | 152 | 132 |
| 15 | 95 | 97 | -91 | -108 |
| 16 | 148 | 135 | -136 | -135 |
| 17 | 267 | 267 | -4 | 0 |
| 18 | 42 | 62 | 45 | 57 |
| 19 | 800 | 777 | -98 | -58 |
| 20 | 142 | 116 | -143 | -114 |
| worst | 800 | 777 | 314 | 234 |
| rms | | | 119 | 95 |

With the present bench the row still fails on sample 19 (777 uV), because the
DAC glitch dominates it. Note that the glitch changes with every small timing
shift, so the signoff columns move in both directions between the two
versions of ota1.

The ota1 bench after the change:

| figure | tt | ss_cold |
| --- | --- | --- |
| gain_db | 66.21 | 65.98 |
| pm_deg (phi1 / phi2) | 85.8 / 98.2 | 86.7 / 100.0 |
| cm_pm_deg (phi1 / phi2) | 88.9 / 89.6 | 91.9 / 91.6 |
| cm_shift_mv | 1.35 | 18.6 |
| idd_ua | 376.8 | 263.7 |
| slew_vus | 25.5 | 14.9 |

At ss_cold the old ota1 read the same to within 0.01 dB and 0.01 degree, with
cm_shift_mv at 21.4. The slew rate at ss_cold is below 25 V/us with either
version.

## What is left
- The NMOS cascodes sit outside the choppers. A Vth difference moves the fold
  nodes apart, and the sinks and the pair (53 uS together at ss_cold) turn it
  into a current that is not chopped. With 40/0.5 cascodes we expect about
  58 uV sigma at the input, and about 28 uV from the PMOS cascodes. In sample
  10 the NMOS cascodes gave 126 of the 137 uV that ota1 alone produced. We
  tried 80/1 cascodes with a 5/1 replica on samples 1, 9, 10 and 20. Three
  of them improved by 25 uV to 55 uV, but sample 9 went from -223 uV to
  -374 uV, so we kept the old size.
- The chopper reverses 2 ns after the p2 fall, while the OTA still settles
  from the phase change. A reversal later in phi1 would reduce what the CMFB
  kick and other phase-edge transients leave. Our test with the chopper edge
  at 15 ns is above.
- The bench runs trapezoidal integration at reltol 1e-3. At reltol 1e-4 sample
  19 read -613 uV instead of -800 uV, sample 10 (y at 10 ns) read 339 uV
  instead of 314 uV, and the run without mismatch read -0.7 uV instead of
  -28 uV. The numerical error is therefore some tens of microvolts, up to
  about 200 uV when the glitch is present.

## Bench change
benches/offset.sp now moves y 10 ns after the clk edge, after p1 has risen,
as the comparator strobed by p1 does in the modulator:

```
vy y_s 0 pulse(0 {vdd} {tclk+3*period+10n} 0.2n 0.2n {2*period-0.2n} {4*period})
```

The bench itself had broken the order that the design review's second case
asks for. It now keeps that order, as the modulator does.

## Offset of the drawn integrator 1
With integrator 1 extracted, the bench read 3225 uV at tt without mismatch,
against 1.1 uV on the schematic (`signoff sim signoff/kerchop.toml offset
--corner tt --samples 0`). The pattern and its inverse agreed within 0.7 uV,
so the error was a true input-referred offset. The extracted netlist had
4.98 fF from chb_b to the pair gate gate1 against 0.45 fF to gate2. Their
routing channel listed its tracks in alphabetical order, so chb_b lay beside
gate1. Each chopper edge put a charge on one gate, which the next reversal
delivered to the other summing node, so it added up over the run. About
6 fC a cycle on Cs1 is 3.2 mV.

The track order of ota1's channels is now set by hand. The pair gates, the
CMFB nodes and the outputs sit between vss shields or between the two halves
of another pair, and the clock and chopper drives sit at the ends of each
channel and of integrator 1's bus. The pair gates first moved beside p1 and
p2 (109 uV), and then beside quiet nets only. The bench now reads 10.7 uV
at tt without mismatch, and the pattern and its inverse agree within
1.5 uV (`--at patterns=2`, the bench's option that reruns the same sample
with the DAC pattern inverted). Those are the runs that the design review's
second case asks for, made on the extracted integrator 1, at tt and without
mismatch. A run of the inverted pattern with mismatch has not been made.

## Chop-held cycles removed
The bench ran 16 more cycles with chop held after the 32 chopped ones, and
only the model's characterisation read them, for OTA1's own offset. The
bench now stops after the chopped cycles (48.75 periods in place of 64.75),
which cuts each of the 20 samples by a quarter, and the offset row reads
the same 32 cycles as before. The characterisation takes OTA1's own offset
from an operating point of ota1_core in unity-gain feedback on the same
mismatch draw, which costs about a second, and runs the bench's deck over
16 chopped cycles for the residual offset.
