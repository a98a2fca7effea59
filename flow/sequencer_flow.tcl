namespace eval sequencer_flow {}

proc sequencer_flow::need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

proc sequencer_flow::read_text {path} {
    if {![file isfile $path]} { error "missing report $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc sequencer_flow::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# REPORT PARSERS
# A missing or garbled line raises an error and is never counted as zero.

# Detailed router log: the last count of DRC violations, and the antenna
# counts of the final check_antennas, which is the last pair in the log.
proc sequencer_flow::parse_route_log {text} {
    set drc [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $text]
    if {![llength $drc]} { error "route log: no DRT-0199 violation count" }
    set nets [regexp -all -inline -line {\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$} $text]
    set pins [regexp -all -inline -line {\[INFO ANT-0001\] Found (\d+) pin violations\.?\s*$} $text]
    if {![llength $nets] || ![llength $pins]} { error "route log: no antenna check" }
    return [dict create drc [lindex $drc end] antenna_nets [lindex $nets end] antenna_pins [lindex $pins end]]
}

# Router DRC report: one "violation type:" line for each marker.
proc sequencer_flow::count_drc_markers {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        } elseif {![regexp {^\s*(srcs:|comment:|bbox\s*=)} $line]} {
            error "route DRC report: unexpected line '$line'"
        }
    }
    return $count
}

# Final report: the electrical and timing violation counts, each exactly once.
proc sequencer_flow::parse_finish_report {text} {
    set counts {}
    foreach kind {{max slew} {max fanout} {max cap} setup hold} {
        set found [regexp -all -inline -line "^$kind violation count (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} { error "finish report: '$kind violation count' appears [expr {[llength $found] / 2}] times" }
        set value [lindex $found 1]
        if {![string is digit -strict $value]} { error "finish report: '$kind violation count' is '$value'" }
        dict set counts $kind $value
    }
    return $counts
}

# Timing session: one "slack CHECK CORNER VALUE" line for each check and corner.
# Returns the worst setup and hold slack in ns.
proc sequencer_flow::parse_timing {text} {
    set worst {}
    foreach line [split $text \n] {
        if {![regexp {^slack\s} $line]} continue
        if {![regexp {^slack (setup|hold) (slow|fast) (\S+)$} $line -> check corner value]} {
            error "timing: unparsed line '$line'"
        }
        if {![string is double -strict $value] || abs($value) > 1e6} {
            error "timing: $check slack at $corner is '$value'"
        }
        if {[dict exists $worst $check $corner]} { error "timing: $check slack at $corner given twice" }
        dict set worst $check $corner $value
    }
    set result {}
    foreach check {setup hold} {
        foreach corner {slow fast} {
            if {![dict exists $worst $check $corner]} { error "timing: no $check slack at $corner" }
        }
        dict set result $check [expr {min([dict get $worst $check slow], [dict get $worst $check fast])}]
    }
    return $result
}

proc sequencer_flow::violations {route_log drc_report finish_report} {
    set route [parse_route_log $route_log]
    set markers [count_drc_markers $drc_report]
    if {$markers != [dict get $route drc]} {
        error "route DRC report has $markers markers, the router log says [dict get $route drc]"
    }
    set total [expr {[dict get $route drc] + [dict get $route antenna_nets] + [dict get $route antenna_pins]}]
    foreach count [dict values [parse_finish_report $finish_report]] { incr total $count }
    return $total
}

# TIMING SESSION
# Both corners in one OpenROAD session on the routed database, with the
# flow's extracted parasitics and the SDC as read after the tree is built.
proc sequencer_flow::timing_script {slow_lib fast_lib odb spef sdc} {
    return [string map [list @SLOW@ $slow_lib @FAST@ $fast_lib @ODB@ $odb @SPEF@ $spef @SDC@ $sdc] {
define_corners slow fast
read_liberty -corner slow @SLOW@
read_liberty -corner fast @FAST@
read_db @ODB@
read_spef @SPEF@
set ::clock_tree_built 1
source @SDC@
foreach corner {slow fast} {
    puts "slack setup $corner [sta::worst_slack -max -corner $corner]"
    puts "slack hold $corner [sta::worst_slack -min -corner $corner]"
}
}]
}

proc sequencer_flow::flow_variable {make_args name} {
    set text [exec make -s {*}$make_args print-$name]
    if {![regexp -line "^$name: (.*)\$" $text -> value] || [string trim $value] eq ""} {
        error "the flow does not define $name"
    }
    return [string trim $value]
}

proc sequencer_flow::main {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build sequencer_flow]
    }
    need_env PDK_ROOT
    set flow_home [need_env FLOW_HOME]
    foreach tool {make openroad yosys} {
        if {[auto_execok $tool] eq ""} { error "$tool is not on the path" }
    }

    # FRESH RUN
    file mkdir $work
    foreach folder {logs objects reports results} { file delete -force [file join $work $folder] }
    set make_args [list -C $flow_home DESIGN_CONFIG=[file join $root flow chopper_seq.mk] WORK_HOME=$work]
    set results [flow_variable $make_args RESULTS_DIR]
    set reports [flow_variable $make_args REPORTS_DIR]
    set logs [flow_variable $make_args LOG_DIR]

    set start [clock seconds]
    if {[catch {exec make {*}$make_args finish >& [file join $work flow.log]}]} {
        error "the flow failed, see [file join $work flow.log]"
    }
    write_text [file join $work flow_seconds.txt] "[expr {[clock seconds] - $start}]\n"

    # TIMING
    foreach path [list $results/6_final.odb $results/6_final.spef] {
        if {![file isfile $path]} { error "the flow left no $path" }
    }
    set script [file join $work final_timing.tcl]
    write_text $script [timing_script [flow_variable $make_args SLOW_LIB_FILES] \
        [flow_variable $make_args FAST_LIB_FILES] $results/6_final.odb $results/6_final.spef \
        [file join $root flow chopper_seq.sdc]]
    set log [file join $work final_timing.log]
    if {[catch {exec openroad -exit -no_init -no_splash $script >& $log}]} {
        error "the timing session failed, see $log"
    }
    set slack [parse_timing [read_text $log]]

    # VIOLATIONS
    set count [violations [read_text $logs/5_2_route.log] [read_text $reports/5_route_drc.rpt] \
        [read_text $reports/6_finish.rpt]]

    puts [format "setup_slack_ns = %.4f" [dict get $slack setup]]
    puts [format "hold_slack_ns = %.4f" [dict get $slack hold]]
    puts "violations = $count"
}

if {[info script] eq $::argv0} {
    if {[catch sequencer_flow::main message]} {
        puts stderr "sequencer_flow: $message"
        exit 1
    }
}
