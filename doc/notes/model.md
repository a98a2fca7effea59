# Real-number model

## The model
model/kerchop_model.sv updates once a clock cycle, at the falling edge of
clk (the end of phi1), from the states held in phi1, so both integrators
delay by one cycle as the circuit does. chop and int_reset come from
rtl/chopper_seq.sv itself. Per cycle:

- The input sample gets OTA1's input-referred noise (a seeded Gaussian of
  rms noise_v, thermal plus kT/C), OTA1's offset and flicker noise times the
  chopper sign (+1 straight, -1 crossed), the residual offset of the chopped
  integrator (not chopped), and the DAC level +/-vref.
- Integrator 1 keeps one state a side. Each side moves by its own Cs1/Ci1
  ratio, so the side-to-side capacitor mismatch enters, through the charge
  balance at a summing node with an OTA of finite gain (the leak and the gain
  error), and a fraction settle1 of each step is left untransferred.
- Integrator 2 does the same with a2 on x1 and b2 on the DAC.
- Both clip at the OTA's differential swing.
- The comparator decides on x2 plus its offset at the next rising edge.

The flicker noise is a bank of nine first-order sections 2.5 octaves apart
from 1 Hz, whose sum follows density^2 x corner / f within about 0.6 dB from
300 Hz to fs/2 (a 1M-cycle record, run once while writing the model).

## Parameters
Every parameter comes from block runs at the same corner, inside the bench
that uses the model (model/characterise.tcl), on the netlists that signoff
gives it: the extracted integrator 1 and the other blocks' schematics.

| Parameter | Block run |
|---|---|
| a1p, a1n | the Cs1 and Ci1 units of each side of the drawn array, copied onto AC sources, one fixed-seed mismatch draw (seed 2741) |
| a2, b2 | the same for Cs2, Cd2 and Ci2 of integrator 2 |
| gain1, gain2 | peak slope of the open-loop DC transfer of ota1_core and ota2_core, with an ideal servo on the CMFB node in place of the switched-capacitor CMFB |
| swing1_v, swing2_v | the differential output at which that slope falls to a tenth of its peak, the nearer rail |
| settle1 | exp(-2 pi f t) with f the loop crossover of OTA1 in its phi2 network (the noise deck) and t = 90 ns of phi2 |
| settle2 | the same with OTA2's unity-gain frequency into its transfer load times the feedback factor of Ci2 |
| noise_v | the noise estimate (OTA1's thermal noise to ten times the crossover plus kT/C of the drawn Cs1), times sqrt(OSR) for one sample |
| thermal_density, flicker_corner_hz | OTA1's input-referred thermal density at 100 Hz and the frequency where its flicker density meets it, from the same .noise run |
| offset1_v, residual_offset_v | the offset bench's deck on one fixed-seed mismatch draw (seed 3853): the drift with chop held, and over the chopped cycles |
| comparator_offset_v | the mean of the two trip points of the comparator on an input ramped up and down in 1 mV steps, one draw (seed 6007) |

## Spectra and SNDR at every chopper rate
`make -j4 sndr-rates` on the tree of 34676c6 ran the block characterisation
and the amplitude sweep (20 amplitudes from -120 to 0 dBFS, 65536 points
after 4096 settling cycles, a sine on bin 31, seed 1201) at every corner and
chopper rate, while other runs shared the machine. Peak SNDR in 20 kHz, with
the amplitude at the peak, and the dynamic range:

| Corner | fs/2 | fs/4 | fs/8 | fs/16 | DR at fs/2 |
|---|---|---|---|---|---|
| tt | 84.61 dB at -2 dBFS | 83.92 at -2 | 85.27 at -6 | 84.73 at -4 | 89.23 dB |
| ss_cold | 85.94 at -3 | 86.02 at -3 | 85.09 at -3 | 85.49 at -6 | not found |
| ss_hot | 71.58 at -20 | 72.39 at -20 | 71.92 at -20 | 71.63 at -20 | 70.53 dB |
| ff_hot | 84.67 at -3 | 84.34 at -6 | 84.71 at -3 | 84.68 at -4 | 87.39 dB |

At ss_cold the sweep found no dynamic range at fs/2 and fs/8, because the
point at -80 dBFS lies 3.5 to 3.7 dB off the fitted line, more than the 3 dB
the fit allows. The chopper rate moves the peak by about 1 dB, within the
scatter of one sweep.

## ss_hot
The model misses the 80 dB row at ss_hot. Its characterisation there reads
OTA1's differential swing, where the gain of its open-loop transfer has
fallen to a tenth of the 1521 it has at the origin, as 0.52 V (0.75 to
0.97 V at the other corners), and ota2's as 0.70 V. The model clips x1 at
that level, so above about -20 dBFS the loop overloads. The transfer itself
goes on rising past it with a gain of about 10 (0.94 V at 10 mV of input,
1.23 V at 50 mV), so a hard clip at the tenth-gain point is harsher than
the circuit, whose integrator would only leak more near the top of its
range. The circuit is still short of swing there, though: in the modulator
bench at +1/4 FS the NMOS output cascodes already sit 13 mV below Vdsat at
the settled read at ss_hot (doc/notes/cascode_margin.md).

Two changes are open, and neither is made yet. The model can take the
measured transfer in place of a gain and a clip level, so that its leak
follows the output level. OTA1 needs more swing at the hot, low-supply
corner, for example a lower fold level from its cascode bias there, which
is a change to the drawn OTA.
