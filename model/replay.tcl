namespace eval replay {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {rtl/chopper_seq.sv model/kerchop_model.sv model/replay_tb.sv}

    # Largest differences, model minus circuit, that the comparison accepts
    # (doc/notes/model_replay.md). The free-running form is printed beside
    # them but has no bound, because its open-loop drift carries no verdict.
    variable bounds {step_x1_rms_mv 7.0 step_x1_max_mv 9.0 step_x2_rms_mv 3.0 step_x2_max_mv 6.5}
}

source [file join $replay::root model records.tcl]

# RECORD
# "vin V", then "n y x1 x2" for the counted cycles n = 0 to N-1, then
# "N x1 x2", in volts, x1 and x2 read where the modulator bench reads x1.
proc replay::check_lists {vin bits x1 x2} {
    if {![records::finite $vin]} { error "vin '$vin' is not a finite number" }
    set count [llength $bits]
    if {$count < 1} { error "the record holds no bits" }
    foreach name {x1 x2} values [list $x1 $x2] {
        if {[llength $values] != $count + 1} {
            error "$count bits need [expr {$count + 1}] $name values, got [llength $values]"
        }
        set index 0
        foreach value $values {
            if {![records::finite $value]} { error "$name of cycle $index '$value' is not a finite number" }
            incr index
        }
    }
    set index 0
    foreach bit $bits {
        if {$bit ni {-1 1}} { error "bit of cycle $index '$bit' is not -1 or +1" }
        incr index
    }
}

proc replay::write_record {path vin bits x1 x2} {
    check_lists $vin $bits $x1 $x2
    set lines [list [format "vin %.17g" $vin]]
    set index 0
    foreach bit $bits first [lrange $x1 0 end-1] second [lrange $x2 0 end-1] {
        lappend lines [format "%d %d %.17g %.17g" $index $bit $first $second]
        incr index
    }
    lappend lines [format "%d %.17g %.17g" $index [lindex $x1 end] [lindex $x2 end]]
    measure::write_file $path "[join $lines \n]\n"
    return $path
}

proc replay::read_record {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set lines [split [string trimright [measure::read_file $path] \n] \n]
    if {[llength $lines] < 3} { error "$path holds [llength $lines] lines, a record needs at least 3" }
    if {[scan [lindex $lines 0] "vin %s %s" vin extra] != 1 || ![records::finite $vin]} {
        error "$path line 1: cannot read '[lindex $lines 0]'"
    }
    set count [expr {[llength $lines] - 2}]
    set bits {}
    set x1 {}
    set x2 {}
    set index 0
    foreach line [lrange $lines 1 end-1] {
        if {[scan $line "%d %d %s %s %s" n bit first second extra] != 4 || $n != $index || $bit ni {-1 1}
                || ![records::finite $first] || ![records::finite $second]} {
            error "$path line [expr {$index + 2}]: cannot read '$line'"
        }
        lappend bits $bit
        lappend x1 $first
        lappend x2 $second
        incr index
    }
    set line [lindex $lines end]
    if {[scan $line "%d %s %s %s" n first second extra] != 3 || $n != $count
            || ![records::finite $first] || ![records::finite $second]} {
        error "$path last line: cannot read '$line'"
    }
    lappend x1 $first
    lappend x2 $second
    return [dict create vin $vin bits $bits x1 $x1 x2 $x2]
}

# COMPILE
# model names another copy of kerchop_model.sv, for a patched model.
proc replay::compile {directory {model ""}} {
    variable root
    variable sources
    records::need_tool iverilog
    file mkdir $directory
    set vvp [file join [file normalize $directory] replay.vvp]
    file delete $vvp
    set paths [lmap source $sources {file join $root $source}]
    if {$model ne ""} {
        if {![file readable $model]} { error "cannot read $model" }
        lset paths 1 [file normalize $model]
    }
    if {[catch {exec iverilog -g2012 -o $vvp {*}$paths 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {![file exists $vvp]} { error "iverilog wrote no $vvp" }
    return $vvp
}

# RUN
# Modes: record runs the model's own loop at vin for count cycles; free
# starts from cycle 0 of the record at source and follows its bits; step
# starts every cycle from the record's states. The model's record is
# written to directory/NAME.txt and returned as read.
proc replay::run {vvp directory parameters mode name {source ""} {vin ""} {count ""}} {
    records::need_tool vvp
    if {![file exists $vvp]} { error "no compiled replay bench at $vvp" }
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} { error "record name '$name' is not a plain file name" }
    switch -- $mode {
        record {
            if {$source ne ""} { error "the record mode takes no source record" }
        }
        free - step {
            foreach noise {noise_v thermal_density} {
                if {![dict exists $parameters $noise] || [dict get $parameters $noise] != 0} {
                    error "a replay runs without noise, but $noise is not 0"
                }
            }
            set given [read_record $source]
            set vin [dict get $given vin]
            set count [llength [dict get $given bits]]
        }
        default { error "mode '$mode' is not record, free or step" }
    }
    # The seed only feeds the noise, which a replay leaves off.
    set arguments [records::plusargs $parameters [dict create rate 0 vin_dc $vin settle 0 count $count seed 1]]
    lappend arguments +mode=$mode
    if {$source ne ""} {
        set source [file normalize $source]
        if {[regexp {\s} $source]} { error "the path '$source' holds a space" }
        lappend arguments +record=$source
    }
    file mkdir $directory
    set path [file join [file normalize $directory] $name.txt]
    file delete $path
    if {[catch {exec vvp -n $vvp {*}$arguments +out=$path 2>@1} output]} {
        error "vvp failed: $output"
    }
    if {![regexp -line "^replay_tb: $count cycles written\$" $output]} {
        error "vvp did not finish the replay: [string trim $output]"
    }
    set result [read_record $path]
    if {[llength [dict get $result bits]] != $count} { error "$path holds [llength [dict get $result bits]] cycles, expected $count" }
    return $result
}

# COMPARE
# Differences model minus circuit over cycles 1 to N, in mV. Cycle 0 is
# the state both start from, so it is left out.
proc replay::compare {circuit model} {
    foreach record [list $circuit $model] {
        check_lists [dict get $record vin] [dict get $record bits] [dict get $record x1] [dict get $record x2]
    }
    set count [llength [dict get $circuit bits]]
    if {[llength [dict get $model bits]] != $count} {
        error "the records hold $count and [llength [dict get $model bits]] cycles"
    }
    if {[dict get $circuit vin] != [dict get $model vin]} {
        error "the records hold vin [dict get $circuit vin] and [dict get $model vin]"
    }
    set index 0
    foreach a [dict get $circuit bits] b [dict get $model bits] {
        if {$a != $b} { error "the records take different bits at cycle $index" }
        incr index
    }
    set result {}
    foreach name {x1 x2} {
        set square 0.0
        set largest 0.0
        foreach a [lrange [dict get $circuit $name] 1 end] b [lrange [dict get $model $name] 1 end] {
            set difference [expr {$b - $a}]
            set square [expr {$square + $difference * $difference}]
            set largest [expr {max($largest, abs($difference))}]
        }
        dict set result ${name}_rms_mv [expr {sqrt($square / $count) * 1e3}]
        dict set result ${name}_max_mv [expr {$largest * 1e3}]
    }
    return $result
}

# Both forms on one circuit record, as step_* and free_* figures.
proc replay::check {vvp directory parameters source} {
    set circuit [read_record $source]
    set result {}
    foreach mode {step free} {
        dict for {name value} [compare $circuit [run $vvp $directory $parameters $mode $mode $source]] {
            dict set result ${mode}_$name $value
        }
    }
    return $result
}

# Figures that exceed their bounds, as "name value bound" lists.
proc replay::exceeded {result} {
    variable bounds
    set over {}
    dict for {name bound} $bounds {
        if {![dict exists $result $name]} { error "no figure $name in the comparison" }
        if {[dict get $result $name] > $bound} { lappend over [list $name [dict get $result $name] $bound] }
    }
    return $over
}

proc replay::report {result} {
    foreach name [lsort [dict keys $result]] {
        puts [format "replay_%s = %.4f" $name [dict get $result $name]]
    }
}

# PARAMETERS
# The modulator bench has no mismatch, so the replay takes the capacitor
# ratios of a nominal run at the corner in directory, and no offsets or noise.
proc replay::parameters {directory model_parameters} {
    variable root
    # The post script writes records without the characterisation, whose
    # scripts set globals of their own, so it is loaded only here.
    if {[info commands ::characterise::capacitors] eq ""} {
        uplevel #0 [list source [file join $root model characterise.tcl]]
    }
    set header [measure::need_env SIGNOFF_HEADER]
    set netlist [measure::need_env SIGNOFF_NETLIST]
    set int1 [::integrator1 $netlist $root]
    set caps [characterise::capacitors $directory $header $netlist [dict get $int1 text] ""]
    return [nominal $model_parameters $caps]
}

proc replay::nominal {model_parameters caps} {
    set ci2 [dict get $caps ci2]
    return [dict merge $model_parameters [dict create \
        a1p [expr {[dict get $caps cs1p] / [dict get $caps ci1p]}] \
        a1n [expr {[dict get $caps cs1n] / [dict get $caps ci1n]}] \
        a2 [expr {[dict get $caps cs2] / $ci2}] \
        b2 [expr {[dict get $caps cd2] / $ci2}] \
        noise_v 0.0 thermal_density 0.0 flicker_corner_hz 0.0 \
        offset1_v 0.0 residual_offset_v 0.0 comparator_offset_v 0.0]]
}
