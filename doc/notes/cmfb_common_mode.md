# Output common mode of OTA1 in the loop

## What we saw
In the CI run of 551bb4b the common mode of x1, read once a cycle, sat 0.20
to 0.26 V above vdd/2 at every corner, while that of x2 was within 9 mV. At
ss_cold it put the x1 reset transmission gate into its dead band, so reset
left x1 at -59 mV. The ota1 bench had shown at most 30 mV, because its
clocked copy gets ideal complementary phases.

A DC operating point of OTA1 in its phi2 network, with ctl held where the
refresh capacitors put it, gave x1 at 0.908 V at tt and sinks of 169 uA
against a 169 uA tail. The currents balance, so the fold ratio was not the
cause. A 40-cycle run of the modulator at tt showed ctl within 3 mV of the
bias node and the voltage on the sense capacitors Cc near 0.55 V, where the
refresh capacitors Cr put only vcm - v(ibias) = 0.24 V. Charge was leaving
the Cr and ctl network every cycle.

## Cause
Two faults of the CMFB output switches, both inside `bootswitch`:

- XM2, which pulls the bootstrap capacitor's bottom plate to vss, was driven
  by on_b. At turn-off it turned on while the boosted gate still held XM4 on,
  so for about 0.2 ns it pulled the `in` node toward vss. clockgen's p2_b
  leads p2 by an inverter delay, which widens that window. The ota1 bench
  drives both from ideal sources and did not show it.
- While the gate falls at turn-off, XM3 stays on for inputs above about
  0.9 V, so the top plate falls with the gate and the bottom plate drags the
  `in` node down through XM4 by up to a volt.

In ota1 the output switches had `in` on the Cr plate (refp, refn), which
only the capacitors hold. Each turn-off pulled refp to -0.14 V and refbp to
-0.39 V, and the ctl-side nfet, now with a negative source, leaked ctl charge
into refbp until the next refresh. About 15 fC a cycle left ctl, which set
Cc 0.3 V above the refresh voltage.

## Fix
- XM2 is driven by a new `off` port, the next phase (p2 for a switch on p1
  or p1d, p1 for one on p2 or p2d). It releases the plate before turn-on and
  pulls it down only after the gate has fallen.
- In ota1 the output switches have `in` on the output again, as in ota2, so
  the drag at turn-off lands on a node the OTA drives. This orientation once
  left a kick across the chopper reversal that read as offset (see the
  offset note), so the offset bench at ss_cold was run again on it.
- More of each top source is under CMFB control (first 63 um of 126, then
  119), which cuts the residual common-mode error from the PMOS and NMOS
  mirror mismatch at ff_hot from 31 to 20 and then 10 mV in the ota1 bench.

A 40-cycle modulator run at tt (a scratch copy of benches/modulator.sp
through `signoff sim`) then read the x1 common mode 10 mV and the x2 common
mode 8 mV above vdd/2, on the schematic. The rows int1_cm and int2_cm (at
most 50 mV, read where x1 is read) and int1_start (at most 5 mV) hold the
modulator bench to it at every corner.

## On the drawn integrator 1
The first extracted layout read the x1 common mode 77 mV above vdd/2 at tt
and 43 mV at ss_cold in the full modulator bench. p2_b ran beside the Cr
bottom plate refbn (5.9 fF) and ctl saw 19.0 fF to x1n against 7.7 fF to
x1p, so the CMFB took charge from a clock every cycle and sensed the two
outputs unequally. With the clocks moved to the ends of every channel and
the CMFB nets shielded, a 40-cycle run at tt settles 28 mV above vdd/2 and
one at ss_cold 6 to 12 mV above (a copy of the modulator bench through
`signoff sim`). Removing every extracted capacitor from the same netlist
still leaves 23.5 mV at tt, and there ctl sits 17.6 mV above the bias node
against 3.8 mV on the schematic. The drawn OTA splits its mirrors into
fingers of 14 to 22 um, which shifts their ratios slightly; we have not
brought the schematic's devices in line with the drawn fingers.

The whole CI run of 0a811c0 then read the x1 common mode 9.4, 32.1, 45.1 and
65.0 mV above vdd/2 at ss_cold, tt, ss_hot and ff_hot, over the 50 mV row at
ff_hot. The error is the current imbalance over the CMFB transconductance,
so we put 119 of the 126 um of each top source under ctl (from 63). 40-cycle
runs on the extracted integrator 1 then settled 5, 17 and 32 mV above vdd/2
at ss_cold, tt and ff_hot.

## After reset
The whole CI run of 7c8cee8 read 10.6 (ss_cold) to 75.3 mV (ff_hot), over the
row at ff_hot only in the first cycles after reset. The CMFB had not finished
settling from the operating point in the 16 cycles of reset, and the power-up
reset is now 32 cycles (see the note on the common-mode start-up). We had
first suspected a different equilibrium under reset; saved traces of ctl and
the Cc voltage showed that there is none.
