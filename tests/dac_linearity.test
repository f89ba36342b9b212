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
        lappend values [format %.4f [dict get $figures $name]]
    }
    return $values
}

# known answers

test ideal {an ideal string has no error} -body {
    rounded [figures dac_ideal.txt] lsb_mv inl_lsb dnl_lsb boundary_dnl_lsb tap_gap_mv
} -result {3.1250 0.0000 0.0000 0.0000 0.0000}

test one_high_figures {one level 1.5 mV high inside a segment} -body {
    rounded [figures dac_one_high.txt] inl_lsb dnl_lsb boundary_dnl_lsb tap_gap_mv
} -result {0.4800 0.4800 0.0000 1.5000}

test one_high_signs {the high level raises its inl and the step into it} -body {
    set figures [figures dac_one_high.txt]
    set inl [dict get $figures inl]
    set dnl [dict get $figures dnl]
    lmap value [list [lindex $inl 39] [lindex $inl 40] [lindex $dnl 39] [lindex $dnl 40]] {
        format %.4f $value
    }
} -result {0.0000 0.4800 0.4800 -0.4800}

# worst of unequal errors, in both orders

test boundary_larger_first {segment 1 raised 1.0 mV, then segment 6 raised 0.5 mV} -body {
    rounded [figures dac_boundary_first.txt] inl_lsb dnl_lsb boundary_dnl_lsb tap_gap_mv
} -result {0.3200 0.3200 0.3200 1.0000}

test boundary_larger_last {segment 1 raised 0.5 mV, then segment 6 raised 1.0 mV} -body {
    rounded [figures dac_boundary_last.txt] inl_lsb dnl_lsb boundary_dnl_lsb tap_gap_mv
} -result {0.3200 0.3200 0.3200 1.0000}

# inputs that must fail

test missing_file {a missing taps file fails} -body {
    dac_linearity::read_taps [file join $cases dac_absent.txt]
} -returnCodes error -match glob -result {cannot read taps file *dac_absent.txt}

test garbled_line {a garbled number fails} -body {
    figures dac_garbled.txt
} -returnCodes error -match glob -result {*line 58: "0.38l2500" is not a number}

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
} -result "inl_lsb = 0.4800\ndnl_lsb = 0.4800\nboundary_dnl_lsb = 0.0000\ntap_gap_mv = 1.5000"

test main_missing {the script exits non-zero on a missing file} -body {
    set status [catch {exec [info nameofexecutable] $script [file join $cases dac_absent.txt]} message]
    list $status [string match "*cannot read taps file*" $message]
} -result {1 1}

cleanupTests
