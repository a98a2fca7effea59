# yosys -c flow/synth.tcl   (from the project root)
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/seq
file mkdir $out

read_liberty -lib $lib
read_slang rtl/chopper_seq.sv
synth -top chopper_seq -flatten

# MAPPING
# Multi-supply and probe cells are kept out, as in the stock sky130hd flow.
dfflibmap -liberty $lib
abc -liberty $lib -dont_use *lpflow* -dont_use *probe* -dont_use *_0
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

tee -o $out/chopper_seq.stat stat -liberty $lib
write_verilog -noattr $out/chopper_seq.v
write_json $out/chopper_seq.json
