# tclsh scripts/ron_sweep.tcl CORNER
# CORNER is tt, ss_cold or ff_hot. Results go to build/ron_sweep/.

proc fail {message} {
    puts stderr "ron_sweep: $message"
    exit 1
}

# CORNERS
set corners {
    tt      {process tt vdd 1.8  temp 27}
    ss_cold {process ss vdd 1.62 temp -40}
    ff_hot  {process ff vdd 1.98 temp 125}
}
set types {nfet_lvt pfet tgate bootswitch}
set limit_ns 9.0

if {[llength $argv] != 1 || ![dict exists $corners [lindex $argv 0]]} {
    fail "usage: ron_sweep.tcl tt|ss_cold|ff_hot"
}
set corner [lindex $argv 0]
dict with corners $corner {}

set root [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build ron_sweep]
file mkdir $out_dir
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $lib]} { fail "cannot read $lib" }

# DECK
set handle [open [file join $root benches switches.sp]]
set lines [split [read $handle] \n]
close $handle
set deck [list [lindex $lines 0] \
    ".lib $lib $process" \
    ".temp $temp" \
    ".param vdd=$vdd" \
    ".options num_threads=1"]
foreach line [lrange $lines 1 end] {
    lappend deck [string map [list {$ROOT} $root] $line]
}
set deck_path [file join $out_dir $corner.sp]
set log_path [file join $out_dir $corner.log]
set handle [open $deck_path w]
puts $handle [join $deck \n]
close $handle

# RUN
if {[catch {exec ngspice -b $deck_path >& $log_path} message]} {
    # ngspice can exit non-zero after warnings, so judge by the log.
    puts stderr "ron_sweep: ngspice: [lindex [split $message \n] 0]"
}
set handle [open $log_path]
set log [read $handle]
close $handle

set levels {}
set figures {}
foreach line [split $log \n] {
    if {[regexp {^ron\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> level rn rp rt rb]} {
        set level [format %.2f $level]
        lappend levels $level
        foreach type $types value [list $rn $rp $rt $rb] {
            if {![string is double -strict $value]} {
                fail "$corner: bad value $value for $type at $level V"
            }
            # Leakage-level currents come out noisy, sometimes negative.
            if {$value < 0 || $value > 1e9} { set value 1e9 }
            set ron($type,$level) $value
        }
    } elseif {[regexp {^(\w+_(?:v|ns)) = (\S+)} $line -> name value]} {
        dict set figures $name $value
    }
}
if {[llength $levels] != 29} {
    fail "$corner: expected 29 levels in $log_path, found [llength $levels]"
}

# TABLE
set table_path [file join $out_dir $corner.txt]
set handle [open $table_path w]
puts $handle [format "# %s (%s, %.2f V, %d C), Ron in ohm" $corner $process $vdd $temp]
puts $handle [format "%-6s %10s %10s %10s %10s" level {*}$types]
foreach level $levels {
    set row [list]
    foreach type $types {
        set value $ron($type,$level)
        lappend row [expr {$value >= 1e9 ? "off" : [format %.0f $value]}]
    }
    puts $handle [format "%-6s %10s %10s %10s %10s" $level {*}$row]
}
close $handle

# Merge every corner run so far into one table.
set merged [file join $out_dir ron.txt]
set handle [open $merged w]
set header level
set done {}
foreach name [dict keys $corners] {
    set path [file join $out_dir $name.txt]
    if {![file readable $path]} continue
    lappend done $name
    set source [open $path]
    set rows($name) [lrange [split [string trim [read $source]] \n] 2 end]
    close $source
    foreach type $types { append header [format " %16s" $type/$name] }
}
puts $handle $header
for {set i 0} {$i < [llength $levels]} {incr i} {
    set line [lindex $levels $i]
    foreach name $done {
        foreach value [lrange [lindex $rows($name) $i] 1 end] {
            append line [format " %16s" $value]
        }
    }
    puts $handle $line
}
close $handle

# CHECKS
# Each switch is judged over the levels it sees in the design, with the
# largest capacitor it drives.
set vcm [expr {$vdd / 2.0}]
set top [expr {max(1.45, $vdd - 0.2)}]
set checks [list \
    nfet_lvt   2.0e-12 0.20 0.50 "Cs1 top plate, vcmi and summing node" \
    nfet_lvt   0.2e-12 0.20 0.30 "OTA 1 NMOS cascode chopper, estimated C" \
    pfet       2.0e-12 [expr {$vcm + 0.45}] [expr {$vcm + 0.55}] "vrefp DAC onto Cs1" \
    pfet       0.2e-12 [expr {$vdd - 0.30}] [expr {$vdd - 0.20}] "OTA 1 PMOS cascode chopper, estimated C" \
    tgate      0.1e-12 [expr {$vcm - 0.10}] [expr {$vcm + 0.10}] "CMFB switches near vcm" \
    tgate      0.1e-12 0.20 $top "same gate over the whole range, for comparison" \
    bootswitch 2.0e-12 0.20 $top "input onto Cs1" \
    bootswitch 0.5e-12 0.20 $top "x1 onto Cs2" \
]
puts [format "ron_sweep %s: %s, %.2f V, %d C, table %s" $corner $process $vdd $temp $table_path]
foreach {type cap low high use} $checks {
    set worst 0.0
    set at {}
    foreach level $levels {
        if {$level < $low - 1e-6 || $level > $high + 1e-6} continue
        if {$ron($type,$level) > $worst} {
            set worst $ron($type,$level)
            set at $level
        }
    }
    if {$at eq {}} {
        puts [format "  %-10s %4.1f pF  %.2f to %.2f V  no level in the sweep" $type [expr {$cap * 1e12}] $low $high]
        continue
    }
    set tau [expr {$worst * $cap * 1e9}]
    set verdict [expr {$tau < $limit_ns ? "pass" : "FAIL"}]
    puts [format "  %-10s %4.1f pF  %.2f to %.2f V  worst %7.0f ohm at %.2f V  Ron*C %6.2f ns  %s  (%s)" \
        $type [expr {$cap * 1e12}] $low $high $worst $at $tau $verdict $use]
}
dict for {name value} $figures {
    puts "  $name = $value"
}
