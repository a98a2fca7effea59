namespace eval sequencer {
    # Ideal loop for the model
    variable plusargs {
        a1p 0.25 a1n 0.25 a2 0.5 b2 0.25 gain1 1e6 gain2 1e6 settle1 0 settle2 0
        noise_v 0 thermal_density 0 flicker_corner_hz 0 offset1_v 0 residual_offset_v 0
        comparator_offset_v 0 swing1_v 1.4 swing2_v 1.4 vref 1.0 seed 1
    }

    # Bench top, the counts it must print, and the one of them that shows it ran
    variable benches {
        sequencer_tb       {file model/sequencer_tb.sv       counts {failures checks}        ran checks}
        sequencer_reset_tb {file model/sequencer_reset_tb.sv counts {unknown_outputs samples} ran samples}
    }
}

proc sequencer::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# OUTPUT PARSER
# Each name must appear exactly once, as "name = count" on a line of its own.
proc sequencer::parse_output {text names} {
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name =(.*)\$" $text]
        set count [expr {[llength $found] / 2}]
        if {$count != 1} { error "'$name =' appears $count times" }
        set value [string trim [lindex $found 1]]
        if {![string is digit -strict $value]} { error "'$name = $value' is not a count" }
        dict set values $name $value
    }
    return $values
}

proc sequencer::run {command log} {
    if {[catch {exec {*}$command >& $log}]} {
        error "[file tail [lindex $command 0]] failed, see $log"
    }
    return [read_file $log]
}

# GATE NETLIST
# flow/synth.tcl writes under the folder it runs in, so it runs on a copy of
# the RTL in the work folder and leaves build/ alone.
proc sequencer::synthesise {root work} {
    set folder [file join $work synth]
    file delete -force $folder
    file mkdir [file join $folder rtl]
    file copy [file join $root rtl chopper_seq.sv] [file join $folder rtl]
    set here [pwd]
    cd $folder
    try {
        run [list yosys -q -c [file join $root flow synth.tcl]] [file join $work synth.log]
    } finally {
        cd $here
    }
    set netlist [file join $folder build seq chopper_seq.v]
    if {![file isfile $netlist]} { error "synthesis left no $netlist" }
    return $netlist
}

proc sequencer::main {} {
    variable plusargs
    variable benches
    global env

    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} { error "SIGNOFF_DIR is not set" }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    set work [file normalize $env(SIGNOFF_DIR)]
    set root [file normalize [file join [file dirname [info script]] ..]]
    foreach tool {iverilog vvp yosys} {
        if {[auto_execok $tool] eq ""} { error "$tool is not on the path" }
    }
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set model [file join $root model kerchop_model.sv]
    foreach path [list $model [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v]] {
        if {![file isfile $path]} { error "missing $path" }
    }
    file mkdir $work

    # The kit's functional cell models need UNIT_DELAY defined. One nanosecond
    # on every register keeps chop and int_reset off the clk edge itself.
    set netlist [synthesise $root $work]
    set designs [list \
        rtl   [list defines {} files [list [file join $root rtl chopper_seq.sv]]] \
        gates [list defines {-DFUNCTIONAL -DUNIT_DELAY=#1} \
                   files [list $netlist [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v]]]]

    set arguments {}
    dict for {name value} $plusargs { lappend arguments +$name=$value }

    set totals [dict create failures 0 unknown_outputs 0 checks 0]
    dict for {design setup} $designs {
        dict for {top bench} $benches {
            set image [file join $work $design.$top.vvp]
            set compile [list iverilog -g2012 {*}[dict get $setup defines] -s $top -o $image \
                [file join $root [dict get $bench file]] $model {*}[dict get $setup files]]
            run $compile [file join $work $design.$top.compile.log]
            set log [file join $work $design.$top.log]
            if {[catch {set values [parse_output [run [list vvp -n $image {*}$arguments] $log] [dict get $bench counts]]} message]} {
                error "$design $top: $message"
            }
            if {[dict get $values [dict get $bench ran]] == 0} { error "$design $top: nothing was checked, see $log" }
            dict for {name value} $values {
                if {[dict exists $totals $name]} { dict incr totals $name $value }
            }
        }
    }

    puts "failures = [dict get $totals failures]"
    puts "unknown_outputs = [dict get $totals unknown_outputs]"
    puts "checks = [dict get $totals checks]"
}

if {[info script] eq $::argv0} {
    if {[catch sequencer::main message]} {
        puts stderr "sequencer: $message"
        exit 1
    }
}
