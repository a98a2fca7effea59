source [file join [file dirname [info script]] bootswitch.tcl]

# SIZES
# Total W and L as in spice/ota1.spice. Fingers are derived from the width
# targets below, never narrower than 7 um once W reaches 7 um, so every
# finger stays in the schematic's model bin.
set ota1_sizes {
    XMbias   {type pfet_01v8     w 28  l 1}
    XMpb1    {type pfet_01v8     w 7   l 1}
    XMpb2    {type pfet_01v8     w 7   l 1}
    XMtop1   {type pfet_01v8     w 7   l 1}
    XMtop2   {type pfet_01v8     w 7   l 1}
    XMcm1    {type pfet_01v8     w 119 l 1}
    XMcm2    {type pfet_01v8     w 119 l 1}
    XMtail   {type pfet_01v8     w 246 l 1}
    XMnb1    {type nfet_01v8     w 7   l 10}
    XMnb3    {type nfet_01v8     w 7   l 10}
    XMsink1  {type nfet_01v8     w 216 l 10}
    XMsink2  {type nfet_01v8     w 216 l 10}
    XMnb2    {type nfet_01v8     w 2.5 l 0.5}
    XMnc2    {type nfet_01v8     w 2.5 l 0.5}
    XMnc1    {type nfet_01v8     w 0.5 l 2}
    XMpc2    {type pfet_01v8     w 5   l 0.5}
    XMpc1    {type pfet_01v8     w 0.42 l 0.56}
    XMchi1   {type nfet_01v8_lvt w 2   l 0.2}
    XMchi2   {type nfet_01v8_lvt w 2   l 0.2}
    XMchi3   {type nfet_01v8_lvt w 2   l 0.2}
    XMchi4   {type nfet_01v8_lvt w 2   l 0.2}
    XMin1    {type pfet_01v8     w 80  l 0.2}
    XMin2    {type pfet_01v8     w 80  l 0.2}
    XMchf1   {type nfet_01v8_lvt w 10  l 0.15}
    XMchf2   {type nfet_01v8_lvt w 10  l 0.15}
    XMchf3   {type nfet_01v8_lvt w 10  l 0.15}
    XMchf4   {type nfet_01v8_lvt w 10  l 0.15}
    XMcasn_p {type nfet_01v8     w 40  l 0.5}
    XMcasn_n {type nfet_01v8     w 40  l 0.5}
    XMcht1   {type pfet_01v8     w 20  l 0.15}
    XMcht2   {type pfet_01v8     w 20  l 0.15}
    XMcht3   {type pfet_01v8     w 20  l 0.15}
    XMcht4   {type pfet_01v8     w 20  l 0.15}
    XMcasp_p {type pfet_01v8     w 80  l 0.5}
    XMcasp_n {type pfet_01v8     w 80  l 0.5}
    XMsw_bp  {type nfet_01v8_lvt w 1   l 0.15}
    XMsw_bn  {type nfet_01v8_lvt w 1   l 0.15}
    XMsw_cp  {type nfet_01v8_lvt w 1   l 0.15}
    XMsw_cn  {type nfet_01v8_lvt w 1   l 0.15}
    XMrst_c  {type nfet_01v8_lvt w 1   l 0.15}
    XCc_p    {type cap_mim_m3_1  w 8.66 l 8.66}
    XCc_n    {type cap_mim_m3_1  w 8.66 l 8.66}
    XCr_p    {type cap_mim_m3_1  w 6   l 6}
    XCr_n    {type cap_mim_m3_1  w 6   l 6}
}

# Finger width targets (um)
set ota1_finger_targets {
    XMsink1 21.6 XMsink2 21.6 XMtail 14 XMbias 14 XMtop1 14 XMtop2 14 XMcm1 14 XMcm2 14
    XMin1 10 XMin2 10 XMcasp_p 10 XMcasp_n 10 XMcasn_p 10 XMcasn_n 10
    XMcht1 10 XMcht2 10 XMcht3 10 XMcht4 10 XMchf1 10 XMchf2 10 XMchf3 10 XMchf4 10
}

# Gate and drain/source nets of every transistor
set ota1_nets {
    XMbias   {gate ibias sd {ibias vdd}}
    XMpb1    {gate ibias sd {vbn vdd}}
    XMpb2    {gate ibias sd {vcn vdd}}
    XMtop1   {gate ibias sd {top1 vdd}}
    XMtop2   {gate ibias sd {top2 vdd}}
    XMcm1    {gate ctl   sd {top1 vdd}}
    XMcm2    {gate ctl   sd {top2 vdd}}
    XMtail   {gate ibias sd {tail vdd}}
    XMnb1    {gate vbn   sd {nref vss}}
    XMnb3    {gate vbn   sd {vcp vss}}
    XMsink1  {gate vbn   sd {fold1 vss}}
    XMsink2  {gate vbn   sd {fold2 vss}}
    XMnb2    {gate vcn   sd {vbn nref}}
    XMnc2    {gate vcn   sd {vcn ncas}}
    XMnc1    {gate vcn   sd {ncas vss}}
    XMpc2    {gate vcp   sd {vcp pcas}}
    XMpc1    {gate vcp   sd {pcas vdd}}
    XMchi1   {gate cha   sd {inp gate1}}
    XMchi2   {gate cha   sd {inn gate2}}
    XMchi3   {gate chb   sd {inp gate2}}
    XMchi4   {gate chb   sd {inn gate1}}
    XMin1    {gate gate1 sd {fold1 tail}}
    XMin2    {gate gate2 sd {fold2 tail}}
    XMchf1   {gate cha   sd {fold1 srcn}}
    XMchf2   {gate cha   sd {fold2 srcp}}
    XMchf3   {gate chb   sd {fold1 srcp}}
    XMchf4   {gate chb   sd {fold2 srcn}}
    XMcasn_p {gate vcn   sd {outp srcp}}
    XMcasn_n {gate vcn   sd {outn srcn}}
    XMcht1   {gate cha_b sd {top1 cascp}}
    XMcht2   {gate cha_b sd {top2 cascn}}
    XMcht3   {gate chb_b sd {top1 cascn}}
    XMcht4   {gate chb_b sd {top2 cascp}}
    XMcasp_p {gate vcp   sd {outp cascp}}
    XMcasp_n {gate vcp   sd {outn cascn}}
    XMsw_bp  {gate p1    sd {refbp ibias}}
    XMsw_bn  {gate p1    sd {refbn ibias}}
    XMsw_cp  {gate p2    sd {refbp ctl}}
    XMsw_cn  {gate p2    sd {refbn ctl}}
    XMrst_c  {gate hold  sd {ctl ibias}}
}

# Finger instances of one device, as build entries
proc ota1_fingers {name {split 0}} {
    global ota1_sizes ota1_finger_targets ota1_nets
    set spec [dict get $ota1_sizes $name]
    set w [dict get $spec w]
    set n 1
    if {[dict exists $ota1_finger_targets $name]} {
        set n [expr {max(1, round($w / [dict get $ota1_finger_targets $name]))}]
        if {$w >= 7} {set n [expr {min($n, int(floor($w / 7.0 + 1e-9)))}]}
    }
    dict set spec fingers $n
    set result {}
    foreach finger [lay::fingers $name $spec $split] {
        lassign $finger inst wf l nf
        lappend result [dict merge [dict get $ota1_nets $name] \
            [dict create inst $inst type [dict get $spec type] w $wf l $l nf $nf]]
    }
    return $result
}

# Interleave the fingers of several devices in the given pattern of names
proc ota1_interleave {pattern} {
    set pool {}
    set result {}
    foreach name $pattern {
        if {![dict exists $pool $name]} {dict set pool $name [ota1_fingers $name 1]}
        set list [dict get $pool $name]
        lappend result [lindex $list 0]
        dict set pool $name [lrange $list 1 end]
    }
    dict for {name list} $pool {
        if {[llength $list] > 0} {error "ota1: $name has [llength $list] fingers left out of the pattern"}
    }
    return $result
}

# Swap source and drain columns
proc ota1_flipped {devices} {
    return [lmap device $devices {dict set device sd [lreverse [dict get $device sd]]}]
}

proc ota1_all {names} {
    set result {}
    foreach name $names {set result [concat $result [ota1_fingers $name]]}
    return $result
}

# Alternate the fingers of two devices (ABBA), with optional centre devices
proc ota1_abba {a b {centre {}}} {
    set na [llength [ota1_fingers $a 1]]
    set nb [llength [ota1_fingers $b 1]]
    set pattern {}
    set i 0
    while {$na > 0 || $nb > 0} {
        set first [expr {$i % 2 == 0 ? "a" : "b"}]
        foreach side [list $first [expr {$first eq "a" ? "b" : "a"}]] {
            if {$side eq "a" && $na > 0} {lappend pattern $a; incr na -1}
            if {$side eq "b" && $nb > 0} {lappend pattern $b; incr nb -1}
        }
        incr i
    }
    set half [expr {[llength $pattern] / 2}]
    return [concat [lrange $pattern 0 [expr {$half - 1}]] $centre [lrange $pattern $half end]]
}

# Split a finger pattern in two rows
proc ota1_split {pattern} {
    set half [expr {([llength $pattern] + 1) / 2}]
    return [list [lrange $pattern 0 [expr {$half - 1}]] [lrange $pattern $half end]]
}

# OTA1
proc ota1_draw {} {
    global ota1_sizes
    if {[lsearch -exact [cellname list allcells] bootswitch] < 0} {bootswitch_draw}
    global ota1_boot_ports
    set ota1_boot_ports [lay::port_positions bootswitch {in out on on_b off vdd vss}]

    # Sinks and their replicas, common centroid over two rows
    set sinks [ota1_abba XMsink1 XMsink2]
    set half [expr {[llength $sinks] / 2}]
    set sinks_a [concat [lrange $sinks 0 [expr {$half / 2 - 1}]] XMnb1 [lrange $sinks [expr {$half / 2}] [expr {$half - 1}]]]
    set sinks_b [concat [lrange $sinks $half [expr {$half + $half / 2 - 1}]] XMnb3 [lrange $sinks [expr {$half + $half / 2}] end]]
    set pool [concat $sinks_a $sinks_b]
    set fingers [ota1_interleave $pool]
    set row_a [lrange $fingers 0 [expr {[llength $sinks_a] - 1}]]
    set row_b [lrange $fingers [llength $sinks_a] end]

    # Mirror group on ibias, tail beside it in the same well
    set mirror_pattern [ota1_abba XMtop1 XMtop2 [ota1_abba XMcm1 XMcm2 [list XMpb1 XMbias XMbias XMpb2]]]
    set mirrors [ota1_interleave $mirror_pattern]

    set pair [ota1_interleave [ota1_abba XMin1 XMin2]]

    # Choppers and cascodes
    # Each half of a group is the mirror image of the other, with columns
    # turned where needed, so that no column of one half has a neighbour
    # that its partner lacks. The input chopper has a ring of its own to
    # give both summing nodes vss at their outer sides.
    set choppers [concat [ota1_all XMchi1] [ota1_flipped [ota1_all XMchi3]] \
        [ota1_all XMchi4] [ota1_flipped [ota1_all XMchi2]]]
    set nmos [concat [ota1_all {XMnb2 XMnc2 XMnc1 XMcasn_p}] \
        [ota1_flipped [ota1_all {XMchf3 XMchf1}]] [ota1_all {XMchf2 XMchf4 XMcasn_n}]]
    set pmos [ota1_all {XMpc2 XMpc1 XMcasp_p}]
    foreach {name index turned} {XMcht1 0 1 XMcht4 0 0 XMcht1 1 1 XMcht4 1 0
                                 XMcht3 0 1 XMcht2 0 0 XMcht3 1 1 XMcht2 1 0} {
        set finger [lrange [ota1_fingers $name] $index $index]
        lappend pmos {*}[expr {$turned ? [ota1_flipped $finger] : $finger}]
    }
    lappend pmos {*}[ota1_all XMcasp_n]

    # The CMFB switches carry ibias and ctl, the gate nets of the row above,
    # so they sit at the far end of their row, clear of the mirror gates
    set rows [list \
        [list [dict create ring psub net vss devices $row_a]] \
        [list [dict create ring psub net vss devices $row_b]] \
        [list [dict create ring psub net vss devices $choppers] \
              [dict create ring nwell net tail devices $pair] \
              [dict create ring psub net vss devices $nmos] \
              [dict create ring nwell net vdd devices $pmos] \
              [dict create ring psub net vss devices [ota1_all {XMsw_bp XMsw_bn XMsw_cp XMsw_cn XMrst_c}]]] \
        [list [dict create ring nwell net vdd devices [concat $mirrors [ota1_fingers XMtail]]]] \
        [list [dict create ring none net {} devices [list \
            [ota1_switch Xsw_vp {vcm refp p1 p1_b p2}] \
            [ota1_switch Xsw_vn {vcm refn p1 p1_b p2}] \
            [ota1_switch Xsw_op {outp refp p2 p2_b p1}] \
            [ota1_switch Xsw_on {outn refn p2 p2_b p1}] \
            [ota1_cap XCc_p {outp ctl}] \
            [ota1_cap XCc_n {outn ctl}] \
            [ota1_cap XCr_p {refp refbp}] \
            [ota1_cap XCr_n {refn refbn}]]]]]

    # Every differential pair has mirrored neighbours. Its halves lie side
    # by side between vss shields, or either side of a second pair, and the
    # clocks keep to the ends of the channels and of the riser zone. One gate
    # with 4.5 fF more to a chopper drive than its partner put 3.2 mV of
    # offset on the chopped integrator. ctl and the Cr bottom plates rise on
    # the right, next to their switches and capacitors, because capacitance
    # on refbp and refbn scales up the CMFB's common-mode error.
    lay::start ota1
    set options {
        risers {p1 left p1_b left p2 left p2_b left cha left cha_b left chb left chb_b left hold left
                vcm left ibias left refbp right refbn right vdd right ctl right vss right}
        widths {vdd 1.2 vss 1.2}
        ports {inp {track left} inn {track left} outp {track right} outn {track right}
               vcm {riser top} ibias {riser top} p1 {riser top} p1_b {riser top}
               p2 {riser top} p2_b {riser top} cha {riser top} cha_b {riser top}
               chb {riser top} chb_b {riser top} hold {riser top} vdd {riser top} vss {riser top}}
        order {inp inn outp outn vcm ibias p1 p1_b p2 p2_b cha cha_b chb chb_b hold vdd vss}
        fenced {
            1 {vbn vss fold1 fold2 shield nref}
            2 {hold cha cha_b chb chb_b p1 p2 shield vcn shield gate1 gate2 shield vcp shield fold1 fold2 vss}
            3 {ibias vdd ctl vss refbp refbn shield gate1 inp inn gate2 shield fold1 srcp srcn fold2 shield
               top1 cascp cascn top2 shield outp outn shield tail}
            4 {p1 p1_b p2 p2_b vss vcm shield refp refn shield outp outn shield ctl shield refbp refbn
               shield vdd ibias shield top1 top2 shield tail}
        }
        pairs {gate1 gate2 fold1 fold2 srcp srcn cascp cascn top1 top2 inp inn outp outn
               refp refn refbp refbn}
        left {p1 p1_b p2 p2_b cha cha_b chb chb_b hold shield vcm ibias shield gate1 fold1 fold2 gate2 shield
              top1 outp outn top2 shield}
    }
    return [lay::build ota1 $rows $options]
}

# Bootstrapped switch instance with its ports at the bottom edge
proc ota1_switch {inst nets} {
    global ota1_boot_ports
    lassign $nets in out on on_b off
    set pins {}
    foreach {port net} [list in $in out $out on $on on_b $on_b off $off vdd vdd vss vss] {
        lappend pins [list $net [lindex [dict get $ota1_boot_ports $port] 0]]
    }
    return [dict create inst $inst cell bootswitch pins $pins]
}

proc ota1_cap {inst plates} {
    global ota1_sizes
    set spec [dict get $ota1_sizes $inst]
    return [dict create inst $inst plates $plates w [dict get $spec w] l [dict get $spec l]]
}
