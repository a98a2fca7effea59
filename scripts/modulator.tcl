# tclsh scripts/modulator.tcl   (a command bench of signoff, run from the project root)
# The whole modulator on transistors from benches/modulator.sp, then the
# real-number model at the same input, reset and cycle count, with its
# parameters from block runs at the same corner.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model characterise.tcl]
source [file join $root model records.tcl]
source [file join $root scripts switch_stress.tcl]
source [file join $root model replay.tcl]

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

# Returns the deck and the texts of the netlists it includes.
proc transistor_deck {root header netlist library parameters} {
    lassign [characterise::bench_body [file join $root benches modulator.sp] $netlist $parameters] body included
    set cells [standard_cells $included $library]
    measure::write_file [file join [file dirname $header] standard_cells.spice] $cells
    set deck "[characterise::preamble {kerchop modulator, transistors} $header $netlist]
.include [file join [file dirname $header] standard_cells.spice]
$body
"
    return [list $deck [concat [list [measure::read_file $netlist] $cells] $included]]
}

# SWITCH STRESS
# Every device of every bootstrapped switch is saved over the whole run from
# t = 0, power-up included. The drawn integrator 1 names its switches' nets
# after the schematic's instances.
proc stress_deck {root deck texts path} {
    set reference [lmap cell {integrator1 ota1 bootswitch} {measure::read_file [file join $root spice $cell.spice]}]
    set switches [stress::switches $deck $texts $reference]
    set control [stress::control $switches $path]
    if {[regsub -line {^run$} $deck "[dict get $control save]\nrun\n[dict get $control write]" deck] != 1} {
        error "no run line in the modulator deck"
    }
    return [list $deck $switches]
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
    lassign [transistor_deck $root $header $netlist $kit_cells $parameters] deck texts
    lassign [stress_deck $root $deck $texts switch_stress.dat] deck switches
    set channel [characterise::start $deck_dir modulator $deck]
    set model_parameters [characterise::parameters [file join $directory blocks]]
    characterise::finish $channel $deck_dir modulator
    file copy -force [file join $deck_dir modulator.log] [file join $deck_dir run.log]
    set output [exec tclsh [file join $root scripts modulator_post.tcl] $deck_dir]
    set transistors [figures $output]
    puts $output

    # SWITCH STRESS FIGURES
    # The row takes the largest of |VGS|, |VGD| and |VDS| over the whole run.
    # Where and when each worst falls goes to the log.
    set stress_table [measure::read_table [file join $deck_dir switch_stress.dat]]
    lassign [stress::windows $stress_table $switches [list 0.0 [expr {[dict get $transistors release_us] * 1e-6}]]] worst counted
    puts [stress::figures_text $worst]
    puts stderr [join [lsearch -all -inline -regexp [split [stress::report $worst] \n] {^\s}] \n]
    puts [format "switch_stress_v = %.4f" [stress::terminal_worst $worst]]
    puts [format "switch_stress_counted_v = %.4f" [stress::terminal_worst $counted]]

    # MODEL
    set vin [expr {[dict exists $parameters vin] ? [dict get $parameters vin] : 0.25}]
    set model_dir [file join $directory model]
    file mkdir $model_dir
    set image [records::compile $model_dir]
    set record [records::run $image $model_dir $model_parameters [dict create rate 0 vin_dc $vin settle 0 count $cycles seed 1]]
    set model_estimate [measure::charge_balance [dict get $record bits] [dict get $record x1] $a1 $vref]

    characterise::report $model_parameters
    puts [format "model_vest_v = %.6f" $model_estimate]
    puts [format "model_cb_error_pct = %.4f" [measure::error_pct $model_estimate [dict get $transistors vin_v] $full_scale]]
    puts [format "model_agree_pct = %.4f" [measure::error_pct $model_estimate [dict get $transistors vest_v] $full_scale]]

    # MODEL REPLAY
    # The model replays the transistor run's input, bits and reset state with
    # its noise and offsets off, on the nominal capacitors of this corner.
    set replay_dir [file join $directory replay]
    set replay_parameters [replay::parameters [file join $directory blocks capacitors_nominal] $model_parameters]
    set replay_vvp [replay::compile $replay_dir]
    replay::report [replay::check $replay_vvp $replay_dir $replay_parameters [file join $deck_dir circuit_record.txt]]
}

# The tests source this file for its procedures alone.
if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main} message]} {
        puts stderr "modulator: $message"
        exit 1
    }
}
