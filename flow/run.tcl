proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail_of {path lines} {
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path]
    set text [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $text end-[expr {$lines - 1}] end] \n]
}

if {![file exists flow/config.mk] || ![file exists rtl/bootick_logic.sv]} {
    fail "run from the project's root"
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file normalize build/flow]
}
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
set lib_dir $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners [list slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib]

# stock flow to the final database
set env(TMPDIR) /tmp
set started [clock seconds]
cd $work
set flow_log [file join $work flow.log]
if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk NUM_CORES=2 >& $flow_log}]} {
    puts stderr [tail_of $flow_log 30]
    fail "the stock flow failed, see $flow_log"
}
cd $root
puts [format "flow_minutes = %.1f" [expr {([clock seconds] - $started) / 60.0}]]

set results [file join $work results sky130hd bootick base]
foreach file {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $file]] || [file size [file join $results $file]] == 0} {
        fail "the flow left no $file in $results"
    }
}
set route_report [file join $work reports sky130hd bootick base 5_route_drc.rpt]
if {![file exists $route_report]} {
    fail "the router left no DRC report"
}
set channel [open $route_report]
set text [read $channel]
close $channel
set route_markers [regexp -all -line {^\s*violation type:} $text]
if {$route_markers == 0 && [string trim $text] ne ""} {
    fail "unread router DRC report $route_report"
}

# one corner loaded at a time
proc timing {mode corner lib layout} {
    global env root results work
    set env(TIMING_MODE) $mode
    set env(TIMING_ODB) [file join $results 6_final.odb]
    set env(TIMING_SPEF) [file join $results 6_final.spef]
    set env(TIMING_LIB) $lib
    set env(TIMING_SDC) [file join $root flow bootick.sdc]
    set env(TIMING_LAYOUT) $layout
    set log [file join $work timing_${mode}_$corner.log]
    set status [catch {exec openroad -no_init -exit [file join $root flow timing.tcl] >& $log}]
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match "error: *" $line]} {
            fail "$corner $mode: [string range $line 7 end]"
        }
    }
    if {$status} {
        puts stderr [tail_of $log 30]
        fail "$corner $mode timing failed, see $log"
    }
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^figure (\w+) (\S+)$} $text] {
        dict set figures $name $value
    }
    return $figures
}

set violations 0
set printed {}
foreach {corner lib} $corners {
    set layout ""
    if {$corner eq "slow"} {
        set layout [file join $work drc_final.rpt]
    }
    set signoff [timing signoff $corner $lib $layout]
    set margins [timing margin $corner $lib ""]

    set counts {electrical_violations}
    if {$layout ne ""} {
        lappend counts antenna_violations
        if {![dict exists $signoff drc_violations]} {
            fail "$corner: no drc_violations figure"
        }

        # the router's last report and a fresh check of the final database
        # see the same wires, so the larger count stands
        incr violations [expr {max($route_markers, int([dict get $signoff drc_violations]))}]
    }
    foreach name $counts {
        if {![dict exists $signoff $name]} {
            fail "$corner: no $name figure"
        }
        incr violations [expr {int([dict get $signoff $name])}]
    }
    foreach name {setup_slack hold_slack} {
        if {![dict exists $signoff $name]} {
            fail "$corner: no $name figure"
        }
        lappend printed ${name}_${corner}_ns [dict get $signoff $name]
    }
    foreach name {change_margin direction_margin direction_setup_margin} {
        if {![dict exists $margins $name]} {
            fail "$corner: no $name figure"
        }
        lappend printed ${name}_${corner}_ns [dict get $margins $name]
    }
}

foreach {name value} $printed {
    puts "$name = $value"
}
puts "violations = $violations"

foreach {name value} $printed {
    if {[string match *margin* $name] && $value < 0} {
        fail "$name is negative"
    }
}
