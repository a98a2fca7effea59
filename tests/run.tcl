# tclsh tests/run.tcl
# Tests of the project's own measurement scripts.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

set passed 0
set failed 0
set failures {}

proc check {name script expected {tolerance 0}} {
    global passed failed failures
    if {[catch {uplevel 1 $script} result]} {
        incr failed
        lappend failures "$name: raised '$result'"
        return
    }
    if {[string is double -strict $expected] && [string is double -strict $result]} {
        set ok [expr {abs($result - $expected) <= $tolerance}]
    } else {
        set ok [expr {$result eq $expected}]
    }
    if {$ok} {
        incr passed
    } else {
        incr failed
        lappend failures "$name: got $result, expected $expected"
    }
}

proc check_error {name script pattern} {
    global passed failed failures
    if {[catch {uplevel 1 $script} result]} {
        if {[string match $pattern $result]} {
            incr passed
        } else {
            incr failed
            lappend failures "$name: error '$result' does not match '$pattern'"
        }
    } else {
        incr failed
        lappend failures "$name: no error, returned '$result'"
    }
}

set work [file join $root build tests]
file delete -force $work
file mkdir $work

interp alias {} write_file {} measure::write_file

# IDEAL MODULATOR
# Second-order Boser-Wooley loop with a1 = b1 = 1/4, a2 = 1/2, b2 = 1/4.
# Returns bits for cycles 0..N-1, and x1 and x2 for cycles 0..N.
proc ideal_modulator {vin cycles {offset 0.0} {start 0.0}} {
    set x1 $start
    set x2 0.0
    set bits {}
    set states [list $x1]
    set second [list $x2]
    for {set n 0} {$n < $cycles} {incr n} {
        set bit [expr {$x2 >= 0 ? 1 : -1}]
        set x2 [expr {$x2 + 0.5 * $x1 - 0.25 * $bit}]
        set x1 [expr {$x1 + 0.25 * ($vin + $offset - $bit)}]
        lappend bits $bit
        lappend states $x1
        lappend second $x2
    }
    return [list $bits $states $second]
}

# CHARGE BALANCE
check "charge balance, hand case" {measure::charge_balance {1 -1 1} {0 0.1 -0.05 0.2} 0.25 1.0} 0.6 1e-12
lassign [ideal_modulator 0.25 200] bits states
check "charge balance, ideal loop at +1/4 FS" {measure::charge_balance $bits $states 0.25 1.0} 0.25 1e-12
lassign [ideal_modulator -0.3 200] bits states
check "charge balance, ideal loop at -0.3 V" {measure::charge_balance $bits $states 0.25 1.0} -0.3 1e-12
check_error "charge balance, x1 one short" {measure::charge_balance {1 -1} {0 0.1} 0.25 1.0} "need 3 x1 samples*"
check_error "charge balance, bad bit" {measure::charge_balance {1 0} {0 0.1 0.2} 0.25 1.0} "bit '0'*"

# ERROR
check "error above" {measure::error_pct 0.2525 0.25 1.0} 0.25 1e-9
check "error below" {measure::error_pct 0.2475 0.25 1.0} 0.25 1e-9
check "error of a negative input" {measure::error_pct -0.26 -0.25 1.0} 1.0 1e-9
check_error "error, zero full scale" {measure::error_pct 0.1 0.1 0} "full scale*"

# OFFSET
# Leaky integrator of finite gain A = 562 (55 dB), driven by the DAC pattern
# +1, -1, -1, +1 from x1 = 0, whose x1 mean is zero, so the leak reads as no
# offset.
proc leaky_trace {offset gain pattern cycles} {
    set a1 0.25
    set x1 0.0
    set trace [list $x1]
    for {set n 0} {$n < $cycles} {incr n} {
        set dac [lindex $pattern [expr {$n % [llength $pattern]}]]
        set x1 [expr {(1.0 - $a1 / $gain) * $x1 + $a1 * ($dac + $offset)}]
        lappend trace $x1
    }
    return $trace
}
check "offset, leaky trace, 0 uV" {expr {[measure::offset [leaky_trace 0.0 562 {1 -1 -1 1} 32] 0.25] * 1e6}} 0.0 5.0
check "offset, leaky trace, +300 uV" {expr {[measure::offset [leaky_trace 300e-6 562 {1 -1 -1 1} 32] 0.25] * 1e6}} 300.0 15.0
check "offset, leaky trace, -300 uV reads its magnitude" {expr {[measure::offset [leaky_trace -300e-6 562 {1 -1 -1 1} 32] 0.25] * 1e6}} 300.0 15.0
check "offset, pattern +1 +1 -1 -1 leaks into the figure" {
    expr {[measure::offset [leaky_trace 0.0 562 {1 1 -1 -1} 32] 0.25] * 1e6 > 100.0}
} 1
check_error "offset, one sample" {measure::offset {0.1} 0.25} "need at least two*"
check "drift keeps its sign" {expr {[measure::drift [leaky_trace -300e-6 562 {1 -1 -1 1} 32] 0.25] * 1e6}} -300.0 15.0

# WORST
check "max, rising order" {measure::worst {1 2 3} max} 3
check "max, falling order" {measure::worst {3 2 1} max} 3
check "min, rising order" {measure::worst {1 2 3} min} 1
check "min, falling order" {measure::worst {3 2 1} min} 1
check "furthest from one, high first" {measure::worst {1.08 0.95} far_from_one} 1.08
check "furthest from one, low first" {measure::worst {0.95 1.08} far_from_one} 1.08
check "furthest from one, zero current" {measure::worst {1.0 0.0 1.05} far_from_one} 0.0
check_error "worst of nothing" {measure::worst {} max} "no values"

# WAVEFORMS
set ramp_t {0 1 2 3 4}
set ramp_v {0 1 0 1 0}
check "rising crossings" {measure::crossings $ramp_t $ramp_v 0.25 rise} {0.25 2.25}
check "falling crossings" {measure::crossings $ramp_t $ramp_v 0.25 fall} {1.75 3.75}
check_error "crossings, bad direction" {measure::crossings $ramp_t $ramp_v 0.5 up} "direction*"
check "sample" {measure::sample $ramp_t $ramp_v {0.5 2.75}} {0.5 0.75}
check_error "sample outside" {measure::sample $ramp_t $ramp_v {5.0}} "*outside*"
check "rail margin" {measure::rail_margin {0 1 2 3} {0.1 0.5 1.6 0.9} 0 1.8 1} 0.2 1e-12
check "rail margin ignores the reset" {measure::rail_margin {0 1 2 3} {0.01 0.5 1.5 0.9} 0 1.8 1} 0.3 1e-12
check "average of a ramp" {measure::average {0 1 2} {0 1 2} 0 2} 1.0 1e-12
check "average of a part window" {measure::average {0 1 2} {0 1 2} 0.5 1.5} 1.0 1e-12

# NOISE
# A resistor's noise through an RC low-pass integrates to kT/C.
set boltzmann 1.380649e-23
set kelvin 300.0
set resistance 10e3
set capacitance 1e-12
set frequencies {}
set densities {}
for {set k 0} {$k <= 800} {incr k} {
    set f [expr {10.0 ** (2.0 + $k / 100.0)}]
    lappend frequencies $f
    lappend densities [expr {sqrt(4 * $boltzmann * $kelvin * $resistance) / sqrt(1 + (2 * 3.141592653589793 * $f * $resistance * $capacitance)**2)}]
}
set ktc [expr {sqrt($boltzmann * $kelvin / $capacitance)}]
check "noise of RC equals kT/C" {expr {[measure::integrate_noise $frequencies $densities 1e10] / $ktc}} 1.0 0.05
# The same through ngspice: .noise of a 10 kohm resistor into 1 pF at 27 C,
# written and read as the noise bench does.
set rc_dir [file join $work rc]
file mkdir $rc_dir
write_file [file join $rc_dir rc.sp] "rc noise
vin in 0 dc 0 ac 1
r1 in out 10k
c1 out 0 1p
.options temp=27
.control
noise v(out) vin dec 50 1 100g 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat all
.endc
.end
"
proc rc_noise {directory} {
    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b rc.sp > rc.log 2>@1} message]
    cd $here
    if {$status} { error "ngspice failed: $message" }
    set table [measure::read_table [file join $directory noise.dat]]
    return [measure::integrate_noise [measure::column $table frequency] [measure::column $table onoise_spectrum] 1e11]
}
check "ngspice noise of RC equals kT/C" {expr {[rc_noise $rc_dir] / sqrt($boltzmann * 300.15 / 1e-12)}} 1.0 0.05
check "noise of a flat density" {measure::integrate_noise {0 100} {1e-6 1e-6} 100} 1e-5 1e-12
check "noise stops at the limit" {measure::integrate_noise {0 100 200} {1e-6 1e-6 1e-6} 100} 1e-5 1e-12
check_error "noise, limit beyond data" {measure::integrate_noise {0 100} {1e-6 1e-6} 1000} "*lies above*"
check_error "noise, falling frequencies" {measure::integrate_noise {0 100 50} {1 1 1} 60} "*not increasing*"

# A single-pole high-pass 1/(1+T) with T = fc/(jf) reaches 1/sqrt(2) at fc.
set frequencies {}
set responses {}
for {set k 0} {$k <= 400} {incr k} {
    set f [expr {10.0 ** (3.0 + $k / 50.0)}]
    lappend frequencies $f
    lappend responses [expr {$f / sqrt($f * $f + 4e7 * 4e7)}]
}
check "crossover of a one-pole loop" {expr {[measure::first_reach $frequencies $responses [expr {1 / sqrt(2.0)}]] / 4e7}} 1.0 0.01
check_error "crossover never reached" {measure::first_reach {1 10 100} {0.1 0.2 0.3} 0.5} "*never reaches*"
check_error "crossover, starts above" {measure::first_reach {1 10 100} {0.9 0.95 1} 0.5} "*starts above*"

# NOISE BENCH NETLISTS
source [file join $root scripts noise.tcl]
set schematic_text "XCs_p1 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_p2 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi_p1 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs_n1 tp_n bp_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66"
check "Cs1 units of a schematic" {llength [cs1_lines $schematic_text]} 2
set drawn_text ".subckt integrator1 inp inn x1p x1n
X0 xota_xcore_tail xota_xcore_gate1 xota_xcore_fold1 xota_xcore_tail sky130_fd_pr__pfet_01v8 w=10 l=0.2
X1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1
X2 s_p p2 tp_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X3 tp_p bp_p sky130_fd_pr__cap_mim_m3_1
+ w=15.66 l=15.66
X4 bp_p tp_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
C0 tp_p vss 1.2f
.ends"
check "Cs1 of a drawn netlist, continued line" {lrange [lindex [cs1_lines $drawn_text] 0] 3 end} {sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66}
check "Cs1 of a drawn netlist, plates in order" {llength [cs1_lines $drawn_text]} 1
check_error "Cs1 missing" {cs1_lines "XCi_p1 s_p x1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66"} "no Cs1*"
check "OTA transistors of a drawn netlist" {ota_devices $drawn_text} {x0 x1}
check_error "OTA transistors missing" {ota_devices "X2 s_p p2 tp_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15"} "no OTA1*"
write_file [file join $work drawn.spice] "* cells\n$drawn_text\n"
write_file [file join $work leaf.spice] "* cells\n.subckt ota1 a b\n.ends\n"
check "a drawn integrator1 is found" {dict get [integrator1 [file join $work drawn.spice] $root] drawn} 1
check "the schematic integrator1 is included otherwise" {
    dict get [integrator1 [file join $work leaf.spice] $root] includes
} [list [file join $root spice integrator1.spice]]
check_error "integrator1, missing netlist" {integrator1 [file join $work none.spice] $root} "cannot read*"

# TABLES
write_file [file join $work good.dat] "time v(a) i(vdd)\n0 1 2\n1e-9 1.5 -2e-3\n"
check "table column" {measure::column [measure::read_table [file join $work good.dat]] *a*} {1 1.5}
write_file [file join $work repeated.dat] "frequency frequency v(a)\n1 1 2\n10 10 3\n"
check "table keeps the first of a repeated column" {measure::column [measure::read_table [file join $work repeated.dat]] frequency} {1 10}
check_error "table, missing file" {measure::read_table [file join $work none.dat]} "cannot read*"
write_file [file join $work garbled.dat] "time v(a)\n0 1\n1e-9 abc\n"
check_error "table, garbled number" {measure::read_table [file join $work garbled.dat]} "*'abc' is not a number"
write_file [file join $work short.dat] "time v(a)\n0 1\n1e-9\n"
check_error "table, short row" {measure::read_table [file join $work short.dat]} "*1 fields, expected 2"
check_error "table, missing column" {measure::column [measure::read_table [file join $work good.dat]] *b*} "expected one column*"

# CYCLE SHAPE
# Points of one synthetic clock period as the benches write them, each
# {time_offset x1 p1 p2d}, with phases as 0 or 1. p1 falls at 0.5P - 7.5 ns
# and p2d crosses mid-supply at 0.5P - 0.5 ns. kick is added to x1 from
# 0.5P - 5 ns to 0.5P - 1.5 ns, where integrator 2's switches kick it after
# p1d falls, so a read 1 ns before p2d rises lands inside it. ring {peak
# overshoot} puts a kick of peak at 5 ns into phi1 and one of overshoot the
# other way at 15 ns, both back by 30 ns.
proc cycle_points {x x_next kick {ring {0.0 0.0}}} {
    set period 195.3125e-9
    set half [expr {0.5 * $period}]
    lassign $ring peak overshoot
    return [list \
        [list 1e-10 $x 1 0] \
        [list 5e-9 [expr {$x + $peak}] 1 0] \
        [list 15e-9 [expr {$x - ($peak < 0 ? -1 : 1) * $overshoot}] 1 0] \
        [list 30e-9 $x 1 0] \
        [list [expr {$half - 8e-9}] $x 1 0] \
        [list [expr {$half - 7e-9}] $x 0 0] \
        [list [expr {$half - 5e-9}] [expr {$x + $kick}] 0 0] \
        [list [expr {$half - 1.5e-9}] [expr {$x + $kick}] 0 0] \
        [list [expr {$half - 1e-9}] $x 0 0] \
        [list $half $x 0 1] \
        [list [expr {0.9 * $period}] $x_next 0 1] \
        [list [expr {$period - 2e-9}] $x_next 0 0]]
}

# CYCLE READS
set shape_t {}
set shape_p1 {}
set shape_p2d {}
set shape_reset {}
for {set n 0} {$n < 4} {incr n} {
    foreach point [cycle_points 0.0 0.0 0.0] {
        lassign $point offset x p1 p2d
        lappend shape_t [expr {$n * 195.3125e-9 + $offset}]
        lappend shape_p1 [expr {1.8 * $p1}]
        lappend shape_p2d [expr {1.8 * $p2d}]
        lappend shape_reset [expr {$n < 1 ? 1.8 : 0.0}]
    }
}
check "cycle reads sit before the p1 fall" {
    lassign [lindex [measure::cycle_times $shape_t $shape_p1 $shape_p2d $shape_reset 0.9 1e-9 2] 1] first second
    expr {abs($first - (195.3125e-9 * 1.5 - 8.5e-9)) + abs($second - (195.3125e-9 * 2.5 - 8.5e-9))}
} 0.0 1e-15
set flat_p1 [lrepeat [llength $shape_p1] 1.8]
check_error "cycle reads, p1 never falls" {measure::cycle_times $shape_t $flat_p1 $shape_p2d $shape_reset 0.9 1e-9 2} "no fall of p1*"
check_error "cycle reads, too few cycles" {measure::cycle_times $shape_t $shape_p1 $shape_p2d $shape_reset 0.9 1e-9 5} "only 3 phi2*"

# COMMON MODE
check "common mode, high first" {measure::common_mode_error {0 1} {1.0 0.9} {0.9 0.9} 0.9 {0 1}} 0.05 1e-12
check "common mode, high last" {measure::common_mode_error {0 1} {0.9 1.0} {0.9 0.9} 0.9 {0 1}} 0.05 1e-12
check "common mode below the level" {measure::common_mode_error {0 1} {0.8 0.9} {0.9 0.88} 0.9 {0 1}} 0.05 1e-12

# EXCURSION
check "excursion, peak up then overshoot down" {format "%.6f %.6f" {*}[measure::excursion {0 1 2 3 4} {0 0.5 -0.1 0.02 0} 0 4 0.0]} "0.500000 0.100000"
check "excursion, peak down then overshoot up" {format "%.6f %.6f" {*}[measure::excursion {0 1 2 3 4} {0 -0.5 0.1 -0.02 0} 0 4 0.0]} "-0.500000 0.100000"
check "excursion, a dip ahead of the peak is no overshoot" {format "%.6f %.6f" {*}[measure::excursion {0 1 2 3 4} {1.0 0.8 1.5 1.3 1.0} 0 4 1.0]} "0.500000 0.000000"
check_error "excursion, empty window" {measure::excursion {0 1 2} {0 1 0} 2 1 0.0} "empty excursion window"
check_error "excursion, window outside the waveform" {measure::excursion {0 1 2} {0 1 0} 1 3 0.0} "*outside the waveform"

# SOLVER COUNTS
set rusage "Total iterations = 4100\nTransient iterations = 4000\nTransient timepoints = 700\nTransient iterations for the last time point = 0\n"
check "solver counts" {dict get [measure::solver_counts $rusage] iterations} 4000
check "solver timepoints" {dict get [measure::solver_counts $rusage] timepoints} 700
check_error "solver counts missing" {measure::solver_counts "Total iterations = 4100\n"} "no 'Transient iterations' line*"

# MODULATOR POST SCRIPT
# A synthetic run of the ideal loop, written as the bench writes it: reset
# released on a clk edge, 1 mA from 1.8 V. Options: late_y moves each new bit
# into the second half of phi2, inside p2d; kick is added after p1d falls on
# the cycles in kicked; x1_cm and x2_cm are dicts of common-mode shifts by
# cycle; start is the state that reset leaves on x1. With x2 set, x2 follows
# the ideal loop in place of a fixed 0.1 V, and the bits of the counted
# cycles in against go the other way.
proc synthetic_run {path vin cycles args} {
    array set option {late_y 0 kick 0.0 kicked {} x1_cm {} x2_cm {} start 0.0 sum_cm {} ring {} cascode {} x2 0 against {}}
    array set option $args
    lassign [ideal_modulator $vin [expr {$cycles + 4}] 0.0 $option(start)] bits states second
    set period 195.3125e-9
    set vdd 1.8
    set rows [list "time v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.y) v(xdut.p1) v(xdut.p2d) v(xdut.int_reset) v(xdut.xint1.s_p) v(xdut.xint1.s_n) v(xdut.vcmi) v(inp_s) v(inn_s) v(vdd_src) i(vdd) v(xdut.xint1.xota_xcore_srcp) v(xdut.xint1.xota_xcore_srcn) v(xdut.xint1.xota_xcore_cascp) v(xdut.xint1.xota_xcore_cascn)"]
    set release [expr {2.0 * $period + 1e-9}]
    for {set n 0} {$n < [llength $bits]} {incr n} {
        set counted [expr {$n - 2}]
        set bit [lindex $bits $n]
        if {$counted in $option(against)} { set bit [expr {-$bit}] }
        set y [expr {$bit > 0 ? $vdd : 0.0}]
        set next_bit [lindex $bits [expr {min($n + 1, [llength $bits] - 1)}]]
        set y_late [expr {$option(late_y) ? ($next_bit > 0 ? $vdd : 0.0) : $y}]
        set kick [expr {$counted in $option(kicked) ? $option(kick) : 0.0}]
        set cm1 [expr {[dict exists $option(x1_cm) $counted] ? [dict get $option(x1_cm) $counted] : 0.0}]
        set cm2 [expr {[dict exists $option(x2_cm) $counted] ? [dict get $option(x2_cm) $counted] : 0.0}]
        set cms [expr {[dict exists $option(sum_cm) $counted] ? [dict get $option(sum_cm) $counted] : 0.0}]
        set ring [expr {[dict exists $option(ring) $counted] ? [dict get $option(ring) $counted] : {0.0 0.0}}]
        lassign [expr {[dict exists $option(cascode) $counted] ? [dict get $option(cascode) $counted] : {0.3 1.55}}] source_n source_p
        foreach point [cycle_points [lindex $states $n] [lindex $states [expr {$n + 1}]] $kick $ring] {
            lassign $point offset x p1 p2d
            set t [expr {$n * $period + $offset}]
            set reset [expr {$t < $release ? $vdd : 0.0}]
            set level [expr {$offset >= 0.9 * $period ? $y_late : $y}]
            set x2 [expr {$option(x2) ? [lindex $second [expr {$offset >= 0.9 * $period ? $n + 1 : $n}]] : 0.1}]
            lappend rows [format "%.6e %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6e %.6f %.6f %.6f %.6f" $t \
                [expr {0.9 + $cm1 + $x / 2}] [expr {0.9 + $cm1 - $x / 2}] [expr {0.9 + $cm2 + $x2 / 2}] [expr {0.9 + $cm2 - $x2 / 2}] \
                $level [expr {$vdd * $p1}] [expr {$vdd * $p2d}] $reset \
                [expr {0.46 + $cms + 0.001}] [expr {0.46 + $cms - 0.001}] 0.45 \
                [expr {0.9 + $vin / 2}] [expr {0.9 - $vin / 2}] $vdd -1e-3 $source_n $source_n $source_p $source_p]
        }
    }
    write_file $path "[join $rows \n]\n"
    write_file [file join [file dirname $path] run.log] "Transient iterations = 219000\nTransient timepoints = 39000\n"
}
set post [file join $root scripts modulator_post.tcl]
proc post_run {name vin cycles args} {
    global work post
    file mkdir [file join $work $name]
    synthetic_run [file join $work $name modulator.dat] $vin $cycles {*}$args
    return [exec tclsh $post [file join $work $name]]
}
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} { error "no $name in output" }
    return $value
}
set output ""
check "post script runs on a synthetic run" {set output [post_run run 0.25 200]; string length $output} 1 1e9
check "post script, estimate error" {figure $output cb_error_pct} 0.0 1e-3
check "post script, input" {figure $output vin_v} 0.25 1e-6
check "post script, x2 margin" {figure $output int2_margin_v} 0.85 1e-6
check "post script, power" {figure $output power_mw} 1.8 1e-6
check "post script, y holds after p2d falls" {expr {[figure $output dac_hold_ns] > 0}} 1
check "post script, centred common modes" {expr {[figure $output x1_cm_mv] + [figure $output x2_cm_mv]}} 0.0 1e-3
check "post script, iterations" {figure $output tran_iterations} 219000
check "post script, timepoints" {figure $output tran_timepoints} 39000
check "post script, negative input" {figure [post_run negative -0.4 200] vest_v} -0.4 1e-4
set late_output [post_run late 0.25 200 late_y 1]
check "post script, y changing inside p2d reads a negative hold" {expr {[figure $late_output dac_hold_ns] < 0}} 1
check "post script, y changing inside p2d leaves the estimate" {figure $late_output cb_error_pct} 0.0 1e-3
# A 30 mV kick on cycle 200 alone would move the estimate by 0.06 %FS if it
# were read.
set kicked {3 10 17 137 200}
check "post script, a kick after p1d falls leaves the estimate" {figure [post_run kick 0.25 200 kick 0.03 kicked $kicked] cb_error_pct} 0.0 1e-3
check "post script, a kick after p1d falls leaves the start" {
    expr {[figure [post_run kick_start 0.25 200 kick -0.03 kicked {0}] x1_start_mv] - [figure $output x1_start_mv]}
} 0.0 1e-3
set cm_output [post_run cm 0.25 200 x1_cm {50 0.02 120 -0.03} x2_cm {10 -0.04 60 0.01}]
check "post script, x1 common mode, larger shift last" {figure $cm_output x1_cm_mv} 30.0 1e-2
check "post script, x2 common mode, larger shift first" {figure $cm_output x2_cm_mv} 40.0 1e-2
check "post script, common mode leaves the estimate" {figure $cm_output cb_error_pct} 0.0 1e-3
check "post script, summing nodes 10 mV above vcmi" {figure $output sum_cm_shift_mv} 10.0 1e-2
check "post script, settled summing nodes" {figure $output sum_cm_drift_mv} 0.0 1e-3
set sum_output [post_run sum 0.25 200 sum_cm {30 -0.045 100 0.004 200 0.007}]
check "post script, summing-node shift, larger first" {figure $sum_output sum_cm_shift_mv} 35.0 1e-2
check "post script, summing-node drift over the second half" {figure $sum_output sum_cm_drift_mv} 3.0 1e-3
# Reset is released two cycles into the synthetic run, so x1[0] is the ideal
# loop's third state.
check "post script, start state reads its magnitude" {
    lassign [ideal_modulator -0.6 2 0.0 -0.1] bits states
    expr {[figure [post_run start -0.6 200 start -0.1] x1_start_mv] - abs([lindex $states 2]) * 1e3}
} 0.0 1e-3
check "post script, settled phi1" {expr {[figure $output x1_chop_kick_mv] + [figure $output x1_chop_overshoot_mv]}} 0.0 1e-3
set ring_output [post_run ring 0.25 200 ring {20 {0.012 0.002} 150 {-0.008 0.003}}]
check "post script, phi1 kick, larger first" {figure $ring_output x1_chop_kick_mv} 12.0 1e-2
check "post script, phi1 overshoot, larger last" {figure $ring_output x1_chop_overshoot_mv} 3.0 1e-3
check "post script, phi1 ring leaves the estimate" {figure $ring_output cb_error_pct} 0.0 1e-3
proc least_output {vin {cycles 204}} {
    lassign [ideal_modulator $vin $cycles] bits states
    set least 1e9
    foreach x [lrange $states 2 end] { set least [expr {min($least, 0.9 - abs($x) / 2)}] }
    return $least
}
check "post script, NMOS cascode drain-source" {expr {[figure $output casn_vds_min_v] - ([least_output 0.25] - 0.3)}} 0.0 1e-4
check "post script, PMOS cascode source-drain" {expr {[figure $output casp_vsd_min_v] - (1.55 - (1.8 - [least_output 0.25]))}} 0.0 1e-4
set cascode_output [post_run cascode 0.25 200 cascode {40 {0.7 1.55} 90 {0.3 1.25}}]
# Counted cycle c is cycle c + 2 of the synthetic run, and its points carry
# the states c + 2 and c + 3.
proc cycle_least {vin counted} {
    lassign [ideal_modulator $vin 204] bits states
    set n [expr {$counted + 2}]
    return [expr {0.9 - max(abs([lindex $states $n]), abs([lindex $states [expr {$n + 1}]])) / 2}]
}
check "post script, NMOS cascode source raised on one cycle" {expr {[figure $cascode_output casn_vds_min_v] - ([cycle_least 0.25 40] - 0.7)}} 0.0 1e-4
check "post script, PMOS cascode source lowered on one cycle" {expr {[figure $cascode_output casp_vsd_min_v] - (1.25 - (1.8 - [cycle_least 0.25 90]))}} 0.0 1e-4
# DECISIONS AGAINST X2
# In the ideal loop every bit has the sign of x2. Counted cycles whose x2 is
# 0.5 mV or more are turned against it. At +1/4 FS counted cycle 14 decides
# on x2 = 0 exactly.
proc decided_levels {vin} {
    lassign [ideal_modulator $vin 204] bits states second
    return [lrange $second 2 201]
}
check "post script, decisions follow x2" {figure [post_run decided 0.25 200 x2 1] decisions_against_x2} 0
set turned {}
foreach counted {5 60 61 150} {
    if {abs([lindex [decided_levels 0.25] $counted]) >= 0.5e-3} { lappend turned $counted }
}
check "post script, four turned decisions have x2 beyond the floor" {llength $turned} 4
check "post script, decisions against x2" {figure [post_run turned 0.25 200 x2 1 against $turned] decisions_against_x2} 4
check "post script, a turned decision on x2 = 0 is not counted" {
    figure [post_run turned_zero 0.25 200 x2 1 against {5 14}] decisions_against_x2
} 1
check "post script, least x2 at a decision" {figure [post_run decided_least 0.25 200 x2 1] decided_x2_least_mv} 0.0 1e-4
check "measure, decisions against, negative input" {measure::decisions_against {-0.002 0.001 -0.0004} {1 1 1} 0.5e-3} 1
check "measure, decisions against, positive input" {measure::decisions_against {0.002 -0.001 0.0004} {-1 -1 -1} 0.5e-3} 1
check "measure, decisions against, at the floor" {measure::decisions_against {0.0005 -0.0005} {-1 1} 0.5e-3} 2
check_error "measure, decisions against, lists differ" {measure::decisions_against {0.1 0.2} {1} 0.5e-3} "*2 inputs for 1 bits*"
check_error "measure, decisions against, bad bit" {measure::decisions_against {0.1} {0} 0.5e-3} "bit '0'*"
check_error "measure, decisions against, garbled input" {measure::decisions_against {x} {1} 0.5e-3} "input 'x'*"
check "measure, edges before" {measure::edges_before {1 3 5} {2 4 6}} {1 3 5}
check "measure, edges before, two edges in one gap" {measure::edges_before {1 1.5 3} {2 4}} {1.5 3}
check_error "measure, edges before, none ahead" {measure::edges_before {3 5} {2 4}} "no edge ahead of 2"

file mkdir [file join $work empty]
check_error "post script, missing data" {exec tclsh $post [file join $work empty]} "*cannot read*"
check_error "post script, run cut short" {post_run cut 0.25 150} "*need 201*"
file delete [file join $work run run.log]
check_error "post script, missing simulator log" {exec tclsh $post [file join $work run]} "*cannot read*run.log*"
write_file [file join $work run run.log] "Transient iterations = 219000\n"
check_error "post script, simulator log without timepoints" {exec tclsh $post [file join $work run]} "*no 'Transient timepoints' line*"

# SINE POST SCRIPT
# The synthetic run of the ideal loop serves, written as sine.dat.
set sine_post [file join $root scripts sine_post.tcl]
proc sine_run {name vin cycles} {
    global work sine_post
    file mkdir [file join $work $name]
    synthetic_run [file join $work $name sine.dat] $vin $cycles
    return [exec tclsh $sine_post [file join $work $name]]
}
set sine_output [sine_run sine -0.3 1100]
check "sine post script, x2 margin" {figure $sine_output int2_margin_v} 0.85 1e-6
check "sine post script, x2 peak" {figure $sine_output x2_peak_v} 0.1 1e-6
check "sine post script, NMOS cascode drain-source" {expr {[figure $sine_output casn_vds_min_v] - ([least_output -0.3 1104] - 0.3)}} 0.0 1e-4
check "sine post script, iterations" {figure $sine_output tran_iterations} 219000
check_error "sine post script, run cut short" {sine_run sine_cut -0.3 1000} "*need 1101*"
check_error "sine post script, missing data" {exec tclsh $sine_post [file join $work empty]} "*cannot read*sine.dat*"

# OFFSET POST SCRIPT
# A synthetic offset run: leaky integrator at A = 562 with -300 uV over the
# 32 chopped cycles and +800 uV over 16 more, which the post script must not
# read.
proc synthetic_offset {path chopped raw {pattern {1 -1 -1 1}}} {
    set period 195.3125e-9
    set vdd 1.8
    set a1 0.25
    set x1 0.0
    set rows [list "time v(x1p) v(x1n) v(p1) v(p2d) v(int_reset)"]
    set release [expr {2.0 * $period + 1e-9}]
    for {set n 0} {$n < 54} {incr n} {
        set counted [expr {$n - 2}]
        set offset [expr {$counted < 32 ? $chopped : $raw}]
        set dac [expr {$counted < 0 ? 0 : [lindex $pattern [expr {$counted % 4}]]}]
        set next [expr {$counted < 0 ? 0.0 : (1.0 - $a1 / 562.0) * $x1 + $a1 * ($dac + $offset)}]
        foreach point [cycle_points $x1 $next 0.02] {
            lassign $point at x p1 p2d
            set t [expr {$n * $period + $at}]
            lappend rows [format "%.6e %.9f %.9f %.3f %.3f %.3f" $t [expr {0.9 + $x / 2}] [expr {0.9 - $x / 2}] \
                              [expr {$vdd * $p1}] [expr {$vdd * $p2d}] [expr {$t < $release ? $vdd : 0.0}]]
        }
        set x1 $next
    }
    write_file $path "[join $rows \n]\n"
}
set offset_post [file join $root scripts offset_post.tcl]
file mkdir [file join $work offset]
synthetic_offset [file join $work offset offset.dat] -300e-6 800e-6
set output ""
check "offset post script runs" {set output [exec tclsh $offset_post [file join $work offset]]; string length $output} 1 1e9
check "offset post script, chopped -300 uV reads 300 uV" {figure $output offset_uv} 300.0 15.0
source $offset_post
check "offset over 16 chopped cycles" {expr {[offsets [file join $work offset offset.dat] 16] * 1e6}} -300.0 15.0
check_error "offset over more cycles than the run holds" {offsets [file join $work offset offset.dat] 60} "only * phi2*"
check_error "offset post script, one pattern prints no difference" {figure $output pattern_difference_uv} "no pattern_difference_uv*"
synthetic_offset [file join $work offset offset_inverted.dat] -300e-6 800e-6 {-1 1 1 -1}
set output [exec tclsh $offset_post [file join $work offset]]
check "offset post script, inverted pattern reads the same offset" {figure $output pattern_difference_uv} 0.0 15.0
synthetic_offset [file join $work offset offset_inverted.dat] 300e-6 800e-6 {-1 1 1 -1}
check "offset post script, an offset that flips with the pattern" {
    figure [exec tclsh $offset_post [file join $work offset]] pattern_difference_uv
} 600.0 30.0
synthetic_offset [file join $work offset offset_inverted.dat] -100e-6 800e-6 {-1 1 1 -1}
check "offset post script, inverted pattern 200 uV lower" {
    figure [exec tclsh $offset_post [file join $work offset]] pattern_difference_uv
} 200.0 15.0
file mkdir [file join $work offset_empty]
check_error "offset post script, missing data" {exec tclsh $offset_post [file join $work offset_empty]} "*cannot read*"

# RESULT
# MODEL, SPECTRUM AND SEQUENCER
foreach cases {characterise_cases.tcl sequencer_cases.tcl model_cases.tcl switch_stress_cases.tcl replay_cases.tcl merge_fingers_cases.tcl} {
    source [file join $root tests $cases]
}

foreach failure $failures { puts "FAIL $failure" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
