# kerchop

kerchop is a chopper-stabilised, second-order, single-bit, fully differential
switched-capacitor delta-sigma modulator on SKY130. It is the front end of the
telemetry ADC of a power-management chip and digitises rail currents and
voltages over a 20 kHz band at fs = 5.12 MHz (OSR 128), from one supply of
1.62 to 1.98 V between -40 and 125 C. Full scale is +/-1.0 V differential from
a bench reference. The OTA of the first integrator is chopped at fs/2, fs/4,
fs/8 or fs/16, chosen by two pins, which moves its offset and flicker noise
out of the band.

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
a1 = b1 = 1/4, a2 = 1/2 and b2 = 1/4. Every block is a hand-written
transistor-level SPICE subcircuit in spice/, and the sequencer is
SystemVerilog in rtl/, synthesised to kit standard cells for every
transistor-level run. Integrator 1 is drawn by Magic Tcl scripts in
layout/ (picture: doc/integrator1_layout.png), and every bench that contains
it simulates its extracted netlist, with the fingers of each drawn device
merged into one device of the same total size (scripts/merge_fingers.tcl).

## Results

This is release 1.0. The datasheet is [doc/datasheet.md](doc/datasheet.md).
Every figure below comes from one run, `CI_TARGET=release JOBS=2 taskset -c
0,1 bash .ci/run` on a clean clone of 3181988, pinned to two cores, which ran
`signoff run --release` whole on signoff/integrator1.toml and
signoff/kerchop.toml at the four corners of the specification (tt 1.8 V
27 C, ss_cold 1.62 V -40 C, ss_hot 1.62 V 125 C, ff_hot 1.98 V 125 C).
Integrator 1 is drawn: its own configuration passed DRC (KLayout and Magic),
LVS, its noise row and its layout fault, and every bench that contains it
simulated its extracted netlist with the fingers of each device merged.
"Extracted integrator 1" in the last column means that integrator 1 was
extracted and the other blocks of the bench were schematics; "model" means
the real-number model, whose parameters come from block runs at the same
corner on those netlists.

Both configurations ended with SIGNOFF PASS under the release bars: every
row of the specification and of the project's own is met at every corner,
all four planted faults were caught, and the pending list was empty. The
stretch row model_dr read 86.74 to 88.24 dB. Release 1.0 misses one point
of its own plan: the whole check is over its simulation budget (below), and
the pending list now holds that.

| Row | Limit | Worst | At | Status | From |
|---|---|---|---|---|---|
| Transistors, typical: charge-balance estimate error at +1/4 FS DC, 200 cycles | at most 0.5 %FS | 0.0031 %FS | tt | met | extracted integrator 1 |
| Transistors, every corner: charge-balance estimate error at +1/4 FS DC, 200 cycles | at most 0.5 %FS | 0.01 %FS | ss_hot | met | extracted integrator 1 |
| Transistors, same run: least distance of an integrator 1 output from either rail | at least 0.2 V | 0.4608 V | ss_cold | met | extracted integrator 1 |
| Transistors, same run: least distance of an integrator 2 output from either rail | at least 0.2 V | 0.597 V | ss_cold | met | extracted integrator 1 |
| Transistors, typical: supply power over the same run | at most 1.7 mW | 1.0659 mW | tt | met | extracted integrator 1 |
| Transistors: OTA 1 DC gain | at least 55 dB | 63.26 dB | ff_hot | met | schematic |
| Transistors: OTA 2 DC gain | at least 55 dB | 64.527 dB | ff_hot | met | schematic |
| Transistors: OTA 1 differential loop phase margin, next stage as load | at least 60 deg | 74.052 deg | ss_cold | met | schematic |
| Transistors: OTA 2 differential loop phase margin, next stage as load | at least 60 deg | 83.231 deg | ff_hot | met | schematic |
| Transistors: OTA 1 common-mode (CMFB) loop phase margin, next stage as load | at least 60 deg | 89.333 deg | ff_hot | met | schematic |
| Transistors: OTA 2 common-mode (CMFB) loop phase margin, next stage as load | at least 60 deg | 87.107 deg | tt | met | schematic |
| Transistors: bias current after a supply ramp from 0 V over its intended operating point | at least 0.9, at most 1.1 | 0.99998 | tt | met | schematic |
| Transistors, chopping at fs/2, 20 mismatch runs, no trim: input-referred offset of the chopped integrator 1 over 32 cycles, worst run | at most 500 uV | 102.89 uV | ss_cold sample 2 | met | extracted integrator 1 |
| Transistors, estimate: OTA 1 input-referred thermal noise from .noise plus kT/C of the drawn sampling capacitors, 20 kHz | at most 15 uVrms | 13.383 uVrms | ff_hot | met | extracted integrator 1 |
| Model, 65536-point Kaiser-window FFT, chopping at fs/2: peak SNDR in 20 kHz | at least 80 dB | 85.19 dB | ff_hot | met | model |
| Model: dynamic range in 20 kHz | at least 86 dB | 86.74 dB | ss_hot | met (stretch) | model |
| Model against transistors, every corner: difference of the +1/4 FS charge-balance estimates | at most 0.2 %FS | 0.0074 %FS | tt | met | model and extracted integrator 1 |
| Logic: failed checks of the self-checking sequencer bench against its reference model | at most 0 | 0 | tt | met | RTL and gates |
| Logic: outputs that are unknown after reset, in Icarus | at most 0 | 0 | tt | met | RTL and gates |
| Logic, routed: worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | 95.425 ns | tt | met | routed sequencer |
| Logic, routed: worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.1199 ns | tt | met | routed sequencer |
| Logic, routed: violations left by the router, antenna check and DRC | at most 0 | 0 | tt | met | routed sequencer |
| Transistors: phi1 rises only after phi2d has fallen, and phi2 only after phi1d | at least 0 ns | 1.207 ns | ff_hot | met | schematic |
| Transistors, whole modulator: y changes only after phi2d has fallen | at least 0 ns | 1.713 ns | ff_hot | met | extracted integrator 1 |
| Transistors: OTA 1 output common-mode shift with the outputs 0.25 V a side off vcm | at most 30 mV | 10.895 mV | ff_hot | met | schematic |
| Transistors: OTA 2 output common-mode shift with the outputs 0.25 V a side off vcm | at most 30 mV | 27.015 mV | ff_hot | met | schematic |
| Transistors, whole modulator: largest distance of the x1 common mode from vdd/2, read once a cycle where x1 is read | at most 50 mV | 35.3 mV | ff_hot | met | extracted integrator 1 |
| Transistors, whole modulator: largest distance of the x2 common mode from vdd/2, read once a cycle where x1 is read | at most 50 mV | 32.05 mV | ff_hot | met | extracted integrator 1 |
| Transistors, whole modulator: x1 left by the reset at the first counted cycle | at most 5 mV | 2.737 mV | ss_hot | met | extracted integrator 1 |
| Transistors, whole modulator: counted cycles in which y goes against the sign of x2 read just before the strobe, for x2 of 0.5 mV or more | at most 0 | 0 | tt | met | extracted integrator 1 |
| Model against transistors, every counted cycle: rms difference of x1 after one step of the model from the circuit's state and bit | at most 7 mV | 2.5376 mV | ff_hot | met | model and extracted integrator 1 |
| Model against transistors, every counted cycle: largest difference of x1 after one step of the model from the circuit's state and bit | at most 9 mV | 3.2879 mV | ff_hot | met | model and extracted integrator 1 |
| Model against transistors, every counted cycle: rms difference of x2 after one step of the model from the circuit's state and bit | at most 3 mV | 0.0801 mV | ff_hot | met | model and extracted integrator 1 |
| Model against transistors, every counted cycle: largest difference of x2 after one step of the model from the circuit's state and bit | at most 6.5 mV | 0.096 mV | ff_hot | met | model and extracted integrator 1 |
| Transistors, whole modulator from t = 0: largest abs(VGS), abs(VGD) or abs(VDS) of any device of a bootstrapped switch | at most 2.3 V | 2.111 V | ff_hot | met | extracted integrator 1 |
| Transistors: wrong comparator decisions for inputs down to 1 mV | at most 0 | 0 | tt | met | schematic |
| Transistors: wrong decisions down to 0.1 mV of the comparator under the loop's strobe, bias, supply and input conditions | at most 0 | 0 | tt | met | schematic |
| Transistors: strobe to settled y | at most 20 ns | 2.2 ns | ss_hot | met | schematic |
| Transistors, mismatch: phi1 rises only after phi2d has fallen, and phi2 only after phi1d | at least 0 ns | 1.1023 ns | ff_hot sample 4 | met | schematic |
| Transistors, mismatch: bias current after the three start-ups over its intended operating point | at least 0.9, at most 1.1 | 1 | ss_cold sample 2 | met | schematic |
| Transistors, mismatch: input-referred offset of the comparator under the loop's conditions | at most 20 mV | 10.281 mV | ss_cold sample 4 | met | schematic |
| Transistors, mismatch: OTA 1 output common-mode error with the outputs 0.25 V a side off vcm | at most 50 mV | 3.2897 mV | tt sample 2 | met | schematic |
| Transistors, mismatch: OTA 2 output common-mode error with the outputs 0.25 V a side off vcm | at most 50 mV | 23.167 mV | tt sample 1 | met | schematic |

The offset row is measured with the DAC pattern fixed at +1 -1 -1 +1; in the
modulator the bits can line up with the fs/2 chopper, and part of the
residual offset then does not cancel, so the converter's own offset can be
larger.

The rows after the specification's (from "phi1 rises only after phi2d") are
the project's own, for faults found in review and for block functions; the
mismatch rows run fixed-seed samples (8 for the clock generator and the bias,
6 for the comparator, 5 for each OTA). The four planted faults were caught:
fault_ota1 (a transposed sink width, by the ota1 common-mode row),
fault_layout_array (the n-side Cs1 bottom plates drawn on bp_p, by LVS),
fault_model_sndr (integrator 2's Cs2 given four units, by the model's SNDR)
and fault_rate_decode (a wrong fs/8 count, by the sequencer bench). The unit
tests apply a planted slip of their own to a copy of the model (integrator 2
stepping from this cycle's x1), and the replay rows catch it.

The modulator bench's supply power, from the same run, at each corner:

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Supply power (mW) | 1.0659 | 0.6720 | 1.0201 | 1.7602 |

The power row judges tt alone, as the specification states it.

The noise figure is an estimate, because ngspice has no periodic noise
analysis: OTA 1's thermal noise from .noise in its phi2 network, taken across
Ci1 and integrated to ten times the loop crossover, divided by OSR, plus
4kT/(OSR Cs1) with Cs1 the drawn sampling capacitors at the corner.

The run took 4784 s (79 min 44 s) in `make release` on two cores, within
the 100 minutes that a two-core machine allows, and 154.4 CPU-minutes in all
(doc/notes/simulation_time.md has the CPU time of every bench). That is over
the plan's simulation budget of 130 CPU-minutes for the whole check, and
each modulator deck took 15.0 to 19.6 CPU-minutes against 10. On the slower
cores of a later machine the default check, `JOBS=2 taskset -c 0,1 bash
.ci/run` on a clean clone of 4771b9c, took 9253 s (154 min 13 s) in
`make test` and 299.6 CPU-minutes, its modulator decks spanning the same
287,750 to 370,695 iterations as the release run's, so on that machine the
check does not fit two cores.

## Use

```
make typical   # the whole modulator at the typical corner, prints the charge-balance estimate
make test      # what CI runs: build, signoff run on every configuration, pending list, unit tests
make release   # build, signoff run --release on every configuration, pending list, unit tests
```

`CI_TARGET=release bash .ci/run` runs the release target in place of
`make test`, with everything that CI installs.

`make sndr-rates` runs the model's amplitude sweep at every chopper rate and
every corner (doc/notes/model.md has the result), `make plots` redraws the
datasheet's model curves from the sndr runs of the last signoff run, and
`make sine-headroom` runs the -6 dBFS sine over 1100 cycles at ss_cold
(doc/notes/cascode_margin.md). `make layout` draws integrator 1 with Magic into build/layout/integrator1.gds
(CI builds it before sign-off), and `make layout-png` redraws
doc/integrator1_layout.png from it. `make ron-sweep` sweeps the on-resistance
and the voltage stress of every switch type (doc/notes/clockgen_switches.md
has the result). `make -j2 crossings` runs each block's shortest bench at the
crossed corners of sweeps/crossed.toml, outside CI (doc/notes/crossings.md).

The project needs these tools on the path: `signoff` (the sign-off command of
this machine; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN
means every failure is on the pending list), ngspice, Yosys with read_slang,
Magic, tclsh with tcllib, GNU make, Icarus Verilog (iverilog and vvp),
Verilator with g++ (the model's records),
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (for the sequencer's
flow), and the sky130A PDK under `$PDK_ROOT`. The layout picture also needs
the klayout Python module of `$PYTHON_EXE`, and the model curves gnuplot
(Debian's gnuplot-nox, which `make plots` installs when it is missing).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for analog and logic |
| inp, inn | in | vcm +/- 0.5 V | signal |
| vrefp, vrefn | in | vcm +/- 0.5 V | reference, DAC levels +/-1.0 V differential |
| vcm | in | vdd/2 | output common mode of both OTAs |
| clk | in | 0 to vdd | 5.12 MHz master clock, 50 % duty |
| rst_n | in | 0 to vdd | reset, active low, held low for at least 32 clk cycles after power-up |
| rate1, rate0 | in | 0 to vdd | chopper rate: 00 fs/2, 01 fs/4, 10 fs/8, 11 fs/16 |
| dout | out | 0 to vdd | bitstream, set early in phi1 and held for one period |

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level kerchop |
| layout/ | Magic Tcl that draws integrator 1 (ota1, bootswitch, capacitor array, top cell) and its picture |
| rtl/ | chopper_seq.sv |
| model/ | the real-number model and its record bench, its replay bench and comparison against the transistor run, the block characterisation, the spectrum code, the SNDR bench, and the sequencer's self-checking bench and reset test |
| flow/ | Yosys synthesis script of the sequencer, and its OpenROAD flow (configuration, SDC, hooks and the script that runs it) |
| benches/ | ngspice decks |
| scripts/ | Tcl: netlist conversion, the finger merge of integrator 1's extraction, measurements, the modulator, noise and plot scripts, the bootstrapped switches' stress over the modulator run, switch sweep |
| signoff/ | configurations (kerchop, and integrator1 for the drawn block), locked limits, pending list |
| sweeps/ | configurations outside CI: the crossed corners, and the long sine and chopper-rate runs |
| tests/ | tests of the measurement and model scripts, cases/ with report texts they read, and faults/ with the planted faults and the model slip that the unit tests apply |
| doc/ | datasheet, design review table, design notes, layout picture and model curves |
