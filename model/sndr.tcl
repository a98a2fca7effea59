namespace eval sndr {}

# TABLES FOR PLOTS
proc sndr::write_sweep {path sweep} {
    set lines [list "amplitude_dbfs sndr_db signal_dbfs noise_uvrms"]
    foreach row [dict get $sweep rows] {
        lappend lines [format "%.1f %.3f %.3f %.4f" \
            [dict get $row amplitude_dbfs] [dict get $row sndr_db] \
            [expr {10.0 * log10([dict get $row signal_power] / 0.5)}] \
            [expr {[dict get $row noise_vrms] * 1e6}]]
    }
    measure::write_file $path "[join $lines \n]\n"
}

proc sndr::write_spectrum {path sweep} {
    set step [expr {[dict get $sweep fs] / [dict get $sweep points]}]
    set lines [list "frequency_hz power_dbfs"]
    set k 0
    foreach level [spectrum::dbfs [dict get $sweep peak_bins]] {
        lappend lines [format "%.3f %.3f" [expr {$k * $step}] $level]
        incr k
    }
    measure::write_file $path "[join $lines \n]\n"
}

proc sndr::figures {sweep prefix} {
    puts [format "%ssndr_db = %.2f" $prefix [dict get $sweep peak_sndr_db]]
    puts [format "%speak_amplitude_dbfs = %.1f" $prefix [dict get $sweep peak_amplitude_dbfs]]
    if {[dict exists $sweep range_error]} {
        puts stderr "sndr: ${prefix}dr_db and ${prefix}inband_noise_uvrms not measured: [dict get $sweep range_error]"
        return
    }
    puts [format "%sdr_db = %.2f" $prefix [dict get $sweep dr_db]]
    puts [format "%sinband_noise_uvrms = %.3f" $prefix [expr {[dict get $sweep noise_vrms] * 1e6}]]
}

# MAIN
# The figures are printed only once every sweep has finished, so a failed
# rate leaves no partial set behind.
proc sndr::main {rates} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} { error "SIGNOFF_DIR is not set" }
    set directory $env(SIGNOFF_DIR)
    if {![file isdirectory $directory]} { error "SIGNOFF_DIR $directory is not a folder" }
    set parameters [characterise::parameters [file join $directory blocks]]
    set build [file join $directory model]
    set image [records::compile $build]

    set sweeps {}
    foreach rate $rates {
        set sweep [records::sweep $image $build $parameters [dict create rate $rate]]
        write_sweep [file join $directory sndr_rate$rate.txt] $sweep
        write_spectrum [file join $directory spectrum_rate$rate.txt] $sweep
        dict set sweeps $rate $sweep
    }

    characterise::report $parameters
    figures [dict get $sweeps 0] ""
    foreach rate [lrange $rates 1 end] {
        figures [dict get $sweeps $rate] "rate${rate}_"
    }
}

if {$argv eq ""} {
    set rates {0}
} elseif {$argv eq "--rates"} {
    set rates {0 1 2 3}
} else {
    puts stderr "usage: tclsh model/sndr.tcl \[--rates\]"
    exit 2
}

# characterise.tcl brings the block scripts with it, and those define
# global procedures of their own (main among them), so this file keeps its
# procedures in the sndr namespace.
if {[catch {
    source [file join [file dirname [info script]] records.tcl]
    source [file join [file dirname [info script]] characterise.tcl]
    sndr::main $rates
} message]} {
    puts stderr "sndr: $message"
    exit 1
}
