package require tcltest
namespace import ::tcltest::*

set scratch [file join [file dirname [file normalize [info script]]] .. build tests]
file mkdir $scratch
configure -tmpdir $scratch

source [file join [file dirname [info script]] .. scripts agreement_bench.tcl]

set cases [file join [file dirname [info script]] cases]

proc write_lines {name lines} {
  return [::tcltest::makeFile [join $lines \n] $name]
}

# peaks

test peaks-known-answer {the top comes a quarter period after the start, the bottom three quarters} -body {
  lmap peak [agreement::peaks 3e-6 5e3] {format "%s %.9g %d" {*}$peak}
} -result {{top 5.3e-05 1} {bottom 0.000153 -1}}

# extreme code

test extreme-top-known-answer {the highest code held inside the window} -body {
  agreement::extreme_code 64 {{1e-6 65} {2e-6 66} {3e-6 65} {9e-6 70}} 1.5e-6 5e-6 1
} -result 66

test extreme-bottom-known-answer {the lowest code held inside the window} -body {
  agreement::extreme_code 64 {{1e-6 63} {2e-6 62} {3e-6 63} {9e-6 50}} 1.5e-6 5e-6 -1
} -result 62

test extreme-both-orders {the extreme is found whether it comes first or last in the window} -body {
  list [agreement::extreme_code 64 {{2e-6 68} {3e-6 66}} 1e-6 5e-6 1] \
    [agreement::extreme_code 64 {{2e-6 66} {3e-6 68}} 1e-6 5e-6 1]
} -result {68 68}

test extreme-held-across {a code set before the window and held through it counts} -body {
  agreement::extreme_code 64 {{1e-6 90} {9e-6 10}} 2e-6 5e-6 1
} -result 90

test extreme-after-window {a change after the window does not count} -body {
  agreement::extreme_code 64 {{6e-6 100}} 2e-6 5e-6 1
} -result 64

# ideal quantizer

test ideal-peak-known-answer {a move of 2.5 LSB each way from code 64 crosses two levels} -body {
  set lsb 0.003125
  set times {0 1e-6 2e-6 3e-6}
  set top [list 0.4 [expr {0.4 + 2.5 * $lsb}] [expr {0.4 + 2.5 * $lsb}] 0.4]
  set bottom [list 0.4 [expr {0.4 - 2.5 * $lsb}] [expr {0.4 - 2.5 * $lsb}] 0.4]
  list [agreement::ideal_extreme $times $top 0.2 0 3e-6 1] [agreement::ideal_extreme $times $bottom 0.2 0 3e-6 -1]
} -result {66 62}

# input file

test input-known-answer {times and volts are read in order} -body {
  agreement::read_input [write_lines input_good.txt {{# sensor} {0 0.4} {1e-7 0.401} {} {2e-7 0.399}}]
} -result {{0 1e-7 2e-7} {0.4 0.401 0.399}}

test input-missing {a missing input file fails} -body {
  agreement::read_input [file join $cases no_such_input.txt]
} -returnCodes error -match glob -result {cannot read*}

test input-garbled {a line that is not two numbers fails} -body {
  agreement::read_input [write_lines input_garbled.txt {{0 0.4} {1e-7 volts}}]
} -returnCodes error -match glob -result {*line 2: 'volts' is not a number}

test input-backwards {a time that does not increase fails} -body {
  agreement::read_input [write_lines input_backwards.txt {{0 0.4} {2e-7 0.401} {1e-7 0.399}}]
} -returnCodes error -match glob -result {*line 3: time 1e-7 s does not increase}

cleanupTests
