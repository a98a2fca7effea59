# tclsh scripts/modulator_post.tcl [DIR]
# Reads modulator.dat from DIR (default $SIGNOFF_DIR) and prints the figures
# of the modulator bench.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] .. model replay.tcl]

set cycles 200
set a1 0.25
set vref 1.0
set full_scale 1.0
set settle 1e-9   ;# x1 and y are read this long before p1 falls
set strobe_lead 1e-10   ;# x2 is read this long before the strobe
set decision_floor 0.5e-3

proc main {directory} {
    global cycles a1 vref full_scale settle strobe_lead decision_floor
    set table [measure::read_table [file join $directory modulator.dat]]
    set time [measure::column $table time]
    set x1p [measure::column $table *x1p*]
    set x1n [measure::column $table *x1n*]
    set x2p [measure::column $table *x2p*]
    set x2n [measure::column $table *x2n*]
    set y [measure::column $table *.y)]
    set p1 [measure::column $table *.p1)]
    set p2d [measure::column $table *p2d*]
    set reset [measure::column $table *int_reset*]
    set sum_p [measure::column $table *.s_p)]
    set sum_n [measure::column $table *.s_n)]
    set vcmi [measure::column $table *.vcmi)]
    set source_p [measure::column $table *inp_s*]
    set source_n [measure::column $table *inn_s*]
    set supply [measure::column $table *vdd_src*]
    set current [measure::column $table i(vdd)]
    set source_casn_p [measure::column $table *srcp)]
    set source_casn_n [measure::column $table *srcn)]
    set source_casp_p [measure::column $table *cascp)]
    set source_casp_n [measure::column $table *cascn)]
    set vdd [lindex $supply end]
    set half [expr {$vdd / 2.0}]

    # COUNTED CYCLES
    # Cycle 0 is the first phi2 after int_reset falls. Its x1 and y are read
    # at the end of phi1, when x1 still holds the state before the transfer.
    lassign [measure::cycle_times $time $p1 $p2d $reset $half $settle [expr {$cycles + 1}]] release starts
    set x1 [measure::differential $time $x1p $x1n $starts]
    set bits {}
    foreach level [lrange [measure::sample $time $y $starts] 0 end-1] {
        lappend bits [expr {$level > $half ? 1 : -1}]
    }
    set stop [lindex $starts end]

    # DECISIONS
    # Each counted bit is decided at the p1 rise ahead of its read, on x2 as
    # phi2 left it.
    set strobes [measure::edges_before [measure::crossings $time $p1 $half rise] [lrange $starts 0 end-1]]
    set decided [measure::differential $time $x2p $x2n [lmap t $strobes {expr {$t - $strobe_lead}}]]
    set against [measure::decisions_against $decided $bits $decision_floor]
    set least_decided [measure::worst [lmap v $decided {expr {abs($v)}}] min]

    # ESTIMATE
    set vin [expr {[lindex [measure::sample $time $source_p [list $stop]] 0] - [lindex [measure::sample $time $source_n [list $stop]] 0]}]

    # RECORD FOR THE MODEL'S REPLAY
    # x2 is read where x1 is, at the end of phi1 before the transfer.
    set x2 [measure::differential $time $x2p $x2n $starts]
    replay::write_record [file join $directory circuit_record.txt] $vin $bits $x1 $x2
    set estimate [measure::charge_balance $bits $x1 $a1 $vref]
    set error_pct [measure::error_pct $estimate $vin $full_scale]

    # HEADROOM
    set margin1 [measure::worst [list [measure::rail_margin $time $x1p 0 $vdd $release] [measure::rail_margin $time $x1n 0 $vdd $release]] min]
    set margin2 [measure::worst [list [measure::rail_margin $time $x2p 0 $vdd $release] [measure::rail_margin $time $x2n 0 $vdd $release]] min]

    # COMMON MODE
    set x1_cm [measure::common_mode_error $time $x1p $x1n $half $starts]
    set x2_cm [measure::common_mode_error $time $x2p $x2n $half $starts]

    # PHI1 AFTER A CHOPPER REVERSAL
    # At fs/2 the chopper reverses at the clk edge that starts every phi1.
    # From the fall of p2d to the read, x1 takes that reversal and the load of
    # Cs2. The peak, and any overshoot past the settled value, show the loop's
    # damping in the phi1 state.
    set x1_trace [lmap p $x1p n $x1n {expr {$p - $n}}]
    set p2d_falls [measure::crossings $time $p2d $half fall]
    set kicks {}
    set overshoots {}
    foreach read [lrange $starts 1 end] settled [lrange $x1 1 end] {
        set begin ""
        foreach fall $p2d_falls {
            if {$fall < $read} { set begin $fall } else { break }
        }
        if {$begin eq ""} { error "no fall of p2d ahead of the read at $read" }
        lassign [measure::excursion $time $x1_trace $begin $read $settled] peak overshoot
        lappend kicks [expr {abs($peak)}]
        lappend overshoots $overshoot
    }

    # OUTPUT CASCODES
    # Least drain-source voltage of OTA1's output cascodes after release, from
    # node voltages, because the extracted devices carry no names.
    set casn_vds {}
    foreach p $x1p n $x1n sp $source_casn_p sn $source_casn_n t $time {
        if {$t >= $release} { lappend casn_vds [expr {min($p - $sp, $n - $sn)}] }
    }
    set casp_vsd {}
    foreach p $x1p n $x1n sp $source_casp_p sn $source_casp_n t $time {
        if {$t >= $release} { lappend casp_vsd [expr {min($sp - $p, $sn - $n)}] }
    }

    # SUMMING NODES
    # Their common mode is set by reset and refreshed through Cs1 in every
    # phi2, so leakage at 125 C can only move it to a new level. The change
    # over the second half of the run shows whether it has settled.
    set half_cycle [expr {$cycles / 2}]
    set sum_cm {}
    foreach p [measure::sample $time $sum_p $starts] n [measure::sample $time $sum_n $starts] \
            level [measure::sample $time $vcmi $starts] {
        lappend sum_cm [expr {($p + $n) / 2.0 - $level}]
    }
    set sum_shift [measure::worst [lmap v $sum_cm {expr {abs($v)}}] max]
    set sum_drift [expr {abs([lindex $sum_cm end] - [lindex $sum_cm $half_cycle])}]

    # SOLVER
    set counts [measure::solver_counts [measure::read_file [file join $directory run.log]]]

    # POWER
    set power {}
    foreach v $supply i $current { lappend power [expr {-$v * $i}] }
    set power_mw [expr {[measure::average $time $power $release $stop] * 1e3}]

    # DAC HOLD
    # y must not change while p2d is high. For each y edge after release, the
    # time since p2d last fell, negative where p2d is still high.
    set falls [measure::crossings $time $p2d $half fall]
    set rises [measure::crossings $time $p2d $half rise]
    set holds {}
    foreach edge [concat [measure::crossings $time $y $half rise] [measure::crossings $time $y $half fall]] {
        if {$edge < $release} { continue }
        set last_fall ""
        foreach f $falls { if {$f <= $edge} { set last_fall $f } }
        set last_rise ""
        foreach r $rises { if {$r <= $edge} { set last_rise $r } }
        if {$last_rise ne "" && ($last_fall eq "" || $last_rise > $last_fall)} {
            lappend holds [expr {-1.0 * ($edge - $last_rise) * 1e9}]
        } elseif {$last_fall ne ""} {
            lappend holds [expr {($edge - $last_fall) * 1e9}]
        }
    }
    if {[llength $holds] == 0} { error "y never changes after reset" }

    puts [format "release_us = %.6f" [expr {$release * 1e6}]]
    puts [format "vin_v = %.6f" $vin]
    puts [format "vest_v = %.6f" $estimate]
    puts [format "cb_error_pct = %.4f" $error_pct]
    puts [format "int1_margin_v = %.4f" $margin1]
    puts [format "int2_margin_v = %.4f" $margin2]
    puts [format "power_mw = %.4f" $power_mw]
    puts [format "dac_hold_ns = %.3f" [measure::worst $holds min]]
    puts [format "x1_start_mv = %.3f" [expr {abs([lindex $x1 0]) * 1e3}]]
    puts [format "x1_cm_mv = %.2f" [expr {$x1_cm * 1e3}]]
    puts [format "x2_cm_mv = %.2f" [expr {$x2_cm * 1e3}]]
    puts [format "x1_chop_kick_mv = %.2f" [expr {[measure::worst $kicks max] * 1e3}]]
    puts [format "x1_chop_overshoot_mv = %.3f" [expr {[measure::worst $overshoots max] * 1e3}]]
    puts [format "casn_vds_min_v = %.4f" [measure::worst $casn_vds min]]
    puts [format "casp_vsd_min_v = %.4f" [measure::worst $casp_vsd min]]
    puts [format "sum_cm_shift_mv = %.2f" [expr {$sum_shift * 1e3}]]
    puts [format "sum_cm_drift_mv = %.3f" [expr {$sum_drift * 1e3}]]
    puts "decisions_against_x2 = $against"
    puts [format "decided_x2_least_mv = %.4f" [expr {$least_decided * 1e3}]]
    puts "tran_iterations = [dict get $counts iterations]"
    puts "tran_timepoints = [dict get $counts timepoints]"
    puts [format "ones_share = %.4f" [expr {([llength [lsearch -all $bits 1]]) / double($cycles)}]]
}

measure::run_post modulator_post main
