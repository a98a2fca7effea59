# MODEL CHARACTERISATION
# Sourced by tests/run.tcl, which defines check, check_error, $root and $work.
source [file join $root model characterise.tcl]

# OTA transfer: vod = S tanh(A vid / S) has peak gain A and falls to a tenth
# of it where tanh = sqrt(0.9).
proc tanh_transfer {gain swing offset} {
    set inputs {}
    set outputs {}
    for {set step -2000} {$step <= 2000} {incr step} {
        set input [expr {$step * 5e-6}]
        lappend inputs $input
        lappend outputs [expr {$swing * tanh($gain * ($input - $offset) / $swing)}]
    }
    return [list $inputs $outputs]
}
lassign [tanh_transfer 1600.0 1.2 0.0] inputs outputs
check "OTA gain of a tanh transfer" {lindex [characterise::gain_and_swing $inputs $outputs] 0} 1600.0 2.0
check "OTA swing of a tanh transfer" {lindex [characterise::gain_and_swing $inputs $outputs] 1} [expr {1.2 * sqrt(0.9)}] 0.01
check "OTA transfer read from a falling sweep" {
    lindex [characterise::gain_and_swing [lreverse $inputs] [lreverse $outputs]] 1
} [expr {1.2 * sqrt(0.9)}] 0.01
lassign [tanh_transfer 1600.0 1.2 -1e-3] shifted_inputs shifted_outputs
check "OTA swing, the nearer rail counts" {lindex [characterise::gain_and_swing $shifted_inputs $shifted_outputs] 1} [expr {1.2 * sqrt(0.9)}] 0.01
check_error "OTA transfer that never saturates" {characterise::gain_and_swing {0 1 2 3 4 5} {0 1 2 3 4 5}} "*never falls*"
check_error "OTA transfer, repeated input" {characterise::gain_and_swing {0 1 1 2 3 4} {0 1 2 3 4 5}} "repeated input*"
check_error "OTA transfer, short" {characterise::gain_and_swing {0 1} {0 1}} "need at least 5 points*"

check "merged sweeps, in order and without repeats" {
    characterise::merge_sweeps {-2e-3 0.0 2e-3} {-2 0 2} {-1e-3 1.99999999e-3 0.0 1e-3} {-1 2 0 1}
} {{-2e-3 -1e-3 0.0 1e-3 1.99999999e-3} {-2 -1 0 1 2}}
check_error "merged sweeps of unequal lengths" {characterise::merge_sweeps {0 1} {0} {2} {2}} "*differ in length"

# Transfer tables: the output crosses zero at 1 mV of input, and turns back
# on its last point either side, which the table leaves out. A table is
# compared by the largest difference of any of its numbers from the expected.
proc table_difference {table expected} {
    lassign $table inputs outputs
    lassign $expected want_inputs want_outputs
    if {[llength $inputs] != [llength $want_inputs] || [llength $outputs] != [llength $want_outputs]} {
        return "lengths [llength $inputs] and [llength $outputs]"
    }
    set largest 0.0
    foreach a [concat $inputs $outputs] b [concat $want_inputs $want_outputs] {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}
set table_inputs {-4e-3 -3e-3 -2e-3 -1e-3 0.0 1e-3 2e-3 3e-3 4e-3 5e-3 6e-3}
set table_outputs {-0.9 -1.0 -0.8 -0.6 -0.3 0.0 0.3 0.6 0.8 1.0 0.95}
set table_expected {{-4e-3 -3e-3 -2e-3 -1e-3 0.0 1e-3 2e-3 3e-3 4e-3} {-1.0 -0.8 -0.6 -0.3 0.0 0.3 0.6 0.8 1.0}}
check "transfer table, centred and cut where the output turns back" {
    table_difference [characterise::transfer_table $table_inputs $table_outputs] $table_expected
} 0.0 1e-15
check "transfer table read from a falling sweep" {
    table_difference [characterise::transfer_table [lreverse $table_inputs] [lreverse $table_outputs]] $table_expected
} 0.0 1e-15
check "transfer table, zero crossing between points" {
    table_difference [characterise::transfer_table {-2e-3 0.0 2e-3} {-0.5 0.1 0.7}] \
        {{-1.6666666666666667e-3 0.33333333333333333e-3 2.3333333333333333e-3} {-0.5 0.1 0.7}}
} 0.0 1e-15
check_error "transfer table that never crosses zero" {characterise::transfer_table {0 1 2} {1 2 3}} "*never rises through zero"
check_error "transfer table of unequal lengths" {characterise::transfer_table {0 1 2} {1 2}} "*differ in length"
check_error "transfer table, short" {characterise::transfer_table {0 1} {-1 1}} "need at least 3 points*"

# OTA1's own offset is the input where the swept output rises through zero.
check "zero crossing between points" {lindex [characterise::zero_crossing {-2e-3 0.0 2e-3} {-0.5 -0.1 0.7}] 1} 0.25e-3 1e-15
check "zero crossing below zero input" {lindex [characterise::zero_crossing {-2e-3 0.0 2e-3} {-0.7 0.1 0.5}] 1} -0.25e-3 1e-15
check "zero crossing, first of two" {lindex [characterise::zero_crossing {0 1 2 3 4} {-1 1 -1 -1 1}] 1} 0.5 1e-15
check_error "zero crossing, output falls through zero" {characterise::zero_crossing {0 1 2} {1 0 -1}} "*never rises through zero"
set seeded_ota [characterise::ota_deck /header.spice /cells.spice 1.8 ota1_core 2e-12 3853]
check "seeded OTA deck draws mismatch ahead of the header" {regexp {^[^\n]*\n\.option seed=3853\n\.include /header\.spice\n\.param MC_MM_SWITCH=1\n} $seeded_ota} 1
check "seeded OTA deck closes the loop for its operating point alone" {
    list [regexp {\nbvid vid 0 v = v\(outn\) - v\(outp\)\n} $seeded_ota] [regexp {\nop\n} $seeded_ota] [regexp {\n(ac|dc) } $seeded_ota]
} {1 1 0}
check "open-loop OTA deck draws no mismatch" {regexp {seed|MC_MM_SWITCH} [characterise::ota_deck /header.spice /cells.spice 1.8 ota1_core 2e-12]} 0

# Unity-gain frequency of a one-pole response, 60 dB at DC and a pole at
# 10 kHz, so 10 GHz.
set frequencies {}
set magnitudes {}
for {set decade 0} {$decade <= 200} {incr decade} {
    set f [expr {10.0 ** ($decade / 20.0)}]
    lappend frequencies $f
    lappend magnitudes [expr {1000.0 / sqrt(1.0 + ($f / 1e4) ** 2)}]
}
check "unity-gain frequency of one pole" {expr {[characterise::unity_frequency $frequencies $magnitudes] / 1e7}} 1.0 0.01
check_error "unity gain never reached" {characterise::unity_frequency {1 10} {100 50}} "*never falls*"
check_error "unity gain, starts below" {characterise::unity_frequency {1 10} {0.5 0.1}} "*starts below*"

# Comparator trip points on an up and down ramp of 1 mV steps with a 3.5 mV
# offset and 1 mV of hysteresis: +1 from 4 mV up, -1 from 3 mV down.
proc ramp_decisions {offset hysteresis} {
    set levels {}
    set decisions {}
    set state 0
    for {set step 0} {$step <= 100} {incr step} {
        set level [expr {$step <= 50 ? -25e-3 + $step * 1e-3 : 25e-3 - ($step - 50) * 1e-3}]
        if {$level >= $offset + $hysteresis / 2 - 1e-9} { set state 1 }
        if {$level <= $offset - $hysteresis / 2 + 1e-9} { set state 0 }
        lappend levels $level
        lappend decisions $state
    }
    return [list $levels $decisions]
}
lassign [ramp_decisions 3.5e-3 1e-3] levels decisions
check "comparator trip up" {lindex [characterise::trip_points $levels $decisions] 0} 4e-3 1e-9
check "comparator trip down" {lindex [characterise::trip_points $levels $decisions] 1} 3e-3 1e-9
lassign [ramp_decisions -7e-3 0.5e-3] levels decisions
check "comparator trip points of a negative offset" {
    lassign [characterise::trip_points $levels $decisions] up down
    expr {($up + $down) / 2}
} -7e-3 1e-9
check_error "comparator that never trips" {characterise::trip_points {-1 0 1 0 -1} {0 0 0 0 0}} "*do not cross*"
check_error "comparator, bad decision" {characterise::trip_points {-1 0 1 0 -1} {0 1 x 0 0}} "*not 0 or 1"

# Capacitor groups in either plate order, with continued lines.
set group_text "X1 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X2 bp_p tp_p sky130_fd_pr__cap_mim_m3_1
+ l=15.66 w=15.66
X3 s_p x1p sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
C4 tp_p bp_p 1f"
check "capacitor group, both plate orders" {llength [characterise::capacitor_units $group_text tp_p bp_p]} 2
check "capacitor group, continued line" {lindex [characterise::capacitor_units $group_text tp_p bp_p] 1} {sky130_fd_pr__cap_mim_m3_1 {l=15.66 w=15.66}}
check_error "capacitor group missing" {characterise::capacitor_units $group_text tp_n bp_n} "no capacitors*"

# The offset deck drops the included cells that the netlist already holds.
write_file [file join $work offset_cells.spice] ".subckt integrator1 a b\n.ends\n"
set offset_text [characterise::offset_deck /header.spice [file join $work offset_cells.spice]]
check "offset deck drops a listed cell" {regexp {spice/integrator1\.spice} $offset_text} 0
check "offset deck keeps integrator2" {regexp "\\.include [file join $root spice integrator2.spice]" $offset_text} 1
check "offset deck runs the model's chopped cycles" {regexp -line {^\.param chopped=16$} $offset_text} 1
check "offset deck seeds its draw ahead of the header" {regexp {^[^\n]*\n\.option seed=3853\n\.include /header\.spice\n\.param MC_MM_SWITCH=1\n} $offset_text} 1

# A printed figure must be there and be a number.
check "printed figure" {characterise::printed "x = 1\ncs1p = 2.0e-12\n" cs1p} 2.0e-12
check_error "printed figure missing" {characterise::printed "x = 1\n" cs1p} "no 'cs1p'*"
check_error "printed figure garbled" {characterise::printed "cs1p = 1.2.3\n" cs1p} "*reads*"
check_error "printed figure not a number" {characterise::printed "cs1p = nan\n" cs1p} "*reads*"

# MODULATOR COMMAND BENCH
source [file join $root scripts modulator.tcl]
check "modulator figures" {dict get [figures "vin_v = 0.25\nvest_v = 0.2501\n"] vest_v} 0.2501
check_error "modulator figures, garbled line" {figures "vin_v = 0.25\nsomething went wrong\n"} "unparsed line*"
check_error "modulator figures, not a number" {figures "vin_v = nan\n"} "unparsed line*"
write_file [file join $work kit.spice] ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
"
check "standard cells that a netlist uses, each once" {
    regexp -all {\.subckt} [standard_cells [list "Xa a b sky130_fd_sc_hd__inv_1" "Xb a b sky130_fd_sc_hd__buf_2\nXc sky130_fd_sc_hd__inv_1"] [file join $work kit.spice]]
} 2
check "standard cells, the cell whole" {
    string match "*X0 X A VGND*.ends" [standard_cells [list "Xb a b sky130_fd_sc_hd__buf_2"] [file join $work kit.spice]]
} 1
check_error "standard cell missing from the kit" {standard_cells [list "Xa sky130_fd_sc_hd__dfrtp_1"] [file join $work kit.spice]} "no sky130_fd_sc_hd__dfrtp_1*"
write_file [file join $work modulator_cells.spice] "* cells\n.subckt integrator1 a b\n.ends\n"
set modulator_text ""
set kit_library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
check "modulator deck is written" {
    lassign [transistor_deck $root [file join $work header.spice] [file join $work modulator_cells.spice] $kit_library {release 0.5}] modulator_text modulator_texts
    expr {[string length $modulator_text] > 0}
} 1
check "modulator deck's netlists: cells, standard cells, then its includes" {
    list [string match "* cells*" [lindex $modulator_texts 0]] [regexp {\.subckt sky130_fd_sc_hd__dfrtp_1 } [lindex $modulator_texts 1]] \
        [regexp {\.subckt kerchop } [lindex $modulator_texts 2]]
} {1 1 1}
check "modulator deck brings the sequencer's standard cells" {
    regexp {\.subckt sky130_fd_sc_hd__dfrtp_1 } [measure::read_file [file join $work standard_cells.spice]]
} 1
check "modulator deck drops the drawn integrator 1" {regexp {spice/integrator1\.spice} $modulator_text} 0
check "modulator deck keeps integrator 2" {regexp "\\.include [file join $root spice integrator2.spice]" $modulator_text} 1
check "modulator deck takes a bench parameter" {regexp -line {^\.param release=0\.5$} $modulator_text} 1
check "modulator deck keeps its tran line" {regexp -line {^\.tran } $modulator_text} 1
