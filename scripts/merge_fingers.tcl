# tclsh scripts/merge_fingers.tcl EXTRACTED.spice OUT.spice
# Magic writes every finger of a drawn MOSFET as its own device. Fingers of
# one subcircuit that share all four nets, model, W and L are one device in
# parallel, so they are written once with m and mult set to the finger count.
# m multiplies the device in ngspice, and mult scales the kit's mismatch
# spread as for the same total area. The junction areas and perimeters are
# averaged over the fingers, each taken from its own drain or source, so
# their sums stay exact.
namespace eval fingers {}

proc fingers::parameters {words line} {
    set parameters {}
    foreach word $words {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} { error "unparsed parameter '$word' in: $line" }
        if {[dict exists $parameters $key]} { error "parameter $key given twice in: $line" }
        dict set parameters $key $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key]} { error "no $key in: $line" }
        if {![string is double -strict [dict get $parameters $key]]} { error "$key is not a number in: $line" }
    }
    foreach key {m mult nf} {
        if {[dict exists $parameters $key]} { error "$key already set in: $line" }
    }
    return $parameters
}

proc fingers::merge {text} {
    set text [regsub -all {\n\+} $text " "]
    set lines {}
    set groups {}
    set inside 0
    set subcircuits 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            incr subcircuits
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words 5]
        if {![regexp -nocase {^x} [lindex $words 0]] || ![regexp {^sky130_fd_pr__[np]fet_} $model]} {
            lappend lines [list text $line]
            continue
        }
        if {!$inside} { error "device outside a subcircuit: $line" }
        lassign $words name drain gate source bulk
        set parameters [parameters [lrange $words 6 end] $line]
        set drain_side [list [dict get $parameters ad] [dict get $parameters pd]]
        set source_side [list [dict get $parameters as] [dict get $parameters ps]]
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            lassign [list $source_side $drain_side] drain_side source_side
        }
        set rest [dict remove $parameters ad as pd ps]
        set key [list $subcircuits $drain $gate $source $bulk $model $rest]
        if {![dict exists $groups $key]} {
            dict set groups $key [list $name {}]
            lappend lines [list device $key]
        }
        set members [lindex [dict get $groups $key] 1]
        lappend members [concat $drain_side $source_side]
        dict set groups $key [list [lindex [dict get $groups $key] 0] $members]
    }
    if {$subcircuits == 0} { error "no subcircuit in the netlist" }
    if {[dict size $groups] == 0} { error "no MOSFET in the netlist" }

    set out {}
    foreach entry $lines {
        lassign $entry kind value
        if {$kind eq "text"} {
            lappend out $value
            continue
        }
        lassign $value subcircuit drain gate source bulk model rest
        lassign [dict get $groups $value] name members
        set count [llength $members]
        set sums {0 0 0 0}
        foreach member $members {
            set sums [lmap sum $sums part $member {expr {$sum + $part}}]
        }
        lassign [lmap sum $sums {format %.6g [expr {double($sum) / $count}]}] ad pd as ps
        set line "$name $drain $gate $source $bulk $model ad=$ad pd=$pd as=$as ps=$ps"
        dict for {key parameter} $rest { append line " $key=$parameter" }
        if {$count > 1} { append line " m=$count mult=$count" }
        lappend out $line
    }
    return [join $out \n]
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge_fingers.tcl EXTRACTED.spice OUT.spice"
        exit 1
    }
    lassign $argv in out
    if {[catch {
        set handle [open $in]
        set text [read $handle]
        close $handle
        set merged [fingers::merge $text]
        set handle [open $out w]
        puts $handle "* Written by scripts/merge_fingers.tcl from $in, with parallel fingers merged"
        puts -nonewline $handle $merged
        close $handle
    } message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
}
