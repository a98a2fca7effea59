source [file join $root model sequencer.tcl]
source [file join $root flow sequencer_flow.tcl]

set cases [file join $root tests cases]
set route_log [measure::read_file [file join $cases sequencer_route.log]]
set drc_report [measure::read_file [file join $cases sequencer_drc.rpt]]
set finish_report [measure::read_file [file join $cases sequencer_finish.rpt]]
set timing_log [measure::read_file [file join $cases sequencer_timing.log]]
set bench_log [measure::read_file [file join $cases sequencer_bench.log]]

# SEQUENCER BENCH OUTPUT
check "sequencer output, failures" {dict get [sequencer::parse_output $bench_log {failures checks}] failures} 3
check "sequencer output, checks" {dict get [sequencer::parse_output $bench_log {failures checks}] checks} 1200
check "sequencer output, reset bench" {
    dict get [sequencer::parse_output "samples = 59446\nunknown_outputs = 0\n" {unknown_outputs samples}] unknown_outputs
} 0
check_error "sequencer output, failures missing" {
    sequencer::parse_output [regsub -line {^failures = .*$} $bench_log {}] {failures checks}
} "'failures =' appears 0 times"
check_error "sequencer output, failures repeated" {
    sequencer::parse_output "$bench_log\nfailures = 0\n" {failures checks}
} "'failures =' appears 2 times"
check_error "sequencer output, count garbled" {
    sequencer::parse_output [string map {"checks = 1200" "checks = 12x0"} $bench_log] {failures checks}
} "*is not a count"
check_error "sequencer output, count empty" {
    sequencer::parse_output [string map {"failures = 3" "failures ="} $bench_log] {failures checks}
} "*is not a count"
check_error "sequencer output, reset bench cut short" {
    sequencer::parse_output "samples = 59446\n" {unknown_outputs samples}
} "'unknown_outputs =' appears 0 times"

# ROUTER LOG AND DRC REPORT
check "route log, last DRC count" {dict get [sequencer_flow::parse_route_log $route_log] drc} 2
check "route log, last antenna nets" {dict get [sequencer_flow::parse_route_log $route_log] antenna_nets} 1
check "route log, last antenna pins" {dict get [sequencer_flow::parse_route_log $route_log] antenna_pins} 1
check_error "route log, no DRC count" {
    sequencer_flow::parse_route_log [regsub -all -line {^\[INFO DRT-0199\].*$} $route_log {}]
} "*no DRT-0199*"
check_error "route log, no antenna check" {
    sequencer_flow::parse_route_log [regsub -all -line {^\[INFO ANT-0001\].*$} $route_log {}]
} "*no antenna check*"
check "DRC report, two markers" {sequencer_flow::count_drc_markers $drc_report} 2
check "DRC report, empty" {sequencer_flow::count_drc_markers ""} 0
check_error "DRC report, garbled line" {
    sequencer_flow::count_drc_markers "$drc_report\nviolatoin type: Short\n"
} "*unexpected line*"

# FINISH REPORT
check "finish report, max slew" {dict get [sequencer_flow::parse_finish_report $finish_report] {max slew}} 3
check "finish report, hold" {dict get [sequencer_flow::parse_finish_report $finish_report] hold} 2
check_error "finish report, a count missing" {
    sequencer_flow::parse_finish_report [regsub -line {^max cap violation count.*$} $finish_report {}]
} "*'max cap violation count' appears 0 times"
check_error "finish report, a count repeated" {
    sequencer_flow::parse_finish_report "$finish_report\nsetup violation count 0\n"
} "*'setup violation count' appears 2 times"
check_error "finish report, a count garbled" {
    sequencer_flow::parse_finish_report [string map {"hold violation count 2" "hold violation count -"} $finish_report]
} "*'hold violation count' is '-'"

# VIOLATIONS
# 2 DRC markers, 1 antenna net, 1 antenna pin, 3 slew, 1 capacitance and 2 hold
check "violations, sum" {sequencer_flow::violations $route_log $drc_report $finish_report} 10
check_error "violations, DRC report disagrees with the log" {
    sequencer_flow::violations $route_log "violation type: Short\n" $finish_report
} "*1 markers*says 2"

# TIMING
proc swap_corners {text} {
    set lines [split [string trim $text] \n]
    set slow [lsearch -all -inline $lines {slack * slow *}]
    set fast [lsearch -all -inline $lines {slack * fast *}]
    set other [lsearch -all -inline -not $lines {slack *}]
    return [join [concat $other $fast $slow] \n]
}

check "timing, worst setup" {dict get [sequencer_flow::parse_timing $timing_log] setup} 95.67076646136051 1e-9
check "timing, worst hold" {dict get [sequencer_flow::parse_timing $timing_log] hold} -0.0213 1e-9
check "timing, fast corner first, setup" {dict get [sequencer_flow::parse_timing [swap_corners $timing_log]] setup} 95.67076646136051 1e-9
check "timing, fast corner first, hold" {dict get [sequencer_flow::parse_timing [swap_corners $timing_log]] hold} -0.0213 1e-9
check_error "timing, a corner missing" {
    sequencer_flow::parse_timing [regsub -line {^slack hold fast .*$} $timing_log {}]
} "*no hold slack at fast"
check_error "timing, a corner repeated" {
    sequencer_flow::parse_timing "$timing_log\nslack setup slow 1.0\n"
} "*setup slack at slow given twice"
check_error "timing, unconstrained" {
    sequencer_flow::parse_timing [string map {0.5950892169696705 1e+30} $timing_log]
} "*hold slack at slow is '1e+30'"
check_error "timing, garbled line" {
    sequencer_flow::parse_timing [string map {"slack setup fast" "slack setup typical"} $timing_log]
} "*unparsed line*"
