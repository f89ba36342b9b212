# Plots the input against the DAC level from a sine run, as a small PNG.
#
#   tclsh scripts/plot_sine.tcl RUN_FOLDER OUTPUT.png

source [file join [file dirname [info script]] measure.tcl]

proc plot_sine {folder output} {
  if {[auto_execok gnuplot] eq ""} {
    measure::fail "gnuplot is not installed (apt-get install gnuplot-nox)"
  }
  set waves [measure::read_table [file join $folder wave.txt]]
  set data [file join $folder plot.dat]
  set channel [open $data w]
  set last -1.0
  foreach t [measure::column $waves time] input [measure::column $waves vsrc] tap [measure::column $waves vbot] {
    # one point every 50 ns is plenty for a 200 us period
    if {$t - $last < 50e-9} continue
    set last $t
    puts $channel [format "%.4f %.6f %.6f" [expr {$t * 1e6}] [expr {$input * 1e3}] [expr {$tap * 1e3}]]
  }
  close $channel
  set script [file join $folder plot.gp]
  set channel [open $script w]
  puts $channel "set terminal pngcairo size 800,450 font ',10'"
  puts $channel "set output '$output'"
  puts $channel "set xlabel 'time (us)'"
  puts $channel "set ylabel 'voltage (mV)'"
  puts $channel "set key top right"
  puts $channel "set grid"
  puts $channel "plot '$data' using 1:2 with lines lw 1.5 title 'input', '$data' using 1:3 with steps lw 1 title 'DAC level (vbot)'"
  close $channel
  exec gnuplot $script
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
  if {[llength $::argv] != 2} {
    puts stderr "usage: tclsh plot_sine.tcl RUN_FOLDER OUTPUT.png"
    exit 2
  }
  if {[catch {plot_sine {*}$::argv} message]} {
    puts stderr "plot_sine: $message"
    exit 1
  }
}
