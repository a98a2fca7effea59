namespace eval int1 {
    variable pitch 19.2
    variable unit_w 15.66
    variable caps {
        cs_p {tp_p bp_p}  cs_n {tp_n bp_n}
        ci_p {s_p x1p}    ci_n {s_n x1n}
        cl_p {x1p vss}    cl_n {x1n vss}
        dummy {vss vss}
    }
    variable trunk_order {vss bp_p bp_n x1p x1n tp_p tp_n s_p s_n}
}

# GEOMETRY HELPERS
proc int1::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc int1::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc int1::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc int1::place {cell x y {orientation 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orientation child 0 0
}

# Via stack between two metal levels (1 to 5) centred on x, y
proc int1::vias {x y from to} {
    set cut {0 via1 via2 via3 via4}
    set size {0 0.30 0.30 0.40 1.18}
    set pad {0 0.40 0.40 0.50 1.30}
    for {set level $from} {$level < $to} {incr level} {
        square m$level $x $y [lindex $pad $level]
        square m[expr {$level + 1}] $x $y [expr {max([lindex $pad $level], $level == 4 ? 1.6 : 0.5)}]
        square [lindex $cut $level] $x $y [lindex $size $level]
    }
}

# Draw a kit device at the origin of a cell of its own
proc int1::device_cell {cell model params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
}

# UNIT PATTERN
# Every capacitor side gets its units in point-symmetric pairs around the
# centre cell, dealt out nearest first, so all of them share the centroid.
# An odd count takes a triple (-2,0) (1,1) (1,-1), mirrored on the n side.
proc int1::pattern {counts} {
    set total 0
    set odd {}
    dict for {cap count} $counts {
        incr total [expr {2 * $count}]
        if {$count % 2} {lappend odd $cap}
    }
    if {[llength $odd] > 1} {error "only one capacitor may have an odd unit count"}

    set best {}
    for {set cols [expr {$odd eq "" ? 3 : 5}]} {$cols * $cols <= 4 * $total} {incr cols 2} {
        set rows $cols
        while {$rows * $cols < $total + 1} {incr rows 2}
        if {$rows > 2 * $cols + 1} continue
        set score [list [expr {$rows * $cols}] [expr {$rows - $cols}]]
        if {$best eq "" || [lindex $score 0] < [lindex $best 0]
            || ([lindex $score 0] == [lindex $best 0] && [lindex $score 1] < [lindex $best 1])} {
            set best [list {*}$score $rows $cols]
        }
    }
    lassign $best - - rows cols
    set half_x [expr {($cols - 1) / 2}]
    set half_y [expr {($rows - 1) / 2}]

    set map [dict create]
    set need [dict create]
    dict for {cap count} $counts {
        foreach side {p n} {dict set need ${cap}_$side [expr {($count - 3 * ($count % 2)) / 2}]}
    }
    if {$odd ne ""} {
        foreach {x y} {-2 0 1 1 1 -1} {
            dict set map "$x $y" ${odd}_p
            dict set map "[expr {-$x}] $y" ${odd}_n
        }
    }

    set pairs {}
    for {set y 0} {$y <= $half_y} {incr y} {
        for {set x -$half_x} {$x <= $half_x} {incr x} {
            if {$y == 0 && $x <= 0} continue
            if {[dict exists $map "$x $y"]} continue
            lappend pairs [list [expr {$x * $x + $y * $y}] [expr {atan2($y, $x)}] $x $y]
        }
    }
    set pairs [lsort -real -index 1 $pairs]
    set pairs [lsort -integer -index 0 $pairs]

    set given [dict map {side count} $need {expr 0}]
    foreach pair $pairs {
        lassign $pair - - x y
        set pick dummy
        set most 0.0
        dict for {side count} $need {
            if {$count == 0} continue
            set left [expr {double($count - [dict get $given $side]) / $count}]
            if {$left > $most} {
                set most $left
                set pick $side
            }
        }
        if {$pick ne "dummy"} {dict incr given $pick}
        dict set map "$x $y" $pick
        dict set map "[expr {-$x}] [expr {-$y}]" $pick
    }

    # Full grid with the dummy ring, bottom row first
    set grid {}
    for {set row 0} {$row < $rows + 2} {incr row} {
        set line {}
        for {set col 0} {$col < $cols + 2} {incr col} {
            set key "[expr {$col - $half_x - 1}] [expr {$row - $half_y - 1}]"
            lappend line [expr {[dict exists $map $key] ? [dict get $map $key] : "dummy"}]
        }
        lappend grid $line
    }
    return $grid
}

proc int1::pattern_text {grid} {
    set short {cs_p S cs_n s ci_p I ci_n i cl_p L cl_n l dummy .}
    set lines {}
    foreach line [lreverse $grid] {
        lappend lines [join [lmap name $line {dict get $short $name}] " "]
    }
    return [join $lines \n]
}

# ARRAY
# Top plates land on met5 tracks over each row through via4, bottom plates on
# met2 tracks under it through via2 beside the plate. Tracks run right to met4
# trunks, one a net. Returns the trunk x of every net and the array's extent.
proc int1::cap_array {x0 y0 counts} {
    variable pitch
    variable unit_w
    variable caps
    variable trunk_order

    device_cell int1_capunit sky130_fd_pr__cap_mim_m3_1 [list w $unit_w l $unit_w]
    load integrator1 -silent

    set grid [pattern $counts]
    set cols [llength [lindex $grid 0]]
    set right [expr {$x0 + ($cols - 1) * $pitch + 8.76}]
    set index 0
    foreach net $trunk_order {
        dict set trunk $net [expr {$right + 3.0 + 2.4 * $index}]
        incr index
    }

    set row 0
    foreach line $grid {
        set y [expr {$y0 + $row * $pitch}]
        set tops {}
        set bottoms {}
        foreach name $line {
            lassign [dict get $caps $name] top bottom
            if {$name ne "dummy"} {lappend tops $top}
            lappend bottoms $bottom
        }
        set tops [lmap net $trunk_order {expr {$net in $tops ? $net : [continue]}}]
        set bottoms [lmap net $trunk_order {expr {$net in $bottoms ? $net : [continue]}}]
        set offset5 [dict create]
        set offset2 [dict create]
        foreach net $tops k [lsearch -all $tops *] {
            dict set offset5 $net [expr {($k - ([llength $tops] - 1) / 2.0) * 3.2}]
        }
        foreach net $bottoms k [lsearch -all $bottoms *] {
            dict set offset2 $net [expr {($k - ([llength $bottoms] - 1) / 2.0) * 1.6}]
        }

        set start [dict create]
        set col 0
        foreach name $line {
            set x [expr {$x0 + $col * $pitch}]
            place int1_capunit $x $y
            lassign [dict get $caps $name] top bottom
            if {$name eq "dummy"} {
                rect m4 [expr {$x + 6.5}] [expr {$y - 2.0}] [expr {$x + 8.74}] [expr {$y + 2.0}]
            } else {
                square via4 [expr {$x - 0.73}] [expr {$y + [dict get $offset5 $top]}] 1.18
                if {![dict exists $start m5,$top]} {dict set start m5,$top [expr {$x - 1.53}]}
            }
            set yb [expr {$y + [dict get $offset2 $bottom]}]
            square via2 [expr {$x + 7.45}] $yb 0.30
            if {![dict exists $start m2,$bottom]} {dict set start m2,$bottom [expr {$x + 7.2}]}
            incr col
        }

        dict for {key x1} $start {
            lassign [split $key ,] layer net
            set xt [dict get $trunk $net]
            if {$layer eq "m5"} {
                set yt [expr {$y + [dict get $offset5 $net]}]
                rect m5 $x1 [expr {$yt - 0.8}] [expr {$xt + 0.8}] [expr {$yt + 0.8}]
                vias $xt $yt 4 5
            } else {
                set yt [expr {$y + [dict get $offset2 $net]}]
                rect m2 $x1 [expr {$yt - 0.2}] [expr {$xt + 0.25}] [expr {$yt + 0.2}]
                vias $xt $yt 2 4
            }
            dict lappend reach $net $yt
        }
        incr row
    }

    dict for {net ys} $reach {
        set xt [dict get $trunk $net]
        rect m4 [expr {$xt - 0.8}] [expr {$y0 - $pitch / 2}] [expr {$xt + 0.8}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
    }
    set top [expr {$y0 + ([llength $grid] - 1) * $pitch + 8.03}]
    return [dict create trunk $trunk grid $grid left [expr {$x0 - 8.76}] \
        right [expr {[dict get $trunk [lindex $trunk_order end]] + 0.8}] \
        bottom [expr {$y0 - 8.03}] top $top]
}
