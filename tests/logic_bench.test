package require tcltest
namespace import ::tcltest::*

set scratch [file join [file dirname [file normalize [info script]]] .. build tests]
file mkdir $scratch
configure -tmpdir $scratch

source [file join [file dirname [info script]] .. scripts logic_bench.tcl]

set cases [file join $logic_bench::root tests cases]

proc case_bench {top} {
  list $top [list tests/cases/$top.sv]
}

# figure lines

test logic-figures-known {each figure is read from its own line} -body {
  logic_bench::figures bench "failure at 3.000 ns: planted\nfailures = 3\nunknown_outputs = 12\n" \
    {failures unknown_outputs}
} -result {failures 3 unknown_outputs 12}

test logic-figures-missing {a figure that is not printed fails} -body {
  logic_bench::figures bench "failures = 0\n" {failures unknown_outputs}
} -returnCodes error -result {bench: no unknown_outputs line}

test logic-figures-word {a figure that is not a count fails} -body {
  logic_bench::figures bench "failures = none\n" {failures}
} -returnCodes error -match glob -result {bench: garbled figure line: failures = none}

test logic-figures-negative {a negative count fails} -body {
  logic_bench::figures bench "failures = -1\n" {failures}
} -returnCodes error -match glob -result {bench: garbled figure line*}

test logic-figures-trailing {a figure line with more after the count fails} -body {
  logic_bench::figures bench "failures = 0 of 3\n" {failures}
} -returnCodes error -match glob -result {bench: garbled figure line*}

test logic-figures-twice {a figure printed twice fails} -body {
  logic_bench::figures bench "failures = 0\nfailures = 4\n" {failures}
} -returnCodes error -result {bench: failures printed twice}

# icarus output

test logic-output-sorry-located {a sorry after FILE:LINE: fails} -body {
  logic_bench::check_output iverilog "a.sv:4: sorry: constant selects in always_* processes are not fully supported\n"
} -returnCodes error -match glob -result {iverilog: a.sv:4: sorry:*}

test logic-output-sorry-bare {a line beginning with sorry fails} -body {
  logic_bench::check_output vvp "failures = 0\nsorry: not supported\n"
} -returnCodes error -match glob -result {vvp: sorry:*}

test logic-output-vvp-error {an error of vvp fails even when it exits 0} -body {
  logic_bench::check_output vvp "VVP ERROR: %cmp/u operand width mismatch\n"
} -returnCodes error -match glob -result {vvp: VVP ERROR*}

test logic-output-clean {a clean log passes} -body {
  logic_bench::check_output vvp "logic bench: 3 up and 2 down tokens\nfailures = 0\n"
} -result {}

# whole runs on small benches

test logic-run-sum {failures add up over the benches, in either order} -body {
  set folder [file join [temporaryDirectory] logic_sum]
  set first [list {*}[case_bench logic_known] {failures} {*}[case_bench logic_known_reset] {failures unknown_outputs}]
  set second [list {*}[case_bench logic_known_reset] {failures unknown_outputs} {*}[case_bench logic_known] {failures}]
  list [lindex [logic_bench::run $folder $first] 0] [lindex [logic_bench::run $folder $second] 0]
} -cleanup {
  file delete -force [file join [temporaryDirectory] logic_sum]
} -result {{failures 7 unknown_outputs 1} {failures 7 unknown_outputs 1}}

test logic-run-report {failure lines are passed on and figure lines are not} -body {
  set folder [file join [temporaryDirectory] logic_report]
  lindex [logic_bench::run $folder [list {*}[case_bench logic_known] {failures}]] 1
} -cleanup {
  file delete -force [file join [temporaryDirectory] logic_report]
} -result {{failure at 1.000 ns: planted}}

test logic-run-broken {a compile error fails} -body {
  logic_bench::run [file join [temporaryDirectory] logic_broken] [list {*}[case_bench logic_broken] {failures}]
} -cleanup {
  file delete -force [file join [temporaryDirectory] logic_broken]
} -returnCodes error -match glob -result {logic_broken: iverilog failed*}

test logic-run-sorry {a sorry from iverilog fails though it exits 0 and the bench prints no failure} -body {
  logic_bench::run [file join [temporaryDirectory] logic_sorry] [list {*}[case_bench logic_sorry] {failures}]
} -cleanup {
  file delete -force [file join [temporaryDirectory] logic_sorry]
} -returnCodes error -match glob -result {logic_sorry: iverilog: *sorry*}

test logic-run-fatal {a bench that stops with $fatal fails though it printed its figure} -body {
  logic_bench::run [file join [temporaryDirectory] logic_fatal] [list {*}[case_bench logic_fatal] {failures}]
} -cleanup {
  file delete -force [file join [temporaryDirectory] logic_fatal]
} -returnCodes error -match glob -result {logic_fatal: vvp failed*}

test logic-run-silent {a bench that prints no figure fails} -body {
  logic_bench::run [file join [temporaryDirectory] logic_silent] [list {*}[case_bench logic_silent] {failures}]
} -cleanup {
  file delete -force [file join [temporaryDirectory] logic_silent]
} -returnCodes error -result {logic_silent: no failures line}

test logic-run-missing-source {a missing source fails} -body {
  logic_bench::run [file join [temporaryDirectory] logic_missing] [list logic_none {tests/cases/logic_none.sv} {failures}]
} -cleanup {
  file delete -force [file join [temporaryDirectory] logic_missing]
} -returnCodes error -result {logic_none: cannot read tests/cases/logic_none.sv}

# the file-driven model

set model_folder [file join [temporaryDirectory] model]
file delete -force $model_folder
file mkdir $model_folder
set model_image [file join $model_folder model.vvp]
set model_sources {}
foreach source [concat {model/bootick.sv model/bootick_tb.sv} $logic_bench::rtl] {
  lappend model_sources [file join $logic_bench::root $source]
}
catch {exec iverilog -g2012 -o $model_image {*}$model_sources 2>@1}

proc run_model {params input stop} {
  set events [file join $::model_folder events.txt]
  file delete -force $events
  set arguments [list +input=[file join $::cases $input] +events=$events +stop=$stop]
  if {$params ne ""} {
    lappend arguments +params=[file join $::cases $params]
  }
  exec vvp -n $::model_image {*}$arguments 2>@1
  set channel [open $events]
  set text [read $channel]
  close $channel
  return $text
}

proc events_of {text kind} {
  set found {}
  foreach line [split $text \n] {
    if {[lindex $line 0] eq $kind} {
      lappend found [lrange $line 1 end]
    }
  }
  return $found
}

proc within {value expected tolerance} {
  expr {abs($value - $expected) <= $tolerance}
}

# no source lag or settling: a step of 2 mV overdrive decides in 40 ns plus
# 200 pV s over 2 mV, and change follows the shift by 3 ns
test model-step-up {a step 2 mV past the upper tap gives one token up after delay, charge over overdrive and change_s} -body {
  set text [run_model model_params_exact.txt model_step_up.txt 7e-6]
  set tokens [events_of $text token]
  set codes [events_of $text code]
  list [events_of $text start] [llength $tokens] [lindex $tokens 0 1] \
    [within [lindex $tokens 0 0] 5.143e-6 1.5e-9] [lindex $codes 0 1] \
    [within [lindex $codes 0 0] 5.140e-6 1.5e-9] [lindex [events_of $text end] 0]
} -result {{{0 64}} 1 +1 1 65 1 {7.000000000000e-06 65}}

test model-step-down {a step 2 mV past the guard tap gives one token down} -body {
  set text [run_model model_params_exact.txt model_step_down.txt 7e-6]
  set tokens [events_of $text token]
  list [llength $tokens] [lindex $tokens 0 1] [within [lindex $tokens 0 0] 5.143e-6 1.5e-9] \
    [lindex [events_of $text end] 0 1]
} -result {1 -1 1 63}

# 5.125 mV decides in 79 ns; the second token waits the 320 ns holdoff and
# then decides afresh at 2 mV in 140 ns
test model-two-tokens {a step past two levels gives a second token one holdoff and a fresh decision later} -body {
  set tokens [events_of [run_model model_params_exact.txt model_step_two.txt 7e-6] token]
  set first [lindex $tokens 0 0]
  set gap [expr {[lindex $tokens 1 0] - $first}]
  list [llength $tokens] [within $first 5.08202e-6 1.5e-9] [within $gap 460e-9 1.5e-9]
} -result {2 1 1}

test model-defaults {the model without a file behaves as with the ideal file} -body {
  expr {[run_model "" model_step_two.txt 7e-6] eq [run_model model_ideal_params.txt model_step_two.txt 7e-6]}
} -result 1

test model-missing-scalar {a parameter file without holdoff_s stops the model and names it} -body {
  run_model model_params_no_holdoff.txt model_step_up.txt 7e-6
} -returnCodes error -match glob -result {*missing holdoff_s*}

test model-missing-tap {a parameter file without tap 17 stops the model and names it} -body {
  run_model model_params_no_tap.txt model_step_up.txt 7e-6
} -returnCodes error -match glob -result {*missing 1 of 128 tap lines, codes 17*}

test model-garbled-scalar {a value written with its unit stops the model} -body {
  run_model model_params_garbled.txt model_step_up.txt 7e-6
} -returnCodes error -match glob -result {*line 5: garbled value of upper_delay_s*}

test model-unknown-name {an unknown name stops the model} -body {
  run_model model_params_unknown.txt model_step_up.txt 7e-6
} -returnCodes error -match glob -result {*unknown name comparator_gain*}

test model-garbled-input {an input line with a third field stops the testbench} -body {
  run_model "" model_input_garbled.txt 7e-6
} -returnCodes error -match glob -result {*line 3: expected TIME VOLTS*}

test model-no-stop {the testbench needs +stop} -body {
  exec vvp -n $model_image +input=[file join $cases model_step_up.txt] \
    +events=[file join $model_folder events.txt] 2>@1
} -returnCodes error -match glob -result {*+stop=SECONDS is required*}

file delete -force $model_folder
cleanupTests
