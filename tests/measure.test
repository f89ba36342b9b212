package require tcltest
namespace import ::tcltest::*

set scratch [file join [file dirname [file normalize [info script]]] .. build tests]
file mkdir $scratch
configure -tmpdir $scratch

source [file join [file dirname [info script]] .. scripts measure.tcl]

set cases [file join [file dirname [info script]] cases]
set run [file join $cases measure_run]

proc table {rows} {
  set columns [dict create]
  set names [lindex $rows 0]
  foreach name $names {
    dict set columns $name {}
  }
  foreach row [lrange $rows 1 end] {
    foreach name $names value $row {
      dict lappend columns $name $value
    }
  }
  return $columns
}

proc approx {value expected tolerance} {
  expr {abs($value - $expected) <= $tolerance}
}

# tokens

test tokens-rising-edges {tokens are taken on the rising edge of change, with their direction} -body {
  set tokens [measure::tokens [measure::read_table [file join $run wave.txt]] 0.9]
  list [llength $tokens] \
    [approx [lindex $tokens 0 0] 1.0e-6 1e-12] [lindex $tokens 0 1] \
    [lindex $tokens 1 1] \
    [approx [lindex $tokens 2 0] 3.0e-6 1e-12] [lindex $tokens 2 1]
} -result {3 1 1 1 1 -1}

test tokens-falling-edge-ignored {a pulse's falling edge is no token} -body {
  set waves [table {
    {time change direction}
    {0 1.8 1.8} {1e-6 1.8 1.8} {1.1e-6 0 1.8} {2e-6 0 1.8}
  }]
  llength [measure::tokens $waves 0.9]
} -result 0

# tracking error

test track-known-answer {two LSB of error reads 2.0} -body {
  set waves [table {
    {time vsrc vbot}
    {0 0.40625 0.4} {1e-6 0.40625 0.4}
  }]
  approx [measure::track_error $waves {} 0.2 0 1e-6 250e-9] 2.0 1e-9
} -result 1

test track-worst-first {the larger error is found when it comes first} -body {
  set waves [table {
    {time vsrc vbot}
    {0 0.4046875 0.4} {1e-6 0.4021875 0.4} {2e-6 0.4021875 0.4}
  }]
  approx [measure::track_error $waves {} 0.2 0 2e-6 250e-9] 1.5 1e-9
} -result 1

test track-worst-last {the larger error is found when it comes last} -body {
  set waves [table {
    {time vsrc vbot}
    {0 0.4021875 0.4} {1e-6 0.4021875 0.4} {2e-6 0.4046875 0.4}
  }]
  approx [measure::track_error $waves {} 0.2 0 2e-6 250e-9] 1.5 1e-9
} -result 1

test track-sign {an input below the tap counts as error too} -body {
  set waves [table {
    {time vsrc vbot}
    {0 0.3953125 0.4} {1e-6 0.3953125 0.4}
  }]
  approx [measure::track_error $waves {} 0.2 0 1e-6 250e-9] 1.5 1e-9
} -result 1

test track-settled-level {a switching glitch of the tap is not counted, the level after a token is} -body {
  set waves [table {
    {time vsrc vbot}
    {0 0.4015625 0.4} {0.9e-6 0.4040 0.4} {1.0e-6 0.4040 0.4} {1.0005e-6 0.4040 0.3800}
    {1.001e-6 0.4040 0.403125} {2e-6 0.4040 0.403125}
  }]
  approx [measure::track_error $waves {{1e-6 1}} 0.2 0 2e-6 250e-9] 1.28 1e-9
} -result 1

# tap steps

test steps-clean {each token moves the tap one LSB its way} -body {
  set waves [measure::read_table [file join $run wave.txt]]
  measure::step_errors $waves [measure::tokens $waves 0.9] 0.2 0.5e-6 3.9e-6 250e-9
} -result 0

test steps-token-without-move {a token that leaves the tap still is one error} -body {
  set waves [table {
    {time vbot}
    {0 0.4} {3e-6 0.4}
  }]
  measure::step_errors $waves {{1e-6 1}} 0.2 0 3e-6 250e-9
} -result 1

test steps-move-without-token {a tap move with no token is one error} -body {
  set waves [table {
    {time vbot}
    {0 0.4} {1e-6 0.4} {1.1e-6 0.403125} {3e-6 0.403125}
  }]
  measure::step_errors $waves {} 0.2 0 3e-6 250e-9
} -result 1

test steps-kick-before-token {a kick of the tap just before a token is no error} -body {
  set waves [table {
    {time vbot}
    {0 0.4} {0.9e-6 0.4} {0.99e-6 0.3985} {1.1e-6 0.403125} {3e-6 0.403125}
  }]
  measure::step_errors $waves {{1e-6 1}} 0.2 0 3e-6 250e-9
} -result 0

test steps-wrong-way {a token down that moves the tap up is two errors} -body {
  set waves [table {
    {time vbot}
    {0 0.4} {1e-6 0.4} {1.1e-6 0.403125} {3e-6 0.403125}
  }]
  measure::step_errors $waves {{1e-6 -1}} 0.2 0 3e-6 250e-9
} -result 2

# ideal quantizer

test ideal-ramp-up {a ramp from T(64) to T(74) plus half an LSB crosses ten levels} -body {
  set waves [table {
    {time vsrc}
    {0 0.4} {10e-6 0.43281250}
  }]
  measure::ideal_crossings $waves 0.2 64 0 10e-6
} -result 10

test ideal-guard {a dip of 0.9 LSB gives no crossing, one of 1.1 LSB gives one} -body {
  set shallow [table {
    {time vsrc}
    {0 0.4} {1e-6 0.3971875} {2e-6 0.4}
  }]
  set deep [table {
    {time vsrc}
    {0 0.4} {1e-6 0.3965625} {2e-6 0.4}
  }]
  list [measure::ideal_crossings $shallow 0.2 64 0 2e-6] [measure::ideal_crossings $deep 0.2 64 0 2e-6]
} -result {0 1}

test ideal-down-and-clip {a fall below the span stops at code 0} -body {
  set waves [table {
    {time vsrc}
    {0 0.2375} {1e-6 0.1}
  }]
  measure::ideal_crossings $waves 0.2 12 0 1e-6
} -result 12

# delay

test delay-known-answer {crossing to the tap's entry into half an LSB, both ways} -body {
  set waves [measure::read_table [file join $run wave.txt]]
  set delays [measure::delays $waves [measure::tokens $waves 0.9] 0.2 64]
  list [approx [lindex $delays 0] 74.61e-9 0.02e-9] [approx [lindex $delays 2] 99.17e-9 0.02e-9]
} -result {1 1}

test delay-no-crossing {a token with no input crossing before it fails} -body {
  set waves [table {
    {time vsrc vbot}
    {0 0.4 0.4} {1e-6 0.4 0.4} {2e-6 0.4 0.403125}
  }]
  measure::delays $waves {{1.5e-6 1}} 0.2 64
} -returnCodes error -match glob -result {*no input crossing*}

# stimulus settings

test csparams-known-answer {a stimulus file's .csparam values are read as settings} -body {
  set path [file join [::tcltest::temporaryDirectory] stimulus.spice]
  set channel [open $path w]
  puts $channel "* stimulus"
  puts $channel ".csparam window1_begin=4e-06"
  puts $channel ".csparam window1_end=1.4e-05"
  puts $channel "vsignal signal 0 pwl(0 0.4 1e-6 0.4)"
  close $channel
  set settings [measure::read_csparams $path]
  list [dict get $settings window1_begin] [dict get $settings window1_end] [dict size $settings]
} -cleanup {
  file delete $path
} -result {4e-06 1.4e-05 2}

test csparams-garbled {a .csparam that is no number fails} -body {
  set path [file join [::tcltest::temporaryDirectory] garbled.spice]
  set channel [open $path w]
  puts $channel ".csparam window1_begin={tbegin+1u}"
  close $channel
  measure::read_csparams $path
} -cleanup {
  file delete $path
} -returnCodes error -match glob -result {*is not a number}

test hold-windows {tokens are counted inside the hold windows only} -body {
  set waves [measure::read_table [file join $run wave.txt]]
  set tokens [measure::tokens $waves 0.9]
  list [measure::count_between $tokens 0.5e-6 0.95e-6] [measure::count_between $tokens 1.2e-6 3.9e-6]
} -result {0 2}

test input-moves {the first departure of the input by more than a quarter LSB is found} -body {
  set times {0 1e-6 2e-6 3e-6}
  set input {0.4 0.4005 0.4012 0.4}
  list [measure::input_moves $times $input 0 3e-6] [measure::input_moves $times $input 0 1.5e-6]
} -result {2e-6 {}}

test delay-cut-at-input-move {a kick of the tap after the input moves again is no part of the delay} -body {
  set waves [table {
    {time vsrc vbot}
    {0 0.4 0.4} {0.99e-6 0.4 0.4} {1e-6 0.405 0.4} {1.1e-6 0.405 0.403125}
    {1.5e-6 0.405 0.403125} {1.501e-6 0.397 0.403125} {1.6e-6 0.397 0.399} {2.5e-6 0.397 0.403125}
  }]
  set delay [lindex [measure::delays $waves {{1.05e-6 1}} 0.2 64] 0]
  approx $delay 53.75e-9 0.01e-9
} -result 1

# lost logic events

# rows of {time vsrc change ack rst_n code}; vbot follows the code, direction is up
proc event_table {rows} {
  set table [list {time vsrc vbot change direction ack rst_n code6 code5 code4 code3 code2 code1 code0}]
  foreach row $rows {
    lassign $row t vsrc change ack reset code
    set line [list $t $vsrc [expr {0.2 + $code * 0.003125}] $change 1.8 $ack $reset]
    for {set bit 6} {$bit >= 0} {incr bit -1} {
      lappend line [expr {(($code >> $bit) & 1) ? 1.8 : 0.0}]
    }
    lappend table $line
  }
  return [table $table]
}

proc check_events {rows} {
  set waves [event_table $rows]
  measure::check_events $waves [measure::tokens $waves 0.9] 0.2 0 10e-6 0.9
}

set clean_token {
  {0 0.4016 0 0 1.8 64} {1e-6 0.4016 0 0 1.8 64} {1.5e-6 0.4055 0 0 1.8 64}
  {1.6e-6 0.4055 0 0 1.8 64} {1.601e-6 0.4055 0 0 1.8 65} {1.603e-6 0.4055 1.8 0 1.8 65}
  {1.613e-6 0.4055 1.8 1.8 1.8 65} {1.618e-6 0.4055 0 1.8 1.8 65} {1.63e-6 0.4055 0 0 1.8 65}
  {10e-6 0.4055 0 0 1.8 65}
}

test events-clean {a token with its code step and acknowledge passes} -body {
  check_events $clean_token
} -result {}

test events-change-against-ack {change held high against a high acknowledge fails} -body {
  check_events {
    {0 0.4016 0 0 1.8 64} {1.6e-6 0.4055 0 0 1.8 64} {1.601e-6 0.4055 0 0 1.8 65}
    {1.603e-6 0.4055 1.8 0 1.8 65} {1.613e-6 0.4055 1.8 1.8 1.8 65} {1.7e-6 0.4055 1.8 1.8 1.8 65}
    {1.71e-6 0.4055 0 0 1.8 65} {10e-6 0.4055 0 0 1.8 65}
  }
} -returnCodes error -match glob -result {lost logic event: change and ack both high*}

test events-change-stuck {change high with no acknowledge fails} -body {
  check_events {
    {0 0.4016 0 0 1.8 64} {1.6e-6 0.4055 0 0 1.8 64} {1.601e-6 0.4055 0 0 1.8 65}
    {1.603e-6 0.4055 1.8 0 1.8 65} {2e-6 0.4055 1.8 0 1.8 65} {2.01e-6 0.4055 0 0 1.8 65}
    {10e-6 0.4055 0 0 1.8 65}
  }
} -returnCodes error -match glob -result {lost logic event: change high for over 300 ns*}

test events-code-without-token {a code step with no change pulse fails} -body {
  check_events {
    {0 0.4016 0 0 1.8 64} {1.6e-6 0.4055 0 0 1.8 64} {1.601e-6 0.4055 0 0 1.8 65}
    {10e-6 0.4055 0 0 1.8 65}
  }
} -returnCodes error -match glob -result {lost logic event: code 65 at * where the tokens give 64}

test events-token-without-code {a change pulse with no code step fails} -body {
  check_events {
    {0 0.4016 0 0 1.8 64} {1.6e-6 0.4016 0 0 1.8 64} {1.603e-6 0.4016 1.8 0 1.8 64}
    {1.613e-6 0.4016 1.8 1.8 1.8 64} {1.618e-6 0.4016 0 1.8 1.8 64} {1.63e-6 0.4016 0 0 1.8 64}
    {10e-6 0.4016 0 0 1.8 64}
  }
} -returnCodes error -match glob -result {lost logic event: code 64 at * where the tokens give 65}

test events-stall {a crossing owed for 3 us with no token fails} -body {
  check_events {
    {0 0.4016 0 0 1.8 64} {1.5e-6 0.4016 0 0 1.8 64} {1.501e-6 0.4080 0 0 1.8 64}
    {10e-6 0.4080 0 0 1.8 64}
  }
} -returnCodes error -match glob -result {lost logic event: a crossing owed since 1.5e-06 s and no token at code 64}

test events-reset {rst_n may move the code with no token} -body {
  check_events {
    {0 0.3016 0 0 1.8 32} {1e-6 0.3016 0 0 1.8 32} {1.001e-6 0.3016 0 0 0 32}
    {1.01e-6 0.3016 0 0 0 64} {2e-6 0.3016 0 0 0 64} {2.001e-6 0.3016 0 0 1.8 64}
    {2.05e-6 0.4016 0 0 1.8 64} {10e-6 0.4016 0 0 1.8 64}
  }
} -result {}

# code valid before change

proc setup_table {first second} {
  event_table [list \
    {0 0.4016 0 0 1.8 64} \
    [list [expr {1e-6 - $first}] 0.4055 0 0 1.8 64] [list [expr {1e-6 - $first + 1e-12}] 0.4055 0 0 1.8 65] \
    {0.999999e-6 0.4055 0 0 1.8 65} {1.0e-6 0.4055 1.8 0 1.8 65} {1.02e-6 0.4055 1.8 1.8 1.8 65} \
    {1.03e-6 0.4055 0 0 1.8 65} \
    [list [expr {2e-6 - $second}] 0.4085 0 0 1.8 65] [list [expr {2e-6 - $second + 1e-12}] 0.4085 0 0 1.8 66] \
    {1.999999e-6 0.4085 0 0 1.8 66} {2.0e-6 0.4085 1.8 0 1.8 66} {2.02e-6 0.4085 1.8 1.8 1.8 66} \
    {2.03e-6 0.4085 0 0 1.8 66} {3e-6 0.4085 0 0 1.8 66}]
}

test code-setup-least-first {the shorter code-to-change time is found when it comes first} -body {
  set waves [setup_table 3e-9 5e-9]
  approx [measure::code_setup $waves [measure::tokens $waves 0.9] 0.9 0 3e-6] 3e-9 0.01e-9
} -result 1

test code-setup-least-last {the shorter code-to-change time is found when it comes last} -body {
  set waves [setup_table 5e-9 3e-9]
  approx [measure::code_setup $waves [measure::tokens $waves 0.9] 0.9 0 3e-6] 3e-9 0.01e-9
} -result 1

test code-setup-late-code {a code that changes after change rises fails} -body {
  set waves [event_table {
    {0 0.4016 0 0 1.8 64} {0.999999e-6 0.4055 0 0 1.8 64} {1.0e-6 0.4055 1.8 0 1.8 64}
    {1.01e-6 0.4055 1.8 0 1.8 64} {1.02e-6 0.4055 1.8 1.8 1.8 65} {1.03e-6 0.4055 0 0 1.8 65}
    {3e-6 0.4055 0 0 1.8 65}
  }]
  measure::code_setup $waves [measure::tokens $waves 0.9] 0.9 0 3e-6
} -returnCodes error -match glob -result {token at * has no code edge before it}

# bad input

test input-missing {a missing wave file fails} -body {
  measure::main sine [file join $cases no_such_run]
} -returnCodes error -match glob -result {cannot read*}

test input-garbled {a garbled wave file fails} -body {
  measure::main sine [file join $cases measure_garbled]
} -returnCodes error -match glob -result {*is not a number}

test input-unknown-bench {an unknown bench name fails} -body {
  measure::main nokit $run
} -returnCodes error -match glob -result {unknown bench*}

test input-missing-column {a wave table without vbot fails} -body {
  measure::track_error [table {{time vsrc} {0 0.4} {1e-6 0.4}}] {} 0.2 0 1e-6 250e-9
} -returnCodes error -match glob -result {*no column 'vbot'}

cleanupTests
