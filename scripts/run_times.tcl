# Wall-clock minutes of each bench's runs in a signoff run folder, from the
# times at which each run's deck (or a command bench's command line) was
# written and its last file, in any folder below it, was touched. Each
# ngspice run is single-threaded, so on a machine that runs no more jobs than
# it has cores this is the run's CPU time.
#
#   tclsh scripts/run_times.tcl build/signoff/NAME

namespace eval run_times {}

proc run_times::fail {message} {
  return -code error -errorcode BOOTICK $message
}

# latest modification time of any file at or below folder
proc run_times::last_touched {folder} {
  set latest 0
  foreach path [glob -nocomplain -types f -directory $folder *] {
    set latest [expr {max($latest, [file mtime $path])}]
  }
  foreach child [glob -nocomplain -types d -directory $folder *] {
    set latest [expr {max($latest, [last_touched $child])}]
  }
  return $latest
}

# {bench {runs total_minutes longest_minutes}} over BENCH/RUN folders
proc run_times::collect {folder} {
  set spec [file join $folder spec]
  if {![file isdirectory $spec]} {
    fail "no spec folder in $folder"
  }
  set result [dict create]
  foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
    set runs 0
    set total 0.0
    set longest 0.0
    foreach run [glob -nocomplain -types d -directory $bench *] {
      set deck [file join $run run.sp]
      set command [file join $run command.log.cmd]
      if {[file exists $deck]} {
        set begin [file mtime $deck]
      } elseif {[file exists $command]} {
        set begin [file mtime $command]
      } else {
        fail "$run has no run.sp or command.log.cmd"
      }
      set end [expr {max($begin, [last_touched $run])}]
      set minutes [expr {($end - $begin) / 60.0}]
      incr runs
      set total [expr {$total + $minutes}]
      set longest [expr {max($longest, $minutes)}]
    }
    if {$runs > 0} {
      dict set result [file tail $bench] [list $runs $total $longest]
    }
  }
  if {[dict size $result] == 0} {
    fail "no runs under $spec"
  }
  return $result
}

proc run_times::table {times} {
  set text "| Bench | Runs | Minutes, all runs | Minutes, longest run |\n|---|---|---|---|\n"
  set sum 0.0
  dict for {bench entry} $times {
    lassign $entry runs total longest
    append text [format "| %s | %d | %.1f | %.1f |\n" $bench $runs $total $longest]
    set sum [expr {$sum + $total}]
  }
  append text [format "| all | | %.1f | |\n" $sum]
  return $text
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
  if {[llength $::argv] != 1} {
    puts stderr "usage: tclsh run_times.tcl SIGNOFF_RUN_FOLDER"
    exit 2
  }
  if {[catch {puts -nonewline [run_times::table [run_times::collect [lindex $::argv 0]]]} message]} {
    puts stderr "run_times: $message"
    exit 1
  }
}
