# Measurement procedures shared by the bench scripts. Every procedure raises
# an error with a plain message on input it cannot use, so a bench that cannot
# measure fails instead of printing a number.

namespace eval measure {}

# FILES
proc measure::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc measure::read_file {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ENVIRONMENT
proc measure::need_env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} { error "$name is not set" }
    return $env($name)
}

# TABLES
# Reads a whitespace table written by ngspice's wrdata with wr_singlescale and
# wr_vecnames: one header line of names, then rows of numbers.
proc measure::read_table {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set header [gets $handle]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} {
        close $handle
        error "$path: no header of vector names"
    }
    set width [llength $names]
    # wrdata repeats the scale as a vector of its own; the first copy is kept
    set keep {}
    foreach name $names {
        lappend keep [expr {![info exists columns($name)]}]
        set columns($name) {}
    }
    set row 1
    while {[gets $handle line] >= 0} {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != $width} {
            close $handle
            error "$path line $row: [llength $fields] fields, expected $width"
        }
        foreach name $names value $fields first $keep {
            if {![string is double -strict $value]} {
                close $handle
                error "$path line $row: '$value' is not a number"
            }
            if {$first} { lappend columns($name) $value }
        }
    }
    close $handle
    if {[llength $columns([lindex $names 0])] < 2} { error "$path: fewer than two rows" }
    set table {}
    foreach name $names first $keep {
        if {$first} { dict set table $name $columns($name) }
    }
    return $table
}

proc measure::column {table pattern} {
    set matches [lsearch -all -inline -glob [dict keys $table] $pattern]
    if {[llength $matches] != 1} {
        error "expected one column matching '$pattern', found [llength $matches]: $matches"
    }
    return [dict get $table [lindex $matches 0]]
}

# WAVEFORMS
# Times where v crosses level in the given direction (rise or fall), found by
# linear interpolation between points.
proc measure::crossings {times values level direction} {
    if {[llength $times] != [llength $values]} { error "time and value lists differ in length" }
    if {$direction ni {rise fall}} { error "direction must be rise or fall, not '$direction'" }
    set result {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$previous_v < $level && $v >= $level}]
        set down [expr {$previous_v > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# Value of a waveform at each time in a sorted list, by linear interpolation.
proc measure::sample {times values at} {
    set count [llength $times]
    if {$count != [llength $values]} { error "time and value lists differ in length" }
    set result {}
    set index 0
    foreach t $at {
        if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "time $t lies outside the waveform" }
        while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $t} { incr index }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# Least distance of a waveform from either rail after time start.
proc measure::rail_margin {times values low high start} {
    set margin {}
    foreach t $times v $values {
        if {$t < $start} { continue }
        set distance [expr {min($v - $low, $high - $v)}]
        if {$margin eq "" || $distance < $margin} { set margin $distance }
    }
    if {$margin eq ""} { error "no point after $start" }
    return $margin
}

# Mean of a waveform between two times, by the trapezoid rule.
proc measure::average {times values start stop} {
    if {$stop <= $start} { error "empty averaging window" }
    set area 0.0
    set previous_t ""
    foreach t $times v $values {
        if {$previous_t ne "" && $t > $start && $previous_t < $stop} {
            set a [expr {max($previous_t, $start)}]
            set b [expr {min($t, $stop)}]
            set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
            set va [expr {$previous_v + $slope * ($a - $previous_t)}]
            set vb [expr {$previous_v + $slope * ($b - $previous_t)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set previous_t $t
        set previous_v $v
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} { error "averaging window lies outside the waveform" }
    return [expr {$area / ($stop - $start)}]
}

# CYCLES
# Times at which cycle n's state is read: settle before the last fall of p1
# ahead of each phi2 that starts after int_reset falls. x1 has settled there,
# and it is the value that Cs2 takes. Integrator 2's sampling switches open on
# p1d just after and kick x1 for about 2 ns, so a read near the p2d edge can
# land inside the kick. Returns the release time and count read times, for
# cycles 0 to count-1.
proc measure::cycle_times {times p1 p2d reset level settle count} {
    set release [lindex [crossings $times $reset $level fall] 0]
    if {$release eq ""} { error "int_reset never falls" }
    set p1_falls [crossings $times $p1 $level fall]
    set reads {}
    set previous_start ""
    foreach start [crossings $times $p2d $level rise] {
        if {$start > $release} {
            set last ""
            foreach fall $p1_falls {
                if {$fall < $start} { set last $fall } else { break }
            }
            if {$last eq "" || ($previous_start ne "" && $last < $previous_start)} {
                error "no fall of p1 ahead of the phi2 that starts at $start"
            }
            lappend reads [expr {$last - $settle}]
            if {[llength $reads] == $count} { break }
        }
        set previous_start $start
    }
    if {[llength $reads] < $count} {
        error "only [llength $reads] phi2 phases after reset, need $count"
    }
    return [list $release $reads]
}

# For each time, the last edge ahead of it.
proc measure::edges_before {edges times} {
    set result {}
    foreach t $times {
        set last ""
        foreach edge $edges {
            if {$edge < $t} { set last $edge } else { break }
        }
        if {$last eq ""} { error "no edge ahead of $t" }
        lappend result $last
    }
    return $result
}

# DECISIONS
# Bits that go against the sign of the comparator input they were decided
# on, counted where the input is at least floor in size.
proc measure::decisions_against {levels bits floor} {
    if {[llength $levels] != [llength $bits]} { error "[llength $levels] inputs for [llength $bits] bits" }
    if {$floor <= 0} { error "the decision floor must be positive" }
    set count 0
    foreach level $levels bit $bits {
        if {$bit ni {-1 1}} { error "bit '$bit' is not -1 or +1" }
        if {![string is double -strict $level]} { error "input '$level' is not a number" }
        if {abs($level) >= $floor && $level * $bit < 0} { incr count }
    }
    return $count
}

# Largest distance of the common mode of two waveforms from a level, at the
# given times.
proc measure::common_mode_error {times positive negative level at} {
    set result {}
    foreach p [sample $times $positive $at] n [sample $times $negative $at] {
        lappend result [expr {abs(($p + $n) / 2.0 - $level)}]
    }
    return [worst $result max]
}

# Excursion of a waveform from its final value between two times. Returns
# the signed peak (the largest distance from final) and the overshoot, the
# largest distance on the other side of final after the peak, as a magnitude.
proc measure::excursion {times values start stop final} {
    if {$stop <= $start} { error "empty excursion window" }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} { error "excursion window lies outside the waveform" }
    set window {}
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop} { lappend window [expr {$v - $final}] }
    }
    if {[llength $window] == 0} { error "no point between $start and $stop" }
    set peak 0.0
    set at 0
    set index 0
    foreach d $window {
        if {abs($d) > abs($peak)} {
            set peak $d
            set at $index
        }
        incr index
    }
    set overshoot 0.0
    foreach d [lrange $window $at end] {
        if {$d * $peak < 0 && abs($d) > $overshoot} { set overshoot [expr {abs($d)}] }
    }
    return [list $peak $overshoot]
}

# Transient iteration and timepoint counts from ngspice's rusage report.
proc measure::solver_counts {text} {
    foreach {key label} {iterations {Transient iterations} timepoints {Transient timepoints}} {
        if {![regexp -line "^$label = (\\d+)\\s*\$" $text -> value]} { error "no '$label' line in the simulator log" }
        dict set counts $key $value
    }
    return $counts
}

# Differential value of two waveforms at the given times.
proc measure::differential {times positive negative at} {
    set result {}
    foreach p [sample $times $positive $at] n [sample $times $negative $at] {
        lappend result [expr {$p - $n}]
    }
    return $result
}

# First frequency at which a rising response reaches level, interpolated on
# a log scale between points.
proc measure::first_reach {frequencies values level} {
    set previous_f ""
    foreach f $frequencies v $values {
        if {$v >= $level} {
            if {$previous_f eq ""} { error "the response starts above $level" }
            set share [expr {($level - $previous_v) / ($v - $previous_v)}]
            return [expr {exp(log($previous_f) + $share * (log($f) - log($previous_f)))}]
        }
        set previous_f $f
        set previous_v $v
    }
    error "the response never reaches $level"
}

# CHARGE BALANCE
# Vest = (vref * sum(y) + (x1[N] - x1[0]) / a1) / N, with y in {-1, +1} for
# cycles 0 to N-1 and x1 given for cycles 0 to N.
proc measure::charge_balance {bits x1 a1 vref} {
    set count [llength $bits]
    if {$count < 1} { error "no bits" }
    if {[llength $x1] != $count + 1} { error "need [expr {$count + 1}] x1 samples for $count bits, got [llength $x1]" }
    if {$a1 <= 0} { error "a1 must be positive" }
    set sum 0
    foreach bit $bits {
        if {$bit ni {-1 1}} { error "bit '$bit' is not -1 or +1" }
        incr sum $bit
    }
    return [expr {($vref * $sum + ([lindex $x1 end] - [lindex $x1 0]) / $a1) / $count}]
}

# Error of an estimate in percent of full scale, as a magnitude.
proc measure::error_pct {estimate ideal full_scale} {
    if {$full_scale <= 0} { error "full scale must be positive" }
    return [expr {abs($estimate - $ideal) / $full_scale * 100.0}]
}

# OFFSET
# Input-referred drift of the integrator's state over whole chopper periods,
# (x1[N] - x1[0]) / (N * a1), signed, and the offset as its magnitude.
proc measure::drift {x1 a1} {
    set count [expr {[llength $x1] - 1}]
    if {$count < 1} { error "need at least two x1 samples" }
    if {$a1 <= 0} { error "a1 must be positive" }
    return [expr {([lindex $x1 end] - [lindex $x1 0]) / ($count * $a1)}]
}

proc measure::offset {x1 a1} {
    return [expr {abs([drift $x1 $a1])}]
}

# WORST CASE
proc measure::worst {values kind} {
    if {[llength $values] == 0} { error "no values" }
    switch -- $kind {
        max { return [tcl::mathfunc::max {*}$values] }
        min { return [tcl::mathfunc::min {*}$values] }
        far_from_one {
            set worst [lindex $values 0]
            foreach value $values {
                if {abs($value - 1.0) > abs($worst - 1.0)} { set worst $value }
            }
            return $worst
        }
        default { error "unknown kind '$kind'" }
    }
}

# NOISE
# Integral of a noise density (V/sqrt(Hz)) squared over frequency, from the
# first point up to limit, by the trapezoid rule on the power density. Returns
# the rms voltage.
proc measure::integrate_noise {frequencies densities limit} {
    if {[llength $frequencies] != [llength $densities]} { error "frequency and density lists differ in length" }
    if {[llength $frequencies] < 2} { error "need at least two noise points" }
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
        if {$f1 <= $f0} { error "frequencies are not increasing at $f1" }
    }
    if {$limit > [lindex $frequencies end]} { error "limit $limit lies above the last frequency [lindex $frequencies end]" }
    set total 0.0
    set previous_f ""
    foreach f $frequencies d $densities {
        if {$d < 0} { error "negative noise density $d" }
        if {$previous_f ne ""} {
            if {$previous_f >= $limit} { break }
            set b [expr {min($f, $limit)}]
            set share [expr {($b - $previous_f) / ($f - $previous_f)}]
            set power_b [expr {$previous_d**2 + $share * ($d**2 - $previous_d**2)}]
            set total [expr {$total + 0.5 * ($previous_d**2 + $power_b) * ($b - $previous_f)}]
        }
        set previous_f $f
        set previous_d $d
    }
    return [expr {sqrt($total)}]
}

# POST SCRIPTS
# Runs main on the folder named on the command line, or on $SIGNOFF_DIR, and
# turns any error into a message and a non-zero exit.
proc measure::run_post {name main} {
    global argv env
    if {[llength $argv] > 1} {
        puts stderr "usage: $name \[DIR\]"
        exit 2
    }
    if {[llength $argv] == 1} {
        set directory [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set directory $env(SIGNOFF_DIR)
    } else {
        puts stderr "$name: no directory given and SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {$main $directory} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
