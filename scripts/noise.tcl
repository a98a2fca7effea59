# tclsh scripts/noise.tcl   (a command bench of signoff, run from the project root)
# Noise estimate of the first integrator: OTA1's thermal noise from .noise in
# its phi2 network, integrated to ten times the loop bandwidth and divided by
# OSR, plus kT/C of Cs1 for both phases and both sides.
source [file join [file dirname [info script]] measure.tcl]

set osr 128
set boltzmann 1.380649e-23

# INTEGRATOR 1
# Where integrator1 is drawn, the netlist that signoff simulates holds it
# flat, with the schematic's net names joined by underscores (xota/ctl becomes
# xota_ctl). Otherwise the schematic is included as it stands.
proc integrator1 {netlist root} {
    if {[regexp {(?iw)^\.subckt\s+integrator1\s.*?^\.ends} [measure::read_file $netlist] text]} {
        return [dict create drawn 1 text $text includes {}]
    }
    set path [file join $root spice integrator1.spice]
    return [dict create drawn 0 text [measure::read_file $path] includes [list $path]]
}

proc device_lines {text} {
    regsub -all {\n\+} $text { } text
    return [split $text \n]
}

# Cs1 units of the positive side, the capacitors from tp_p to bp_p.
proc cs1_lines {text} {
    set lines {}
    foreach line [device_lines $text] {
        if {[regexp -nocase {^x\S*\s+tp_p\s+bp_p\s+sky130_fd_pr__cap_mim_m3_1\s} $line]} { lappend lines $line }
    }
    if {[llength $lines] == 0} { error "no Cs1 capacitors (tp_p to bp_p) in integrator1" }
    return $lines
}

# Transistors of OTA1 in a drawn integrator1: those on a net inside the OTA,
# and its bias diode, whose nets are all ports of integrator1.
proc ota_devices {text} {
    set devices {}
    foreach line [device_lines $text] {
        if {![regexp -nocase {^(x\S+)\s+(.*?)\s+sky130_fd_pr__[np]fet\S*\s} $line -> name nodes]} { continue }
        foreach node $nodes {
            if {[string match xota_* $node] || $node eq "ibias"} {
                lappend devices [string tolower $name]
                break
            }
        }
    }
    if {[llength $devices] == 0} { error "no OTA1 transistors in the drawn integrator1" }
    return $devices
}

proc deck {header netlist root vdd int1} {
    set cells [measure::read_file $netlist]
    set includes [list ".include $header" ".include $netlist"]
    foreach path [dict get $int1 includes] { lappend includes ".include $path" }
    lappend includes ".include $root/spice/biasgen.spice"
    if {![regexp -line {^\.subckt bootswitch } $cells] && ![dict get $int1 drawn]} {
        lappend includes ".include $root/spice/bootswitch.spice"
    }

    set probe {}
    set index 0
    foreach line [cs1_lines [dict get $int1 text]] {
        lappend probe "Xcs1_probe[incr index] cs_top 0 [lrange $line 3 end]"
    }

    # inner nodes of the OTA
    if {[dict get $int1 drawn]} {
        set ctl xint1.xota_ctl
        set top_p xint1.xota_xcmfb_xsw_op_top
        set top_n xint1.xota_xcmfb_xsw_on_top
    } else {
        set ctl xint1.xota.ctl
        set top_p xint1.xota.xcmfb.xsw_op.top
        set top_n xint1.xota.xcmfb.xsw_on.top
    }

    return [subst {kerchop noise of OTA1 in its phi2 network
[join $includes \n]

vdd vdd 0 $vdd
vcm vcm 0 [expr {$vdd / 2}]
vrp vrefp 0 dc [expr {$vdd / 2 + 0.5}] ac 0.5
vrn vrefn 0 dc [expr {$vdd / 2 - 0.5}] ac 0.5 180
xbias ib_ota1 ib_ota2 ib_cmp vcmi vdd 0 biasgen
rb2 ib_ota2 vdd 100k
rb3 ib_cmp vdd 100k

* PHI2 STATE
* Static phase levels: phi2 and its delayed copy high, y = 1 so Cs1 sits on
* the references, chopper straight, reset off.
vp1 p1 0 0
vp1b p1_b 0 $vdd
vp2 p2 0 $vdd
vp2b p2_b 0 0
vdy dy 0 $vdd
vdyb dy_b 0 0
vdyn dyn 0 0
vdynb dyn_b 0 $vdd
vcha cha 0 $vdd
vchab cha_b 0 0
vchb chb 0 0
vchbb chb_b 0 $vdd
vrst rst 0 0
vrstb rst_b 0 $vdd
vhold hold 0 0
xint1 vcm vcm x1p x1n vrefp vrefn vcm vcmi ib_ota1 p1 p1_b p1 p1_b p2 p2_b p2 p2_b
+ dy dy_b dyn dyn_b cha cha_b chb chb_b rst rst_b hold vdd 0 integrator1

* DC FIXTURES
* The summing nodes, the CMFB control node and the bootstrap capacitors of
* the closed CMFB switches only see capacitors, so the operating point takes
* their steady-state levels through 1 Gohm, which is open above a few Hz.
rsp xint1.s_p vcmi 1e9
rsn xint1.s_n vcmi 1e9
rct $ctl ctlset 1e9
ect ctlset 0 vol='v(ib_ota1) + (v(x1p) + v(x1n))/2 - v(vcm)'
rbp $top_p bop 1e9
ebp bop 0 vol='v(vdd) + v(x1p)'
rbn $top_n bon 1e9
ebn bon 0 vol='v(vdd) + v(x1n)'

* CI1 SENSE
* The state that phi2 leaves in the loop is the charge on Ci1, so the noise
* is taken across Ci1, (x1p - s_p) - (x1n - s_n), through noiseless
* controlled sources of the bench.
esense_p ci_p 0 x1p xint1.s_p 1
esense_n ci_diff ci_p xint1.s_n x1n 1

* CS1 PROBE
* A copy of one side of Cs1 on its own source gives its capacitance at this
* corner.
vprobe cs_top 0 dc 0 ac 1
[join $probe \n]

.control
ac dec 50 1 10g
set wr_singlescale
set wr_vecnames
let gain = mag(v(ci_diff))
let error = mag(v(xint1.s_p) - v(xint1.s_n))
let cs1 = mag(i(vprobe)) / (2 * pi * frequency)
wrdata gain.dat gain error cs1
noise v(ci_diff) vrp dec 20 1 10g 1
setplot noise1
wrdata noise.dat all
.endc
.end
}]
}

# Runs the noise deck in directory and returns the estimate as a dict: noise,
# ota and ktc in V rms over the band, cs1 in F, bandwidth in Hz, gain, terms,
# and OTA1's input-referred thermal density (V/sqrt(Hz)) with its flicker
# corner (Hz), for the model.
proc estimate {directory header netlist root vdd temp} {
    global osr boltzmann
    set int1 [integrator1 $netlist $root]
    measure::write_file [file join $directory noise.sp] [deck $header $netlist $root $vdd $int1]
    set drawn_ota [expr {[dict get $int1 drawn] ? [ota_devices [dict get $int1 text]] : {}}]

    set here [pwd]
    cd $directory
    set failed [catch {exec ngspice -b noise.sp > noise.log 2>@1} message]
    cd $here
    if {$failed} { error "ngspice failed, see [file join $directory noise.log]: $message" }

    # GAIN AND LOOP CROSSOVER
    # The summing-node error is the feedthrough of Cs1 times 1/(1+T), so it
    # reaches 1/sqrt(2) of its high-frequency plateau where |T| is near 1.
    set response [measure::read_table [file join $directory gain.dat]]
    set frequency [measure::column $response frequency]
    set dc_gain [lindex [measure::column $response gain] 0]
    set error [measure::column $response error]
    set plateau [measure::worst $error max]
    set bandwidth [measure::first_reach $frequency $error [expr {$plateau / sqrt(2.0)}]]

    # OTA THERMAL AND FLICKER NOISE
    # Every noise term of a device inside OTA1; the flicker terms are kept
    # apart for the model's flicker corner.
    set table [measure::read_table [file join $directory noise.dat]]
    set frequency [measure::column $table frequency]
    set terms 0
    set power [lrepeat [llength $frequency] 0.0]
    set flicker [lrepeat [llength $frequency] 0.0]
    dict for {name values} $table {
        if {[dict get $int1 drawn]} {
            if {![regexp {^onoise\.m\.xint1\.([^.]+)\.} $name -> device] || $device ni $drawn_ota} { continue }
        } elseif {![string match "onoise.*.xint1.xota.*" $name]} {
            continue
        }
        if {[regexp {\.1overf$} $name]} {
            set flicker [lmap p $flicker v $values {expr {$p + $v * $v}}]
            continue
        }
        set device_thermal [regexp {\.(id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$} $name]
        set resistor_thermal [regexp {_thermal$} $name]
        if {!$device_thermal && !$resistor_thermal} { continue }
        incr terms
        set power [lmap p $power v $values {expr {$p + $v * $v}}]
    }
    if {$terms == 0} { error "no noise terms of OTA1 devices in noise.dat" }
    set density [lmap p $power {expr {sqrt($p)}}]
    set output_rms [measure::integrate_noise $frequency $density [expr {10.0 * $bandwidth}]]
    set ota [expr {$output_rms / $dc_gain / sqrt($osr)}]

    # Both are read at the first point at or above 100 Hz, where the thermal
    # density is flat and the flicker density still falls as 1/f.
    set index 0
    while {$index < [llength $frequency] - 1 && [lindex $frequency $index] < 100.0} { incr index }
    set low [lindex $frequency $index]
    set thermal_power [lindex $power $index]
    if {$thermal_power <= 0} { error "no thermal noise at $low Hz" }
    set thermal_density [expr {sqrt($thermal_power) / $dc_gain}]
    set flicker_corner [expr {$low * [lindex $flicker $index] / $thermal_power}]

    # KT/C
    set cs1 [lindex [measure::column $response cs1] 0]
    if {$cs1 <= 0} { error "Cs1 reads $cs1 F" }
    set kelvin [expr {$temp + 273.15}]
    set ktc [expr {sqrt(4.0 * $boltzmann * $kelvin / ($osr * $cs1))}]

    return [dict create noise [expr {sqrt($ota * $ota + $ktc * $ktc)}] ota $ota ktc $ktc cs1 $cs1 \
        bandwidth $bandwidth gain $dc_gain terms $terms thermal_density $thermal_density flicker_corner $flicker_corner]
}

proc main {} {
    set result [estimate [measure::need_env SIGNOFF_DIR] [measure::need_env SIGNOFF_HEADER] [measure::need_env SIGNOFF_NETLIST] [pwd] \
        [measure::need_env SIGNOFF_VDD] [measure::need_env SIGNOFF_TEMP]]
    puts [format "noise_uvrms = %.3f" [expr {[dict get $result noise] * 1e6}]]
    puts [format "ota_noise_uvrms = %.3f" [expr {[dict get $result ota] * 1e6}]]
    puts [format "ktc_noise_uvrms = %.3f" [expr {[dict get $result ktc] * 1e6}]]
    puts [format "cs1_pf = %.4f" [expr {[dict get $result cs1] * 1e12}]]
    puts [format "loop_bandwidth_mhz = %.2f" [expr {[dict get $result bandwidth] / 1e6}]]
    puts [format "phi2_gain = %.4f" [dict get $result gain]]
    puts [format "ota_noise_terms = %d" [dict get $result terms]]
    puts [format "thermal_density_nv = %.3f" [expr {[dict get $result thermal_density] * 1e9}]]
    puts [format "flicker_corner_khz = %.3f" [expr {[dict get $result flicker_corner] / 1e3}]]
}

# The tests source this file for its procedures alone.
if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main} message]} {
        puts stderr "noise: $message"
        exit 1
    }
}
