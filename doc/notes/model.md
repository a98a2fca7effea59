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
  balance at a summing node, and a fraction settle1 of each step is left
  untransferred.
- The summing node sits at the OTA's input error e(x), the input that its
  open-loop transfer needs for the output x. Charge conservation gives
  x' + (1 + load) e(x') = x + e(x) + charge, with load the input capacitors
  over Ci. With a straight transfer e = x/A this is the usual leak and gain
  error of a finite gain A. The model holds each OTA's measured transfer as
  a table and solves the balance on its segments, so the leak grows as the
  output nears the end of its swing, as it does in the circuit.
- Integrator 2 does the same with a2 on x1 and b2 on the DAC.
- Past the ends of the table an output stays at the end, and the charge
  that would move it further is lost.
- The comparator decides on x2 plus its offset at the next rising edge.

The records run in Verilator (records::compile). A 69632-cycle sine record
with both OTA tables took 0.2 s of CPU there against 20 s in Icarus, and
the two gave the same record bit for bit once the record bench started its
clk at 0 in the declaration. Before that, Icarus saw the clk's first
assignment as a falling edge from X at time 0, ran one extra transfer in
reset and drew one extra noise sample, so its noise sequence ran one draw
ahead of Verilator's. The records, and the figures that the model prints,
therefore moved by one noise realisation in 211e0fd. The model's table
search now starts from the segment that the same integrator found in the
last cycle and walks to the one that a bisection finds, which left the
Icarus records unchanged bit for bit and cut their time by 28 %. The
replay bench and the sequencer benches stay in Icarus.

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
| transfer1, transfer2 | the open-loop DC transfer of ota1_core and ota2_core (vod against vid, -200 to 200 mV), with an ideal servo on the CMFB node in place of the switched-capacitor CMFB, shifted to cross zero at zero and cut where vod stops rising, written into the run folder as a table |
| gain1, gain2 | peak slope of that transfer, printed, and the model's straight transfer when no table is given (the unit tests and the sequencer bench) |
| swing1_v, swing2_v | the differential output at which that slope falls to a tenth of its peak, the nearer rail, printed, and where the straight transfer ends |
| settle1 | exp(-2 pi f t) with f the loop crossover of OTA1 in its phi2 network (the noise deck) and t = 90 ns of phi2 |
| settle2 | the same with OTA2's unity-gain frequency into its transfer load times the feedback factor of Ci2 |
| noise_v | the noise estimate (OTA1's thermal noise to ten times the crossover plus kT/C of the drawn Cs1), times sqrt(OSR) for one sample |
| thermal_density, flicker_corner_hz | OTA1's input-referred thermal density at 100 Hz and the frequency where its flicker density meets it, from the same .noise run |
| offset1_v | OTA1's own input offset on one fixed-seed mismatch draw (seed 3853), from the operating point of ota1_core in unity-gain feedback in one chopper state, with the ideal CMFB servo |
| residual_offset_v | the offset bench's deck on the same draw, run over 16 chopped cycles after the reset in place of the bench's 32: the drift over them |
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
The first model held each OTA as a straight transfer of its peak gain,
clipped at the differential output where the gain has fallen to a tenth.
It missed the 80 dB row at ss_hot (attempt 1, 71.58 dB at -20 dBFS in the
sweep above). Its characterisation there reads OTA1's swing as 0.52 V
(0.75 to 0.97 V at the other corners), and the loop overloads on that clip
above about -20 dBFS. The transfer itself goes on rising past it with an
incremental gain of about 80 at 0.63 V and 20 at 0.94 V, so the clip was
harsher than the circuit.

The swing is short at ss_hot because the fold nodes sit highest there. An
operating point of ota1_core with its outputs at vdd/2 (a scratch deck of
the characterisation's transfer with the stored kit corners, run once)
puts the NMOS cascode sources at 0.48 V at ss_hot, against 0.27 to 0.36 V at
ss_cold and tt, because the triode bias tracks the Vdsat of the long sinks,
which is 0.30 V there. With 0.13 V of cascode Vdsat, each output has about
0.22 V below vcm before the cascode leaves saturation, and 0.35 V above.

Attempt 2 takes the measured transfer into the model (see The model). Run
on the stored block results of the sndr-rates runs on the tree of 34676c6
(a scratch script that reads their transfer sweeps and printed parameters,
then runs the same amplitude sweep at fs/2), the peak SNDR reads:

| Corner | Straight transfer, clipped | Measured transfer |
|---|---|---|
| tt | 84.61 dB at -2 dBFS | 84.51 dB at -4 dBFS |
| ss_cold | 85.94 dB at -3 dBFS | 85.33 dB at -4 dBFS |
| ss_hot | 71.58 dB at -20 dBFS | 83.82 dB at -5 dBFS |
| ff_hot | 84.67 dB at -3 dBFS | 85.02 dB at -2 dBFS |

At ss_hot the measured transfer gives 80.9 dB at -10 dBFS, 83.0 dB at
-6 dBFS and 79.8 dB at -2 dBFS. The sndr bench itself, which runs the
blocks inside it (`signoff sim signoff/kerchop.toml sndr --corner ss_hot
--samples 0`, with the model's offsets signed where the scratch script had
their magnitudes), read 83.39 dB at -5 dBFS and a dynamic range of
85.29 dB, on the OTA before the change below.

OTA1 itself now has more swing at ss_hot, from a lower fold level (0.60 V
in place of 0.52 V to a tenth of the gain), which also restores the
cascodes' margin at the settled read (doc/notes/cascode_margin.md). With
both changes, the sndr bench of the CI run of b72b892 read, at fs/2:

| Corner | Peak SNDR | At | Dynamic range | In-band noise | OTA1 gain at the origin | OTA1 swing to a tenth of the gain |
|---|---|---|---|---|---|---|
| tt | 85.60 dB | -5 dBFS | 86.35 dB | 19.57 uVrms | 2117 | 1.001 V |
| ss_cold | 85.00 dB | -5 dBFS | 86.43 dB | 19.25 uVrms | 2262 | 1.021 V |
| ss_hot | 85.43 dB | -2 dBFS | 88.43 dB | 21.59 uVrms | 1544 | 0.604 V |
| ff_hot | 86.10 dB | -4 dBFS | 86.67 dB | 21.15 uVrms | 1413 | 0.868 V |

model_agree_pct read 0.0047 to 0.0150 %FS over the corners in the same run.
The chopper-rate table above is from the earlier model and OTA, and
`make sndr-rates` has not been run again since.
