package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts dac_linearity.tcl]
set cases [file join $here cases]
source $script

proc figures {name} {
    set taps [dac_linearity::read_taps [file join $::cases $name]]
    return [dac_linearity::linearity {*}$taps]
}

proc rounded {figures args} {
    set values {}
    foreach name $args {
        lappend values [dac_linearity::fixed [dict get $figures $name]]
    }
    return $values
}

# known answers

test ideal {an ideal string has no error} -body {
    rounded [figures dac_ideal.txt] lsb_mv inl_lsb dnl_lsb boundary_dnl_lsb guard_error_pct least_gap_mv
} -result {3.1250 0.0000 0.0000 0.0000 0.0000 0.0000}

test one_high_figures {one level 1.5 mV high inside a segment} -body {
    rounded [figures dac_one_high.txt] inl_lsb dnl_lsb boundary_dnl_lsb guard_error_pct least_gap_mv
} -result {0.4800 0.4800 0.0000 48.0000 0.0000}

test one_high_signs {the high level raises its inl, the step into it and its guard} -body {
    set figures [figures dac_one_high.txt]
    set inl [dict get $figures inl]
    set dnl [dict get $figures dnl]
    set guard [dict get $figures guard]
    lmap value [list [lindex $inl 39] [lindex $inl 40] [lindex $dnl 39] [lindex $dnl 40] [lindex $guard 39]] {
        dac_linearity::fixed $value
    }
} -result {0.0000 0.4800 0.4800 -0.4800 48.0000}

test boundary_steps {each boundary step carries its own sign} -body {
    rounded [figures dac_boundary_first.txt] boundary16_dnl_lsb boundary32_dnl_lsb boundary48_dnl_lsb \
        boundary64_dnl_lsb boundary80_dnl_lsb boundary96_dnl_lsb boundary112_dnl_lsb
} -result {0.3200 -0.3200 0.0000 0.0000 0.0000 0.1600 -0.1600}

test taps_signs {a wide guard reads positive, a narrow one negative, an overlap as a negative gap} -body {
    set figures [figures dac_taps_first.txt]
    set guard [dict get $figures guard]
    lmap value [list [lindex $guard 19] [lindex $guard 99] [dict get $figures least_gap_mv]] {
        dac_linearity::fixed $value
    }
} -result {20.0000 -10.0000 -0.5000}

# worst of unequal errors, in both orders

test boundary_larger_first {segment 1 raised 1.0 mV, then segment 6 raised 0.5 mV} -body {
    rounded [figures dac_boundary_first.txt] inl_lsb dnl_lsb boundary_dnl_lsb least_gap_mv
} -result {0.3200 0.3200 0.3200 -1.0000}

test boundary_larger_last {segment 1 raised 0.5 mV, then segment 6 raised 1.0 mV} -body {
    rounded [figures dac_boundary_last.txt] inl_lsb dnl_lsb boundary_dnl_lsb least_gap_mv
} -result {0.3200 0.3200 0.3200 -1.0000}

test taps_larger_first {guard 20 % then 10 % off, vtop 0.5 mV then 0.25 mV high} -body {
    rounded [figures dac_taps_first.txt] inl_lsb dnl_lsb guard_error_pct least_gap_mv
} -result {0.0000 0.0000 20.0000 -0.5000}

test taps_larger_last {guard 10 % then 20 % off, vtop 0.25 mV then 0.5 mV high} -body {
    rounded [figures dac_taps_last.txt] inl_lsb dnl_lsb guard_error_pct least_gap_mv
} -result {0.0000 0.0000 20.0000 -0.5000}

# inputs that must fail

test missing_file {a missing taps file fails} -body {
    dac_linearity::read_taps [file join $cases dac_absent.txt]
} -returnCodes error -match glob -result {cannot read taps file *dac_absent.txt}

test garbled_line {a garbled number fails} -body {
    figures dac_garbled.txt
} -returnCodes error -match glob -result {*line 58: "0.38l2500" is not a number}

test no_guard {a file without the vguard column fails} -body {
    figures dac_no_guard.txt
} -returnCodes error -match glob -result {*line 1: expected code vbot vtop vguard, got "0 0.2000000 0.2031250"}

test short_file {a file one code short fails} -body {
    figures dac_short.txt
} -returnCodes error -match glob -result {*holds 127 codes, expected 128}

test non_monotonic {a level below the one before fails} -body {
    figures dac_nonmonotonic.txt
} -returnCodes error -match glob -result {*code 90: vbot * not above the level of code 89}

test out_of_range {levels written in millivolts fail} -body {
    figures dac_millivolts.txt
} -returnCodes error -match glob -result {*code 0: level 200.0000 V outside*}

# the script as signoff runs it

test main_report {the script prints one figure a line} -body {
    exec [info nameofexecutable] $script [file join $cases dac_one_high.txt]
} -result [join {
    "inl_lsb = 0.4800" "dnl_lsb = 0.4800"
    "boundary16_dnl_lsb = 0.0000" "boundary32_dnl_lsb = 0.0000" "boundary48_dnl_lsb = 0.0000"
    "boundary64_dnl_lsb = 0.0000" "boundary80_dnl_lsb = 0.0000" "boundary96_dnl_lsb = 0.0000"
    "boundary112_dnl_lsb = 0.0000" "boundary_dnl_lsb = 0.0000"
    "guard_error_pct = 48.0000" "least_gap_mv = 0.0000"
} \n]

test main_missing {the script exits non-zero on a missing file} -body {
    set status [catch {exec [info nameofexecutable] $script [file join $cases dac_absent.txt]} message]
    list $status [string match "*cannot read taps file*" $message]
} -result {1 1}

test main_garbled {the script exits non-zero on a garbled file} -body {
    set status [catch {exec [info nameofexecutable] $script [file join $cases dac_garbled.txt]} message]
    list $status [string match "*is not a number*" $message]
} -result {1 1}

cleanupTests
