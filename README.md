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
transistor-level run.

## Results

Every figure below is from the schematic (no layout is drawn yet) and comes
from one run: `bash .ci/run` on a clean clone of commit 18219bd, which ran
`signoff run signoff/kerchop.toml` whole at the four corners of the
specification (tt 1.8 V 27 C, ss_cold 1.62 V -40 C, ss_hot 1.62 V 125 C,
ff_hot 1.98 V 125 C). Its verdict was SIGNOFF OPEN: the design is not signed
off, and every row that failed stands in signoff/pending. Every transistor
row was met. The open rows are those of the model and of the sequencer's
bench and flow, which are not built yet.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| Charge-balance error, +1/4 FS, 200 cycles, typical | at most 0.5 %FS | 0.0044 %FS | tt | met |
| Charge-balance error, every corner | at most 0.5 %FS | 0.0093 %FS | ff_hot | met |
| Integrator 1 headroom to either rail | at least 0.2 V | 0.300 V | ss_cold | met |
| Integrator 2 headroom to either rail | at least 0.2 V | 0.584 V | ss_cold | met |
| Supply power | at most 1.7 mW | 1.061 mW | tt | met |
| OTA 1 DC gain | at least 55 dB | 64.1 dB | ff_hot | met |
| OTA 2 DC gain | at least 55 dB | 64.4 dB | ff_hot | met |
| OTA 1 phase margin, worse phase state | at least 60 deg | 80.4 deg | ss_cold | met |
| OTA 2 phase margin, worse phase state | at least 60 deg | 83.2 deg | ff_hot | met |
| OTA 1 CMFB phase margin | at least 60 deg | 90.6 deg | ff_hot | met |
| OTA 2 CMFB phase margin | at least 60 deg | 87.1 deg | tt | met |
| Bias start-up ratio, worst of three start-ups | 0.9 to 1.1 | 0.99998 | tt | met |
| Offset of the chopped integrator 1, 20 mismatch samples | at most 500 uV | 223 uV | ss_cold | met |
| Noise estimate, OTA 1 thermal plus kT/C, 20 kHz | at most 15 uVrms | 14.3 uVrms | ff_hot | met |
| Model peak SNDR | at least 80 dB | | | model not built |
| Model dynamic range (stretch) | at least 86 dB | | | model not built |
| Model against transistors | at most 0.2 %FS | | | model not built |
| Sequencer bench, reset test, setup, hold, routing | | | | not built |

The configuration adds rows of its own for faults found in review and for
block functions:

| Row | Limit | Worst | At |
|---|---|---|---|
| phi1 rises after phi2d falls (clockgen) | at least 0 ns | 1.21 ns | ff_hot |
| y changes after phi2d falls (modulator) | at least 0 ns | 1.40 ns | tt |
| OTA 1 output common-mode shift, outputs 0.25 V a side | at most 30 mV | 27.6 mV | ff_hot |
| OTA 2 output common-mode shift, outputs 0.25 V a side | at most 30 mV | 24.5 mV | ff_hot |
| Wrong comparator decisions, inputs down to 1 mV | 0 | 0 | every corner |
| Comparator strobe to settled y | at most 20 ns | 2.25 ns | ss_hot |

The noise figure is an estimate, because ngspice has no periodic noise
analysis: OTA 1's thermal noise from .noise in its phi2 network, taken across
Ci1 and integrated to ten times the loop crossover, divided by OSR, plus
4kT/(OSR Cs1) with Cs1 measured at the corner. At ff_hot the OTA term is
10.3 uVrms and the kT/C term 9.9 uVrms.

The CI run took 8 minutes of wall time and about 49 CPU-minutes on 8 cores.

## Use

```
make typical   # the whole modulator at the typical corner, prints the charge-balance estimate
make test      # what CI runs: build, signoff run on every configuration, pending list, unit tests
```

`make ron-sweep` sweeps the on-resistance of every switch type at ss_cold and
tt (doc/notes/clockgen_switches.md has the result).

The project needs these tools on the path: `signoff` (the sign-off command of
this machine; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN
means every failure is on the pending list), ngspice, Yosys with read_slang,
tclsh with tcllib, GNU make, and the sky130A PDK under `$PDK_ROOT`.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for analog and logic |
| inp, inn | in | vcm +/- 0.5 V | signal |
| vrefp, vrefn | in | vcm +/- 0.5 V | reference, DAC levels +/-1.0 V differential |
| vcm | in | vdd/2 | output common mode of both OTAs |
| clk | in | 0 to vdd | 5.12 MHz master clock, 50 % duty |
| rst_n | in | 0 to vdd | reset, active low, held low for at least 16 clk cycles after power-up |
| rate1, rate0 | in | 0 to vdd | chopper rate: 00 fs/2, 01 fs/4, 10 fs/8, 11 fs/16 |
| dout | out | 0 to vdd | bitstream, set early in phi1 and held for one period |

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level kerchop |
| rtl/ | chopper_seq.sv |
| flow/ | Yosys synthesis script of the sequencer |
| benches/ | ngspice decks |
| scripts/ | Tcl: netlist conversion, measurements, noise bench, switch sweep |
| signoff/ | configuration, locked limits, pending list |
| tests/ | tests of the measurement scripts |
| doc/ | design review table and design notes |
