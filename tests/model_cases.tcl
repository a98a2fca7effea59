# MODEL SPECTRUM
source [file join $root model records.tcl]

set model_seed(white_noise) 4211
set model_seed(two_tones) 4217

# Sum of sines {amplitude bin ...} over points samples, plus white noise of
# rms level from Tcl's own generator.
proc model_tones {points tones {level 0.0} {seed 0}} {
    set pi 3.141592653589793
    expr {srand($seed)}
    set record {}
    for {set n 0} {$n < $points} {incr n} {
        set value 0.0
        foreach {amplitude bin} $tones {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $points)}]
        }
        if {$level > 0.0} {
            set value [expr {$value + $level * sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
        }
        lappend record $value
    }
    return $record
}

check "I0 of 0" {spectrum::bessel_i0 0.0} 1.0 1e-15
check "I0 of 1" {spectrum::bessel_i0 1.0} 1.2660658777520082 1e-13
check "I0 of 20" {expr {[spectrum::bessel_i0 20.0] / 4.355828255955353e7}} 1.0 1e-12

set dft_input {0.5 -1 0.25 0.75 -0.5 1 0 -0.25}
check "FFT against a direct DFT" {
    lassign [spectrum::fft $dft_input [lrepeat 8 0.0]] real imaginary
    set worst 0.0
    for {set k 0} {$k < 8} {incr k} {
        set sum_real 0.0
        set sum_imaginary 0.0
        for {set n 0} {$n < 8} {incr n} {
            set angle [expr {-2.0 * 3.141592653589793 * $k * $n / 8}]
            set sum_real [expr {$sum_real + [lindex $dft_input $n] * cos($angle)}]
            set sum_imaginary [expr {$sum_imaginary + [lindex $dft_input $n] * sin($angle)}]
        }
        set worst [expr {max($worst, abs($sum_real - [lindex $real $k]), abs($sum_imaginary - [lindex $imaginary $k]))}]
    }
    set worst
} 0.0 1e-12

# Records of 8192 points with fs = 1 Hz and the band edge at fs/2 keep the
# noise estimate to about 4000 bins, so it scatters by about 0.1 dB.
set tone_points 8192
check "tone power" {
    dict get [spectrum::sndr [model_tones $tone_points {0.5 101} 1e-9] $tone_points 1.0 0.5 101 1.0] signal_power
} 0.125 1e-6

# Noise of variance s^2 spreads evenly up to fs/2, and the band leaves out
# bins 0 to 7, the 15 bins of the tone and half of the bin at fs/2.
set tone_noise [spectrum::sndr [model_tones $tone_points {0.5 101} 1e-3 $model_seed(white_noise)] $tone_points 1.0 0.5 101 2.0]
set tone_noise_expected [expr {1e-6 * (4096 - 7 - 15 - 0.5) / 4096.0}]
check "SNR of a tone in white noise" {dict get $tone_noise sndr_db} [expr {10.0 * log10(0.125 / $tone_noise_expected)}] 0.5
check "noise of a tone in white noise, in volts" {
    expr {[dict get $tone_noise noise_vrms] / (2.0 * sqrt($tone_noise_expected))}
} 1.0 0.06

check "tone between bins" {
    dict get [spectrum::sndr [model_tones $tone_points {0.5 100.5} 1e-9] $tone_points 1.0 0.5 100 1.0] signal_power
} 0.125 1e-4

# 0.5 against 0.05 is 20 dB, whichever tone is taken as the signal.
foreach {amplitude_101 amplitude_301} {0.5 0.05 0.05 0.5} {
    set two_tones [spectrum::power [model_tones $tone_points [list $amplitude_101 101 $amplitude_301 301] 1e-8 $model_seed(two_tones)] $tone_points]
    check "two tones $amplitude_101 and $amplitude_301, signal at bin 101" {
        dict get [spectrum::measure $two_tones $tone_points 1.0 0.5 101 1.0] sndr_db
    } [expr {20.0 * log10($amplitude_101 / $amplitude_301)}] 0.01
    check "two tones $amplitude_101 and $amplitude_301, signal at bin 301" {
        dict get [spectrum::measure $two_tones $tone_points 1.0 0.5 301 1.0] signal_power
    } [expr {$amplitude_301 * $amplitude_301 / 2.0}] [expr {1e-4 * $amplitude_301 * $amplitude_301}]
}

check_error "spectrum, record one short" {spectrum::sndr [lrepeat 8191 1] 8192 1.0 0.5 101 1.0} "record has 8191 values, expected 8192"
check_error "spectrum, length not a power of two" {spectrum::sndr [lrepeat 6000 1] 6000 1.0 0.5 101 1.0} "points '6000' is not a power of two"
check_error "spectrum, word in the record" {spectrum::sndr [lreplace [lrepeat 1024 1] 5 5 abc] 1024 1.0 0.5 101 1.0} "record value 5 'abc' is not a finite number"
check_error "spectrum, NaN in the record" {spectrum::sndr [lreplace [lrepeat 1024 1] 9 9 NaN] 1024 1.0 0.5 101 1.0} "record value 9 'NaN' is not a finite number"
check_error "spectrum, infinity in the record" {spectrum::sndr [lreplace [lrepeat 1024 1] 0 0 -Inf] 1024 1.0 0.5 101 1.0} "record value 0 '-Inf' is not a finite number"
check_error "spectrum, signal bin inside the DC lobe" {spectrum::sndr [lrepeat 1024 1] 1024 1.0 0.5 10 1.0} "signal bin 10 must lie*"

# DYNAMIC RANGE
# SNDR = amplitude + 90 dB up to -20 dBFS, a peak of 84 dB at -3 dBFS and
# overload above. The fit takes -80 to -20 dBFS, so the range is 87 dB.
set sweep_amplitudes {-100 -90 -80 -70 -60 -50 -40 -30 -20 -10 -6 -3 0}
set sweep_sndrs {-10 0 10 20 30 40 50 60 70 79 82 84 40}
check "dynamic range, rising table" {dict get [records::dynamic_range $sweep_amplitudes $sweep_sndrs] dr_db} 87.0 1e-9
check "dynamic range, falling table" {dict get [records::dynamic_range [lreverse $sweep_amplitudes] [lreverse $sweep_sndrs]] dr_db} 87.0 1e-9
check "peak SNDR, falling table" {dict get [records::dynamic_range [lreverse $sweep_amplitudes] [lreverse $sweep_sndrs]] peak_sndr_db} 84.0 1e-9
check "peak amplitude, rising table" {dict get [records::dynamic_range $sweep_amplitudes $sweep_sndrs] peak_amplitude_dbfs} -3.0 1e-9
check "fitted points" {dict get [records::dynamic_range $sweep_amplitudes $sweep_sndrs] fit_amplitudes} {-80.0 -70.0 -60.0 -50.0 -40.0 -30.0 -20.0}
check_error "dynamic range, lengths differ" {records::dynamic_range {-20 -10 0} {70 80}} "3 amplitudes and 2 SNDR values"
check_error "dynamic range, a word" {records::dynamic_range {-30 -20 x 0} {60 70 80 40}} "sweep row 'x 80' is not*"
check_error "dynamic range, amplitude twice" {records::dynamic_range {-30 -20 -20 0} {60 70 71 40}} "amplitude -20.0 dBFS appears twice"
check_error "dynamic range, no linear part" {records::dynamic_range {-30 -20 -10} {2 5 8}} "only 0 sweep points*"
check_error "dynamic range, slope of one half" {
    records::dynamic_range {-80 -60 -40 -20 -3} {20 30 40 50 80}
} "the linear part has a slope of 0.500*"

# CHARGE BALANCE OF A RECORD
set record_path [file join $work model_record.txt]
write_file $record_path "0 1 0.0\n1 -1 0.1\n2 1 -0.05\n3 0.2\n"
check "record, charge balance" {records::estimate [records::read_record $record_path 3] 0.25 1.0} 0.6 1e-12
check_error "record, one line short" {records::read_record $record_path 4} "*has 4 lines, expected 5"
write_file [file join $work model_bad_bit.txt] "0 1 0.0\n1 0 0.1\n2 1 -0.05\n3 0.2\n"
check_error "record, bit of 0" {records::read_record [file join $work model_bad_bit.txt] 3} "*line 2: cannot read '1 0 0.1'"
check_error "record, missing file" {records::read_record [file join $work none.txt] 3} "cannot read*"

# MODEL RUNS
set model_ideal {
    a1p 0.25 a1n 0.25 a2 0.5 b2 0.25 gain1 1e6 gain2 1e6 settle1 0 settle2 0
    noise_v 0 thermal_density 0 flicker_corner_hz 0 offset1_v 0
    residual_offset_v 0 comparator_offset_v 0 swing1_v 10 swing2_v 10 vref 1.0 seed 1
}
set model_dir [file join $work model]
set model_image ""
check "model compiles" {set model_image [records::compile $model_dir]; file exists $model_image} 1
check "model, ideal loop at +1/4 FS over 2000 cycles" {
    records::estimate [records::run $model_image $model_dir $model_ideal {rate 0 vin_dc 0.25 settle 0 count 2000}] 0.25 1.0
} 0.25 0.01
check "model, first counted cycle starts from reset" {
    lindex [dict get [records::run $model_image $model_dir $model_ideal {rate 3 vin_dc -0.3 settle 0 count 16}] x1] 0
} 0.0
check_error "model, plusarg missing" {
    set arguments [lsearch -all -inline -not [records::plusargs $model_ideal {rate 0 vin_dc 0.25 settle 0 count 20}] +gain2=*]
    exec $model_image {*}$arguments +out=[file join $model_dir missing.txt] 2>@1
} "*plusarg +gain2=VALUE is missing*"
check_error "model, parameter missing" {
    records::run $model_image $model_dir [dict remove $model_ideal swing1_v] {rate 0 vin_dc 0.25 settle 0 count 20}
} "model parameter 'swing1_v' is missing"

# MEASURED TRANSFERS
# A transfer file that holds the same line as gain and swing gives the same
# record, here with x1 driven into its clip at 0.9 of full scale.
set model_line [dict merge $model_ideal {gain1 2000 gain2 3000 swing1_v 0.5 swing2_v 0.6}]
set line1 [file join $model_dir line1.txt]
set line2 [file join $model_dir line2.txt]
write_file $line1 "-2.5e-4 -0.5\n0 0\n2.5e-4 0.5\n"
write_file $line2 "-2e-4 -0.6\n2e-4 0.6\n"
check "model, a transfer file of the same line reads the same record" {
    set options {rate 0 vin_dc 0.9 settle 0 count 300}
    set plain [records::run $model_image $model_dir $model_line $options]
    set tabled [records::run $model_image $model_dir [dict merge $model_line [list transfer1 $line1 transfer2 $line2]] $options]
    set largest 0.0
    foreach a [dict get $plain x1] b [dict get $tabled x1] { set largest [expr {max($largest, abs($a - $b))}] }
    set clipped [expr {[measure::worst [dict get $plain x1] max] == 0.5}]
    expr {[dict get $plain bits] eq [dict get $tabled bits] && $largest < 1e-12 && $clipped ? "same" : "differ by $largest, clipped $clipped"}
} same
check "model, a transfer file of gain 1e6 at +1/4 FS" {
    set steep [file join $model_dir steep.txt]
    write_file $steep "-1e-5 -10\n1e-5 10\n"
    records::estimate [records::run $model_image $model_dir [dict merge $model_ideal [list transfer1 $steep transfer2 $steep]] \
        {rate 0 vin_dc 0.25 settle 0 count 2000}] 0.25 1.0
} 0.25 0.01
check_error "model, a transfer file that turns back" {
    set turning [file join $model_dir turning.txt]
    write_file $turning "-1e-3 -1\n0 0\n1e-3 1\n2e-3 0.9\n"
    records::run $model_image $model_dir [dict merge $model_ideal [list transfer1 $turning]] {rate 0 vin_dc 0.25 settle 0 count 20}
} "*does not rise at line 4*"
check_error "model, a transfer file with a word in it" {
    set worded [file join $model_dir worded.txt]
    write_file $worded "-1e-3 -1\nzero 0\n1e-3 1\n"
    records::run $model_image $model_dir [dict merge $model_ideal [list transfer2 $worded]] {rate 0 vin_dc 0.25 settle 0 count 20}
} "*line 2 is not a pair of numbers*"
check_error "model, a transfer file that is not there" {
    records::plusargs [dict merge $model_ideal [list transfer1 [file join $model_dir none.txt]]] {rate 0 vin_dc 0.25 settle 0 count 20}
} "model parameter transfer1: cannot read*"
