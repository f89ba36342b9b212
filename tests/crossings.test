package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts crossings.tcl]

set cases [file join [file dirname [info script]] cases]

test rows-known-answer {rows with samples or stretch are left out, min and max are read} -body {
  set rows [crossings::read_rows [list [file join $cases crossings_rows.toml]]]
  list [dict keys $rows] [dict get $rows comparator.decision_ns] [dict get $rows holdoff.holdoff_ns]
} -result {{comparator.decision_ns holdoff.holdoff_ns} {{} 60} {250 400}}

test rows-missing {a missing configuration fails} -body {
  crossings::read_rows [list [file join $cases no_such.toml]]
} -returnCodes error -match glob -result {cannot read*}

test figures-known-answer {the bench's line at its corner is read, others are not} -body {
  set output "holdoff tt: holdoff_ns=301.2, ready_low_ns=3\nholdoff ss_res_low: holdoff_ns=355.5, ready_low_ns=4\nNot a sign-off."
  crossings::parse_figures $output holdoff ss_res_low
} -result {holdoff_ns 355.5 ready_low_ns 4}

test figures-left-out {a summary line cut short records how many figures it left out} -body {
  set output "rearm tt: t_up=1.6e-05, inc_d=6.9e-06 and 8 more"
  crossings::parse_figures $output rearm tt
} -result {left_out 8 t_up 1.6e-05 inc_d 6.9e-06}

test judge-range {a value below min or above max is missed, inside is met} -body {
  set rows [dict create holdoff.holdoff_ns {250 400} comparator.decision_ns {{} 60}]
  list [crossings::judge $rows holdoff holdoff_ns 249] [crossings::judge $rows holdoff holdoff_ns 401] \
    [crossings::judge $rows holdoff holdoff_ns 300] [crossings::judge $rows comparator decision_ns 61] \
    [crossings::judge $rows comparator decision_ns 59] [crossings::judge $rows comparator cin_pf 9]
} -result {missed missed met missed met {}}

test judge-garbled {a figure that is no number is missed} -body {
  crossings::judge [dict create holdoff.holdoff_ns {250 400}] holdoff holdoff_ns nan
} -result missed

test run-log-known-answer {each name's last value is read, with ngspice's own fields dropped} -body {
  crossings::read_run_log [file join $cases crossings_run rearm tt run.log]
} -result {t_up 1.600000e-05 inc_d 6.900000e-06 rearm_margin_mv 0.29 false_assertions 0}

test run-log-missing {a missing run log fails} -body {
  crossings::read_run_log [file join $cases crossings_run rearm ss_cold run.log]
} -returnCodes error -match glob -result {cannot read*}

test complete-left-out {the figures left out of the summary are added from the run's log} -body {
  set output "rearm tt: t_up=1.6e-05, inc_d=6.9e-06 and 2 more\nNot a sign-off. runs in [file join $cases crossings_run]"
  set figures [crossings::parse_figures $output rearm tt]
  crossings::complete_figures $figures $output rearm tt
} -result {t_up 1.6e-05 inc_d 6.9e-06 rearm_margin_mv 0.29 false_assertions 0}

test complete-short-log {a log that holds fewer figures than were left out fails} -body {
  set output "rearm tt: t_up=1.6e-05 and 4 more\nNot a sign-off. runs in [file join $cases crossings_run]"
  crossings::complete_figures [crossings::parse_figures $output rearm tt] $output rearm tt
} -returnCodes error -match glob -result {*holds 3 of the 4 figures left out}

test complete-no-folder {figures left out with no run folder named fail} -body {
  set output "rearm tt: t_up=1.6e-05 and 2 more"
  crossings::complete_figures [crossings::parse_figures $output rearm tt] $output rearm tt
} -returnCodes error -match glob -result {*named no run folder*}

cleanupTests
