# SWITCH STRESS
# Sourced by tests/run.tcl, which defines check, check_error, $root and $work.
source [file join $root scripts switch_stress.tcl]

# One schematic switch (xdut.xs) and one in an extracted block (xdut.xblk),
# whose devices are anonymous and whose channel terminals are swapped.
set stress_cell {
.subckt bootswitch in out on vdd vss
XMS in gate out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XM3 gate on top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ boost
XCB top gate sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends bootswitch
}
set stress_deck {stress test deck
vdd vdd 0 1.8
xdut in x1 on vdd sub pair
.control
save v(x1)
run
.endc
}
set stress_pair {
.subckt pair in x1 on vdd vss
Xs in x1 on vdd vss bootswitch
Xblk x1 on vdd vss blk
.ends pair
}
set stress_extracted {
.subckt blk in on vdd vss
X1 load xsw_gate in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X2 xsw_gate on xsw_top
+ xsw_top sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 load vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends blk
}
set stress_schematic {
.subckt blk in on vdd vss
Xsw in load on vdd vss bootswitch
XCl load vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends blk
}

set stress_texts [list $stress_cell $stress_pair $stress_extracted]
set stress_switches {}
check "stress, switches found" {
    set stress_switches [stress::switches $stress_deck $stress_texts [list $stress_schematic $stress_cell]]
    lmap switch $stress_switches {dict get $switch switch}
} {xdut.xs xdut.xblk.xsw}
check "stress, main switch of the schematic instance" {dict get [lindex $stress_switches 0] main} xdut.xs.xms
check "stress, main switch of the extracted instance" {dict get [lindex $stress_switches 1] main} xdut.xblk.x1
check "stress, extracted terminals" {lrange [lindex [dict get [lindex $stress_switches 1] devices] 1] 2 5} \
    {xdut.xblk.xsw_gate on xdut.xblk.xsw_top xdut.xblk.xsw_top}
check "stress, saved nodes" {stress::nodes $stress_switches} \
    {in on sub x1 xdut.xblk.load xdut.xblk.xsw_gate xdut.xblk.xsw_top xdut.xs.gate xdut.xs.top}
check "stress, save command" {string match "save v(in) v(on) *\n+ * v(xdut.xs.top)" [dict get [stress::control $stress_switches s.dat] save]} 1
check "stress, wrdata command" {string match "wrdata s.dat v(in) *" [dict get [stress::control $stress_switches s.dat] write]} 1

# TABLE
# Worst |VGS| on xdut.xs.xms at 1 us, |VGD| on xdut.xblk.x1 at 2 us (its
# source and drain swapped would read 2.1 V), |VDS| and the PMOS junction
# on xdut.xs.xm3 at 0. The substrate net sub rises to 50 mV at 2 us, so a
# gate-to-bulk figure that ignores the bulk reads 2.9 V instead of 2.85 V.
proc stress_table {path {names {}} {rows {}}} {
    if {$names eq ""} {
        set names {time v(in) v(x1) v(on) v(vdd) v(xdut.xs.gate) v(xdut.xs.top) v(xdut.xblk.load) v(xdut.xblk.xsw_gate) v(xdut.xblk.xsw_top) v(sub)}
    }
    if {$rows eq ""} {
        set rows {
            {0    0.5 0.5 0.0 1.8 0.0 1.8 0.4  0.0 1.75 0.0}
            {1e-6 0.6 0.3 1.8 1.8 2.5 2.5 0.2  2.0 2.1  0.0}
            {2e-6 0.9 0.8 1.8 1.8 2.6 2.7 0.55 2.9 2.8  0.05}
            {3e-6 0.5 0.5 0.0 1.8 0.1 1.8 0.5  0.0 1.78 0.0}
        }
    }
    set text [join $names]\n
    foreach row $rows { append text [join $row]\n }
    write_file $path $text
    return [measure::read_table $path]
}
set stress_path [file join $work stress.dat]
set stress_worst {}
check "stress, figures run" {set stress_worst [stress::figures [stress_table $stress_path] $stress_switches]; dict size $stress_worst} 6
proc stress_pick {worst kind} {
    set figure [dict get $worst $kind]
    set where [expr {[dict exists $figure device] ? [dict get $figure device] : [dict get $figure node]}]
    return [list [format %.6f [dict get $figure value]] $where [format %.3g [dict get $figure time]]]
}
check "stress, |VGS|" {stress_pick $stress_worst vgs} {2.200000 xdut.xs.xms 1e-06}
check "stress, |VGD|" {stress_pick $stress_worst vgd} {2.350000 xdut.xblk.x1 2e-06}
check "stress, |VDS|" {stress_pick $stress_worst vds} {1.800000 xdut.xs.xm3 0}
check "stress, PMOS junction against its n-well" {stress_pick $stress_worst junction} {1.800000 xdut.xs.xm3 0}
check "stress, boosted net" {stress_pick $stress_worst boost} {2.900000 xdut.xblk.xsw_gate 2e-06}
check "stress, gate to bulk while conducting" {stress_pick $stress_worst gate_bulk} {2.850000 xdut.xblk.x1 2e-06}
check "stress, worst switch named" {dict get $stress_worst vgd switch} xdut.xblk.xsw
check "stress, same worsts with the switches reversed" {
    set reversed [stress::figures [measure::read_table $stress_path] [lreverse $stress_switches]]
    lmap kind {vgs vgd vds junction boost gate_bulk} {stress_pick $reversed $kind}
} [lmap kind {vgs vgd vds junction boost gate_bulk} {stress_pick $stress_worst $kind}]
check "stress, |VDS| from 1.5 us on" {
    stress_pick [stress::figures [measure::read_table $stress_path] $stress_switches 1.5e-6] vds
} {1.780000 xdut.xblk.x2 3e-06}
check_error "stress, one row from 3 us on" {stress::figures [measure::read_table $stress_path] $stress_switches 3e-6} \
    "the table has fewer than two rows*"
check "stress, windows give the figures of each start alone" {
    set table [measure::read_table $stress_path]
    expr {[stress::windows $table $stress_switches {0.0 1.5e-6}]
          eq [list [stress::figures $table $stress_switches] [stress::figures $table $stress_switches 1.5e-6]]}
} 1
check_error "stress, windows with a start past the table" {
    stress::windows [measure::read_table $stress_path] $stress_switches {0.0 3e-6}
} "the table has fewer than two rows from 3e-6 s"
check "stress, peak rising" {stress::peak {1.0 3.0 2.0}} {3.0 1}
check "stress, peak falling" {stress::peak {3.0 1.0 2.0}} {3.0 0}
check "stress, peak, first of equal values" {stress::peak {2.0 2.0 1.0}} {2.0 0}

# With the input at 1.9 V at 2 us the NMOS main switch has the larger junction.
check "stress, NMOS junction against its p-well" {
    stress_pick [stress::figures [stress_table [file join $work stress_nmos.dat] {} {
        {0    0.5 0.5 0.0 1.8 0.0 1.8 0.4  0.0 1.75 0.0}
        {1e-6 0.6 0.3 1.8 1.8 2.5 2.5 0.2  2.0 2.1  0.0}
        {2e-6 1.9 0.8 1.8 1.8 2.6 2.7 0.55 2.9 2.8  0.05}
        {3e-6 0.5 0.5 0.0 1.8 0.1 1.8 0.5  0.0 1.78 0.0}
    }] $stress_switches] junction
} {1.850000 xdut.xs.xms 2e-06}
check "stress, report line" {lindex [split [stress::report $stress_worst] \n] 0} "switch_vgs_max_v = 2.2000"
check "stress, figure lines alone" {llength [split [stress::figures_text $stress_worst] \n]} 6
check "stress, figure lines start with the first figure" {lindex [split [stress::figures_text $stress_worst] \n] 0} "switch_vgs_max_v = 2.2000"
check "stress, worst terminal pair is VGS" {stress::terminal_worst {vgs {value 2.2} vgd {value 1.9} vds {value 1.7}}} 2.2 1e-12
check "stress, worst terminal pair is VDS" {stress::terminal_worst {vgs {value 1.2} vgd {value 1.9} vds {value 2.1}}} 2.1 1e-12
check_error "stress, worst without VGD" {stress::terminal_worst {vgs {value 1.2} vds {value 2.1}}} "*vgd*"

# A gate that stays below its channel never conducts.
check_error "stress, no conducting main switch" {
    stress::figures [stress_table [file join $work stress_off.dat] {} {
        {0    0.5 0.5 0.0 1.8 0.0 1.8 0.4 0.0 1.75 0.0}
        {1e-6 0.5 0.5 0.0 1.8 0.8 1.8 0.4 0.7 1.75 0.0}
    }] $stress_switches
} "no main switch conducts*"

# BAD INPUT
check_error "stress, table without a column" {
    stress::figures [stress_table [file join $work stress_short.dat] {time v(in) v(x1)} {{0 0 0} {1e-6 0 0}}] $stress_switches
} "no column v(on)*"
check_error "stress, unparsed value" {
    stress_table [file join $work stress_bad.dat] {time v(in)} {{0 0.5} {1e-6 0.5V}}
} "*'0.5V' is not a number"
check_error "stress, netlist without the instance" {
    stress::switches $stress_deck [list $stress_cell [string map {"Xs in x1 on vdd vss bootswitch" ""} $stress_pair] $stress_extracted] {}
} "no instance of bootswitch*"
check_error "stress, extraction without the switch" {
    stress::switches $stress_deck [list $stress_cell $stress_pair [string map {xsw_ other_} $stress_extracted]] \
        [list $stress_schematic $stress_cell]
} "switch xdut.xblk.xsw has no devices"
check_error "stress, extraction one device short" {
    stress::switches $stress_deck [list $stress_cell $stress_pair [string map {"X1 load" "*X1 load"} $stress_extracted]] \
        [list $stress_schematic $stress_cell]
} "switch xdut.xblk.xsw has 1 MOSFETs, bootswitch has 2"
check_error "stress, missing netlist text" {stress::switches $stress_deck [list $stress_cell $stress_pair] {}} \
    "xdut.xblk uses blk, which is neither*"
check_error "stress, no switch cell" {stress::switches $stress_deck [list $stress_pair $stress_extracted] {}} \
    "no subcircuit bootswitch*"
check_error "stress, wrong node count" {
    stress::switches $stress_deck [list $stress_cell [string map {"vdd vss bootswitch" "vdd bootswitch"} $stress_pair] $stress_extracted] {}
} "xdut.xs has 4 nodes, subcircuit bootswitch has 5 ports"
