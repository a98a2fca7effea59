namespace eval int1 {
    variable pitch 19.2
    variable unit_w 15.66
    variable caps {
        cs_p {tp_p bp_p}  cs_n {tp_n bp_n}
        ci_p {s_p x1p}    ci_n {s_n x1n}
        cl_p {x1p vss}    cl_n {x1n vss}
        dummy {vss vss}
    }
    # Trunk columns either side of the array, innermost first. Nets that share
    # a column use it over rows that do not overlap.
    variable columns {
        left  {{s_p s_n} vss x1p x1n tp_p tp_n bp_p bp_n}
        right {x1n x1p tp_n tp_p bp_n bp_p vss s_n vss s_p vss}
    }
    variable links {s_p 3.2 s_n -3.2}  ;# summing-node tracks over the centre row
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
# Integrating units fill the four half rows next to the centre row, p side
# upper left and lower right, so every summing-node track runs over units of
# its own net only. Sampling and load units sit in the rows next to the dummy
# ring, the load units on the inner side so that they can leave through the
# ring. The centre row and centre column are dummies. Each half of the grid is
# the point image of the other, so every capacitor keeps its centroid at the
# centre cell.
proc int1::pattern {counts} {
    set ci [dict get $counts ci]
    set cs [dict get $counts cs]
    set cl [dict get $counts cl]
    if {$ci % 4 || $cs % 2 || $cl % 2 || $cs != $cl} {
        error "the unit pattern needs Ci1 in fours and equal even Cs1 and load counts"
    }
    set half [expr {$ci / 4}]
    if {$half != $cs} {error "the unit pattern needs $half sampling and load units a side"}
    set cols [expr {2 * $half + 3}]
    set centre [expr {$half + 1}]
    set edge [expr {$cs / 2}]

    # Centre row outwards, then the lower half as the point image
    set upper [list [lrepeat $cols dummy]]
    foreach row {1 2} {
        lappend upper [concat dummy [lrepeat $half ci_p] dummy [lrepeat $half ci_n] dummy]
    }
    lappend upper [concat dummy [lrepeat $edge cs_p] [lrepeat $edge cl_p] dummy \
        [lrepeat $edge cl_n] [lrepeat $edge cs_n] dummy]
    lappend upper [lrepeat $cols dummy]

    # Full grid with the dummy ring, bottom row first
    set grid {}
    foreach line [lreverse [lrange $upper 1 end]] {lappend grid [lreverse $line]}
    return [concat $grid $upper]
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
# Top plates land on met5 through via4, bottom plates on met2 through via2
# beside the plate. A half row runs its tracks out to met4 columns on its own
# side of the array. Load units leave through the dummy ring, their top plates
# on met5 and their bottom plates on met2 straight into a ring unit. The
# summing nodes cross over the centre row between vss tracks, so the left
# column carries them over the rows of their own units only. Returns the
# columns that must reach the bus, the right-hand summing-node columns and the
# array's extent.
proc int1::cap_array {x0 y0 counts} {
    variable pitch
    variable unit_w
    variable caps
    variable columns
    variable links

    device_cell int1_capunit sky130_fd_pr__cap_mim_m3_1 [list w $unit_w l $unit_w]
    load integrator1 -silent

    set grid [pattern $counts]
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    set middle_row [expr {($rows - 1) / 2}]
    set middle_col [expr {($cols - 1) / 2}]
    set x_left [expr {$x0 - 8.76}]
    set x_right [expr {$x0 + ($cols - 1) * $pitch + 8.76}]

    # Column positions
    set where [dict create]
    foreach side {left right} edge [list $x_left $x_right] sign {-1 1} {
        set index 0
        foreach nets [dict get $columns $side] {
            set xc [expr {$edge + $sign * (3.0 + 2.4 * $index)}]
            dict set column_x $side,$index $xc
            foreach net $nets {
                if {![dict exists $where $side,$net]} {dict set where $side,$net $index}
            }
            incr index
        }
    }

    # Units, dummy ties and the tracks each half row needs
    set tracks [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + $row * $pitch}]
        set line [lindex $grid $row]
        for {set col 0} {$col < $cols} {incr col} {
            set x [expr {$x0 + $col * $pitch}]
            set name [lindex $line $col]
            place int1_capunit $x $y
            if {$name eq "dummy"} {
                rect m4 [expr {$x + 6.5}] [expr {$y - 2.0}] [expr {$x + 8.74}] [expr {$y + 2.0}]
                if {$col + 1 < $cols && [lindex $line [expr {$col + 1}]] eq "dummy"} {
                    rect m4 [expr {$x + 8.5}] [expr {$y - 2.0}] [expr {$x + $pitch - 8.0}] [expr {$y + 2.0}]
                }
                if {$row + 1 < $rows && [lindex $grid [expr {$row + 1}] $col] eq "dummy"} {
                    rect m4 [expr {$x - 2.0}] [expr {$y + 7.0}] [expr {$x + 2.0}] [expr {$y + $pitch - 7.0}]
                }
                continue
            }

            lassign [dict get $caps $name] top bottom
            set side [expr {$col < $middle_col ? "left" : "right"}]
            set xv [expr {$x - 0.73}]
            set xb [expr {$x + 7.45}]
            square via4 $xv $y 1.18
            square via2 $xb $y 0.30
            if {[string match cl_* $name]} {
                set yr [expr {$y + ($row > $middle_row ? $pitch : -$pitch)}]
                set out [expr {$yr > $y ? 1 : -1}]
                rect m5 [expr {$xv - 0.8}] [expr {$y - 0.8 * $out}] [expr {$xv + 0.8}] $yr
                dict lappend tracks $side,$top,m5,$yr $xv
                rect m2 [expr {$xb - 0.2}] [expr {$y - 0.25 * $out}] [expr {$xb + 0.2}] [expr {$yr + 0.25 * $out}]
                square via2 $xb $yr 0.30
            } else {
                dict lappend tracks $side,$top,m5,$y $xv
                dict lappend tracks $side,$bottom,m2,$y $xb
            }
        }
    }

    # Tracks out to the columns
    set reach [dict create]
    dict for {key xs} $tracks {
        lassign [split $key ,] side net layer y
        set index [dict get $where $side,$net]
        set xc [dict get $column_x $side,$index]
        set inner [expr {$side eq "left" ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}]
        set sign [expr {$side eq "left" ? 1 : -1}]
        if {$layer eq "m5"} {
            rect m5 [expr {$inner + 0.8 * $sign}] [expr {$y - 0.8}] $xc [expr {$y + 0.8}]
            vias $xc $y 4 5
        } else {
            rect m2 [expr {$inner + 0.25 * $sign}] [expr {$y - 0.2}] [expr {$xc - 0.25 * $sign}] [expr {$y + 0.2}]
            vias $xc $y 2 4
        }
        dict lappend reach $side,$index,$net $y
    }

    # Centre row crossing, summing nodes either side of a vss track
    set ym [expr {$y0 + $middle_row * $pitch}]
    dict for {net offset} $links {
        set y [expr {$ym + $offset}]
        set x1 [dict get $column_x left,[dict get $where left,$net]]
        set x2 [dict get $column_x right,[dict get $where right,$net]]
        rect m5 $x1 [expr {$y - 0.8}] $x2 [expr {$y + 0.8}]
        vias $x1 $y 4 5
        vias $x2 $y 4 5
        dict lappend reach left,[dict get $where left,$net],$net $y
        dict lappend reach right,[dict get $where right,$net],$net $y
    }
    set shields [lsearch -all [dict get $columns right] vss]
    set x_shield [dict get $column_x right,[lindex $shields end]]
    rect m5 [dict get $column_x left,0] [expr {$ym - 0.8}] [expr {$x_shield + 0.8}] [expr {$ym + 0.8}]
    for {set col 0} {$col < $cols} {incr col} {
        square via4 [expr {$x0 + $col * $pitch - 0.73}] $ym 1.18
    }

    # The shields beside the summing-node columns run as high as those do
    set top_s [tcl::mathfunc::max {*}[concat {*}[dict values [dict filter $reach key right,*,s_*]]]]
    foreach index $shields {
        vias [dict get $column_x right,$index] $ym 4 5
        dict lappend reach right,$index,vss $ym $top_s
    }

    # Dummy ring to the left vss column at its bottom and top rows
    set index [dict get $where left,vss]
    set xc [dict get $column_x left,$index]
    foreach row [list 0 [expr {$rows - 1}]] {
        set y [expr {$y0 + $row * $pitch}]
        rect m4 [expr {$xc - 0.8}] [expr {$y - 2.0}] [expr {$x0 - 8.0}] [expr {$y + 2.0}]
        dict lappend reach left,$index,vss $y
    }

    # Columns, and the ones the bus must reach
    set drops {}
    set taps [dict create]
    dict for {key ys} $reach {
        lassign [split $key ,] side index net
        set xc [dict get $column_x $side,$index]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.8}]
        rect m4 [expr {$xc - 0.8}] $low [expr {$xc + 0.8}] [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
        if {$side eq "left" && [llength [lindex [dict get $columns left] $index]] > 1} continue
        lappend drops [list $net $xc $low]
        if {$side eq "right" && [string match s_* $net]} {dict set taps $net $xc}
    }

    set last [expr {[llength [dict get $columns right]] - 1}]
    set first [expr {[llength [dict get $columns left]] - 1}]
    return [dict create grid $grid drops $drops taps $taps \
        left [expr {[dict get $column_x left,$first] - 0.8}] \
        right [expr {[dict get $column_x right,$last] + 0.8}] \
        bottom [expr {$y0 - 8.03}] top [expr {$y0 + ($rows - 1) * $pitch + 8.03}]]
}
