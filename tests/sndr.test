package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts sndr.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc measured {events params args} {
    return [sndr::measure [case $events] [case $params] 10e-6 8 {*}$args]
}

proc fixed {value {digits 4}} {
    return [format %.${digits}f $value]
}

set pi [expr {acos(-1)}]

# known answers

test square_sndr {a square wave keeps its third harmonic in band: 10 log10(9) dB} -body {
    fixed [dict get [measured sndr_square.txt params_ideal.txt] sndr_db] 6
} -result [format %.6f [expr {10 * log10(9)}]]

test square_signal {the square's fundamental is 4/pi of its half swing} -body {
    fixed [expr {[dict get [measured sndr_square.txt params_ideal.txt] signal_v] * 1e3}] 6
} -result [format %.6f [expr {4 / $pi * 50}]]

test square_band {a 16 kHz band drops the third harmonic at 15 kHz only above it} -body {
    set narrow [dict get [measured sndr_square.txt params_ideal.txt 5e3 14e3] sndr_db]
    set wide [dict get [measured sndr_square.txt params_ideal.txt 5e3 16e3] sndr_db]
    list [expr {$narrow > 200}] [fixed $wide]
} -result [list 1 [format %.4f [expr {10 * log10(9)}]]]

test sine_signal {a sine held at 32 points a period keeps its amplitude times sinc(pi/32)} -body {
    fixed [expr {[dict get [measured sndr_sine.txt params_sine.txt] signal_v] * 1e3}] 6
} -result [format %.6f [expr {100 * sin($pi / 32) / ($pi / 32)}]]

test sine_clean {the held sine's images fall far above the band} -body {
    expr {[dict get [measured sndr_sine.txt params_sine.txt] sndr_db] > 150}
} -result 1

test harmonic_sndr {a tenth of third harmonic, both held: the ratio of their sinc-weighted amplitudes} -body {
    fixed [dict get [measured sndr_sine.txt params_harmonic.txt] sndr_db] 6
} -result [format %.6f [expr {20 * log10(sin($pi / 32) / ($pi / 32) / (0.1 * sin(3 * $pi / 32) / (3 * $pi / 32)))}]]

test square_tokens {tokens inside the window, by direction} -body {
    set figures [measured sndr_square.txt params_ideal.txt]
    list [dict get $figures tokens] [dict get $figures tokens_up] [dict get $figures tokens_down]
} -result {15 7 8}

test segments_hold {the level before the window's first change is the code in force at its start} -body {
    set events [sndr::read_events [case sndr_square.txt]]
    set levels [lmap tap [dict get [model_params::read_params [case params_ideal.txt]] taps] {lindex $tap 1}]
    set first [lindex [sndr::segments $events $levels 50e-6 60e-6] 0]
    list [fixed [expr {[lindex $first 0] * 1e6}] 3] [fixed [expr {[lindex $first 1] * 1e6}] 3] [fixed [lindex $first 2] 6]
} -result {50.000 60.000 0.450000}

# inputs that must fail

test missing_events {a missing events file fails} -body {
    measured sndr_absent.txt params_ideal.txt
} -returnCodes error -match glob -result {cannot read *sndr_absent.txt}

test garbled_events {a garbled code fails} -body {
    measured sndr_garbled.txt params_ideal.txt
} -returnCodes error -match glob -result {*line 5: code '4x' is not 0 to 127}

test no_end {an events file without its end line fails} -body {
    measured sndr_no_end.txt params_ideal.txt
} -returnCodes error -match glob -result {*no end line}

test short_events {events that end inside the window fail} -body {
    measured sndr_short.txt params_ideal.txt
} -returnCodes error -match glob -result {events end at 0.001 s, before the window's end*}

test bad_code {a code beyond 127 fails} -body {
    measured sndr_bad_code.txt params_ideal.txt
} -returnCodes error -match glob -result {*code '128' is not 0 to 127}

test bad_direction {a token direction other than +1 or -1 fails} -body {
    measured sndr_bad_direction.txt params_ideal.txt
} -returnCodes error -match glob -result {*token direction '-2'*}

test backwards {time that goes backwards fails} -body {
    measured sndr_backwards.txt params_ideal.txt
} -returnCodes error -match glob -result {*time goes backwards*}

test missing_params {a missing parameter file fails} -body {
    measured sndr_square.txt params_absent.txt
} -returnCodes error -match glob -result {cannot read *params_absent.txt}

test narrow_band {a band that ends at the signal holds no noise bin and fails} -body {
    measured sndr_square.txt params_ideal.txt 5e3 5.5e3
} -returnCodes error -match glob -result {band 5.5e3 Hz holds no bin above the signal}

cleanupTests
