# tclsh scripts/modulator.tcl   (a command bench of signoff, run from the project root)
# The whole modulator on transistors from benches/modulator.sp, then the
# real-number model at the same input, reset and cycle count, with its
# parameters from block runs at the same corner.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model characterise.tcl]
source [file join $root model records.tcl]

set cycles 200
set a1 0.25
set vref 1.0
set full_scale 1.0

# TRANSISTOR DECK
# The bench's deck as signoff would run it: the cells that the netlist holds
# are not included again, $ROOT is the project, and the standard cells that
# the sequencer and the output buffer use come from the kit.
proc standard_cells {texts library} {
    set names {}
    foreach text $texts {
        foreach name [regexp -all -inline {sky130_fd_sc_hd__\w+} $text] {
            if {$name ni $names} { lappend names $name }
        }
    }
    set kit [measure::read_file $library]
    set cells {}
    foreach name $names {
        if {![regexp "(?w)^\\.subckt $name .*?^\\.ends\[^\\n\]*" $kit cell]} { error "no $name in $library" }
        lappend cells $cell
    }
    return [join $cells \n]
}

proc transistor_deck {root header netlist library parameters} {
    lassign [characterise::bench_body [file join $root benches modulator.sp] $netlist $parameters] body included
    measure::write_file [file join [file dirname $header] standard_cells.spice] [standard_cells $included $library]
    return "[characterise::preamble {kerchop modulator, transistors} $header $netlist]
.include [file join [file dirname $header] standard_cells.spice]
$body
"
}

# Bench parameters that signoff passes as SIGNOFF_<NAME>, for --at.
proc bench_parameters {} {
    global env
    set parameters {}
    foreach name {release vin} {
        set key SIGNOFF_[string toupper $name]
        if {[info exists env($key)] && $env($key) ne ""} { dict set parameters $name $env($key) }
    }
    return $parameters
}

proc figures {text} {
    set result {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]
                || [regexp -nocase {nan|inf} $value]} {
            error "unparsed line '$line' from the modulator post script"
        }
        dict set result $name $value
    }
    return $result
}

proc main {} {
    global root cycles a1 vref full_scale
    set kit_cells [file join [measure::need_env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set directory [measure::need_env SIGNOFF_DIR]
    set header [measure::need_env SIGNOFF_HEADER]
    set netlist [measure::need_env SIGNOFF_NETLIST]
    set parameters [bench_parameters]

    # TRANSISTORS, BESIDE THE BLOCK RUNS
    set deck_dir [file join $directory transistors]
    file mkdir $deck_dir
    set channel [characterise::start $deck_dir modulator [transistor_deck $root $header $netlist $kit_cells $parameters]]
    set model_parameters [characterise::parameters [file join $directory blocks]]
    characterise::finish $channel $deck_dir modulator
    file copy -force [file join $deck_dir modulator.log] [file join $deck_dir run.log]
    set output [exec tclsh [file join $root scripts modulator_post.tcl] $deck_dir]
    set transistors [figures $output]
    puts $output

    # MODEL
    set vin [expr {[dict exists $parameters vin] ? [dict get $parameters vin] : 0.25}]
    set model_dir [file join $directory model]
    file mkdir $model_dir
    set vvp [records::compile $model_dir]
    set record [records::run $vvp $model_dir $model_parameters [dict create rate 0 vin_dc $vin settle 0 count $cycles seed 1]]
    set model_estimate [measure::charge_balance [dict get $record bits] [dict get $record x1] $a1 $vref]

    characterise::report $model_parameters
    puts [format "model_vest_v = %.6f" $model_estimate]
    puts [format "model_cb_error_pct = %.4f" [measure::error_pct $model_estimate [dict get $transistors vin_v] $full_scale]]
    puts [format "model_agree_pct = %.4f" [measure::error_pct $model_estimate [dict get $transistors vest_v] $full_scale]]
}

# The tests source this file for its procedures alone.
if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main} message]} {
        puts stderr "modulator: $message"
        exit 1
    }
}
