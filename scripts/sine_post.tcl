# tclsh scripts/sine_post.tcl [DIR]
# Reads sine.dat from DIR (default $SIGNOFF_DIR) and prints the headroom of
# the long sine run.
source [file join [file dirname [info script]] measure.tcl]

set cycles 1100
set settle 1e-9

proc main {directory} {
    global cycles settle
    set table [measure::read_table [file join $directory sine.dat]]
    set time [measure::column $table time]
    set x1p [measure::column $table *x1p*]
    set x1n [measure::column $table *x1n*]
    set x2p [measure::column $table *x2p*]
    set x2n [measure::column $table *x2n*]
    set p1 [measure::column $table *.p1)]
    set p2d [measure::column $table *p2d*]
    set reset [measure::column $table *int_reset*]
    set supply [measure::column $table *vdd_src*]
    set source_casn_p [measure::column $table *srcp)]
    set source_casn_n [measure::column $table *srcn)]
    set source_casp_p [measure::column $table *cascp)]
    set source_casp_n [measure::column $table *cascn)]
    set vdd [lindex $supply end]
    set half [expr {$vdd / 2.0}]

    # COUNTED CYCLES
    lassign [measure::cycle_times $time $p1 $p2d $reset $half $settle [expr {$cycles + 1}]] release starts
    set x1 [measure::differential $time $x1p $x1n $starts]
    set x2 [measure::differential $time $x2p $x2n $starts]

    # HEADROOM
    set margin1 [measure::worst [list [measure::rail_margin $time $x1p 0 $vdd $release] [measure::rail_margin $time $x1n 0 $vdd $release]] min]
    set margin2 [measure::worst [list [measure::rail_margin $time $x2p 0 $vdd $release] [measure::rail_margin $time $x2n 0 $vdd $release]] min]

    # OUTPUT CASCODES
    set casn_vds {}
    set casp_vsd {}
    foreach t $time p $x1p n $x1n np $source_casn_p nn $source_casn_n pp $source_casp_p pn $source_casp_n {
        if {$t < $release} { continue }
        lappend casn_vds [expr {min($p - $np, $n - $nn)}]
        lappend casp_vsd [expr {min($pp - $p, $pn - $n)}]
    }

    set counts [measure::solver_counts [measure::read_file [file join $directory run.log]]]

    puts [format "int1_margin_v = %.4f" $margin1]
    puts [format "int2_margin_v = %.4f" $margin2]
    puts [format "x1_peak_v = %.4f" [measure::worst [lmap v $x1 {expr {abs($v)}}] max]]
    puts [format "x2_peak_v = %.4f" [measure::worst [lmap v $x2 {expr {abs($v)}}] max]]
    puts [format "casn_vds_min_v = %.4f" [measure::worst $casn_vds min]]
    puts [format "casp_vsd_min_v = %.4f" [measure::worst $casp_vsd min]]
    puts "tran_iterations = [dict get $counts iterations]"
    puts "tran_timepoints = [dict get $counts timepoints]"
}

measure::run_post sine_post main
