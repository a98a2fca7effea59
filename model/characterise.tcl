# Block runs that give the real-number model its parameters, at the corner
# that signoff sets ($SIGNOFF_HEADER, $SIGNOFF_NETLIST). Sourced by the
# command benches; characterise::parameters returns the model's plusargs.
namespace eval characterise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 195.3125e-9
    # phi2 time left for the transfer after the non-overlap gaps
    variable transfer_time 90e-9
    variable osr 128
    # chopped cycles of the offset deck, eight chopper periods at fs/2
    variable offset_cycles 16
    # Fixed seeds of the mismatch draws, one a block.
    variable seeds {capacitors 2741 offset 3853 comparator 6007}
}
source [file join $characterise::root scripts measure.tcl]
source [file join $characterise::root scripts noise.tcl]
source [file join $characterise::root scripts offset_post.tcl]

# RUNS
# Each deck runs in a folder of its own, one thread, with the kit's settings.
proc characterise::spiceinit {directory} {
    measure::write_file [file join $directory .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
}

proc characterise::start {directory name text} {
    file mkdir $directory
    spiceinit $directory
    measure::write_file [file join $directory $name.sp] $text
    # The log goes to a file, so a long run never stalls on a full pipe, and
    # the pipe carries only the exit status.
    set here [pwd]
    cd $directory
    set channel [open [list |sh -c "ngspice -b $name.sp > $name.log 2>&1; echo \$?"] r]
    cd $here
    return $channel
}

proc characterise::finish {channel directory name} {
    set status [string trim [read $channel]]
    if {[catch {close $channel} message]} {
        error "the shell around ngspice failed on $name: $message"
    }
    if {$status ne "0"} {
        error "ngspice exited with '$status' on $name, see [file join $directory $name.log]"
    }
    set log [measure::read_file [file join $directory $name.log]]
    if {[regexp -line -nocase {^\s*error\y.*$} $log line]} {
        error "ngspice reported '$line' on $name, see [file join $directory $name.log]"
    }
    return $log
}

proc characterise::run {directory name text} {
    return [finish [start $directory $name $text] $directory $name]
}

# Header lines of a deck: the seed goes first, because ngspice keeps the
# first seed option it reads, and mismatch is switched on after the header.
proc characterise::preamble {title header netlist {seed ""}} {
    set lines [list $title]
    if {$seed ne ""} { lappend lines ".option seed=$seed" }
    lappend lines ".include $header"
    if {$seed ne ""} { lappend lines ".param MC_MM_SWITCH=1" }
    lappend lines ".include $netlist"
    return [join $lines \n]
}

# CAPACITORS
# Units of a capacitor group: the MIM devices between two nets, in either
# order of their plates.
proc characterise::capacitor_units {text first second} {
    set units {}
    foreach line [device_lines $text] {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__cap_mim_m3_\d)\s+(.*)$} $line -> a b model rest]} { continue }
        if {($a eq $first && $b eq $second) || ($a eq $second && $b eq $first)} {
            lappend units [list $model $rest]
        }
    }
    if {[llength $units] == 0} { error "no capacitors between $first and $second" }
    return $units
}

# Each group is copied onto a source of its own, whose AC current gives its
# capacitance at this corner and in this mismatch draw.
proc characterise::capacitor_deck {header netlist seed groups} {
    set lines [list [preamble "kerchop capacitor ratios" $header $netlist $seed]]
    foreach {name units} $groups {
        lappend lines "v$name ${name}_top 0 dc 0 ac 1"
        set index 0
        foreach unit $units {
            lassign $unit model rest
            lappend lines "x${name}_[incr index] ${name}_top 0 $model $rest"
        }
    }
    lappend lines ".control" "ac lin 1 1meg 1meg"
    foreach {name units} $groups { lappend lines "let $name = mag(i(v$name)) / (2 * pi * 1e6)" "print $name" }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc characterise::printed {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $log -> value]} {
        error "no '$name' in the simulator output"
    }
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} { error "'$name' reads '$value'" }
    return $value
}

# seed is the mismatch draw, by default the fixed one of the model's
# parameters, and "" for nominal capacitors.
proc characterise::capacitors {directory header netlist int1_text {seed fixed}} {
    variable seeds
    variable root
    if {$seed eq "fixed"} { set seed [dict get $seeds capacitors] }
    set int2_text [measure::read_file [file join $root spice integrator2.spice]]
    set groups [list \
        cs1p [capacitor_units $int1_text tp_p bp_p] cs1n [capacitor_units $int1_text tp_n bp_n] \
        ci1p [capacitor_units $int1_text s_p x1p] ci1n [capacitor_units $int1_text s_n x1n] \
        cs2 [capacitor_units $int2_text ts_p bs_p] cd2 [capacitor_units $int2_text td_p bd_p] \
        ci2 [capacitor_units $int2_text s_p x2p] cl2 [capacitor_units $int2_text x2p vss]]
    set log [run $directory capacitors [capacitor_deck $header $netlist $seed $groups]]
    set values {}
    foreach {name units} $groups {
        dict set values $name [printed $log $name]
        if {[dict get $values $name] <= 0} { error "$name reads [dict get $values $name] F" }
    }
    return $values
}

# OTA TRANSFER
# A swept transfer in rising order of its input, and no shorter than least.
proc characterise::rising_transfer {inputs outputs least} {
    if {[llength $inputs] != [llength $outputs]} { error "input and output lists differ in length" }
    if {[llength $inputs] < $least} { error "need at least $least points of the transfer" }
    set order [lsort -real -indices $inputs]
    return [list [lmap i $order {lindex $inputs $i}] [lmap i $order {lindex $outputs $i}]]
}

# Open-loop differential transfer of an OTA core, with an ideal servo on its
# CMFB control node in place of the switched-capacitor CMFB, which has no DC
# path. Returns the peak incremental gain and the output swing, the smaller
# of the two differential outputs at which the gain has fallen to a tenth of
# its peak.
proc characterise::gain_and_swing {inputs outputs} {
    lassign [rising_transfer $inputs $outputs 5] inputs outputs
    set slopes {}
    set levels {}
    foreach x0 [lrange $inputs 0 end-1] x1 [lrange $inputs 1 end] y0 [lrange $outputs 0 end-1] y1 [lrange $outputs 1 end] {
        if {$x1 <= $x0} { error "repeated input level $x1" }
        lappend slopes [expr {abs(($y1 - $y0) / ($x1 - $x0))}]
        lappend levels [expr {($y0 + $y1) / 2.0}]
    }
    set gain [measure::worst $slopes max]
    set peak [lsearch -exact $slopes $gain]
    set edges {}
    foreach direction {-1 1} {
        set index $peak
        while {$index >= 0 && $index < [llength $slopes] && [lindex $slopes $index] > 0.1 * $gain} { incr index $direction }
        if {$index < 0 || $index >= [llength $slopes]} { error "the gain never falls to a tenth of its peak on one side" }
        lappend edges [expr {abs([lindex $levels $index])}]
    }
    return [list $gain [measure::worst $edges min]]
}

# Two sweeps of the same transfer as one, in rising order. A point within
# 0.1 uV of one already taken is the same point.
proc characterise::merge_sweeps {inputs1 outputs1 inputs2 outputs2} {
    set pairs {}
    foreach input [concat $inputs1 $inputs2] output [concat $outputs1 $outputs2] {
        if {$input eq "" || $output eq ""} { error "sweep lists differ in length" }
        lappend pairs [list $input $output]
    }
    set inputs {}
    set outputs {}
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair input output
        if {[llength $inputs] > 0 && $input - [lindex $inputs end] < 1e-7} { continue }
        lappend inputs $input
        lappend outputs $output
    }
    return [list $inputs $outputs]
}

# The transfer as the model takes it: the input shifted so that the output
# crosses zero at zero, the systematic offset that the offset deck already
# gives, and cut where the output stops rising on either side, which is the
# end of the OTA's swing. Returns the inputs and outputs, rising.
proc characterise::transfer_table {inputs outputs} {
    lassign [rising_transfer $inputs $outputs 3] inputs outputs
    lassign [zero_crossing $inputs $outputs] zero shift
    set last [expr {[llength $inputs] - 1}]
    set high $zero
    while {$high < $last && [lindex $outputs $high+1] > [lindex $outputs $high]} { incr high }
    set low [expr {$zero - 1}]
    while {$low > 0 && [lindex $outputs $low-1] < [lindex $outputs $low]} { incr low -1 }
    set table_inputs [lmap x [lrange $inputs $low $high] {expr {$x - $shift}}]
    return [list $table_inputs [lrange $outputs $low $high]]
}

# The first segment of a rising-ordered transfer where the output rises
# through zero: its upper point's index and the input at zero output.
proc characterise::zero_crossing {inputs outputs} {
    for {set k 1} {$k < [llength $inputs]} {incr k} {
        set y0 [lindex $outputs $k-1]
        set y1 [lindex $outputs $k]
        if {$y0 <= 0.0 && $y1 > 0.0} {
            set x0 [lindex $inputs $k-1]
            return [list $k [expr {$x0 + ([lindex $inputs $k] - $x0) * (0.0 - $y0) / ($y1 - $y0)}]]
        }
    }
    error "the output never rises through zero"
}

proc characterise::write_transfer {path inputs outputs} {
    set lines [lmap x $inputs y $outputs {format "%.10e %.10e" $x $y}]
    measure::write_file $path "[join $lines \n]\n"
}

# The differential unity-gain frequency of the open-loop response.
proc characterise::unity_frequency {frequencies magnitudes} {
    set previous_f ""
    foreach f $frequencies m $magnitudes {
        if {$m <= 1.0} {
            if {$previous_f eq ""} { error "the response starts below unity" }
            set share [expr {log($previous_m) / (log($previous_m) - log($m))}]
            return [expr {exp(log($previous_f) + $share * (log($f) - log($previous_f)))}]
        }
        set previous_f $f
        set previous_m $m
    }
    error "the response never falls to unity"
}

# With a seed, the deck draws mismatch and closes the differential loop at
# unity gain, so its operating point holds the input at the offset.
proc characterise::ota_deck {header netlist vdd core load {seed ""}} {
    set chopper [expr {$core eq "ota1_core" ? "$vdd 0 0 $vdd" : ""}]
    set drive [expr {$core eq "ota1_core" ? "cha cha_b chb chb_b" : ""}]
    set bias [expr {$core eq "ota1_core" ? "ib_ota1" : "ib_ota2"}]
    set sources {}
    foreach name $drive level $chopper { lappend sources "v$name $name 0 $level" }
    # The bias outputs that no block here uses get a load of their own.
    foreach output {ib_ota1 ib_ota2 ib_cmp} {
        if {$output ne $bias} { lappend sources "r$output $output vdd 100k" }
    }
    if {$seed eq ""} {
        set title "kerchop $core open-loop transfer"
        set input "vid vid 0 dc 0 ac 1"
        set analyses {dc vid -5m 5m 50u
let vod = v(outp) - v(outn)
wrdata transfer.dat vod
dc vid -200m 200m 2m
let vod = v(outp) - v(outn)
wrdata transfer_wide.dat vod
ac dec 10 1 10g
let gain = mag(v(outp) - v(outn))
wrdata open.dat gain}
    } else {
        set title "kerchop $core offset, one mismatch draw"
        set input "bvid vid 0 v = v(outn) - v(outp)"
        set analyses {op
let offset = v(vid)
print offset}
    }
    return [subst {[preamble $title $header $netlist $seed]
vdd vdd 0 $vdd
xbias ib_ota1 ib_ota2 ib_cmp vcmi vdd 0 biasgen
[join $sources \n]
$input
einp inp vcmi vid 0 0.5
einn inn vcmi vid 0 -0.5
xcore inp inn outp outn ctl $bias $drive vdd 0 $core
* The servo holds the output common mode at vdd/2, as the CMFB does.
bctl ctl 0 v = v($bias) + 20 * ((v(outp) + v(outn)) / 2 - [expr {$vdd / 2.0}])
cload_p outp 0 $load
cload_n outn 0 $load
.control
set wr_singlescale
set wr_vecnames
$analyses
.endc
.end
}]
}

proc characterise::ota {directory header netlist vdd core load} {
    run $directory transfer [ota_deck $header $netlist $vdd $core $load]
    # A fine sweep for the gain and a wide one for an OTA that saturates late.
    set points {}
    foreach name {transfer transfer_wide} {
        set table [measure::read_table [file join $directory $name.dat]]
        lappend points [measure::column $table *sweep*] [measure::column $table vod]
    }
    lassign [merge_sweeps {*}$points] inputs outputs
    lassign [gain_and_swing $inputs $outputs] gain swing
    set table [file join $directory transfer_table.txt]
    write_transfer $table {*}[transfer_table $inputs $outputs]
    set open [measure::read_table [file join $directory open.dat]]
    set unity [unity_frequency [measure::column $open frequency] [measure::column $open gain]]
    return [dict create gain $gain swing $swing unity $unity table $table]
}

# OTA1's own input offset on one mismatch draw, in one chopper state.
# Chopping turns it into a square wave at the chopper rate.
proc characterise::ota1_offset {directory header netlist vdd} {
    variable seeds
    set log [run $directory offset [ota_deck $header $netlist $vdd ota1_core 2e-12 [dict get $seeds offset]]]
    return [printed $log offset]
}

# COMPARATOR
# The input ramps up and then down across the trip points, one step a
# strobe. Returns the input at the first decision for +1 on the way up and
# the first for -1 on the way down.
proc characterise::trip_points {levels decisions} {
    if {[llength $levels] != [llength $decisions]} { error "level and decision lists differ in length" }
    if {[llength $levels] < 4} { error "need at least four decisions" }
    set top [lsearch -exact $levels [measure::worst $levels max]]
    set up ""
    set down ""
    set previous ""
    set index 0
    foreach level $levels decision $decisions {
        if {$decision ni {0 1}} { error "decision '$decision' is not 0 or 1" }
        if {$previous ne ""} {
            if {$index <= $top && $up eq "" && $previous == 0 && $decision == 1} { set up $level }
            if {$index > $top && $down eq "" && $previous == 1 && $decision == 0} { set down $level }
        }
        set previous $decision
        incr index
    }
    if {$up eq "" || $down eq ""} { error "the decisions do not cross on both ramps" }
    return [list $up $down]
}

proc characterise::comparator_deck {header netlist vdd seed steps span} {
    variable period
    set first 100e-9
    set points [list "0 [expr {-$span}]"]
    for {set step 0} {$step <= 2 * $steps} {incr step} {
        set level [expr {$step <= $steps ? -$span + 2.0 * $span * $step / $steps : $span - 2.0 * $span * ($step - $steps) / $steps}]
        # each level is set half a period before its strobe
        set t [expr {$first + ($step - 0.5) * $period}]
        lappend points "[expr {max($t, 1e-9)}] $level" "[expr {$t + $period - 1e-9}] $level"
    }
    set stop [expr {$first + (2 * $steps + 1) * $period}]
    return [subst {[preamble "kerchop comparator trip points" $header $netlist $seed]
vdd vdd 0 $vdd
xbias ib_ota1 ib_ota2 ib_cmp vcmi vdd 0 biasgen
rb1 ib_ota1 vdd 100k
rb2 ib_ota2 vdd 100k
vstb stb 0 pulse(0 $vdd $first 0.2n 0.2n [expr {$period / 2 - 0.2e-9}] $period)
rstb stb strobe 200
vlevel level 0 pwl([join $points " "])
* x2 comes from about 2.5 kohm and 1.5 pF in the loop
ep sp 0 vol='[expr {$vdd / 2.0}] + v(level) / 2'
en sn 0 vol='[expr {$vdd / 2.0}] - v(level) / 2'
rp sp inp 2.5k
rn sn inn 2.5k
cp inp 0 1.5p
cn inn 0 1.5p
xcmp inp inn strobe y y_b ib_cmp vdd 0 comparator
cy y 0 35f
cyb y_b 0 35f
.options chgtol=1e-16
.control
save level strobe y
tran 0.1n $stop 0 1n
set wr_singlescale
set wr_vecnames
wrdata trips.dat v(level) v(strobe) v(y)
.endc
.end
}]
}

proc characterise::comparator {directory header netlist vdd} {
    variable seeds
    variable period
    set steps 50
    set span 25e-3
    run $directory trips [comparator_deck $header $netlist $vdd [dict get $seeds comparator] $steps $span]
    set table [measure::read_table [file join $directory trips.dat]]
    set time [measure::column $table time]
    set strobes [measure::crossings $time [measure::column $table *strobe*] [expr {$vdd / 2.0}] rise]
    if {[llength $strobes] < 2 * $steps + 1} { error "only [llength $strobes] strobes in the comparator run" }
    set strobes [lrange $strobes 0 [expr {2 * $steps}]]
    set levels [measure::sample $time [measure::column $table *level*] $strobes]
    set reads [lmap t $strobes {expr {$t + $period - 2e-9}}]
    set decisions [lmap v [measure::sample $time [measure::column $table v(y)] $reads] {expr {$v > $vdd / 2.0 ? 1 : 0}}]
    lassign [trip_points $levels $decisions] up down
    return [dict create offset [expr {($up + $down) / 2.0}] hysteresis [expr {$up - $down}]]
}

# BENCH DECKS
# A bench's deck as signoff would run it under a command: the title is left
# to the caller, a cell that the netlist already holds is not included
# again, $ROOT is the project, and a .param named in parameters takes its
# value. Returns the body and the texts of the files it still includes.
proc characterise::bench_body {path netlist {parameters {}}} {
    variable root
    set cells [measure::read_file $netlist]
    set body {}
    set included {}
    foreach line [lrange [split [measure::read_file $path] \n] 1 end] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)} $line -> file]} {
            if {[regexp {^spice/(\S+)\.spice$} $file -> cell] && [regexp -line "^\\.subckt\\s+$cell\\s" $cells]} { continue }
            lappend included [measure::read_file [file join $root $file]]
            set line ".include [file join $root $file]"
        }
        dict for {name value} $parameters {
            if {[regexp "^\\.param $name=" $line]} { set line ".param $name=$value" }
        }
        lappend body $line
    }
    return [list [join $body \n] $included]
}

# CHOPPED OFFSET
# The offset bench's deck, on one fixed mismatch draw and over fewer chopped
# cycles: the drift over them is the residual offset.
proc characterise::offset_deck {header netlist} {
    variable root
    variable seeds
    variable offset_cycles
    set body [lindex [bench_body [file join $root benches offset.sp] $netlist [dict create chopped $offset_cycles]] 0]
    return "[preamble {kerchop chopped offset, one mismatch draw} $header $netlist [dict get $seeds offset]]\n$body\n"
}

# PARAMETERS
# Runs every block at the corner in directory and returns the model's
# plusargs. The offset deck, the longest, runs beside the others.
proc characterise::parameters {directory} {
    variable osr
    variable transfer_time
    variable root
    variable offset_cycles
    set header [measure::need_env SIGNOFF_HEADER]
    set netlist [measure::need_env SIGNOFF_NETLIST]
    set vdd [measure::need_env SIGNOFF_VDD]
    set temp [measure::need_env SIGNOFF_TEMP]
    set int1 [integrator1 $netlist $root]

    set offset_dir [file join $directory offset]
    set offset_channel [start $offset_dir offset [offset_deck $header $netlist]]

    set caps [capacitors [file join $directory capacitors] $header $netlist [dict get $int1 text]]
    file mkdir [file join $directory noise]
    set noise [estimate [file join $directory noise] $header $netlist $root $vdd $temp]
    # Integrator 2's transfer load: its x2 load and Ci2 in series with Cs2 and Cd2.
    set ci2 [dict get $caps ci2]
    set input2 [expr {[dict get $caps cs2] + [dict get $caps cd2]}]
    set load2 [expr {[dict get $caps cl2] + $ci2 * $input2 / ($ci2 + $input2)}]
    set ota1 [ota [file join $directory ota1] $header $netlist $vdd ota1_core 2e-12]
    set ota2 [ota [file join $directory ota2] $header $netlist $vdd ota2_core $load2]
    set comparator [comparator [file join $directory comparator] $header $netlist $vdd]
    set raw_offset [ota1_offset [file join $directory ota1_offset] $header $netlist $vdd]

    finish $offset_channel $offset_dir offset
    set residual_offset [offsets [file join $offset_dir offset.dat] $offset_cycles]

    # SETTLING
    # OTA1's loop crossover in its phi2 network comes from the noise deck.
    # OTA2's is its unity-gain frequency times the feedback factor of Ci2.
    set beta2 [expr {$ci2 / ($ci2 + $input2)}]
    set pi 3.141592653589793
    set settle1 [expr {exp(-2.0 * $pi * [dict get $noise bandwidth] * $transfer_time)}]
    set settle2 [expr {exp(-2.0 * $pi * $beta2 * [dict get $ota2 unity] * $transfer_time)}]

    return [dict create \
        a1p [expr {[dict get $caps cs1p] / [dict get $caps ci1p]}] \
        a1n [expr {[dict get $caps cs1n] / [dict get $caps ci1n]}] \
        a2 [expr {[dict get $caps cs2] / $ci2}] \
        b2 [expr {[dict get $caps cd2] / $ci2}] \
        gain1 [dict get $ota1 gain] gain2 [dict get $ota2 gain] \
        settle1 $settle1 settle2 $settle2 \
        noise_v [expr {[dict get $noise noise] * sqrt($osr)}] \
        thermal_density [dict get $noise thermal_density] \
        flicker_corner_hz [dict get $noise flicker_corner] \
        offset1_v $raw_offset residual_offset_v $residual_offset \
        comparator_offset_v [dict get $comparator offset] \
        swing1_v [dict get $ota1 swing] swing2_v [dict get $ota2 swing] \
        transfer1 [dict get $ota1 table] transfer2 [dict get $ota2 table] \
        vref 1.0]
}

# Prints the parameters as figures of the bench that ran them.
proc characterise::report {parameters} {
    foreach {name scale unit} {a1p 1 "" a1n 1 "" a2 1 "" b2 1 "" gain1 1 "" gain2 1 "" settle1 1 "" settle2 1 ""
            noise_v 1e6 _uv thermal_density 1e9 _nv flicker_corner_hz 1e-3 _khz offset1_v 1e6 _uv
            residual_offset_v 1e6 _uv comparator_offset_v 1e3 _mv swing1_v 1 "" swing2_v 1 ""} {
        set label [regsub {_(v|hz)$} $name ""]
        puts [format "model_%s%s = %.6g" $label $unit [expr {abs([dict get $parameters $name] * $scale)}]]
    }
}
