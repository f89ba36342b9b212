source [file join [file dirname [file normalize [info script]]] model_params.tcl]

namespace eval sndr {
  variable codes 128
  variable frequency 5e3
  variable band 20e3
  variable pi [expr {acos(-1)}]
}

proc sndr::fail {message} {
  return -code error -errorcode BOOTICK $message
}

# events file

proc sndr::read_events {path} {
  variable codes
  set text [model_params::read_text $path]
  set start ""
  set finish ""
  set changes {}
  set tokens {}
  set previous 0.0
  set number 0
  set seen 0
  foreach line [split $text \n] {
    incr number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} {
      continue
    }
    incr seen
    if {$finish ne ""} {
      fail "$path line $number: event after the end line"
    }
    if {[llength $fields] != 3} {
      fail "$path line $number: expected three fields, got '[string trim $line]'"
    }
    lassign $fields kind time value
    if {![string is double -strict $time] || [string match -nocase *nan* $time] || [string match -nocase *inf* $time]} {
      fail "$path line $number: time '$time' is not a number"
    }
    if {$time < $previous} {
      fail "$path line $number: time goes backwards to $time s"
    }
    set previous $time
    switch -- $kind {
      start {
        if {$seen != 1} {
          fail "$path line $number: start must come once, first"
        }
        if {$time != 0} {
          fail "$path line $number: start at $time s, expected 0"
        }
        set start [code $path $number $value]
      }
      code {
        if {$start eq ""} {
          fail "$path line $number: code before the start line"
        }
        lappend changes [list $time [code $path $number $value]]
      }
      token {
        if {$start eq ""} {
          fail "$path line $number: token before the start line"
        }
        if {$value ni {+1 -1 1}} {
          fail "$path line $number: token direction '$value', expected +1 or -1"
        }
        lappend tokens [list $time [expr {int($value)}]]
      }
      end {
        if {$start eq ""} {
          fail "$path line $number: end before the start line"
        }
        set finish [list $time [code $path $number $value]]
      }
      default {
        fail "$path line $number: unknown event '$kind'"
      }
    }
  }
  if {$start eq ""} {
    fail "$path: no start line"
  }
  if {$finish eq ""} {
    fail "$path: no end line"
  }
  set last $start
  if {$changes ne ""} {
    set last [lindex $changes end 1]
  }
  if {[lindex $finish 1] != $last} {
    fail "$path: end code [lindex $finish 1] is not the last code $last"
  }
  return [dict create start $start changes $changes tokens $tokens end [lindex $finish 0]]
}

proc sndr::code {path number value} {
  variable codes
  if {![string is integer -strict $value] || $value < 0 || $value >= $codes} {
    fail "$path line $number: code '$value' is not 0 to [expr {$codes - 1}]"
  }
  return [expr {int($value)}]
}

# piecewise-constant level

# segments {begin end volts} of the level between from and to
proc sndr::segments {events levels from to} {
  if {$to > [dict get $events end]} {
    fail [format "events end at %.6g s, before the window's end at %.6g s" [dict get $events end] $to]
  }
  set code [dict get $events start]
  set begin $from
  set result {}
  foreach change [dict get $events changes] {
    lassign $change time next
    if {$time <= $from} {
      set code $next
      continue
    }
    if {$time >= $to} {
      break
    }
    lappend result [list $begin $time [lindex $levels $code]]
    set begin $time
    set code $next
  }
  lappend result [list $begin $to [lindex $levels $code]]
  return $result
}

# fourier coefficient of bin index over the window, as an amplitude in volts;
# each segment's integral is exact, so no window or resampling enters
proc sndr::amplitude {segments from duration index} {
  variable pi
  set omega [expr {2 * $pi * $index / $duration}]
  set real 0.0
  set imaginary 0.0
  foreach segment $segments {
    lassign $segment begin end value
    set a [expr {$omega * ($begin - $from)}]
    set b [expr {$omega * ($end - $from)}]
    set real [expr {$real + $value * (sin($b) - sin($a))}]
    set imaginary [expr {$imaginary + $value * (cos($b) - cos($a))}]
  }
  return [expr {2 / ($omega * $duration) * hypot($real, $imaginary)}]
}

# sndr in dB: the signal bin against every other bin above dc up to the band's edge
proc sndr::sndr {segments from periods frequency band} {
  set duration [expr {$periods / double($frequency)}]
  set top [expr {int(floor($band * $duration + 1e-9))}]
  if {$top <= $periods} {
    fail "band $band Hz holds no bin above the signal"
  }
  set signal 0.0
  set rest 0.0
  for {set index 1} {$index <= $top} {incr index} {
    set power [expr {[amplitude $segments $from $duration $index] ** 2 / 2}]
    if {$index == $periods} {
      set signal $power
    } else {
      set rest [expr {$rest + $power}]
    }
  }
  if {$signal <= 0} {
    fail "no signal in the bin at $frequency Hz"
  }
  if {$rest <= 0} {
    fail "nothing in band besides the signal, which no quantizer gives"
  }
  return [dict create \
    sndr_db [expr {10 * log10($signal / $rest)}] \
    signal_v [expr {sqrt(2 * $signal)}] \
    rest_v [expr {sqrt($rest)}]]
}

proc sndr::measure {events_path params_path from periods {frequency ""} {band ""}} {
  if {$frequency eq ""} {
    set frequency $::sndr::frequency
  }
  if {$band eq ""} {
    set band $::sndr::band
  }
  set params [model_params::read_params $params_path]
  set levels [lmap tap [dict get $params taps] {lindex $tap 1}]
  set events [read_events $events_path]
  set to [expr {$from + $periods / double($frequency)}]
  set figures [sndr [segments $events $levels $from $to] $from $periods $frequency $band]
  set up 0
  set down 0
  foreach token [dict get $events tokens] {
    lassign $token time direction
    if {$time >= $from && $time < $to} {
      if {$direction > 0} {
        incr up
      } else {
        incr down
      }
    }
  }
  dict set figures tokens [expr {$up + $down}]
  dict set figures tokens_up $up
  dict set figures tokens_down $down
  dict set figures tokens_total [llength [dict get $events tokens]]
  dict set figures code_changes [llength [dict get $events changes]]
  return $figures
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
  set usage "usage: tclsh scripts/sndr.tcl EVENTS PARAMS FROM PERIODS ?FREQUENCY? ?BAND?"
  if {[llength $::argv] < 4 || [llength $::argv] > 6} {
    puts stderr $usage
    exit 2
  }
  if {[catch {sndr::measure {*}$::argv} figures]} {
    puts stderr "sndr: $figures"
    exit 1
  }
  puts [format "sndr_db = %.3f" [dict get $figures sndr_db]]
  puts [format "signal_mv = %.4f" [expr {[dict get $figures signal_v] * 1e3}]]
  foreach name {tokens tokens_up tokens_down} {
    puts "$name = [dict get $figures $name]"
  }
}
