if {![namespace exists measure]} {
    source [file join [file dirname [info script]] measure.tcl]
}

namespace eval stress {
    variable cell bootswitch
    variable boosted {gate top}          ;# nets lifted to about v(in)+vdd
    variable conduct_v 0.5               ;# main switch gate over its lower channel terminal
}

# NETLIST TEXT
# Logical statements of a SPICE text, lower case as ngspice reads them, with
# comments, continuations and .control blocks resolved.
proc stress::statements {text {title 0}} {
    set lines [split [string map {\r ""} $text] \n]
    if {$title} { set lines [lrange $lines 1 end] }
    set statements {}
    set control 0
    foreach line $lines {
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        regsub {(^|\s)[$;].*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} { error "continuation line '$line' without a statement" }
            lset statements end "[lindex $statements end] [string range $line 1 end]"
            continue
        }
        lappend statements [string trim $line]
    }
    set kept {}
    foreach statement $statements {
        if {[regexp {^\.control\y} $statement]} { set control 1 }
        if {!$control && $statement ne ""} { lappend kept $statement }
        if {[regexp {^\.endc\y} $statement]} { set control 0 }
    }
    return $kept
}

# Subcircuits and top-level elements of a deck and the texts it includes. The
# first definition of a subcircuit wins, as in ngspice.
proc stress::library {deck texts} {
    set subckts [dict create]
    set top {}
    set sources [list [statements $deck 1]]
    foreach text $texts { lappend sources [statements $text] }
    foreach source $sources {
        set current ""
        foreach statement $source {
            set tokens [regexp -all -inline {\S+} $statement]
            set first [lindex $tokens 0]
            if {$first eq ".subckt"} {
                if {$current ne ""} { error "nested .subckt [lindex $tokens 1] in $current" }
                set current [lindex $tokens 1]
                set ports {}
                foreach token [lrange $tokens 2 end] {
                    if {[string first = $token] >= 0 || $token eq "params:"} { break }
                    lappend ports $token
                }
                set elements {}
                continue
            }
            if {$first eq ".ends"} {
                if {$current eq ""} { error ".ends without .subckt" }
                if {![dict exists $subckts $current]} {
                    dict set subckts $current [dict create ports $ports elements $elements]
                }
                set current ""
                continue
            }
            set element [element $tokens]
            if {$element eq ""} { continue }
            if {$current eq ""} { lappend top $element } else { lappend elements $element }
        }
        if {$current ne ""} { error "subcircuit $current has no .ends" }
    }
    return [dict create subckts $subckts top $top]
}

# One X or M element as {name nodes model}, or nothing for other elements.
proc stress::element {tokens} {
    set name [lindex $tokens 0]
    switch -- [string index $name 0] {
        x {
            set words {}
            foreach token [lrange $tokens 1 end] {
                if {[string first = $token] >= 0 || $token eq "params:"} { break }
                lappend words $token
            }
            if {[llength $words] < 2} { error "element $name has no nodes" }
            return [list $name [lrange $words 0 end-1] [lindex $words end]]
        }
        m {
            if {[llength $tokens] < 6} { error "MOSFET $name needs four nodes and a model" }
            return [list $name [lrange $tokens 1 4] [lindex $tokens 5]]
        }
        default { return "" }
    }
}

proc stress::is_mosfet {model} {
    return [regexp {^sky130_fd_pr__\w*fet} $model]
}

proc stress::mosfet_type {model} {
    if {[regexp {pfet|pmos} $model]} { return p }
    if {[regexp {nfet|nmos} $model]} { return n }
    error "cannot tell the type of MOSFET model $model"
}

# HIERARCHY
# Flattens elements below path with the port map of their subcircuit. Returns
# {mosfets instances}: every MOSFET as {name model d g s b} with ngspice's node
# names, and every subcircuit instance as {path subckt}.
proc stress::expand {library elements path map} {
    set subckts [dict get $library subckts]
    set mosfets {}
    set instances {}
    foreach element $elements {
        lassign $element name nodes model
        set full [expr {$path eq "" ? $name : "$path.$name"}]
        set global {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend global [dict get $map $node]
            } elseif {$node eq "0" || $path eq ""} {
                lappend global $node
            } else {
                lappend global $path.$node
            }
        }
        if {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $global]} {
                error "$full has [llength $global] nodes, subcircuit $model has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports node $global { dict set inner $port $node }
            lappend instances [list $full $model]
            lassign [expand $library [dict get $subckts $model elements] $full $inner] below beneath
            lappend mosfets {*}$below
            lappend instances {*}$beneath
        } elseif {[is_mosfet $model] || [string index $name 0] eq "m"} {
            if {[llength $global] != 4} { error "MOSFET $full has [llength $global] nodes" }
            lappend mosfets [list $full $model {*}$global]
        } elseif {![string match sky130_fd_pr__* $model]} {
            error "$full uses $model, which is neither a subcircuit of the netlists nor a kit device"
        }
    }
    return [list $mosfets $instances]
}

proc stress::contains {library subckt cell} {
    if {$subckt eq $cell} { return 1 }
    foreach element [dict get $library subckts $subckt elements] {
        set model [lindex $element 2]
        if {[dict exists $library subckts $model] && [contains $library $model $cell]} { return 1 }
    }
    return 0
}

# Nets of the cell that are not its ports.
proc stress::internal_nets {library} {
    variable cell
    if {![dict exists $library subckts $cell]} { error "no subcircuit $cell in the netlists" }
    set ports [dict get $library subckts $cell ports]
    set nets {}
    foreach element [dict get $library subckts $cell elements] {
        foreach node [lindex $element 1] {
            if {$node ni $ports && $node ni $nets && $node ne "0"} { lappend nets $node }
        }
    }
    return $nets
}

# SWITCHES
# Every bootstrapped switch of the deck with its MOSFETs. Schematic instances
# of the cell keep their hierarchy, so their nets are path.gate and so on. An
# extracted subcircuit has no instances, so the schematic of the same name in
# reference gives its switches, whose nets the extraction names by joining
# the path with underscores (xota_xcmfb_xsw_op_gate).
proc stress::switches {deck texts {reference {}}} {
    variable cell
    variable boosted
    set library [library $deck $texts]
    set schematic [library "" $reference]
    set internal [internal_nets $library]
    foreach net $boosted {
        if {$net ni $internal} { error "$cell has no internal net $net" }
    }
    set cell_mosfets [llength [lindex [expand $library [dict get $library subckts $cell elements] "" {}] 0]]
    lassign [expand $library [dict get $library top] "" {}] mosfets instances

    # EXPECTED INSTANCES
    set expected {}
    foreach instance $instances {
        lassign $instance path subckt
        if {$subckt eq $cell} {
            set nets {}
            foreach net $internal { dict set nets $net $path.$net }
            lappend expected [list $path $nets]
        } elseif {[dict exists $schematic subckts $subckt] && ![contains $library $subckt $cell]
                && [contains $schematic $subckt $cell]} {
            set inner [dict create]
            foreach port [dict get $schematic subckts $subckt ports] { dict set inner $port $port }
            set below [lindex [expand $schematic [dict get $schematic subckts $subckt elements] "" $inner] 1]
            foreach item $below {
                lassign $item relative model
                if {$model ne $cell} { continue }
                set flat [string map {. _} $relative]
                set nets {}
                foreach net $internal { dict set nets $net $path.${flat}_$net }
                lappend expected [list $path.$flat $nets]
            }
        }
    }
    if {[llength $expected] == 0} { error "no instance of $cell in the netlists" }

    # DEVICES BY THEIR INTERNAL NETS
    set owner [dict create]
    foreach item $expected {
        lassign $item path nets
        foreach node [dict values $nets] { dict set owner $node $path }
    }
    set members [dict create]
    foreach mosfet $mosfets {
        set paths {}
        foreach node [lrange $mosfet 2 5] {
            if {[dict exists $owner $node]} {
                set path [dict get $owner $node]
                if {$path ni $paths} { lappend paths $path }
            }
        }
        if {[llength $paths] > 1} { error "[lindex $mosfet 0] touches the nets of $paths" }
        if {[llength $paths] == 1} { dict lappend members [lindex $paths 0] $mosfet }
    }

    set result {}
    foreach item $expected {
        lassign $item path nets
        if {![dict exists $members $path]} { error "switch $path has no devices" }
        set devices [dict get $members $path]
        if {[llength $devices] != $cell_mosfets} {
            error "switch $path has [llength $devices] MOSFETs, $cell has $cell_mosfets"
        }
        set gate [dict get $nets gate]
        set inside [dict values $nets]
        set main {}
        foreach device $devices {
            lassign $device name model d g s b
            if {$g eq $gate && $d ni $inside && $s ni $inside} { lappend main $name }
        }
        if {[llength $main] != 1} { error "switch $path has [llength $main] main switches" }
        set lifted {}
        foreach net $boosted { lappend lifted [dict get $nets $net] }
        lappend result [dict create switch $path devices $devices main [lindex $main 0] boosted $lifted]
    }
    return $result
}

# SAVE LIST
proc stress::nodes {switches} {
    set nodes {}
    foreach switch $switches {
        foreach device [dict get $switch devices] {
            foreach node [lrange $device 2 5] {
                if {$node ne "0" && $node ni $nodes} { lappend nodes $node }
            }
        }
    }
    return [lsort $nodes]
}

# The save command (before run) and the wrdata command (after run), with
# continuation lines of a few vectors each.
proc stress::control {switches path} {
    set vectors {}
    foreach node [nodes $switches] { lappend vectors "v($node)" }
    set lines {}
    for {set index 0} {$index < [llength $vectors]} {incr index 6} {
        lappend lines [join [lrange $vectors $index [expr {$index + 5}]]]
    }
    set body [join $lines "\n+ "]
    return [dict create save "save $body" write "wrdata $path $body"]
}

# FIGURES
proc stress::trace {table node} {
    if {$node eq "0"} {
        return [lrepeat [llength [dict get $table time]] 0.0]
    }
    if {![dict exists $table v($node)]} { error "no column v($node) in the table" }
    return [dict get $table v($node)]
}

# Largest value of a list and its first index.
proc stress::peak {values} {
    set best [lindex $values 0]
    set where 0
    set index 0
    foreach value $values {
        if {$value > $best} {
            set best $value
            set where $index
        }
        incr index
    }
    return [list $best $where]
}

# Largest |VGS|, |VGD|, |VDS|, reverse junction voltage of any device, largest
# boosted net against the substrate, and largest gate-to-bulk voltage of each
# main switch while it conducts, each with where and when, from time start on.
proc stress::figures {table switches {start 0.0}} {
    return [lindex [windows $table $switches [list $start]] 0]
}

# The same figures from each of several start times, one dict each. The
# differences are formed once and only their peaks are taken per window.
proc stress::windows {table switches starts} {
    variable conduct_v
    if {![dict exists $table time]} { error "no time column in the table" }
    set time [dict get $table time]
    set firsts {}
    foreach start $starts {
        set first 0
        while {$first < [llength $time] && [lindex $time $first] < $start} { incr first }
        if {[llength $time] - $first < 2} { error "the table has fewer than two rows from $start s" }
        lappend firsts $first
    }
    set cache [dict create]
    foreach node [nodes $switches] { dict set cache $node [trace $table $node] }
    dict set cache 0 [trace $table 0]

    set worsts {}
    foreach first $firsts {
        set worst [dict create]
        foreach kind {vgs vgd vds junction boost gate_bulk} { dict set worst $kind [dict create value -1e300] }
        lappend worsts $worst
    }
    foreach switch $switches {
        set path [dict get $switch switch]
        foreach device [dict get $switch devices] {
            lassign $device name model d g s b
            set vd [dict get $cache $d]
            set vg [dict get $cache $g]
            set vs [dict get $cache $s]
            set vb [dict get $cache $b]
            set pairs [dict create \
                vgs [lmap x $vg y $vs {expr {abs($x - $y)}}] \
                vgd [lmap x $vg y $vd {expr {abs($x - $y)}}] \
                vds [lmap x $vd y $vs {expr {abs($x - $y)}}]]
            if {[mosfet_type $model] eq "n"} {
                dict set pairs junction [lmap x $vd y $vs z $vb {expr {max($x, $y) - $z}}]
            } else {
                dict set pairs junction [lmap x $vd y $vs z $vb {expr {$z - min($x, $y)}}]
            }
            if {$name eq [dict get $switch main]} {
                set conducting {}
                foreach x $vd y $vs z $vg w $vb {
                    lappend conducting [expr {$z - min($x, $y) > $conduct_v ? $z - $w : -1e300}]
                }
                dict set pairs gate_bulk $conducting
            }
            dict for {kind values} $pairs {
                set window 0
                foreach first $firsts {
                    lassign [peak [lrange $values $first end]] value index
                    if {$value > [dict get [lindex $worsts $window] $kind value]} {
                        lset worsts $window [dict replace [lindex $worsts $window] $kind [dict create value $value \
                            device $name switch $path time [lindex $time $first+$index] terminals [list $d $g $s $b]]]
                    }
                    incr window
                }
            }
        }
        foreach node [dict get $switch boosted] {
            set window 0
            foreach first $firsts {
                lassign [peak [lrange [dict get $cache $node] $first end]] value index
                if {$value > [dict get [lindex $worsts $window] boost value]} {
                    lset worsts $window [dict replace [lindex $worsts $window] boost [dict create value $value \
                        node $node switch $path time [lindex $time $first+$index]]]
                }
                incr window
            }
        }
    }
    foreach worst $worsts {
        if {[dict get $worst gate_bulk value] == -1e300} { error "no main switch conducts in the table" }
    }
    return $worsts
}

# Figure lines alone, as a bench prints them.
proc stress::figures_text {worst} {
    return [join [lsearch -all -inline -regexp [split [report $worst] \n] {^\S}] \n]
}

# The largest of |VGS|, |VGD| and |VDS|.
proc stress::terminal_worst {worst} {
    return [tcl::mathfunc::max {*}[lmap kind {vgs vgd vds} {dict get $worst $kind value}]]
}

proc stress::report {worst} {
    set labels {
        vgs {switch_vgs_max_v {largest |VGS|}}
        vgd {switch_vgd_max_v {largest |VGD|}}
        vds {switch_vds_max_v {largest |VDS|}}
        junction {switch_junction_max_v {largest reverse source/drain-to-bulk}}
        boost {switch_boost_max_v {largest gate or top plate against vss}}
        gate_bulk {switch_gate_bulk_max_v {largest gate-to-bulk of a conducting main switch}}
    }
    set lines {}
    foreach {kind label} $labels {
        lassign $label name text
        set figure [dict get $worst $kind]
        set where [expr {[dict exists $figure device] ? [dict get $figure device] : [dict get $figure node]}]
        lappend lines [format "%s = %.4f" $name [dict get $figure value]]
        lappend lines [format "  %s, %s in %s at %.4f us" $text $where [dict get $figure switch] \
            [expr {[dict get $figure time] * 1e6}]]
    }
    return [join $lines \n]
}
