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

Every figure comes from one run, `JOBS=2 taskset -c 0,1 bash .ci/run` on a
clean clone of 211e0fd, pinned to two cores, at tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C). Min and
max are over those corners (over the 20 mismatch samples for the offset),
and typ is tt. "Model" figures come from the real-number model with its
parameters from block runs at the same corner; "extracted integrator 1"
means integrator 1 was simulated from its layout and the other blocks from
their schematics.

| Quantity | Min | Typ (tt) | Max | Unit | Row's limit | From |
|---|---|---|---|---|---|---|
| Peak SNDR in 20 kHz, chopping at fs/2 | 84.41 | 84.69 | 85.56 | dB | at least 80 | model |
| Dynamic range in 20 kHz (stretch), ss_hot and ff_hot | 86.88 |  | 87.50 | dB | at least 86 (stretch) | model |
| Model against transistors, +1/4 FS estimate | 0.0041 | 0.0141 | 0.0141 | %FS | at most 0.2 | model and extracted integrator 1 |
| Model against transistors, one step, rms x1 difference | 1.99 | 2.26 | 2.54 | mV | at most 7 (own row) | model and extracted integrator 1 |
| Model against transistors, one step, rms x2 difference | 0.026 | 0.057 | 0.080 | mV | at most 3 (own row) | model and extracted integrator 1 |
| Charge-balance error at +1/4 FS DC, 200 cycles | 0.0025 | 0.0025 | 0.0103 | %FS | at most 0.5 | extracted integrator 1 |
| Input-referred offset, chopped at fs/2, 20 mismatch samples at ss_cold | 14.5 |  | 121.4 | uV | at most 500 | extracted integrator 1 |
| Input-referred noise estimate, 20 kHz | 9.077 | 10.92 | 13.38 | uVrms | at most 15 | extracted integrator 1 |
| Supply power | 0.672 | 1.066 | 1.760 | mW | at most 1.7 (tt) | extracted integrator 1 |
| Integrator 1 output, least distance from a rail | 0.4607 | 0.5687 | 0.6496 | V | at least 0.2 | extracted integrator 1 |
| Integrator 2 output, least distance from a rail | 0.5976 | 0.714 | 0.7848 | V | at least 0.2 | extracted integrator 1 |
| Bootstrapped switch, largest abs(VGS), abs(VGD) or abs(VDS) from t = 0 | 2.090 | 2.188 | 2.469 | V | at most 2.3 (own row, pending) | extracted integrator 1 |
| The same, counted cycles only | 1.854 | 2.148 | 2.272 | V | none | extracted integrator 1 |
| Decisions against x2 of 0.5 mV or more, 200 cycles | 0 | 0 | 1 | | at most 0 (own row, pending) | extracted integrator 1 |
| OTA 1 DC gain | 63.13 | 66.55 | 67.09 | dB | at least 55 | schematic |
| OTA 2 DC gain | 64.43 | 66.75 | 66.87 | dB | at least 55 | schematic |
| OTA 1 phase margin, next stage as load | 74.05 | 75.02 | 80.52 | deg | at least 60 | schematic |
| OTA 2 phase margin, next stage as load | 83.23 | 83.64 | 84.12 | deg | at least 60 | schematic |
| Comparator strobe to settled y | 1.15 | 1.4 | 2.2 | ns | at most 20 (own row) | schematic |
| Sequencer worst setup slack, slow and fast, 5 % derate | 95.67 | 95.67 | 95.67 | ns | at least 0 | routed sequencer |
| Sequencer worst hold slack, slow and fast, 5 % derate | 0.1191 | 0.1191 | 0.1191 | ns | at least 0 | routed sequencer |

The supply power is the modulator bench's own figure at each corner
(0.672 mW at ss_cold, 1.066 mW at tt, 1.020 mW at ss_hot and 1.760 mW at
ff_hot). The specification states power at tt, where its row holds it.

Every row of the specification is met at every corner, on the model, the
extracted integrator 1 and the schematics. signoff ended the run with
SIGNOFF OPEN for the main configuration, because two rows of the project's
own stand on the pending list: a latch decision of the modulator bench that
its time step does not resolve at ss_cold, and the power-up stress of the
bootstrapped switches at ss_cold and ff_hot (README). The model holds each
OTA as its measured open-loop transfer, and its peak SNDR lies between -5
and -3 dBFS at every corner (doc/notes/model.md). The dynamic range was not
found at tt and ss_cold in this run, because the -50 dBFS point of the sweep
lies 3.2 to 3.5 dB off the fitted line. The model curves below were drawn
by scripts/plots.tcl (`make plots`) from the sndr runs of the same run.

## Curves

The model's output spectrum at the peak SNDR (tt, chopping at fs/2, 65536
points, Kaiser window with beta 20):

![Output spectrum](model_spectrum.png)

SNDR against input amplitude at each corner, on the model:

![SNDR against amplitude](model_sndr.png)

Layout of integrator 1, with its common-centroid capacitor array, ota1 and
the bootstrapped switches:

![Integrator 1 layout](integrator1_layout.png)
