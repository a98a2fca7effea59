# tclsh scripts/offset_post.tcl [DIR]
# Reads offset.dat from DIR (default $SIGNOFF_DIR) and prints the
# input-referred offset of integrator 1 over the 32 chopped cycles.
source [file join [file dirname [info script]] measure.tcl]

set chopped_cycles 32
set a1 0.25
set settle 1e-9

proc offsets {path {cycles ""}} {
    global chopped_cycles a1 settle
    if {$cycles eq ""} { set cycles $chopped_cycles }
    set table [measure::read_table $path]
    set time [measure::column $table time]
    set p1 [measure::column $table *p1)]
    set p2d [measure::column $table *p2d*]
    set level [expr {[measure::worst $p2d max] / 2.0}]
    lassign [measure::cycle_times $time $p1 $p2d [measure::column $table *int_reset*] $level $settle [expr {$cycles + 1}]] release starts
    return [measure::drift [measure::differential $time [measure::column $table *x1p*] [measure::column $table *x1n*] $starts] $a1]
}

# offset_inverted.dat, where the bench wrote it, holds the same sample with
# the DAC pattern inverted. Finite gain and DAC charge errors read
# differently under the two patterns, a true offset does not.
proc main {directory} {
    set chopped [offsets [file join $directory offset.dat]]
    puts [format "offset_uv = %.2f" [expr {abs($chopped) * 1e6}]]
    set inverted_path [file join $directory offset_inverted.dat]
    if {[file exists $inverted_path]} {
        set inverted [offsets $inverted_path]
        puts [format "offset_inverted_uv = %.2f" [expr {abs($inverted) * 1e6}]]
        puts [format "pattern_difference_uv = %.2f" [expr {abs($inverted - $chopped) * 1e6}]]
    }
}

# The model's characterisation sources this file for its procedures alone.
if {[file normalize $argv0] eq [file normalize [info script]]} {
    measure::run_post offset_post main
}
