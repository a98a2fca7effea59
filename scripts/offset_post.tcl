# tclsh scripts/offset_post.tcl [DIR]
# Reads offset_chopped.dat and offset_raw.dat from DIR (default $SIGNOFF_DIR)
# and prints the input-referred offset of integrator 1 over 32 cycles.
source [file join [file dirname [info script]] measure.tcl]

set cycles 32
set a1 0.25
set settle 1e-9

proc offset_of {path} {
    global cycles a1 settle
    set table [measure::read_table $path]
    set time [measure::column $table time]
    set level [expr {[measure::worst [measure::column $table *p2d*] max] / 2.0}]
    lassign [measure::cycle_times $time [measure::column $table *p2d*] [measure::column $table *int_reset*] \
                 $level $settle [expr {$cycles + 1}]] release starts
    set x1 [measure::differential $time [measure::column $table *x1p*] [measure::column $table *x1n*] $starts]
    return [measure::offset $x1 $a1]
}

proc main {directory} {
    set chopped [offset_of [file join $directory offset_chopped.dat]]
    set raw [offset_of [file join $directory offset_raw.dat]]
    puts [format "offset_uv = %.2f" [expr {$chopped * 1e6}]]
    puts [format "raw_offset_uv = %.2f" [expr {$raw * 1e6}]]
}

measure::run_post offset_post main
