# MODEL REPLAY
# Sourced by tests/run.tcl, or run alone with tclsh, which takes check and
# check_error from tests/run.tcl.
set replay_alone [expr {[info commands check] eq ""}]
if {$replay_alone} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    source [file join $root scripts measure.tcl]
    set passed 0
    set failed 0
    set failures {}
    set harness [measure::read_file [file join $root tests run.tcl]]
    foreach name {check check_error} {
        if {![regexp "(?w)^proc $name \\{.*?^\\}$" $harness definition]} { error "no proc $name in tests/run.tcl" }
        eval $definition
    }
    set work [file join $root build tests]
    file mkdir $work
}
source [file join $root model replay.tcl]

set replay_dir [file join $work replay]
file delete -force $replay_dir
file mkdir $replay_dir

# RECORDS
# Cycle 0 differs by 100 mV and is left out. Over cycles 1 to 4, x1 differs
# by +1, -2, +2 and -1 mV (rms sqrt(2.5)), and x2 by -6 mV on cycle 3 alone.
set circuit_bits {1 -1 -1 1}
set circuit_x1 {0.001 0.2 -0.05 0.1 0.15}
set circuit_x2 {-0.002 0.1 0.12 -0.03 0.04}
set model_x1 {0.101 0.201 -0.052 0.102 0.149}
set model_x2 {0.098 0.1 0.12 -0.036 0.04}
set circuit_path [replay::write_record [file join $replay_dir circuit.txt] 0.25 $circuit_bits $circuit_x1 $circuit_x2]
set model_path [replay::write_record [file join $replay_dir model.txt] 0.25 $circuit_bits $model_x1 $model_x2]
set circuit [replay::read_record $circuit_path]
set model [replay::read_record $model_path]
check "replay record reads back exactly" {
    set same [expr {[dict get $circuit bits] eq $circuit_bits && [dict get $circuit vin] == 0.25}]
    foreach a [concat [dict get $circuit x1] [dict get $circuit x2]] b [concat $circuit_x1 $circuit_x2] {
        if {$a != $b} { set same 0 }
    }
    set same
} 1
check "replay, x1 rms difference" {dict get [replay::compare $circuit $model] x1_rms_mv} [expr {sqrt(2.5)}] 1e-9
check "replay, x1 largest difference" {dict get [replay::compare $circuit $model] x1_max_mv} 2.0 1e-9
check "replay, x2 rms of one difference" {dict get [replay::compare $circuit $model] x2_rms_mv} 3.0 1e-9
check "replay, x2 largest difference" {dict get [replay::compare $circuit $model] x2_max_mv} 6.0 1e-9
check "replay, circuit above the model" {dict get [replay::compare $model $circuit] x2_max_mv} 6.0 1e-9
check "replay, sides swapped keep the rms" {dict get [replay::compare $model $circuit] x1_rms_mv} [expr {sqrt(2.5)}] 1e-9
# A +5 mV difference on cycle 1 and -7 mV on cycle 4, and the same in the
# other order.
foreach {name first last} {"larger last" 0.005 -0.007 "larger first" -0.007 0.005} {
    check "replay, x1 largest difference, $name" {
        dict get [replay::compare $circuit [dict replace $circuit x1 [list 0.001 [expr {0.2 + $first}] -0.05 0.1 [expr {0.15 + $last}]]]] x1_max_mv
    } 7.0 1e-9
}
check "replay, a record against itself" {dict values [replay::compare $circuit $circuit]} {0.0 0.0 0.0 0.0}

# BAD RECORDS
set short [dict create vin 0.25 bits {1 -1 -1} x1 {0.001 0.2 -0.05 0.1} x2 {-0.002 0.1 0.12 -0.03}]
check_error "replay, model record one cycle short" {replay::compare $circuit $short} "the records hold 4 and 3 cycles"
check_error "replay, circuit record one cycle short" {replay::compare $short $circuit} "the records hold 3 and 4 cycles"
check_error "replay, records on other bits" {replay::compare $circuit [dict replace $circuit bits {1 -1 1 1}]} "*different bits at cycle 2"
check_error "replay, records at other inputs" {replay::compare $circuit [dict replace $circuit vin 0.3]} "*vin 0.25 and 0.3"
check_error "replay, record without its last x2" {replay::compare $circuit [dict replace $circuit x2 [lrange $circuit_x2 0 end-1]]} "4 bits need 5 x2 values, got 4"
check_error "replay, write a bit of 0" {replay::write_record [file join $replay_dir bad.txt] 0.25 {1 0 -1 1} $circuit_x1 $circuit_x2} "bit of cycle 1 '0'*"
check_error "replay, write an x1 list one short" {replay::write_record [file join $replay_dir bad.txt] 0.25 $circuit_bits [lrange $circuit_x1 0 end-1] $circuit_x2} "4 bits need 5 x1 values*"
check_error "replay, write a NaN" {replay::write_record [file join $replay_dir bad.txt] 0.25 $circuit_bits [lreplace $circuit_x1 2 2 NaN] $circuit_x2} "x1 of cycle 2 'NaN'*"
check_error "replay, write an infinite input" {replay::write_record [file join $replay_dir bad.txt] Inf $circuit_bits $circuit_x1 $circuit_x2} "vin 'Inf'*"
check_error "replay, missing record" {replay::read_record [file join $replay_dir none.txt]} "cannot read*"
proc replay_edited {name from to} {
    global replay_dir circuit_path
    set text [string map [list $from $to] [measure::read_file $circuit_path]]
    measure::write_file [file join $replay_dir $name.txt] $text
    return [file join $replay_dir $name.txt]
}
check_error "replay, word in a record" {replay::read_record [replay_edited word "2 -1 -0.05" "2 -1 zero"]} "*line 4: cannot read '2 -1 zero*"
check_error "replay, NaN in a record" {replay::read_record [replay_edited nan "3 1 0.1" "3 1 nan"]} "*line 5: cannot read '3 1 nan*"
check_error "replay, bit of 0 in a record" {replay::read_record [replay_edited zero_bit "1 -1 0.2" "1 0 0.2"]} "*line 3: cannot read '1 0 0.2*"
check_error "replay, record without a vin line" {replay::read_record [replay_edited no_vin "vin 0.25\n" ""]} "*line 1: cannot read '0 1 *"
check_error "replay, record cut after a cycle" {replay::read_record [replay_edited cut "\n4 0.14999999999999999 0.040000000000000001" ""]} "*last line: cannot read '3 1 *"
check_error "replay, empty record" {replay::read_record [replay_edited empty [measure::read_file $circuit_path] ""]} "*holds 0 lines*"

# PARAMETERS
check "replay parameters, nominal ratios and no noise or offsets" {
    set nominal [replay::nominal {a2 0.4 noise_v 1e-4 offset1_v 3e-4 gain1 2000} \
        {cs1p 2e-12 ci1p 8e-12 cs1n 2.2e-12 ci1n 8e-12 cs2 0.5e-12 cd2 0.25e-12 ci2 1e-12 cl2 0.1e-12}]
    list [dict get $nominal a1n] [dict get $nominal a2] [dict get $nominal b2] [dict get $nominal noise_v] \
        [dict get $nominal offset1_v] [dict get $nominal thermal_density] [dict get $nominal gain1]
} {0.275 0.5 0.25 0.0 0.0 0.0 2000}

# MODEL REPLAY
# The model's own record of 64 cycles, noise off, replays to exactly its
# own states in both forms.
set replay_parameters {
    a1p 0.25 a1n 0.25 a2 0.5 b2 0.25 gain1 1e5 gain2 1e5 settle1 0 settle2 0
    noise_v 0 thermal_density 0 flicker_corner_hz 0 offset1_v 0
    residual_offset_v 0 comparator_offset_v 0 swing1_v 10 swing2_v 10 vref 1.0 seed 1
}
set replay_vvp ""
check "replay bench compiles" {set replay_vvp [replay::compile [file join $replay_dir model]]; file exists $replay_vvp} 1
set own_path [file join $replay_dir model own.txt]
check "replay, the model's own record" {
    llength [dict get [replay::run $replay_vvp [file join $replay_dir model] $replay_parameters record own "" 0.3 64] bits]
} 64
check "replay, the model's own record starts from reset" {lindex [dict get [replay::read_record $own_path] x1] 0} 0.0
set own_result ""
check "replay of the model's own record, both forms" {
    set own_result [replay::check $replay_vvp [file join $replay_dir model] $replay_parameters $own_path]
    lsort -unique [dict values $own_result]
} 0.0
check "replay of the model's own record lies within the bounds" {replay::exceeded $own_result} {}
check_error "replay, unknown mode" {replay::run $replay_vvp [file join $replay_dir model] $replay_parameters again again $own_path} "mode 'again'*"
check_error "replay of a garbled record" {
    replay::run $replay_vvp [file join $replay_dir model] $replay_parameters step garbled [replay_edited garbled_run "3 1 0.1" "3 1 x"]
} "*cannot read '3 1 x*"

# PLANTED SLIP
# Integrator 2 steps from the new x1. One step from the record then moves x2
# by a2 (x1[n+1] - x1[n]) more than the unpatched model does.
set slip_dir [file join $replay_dir slip]
set patch_file [file join $root tests faults model_int2_slip.patch]
check "slip patch says it is a test bug" {string match "Deliberate test bug*" [measure::read_file $patch_file]} 1
proc slip_model {directory patch_file} {
    global root
    file mkdir [file join $directory model]
    file copy -force [file join $root model kerchop_model.sv] [file join $directory model kerchop_model.sv]
    set here [pwd]
    cd $directory
    set status [catch {exec patch -p1 --batch < $patch_file 2>@1} message]
    cd $here
    if {$status} { error "patch failed: $message" }
    return [file join $directory model kerchop_model.sv]
}
set slip_result ""
check "slip, patched model replays" {
    set slip_vvp [replay::compile $slip_dir [slip_model $slip_dir $patch_file]]
    set slip_result [replay::check $slip_vvp $slip_dir $replay_parameters $own_path]
    dict size $slip_result
} 8
check "slip, one step of x2 off by a2 times the step of x1" {
    set own [replay::read_record $own_path]
    set square 0.0
    set x1 [dict get $own x1]
    foreach first [lrange $x1 0 end-1] second [lrange $x1 1 end] { set square [expr {$square + (0.5 * ($second - $first)) ** 2}] }
    expr {[dict get $slip_result step_x2_rms_mv] / (sqrt($square / 64) * 1e3)}
} 1.0 1e-3
check "slip, x1 untouched in one step" {dict get $slip_result step_x1_max_mv} 0.0 1e-9
check "slip exceeds the x2 bounds" {lsort [lmap row [replay::exceeded $slip_result] {lindex $row 0}]} {step_x2_max_mv step_x2_rms_mv}

if {$replay_alone} {
    foreach failure $failures { puts "FAIL $failure" }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
