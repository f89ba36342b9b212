source [file join [file dirname [file normalize [info script]]] records.tcl]

namespace eval plot_spectrum {
  variable top_hz 100e3
  variable floor_db -160
}

proc plot_spectrum::fail {message} {
  return -code error -errorcode BOOTICK $message
}

proc plot_spectrum::plot {events_path params_path from periods output} {
  variable top_hz
  variable floor_db
  if {![string is double -strict $from] || $from < 0} {
    fail "FROM '$from' is not a time in seconds"
  }
  if {![string is integer -strict $periods] || $periods < 1} {
    fail "PERIODS '$periods' is not a whole number of periods"
  }
  set frequency $sndr::frequency
  set duration [expr {$periods / double($frequency)}]
  set levels [records::levels $params_path]
  set events [sndr::read_events $events_path]
  set segments [sndr::segments $events $levels $from [expr {$from + $duration}]]
  set top [expr {int(floor($top_hz * $duration + 1e-9))}]
  set amplitudes [records::spectrum $segments $from $duration $top]
  if {[lindex $amplitudes $periods-1] <= 0} {
    fail "no signal in the bin at $frequency Hz"
  }

  # an empty bin is drawn at the floor rather than left out
  set folder [file dirname [file normalize $events_path]]
  set data [file join $folder spectrum.dat]
  set channel [open $data w]
  set index 0
  foreach amplitude $amplitudes {
    incr index
    set level [expr {$amplitude > 0 ? max($floor_db, 20 * log10($amplitude / $records::full_scale)) : $floor_db}]
    puts $channel [format "%.6f %.3f" [expr {$index / $duration / 1e3}] $level]
  }
  close $channel

  set script [file join $folder spectrum.gp]
  set channel [open $script w]
  puts $channel "set terminal pngcairo size 800,400 font ',10'"
  puts $channel "set output '[file normalize $output]'"
  puts $channel "set xlabel 'frequency (kHz)'"
  puts $channel "set ylabel 'DAC level (dBFS)'"
  puts $channel "set xrange \[0:[expr {$top_hz / 1e3}]\]"
  puts $channel "set yrange \[-140:0\]"
  puts $channel "set grid"
  puts $channel "set key off"
  puts $channel "set object 1 rectangle from 0, graph 0 to [expr {$records::band / 1e3}], graph 1 behind fillcolor rgb '#dde8f5' fillstyle solid noborder"
  puts $channel "set label 1 '20 kHz band' at [expr {$records::band / 1e3 - 0.5}], -8 right"
  puts $channel "plot '$data' using 1:2 with lines lw 1 lc rgb '#1f4e8c'"
  close $channel
  if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed (apt-get install gnuplot-nox)"
  }
  exec gnuplot $script
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
  if {[llength $::argv] != 5} {
    puts stderr "usage: tclsh scripts/plot_spectrum.tcl EVENTS PARAMS FROM PERIODS OUTPUT.png"
    exit 2
  }
  if {[catch {plot_spectrum::plot {*}$::argv} message]} {
    puts stderr "plot_spectrum: $message"
    exit 1
  }
}
