namespace eval records {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    variable parameter_names {
        a1p a1n a2 b2 gain1 gain2 settle1 settle2 noise_v thermal_density
        flicker_corner_hz offset1_v residual_offset_v comparator_offset_v
        swing1_v swing2_v vref
    }
    # Files of the measured OTA transfers, which take the place of gain and
    # swing in the model when given.
    variable table_names {transfer1 transfer2}
    variable sources {rtl/chopper_seq.sv model/kerchop_model.sv model/kerchop_tb.sv}

    variable fs 5.12e6
    variable band 20e3
    variable points 65536
    variable signal_bin 31          ;# 2.42 kHz, odd so the samples take N distinct phases
    variable settle_cycles 4096
    variable sweep_seed 1201
    variable parallel 2
    variable pool
    variable finished
    variable sweep_amplitudes {
        -120 -110 -100 -90 -80 -70 -60 -50 -40 -30 -20 -10 -8 -6 -5 -4 -3 -2 -1 0
    }

    # Points of the sweep that set the linear fit: at least 10 dB of SNDR,
    # so the signal lobe is not noise, and at least 10 dB below the peak, so
    # the loop is far from overload. Each must lie within 3 dB of the line
    # and the fitted slope within 0.9 to 1.1, or the sweep fails.
    variable fit_floor_db 10.0
    variable fit_headroom_db 10.0
    variable fit_spread_db 3.0
    variable fit_slope_range {0.9 1.1}
}

source [file join $records::root model spectrum.tcl]
source [file join $records::root scripts measure.tcl]

# CHECKS
proc records::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs(double($value))}} size] && $size < Inf}]
}

proc records::need_tool {name} {
    if {[auto_execok $name] eq ""} { error "$name is not on the PATH" }
}

# COMPILE
# The records run in Verilator, which takes a 69632-cycle record in about a
# hundredth of the time that Icarus needs. Both give the same record bit for
# bit. Returns the path of the executable.
proc records::compile {directory} {
    variable root
    variable sources
    need_tool verilator
    file mkdir $directory
    set build [file join [file normalize $directory] verilator]
    file delete -force $build
    set image [file join $build kerchop_tb]
    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec verilator --binary --timing -j 1 -Wno-fatal -Wno-lint -Wno-style \
            --top-module kerchop_tb --Mdir $build -o kerchop_tb {*}$paths 2>@1} message]} {
        error "verilator failed: $message"
    }
    if {![file executable $image]} { error "verilator wrote no $image" }
    return $image
}

# PLUSARGS
# The seed can come with the record's options or with the parameters, and
# the options win, so one parameter set runs under several seeds.
proc records::plusargs {parameters options} {
    variable parameter_names
    variable table_names
    foreach name [dict keys $parameters] {
        if {$name ni $parameter_names && $name ni $table_names && $name ne "seed"} { error "unknown model parameter '$name'" }
    }
    set arguments {}
    foreach name $parameter_names {
        if {![dict exists $parameters $name]} { error "model parameter '$name' is missing" }
        set value [dict get $parameters $name]
        if {![finite $value]} { error "model parameter $name = '$value' is not a finite number" }
        lappend arguments [format "+%s=%.17g" $name $value]
    }
    foreach name $table_names {
        if {![dict exists $parameters $name]} { continue }
        set path [file normalize [dict get $parameters $name]]
        if {![file readable $path]} { error "model parameter $name: cannot read '$path'" }
        if {[regexp {\s} $path]} { error "model parameter $name: the path '$path' holds a space" }
        lappend arguments "+$name=$path"
    }

    foreach name [dict keys $options] {
        if {$name ni {name rate vin_dc amplitude bin points settle count seed}} { error "unknown record option '$name'" }
    }
    if {[dict exists $options seed]} {
        set seed [dict get $options seed]
    } elseif {[dict exists $parameters seed]} {
        set seed [dict get $parameters seed]
    } else {
        error "no seed in the parameters or the options"
    }
    if {![string is wideinteger -strict $seed] || $seed < 0} { error "seed '$seed' is not a non-negative integer" }
    lappend arguments "+seed=$seed"

    foreach name {rate settle count} {
        if {![dict exists $options $name]} { error "record option '$name' is missing" }
        set value [dict get $options $name]
        if {![string is entier -strict $value] || $value < 0} { error "record option $name = '$value' is not a non-negative integer" }
        lappend arguments "+$name=$value"
    }
    if {[dict get $options rate] > 3} { error "rate [dict get $options rate] is not 0 to 3" }
    if {[dict get $options count] < 1} { error "count must be at least 1" }

    set sine [dict exists $options amplitude]
    if {$sine == [dict exists $options vin_dc]} { error "give either vin_dc or amplitude, bin and points" }
    if {$sine} {
        foreach name {bin points} {
            if {![dict exists $options $name]} { error "record option '$name' is missing" }
            set value [dict get $options $name]
            if {![string is entier -strict $value] || $value < 0} { error "record option $name = '$value' is not a non-negative integer" }
        }
        set amplitude [dict get $options amplitude]
        if {![finite $amplitude]} { error "amplitude '$amplitude' is not a finite number" }
        lappend arguments [format "+amplitude=%.17g" $amplitude] \
            "+bin=[dict get $options bin]" "+points=[dict get $options points]"
    } else {
        set vin [dict get $options vin_dc]
        if {![finite $vin]} { error "vin_dc '$vin' is not a finite number" }
        lappend arguments [format "+vin_dc=%.17g" $vin]
    }
    return $arguments
}

proc records::record_path {directory options} {
    set name [expr {[dict exists $options name] ? [dict get $options name] : "record"}]
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} { error "record name '$name' is not a plain file name" }
    return [file join [file normalize $directory] $name.txt]
}

# READ
# Lines "n y x1" for n = 0 to N-1, then "N x1".
proc records::read_record {path count} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    if {[llength $lines] != $count + 1} {
        error "$path has [llength $lines] lines, expected [expr {$count + 1}]"
    }
    set bits {}
    set x1 {}
    set index 0
    foreach line [lrange $lines 0 end-1] {
        if {[scan $line "%d %d %s %s" n bit state extra] != 3 || $n != $index || $bit ni {-1 1} || ![finite $state]} {
            error "$path line [expr {$index + 1}]: cannot read '$line'"
        }
        lappend bits $bit
        lappend x1 $state
        incr index
    }
    set line [lindex $lines end]
    if {[scan $line "%d %s %s" n state extra] != 2 || $n != $count || ![finite $state]} {
        error "$path last line: cannot read '$line'"
    }
    lappend x1 $state
    return [dict create bits $bits x1 $x1]
}

proc records::check_output {output count} {
    if {![regexp -line "^kerchop_tb: $count cycles written\$" $output]} {
        error "the model did not finish the record: [string trim $output]"
    }
}

# RUN
proc records::run {image directory parameters options} {
    if {![file executable $image]} { error "no compiled model at $image" }
    set arguments [plusargs $parameters $options]
    file mkdir $directory
    set path [record_path $directory $options]
    file delete $path
    if {[catch {exec $image {*}$arguments +out=$path 2>@1} output]} {
        error "the model failed: $output"
    }
    set count [dict get $options count]
    check_output $output $count
    return [read_record $path $count]
}

# CHARGE BALANCE
proc records::estimate {record a1 vref} {
    return [measure::charge_balance [dict get $record bits] [dict get $record x1] $a1 $vref]
}

# DYNAMIC RANGE
# The linear part is fitted as SNDR = amplitude + constant, so SNDR reaches
# 0 dB at -constant dBFS. The overload point is the amplitude of the peak
# SNDR, not the largest amplitude near the line. The peak always exists and
# never lies beyond overload, and the range runs from it down to -constant.
proc records::dynamic_range {amplitudes sndrs} {
    variable fit_floor_db
    variable fit_headroom_db
    variable fit_spread_db
    variable fit_slope_range
    if {[llength $amplitudes] != [llength $sndrs]} { error "[llength $amplitudes] amplitudes and [llength $sndrs] SNDR values" }
    if {[llength $amplitudes] < 3} { error "a sweep needs at least three amplitudes" }
    set rows {}
    foreach amplitude $amplitudes sndr $sndrs {
        if {![finite $amplitude] || ![finite $sndr]} { error "sweep row '$amplitude $sndr' is not a pair of finite numbers" }
        lappend rows [list [expr {double($amplitude)}] [expr {double($sndr)}]]
    }
    set rows [lsort -real -index 0 $rows]
    for {set k 1} {$k < [llength $rows]} {incr k} {
        if {[lindex $rows $k 0] == [lindex $rows $k-1 0]} { error "amplitude [lindex $rows $k 0] dBFS appears twice" }
    }

    set peak [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 1] > [lindex $peak 1]} { set peak $row }
    }
    lassign $peak peak_amplitude peak_sndr

    set fit {}
    foreach row $rows {
        lassign $row amplitude sndr
        if {$sndr >= $fit_floor_db && $sndr <= $peak_sndr - $fit_headroom_db && $amplitude < $peak_amplitude} {
            lappend fit $row
        }
    }
    if {[llength $fit] < 2} { error "only [llength $fit] sweep points lie on the linear part" }

    # constant and slope by least squares
    set count [llength $fit]
    set sum_a 0.0
    set sum_s 0.0
    foreach row $fit {
        set sum_a [expr {$sum_a + [lindex $row 0]}]
        set sum_s [expr {$sum_s + [lindex $row 1]}]
    }
    set mean_a [expr {$sum_a / $count}]
    set mean_s [expr {$sum_s / $count}]
    set constant [expr {$mean_s - $mean_a}]
    set cross 0.0
    set square 0.0
    foreach row $fit {
        lassign $row amplitude sndr
        set cross [expr {$cross + ($amplitude - $mean_a) * ($sndr - $mean_s)}]
        set square [expr {$square + ($amplitude - $mean_a) ** 2}]
    }
    set slope [expr {$cross / $square}]
    lassign $fit_slope_range low high
    if {$slope < $low || $slope > $high} {
        error [format "the linear part has a slope of %.3f, outside %s to %s" $slope $low $high]
    }
    foreach row $fit {
        lassign $row amplitude sndr
        if {abs($sndr - $amplitude - $constant) > $fit_spread_db} {
            error [format "SNDR at %.1f dBFS lies %.2f dB off the fitted line" $amplitude [expr {$sndr - $amplitude - $constant}]]
        }
    }

    return [dict create \
        peak_sndr_db $peak_sndr \
        peak_amplitude_dbfs $peak_amplitude \
        overload_dbfs $peak_amplitude \
        constant_db $constant \
        slope $slope \
        fit_amplitudes [lmap row $fit {lindex $row 0}] \
        dr_db [expr {$peak_amplitude + $constant}]]
}

# SWEEP
# Runs a sine record at every amplitude, at most $parallel processes at a
# time, and measures each record while the next ones run. A record's file is
# removed once it has been read.
proc records::sweep {image directory parameters {settings {}}} {
    variable fs
    variable band
    variable points
    variable signal_bin
    variable settle_cycles
    variable sweep_seed
    variable sweep_amplitudes
    variable parallel
    variable pool

    foreach name [dict keys $settings] {
        if {$name ni {rate amplitudes seed}} { error "unknown sweep setting '$name'" }
    }
    set rate [expr {[dict exists $settings rate] ? [dict get $settings rate] : 0}]
    set amplitudes [expr {[dict exists $settings amplitudes] ? [dict get $settings amplitudes] : $sweep_amplitudes}]
    set seed [expr {[dict exists $settings seed] ? [dict get $settings seed] : $sweep_seed}]
    if {![dict exists $parameters vref]} { error "model parameter 'vref' is missing" }
    set vref [dict get $parameters vref]
    if {![file executable $image]} { error "no compiled model at $image" }
    file mkdir $directory

    set waiting {}
    foreach amplitude $amplitudes {
        if {![finite $amplitude] || $amplitude > 0} { error "sweep amplitude '$amplitude' dBFS is not a number at or below 0" }
        set name [string map {- m . p} [format "sine_rate%d_%.1f" $rate $amplitude]]
        set options [dict create name $name rate $rate settle $settle_cycles count $points seed $seed \
            amplitude [expr {$vref * 10.0 ** ($amplitude / 20.0)}] bin $signal_bin points $points]
        lappend waiting [list $amplitude $options [plusargs $parameters $options] [record_path $directory $options]]
    }

    array unset pool
    set running 0
    set rows {}
    set best ""
    set failure ""
    while {[llength $waiting] > 0 || $running > 0} {
        while {$running < $parallel && [llength $waiting] > 0 && $failure eq ""} {
            set waiting [lassign $waiting job]
            lassign $job amplitude options arguments path
            file delete $path
            set channel [open |[list $image {*}$arguments +out=$path 2>@1] r]
            fconfigure $channel -blocking 0
            set pool($channel) [list $amplitude $path ""]
            fileevent $channel readable [list records::collect $channel]
            incr running
        }
        if {$running == 0} { break }
        vwait records::finished
        set channel $records::finished
        lassign $pool($channel) amplitude path output status
        unset pool($channel)
        incr running -1
        if {$failure ne ""} { continue }
        if {$status ne ""} {
            set failure "the model failed at $amplitude dBFS: $status [string trim $output]"
            continue
        }
        if {[catch {
            check_output $output $points
            set record [read_record $path $points]
            set bins [spectrum::power [dict get $record bits] $points]
            set result [spectrum::measure $bins $points $fs $band $signal_bin $vref]
        } message]} {
            set failure "record at $amplitude dBFS: $message"
            continue
        }
        file delete $path
        dict set result amplitude_dbfs $amplitude
        lappend rows $result
        if {$best eq "" || [dict get $result sndr_db] > [dict get $best sndr_db]} {
            set best $result
            dict set best bins $bins
        }
    }
    if {$failure ne ""} { error $failure }

    set rows [lmap pair [lsort -real -index 0 [lmap row $rows {list [dict get $row amplitude_dbfs] $row}]] {lindex $pair 1}]

    # A loop that no longer behaves as a modulator has no linear part to fit.
    # Its peak SNDR still stands, and the range is reported as not found.
    if {[catch {dynamic_range [lmap row $rows {dict get $row amplitude_dbfs}] [lmap row $rows {dict get $row sndr_db}]} range]} {
        return [dict create \
            range_error $range \
            peak_sndr_db [dict get $best sndr_db] \
            peak_amplitude_dbfs [dict get $best amplitude_dbfs] \
            rate $rate \
            rows $rows \
            peak_bins [dict get $best bins] \
            points $points \
            fs $fs \
            band $band]
    }

    # in-band noise of the linear part, the floor that sets the range
    set noise 0.0
    set used 0
    foreach row $rows {
        foreach amplitude [dict get $range fit_amplitudes] {
            if {$amplitude == [dict get $row amplitude_dbfs]} {
                set noise [expr {$noise + [dict get $row noise_vrms] ** 2}]
                incr used
            }
        }
    }
    if {$used != [llength [dict get $range fit_amplitudes]]} { error "fitted amplitudes do not match the sweep rows" }
    set noise [expr {sqrt($noise / $used)}]

    return [dict merge $range [dict create \
        rate $rate \
        rows $rows \
        noise_vrms $noise \
        peak_bins [dict get $best bins] \
        points $points \
        fs $fs \
        band $band]]
}

# Reads a finished model's pipe, and on its end records the exit status.
proc records::collect {channel} {
    variable pool
    lassign $pool($channel) amplitude path output
    append output [read $channel]
    if {![eof $channel]} {
        set pool($channel) [list $amplitude $path $output]
        return
    }
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message]} { set status $message }
    set pool($channel) [list $amplitude $path $output $status]
    set records::finished $channel
}
