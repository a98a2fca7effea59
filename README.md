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
it simulates its extracted netlist.

## Results

@RESULTS@

## Use

```
make typical   # the whole modulator at the typical corner, prints the charge-balance estimate
make test      # what CI runs: build, signoff run on every configuration, pending list, unit tests
```

`make layout` draws integrator 1 with Magic into build/layout/integrator1.gds
(CI builds it before sign-off), and `make layout-png` redraws
doc/integrator1_layout.png from it. `make ron-sweep` sweeps the on-resistance
and the voltage stress of every switch type (doc/notes/clockgen_switches.md
has the result). `make -j2 crossings` runs each block's shortest bench at the
crossed corners of sweeps/crossed.toml, outside CI (doc/notes/crossings.md).

The project needs these tools on the path: `signoff` (the sign-off command of
this machine; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN
means every failure is on the pending list), ngspice, Yosys with read_slang,
Magic, tclsh with tcllib, GNU make, and the sky130A PDK under `$PDK_ROOT`.
The layout picture also needs the klayout Python module of `$PYTHON_EXE`.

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
| layout/ | Magic Tcl that draws integrator 1 (ota1, bootswitch, capacitor array, top cell) and its picture |
| rtl/ | chopper_seq.sv |
| flow/ | Yosys synthesis script of the sequencer |
| benches/ | ngspice decks |
| scripts/ | Tcl: netlist conversion, measurements, noise bench, switch sweep |
| signoff/ | configurations (kerchop, and integrator1 for the drawn block), locked limits, pending list |
| sweeps/ | configuration of the crossed corners, outside CI |
| tests/ | tests of the measurement scripts, and faults/ with the planted faults |
| doc/ | design review table, design notes, layout picture |
