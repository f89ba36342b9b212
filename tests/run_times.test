package require tcltest
namespace import ::tcltest::*

set scratch [file join [file dirname [file normalize [info script]]] .. build tests]
file mkdir $scratch
configure -tmpdir $scratch

source [file join [file dirname [info script]] .. scripts run_times.tcl]

proc make_run {folder bench run begin end} {
  set path [file join $folder spec $bench $run]
  file mkdir $path
  close [open [file join $path run.sp] w]
  close [open [file join $path run.log] w]
  file mtime [file join $path run.sp] $begin
  file mtime [file join $path run.log] $end
}

test times-known-answer {runs are summed per bench, and the longest is found in either order} -body {
  set folder [file join [::tcltest::temporaryDirectory] times_run]
  file delete -force $folder
  make_run $folder hold tt 1000 1600
  make_run $folder hold ss_cold 2000 3800
  make_run $folder delay tt 1000 1120
  make_run $folder delay ff_hot 1000 1060
  set times [run_times::collect $folder]
  list [dict get $times hold] [dict get $times delay]
} -cleanup {
  file delete -force [file join [::tcltest::temporaryDirectory] times_run]
} -result {{2 40.0 30.0} {2 3.0 2.0}}

test times-table {the table sums every bench} -body {
  run_times::table [dict create delay {2 3.0 2.0} hold {2 40.0 30.0}]
} -result "| Bench | Runs | Minutes, all runs | Minutes, longest run |\n|---|---|---|---|\n| delay | 2 | 3.0 | 2.0 |\n| hold | 2 | 40.0 | 30.0 |\n| all | | 43.0 | |\n"

test times-missing {a folder with no spec folder fails} -body {
  run_times::collect [file join [::tcltest::temporaryDirectory] no_such_run]
} -returnCodes error -match glob -result {no spec folder in*}

test times-no-deck {a run folder without its deck fails} -body {
  set folder [file join [::tcltest::temporaryDirectory] times_broken]
  file mkdir [file join $folder spec hold tt]
  run_times::collect $folder
} -cleanup {
  file delete -force [file join [::tcltest::temporaryDirectory] times_broken]
} -returnCodes error -match glob -result {*has no run.sp or command.log.cmd}

test times-command-bench {a command bench is timed from its command line to its last file, in any folder below} -body {
  set folder [file join [::tcltest::temporaryDirectory] times_command]
  file delete -force $folder
  set run [file join $folder spec flow tt]
  file mkdir [file join $run results deep]
  close [open [file join $run command.log.cmd] w]
  close [open [file join $run command.log] w]
  close [open [file join $run results deep final.odb] w]
  file mtime [file join $run command.log.cmd] 1000
  file mtime [file join $run command.log] 1030
  file mtime [file join $run results deep final.odb] 1090
  dict get [run_times::collect $folder] flow
} -cleanup {
  file delete -force [file join [::tcltest::temporaryDirectory] times_command]
} -result {1 1.5 1.5}

cleanupTests
