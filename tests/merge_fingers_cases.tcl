# MERGED FINGERS
# Sourced by tests/run.tcl, which defines check, check_error, $root and $work.
source [file join $root scripts merge_fingers.tcl]

# Three fingers of one device, drain and source alternating, with the edge
# fingers' larger diffusion on the outside; a fourth device shares the nets
# but not the gate, and a capacitor sits between them.
set fingers_netlist {* extracted
.subckt blk a b g h vdd
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=3 pd=8 as=1 ps=4 w=7 l=1
X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=7 l=1
X2 top a sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X3 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=3 ps=8 w=7 l=1
X4 a h b vdd sky130_fd_pr__pfet_01v8 ad=2 pd=6 as=2 ps=6 w=7 l=1
.ends blk}

proc fingers_line {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    error "no $name"
}

proc fingers_value {line key} {
    if {![regexp "\\y$key=(\\S+)" $line -> value]} { error "no $key in $line" }
    return $value
}

set merged [fingers::merge $fingers_netlist]
check "merged fingers: one device for three" {llength [regexp -all -inline {(?n)^X\d+ \S+ g } $merged]} 1
check "merged fingers: count" {fingers_value [fingers_line $merged X0] m} 3
check "merged fingers: mismatch area" {fingers_value [fingers_line $merged X0] mult} 3
check "merged fingers: drain area of net a, averaged" {fingers_value [fingers_line $merged X0] ad} [expr {(3 + 1 + 1) / 3.0}] 1e-5
check "merged fingers: source area of net b, averaged" {fingers_value [fingers_line $merged X0] as} [expr {(1 + 1 + 3) / 3.0}] 1e-5
check "merged fingers: drain perimeter" {fingers_value [fingers_line $merged X0] pd} [expr {(8 + 4 + 4) / 3.0}] 1e-5
check "merged fingers: width kept" {fingers_value [fingers_line $merged X0] w} 7
check "merged fingers: other gate kept apart" {fingers_line $merged X4} \
    "X4 a h b vdd sky130_fd_pr__pfet_01v8 ad=2 pd=6 as=2 ps=6 w=7 l=1"
check "merged fingers: capacitor and subcircuit lines kept in order" {
    lmap line [split $merged \n] {lindex $line 0}
} {* .subckt X0 X2 X4 .ends}

# Swapping drain and source of the first finger moves its areas with it.
set swapped [string map {"X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=3 pd=8 as=1 ps=4" "X0 b g a vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=3 ps=8"} $fingers_netlist]
check "merged fingers: orientation of a finger does not matter" {
    fingers_value [fingers_line [fingers::merge $swapped] X0] ad
} [expr {5 / 3.0}] 1e-5
set lines [split $fingers_netlist \n]
set reversed [join [lreplace $lines 2 5 [lindex $lines 5] [lindex $lines 4] [lindex $lines 3] [lindex $lines 2]] \n]
check "merged fingers: finger order does not matter" {
    string map {X3 X0} [fingers_line [fingers::merge $reversed] X3]
} [fingers_line $merged X0]

# A different length or bulk is a different device.
check "merged fingers: other length kept apart" {
    regexp -all {m=} [fingers::merge [string map {"ad=1 pd=4 as=3 ps=8 w=7 l=1" "ad=1 pd=4 as=3 ps=8 w=7 l=2"} $fingers_netlist]]
} 1
check "merged fingers: continuation lines joined" {
    fingers_value [fingers_line [fingers::merge [string map {" w=7 l=1\nX1" "\n+ w=7 l=1\nX1"} $fingers_netlist]] X0] m
} 3

check "merged fingers: same nets in another subcircuit stay there" {
    lmap line [split [fingers::merge [join [concat [split $fingers_netlist \n] [lmap line [lrange [split $fingers_netlist \n] 1 end] {string map {blk other X XB} $line}]] \n]] \n] {lindex $line 0}
} {* .subckt X0 X2 X4 .ends .subckt XB0 XB2 XB4 .ends}

check_error "merged fingers: no width" {fingers::merge [string map {"ps=6 w=7 l=1" "ps=6 l=1"} $fingers_netlist]} "no w in*"
check_error "merged fingers: garbled parameter" {fingers::merge [string map {"ad=2 pd=6" "ad=2 pd 6"} $fingers_netlist]} "unparsed parameter*"
check_error "merged fingers: a count already set" {fingers::merge [string map {"ps=6 w=7 l=1" "ps=6 w=7 l=1 m=2"} $fingers_netlist]} "m already set*"
check_error "merged fingers: no subcircuit" {fingers::merge "X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=7 l=1"} "device outside a subcircuit*"
check_error "merged fingers: empty netlist" {fingers::merge ""} "no subcircuit*"
check_error "merged fingers: missing file" {
    exec tclsh [file join $root scripts merge_fingers.tcl] [file join $work no_such.spice] [file join $work merged.spice]
} "*merge_fingers:*"
