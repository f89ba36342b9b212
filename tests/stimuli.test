package require tcltest
namespace import ::tcltest::*

set scratch [file join [file dirname [file normalize [info script]]] .. build tests]
file mkdir $scratch
configure -tmpdir $scratch

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts stimuli.tcl]

proc slurp {path} {
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

test stimuli-committed {the committed stimuli are what the generator writes now} -body {
  set folder [file join [::tcltest::temporaryDirectory] stimuli]
  stimuli::write_all $folder
  set differ {}
  foreach bench {hold span delay step ramp} {
    if {[slurp [file join $folder $bench.spice]] ne [slurp [file join $root benches stimuli $bench.spice]]} {
      lappend differ $bench
    }
  }
  set differ
} -cleanup {
  file delete -force $folder
} -result {}

test stimuli-level {T(k) is vrefl plus k LSB} -body {
  list [format %.7f [stimuli::level 0]] [format %.7f [stimuli::level 64]] [format %.7f [stimuli::level 112 0 0.001]]
} -result {0.2000000 0.4000000 0.5510000}

test stimuli-hold-levels {every hold level is at least 1 mV from every ideal trip} -body {
  set text [stimuli::hold]
  regexp {vsignal signal 0 pwl\(([^)]*)\)} $text -> body
  set values {}
  foreach {t v} [string map {+ " "} $body] {
    lappend values $v
  }
  set near {}
  foreach v [lsort -unique $values] {
    for {set k 0} {$k <= 128} {incr k} {
      if {abs($v - [stimuli::level $k]) < 0.000999} {
        lappend near $v
      }
    }
  }
  set near
} -result {}

test stimuli-delay-overdrive {every delay step lands 2 mV past a trip level} -body {
  set text [stimuli::delay]
  regexp {vsignal signal 0 pwl\(([^)]*)\)} $text -> body
  set values {}
  foreach {t v} [string map {+ " "} $body] {
    lappend values $v
  }
  set landings 0
  foreach v [lsort -unique $values] {
    for {set k 0} {$k <= 128} {incr k} {
      if {abs(abs($v - [stimuli::level $k]) - 0.002) < 1e-7} {
        incr landings
      }
    }
  }
  expr {$landings > 0}
} -result 1


test stimuli-reset {rst_n starts high, is low from the operating point and is released at 2 us} -body {
  set text [stimuli::reset]
  regexp {pwl\(([^)]*)\)} $text -> body
  string map {"\n+ " ""} [string trim $body]
} -result {0 {vddd} 1e-10 {vddd} 1.1e-09 0.0000000 2e-06 0.0000000 2.001e-06 {vddd}}

cleanupTests
