# kerchop datasheet

kerchop is a chopper-stabilised, second-order, single-bit switched-capacitor
delta-sigma modulator on SKY130. It is the front end of the telemetry ADC of
a power-management chip and turns a differential input of up to +/-1.0 V
into a 5.12 MHz bitstream whose 20 kHz band a decimator (not part of this
block) reads at OSR 128. The OTA of the first integrator is chopped inside,
at fs/2, fs/4, fs/8 or fs/16 chosen by two pins, which moves its offset and
flicker noise out of the band.

```
 inp,inn -->[ integrator1 ]--x1-->[ integrator2 ]--x2-->[ comparator ]--y--> dout
  vrefp,vrefn  ota1, chopped    ota2                preamp, latch, SR
  vcm          Cs1 2 pF/Ci1 8 pF Cs2, Cd2/Ci2             |
                  ^  ^                ^                    |
 clk -->[ clockgen ]--phases, DAC gates (y), chopper drives, reset
            ^ chop, int_reset
 rst_n, rate[1:0] -->[ chopper_seq, sky130_fd_sc_hd cells ]
                    [ biasgen ]--bias currents, vcmi--> analog blocks
```

The loop is the Boser-Wooley structure with two delaying integrators,
a1 = b1 = 1/4 (one capacitor shared by input and DAC), a2 = 1/2 and
b2 = 1/4, so the noise transfer is (1 - z^-1)^2 for any comparator gain.
Integrator 1 is drawn (layout below); the other blocks are schematics with
estimated wire loads.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for analog and logic |
| inp, inn | in | vcm +/- 0.5 V | signal, +/-1.0 V differential full scale |
| vrefp, vrefn | in | vcm +/- 0.5 V | reference, DAC levels +/-1.0 V differential |
| vcm | in | vdd/2 | output common mode of both OTAs |
| clk | in | 0 to vdd | 5.12 MHz master clock, 50 % duty |
| rst_n | in | 0 to vdd | reset, active low, asynchronous |
| rate1, rate0 | in | 0 to vdd | chopper rate: 00 fs/2, 01 fs/4, 10 fs/8, 11 fs/16 |
| dout | out | 0 to vdd | bitstream, 1 for a positive decision |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Clock | | 5.12 | | MHz |
| Input, differential | -1.0 | | 1.0 | V |
| Input and reference common mode | | vdd/2 | | V |
| Reference, vrefp - vrefn | | 1.0 | | V |

The references come from a bench source through 20 ohm in every run here,
and the input through 1 kohm a side.

## Timing

- The rising edge of clk starts phi1. The comparator decides at the start
  of phi1 and dout holds the decision for one period.
- rst_n must stay low for at least 32 clk cycles after the supply and the
  clock are up. While it is low, the control nodes of both OTAs' CMFB are
  held at their bias and the integrator outputs at vcm. A reset during a
  conversion needs rst_n low for one cycle.
- int_reset clears both integrators while rst_n is low and until the eighth
  rising clk edge after rst_n rises, so that the common-mode loops settle
  after their hold is released. The cycle that this edge starts is the
  first valid one.
- chop changes only at a rising clk edge. A new code on rate takes effect at
  the next chopper boundary, so a half period is never cut short. rate and
  rst_n are timed as outputs of logic on the same clock, settled within a
  fifth of a period.

## Results

Release 1.0. Every figure comes from one run, `CI_TARGET=release JOBS=2
taskset -c 0,1 bash .ci/run` on a clean clone of 3181988, pinned to two
cores, which ran `signoff run --release` on both configurations at tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot
(1.98 V, 125 C). Min and max are over those corners (over the 20 mismatch
samples for the offset), and typ is tt. "Model" figures come from the
real-number model with its parameters from block runs at the same corner;
"extracted integrator 1" means integrator 1 was simulated from its layout
and the other blocks from their schematics.

| Quantity | Min | Typ (tt) | Max | Unit | Row's limit | From |
|---|---|---|---|---|---|---|
| Peak SNDR in 20 kHz, chopping at fs/2 | 85.19 | 86.20 | 86.20 | dB | at least 80 | model |
| Dynamic range in 20 kHz (stretch) | 86.74 | 87.99 | 88.24 | dB | at least 86 (stretch) | model |
| Model against transistors, +1/4 FS estimate | 0.0024 | 0.0074 | 0.0074 | %FS | at most 0.2 | model and extracted integrator 1 |
| Model against transistors, one step, rms x1 difference | 1.99 | 2.25 | 2.54 | mV | at most 7 (own row) | model and extracted integrator 1 |
| Model against transistors, one step, rms x2 difference | 0.026 | 0.056 | 0.080 | mV | at most 3 (own row) | model and extracted integrator 1 |
| Charge-balance error at +1/4 FS DC, 200 cycles | 0.0031 | 0.0031 | 0.0100 | %FS | at most 0.5 | extracted integrator 1 |
| Input-referred offset, chopped at fs/2, fixed DAC pattern +1 -1 -1 +1, 20 mismatch samples at ss_cold | 5.7 |  | 102.9 | uV | at most 500 | extracted integrator 1 |
| Input-referred noise estimate, 20 kHz | 9.076 | 10.92 | 13.38 | uVrms | at most 15 | extracted integrator 1 |
| Supply power | 0.672 | 1.066 | 1.760 | mW | at most 1.7 (tt) | extracted integrator 1 |
| Integrator 1 output, least distance from a rail | 0.4608 | 0.5687 | 0.6501 | V | at least 0.2 | extracted integrator 1 |
| Integrator 2 output, least distance from a rail | 0.597 | 0.7065 | 0.7831 | V | at least 0.2 | extracted integrator 1 |
| x1 common mode, largest distance from vdd/2 | 6.52 | 18.55 | 35.30 | mV | at most 50 (own row) | extracted integrator 1 |
| Bootstrapped switch, largest abs(VGS), abs(VGD) or abs(VDS) from t = 0 | 1.732 | 1.973 | 2.111 | V | at most 2.3 (own row) | extracted integrator 1 |
| Bootstrapped switch, boosted node against the substrate from t = 0 | 2.651 | 2.905 | 3.153 | V | none | extracted integrator 1 |
| Decisions against x2 of 0.5 mV or more, 200 cycles | 0 | 0 | 0 | | at most 0 (own row) | extracted integrator 1 |
| OTA 1 DC gain | 63.26 | 66.55 | 67.09 | dB | at least 55 | schematic |
| OTA 2 DC gain | 64.53 | 66.75 | 66.87 | dB | at least 55 | schematic |
| OTA 1 phase margin, next stage as load | 74.05 | 75.02 | 80.54 | deg | at least 60 | schematic |
| OTA 2 phase margin, next stage as load | 83.23 | 83.64 | 84.12 | deg | at least 60 | schematic |
| Comparator strobe to settled y | 1.15 | 1.4 | 2.2 | ns | at most 20 (own row) | schematic |
| Sequencer worst setup slack, slow and fast, 5 % derate | 95.42 | 95.42 | 95.42 | ns | at least 0 | routed sequencer |
| Sequencer worst hold slack, slow and fast, 5 % derate | 0.1199 | 0.1199 | 0.1199 | ns | at least 0 | routed sequencer |

The offset is measured with the DAC pattern fixed. In the modulator the bits
can line up with the fs/2 chopper, and part of the residual offset then does
not cancel, so the converter's own offset can be larger.

The supply power is the modulator bench's own figure at each corner
(0.672 mW at ss_cold, 1.066 mW at tt, 1.020 mW at ss_hot and 1.760 mW at
ff_hot). The specification states power at tt, where its row holds it.

Every row of the specification and of the project's own is met at every
corner, on the model, the extracted integrator 1 and the schematics, and
signoff ended the run with SIGNOFF PASS under the release bars for both
configurations. The model holds each OTA as its measured open-loop
transfer, and its peak SNDR lies between -5 and -3 dBFS at every corner
(doc/notes/model.md). The model curves below were drawn by
scripts/plots.tcl (`make plots`) from the sndr runs of the same run.

## Curves

The model's output spectrum at the peak SNDR (tt, chopping at fs/2, 65536
points, Kaiser window with beta 20):

![Output spectrum](model_spectrum.png)

SNDR against input amplitude at each corner, on the model:

![SNDR against amplitude](model_sndr.png)

Layout of integrator 1, with its common-centroid capacitor array, ota1 and
the bootstrapped switches:

![Integrator 1 layout](integrator1_layout.png)
