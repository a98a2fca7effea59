namespace eval spectrum {
    variable pi 3.141592653589793
    variable beta 20.0

    # Main lobe half-width in bins. The first null of a Kaiser window lies
    # sqrt(1 + (beta/pi)^2) = 6.44 bins from the tone at beta 20. A tone up
    # to half a bin off its nominal bin still ends inside 7 bins, so 7 bins
    # either side are taken as signal, and bins 0 to 7 are left out as DC.
    variable lobe 7

    variable windows
    variable twiddles
    variable reversals
}

# CHECKS
proc spectrum::power_of_two {count} {
    return [expr {[string is entier -strict $count] && $count >= 2 && ($count & ($count - 1)) == 0}]
}

proc spectrum::check_record {record points} {
    if {![power_of_two $points]} { error "points '$points' is not a power of two" }
    if {[llength $record] != $points} { error "record has [llength $record] values, expected $points" }
    set index 0
    foreach value $record {
        if {![string is double -strict $value] || [catch {expr {abs(double($value))}} size] || $size == Inf} {
            error "record value $index '$value' is not a finite number"
        }
        incr index
    }
}

# KAISER WINDOW
# Modified Bessel function of the first kind, order zero, by its power series.
proc spectrum::bessel_i0 {x} {
    set quarter [expr {$x * $x / 4.0}]
    set term 1.0
    set sum 1.0
    for {set k 1} {$k < 500} {incr k} {
        set term [expr {$term * $quarter / ($k * $k)}]
        set sum [expr {$sum + $term}]
        if {$term < 1e-17 * $sum} { return $sum }
    }
    error "I0($x) did not converge"
}

# The periodic (DFT-even) form, w[n] for n = 0 to N-1 with w[0] the lowest,
# cached by length and beta.
proc spectrum::kaiser {points beta} {
    variable windows
    if {![power_of_two $points]} { error "points '$points' is not a power of two" }
    if {[info exists windows($points,$beta)]} { return $windows($points,$beta) }
    set scale [expr {1.0 / [bessel_i0 $beta]}]
    set half [expr {$points / 2}]
    set rising {}
    for {set n 0} {$n <= $half} {incr n} {
        set ratio [expr {2.0 * $n / $points - 1.0}]
        lappend rising [expr {[bessel_i0 [expr {$beta * sqrt(1.0 - $ratio * $ratio)}]] * $scale}]
    }
    set window [concat $rising [lreverse [lrange $rising 1 end-1]]]
    set windows($points,$beta) $window
    return $window
}

# FFT
# Constant-geometry radix-2 decimation in frequency: every stage pairs x[m]
# with x[m + N/2] and writes 2m and 2m + 1 in order, which suits Tcl lists
# (foreach and lappend, no lset). Stage s takes the twiddle W^((m >> s) << s),
# and the output comes out in bit-reversed order.
proc spectrum::tables {points} {
    variable pi
    variable twiddles
    variable reversals
    if {[info exists twiddles($points)]} { return }
    set half [expr {$points / 2}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $half} {incr k} {
        set angle [expr {-2.0 * $pi * $k / $points}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {sin($angle)}]
    }
    set stages {}
    for {set repeat 1} {$repeat < $points} {set repeat [expr {$repeat * 2}]} {
        set stage_cos {}
        set stage_sin {}
        for {set k 0} {$k < $half} {incr k $repeat} {
            lappend stage_cos {*}[lrepeat $repeat [lindex $cosines $k]]
            lappend stage_sin {*}[lrepeat $repeat [lindex $sines $k]]
        }
        lappend stages $stage_cos $stage_sin
    }
    set twiddles($points) $stages

    set order {0}
    for {set size 1} {$size < $points} {set size [expr {$size * 2}]} {
        set order [concat [lmap r $order {expr {2 * $r}}] [lmap r $order {expr {2 * $r + 1}}]]
    }
    set reversals($points) $order
}

# Returns {real imaginary} of the DFT, X[k] = sum x[n] exp(-2 pi i k n / N).
proc spectrum::fft {real imaginary} {
    variable twiddles
    variable reversals
    set points [llength $real]
    if {![power_of_two $points]} { error "FFT length $points is not a power of two" }
    if {[llength $imaginary] != $points} { error "FFT parts differ in length" }
    tables $points
    set last [expr {$points / 2 - 1}]

    foreach {stage_cos stage_sin} $twiddles($points) {
        set out_real {}
        set out_imaginary {}
        foreach ur [lrange $real 0 $last] ui [lrange $imaginary 0 $last] \
                vr [lrange $real $last+1 end] vi [lrange $imaginary $last+1 end] \
                wr $stage_cos wi $stage_sin {
            set dr [expr {$ur - $vr}]
            set di [expr {$ui - $vi}]
            lappend out_real [expr {$ur + $vr}] [expr {$dr * $wr - $di * $wi}]
            lappend out_imaginary [expr {$ui + $vi}] [expr {$dr * $wi + $di * $wr}]
        }
        set real $out_real
        set imaginary $out_imaginary
    }

    set order $reversals($points)
    return [list [lmap r $order {lindex $real $r}] [lmap r $order {lindex $imaginary $r}]]
}

# POWER SPECTRUM
# One-sided power per bin, bins 0 to N/2, scaled so that the bins of a
# tone's main lobe add up to its mean square (A^2/2) and white noise of
# variance s^2 adds up to s^2 over the band from 0 to fs/2.
proc spectrum::power {record points} {
    variable beta
    check_record $record $points
    set window [kaiser $points $beta]
    set energy 0.0
    foreach w $window { set energy [expr {$energy + $w * $w}] }
    set windowed [lmap value $record w $window {expr {$value * $w}}]
    lassign [fft $windowed [lrepeat $points 0.0]] real imaginary
    set scale [expr {2.0 / ($points * $energy)}]
    set half [expr {$points / 2}]
    set bins {}
    foreach r [lrange $real 0 $half] i [lrange $imaginary 0 $half] {
        lappend bins [expr {$scale * ($r * $r + $i * $i)}]
    }
    # DC and fs/2 have no mirror image
    lset bins 0 [expr {[lindex $bins 0] / 2.0}]
    lset bins end [expr {[lindex $bins end] / 2.0}]
    return $bins
}

# SNDR
# The signal is the main lobe around signal_bin. Noise and distortion are
# every other bin up to the band edge, leaving out DC and its main lobe.
proc spectrum::measure {bins points fs band signal_bin vref} {
    variable lobe
    if {[llength $bins] != $points / 2 + 1} { error "power spectrum has [llength $bins] bins, expected [expr {$points / 2 + 1}]" }
    foreach {name value} [list fs $fs band $band vref $vref] {
        if {![string is double -strict $value] || $value <= 0} { error "$name '$value' must be a positive number" }
    }
    set band_bin [expr {int(floor($band * $points / $fs + 1e-9))}]
    if {$band_bin > $points / 2} { error "band edge $band Hz lies above fs/2" }
    if {![string is entier -strict $signal_bin]} { error "signal bin '$signal_bin' is not an integer" }
    if {$signal_bin - $lobe <= $lobe || $signal_bin + $lobe > $band_bin} {
        error "signal bin $signal_bin must lie from [expr {2 * $lobe + 1}] to [expr {$band_bin - $lobe}], clear of DC and inside the band"
    }
    set signal 0.0
    set noise 0.0
    for {set k [expr {$lobe + 1}]} {$k <= $band_bin} {incr k} {
        set p [lindex $bins $k]
        if {abs($k - $signal_bin) <= $lobe} {
            set signal [expr {$signal + $p}]
        } else {
            set noise [expr {$noise + $p}]
        }
    }
    if {$noise <= 0.0} { error "no noise in the band, so SNDR is unbounded" }
    if {$signal <= 0.0} { error "no signal power at bin $signal_bin" }
    return [dict create \
        signal_power $signal \
        noise_power $noise \
        sndr_db [expr {10.0 * log10($signal / $noise)}] \
        noise_vrms [expr {sqrt($noise) * $vref}]]
}

proc spectrum::sndr {record points fs band signal_bin vref} {
    return [measure [power $record $points] $points $fs $band $signal_bin $vref]
}

# Power of every bin in dB relative to a full-scale sine (mean square 1/2).
# A bin of exactly zero is written at -300 dBFS, below anything a record can
# reach.
proc spectrum::dbfs {bins} {
    return [lmap p $bins {expr {$p > 1e-30 ? 10.0 * log10($p / 0.5) : -300.0}}]
}
