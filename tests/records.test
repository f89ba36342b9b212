package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts plot_spectrum.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc fixed {value {digits 4}} {
    return [format %.${digits}f $value]
}

set pi [expr {acos(-1)}]
set lsb 0.003125

proc trip {code} {
    return [expr {0.2 + $code * $::lsb}]
}

# sweep bookkeeping

test sweep_periods {whole periods, at least 8 and at least 1.6 ms} -body {
    lmap frequency {1e3 2e3 5e3 7e3 10e3 20e3} {records::periods $frequency}
} -result {8 8 8 12 16 32}

test sweep_amplitudes {amplitudes in LSB from -40 to 0 dB of the test sine} -body {
    lmap level $records::levels_db {fixed [expr {[records::amplitude $level] / $lsb}] 4}
} -result [lmap level {-40 -35 -30 -25 -20 -15 -10 -5 0} {fixed [expr {62.5 * 10 ** ($level / 20.0)}] 4}]

test sweep_known_amplitudes {-20 dB is a tenth of 62.5 LSB, 0 dB all of it} -body {
    list [fixed [expr {[records::amplitude -20] / $lsb}]] [fixed [expr {[records::amplitude 0] / $lsb}]]
} -result {6.2500 62.5000}

test sweep_stop {a run stops 1 us after the last period} -body {
    fixed [expr {[records::stop 16 10e3] * 1e6}] 3
} -result 1613.000

test dead_band {only an amplitude below 1 LSB stays inside code 64's guard} -body {
    list [records::dead_band [records::amplitude -40]] [records::dead_band [records::amplitude -35]] \
        [records::dead_band [expr {0.99 * $lsb}]] [records::dead_band [expr {1.01 * $lsb}]]
} -result {1 0 1 0}

# spur search

test band_known {sndr and spur of a known band, signal in bin 4} -body {
    set figures [records::band {0.01 0.1 0.0 1.0 0.0 0.0 0.05 0.0} 4]
    list [fixed [dict get $figures sndr_db] 6] [dict get $figures spur_bin] [dict get $figures spur_v]
} -result [list [fixed [expr {10 * log10(1.0 / (0.01 ** 2 + 0.1 ** 2 + 0.05 ** 2))}] 6] 2 0.1]

test band_spur_order {the larger spur wins in either order} -body {
    set first [records::band {0.0 0.1 0.0 1.0 0.0 0.0 0.05 0.0} 4]
    set second [records::band {0.0 0.05 0.0 1.0 0.0 0.0 0.1 0.0} 4]
    list [dict get $first spur_bin] [dict get $second spur_bin]
} -result {2 7}

test band_signal_excluded {the signal is never its own spur, and a spur above it still counts} -body {
    set figures [records::band {0.2 1.0 0.3} 2]
    list [dict get $figures spur_bin] [fixed [dict get $figures sndr_db] 6]
} -result [list 3 [fixed [expr {10 * log10(1.0 / (0.2 ** 2 + 0.3 ** 2))}] 6]]

test band_no_signal {an empty signal bin fails} -body {
    records::band {0.1 0.0 0.1} 2
} -returnCodes error -result {no signal in bin 2}

test band_outside {a signal bin beyond the band fails} -body {
    records::band {0.1 0.2} 3
} -returnCodes error -result {the signal's bin 3 lies outside the band's 2 bins}

test band_garbled {a bin that is not a number fails} -body {
    records::band {0.1 x 1.0} 3
} -returnCodes error -result {bin 2 holds 'x', not an amplitude}

# tone record

proc square {args} {
    records::tone [case records_square.txt] [case records_ideal_params.txt] 10e-6 8 5e3 {*}$args
}

test square_sndr {a square wave keeps only its third harmonic in band: 10 log10(9) dB} -body {
    fixed [dict get [square 0.05] sndr_db] 6
} -result [fixed [expr {10 * log10(9)}] 6]

test square_spur {the spur is the third harmonic at 15 kHz, a third of the fundamental} -body {
    set figures [square 0.05]
    list [dict get $figures spur_bin] [fixed [dict get $figures spur_hz] 3] [fixed [dict get $figures spur_dbc] 6]
} -result [list 24 15000.000 [fixed [expr {-20 * log10(3)}] 6]]

test square_full_scale {the fundamental of a 50 mV half swing against the 200 mV full scale} -body {
    fixed [dict get [square 0.05] signal_dbfs] 6
} -result [fixed [expr {20 * log10(4 / $pi * 0.05 / 0.2)}] 6]

test square_tokens {tokens inside the window} -body {
    dict get [square 0.05] tokens
} -result 16

test square_agrees {the band's sndr is the sndr script's} -body {
    set own [dict get [square 0.05] sndr_db]
    set theirs [dict get [sndr::measure [case records_square.txt] [case records_ideal_params.txt] 10e-6 8] sndr_db]
    expr {abs($own - $theirs) < 1e-9}
} -result 1

test quiet_dead_band {no token from a sine inside the guard is no output} -body {
    records::tone [case records_quiet.txt] [case records_ideal_params.txt] 10e-6 8 5e3 [records::amplitude -40]
} -result {output 0 tokens 0}

test quiet_beyond_guard {no token from a sine past the guard fails} -body {
    records::tone [case records_quiet.txt] [case records_ideal_params.txt] 10e-6 8 5e3 [records::amplitude 0]
} -returnCodes error -match glob -result {no token in the window, though the sine's 62.500 LSB amplitude*}

test tone_missing {a missing events file fails} -body {
    records::tone [case records_absent.txt] [case records_ideal_params.txt] 10e-6 8 5e3 0.05
} -returnCodes error -match glob -result {cannot read *records_absent.txt}

test tone_garbled_params {a garbled parameter file fails} -body {
    records::tone [case records_square.txt] [case records_limits.toml] 10e-6 8 5e3 0.05
} -returnCodes error -match glob -result {*expected 'NAME VALUE'*}

test tone_short {events that end inside the window fail} -body {
    records::tone [case records_square.txt] [case records_ideal_params.txt] 10e-6 16 5e3 0.05
} -returnCodes error -match glob -result {events end at 0.0017 s, before the window's end*}

# sndr row

test row_known {the sndr row's bar and corners, not its stretch neighbour's} -body {
    records::row [case records_limits.toml] sndr
} -result {min 40 corners {ss_cold ss_hot}}

test row_every_corner {a row without corners applies at every corner} -body {
    records::row [case records_limits.toml] ramp_tokens
} -result {min 0 corners {}}

test row_missing {an absent row fails} -body {
    records::row [case records_limits.toml] sndr_floor
} -returnCodes error -match glob -result {*records_limits.toml: no row sndr_floor}

test row_max_only {a row without a min fails} -body {
    records::row [case records_limits.toml] power
} -returnCodes error -match glob -result {*line 20: row power has no numeric min}

test row_garbled {a min that is not a number fails} -body {
    records::row [case records_limits_garbled.toml] sndr
} -returnCodes error -match glob -result {*line 1: row sndr has no numeric min}

test row_no_file {a missing limits file fails} -body {
    records::row [case records_absent.toml] sndr
} -returnCodes error -match glob -result {cannot read *records_absent.toml}

# transitions

# one LSB every 100 us up from T(0) to T(10) in 1 ms, and back
set walk_points [list [list 0.0 [trip 0]] [list 1e-3 [trip 10]] [list 2e-3 [trip 0]]]

proc walk {{name records_walk.txt} {up_from 0.0}} {
    set events [sndr::read_events [case $name]]
    set walks [records::transitions $events $::walk_points $up_from 1e-3]
    set result {}
    foreach way {up down} {
        set levels {}
        foreach code [lsort -integer [dict keys [dict get $walks $way]]] {
            lappend levels $code [fixed [expr {([dict get $walks $way $code] - 0.2) / $::lsb}] 6]
        }
        lappend result $way $levels
    }
    return $result
}

test ramp_level {the ramp's level on both slopes} -body {
    list [fixed [expr {([records::level_at $walk_points 130e-6] - 0.2) / $lsb}] 6] \
        [fixed [expr {([records::level_at $walk_points 1.4e-3] - 0.2) / $lsb}] 6] \
        [fixed [records::level_at $walk_points 3e-3] 6]
} -result {1.300000 6.000000 0.200000}

test walk_first_token {the first token into each code, rising tokens up and falling tokens down} -body {
    walk
} -result {up {1 1.300000 2 2.400000 3 3.500000} down {1 6.000000 2 9.000000}}

test walk_window {a rising token before the up walk does not count} -body {
    dict get [walk records_walk.txt 200e-6] up
} -result {2 2.400000 3 3.500000}

test walk_mismatch {a token whose code moves the other way fails} -body {
    walk records_walk_mismatch.txt
} -returnCodes error -match glob -result {the token at 0.000240000 s takes the code to 2, but it went to 0}

test walk_uneven {a code change without its token fails} -body {
    walk records_walk_uneven.txt
} -returnCodes error -result {1 tokens against 2 code changes}

test walk_missing {a missing events file fails} -body {
    walk records_absent.txt
} -returnCodes error -match glob -result {cannot read *records_absent.txt}

test ramp_span {the ramp walks from T(-2) to T(130) at one LSB a step of 50 us} -body {
    set ramp [records::ramp]
    set points [dict get $ramp points]
    set from [dict get $ramp up_from]
    list [fixed [expr {([records::level_at $points $from] - 0.2) / $lsb}] 6] \
        [fixed [expr {([records::level_at $points [expr {$from + 50e-6}]] - 0.2) / $lsb}] 6] \
        [fixed [expr {([records::level_at $points [dict get $ramp down_from]] - 0.2) / $lsb}] 6] \
        [fixed [expr {([records::level_at $points [dict get $ramp stop]] - 0.2) / $lsb}] 6]
} -result {-2.000000 -1.000000 130.000000 -2.000000}

test ramp_input {the written ramp holds each noiseless sample's level at both its ends} -setup {
    set path [makeFile {} records_ramp_input.txt]
} -body {
    set points [dict get [records::ramp] points]
    records::write_ramp $path $points 0.0 200e-6 1
    set lines [split [string trim [model_params::read_text $path]] \n]
    list [llength $lines] [lindex $lines 0] [lindex [lindex $lines end] 1] \
        [fixed [expr {([lindex [lindex $lines 2001] 1] - 0.2) / $lsb}] 4]
} -cleanup {
    removeFile records_ramp_input.txt
} -result {4000 {0.000000000000e+00 0.193750000} 0.200000000 -1.9980}

# linearity

# up entries 0.25 LSB late and down entries 0.25 LSB early, with a few
# codes moved so that each figure has one worst
proc walks {args} {
    set up [dict create]
    set down [dict create]
    for {set code 1} {$code <= 127} {incr code} {
        dict set up $code [trip [expr {$code + 0.25}]]
    }
    for {set code 0} {$code <= 126} {incr code} {
        dict set down $code [trip [expr {$code - 0.25}]]
    }
    dict set up 40 [trip 40.85]
    dict set up 41 [trip 41.45]
    dict set down 90 [trip 89.05]
    dict set down 91 [trip 90.5]
    dict set down 10 [trip 9.95]
    foreach {way code} $args {
        dict unset $way $code
    }
    return [dict create up $up down $down]
}

proc rounded {figures} {
    set result {}
    foreach name {inl_up inl_down dnl_up dnl_down width_min width_max} {
        lappend result $name [fixed [dict get $figures ${name}_lsb] 6] [dict get $figures ${name}_code]
    }
    lappend result width_mean [fixed [dict get $figures width_mean_lsb] 6]
    return $result
}

test linearity_known {INL, DNL and widths with their codes} -body {
    rounded [records::linearity [walks]]
} -result [list inl_up 0.850000 40 inl_down -0.950000 90 dnl_up 0.600000 39 dnl_down -0.700000 90 \
    width_min 1.300000 11 width_max 2.200000 91 width_mean [fixed [expr {1.5 + 1.55 / 127}] 6]]

test linearity_every_code {an INL for every code each way} -body {
    set figures [records::linearity [walks]]
    list [llength [dict get $figures inl_up]] [llength [dict get $figures inl_down]] \
        [fixed [lindex [dict get $figures inl_up] 0] 6] [fixed [lindex [dict get $figures inl_down] 0] 6]
} -result {127 127 0.250000 -0.250000}

test linearity_no_up {an up walk that misses a code fails} -body {
    records::linearity [walks up 77]
} -returnCodes error -result {the up walk never entered code 77}

test linearity_no_down {a down walk that misses code 0 fails} -body {
    records::linearity [walks down 0]
} -returnCodes error -result {the down walk never entered code 0}

test worst_order {the larger magnitude wins in either order, sign kept} -body {
    list [records::worst {{1 0.3} {2 -0.6}}] [records::worst {{1 -0.6} {2 0.3}}]
} -result {{2 -0.6} {1 -0.6}}

test extremes_order {lowest and highest in either order} -body {
    list [records::extremes {{1 0.9} {2 1.2}}] [records::extremes {{1 1.2} {2 0.9}}]
} -result {{{1 0.9} {2 1.2}} {{2 0.9} {1 1.2}}}

test worst_empty {nothing to pick from fails} -body {
    records::worst {}
} -returnCodes error -result {no values to pick the worst of}

# results and the document

proc results {args} {
    set point [dict create status ok figures [dict create output 1 sndr_db 41.5 tokens 900]]
    set results [dict create corner tt seconds 100.0 \
        parameters [dict create status ok reason "" usable 1 noise_v 100e-6 upper_offset_v 1e-5 lower_offset_v -1e-5 holdoff_s 3e-7 bench_sndr_db 47.9] \
        long [dict create status ok figures [dict create sndr_db 47.5 signal_dbfs -0.2 spur_dbfs -60 spur_dbc -59.8 spur_hz 15e3 tokens 16000]] \
        amplitude [lmap level $records::levels_db {dict merge $point [dict create level_db $level]}] \
        frequency [lmap frequency $records::frequencies {dict merge $point [dict create frequency $frequency periods [records::periods $frequency]]}] \
        linearity [dict create status failed reason "the up walk never entered code 127"]]
    foreach {key value} $args {
        dict set results {*}$key $value
    }
    return $results
}

test document_failures {failed records stand in the tables and the failure list} -body {
    set failed [lreplace [dict get [results] amplitude] 8 8 [dict create level_db 0 status failed reason "vvp failed: boom"]]
    set all [dict create ss_cold [results amplitude $failed] ss_hot [dict create error "no results"] tt [results]]
    lassign [records::document $all [dict create status ok] abc1234] text failures
    list [join $failures \n] [regexp {(?n)^0 +62\.500 +failed +41\.50$} $text] [regexp {(?n)^ss_hot +failed} $text]
} -result [list [join {
    "ss_cold, amplitude sweep at 0 dB: vvp failed: boom"
    "ss_cold, linearity: the up walk never entered code 127"
    "ss_hot: no results"
    "tt, linearity: the up walk never entered code 127"} \n] 1 1]

test document_no_output {a point with no output reads so, and is no failure} -body {
    set quiet [lreplace [dict get [results] amplitude] 0 0 [dict create level_db -40 status ok figures {output 0 tokens 0}]]
    set all [dict create ss_cold [results amplitude $quiet linearity {status ok figures {}}] ss_hot [results linearity {status ok figures {}}] tt [results linearity {status ok figures {}}]]
    set all [dict map {corner results} $all {
        dict set results linearity figures [records::linearity [walks]]
        set results
    }]
    lassign [records::document $all [dict create status failed reason "gnuplot is not installed"] abc1234] text failures
    list $failures [regexp {(?n)^-40 +0\.625 +no output +41\.50 +41\.50$} $text]
} -result {{{spectrum plot: gnuplot is not installed}} 1}

test results_garbled {garbled results fail} -body {
    records::read_results [case records_results_garbled.txt]
} -returnCodes error -match glob -result {results in *records_results_garbled.txt are garbled}

test results_missing {missing results fail} -body {
    records::read_results [case records_absent.txt]
} -returnCodes error -match glob -result {no results; the corner's run ended without writing *records_absent.txt}

# spectrum plot

test plot_periods {a period count that is not a whole number fails} -body {
    plot_spectrum::plot [case records_square.txt] [case records_ideal_params.txt] 10e-6 8.5 out.png
} -returnCodes error -result {PERIODS '8.5' is not a whole number of periods}

test plot_missing {a missing events file fails} -body {
    plot_spectrum::plot [case records_absent.txt] [case records_ideal_params.txt] 10e-6 8 out.png
} -returnCodes error -match glob -result {cannot read *records_absent.txt}

cleanupTests
