# SIZES
# Only this table should need editing when a size changes. Every device is
# drawn with nf = 1 fingers of width w/fingers, and the placement follows.
set bootswitch_sizes {
    XMS  {type nfet_01v8_lvt w 1    l 0.15 fingers 1}
    XM1  {type pfet_01v8     w 0.42 l 0.15 fingers 1}
    XM2  {type nfet_01v8     w 0.42 l 0.15 fingers 1}
    XM3  {type pfet_01v8     w 0.84 l 0.15 fingers 1}
    XM4  {type nfet_01v8     w 0.84 l 0.15 fingers 1}
    XM5  {type nfet_01v8     w 0.42 l 0.15 fingers 1}
    XM6  {type nfet_01v8     w 0.42 l 0.15 fingers 1}
    XM7  {type pfet_01v8     w 0.42 l 0.15 fingers 1}
    XM8  {type nfet_01v8     w 0.42 l 0.15 fingers 1}
    XM9  {type nfet_01v8     w 0.42 l 0.15 fingers 1}
    XM10 {type pfet_01v8     w 0.42 l 0.15 fingers 1}
    XM11 {type nfet_01v8     w 0.42 l 0.15 fingers 1}
    XCB  {type cap_mim_m3_1  w 8    l 8}
}

# WIRING RULES
# Rows of devices alternate with routing channels. Horizontal tracks are met2,
# every vertical piece is met1, and each crossing is a via1. Drains and sources
# leave their row upwards, gates and macro pins downwards, so the two kinds
# meet in the channel between rows. Nets that span channels use met1 risers
# at the left or right side of the rows.
namespace eval lay {
    variable grid 0.005
    variable track_w 0.30
    variable track_pitch 0.56
    variable riser_w 0.26
    variable riser_pitch 0.62
    variable stub_w 0.26
    variable chan_margin 0.45
    variable ring_dx 0.50
    variable ring_dy 0.45
    variable dev_space 0.30
}

proc lay::snap {v} {
    variable grid
    return [expr {round($v / $grid) * $grid}]
}

proc lay::paintbox {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc lay::via1 {x y} {
    paintbox via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paintbox m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paintbox m2 [expr {$x - 0.18}] [expr {$y - 0.15}] [expr {$x + 0.18}] [expr {$y + 0.15}]
}

proc lay::via2 {x y} {
    paintbox via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paintbox m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    paintbox m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc lay::via3 {x y} {
    paintbox via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paintbox m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    paintbox m4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
}

proc lay::label {text layer x1 y1 x2 y2 {port 0}} {
    paintbox $layer $x1 $y1 $x2 $y2
    magic::label $text c $layer
    if {$port > 0} {
        port make $port
        port use [expr {$text in {vdd vss} ? ($text eq "vdd" ? "power" : "ground") : "signal"}]
        port class inout
    }
}

# Instance bounding box in um
proc lay::bbox {inst} {
    select cell $inst
    set scale [cif scale out]
    set result {}
    foreach v [box values] {lappend result [expr {$v * $scale}]}
    select clear
    return $result
}

# Place a kit device with its lower left corner at (x, y)
proc lay::device {inst type w l nf x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    if {$type eq "cap_mim_m3_1"} {
        magic::gencell sky130::sky130_fd_pr__$type $inst w $w l $l
    } else {
        magic::gencell sky130::sky130_fd_pr__$type $inst w $w l $l nf $nf m 1 \
            guard 0 topc 0 botc 1 viasrc 100 viadrn 100 viagate 100
    }
    return [bbox $inst]
}

# Terminals of a MOS instance from its bounding box and the generator's
# rules (nwell margin for the pfet, bottom gate contacts only)
proc lay::mos_terminals {type w l nf box} {
    lassign $box x1 y1 x2 y2
    if {[string match pfet* $type]} {
        set margin 0.18
        set polycont 0.32
        set pad [expr {$y1 + $margin}]
        set height [expr {$w + $polycont + 0.13 + 2 * $margin}]
    } else {
        set margin 0.0
        set polycont 0.275
        set pad [expr {$y1 + 0.165}]
        set height [expr {$w + $polycont + 0.13 + 0.165}]
    }
    if {abs(($y2 - $y1) - $height) > 0.02} {
        error "unexpected $type geometry: height [expr {$y2 - $y1}] against $height"
    }
    set left [expr {$x1 + $margin + 0.145}]
    set pitch [expr {($x2 - $x1 - 2 * $margin - 0.29) / double($nf)}]
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {lappend columns [expr {$left + $j * $pitch}]}
    set gates {}
    for {set j 0} {$j < $nf} {incr j} {lappend gates [expr {$left + ($j + 0.5) * $pitch}]}
    set center [expr {$pad + $polycont + $w / 2.0}]
    return [dict create columns $columns gates $gates pad $pad center $center \
        top [expr {$center + $w / 2.0}] core [list [expr {$x1 + $margin}] $pad \
        [expr {$x2 - $margin}] [expr {$center + $w / 2.0 + 0.13}]]]
}

# Expand a size table entry into finger instances: {inst w l nf}
proc lay::fingers {name spec {split 0}} {
    set w [dict get $spec w]
    set l [dict get $spec l]
    set n [dict get $spec fingers]
    set wf [snap [expr {double($w) / $n}]]
    if {$split || $l < 0.26 || $n == 1} {
        set result {}
        for {set k 0} {$k < $n} {incr k} {
            lappend result [list [expr {$n == 1 ? $name : "${name}_$k"}] $wf $l 1]
        }
        return $result
    }
    return [list [list $name $wf $l $n]]
}

# BUILD
# rows: bottom to top, each a list of groups. A group is a dict with
#   ring (psub, nwell or none), net (ring tie) and devices, a list of dicts
#   {inst type w l nf gate NET sd {NET NET}} or {inst cell pins {{NET dx}..}}.
# options: risers {NET left|right ...}, ports {NET {how ...}}, gap,
#   fenced {CHANNEL {NET|shield ...}}, pairs {NET NET ...}, left {NET|shield ...}.
# The wanted nets first, in their order, then the rest of pool. Each
# "shield" in wanted becomes a new vss copy, noted in the caller's shield map.
proc lay::shielded_order {wanted pool complaint count_name map_name} {
    upvar $count_name count $map_name shield_of
    set block {}
    foreach net $wanted {
        if {$net eq "shield"} {
            set copy vss/[incr count]
            set shield_of($copy) vss
            lappend block $copy
        } elseif {$net in $pool && $net ni $block} {
            lappend block $net
        } else {
            error [format $complaint $net]
        }
    }
    return [concat $block [lmap net $pool {expr {$net in $block ? [continue] : $net}}]]
}

proc lay::build {cell rows options} {
    variable track_w
    variable track_pitch
    variable riser_w
    variable riser_pitch
    variable stub_w
    variable chan_margin
    variable ring_dx
    variable ring_dy
    variable dev_space

    set risers [expr {[dict exists $options risers] ? [dict get $options risers] : {}}]
    set ports [expr {[dict exists $options ports] ? [dict get $options ports] : {}}]
    set extra [expr {[dict exists $options extra] ? [dict get $options extra] : {}}]

    # Channel contents
    set nrows [llength $rows]
    for {set k 0} {$k <= $nrows} {incr k} {
        set down($k) {}
        set up($k) {}
    }
    for {set r 0} {$r < $nrows} {incr r} {
        foreach group [lindex $rows $r] {
            if {[dict get $group ring] ne "none"} {
                lappend up([expr {$r + 1}]) [dict get $group net]
            }
            foreach dev [dict get $group devices] {
                if {[dict exists $dev cell]} {
                    foreach pin [dict get $dev pins] {lappend down($r) [lindex $pin 0]}
                } elseif {[dict exists $dev plates]} {
                    foreach net [dict get $dev plates] {lappend down($r) $net}
                } else {
                    lappend down($r) [dict get $dev gate]
                    foreach net [dict get $dev sd] {lappend up([expr {$r + 1}]) $net}
                }
            }
        }
    }
    foreach {k nets} $extra {
        foreach net $nets {lappend up($k) $net}
    }
    for {set k 0} {$k <= $nrows} {incr k} {
        set d [lsort -unique $down($k)]
        set u [lsort -unique $up($k)]
        set order {}
        foreach net $d {if {$net ni $u} {lappend order $net}}
        foreach net $d {if {$net in $u} {lappend order $net}}
        foreach net $u {if {$net ni $d} {lappend order $net}}
        # A fenced block opens the channel in the order given, so a
        # sensitive net lies only beside the quiet nets chosen for it. Each
        # shield in the block adds a track tied to the vss riser.
        if {[dict exists $options fenced] && [dict exists [dict get $options fenced] $k]} {
            set order [shielded_order [dict get [dict get $options fenced] $k] $order \
                           "fenced net %s is not in channel $k" shield_count shield_of]
            foreach net $order {
                if {[info exists shield_of($net)]} { lappend shields($k) $net }
            }
        }
        set tracks($k) $order
    }

    # Riser zones, with a left riser for any other net met in two channels
    set count {}
    for {set k 0} {$k <= $nrows} {incr k} {
        foreach net $tracks($k) {dict incr count $net}
    }
    dict for {net n} $count {
        if {[info exists shield_of($net)]} continue
        if {$n > 1 && ![dict exists $risers $net]} {lappend risers $net left}
    }
    set widths [expr {[dict exists $options widths] ? [dict get $options widths] : {}}]
    set left_nets {}
    set right_nets {}
    foreach {net side} $risers {
        if {$side eq "left"} {lappend left_nets $net} else {lappend right_nets $net}
        set riser_width($net) [expr {[dict exists $widths $net] ? [dict get $widths $net] : $riser_w}]
    }

    # Left risers in a given order, with vss shields among them
    if {[dict exists $options left]} {
        set left_nets [shielded_order [dict get $options left] $left_nets \
                           "left riser %s is not a left riser" shield_count shield_of]
        foreach net $left_nets {
            if {[info exists shield_of($net)]} { set riser_width($net) $riser_w }
        }
    }
    set x 0.27
    foreach net $left_nets {
        set riser_x($net) [expr {$x + $riser_width($net) / 2}]
        set x [expr {$x + $riser_width($net) + $riser_pitch - $riser_w}]
    }
    set x_devices [expr {$x + 0.8}]

    # Rows and channels
    set pins {}
    set y 0.0
    set ring_boxes {}
    set row_right 0.0
    for {set r 0} {$r <= $nrows} {incr r} {
        set n [llength $tracks($r)]
        set height [expr {$n > 0 ? 2 * $chan_margin + ($n - 1) * $track_pitch : 2 * $chan_margin}]
        set chan_lo($r) $y
        set chan_hi($r) [expr {$y + $height}]
        set i 0
        foreach net $tracks($r) {
            set track_y($r,$net) [expr {$y + $height - $chan_margin - $i * $track_pitch}]
            incr i
        }
        set y $chan_hi($r)
        if {$r == $nrows} break

        # Place the row: bottom of every ring on y
        set x $x_devices
        set row_top $y
        set previous_ring ""
        foreach group [lindex $rows $r] {
            set ring [dict get $group ring]
            if {$previous_ring ne ""} {
                set x [expr {$x + (($ring eq "nwell" || $previous_ring eq "nwell") ? 1.5 : 0.6)}]
            }
            set previous_ring $ring
            set gx0 $x
            set xd [expr {$x + ($ring eq "none" ? 0 : $ring_dx + 0.3)}]
            set yd [expr {$y + ($ring eq "none" ? 0 : $ring_dy + 0.3)}]
            set core {}
            foreach dev [dict get $group devices] {
                set inst [dict get $dev inst]
                if {[dict exists $dev cell]} {
                    box values [snap $xd]um [snap $yd]um [snap $xd]um [snap $yd]um
                    getcell [dict get $dev cell]
                    identify $inst
                    set b [bbox $inst]
                    shift $inst [expr {$xd - [lindex $b 0]}] [expr {$yd - [lindex $b 1]}]
                    set b [bbox $inst]
                    foreach pin [dict get $dev pins] {
                        lassign $pin net dx
                        lappend pins [list $net [expr {[lindex $b 0] + $dx}] [lindex $b 1] down $r]
                    }
                    set c $b
                } elseif {[dict exists $dev plates]} {
                    # MIM: the top plate leaves downwards on met4 to an met3
                    # island 1.5 um under the capacitor (capm.11), the bottom
                    # plate drops from the generator's contact strip
                    lassign [dict get $dev plates] top bottom
                    set b [device $inst cap_mim_m3_1 [dict get $dev w] [dict get $dev l] 1 0 0]
                    shift $inst [expr {$xd - [lindex $b 0]}] [expr {$yd + 1.9 - [lindex $b 1]}]
                    lassign [bbox $inst] c1 c2 c3 c4
                    set xt [expr {$c1 + 1.0}]
                    set yt [expr {$c2 - 1.55}]
                    paintbox m4 [expr {$xt - 0.3}] [expr {$yt - 0.22}] [expr {$xt + 0.3}] [expr {$c2 + 1.0}]
                    via3 $xt $yt
                    paintbox m3 [expr {$xt - 0.3}] [expr {$yt - 0.3}] [expr {$xt + 0.3}] [expr {$yt + 0.3}]
                    via2 $xt $yt
                    via1 $xt $yt
                    lappend pins [list $top $xt $yt down $r]
                    set xb [expr {$c3 - 1.2}]
                    set yb [expr {$c2 + 0.6}]
                    via2 $xb $yb
                    via1 $xb $yb
                    lappend pins [list $bottom $xb $yb down $r]
                    set c [list $c1 $yd $c3 $c4]
                } else {
                    set type [dict get $dev type]
                    set w [dict get $dev w]
                    set l [dict get $dev l]
                    set nf [dict get $dev nf]
                    set margin [expr {[string match pfet* $type] ? 0.18 : 0.0}]
                    set b [device $inst $type $w $l $nf [expr {$xd - $margin}] [expr {$yd - $margin}]]
                    set t [mos_terminals $type $w $l $nf $b]
                    set c [dict get $t core]
                    set gate [dict get $dev gate]
                    set gates [dict get $t gates]
                    set pad [dict get $t pad]
                    if {[llength $gates] > 1} {
                        paintbox m1 [expr {[lindex $gates 0] - 0.145}] [expr {$pad - 0.115}] \
                            [expr {[lindex $gates end] + 0.145}] [expr {$pad + 0.115}]
                    }
                    set gx [lindex $gates [expr {[llength $gates] / 2}]]
                    lappend pins [list $gate $gx $pad down $r]
                    set j 0
                    foreach cx [dict get $t columns] {
                        set net [lindex [dict get $dev sd] [expr {$j % 2}]]
                        lappend pins [list $net $cx [dict get $t center] up [expr {$r + 1}]]
                        incr j
                    }
                }
                if {$core eq ""} {set core $c} else {set core [unionbox $core $c]}
                set xd [expr {[lindex $c 2] + $dev_space + ([dict exists $dev cell] || [dict exists $dev plates] ? 1.7 : 0.0)}]
                set row_top [expr {max($row_top, [lindex $c 3])}]
            }
            lassign $core cx1 cy1 cx2 cy2
            if {$ring eq "none"} {
                set x [expr {$cx2}]
                set row_top [expr {max($row_top, $cy2)}]
                continue
            }
            # Guard ring from the kit, centred on the group
            set rx1 [expr {$cx1 - $ring_dx}]
            set rx2 [expr {$cx2 + $ring_dx}]
            set ry1 [expr {$cy1 - $ring_dy}]
            set ry2 [expr {$cy2 + $ring_dy}]
            ring $ring [dict get $group net] $rx1 $ry1 $rx2 $ry2
            lappend pins [list [dict get $group net] $rx2 $ry1 up [expr {$r + 1}]]
            set x [expr {$rx2 + 0.3}]
            set row_top [expr {max($row_top, $ry2 + 0.3)}]
        }
        set row_right [expr {max($row_right, $x)}]
        set y [expr {$row_top + 0.2}]
    }
    set cell_top $y

    # Right risers
    set x [expr {$row_right + 0.6}]
    foreach net $right_nets {
        set riser_x($net) [expr {$x + $riser_width($net) / 2}]
        set x [expr {$x + $riser_width($net) + $riser_pitch - $riser_w}]
    }
    set cell_right [expr {$x + 0.1}]

    # Stubs
    set span {}
    foreach pin $pins {
        lassign $pin net px py dir k
        if {![info exists track_y($k,$net)]} {error "no track for $net in channel $k"}
        set ty $track_y($k,$net)
        if {$dir eq "up"} {
            paintbox m1 [expr {$px - $stub_w / 2}] $py [expr {$px + $stub_w / 2}] [expr {$ty + 0.18}]
        } else {
            paintbox m1 [expr {$px - $stub_w / 2}] [expr {$ty - 0.18}] [expr {$px + $stub_w / 2}] $py
        }
        # An up and a down stub of one net can land side by side. They are
        # merged below, so the second takes no via of its own, which would
        # break the via spacing.
        set near 0
        if {[dict exists $span $k,$net]} {
            foreach x [dict get $span $k,$net] {
                if {abs($x - $px) < 0.43} {set near 1}
            }
        }
        if {!$near} {via1 $px $ty}
        dict lappend span $k,$net $px
    }

    # Stubs of different nets must not meet
    set n [llength $pins]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $pins $i] net1 x1 y1 dir1 k1
        set lo1 [expr {min($y1, $track_y($k1,$net1))}]
        set hi1 [expr {max($y1, $track_y($k1,$net1))}]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $pins $j] net2 x2 y2 dir2 k2
            if {$k1 != $k2 || abs($x1 - $x2) >= 0.4 + ($net1 eq $net2 ? $stub_w : 0)} continue
            set lo2 [expr {min($y2, $track_y($k2,$net2))}]
            set hi2 [expr {max($y2, $track_y($k2,$net2))}]
            if {$net1 eq $net2} {
                # Close stubs of one net are merged to avoid a notch. Each stub
                # runs 0.18 um past its track, so an up and a down stub still
                # meet there.
                set end1 [expr {$dir1 eq "up" ? $hi1 + 0.18 : $lo1 - 0.18}]
                set end2 [expr {$dir2 eq "up" ? $hi2 + 0.18 : $lo2 - 0.18}]
                set merge_lo [expr {max(min($lo1, $end1), min($lo2, $end2))}]
                set merge_hi [expr {min(max($hi1, $end1), max($hi2, $end2))}]
                paintbox m1 $x1 $merge_lo $x2 $merge_hi
                continue
            }
            if {$lo1 < $hi2 + 0.5 && $lo2 < $hi1 + 0.5} {
                puts "COLLISION $net1 and $net2 in channel $k1 at x $x1 / $x2"
            }
        }
    }

    # Tracks reach their risers and edge ports
    foreach net [concat $left_nets $right_nets] {
        if {[info exists shield_of($net)]} continue
        set ys {}
        for {set k 0} {$k <= $nrows} {incr k} {
            set names [expr {$net eq "vss" && [info exists shields($k)] ? $shields($k) : {}}]
            foreach name [concat $net $names] {
                if {[info exists track_y($k,$name)]} {
                    dict lappend span $k,$name $riser_x($net)
                    via1 $riser_x($net) $track_y($k,$name)
                    lappend ys $track_y($k,$name)
                }
            }
        }
        if {$ys eq ""} {error "riser $net meets no track"}
        set riser_lo($net) [tcl::mathfunc::min {*}$ys]
        set riser_hi($net) [tcl::mathfunc::max {*}$ys]
    }

    # Shield risers span the other left risers and tie to every vss track
    set signal_risers [lmap net $left_nets {expr {[info exists shield_of($net)] ? [continue] : $net}}]
    foreach net $left_nets {
        if {![info exists shield_of($net)]} continue
        set riser_lo($net) [tcl::mathfunc::min {*}[lmap name $signal_risers {set riser_lo($name)}]]
        set riser_hi($net) [tcl::mathfunc::max {*}[lmap name $signal_risers {set riser_hi($name)}]]
        for {set k 0} {$k <= $nrows} {incr k} {
            if {[info exists track_y($k,vss)]} {
                dict lappend span $k,vss $riser_x($net)
                via1 $riser_x($net) $track_y($k,vss)
                set riser_lo($net) [expr {min($riser_lo($net), $track_y($k,vss))}]
                set riser_hi($net) [expr {max($riser_hi($net), $track_y($k,vss))}]
            }
        }
    }

    # Both halves of a pair span the same length in every channel
    set pairs [expr {[dict exists $options pairs] ? [dict get $options pairs] : {}}]
    for {set k 0} {$k <= $nrows} {incr k} {
        foreach {a b} $pairs {
            if {[dict exists $span $k,$a] && [dict exists $span $k,$b]} {
                set xs [concat [dict get $span $k,$a] [dict get $span $k,$b]]
                dict set span $k,$a $xs
                dict set span $k,$b $xs
            }
        }
    }

    # A shield track covers the tracks beside it
    for {set k 0} {$k <= $nrows} {incr k} {
        if {![info exists shields($k)]} continue
        foreach name $shields($k) {
            set i [lsearch -exact $tracks($k) $name]
            set xs [dict get $span $k,$name]
            foreach next [list [lindex $tracks($k) [expr {$i - 1}]] [lindex $tracks($k) [expr {$i + 1}]]] {
                if {[dict exists $span $k,$next] && ![info exists shield_of($next)]} {
                    lappend xs {*}[dict get $span $k,$next]
                }
            }
            dict set span $k,$name $xs
        }
    }
    set edge_x(left) 0.0
    set edge_x(right) $cell_right
    foreach {net how} $ports {
        lassign $how kind where
        if {$kind eq "track"} {
            # where: left or right, optional channel
            set k [lindex $how 2]
            if {$k eq ""} {
                for {set k 0} {$k <= $nrows} {incr k} {
                    if {[info exists track_y($k,$net)]} break
                }
            }
            dict lappend span $k,$net $edge_x($where)
        }
    }
    dict for {key xs} $span {
        lassign [split $key ,] k net
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
        if {[tcl::mathfunc::min {*}$xs] <= 0.0} {set x1 0.0}
        if {[tcl::mathfunc::max {*}$xs] >= $cell_right} {set x2 $cell_right}
        set ty $track_y($k,$net)
        paintbox m2 $x1 [expr {$ty - $track_w / 2}] $x2 [expr {$ty + $track_w / 2}]
    }

    # Risers and port labels
    set order 1
    set port_order [expr {[dict exists $options order] ? [dict get $options order] : {}}]
    foreach net [concat $left_nets $right_nets] {
        set lo [expr {$riser_lo($net) - 0.18}]
        set hi [expr {$riser_hi($net) + 0.18}]
        if {[dict exists $ports $net] && [lindex [dict get $ports $net] 0] eq "riser"} {
            if {[lindex [dict get $ports $net] 1] eq "bottom"} {set lo 0.0} else {set hi $cell_top}
        }
        set rx $riser_x($net)
        paintbox m1 [expr {$rx - $riser_width($net) / 2}] $lo [expr {$rx + $riser_width($net) / 2}] $hi
    }
    foreach {net how} $ports {
        set number [expr {[lsearch $port_order $net] + 1}]
        lassign $how kind where
        set rx [expr {[info exists riser_x($net)] ? $riser_x($net) : 0}]
        if {$kind eq "riser"} {
            set half [expr {$riser_width($net) / 2}]
            if {$where eq "bottom"} {
                label $net m1 [expr {$rx - $half}] 0.0 [expr {$rx + $half}] 0.3 $number
            } else {
                label $net m1 [expr {$rx - $half}] [expr {$cell_top - 0.3}] \
                    [expr {$rx + $half}] $cell_top $number
            }
        } elseif {$kind eq "track"} {
            set k [lindex $how 2]
            if {$k eq ""} {
                for {set k 0} {$k <= $nrows} {incr k} {
                    if {[info exists track_y($k,$net)]} break
                }
            }
            set ty $track_y($k,$net)
            set ex $edge_x($where)
            set x1 [expr {$where eq "left" ? 0.0 : $ex - 0.3}]
            label $net m2 $x1 [expr {$ty - $track_w / 2}] [expr {$x1 + 0.3}] [expr {$ty + $track_w / 2}] $number
        }
    }

    # Inner net labels on their tracks
    foreach key [dict keys $span] {
        lassign [split $key ,] k net
        if {[dict exists $ports $net] || [info exists shield_of($net)]} continue
        set xs [dict get $span $key]
        set px [lindex $xs 0]
        set ty $track_y($k,$net)
        box values [snap [expr {$px - 0.1}]]um [snap [expr {$ty - 0.1}]]um [snap [expr {$px + 0.1}]]um [snap [expr {$ty + 0.1}]]um
        magic::label $net c m2
    }

    # The kit's ring routine leaves its own FIXED_BBOX on the cell
    property FIXED_BBOX {}

    set result [dict create width $cell_right height $cell_top]
    foreach {name value} [array get track_y] {dict set result track,$name $value}
    foreach {name value} [array get riser_x] {dict set result riser,$name $value}
    return $result
}

proc lay::unionbox {a b} {
    return [list [expr {min([lindex $a 0], [lindex $b 0])}] [expr {min([lindex $a 1], [lindex $b 1])}] \
        [expr {max([lindex $a 2], [lindex $b 2])}] [expr {max([lindex $a 3], [lindex $b 3])}]]
}

# Tap ring from the kit's guard ring routine, tied on met1 along its right side
proc lay::ring {kind net x1 y1 x2 y2} {
    if {$kind eq "nwell"} {
        set types [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell]
    } else {
        set types [dict create plus_diff_type psd plus_contact_type psc sub_type psub]
    }
    set params [dict merge $sky130::ruleset $types [dict create full_metal 1]]
    set cx [snap [expr {($x1 + $x2) / 2.0}]]
    set cy [snap [expr {($y1 + $y2) / 2.0}]]
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    sky130::guard_ring [snap [expr {$x2 - $x1}]] [snap [expr {$y2 - $y1}]] $params
    paintbox mcon [expr {$x2 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]
    paintbox m1 [expr {$x2 - 0.115}] [expr {$y1 + 0.34}] [expr {$x2 + 0.115}] [expr {$y2 - 0.34}]
}

# Move the selection by (dx, dy) um
proc lay::shift {inst dx dy} {
    select cell $inst
    set dx [snap $dx]
    set dy [snap $dy]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

# Start a cell afresh
proc lay::start {cell} {
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {cellname create $cell}
    load $cell
    cellname writeable $cell true
    select top cell
    box values -1000000 -1000000 1000000 1000000
    select area
    delete
    select clear
    box values 0 0 0 0
}

# BOOTSWITCH
proc bootswitch_draw {} {
    global bootswitch_sizes
    set sizes $bootswitch_sizes

    set nets {
        XMS  {gate gate sd {in out}}
        XM2  {gate off  sd {bottom vss}}
        XM4  {gate gate sd {bottom in}}
        XM5  {gate gate sd {pass bottom}}
        XM6  {gate on   sd {pass bottom}}
        XM8  {gate top  sd {gate stack}}
        XM11 {gate vdd  sd {stack mid}}
        XM9  {gate on_b sd {mid vss}}
        XM1  {gate gate sd {top vdd}}
        XM3  {gate pass sd {gate top}}
        XM7  {gate on   sd {pass vdd}}
        XM10 {gate on_b sd {mid vdd}}
    }
    set groups {
        {psub vss {XMS XM4 XM5 XM6 XM2 XM9 XM11 XM8}}
        {nwell top {XM1 XM3}}
        {nwell vdd {XM7 XM10}}
    }
    set rows {}
    set row {}
    set index 0
    foreach group $groups {
        lassign $group ring net names
        set devices {}
        foreach name $names {
            set spec [dict get $sizes $name]
            foreach finger [lay::fingers $name $spec] {
                lassign $finger inst w l nf
                lappend devices [dict merge [dict get $nets $name] \
                    [dict create inst $inst type [dict get $spec type] w $w l $l nf $nf]]
            }
        }
        lappend row [dict create ring $ring net $net devices $devices]
        if {$index != 1} {
            lappend rows $row
            set row {}
        }
        incr index
    }

    lay::start bootswitch
    set options {
        risers {in left on left on_b left off left gate left pass left mid left bottom left
                out right top right vdd right vss right}
        ports {in {riser bottom} out {riser bottom} on {riser bottom} on_b {riser bottom}
               off {riser bottom} vdd {riser bottom} vss {riser bottom}}
        order {in out on on_b off vdd vss}
    }
    set result [lay::build bootswitch $rows $options]

    # Bootstrap capacitor over the devices
    # The bottom plate drops onto its channel 1 track with a via2. The top
    # plate leaves upwards on met4 to a met3 island over the channel 2 track,
    # which must stay 1.34 um from the capacitor (capm.11).
    set cap [dict get $sizes XCB]
    set ybot [dict get $result track,1,bottom]
    set ytop [dict get $result track,2,top]
    lassign [lay::device XCB cap_mim_m3_1 [dict get $cap w] [dict get $cap l] 1 0 0] c1 c2 c3 c4
    set x0 [expr {[dict get $result riser,bottom] + 0.5}]
    set y0 [expr {$ytop - 1.6 - ($c4 - $c2)}]
    if {$y0 > $ybot - 0.5} {error "bootswitch: no room under the capacitor for the bottom plate via"}
    lay::shift XCB [expr {$x0 - $c1}] [expr {$y0 - $c2}]
    lassign [lay::bbox XCB] c1 c2 c3 c4
    set xbot [expr {$c3 - 1.2}]
    lay::via2 $xbot $ybot
    lay::paintbox m2 [dict get $result riser,bottom] [expr {$ybot - 0.15}] $xbot [expr {$ybot + 0.15}]
    set xtop [expr {$c1 + 1.0}]
    lay::paintbox m4 [expr {$xtop - 0.3}] [expr {$c2 + 1.0}] [expr {$xtop + 0.3}] [expr {$ytop + 0.22}]
    lay::via3 $xtop $ytop
    lay::via2 $xtop $ytop
    lay::paintbox m3 [expr {$xtop - 0.3}] [expr {$ytop - 0.3}] [expr {$xtop + 0.3}] [expr {$ytop + 0.3}]
    lay::paintbox m2 $xtop [expr {$ytop - 0.15}] [dict get $result riser,top] [expr {$ytop + 0.15}]
    return $result
}


# Port label centres of a cell in um from its lower left corner
proc lay::port_positions {cell ports} {
    load $cell
    set scale [cif scale out]
    select top cell
    lassign [box values] x0 y0
    select clear
    set result {}
    foreach port $ports {
        findlabel $port
        lassign [box values] x1 y1 x2 y2
        dict set result $port [list [expr {(($x1 + $x2) / 2.0 - $x0) * $scale}] [expr {(($y1 + $y2) / 2.0 - $y0) * $scale}]]
    }
    return $result
}
