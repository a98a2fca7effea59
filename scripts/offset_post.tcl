# tclsh scripts/offset_post.tcl [DIR]
# Reads offset.dat from DIR (default $SIGNOFF_DIR) and prints the
# input-referred offset of integrator 1 over the 32 chopped cycles, and the
# raw offset over the 16 cycles after chopping stops.
source [file join [file dirname [info script]] measure.tcl]

set chopped_cycles 32
set raw_cycles 16
set a1 0.25
set settle 1e-9

proc main {directory} {
    global chopped_cycles raw_cycles a1 settle
    set table [measure::read_table [file join $directory offset.dat]]
    set time [measure::column $table time]
    set p1 [measure::column $table *p1)]
    set p2d [measure::column $table *p2d*]
    set level [expr {[measure::worst $p2d max] / 2.0}]
    set count [expr {$chopped_cycles + $raw_cycles + 1}]
    lassign [measure::cycle_times $time $p1 $p2d [measure::column $table *int_reset*] $level $settle $count] release starts
    set x1 [measure::differential $time [measure::column $table *x1p*] [measure::column $table *x1n*] $starts]
    set chopped [measure::offset [lrange $x1 0 $chopped_cycles] $a1]
    set raw [measure::offset [lrange $x1 $chopped_cycles end] $a1]
    puts [format "offset_uv = %.2f" [expr {$chopped * 1e6}]]
    puts [format "raw_offset_uv = %.2f" [expr {$raw * 1e6}]]
}

measure::run_post offset_post main
