# Plots INL and DNL against code from a dac bench run, as a small PNG.
#
#   tclsh scripts/plot_linearity.tcl RUN_FOLDER OUTPUT.png

source [file join [file dirname [info script]] dac_linearity.tcl]

proc plot_linearity {folder output} {
  if {[auto_execok gnuplot] eq ""} {
    error "gnuplot is not installed (apt-get install gnuplot-nox)"
  }
  set figures [dac_linearity::linearity {*}[dac_linearity::read_taps [file join $folder taps.txt]]]
  set data [file join $folder linearity.dat]
  set channel [open $data w]
  set code 0
  foreach inl [dict get $figures inl] dnl [dict get $figures dnl] {
    puts $channel [format "%d %.5f %.5f" $code $inl $dnl]
    incr code
  }
  close $channel

  set script [file join $folder linearity.gp]
  set channel [open $script w]
  puts $channel "set terminal pngcairo size 800,400 font ',10'"
  puts $channel "set output '$output'"
  puts $channel "set xlabel 'code'"
  puts $channel "set ylabel 'error (LSB)'"
  puts $channel "set xrange \[0:127\]"
  puts $channel "set xtics 16"
  puts $channel "set key top left"
  puts $channel "set grid"
  puts $channel "plot '$data' using 1:2 with linespoints pt 7 ps 0.4 title 'INL', '$data' using 1:3 with linespoints pt 7 ps 0.4 title 'DNL'"
  close $channel
  exec gnuplot $script
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
  if {[llength $::argv] != 2} {
    puts stderr "usage: tclsh plot_linearity.tcl RUN_FOLDER OUTPUT.png"
    exit 2
  }
  if {[catch {plot_linearity {*}$::argv} message]} {
    puts stderr "plot_linearity: $message"
    exit 1
  }
}
