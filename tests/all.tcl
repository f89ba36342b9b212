# Runs every tests/*.test file in its own interpreter and ends with the
# count line that CI reads.

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach path [lsort [glob -nocomplain -directory $folder *.test]] {
  set status [catch {exec [info nameofexecutable] $path 2>@1} output]
  puts $output
  if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
      incr failed $skip
      lappend broken "[file tail $path]: $skip skipped"
    }
  } else {
    incr failed
    lappend broken "[file tail $path]: no tcltest summary (exit status $status)"
  }
}

foreach line $broken {
  puts "broken: $line"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
