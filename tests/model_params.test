package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts model_params.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc fixed {value {digits 4}} {
    return [format %.${digits}f $value]
}

# a step of constant overdrive od from t0 on a 0.1 ns grid, decided at
# t0 + delay + charge / od
proc step {t0 od delay charge} {
    set times {}
    set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set t [expr {$t0 - 50e-9 + $index * 0.1e-9}]
        if {$index == 500} {
            lappend times $t0
            lappend values -1e-3
        }
        lappend times $t
        lappend values [expr {$t < $t0 ? -1e-3 : $od}]
    }
    return [list $times $values [expr {$t0 + $delay + $charge / $od}] [expr {$t0 - 50e-9}]]
}

# table columns from name and value lists
proc table {args} {
    return [dict create {*}$args]
}

# a logic edge of 0.1 ns at t, as points
proc edges {spec high} {
    set times {0.0}
    set values {0.0}
    set level 0.0
    foreach t $spec {
        lappend times $t [expr {$t + 0.1e-9}]
        lappend values $level [expr {$level == 0 ? $high : 0.0}]
        set level [lindex $values end]
    }
    return [list $times $values]
}

proc sampled {times spec high} {
    lassign [edges $spec $high] edge_times edge_values
    return [lmap t $times {measure::sample $edge_times $edge_values $t}]
}

# delay against overdrive

test charge_ramp {the integral of a ramp reaches its charge at sqrt(2 q / r)} -body {
    set times {}
    set od {}
    for {set index 0} {$index <= 1000} {incr index} {
        set t [expr {$index * 1e-9}]
        lappend times $t
        lappend od [expr {1e4 * ($t - 100e-9)}]
    }
    fixed [expr {([model_params::charge_time $times $od 1e-10] - 100e-9) * 1e9}]
} -result [fixed [expr {sqrt(2 * 1e-10 / 1e4) * 1e9}]]

test charge_restart {the integral restarts where od falls to zero} -body {
    set times {0 10e-9 20e-9 20.1e-9 30e-9 60e-9}
    set od {1e-3 1e-3 1e-3 -1e-3 1e-3 1e-3}
    fixed [expr {[model_params::charge_time $times $od 25e-12] * 1e9}] 3
} -result [fixed [expr {30 + 25 - 1 * 4.95 / 2}] 3]

test fit_exact {three constant overdrives give back delay and charge} -body {
    set steps [list [step 2e-6 1e-3 30e-9 1.2e-10] [step 5e-6 2e-3 30e-9 1.2e-10] [step 8e-6 4e-3 30e-9 1.2e-10]]
    set fit [model_params::fit_decisions $steps]
    list [fixed [expr {[dict get $fit delay] * 1e9}] 2] [fixed [expr {[dict get $fit charge] * 1e12}] 2] \
        [expr {[dict get $fit rms] < 0.1e-9}]
} -result {30.00 120.00 1}

test fit_order {the fit does not depend on the order of the steps} -body {
    set steps [list [step 8e-6 4e-3 50e-9 0.6e-10] [step 2e-6 1e-3 50e-9 0.6e-10]]
    set fit [model_params::fit_decisions $steps]
    list [fixed [expr {[dict get $fit delay] * 1e9}] 2] [fixed [expr {[dict get $fit charge] * 1e12}] 2]
} -result {50.00 60.00}

test fit_single {one overdrive cannot fix two parameters} -body {
    model_params::fit_decisions [list [step 2e-6 1e-3 30e-9 1.2e-10]]
} -returnCodes error -result {a delay fit needs two or more overdrives, got 1}

test fit_misfit {decisions that would need a negative delay fit badly and fail} -body {
    model_params::fit_decisions [list [step 2e-6 1e-3 -10e-9 1.2e-10] [step 5e-6 4e-3 -10e-9 1.2e-10]]
} -returnCodes error -match glob -result {decision times do not follow delay + charge / od: * ns rms off the best fit}

# bands from the ramps

test band_upper {upper assert above release: offset at the centre, width between} -body {
    set band [model_params::band 13e-6 -210e-6 upper]
    list [fixed [expr {[dict get $band offset] * 1e6}] 1] [fixed [expr {[dict get $band hysteresis] * 1e6}] 1]
} -result {-98.5 223.0}

test band_lower {lower asserts below its release} -body {
    set band [model_params::band -24e-6 210e-6 lower]
    list [fixed [expr {[dict get $band offset] * 1e6}] 1] [fixed [expr {[dict get $band hysteresis] * 1e6}] 1]
} -result {93.0 234.0}

test band_inverted {a release beyond the assert point fails} -body {
    model_params::band -24e-6 210e-6 upper
} -returnCodes error -match glob -result {upper comparator releases 234.0 uV beyond*}

test ramp_trips {trips read as vin - tap at each output edge} -body {
    set times {}
    for {set index 0} {$index <= 3000} {incr index} {
        lappend times [expr {$index * 0.1e-6}]
    }
    set vin [lmap t $times {expr {0.4}}]
    set vtop [lmap t $times {expr {$t < 150e-6 ? 0.401 - 20 * $t : 0.401 - 20 * (300e-6 - $t)}}]
    set vguard [lmap t $times {expr {$t < 150e-6 ? 0.398 + 20 * $t : 0.398 + 20 * (300e-6 - $t)}}]
    set inc [sampled $times {50.5e-6 260.5e-6} 1.8]
    set dec [sampled $times {100.5e-6 220.5e-6} 1.8]
    set trips [model_params::ramp_trips [table time $times vin $vin vtop $vtop vguard $vguard inc $inc dec $dec] 0.9]
    lmap name {upper_offset_v upper_hysteresis_v lower_offset_v lower_hysteresis_v} {
        fixed [expr {[dict get $trips $name] * 1e6}] 0
    }
} -result {-100 222 200 422}

test ramp_chatter {an output that asserts twice on the ramps fails} -body {
    set times {}
    for {set index 0} {$index <= 3000} {incr index} {
        lappend times [expr {$index * 0.1e-6}]
    }
    set flat [lmap t $times {expr {0.4}}]
    set inc [sampled $times {50.5e-6 60.5e-6 70.5e-6 260.5e-6} 1.8]
    set dec [sampled $times {100.5e-6 210.5e-6} 1.8]
    model_params::ramp_trips [table time $times vin $flat vtop $flat vguard $flat inc $inc dec $dec] 0.9
} -returnCodes error -result {inc asserted 2 and released 2 times on the trip ramps, expected once each}

# taps, settling, delays

proc tap_text {count} {
    set lines {}
    for {set code 0} {$code < $count} {incr code} {
        set bottom [expr {0.2 + $code * 0.003125}]
        lappend lines "const.code = $code.0000000000e+00"
        lappend lines "op1.top = [expr {$bottom + 0.003125}]"
        lappend lines "op1.bottom = $bottom"
        lappend lines "op1.guard = [expr {$code == 0 ? 0.2 : $bottom - 0.003125}]"
        lappend lines "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    }
    return [join $lines \n]
}

test taps_read {128 printed codes become vtop, vbot and vguard} -body {
    set taps [model_params::read_taps [tap_text 128]]
    list [llength $taps] [lmap value [lindex $taps 64] {fixed $value 6}]
} -result {128 {0.403125 0.400000 0.396875}}

test taps_short {127 codes fail} -body {
    model_params::read_taps [tap_text 127]
} -returnCodes error -result {tap run printed 508 values, expected 512}

test taps_order {a guard above its vbot fails} -body {
    model_params::read_taps [string map {"op1.guard = 0.396875" "op1.guard = 0.41"} [tap_text 128]]
} -returnCodes error -match glob -result {code 64: taps out of order*}

proc settle_table {first second} {
    set times {}
    set top {}
    set guard {}
    for {set index 0} {$index <= 8000} {incr index} {
        set t [expr {$index * 1e-9}]
        lappend times $t
        set top_level 0.4
        set guard_level 0.39
        foreach slot {1 3 5 7} tau [list 10e-9 10e-9 $first $second] {
            set edge [expr {$slot * 1e-6 + 0.5e-9}]
            if {$t >= $edge} {
                set top_level [expr {0.4 + 0.003125 * exp(-($t - $edge) / $tau)}]
                set guard_level [expr {0.39 + 0.003125 * exp(-($t - $edge) / 10e-9)}]
            }
        }
        lappend top $top_level
        lappend guard $guard_level
    }
    return [table time $times vtop $top vguard $guard]
}

test settle_first {slowest move first: tau back from the half-lsb time} -body {
    fixed [expr {[dict get [model_params::settling [settle_table 60e-9 30e-9]] settle_tau_s] * 1e9}] 1
} -result 60.0

test settle_last {slowest move last} -body {
    fixed [expr {[dict get [model_params::settling [settle_table 30e-9 60e-9]] settle_tau_s] * 1e9}] 1
} -result 60.0

test settle_still {a tap that never moves fails} -body {
    set table [settle_table 30e-9 60e-9]
    dict set table vtop [lmap value [dict get $table vtop] {expr {0.4}}]
    model_params::settling $table
} -returnCodes error -match glob -result {a tap never left half an lsb*}

proc change_table {rise fall} {
    set times {}
    for {set index 0} {$index <= 8000} {incr index} {
        lappend times [expr {0.45e-6 + $index * 0.025e-9}]
    }
    set shift [sampled $times {0.5e-6 0.6e-6} 1.8]
    set change [sampled $times [list [expr {0.5e-6 + $rise}] [expr {0.6e-6 + $fall}]] 1.8]
    return [table time $times shift_l $shift change $change]
}

test change_rise_larger {the slower edge sets change_s, rise first} -body {
    fixed [expr {[dict get [model_params::change_delay [change_table 4e-9 3e-9] 0.9] change_s] * 1e9}] 3
} -result 4.000

test change_fall_larger {the slower edge sets change_s, fall slower} -body {
    fixed [expr {[dict get [model_params::change_delay [change_table 3e-9 4e-9] 0.9] change_s] * 1e9}] 3
} -result 4.000

test change_missing {a change that never follows fails} -body {
    set table [change_table 3e-9 4e-9]
    dict set table change [lmap value [dict get $table change] {expr {0.0}}]
    model_params::change_delay $table 0.9
} -returnCodes error -result {change did not follow shift's rise within 50 ns}

proc holdoff_table {start_spec ready_spec} {
    lassign [edges $start_spec 1.62] start_times start_values
    lassign [edges $ready_spec 1.62] ready_times ready_values
    set times [lsort -real -unique [concat $start_times $ready_times 20e-6]]
    return [table time $times \
        start [lmap t $times {measure::sample $start_times $start_values $t}] \
        ready [lmap t $times {measure::sample $ready_times $ready_values $t}]]
}

test holdoff_times {holdoff from start rising, reset from start falling} -body {
    set times [model_params::holdoff_times [holdoff_table {2e-6 3e-6} {2.3205e-6 3.0004e-6}] 0.81 0.81]
    list [dict get $times fired] [fixed [expr {[dict get $times holdoff_s] * 1e9}] 1] \
        [fixed [expr {[dict get $times ready_reset_s] * 1e9}] 1]
} -result {1 320.5 0.4}

test holdoff_long {a timer that outlasts the pulse reports that it did not fire} -body {
    dict get [model_params::holdoff_times [holdoff_table {2e-6 3e-6} {5.2e-6 6e-6}] 0.81 0.81] fired
} -result 0

test holdoff_stuck {ready that never falls after start fails} -body {
    model_params::holdoff_times [holdoff_table {2e-6 3e-6} {2.32e-6}] 0.81 0.81
} -returnCodes error -result {ready did not fall after start fell}

# small-signal run

proc small_text {upper_output lower_output} {
    return "inc_rest = 1e-9\ndec_rest = 2e-9\nupper_gain = 1.2e+01\nlower_gain = 1.0e+01\nupper_output = $upper_output\nlower_output = $lower_output\nvin_cap = 2.7e-12"
}

test noise_upper_larger {the noisier comparator sets noise_v, upper first} -body {
    set figures [model_params::small_signal [small_text 1.2e-3 0.8e-3] 0.9]
    list [fixed [expr {[dict get $figures noise_v] * 1e6}] 1] [fixed [expr {[dict get $figures source_tau_s] * 1e9}] 1]
} -result {100.0 27.0}

test noise_lower_larger {the noisier comparator sets noise_v, lower noisier} -body {
    fixed [expr {[dict get [model_params::small_signal [small_text 0.6e-3 1.0e-3] 0.9] noise_v] * 1e6}] 1
} -result 100.0

test noise_missing {a run without its capacitance fails} -body {
    model_params::small_signal "inc_rest = 0\ndec_rest = 0\nupper_gain = 12\nlower_gain = 10\nupper_output = 1e-3\nlower_output = 1e-3" 0.9
} -returnCodes error -result {small-signal run did not print vin_cap}

test noise_garbled {a garbled printed value fails} -body {
    model_params::small_signal [small_text nan 1e-3] 0.9
} -returnCodes error -result {printed upper_output is not a number: 'nan'}

test noise_asserted {an operating point with an output asserted fails} -body {
    model_params::small_signal [string map {"dec_rest = 2e-9" "dec_rest = 1.62"} [small_text 1e-3 1e-3]] 0.9
} -returnCodes error -result {dec was asserted at the small-signal operating point}

# netlists and tables

test nodes_extracted {an extracted core names its first-stage outputs flat} -setup {
    set path [makeFile ".subckt comparator_core vin\nX1 xupper_o_n a b c nfet\n.ends" extracted.spice]
} -body {
    dict get [model_params::stage_nodes $path] upper_n
} -cleanup {
    removeFile extracted.spice
} -result xcore.xupper_o_n

test nodes_schematic {a schematic core keeps the hierarchy} -setup {
    set path [makeFile ".subckt comparator inp inn\n.ends\n.subckt comparator_core vin\n.ends" schematic.spice]
} -body {
    dict get [model_params::stage_nodes $path] lower_p
} -cleanup {
    removeFile schematic.spice
} -result xcore.xlower.o_p

test nodes_neither {a netlist without the core fails} -setup {
    set path [makeFile ".subckt dac a b\n.ends" other.spice]
} -body {
    model_params::stage_nodes $path
} -cleanup {
    removeFile other.spice
} -returnCodes error -match glob -result {*holds neither an extracted comparator core*}

test table_garbled {a garbled wrdata field fails} -setup {
    set path [makeFile " time v(vin)\n 0 0.4\n 1e-9 0.4x\n 2e-9 0.4" garbled.txt]
} -body {
    model_params::read_table $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*line 3: '0.4x' is not a number}

test table_missing {a missing wrdata file fails} -body {
    model_params::read_table [case params_absent.txt]
} -returnCodes error -match glob -result {cannot read *params_absent.txt}

# parameter file

test params_round_trip {a written file reads back the same} -setup {
    set path [makeFile "" round_trip.txt]
} -body {
    set params [model_params::read_params [case params_ideal.txt]]
    model_params::write_params $path $params
    set back [model_params::read_params $path]
    list [dict get $back upper_delay_s] [dict get $back change_s] [llength [dict get $back taps]] [lindex [dict get $back taps] 127]
} -cleanup {
    removeFile round_trip.txt
} -result {3e-08 4e-09 128 {0.600000000 0.596875000 0.593750000}}

test params_missing {a file without change_s fails} -body {
    model_params::read_params [case params_missing.txt]
} -returnCodes error -match glob -result {*: no change_s}

test params_garbled {a garbled value fails} -body {
    model_params::read_params [case params_garbled.txt]
} -returnCodes error -match glob -result {*noise_v is not a number: '8e-05uV'}

test params_duplicate {a tap code given twice fails} -body {
    model_params::read_params [case params_duplicate_tap.txt]
} -returnCodes error -match glob -result {*tap code 4 given twice}

test params_short {127 taps fail} -body {
    model_params::read_params [case params_short.txt]
} -returnCodes error -match glob -result {*127 tap codes, expected 128}

test params_write_incomplete {writing without a scalar fails} -setup {
    set path [makeFile "" incomplete.txt]
} -body {
    set params [model_params::read_params [case params_ideal.txt]]
    dict unset params holdoff_s
    model_params::write_params $path $params
} -cleanup {
    removeFile incomplete.txt
} -returnCodes error -result {no value for holdoff_s}

cleanupTests
