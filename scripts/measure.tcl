# Loop figures from a whole-circuit run: tokens, tap steps, tracking error,
# ideal level crossings and crossing-to-settled delay.
#
#   tclsh scripts/measure.tcl BENCH ?RUN_FOLDER? ?--stimulus FILE?
#
# The folder (default $SIGNOFF_DIR) holds wave.txt, written by the deck with
# wr_singlescale and wr_vecnames, and bench.txt, one "key value" a line.
# A stimulus file adds its .csparam values (the hold windows) as settings.

namespace eval measure {
  variable lsb 0.003125
}

proc measure::fail {message} {
  return -code error -errorcode BOOTICK $message
}

proc measure::read_table {path} {
  if {![file readable $path]} {
    fail "cannot read $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  set lines [split [string trim $text] \n]
  if {[llength $lines] < 3} {
    fail "$path: fewer than two rows of data"
  }
  set names [regexp -all -inline {\S+} [lindex $lines 0]]
  set width [llength $names]
  if {$width < 2 || [lindex $names 0] ne "time"} {
    fail "$path: first line must name the columns, time first"
  }
  set columns [dict create]
  foreach name $names {
    dict set columns $name {}
  }
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $width} {
      fail "$path line $number: [llength $fields] fields, expected $width"
    }
    foreach name $names field $fields {
      if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
        fail "$path line $number: '$field' is not a number"
      }
      dict lappend columns $name $field
    }
  }
  set times [dict get $columns time]
  set previous -Inf
  foreach t $times {
    if {$t < $previous} {
      fail "$path: time goes backwards at $t"
    }
    set previous $t
  }
  return $columns
}

proc measure::read_settings {path} {
  if {![file readable $path]} {
    fail "cannot read $path"
  }
  set channel [open $path r]
  set settings [dict create]
  set number 0
  while {[gets $channel line] >= 0} {
    incr number
    set line [string trim $line]
    if {$line eq ""} continue
    if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
      close $channel
      fail "$path line $number: expected 'key number', got '$line'"
    }
    dict set settings [lindex $line 0] [lindex $line 1]
  }
  close $channel
  return $settings
}

# .csparam NAME=VALUE lines of a stimulus file, as more settings
proc measure::read_csparams {path} {
  if {![file readable $path]} {
    fail "cannot read $path"
  }
  set channel [open $path r]
  set settings [dict create]
  while {[gets $channel line] >= 0} {
    if {[regexp {^\.csparam\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
      if {![string is double -strict $value]} {
        close $channel
        fail "$path: .csparam $name is not a number"
      }
      dict set settings $name $value
    }
  }
  close $channel
  return $settings
}

proc measure::column {waves name} {
  if {![dict exists $waves $name]} {
    fail "wave table has no column '$name'"
  }
  return [dict get $waves $name]
}

proc measure::setting {settings key} {
  if {![dict exists $settings $key]} {
    fail "bench settings lack '$key'"
  }
  return [dict get $settings $key]
}

# value at time t, linear between points
proc measure::sample {times values t} {
  set count [llength $times]
  if {$t <= [lindex $times 0]} {
    return [lindex $values 0]
  }
  if {$t >= [lindex $times end]} {
    return [lindex $values end]
  }
  set low 0
  set high [expr {$count - 1}]
  while {$high - $low > 1} {
    set middle [expr {($low + $high) / 2}]
    if {[lindex $times $middle] <= $t} {
      set low $middle
    } else {
      set high $middle
    }
  }
  set t0 [lindex $times $low]
  set t1 [lindex $times $high]
  set v0 [lindex $values $low]
  set v1 [lindex $values $high]
  if {$t1 == $t0} {
    return $v1
  }
  return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# times at which values cross level going up (sense 1) or down (sense -1)
proc measure::crossings {times values level sense} {
  set result {}
  set previous_t [lindex $times 0]
  set previous_v [lindex $values 0]
  foreach t [lrange $times 1 end] v [lrange $values 1 end] {
    set below_before [expr {$previous_v < $level}]
    set below_now [expr {$v < $level}]
    if {($sense > 0 && $below_before && !$below_now) || ($sense < 0 && !$below_before && $below_now)} {
      if {$v == $previous_v} {
        lappend result $t
      } else {
        lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
      }
    }
    set previous_t $t
    set previous_v $v
  }
  return $result
}

# tokens as {time direction} pairs, direction +1 or -1, from change rising
proc measure::tokens {waves threshold} {
  set times [column $waves time]
  set change [column $waves change]
  set direction [column $waves direction]
  set result {}
  foreach t [crossings $times $change $threshold 1] {
    set up [expr {[sample $times $direction $t] > $threshold ? 1 : -1}]
    lappend result [list $t $up]
  }
  return $result
}

proc measure::count_between {tokens begin end} {
  set count 0
  foreach token $tokens {
    set t [lindex $token 0]
    if {$t >= $begin && $t <= $end} {
      incr count
    }
  }
  return $count
}

proc measure::level {code vrefl} {
  variable lsb
  return [expr {$vrefl + $code * $lsb}]
}

proc measure::code_of {voltage vrefl} {
  variable lsb
  return [expr {int(round(($voltage - $vrefl) / $lsb))}]
}

# tokens whose settled tap did not move one LSB their way, plus tap moves
# that no token explains; the tap is read 'settle' seconds after each token,
# while the comparators are still equalized, because just before a token the
# deciding comparator's input kicks it by up to half an LSB
proc measure::step_errors {waves tokens vrefl begin end settle} {
  set times [column $waves time]
  set tap [column $waves vbot]
  set errors 0
  set expected [code_of [sample $times $tap $begin] $vrefl]
  foreach token $tokens {
    lassign $token t up
    if {$t < $begin || $t > $end} continue
    incr expected $up
    set after [code_of [sample $times $tap [expr {$t + $settle}]] $vrefl]
    incr errors [expr {abs($after - $expected)}]
    set expected $after
  }
  set last [code_of [sample $times $tap $end] $vrefl]
  incr errors [expr {abs($last - $expected)}]
  return $errors
}

# largest |input - DAC level| in LSB over [begin, end]; the DAC level is
# piecewise constant, the settled tap of the loop's current state: the tap
# at 'begin', and from each token on the tap read 'settle' seconds after it,
# so switching glitches and comparator kicks of the tap are not counted
proc measure::track_error {waves tokens vrefl begin end settle} {
  variable lsb
  set times [column $waves time]
  set tap [column $waves vbot]
  set switches [list [list $begin [sample $times $tap $begin]]]
  foreach token $tokens {
    set t [lindex $token 0]
    if {$t < $begin || $t > $end} continue
    lappend switches [list $t [sample $times $tap [expr {$t + $settle}]]]
  }
  set worst 0.0
  set index 0
  set count [llength $switches]
  set level [lindex $switches 0 1]
  foreach t $times input [column $waves vsrc] {
    if {$t < $begin || $t > $end} continue
    while {$index + 1 < $count && [lindex $switches [expr {$index + 1}] 0] <= $t} {
      incr index
      set level [lindex $switches $index 1]
    }
    set error [expr {abs($input - $level) / $lsb}]
    if {$error > $worst} {
      set worst $error
    }
  }
  return $worst
}

# level crossings of an ideal quantizer with a one-LSB guard, from 'code'
proc measure::ideal_crossings {waves vrefl code begin end} {
  set count 0
  foreach t [column $waves time] input [column $waves vsrc] {
    if {$t < $begin || $t > $end} continue
    while {$code < 127 && $input > [level [expr {$code + 1}] $vrefl]} {
      incr code
      incr count
    }
    while {$code > 0 && $input < [level [expr {$code - 1}] $vrefl]} {
      incr code -1
      incr count
    }
  }
  return $count
}

# first time after t0 that the input leaves a quarter LSB about its value
# at t0, or "" if it stays until t1
proc measure::input_moves {times input t0 t1} {
  variable lsb
  set reference [sample $times $input $t0]
  foreach t $times v $input {
    if {$t <= $t0} continue
    if {$t > $t1} break
    if {abs($v - $reference) > 0.25 * $lsb} {
      return $t
    }
  }
  return ""
}

# for each token, from the input's crossing of the ideal trip to the last
# entry of the tap into half an LSB of the value it settles at; the tap is
# judged until the next token or the next move of the input, because a move
# of the input kicks the tap through the comparators' input capacitance
proc measure::delays {waves tokens vrefl code} {
  variable lsb
  set times [column $waves time]
  set input [column $waves vsrc]
  set tap [column $waves vbot]
  set result {}
  set count [llength $tokens]
  for {set index 0} {$index < $count} {incr index} {
    lassign [lindex $tokens $index] t up
    set trip [level [expr {$code + $up}] $vrefl]
    set before {}
    foreach crossing [crossings $times $input $trip $up] {
      if {$crossing <= $t} {
        set before $crossing
      }
    }
    if {$before eq ""} {
      fail "token at $t has no input crossing of [format %.4f $trip] V before it"
    }
    set settle_end [expr {$t + 2e-6}]
    set moved [input_moves $times $input $t $settle_end]
    if {$moved ne "" && $moved < $settle_end} {
      set settle_end $moved
    }
    if {$index + 1 < $count} {
      set next [lindex $tokens [expr {$index + 1}] 0]
      if {$next < $settle_end} {
        set settle_end $next
      }
    }
    set settle_end [expr {$settle_end - 10e-9}]
    set final [sample $times $tap $settle_end]
    set settled $t
    set previous_time $t
    set previous_value [sample $times $tap $t]
    foreach time $times value $tap {
      if {$time <= $t} continue
      if {$time > $settle_end} break
      set error [expr {abs($value - $final) - 0.5 * $lsb}]
      set previous_error [expr {abs($previous_value - $final) - 0.5 * $lsb}]
      if {$error <= 0 && $previous_error > 0} {
        set settled [expr {$previous_time + $previous_error * ($time - $previous_time) / ($previous_error - $error)}]
      }
      set previous_time $time
      set previous_value $value
    }
    lappend result [expr {$settled - $before}]
    incr code $up
  }
  return $result
}

# the code outputs as integers, from the bit columns code6 .. code0
proc measure::codes {waves threshold} {
  set bits {}
  for {set bit 6} {$bit >= 0} {incr bit -1} {
    lappend bits [column $waves code$bit]
  }
  set result {}
  set count [llength [column $waves time]]
  for {set index 0} {$index < $count} {incr index} {
    set value 0
    foreach bit $bits {
      set value [expr {2 * $value + ([lindex $bit $index] > $threshold)}]
    }
    lappend result $value
  }
  return $result
}

# start of the first run of true flags that lasts longer than limit, or ""
proc measure::held_longer {times flags limit} {
  set since ""
  foreach t $times flag $flags {
    if {!$flag} {
      set since ""
    } elseif {$since eq ""} {
      set since $t
    } elseif {$t - $since > $limit} {
      return $since
    }
  }
  return ""
}

# a lost edge between the co-simulated logic and its pins leaves a mark that
# no working loop makes: change held high against a high acknowledge, change
# high with no acknowledge at all, a code step with no token or a token with
# no code step, or a crossing owed for longer than many token cycles
proc measure::check_events {waves tokens vrefl begin end threshold} {
  variable lsb
  set overlap_limit 30e-9
  set change_limit 300e-9
  set guard 30e-9
  set stall_limit 3e-6
  set times [column $waves time]
  set change [column $waves change]
  set ack [column $waves ack]
  set reset [column $waves rst_n]
  set input [column $waves vsrc]
  set codes [codes $waves $threshold]

  set both {}
  set high {}
  foreach c $change a $ack {
    lappend both [expr {$c > $threshold && $a > $threshold}]
    lappend high [expr {$c > $threshold}]
  }
  set since [held_longer $times $both $overlap_limit]
  if {$since ne ""} {
    fail [format "lost logic event: change and ack both high for over %.0f ns from %.4g s" [expr {$overlap_limit * 1e9}] $since]
  }
  set since [held_longer $times $high $change_limit]
  if {$since ne ""} {
    fail [format "lost logic event: change high for over %.0f ns from %.4g s" [expr {$change_limit * 1e9}] $since]
  }

  set expected ""
  set next 0
  set token_count [llength $tokens]
  set quiet_since ""
  set reset_until -Inf
  foreach t $times code $codes r $reset v $input {
    if {$t < $begin || $t > $end} continue
    if {$r < $threshold} {
      set expected ""
      set reset_until [expr {$t + $guard}]
      set quiet_since ""
      continue
    }
    if {$t < $reset_until} continue
    if {$expected eq ""} {
      while {$next < $token_count && [lindex $tokens $next 0] + $guard < $t} {
        incr next
      }
      if {$next < $token_count && [lindex $tokens $next 0] - $guard <= $t} continue
      set expected $code
      set quiet_since $t
    }
    while {$next < $token_count && [lindex $tokens $next 0] - $guard <= $t} {
      incr expected [lindex $tokens $next 1]
      incr next
      set quiet_since $t
    }
    set near [expr {$next < $token_count && [lindex $tokens $next 0] - $guard <= $t}]
    if {$next > 0 && $t - [lindex $tokens [expr {$next - 1}] 0] < $guard} {
      set near 1
    }
    if {!$near && $code != $expected} {
      fail [format "lost logic event: code %d at %.4g s where the tokens give %d" $code $t $expected]
    }
    set owed [expr {($expected < 127 && $v > [level [expr {$expected + 1}] $vrefl] + 0.5 * $lsb) ||
                    ($expected > 0 && $v < [level [expr {$expected - 1}] $vrefl] - 0.5 * $lsb)}]
    if {!$owed} {
      set quiet_since $t
    } elseif {$t - $quiet_since > $stall_limit} {
      fail [format "lost logic event: a crossing owed since %.4g s and no token at code %d" $quiet_since $expected]
    }
  }
}

# least time from the last code bit settling to change rising, over the
# tokens in [begin, end]
proc measure::code_setup {waves tokens threshold begin end} {
  set times [column $waves time]
  set edges {}
  for {set bit 0} {$bit < 7} {incr bit} {
    set values [column $waves code$bit]
    set edges [concat $edges [crossings $times $values $threshold 1] [crossings $times $values $threshold -1]]
  }
  set edges [lsort -real $edges]
  set least ""
  set previous -Inf
  foreach token $tokens {
    set t [lindex $token 0]
    if {$t < $begin || $t > $end} {
      set previous $t
      continue
    }
    set last ""
    foreach edge $edges {
      if {$edge > $previous && $edge <= $t} {
        set last $edge
      }
    }
    if {$last eq ""} {
      fail [format "token at %.4g s has no code edge before it" $t]
    }
    set margin [expr {$t - $last}]
    if {$least eq "" || $margin < $least} {
      set least $margin
    }
    set previous $t
  }
  if {$least eq ""} {
    fail "no token between $begin and $end"
  }
  return $least
}

# tokens inside the windows window1_begin/_end, window2_begin/_end, ...
proc measure::window_tokens {settings tokens} {
  set count 0
  for {set index 1} {[dict exists $settings window${index}_begin]} {incr index} {
    incr count [count_between $tokens [setting $settings window${index}_begin] [setting $settings window${index}_end]]
  }
  return [list $count [expr {$index - 1}]]
}

proc measure::report {name value {format %.4g}} {
  puts "$name = [format $format $value]"
}

proc measure::main {bench folder {stimulus ""}} {
  set waves [read_table [file join $folder wave.txt]]
  set settings [read_settings [file join $folder bench.txt]]
  if {$stimulus ne ""} {
    set settings [dict merge [read_csparams $stimulus] $settings]
  }
  set vrefl [setting $settings vrefl]
  set threshold [expr {0.5 * [setting $settings vddd]}]
  set begin [setting $settings begin]
  set end [setting $settings end]
  set tokens [tokens $waves $threshold]
  if {$bench ni {hold sine ramp step span delay}} {
    fail "unknown bench '$bench' (hold, sine, ramp, step, span or delay)"
  }
  check_events $waves $tokens $vrefl $begin $end $threshold
  switch -- $bench {
    hold {
      lassign [window_tokens $settings $tokens] count windows
      if {$windows == 0} {
        fail "bench settings name no hold window"
      }
      report tokens $count %d
      report windows $windows %d
    }
    sine - ramp - step - span {
      set inside [count_between $tokens $begin $end]
      report tokens $inside %d
      report track_error_lsb [track_error $waves $tokens $vrefl $begin $end 250e-9]
      report step_errors [step_errors $waves $tokens $vrefl $begin $end 250e-9] %d
      set ideal [ideal_crossings $waves $vrefl [setting $settings code] $begin $end]
      report ideal_crossings $ideal %d
      report token_error [expr {abs($inside - $ideal)}] %d
      lassign [window_tokens $settings $tokens] count windows
      if {$windows > 0} {
        report window_tokens $count %d
      }
      if {$bench eq "step"} {
        report code_setup_ns [expr {[code_setup $waves $tokens $threshold $begin $end] * 1e9}]
      }
    }
    delay {
      set inside {}
      foreach token $tokens {
        if {[lindex $token 0] >= $begin && [lindex $token 0] <= $end} {
          lappend inside $token
        }
      }
      if {[llength $inside] == 0} {
        fail "no token between $begin and $end"
      }
      foreach delay [delays $waves $inside $vrefl [setting $settings code]] {
        report delay_ns [expr {$delay * 1e9}]
      }
      report tokens [llength $inside] %d
    }
    default {
      fail "unknown bench '$bench' (hold, sine, ramp, step, span or delay)"
    }
  }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
  set arguments $::argv
  set stimulus ""
  set index [lsearch -exact $arguments --stimulus]
  if {$index >= 0} {
    set stimulus [lindex $arguments [expr {$index + 1}]]
    set arguments [lreplace $arguments $index [expr {$index + 1}]]
  }
  if {[llength $arguments] < 1 || [llength $arguments] > 2 || ($index >= 0 && $stimulus eq "")} {
    puts stderr "usage: tclsh measure.tcl BENCH ?RUN_FOLDER? ?--stimulus FILE?"
    exit 2
  }
  set folder [lindex $arguments 1]
  if {$folder eq ""} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
      puts stderr "measure: no run folder given and SIGNOFF_DIR is not set"
      exit 2
    }
    set folder $::env(SIGNOFF_DIR)
  }
  if {[catch {measure::main [lindex $arguments 0] $folder $stimulus} message]} {
    puts stderr "measure: $message"
    exit 1
  }
}
