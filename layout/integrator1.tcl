set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/bootswitch.tcl
source $root/layout/ota1.tcl
source $root/layout/cap_array.tcl

namespace eval int1 {
    variable counts {cs 4 ci 16 cl 4}  ;# units a side
    variable ports {inp inn x1p x1n vrefp vrefn vcm vcmi ibias p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
        dy dy_b dyn dyn_b cha cha_b chb chb_b rst rst_b hold vdd vss}

    # Bus tracks bottom up, wide ones for the supplies. The clocks of the
    # switches below the bus and of the OTA above it keep to the two ends.
    # Each differential pair sits between vss shields, so both halves have
    # the same neighbours, and each Cs1 top plate runs beside its own bottom
    # plate.
    variable bus {vss dy dy_b dyn dyn_b rst rst_b p1d p1d_b p2d p2d_b p1 p2
        shield s_p vdd s_n shield tp_p bp_p vrefp bp_n tp_n shield
        inp vrefn inn shield x1p vcm x1n shield vcmi ibias shield p1_b p2_b cha cha_b chb chb_b hold}
    variable clocks {dy dy_b dyn dyn_b rst rst_b p1d p1d_b p1 p2 p1_b p2_b cha cha_b chb chb_b hold}
    variable wide {vss 2.0 vdd 2.0}

    # Switch row left to right: cell, left terminal, gate, right terminal.
    # The n half is the mirror image of the p half.
    variable switches {
        int1_p6  bp_p  dy_b  vrefp
        int1_n3  bp_p  dyn   vrefn
        int1_n4  tp_p  p1    vcmi
        int1_n4  tp_p  p2    s_p
        int1_n2  s_p   rst   vcmi
        int1_n10 x1p   hold  vcm
        int1_n10 x1p   rst   x1n
        int1_p10 x1p   rst_b x1n
        int1_n10 vcm   hold  x1n
        int1_n2  vcmi  rst   s_n
        int1_n4  s_n   p2    tp_n
        int1_n4  vcmi  p1    tp_n
        int1_n3  vrefn dy    bp_n
        int1_p6  vrefp dyn_b bp_n
    }
}

# BUS
proc int1::bus_y {net} {
    variable bus
    variable wide
    set y 0.0
    foreach name $bus {
        set width [expr {[dict exists $wide $name] ? [dict get $wide $name] : 0.4}]
        if {$name eq $net} {return [expr {$y + $width / 2.0}]}
        set y [expr {$y + $width + 0.5}]
    }
    error "no bus track for $net"
}

proc int1::shield_ys {} {
    variable bus
    variable wide
    set result {}
    set y 0.0
    foreach name $bus {
        set width [expr {[dict exists $wide $name] ? [dict get $wide $name] : 0.4}]
        if {$name eq "shield"} {lappend result [expr {$y + $width / 2.0}]}
        set y [expr {$y + $width + 0.5}]
    }
    return $result
}

proc int1::bus_top {} {
    variable bus
    return [expr {[bus_y [lindex $bus end]] + 0.2}]
}

# Vertical met2 stub from a point to its bus track
proc int1::stub {net x y} {
    variable reach
    set yt [bus_y $net]
    rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
    vias $x $yt 2 3
    dict lappend reach $net $x
}

# SWITCHES
# Devices hang below the bus with their diffusion tops on one line. Each
# terminal rises on met2, and the guard rings tie down to the supply rails.
proc int1::switch_row {x0 ytop} {
    variable switches
    set rail_vss [expr {$ytop - 13.0}]
    set rail_vdd [expr {$ytop - 15.0}]
    set x $x0
    set previous ""
    foreach {cell left gate right} $switches {
        set pmos [string match int1_p* $cell]
        if {$previous ne ""} {
            set x [expr {$x + ($pmos || $previous ? 5.0 : 4.0)}]
        }
        set previous $pmos
        set w [string range $cell 6 end]
        place $cell $x [expr {$ytop - $w / 2.0}]

        rect m1 [expr {$x - 1.6}] [expr {$ytop - 0.6}] [expr {$x - 0.105}] $ytop
        rect m1 [expr {$x + 0.105}] [expr {$ytop - 0.6}] [expr {$x + 1.6}] $ytop
        rect m1 [expr {$x - 0.145}] [expr {$ytop + 0.16}] [expr {$x + 0.145}] [expr {$ytop + 1.4}]
        foreach net [list $left $gate $right] dx {-1.45 0 1.45} dy {-0.3 1.15 -0.3} {
            vias [expr {$x + $dx}] [expr {$ytop + $dy}] 1 2
            stub $net [expr {$x + $dx}] [expr {$ytop + $dy}]
        }

        set ring [expr {$ytop - $w - ($pmos ? 0.915 : 0.87)}]
        rect mcon [expr {$x - 0.3}] $ring [expr {$x + 0.3}] [expr {$ring + 0.17}]
        if {$pmos} {
            rect m1 [expr {$x - 0.35}] [expr {$ring - 0.9}] [expr {$x + 0.35}] [expr {$ring + 0.23}]
            vias $x [expr {$ring - 0.6}] 1 2
            rect m2 [expr {$x - 0.15}] $rail_vdd [expr {$x + 0.15}] [expr {$ring - 0.6}]
        } else {
            rect m1 [expr {$x - 0.35}] $rail_vss [expr {$x + 0.35}] [expr {$ring + 0.23}]
        }
    }

    rect m1 [expr {$x0 - 4.0}] [expr {$rail_vss - 1.0}] [expr {$x + 2.0}] $rail_vss
    rect m2 [expr {$x0 - 6.0}] [expr {$rail_vdd - 1.0}] [expr {$x + 2.0}] $rail_vdd
    vias [expr {$x0 - 3.5}] [expr {$rail_vss - 0.5}] 1 2
    stub vss [expr {$x0 - 3.5}] [expr {$rail_vss - 0.5}]
    stub vdd [expr {$x0 - 5.5}] [expr {$rail_vdd - 0.5}]
    return [expr {$x + 2.0}]
}

# Port positions of a finished cell, from its labels
proc int1::pins {cell names} {
    load $cell
    select top cell
    set scale [cif scale out]
    set result {}
    foreach name $names {
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        dict set result $name [list [expr {($x1 + $x2) / 2.0 * $scale}] [expr {($y1 + $y2) / 2.0 * $scale}]]
    }
    return $result
}

# Met1 pins on the top or bottom edge of a placed cell run to the bus
proc int1::edge_pins {x y pins nets direction} {
    variable reach
    set sign [expr {$direction eq "up" ? 1 : -1}]
    dict for {name position} $pins {
        lassign $position px py
        set net [dict get $nets $name]
        set xp [expr {$x + $px}]
        set edge [expr {$y + $py + 0.15 * $sign}]
        set yv [expr {$edge + 0.9 * $sign}]
        rect m1 [expr {$xp - 0.13}] [expr {$edge - 0.3 * $sign}] [expr {$xp + 0.13}] [expr {$edge + 1.2 * $sign}]
        square via1 $xp $yv 0.26
        rect m2 [expr {$xp - 0.13}] [expr {$yv - 0.18 * $sign}] [expr {$xp + 0.13}] [bus_y $net]
        vias $xp [bus_y $net] 2 3
        dict lappend reach $net $xp
    }
}

# A met2 pin on a side edge turns up to the bus a set distance out
proc int1::side_pin {net x y dx} {
    variable reach
    rect m2 $x [expr {$y - 0.15}] [expr {$x + $dx}] [expr {$y + 0.15}]
    set xv [expr {$x + $dx}]
    rect m2 [expr {$xv - 0.15}] [expr {$y - 0.15}] [expr {$xv + 0.15}] [bus_y $net]
    vias $xv [bus_y $net] 2 3
    dict lappend reach $net $xv
}

# BUILD
# The array, its columns and the OTA sit above the bus, and the switches hang
# below it, so that no two met2 stubs share a column.
proc int1::build {} {
    variable counts
    variable bus
    variable clocks
    variable wide
    variable ports
    variable reach {}

    foreach {cell model w} {
        int1_n2 nfet_01v8_lvt 2  int1_n3 nfet_01v8_lvt 3  int1_n4 nfet_01v8_lvt 4
        int1_n10 nfet_01v8_lvt 10  int1_p6 pfet_01v8 6  int1_p10 pfet_01v8 10
    } {
        device_cell $cell sky130_fd_pr__$model [list w $w l 0.15]
        set pad [expr {[string match p* $model] ? 0.53 : 0.47}]
        rect m1 -0.145 [expr {-$w / 2.0 - $pad}] 0.145 [expr {-$w / 2.0 - 0.16}]  ;# unused lower gate pad, grown to met1 minimum area
    }
    set boot [bootswitch_draw]
    set ota [ota1_draw]
    set boot_pins [pins bootswitch {in out on on_b off vdd vss}]
    set ota_pins [pins ota1 {inp inn outp outn vcm ibias p1 p1_b p2 p2_b cha cha_b chb chb_b hold vdd vss}]

    load integrator1
    set array [cap_array 0 [expr {[bus_top] + 12.0}] $counts]
    foreach drop [dict get $array drops] {
        lassign $drop net xt yt
        rect m4 [expr {$xt - 0.8}] [bus_y $net] [expr {$xt + 0.8}] [expr {$yt + 0.1}]
        vias $xt [bus_y $net] 3 4
        dict lappend reach $net $xt
    }

    # OTA
    # It stands right of the array above the bus, upside down, so that its
    # inputs face the summing-node columns and its control pins face the bus.
    set xo [expr {[dict get $array right] + 4.0}]
    set yo [expr {[bus_top] + 6.0 + [dict get $ota height]}]

    # Switch row just short of the OTA's pins, close to the summing-node
    # columns so that their bus tracks stay short
    set x0 [expr {$xo - 59.0}]
    switch_row $x0 -4.0

    # Sampling switches left of the row, turned upside down so that their
    # pins face the bus
    set flipped [dict map {name position} $boot_pins {list [lindex $position 0] [expr {-[lindex $position 1]}]}]
    set xb [expr {$x0 - 8.0}]
    foreach side {n p} {
        set xb [expr {$xb - [dict get $boot width]}]
        place bootswitch $xb -6.0 v
        edge_pins $xb -6.0 $flipped [list in in$side out bp_$side on p1d on_b p1d_b off p2 vdd vdd vss vss] up
        set xb [expr {$xb - 6.0}]
    }

    # The positive summing node drives the inverting input
    set ota_flipped [dict map {name position} $ota_pins {list [lindex $position 0] [expr {-[lindex $position 1]}]}]
    place ota1 $xo $yo v
    set nets {vcm vcm ibias ibias p1 p1 p1_b p1_b p2 p2 p2_b p2_b cha cha cha_b cha_b
        chb chb chb_b chb_b hold hold vdd vdd vss vss}
    edge_pins $xo $yo [dict filter $ota_flipped key {*}[dict keys $nets]] $nets down
    foreach {pin net} {inp s_n inn s_p} {
        set y [expr {$yo + [lindex [dict get $ota_flipped $pin] 1]}]
        set xt [dict get $array taps $net]
        rect m2 [expr {$xt - 0.25}] [expr {$y - 0.15}] [expr {$xo + 0.3}] [expr {$y + 0.15}]
        vias $xt $y 2 4
    }

    # Of the output pair, the upper pin turns down farther out
    set right [expr {$xo + [dict get $ota width]}]
    foreach {pin other net} {outp outn x1p outn outp x1n} {
        set py [lindex [dict get $ota_flipped $pin] 1]
        set outer [expr {$py > [lindex [dict get $ota_flipped $other] 1]}]
        side_pin $net $right [expr {$yo + $py}] [expr {2.0 + $outer}]
    }

    # Tracks and port labels
    # Both halves of a pair run over the same length, and the clocks over the
    # whole bus, so that a stub crosses both halves of a pair or neither.
    set left [expr {[dict get $array left] - 2.0}]
    set end [tcl::mathfunc::max {*}[concat {*}[dict values $reach]]]
    foreach net $ports {dict lappend reach $net $left}
    foreach {net other} {s_p s_n tp_p tp_n bp_p bp_n x1p x1n inp inn} {
        set xs [concat [dict get $reach $net] [dict get $reach $other]]
        dict set reach $net $xs
        dict set reach $other $xs
    }
    foreach net $clocks {dict lappend reach $net $end}
    dict for {net xs} $reach {
        set half [expr {[dict exists $wide $net] ? [dict get $wide $net] / 2.0 : 0.2}]
        set y [bus_y $net]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {$y - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$y + $half}]
    }

    # Shield tracks, tied to vss by a met2 strap beyond the port labels
    set strap [expr {$left - 2.0}]
    set shields [shield_ys]
    rect m2 [expr {$strap - 0.15}] [bus_y vss] [expr {$strap + 0.15}] [lindex $shields end]
    vias $strap [bus_y vss] 2 3
    rect m3 [expr {$strap - 0.25}] [expr {[bus_y vss] - 0.2}] [expr {$left - 0.5}] [expr {[bus_y vss] + 0.2}]
    foreach y $shields {
        rect m3 [expr {$strap - 0.25}] [expr {$y - 0.2}] [expr {$end + 0.5}] [expr {$y + 0.2}]
        vias $strap $y 2 3
    }
    foreach net $ports {
        set y [bus_y $net]
        box [um [expr {$left - 0.2}]] [um [expr {$y - 0.15}]] [um [expr {$left + 0.2}]] [um [expr {$y + 0.15}]]
        label $net c metal3
        port make
    }
    return $array
}

if {[catch {
    # Stale .mag files from an earlier run would be loaded and drawn over.
    file mkdir $root/build/layout
    cd $root/build/layout
    file delete {*}[glob -nocomplain *.mag]
    set array [int1::build]
    puts [int1::pattern_text [dict get $array grid]]
    load integrator1
    select top cell
    set scale [cif scale out]
    lassign [box values] x1 y1 x2 y2
    puts [format "integrator1 size: %.2f x %.2f um" [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]]
    writeall force
    gds write integrator1.gds
} message]} {
    puts stderr "integrator1: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
