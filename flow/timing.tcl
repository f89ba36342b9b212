proc fail {message} {
    puts "error: $message"
    exit 1
}

proc ns {seconds} {
    return [sta::time_sta_ui $seconds]
}

proc capture {args} {
    sta::redirect_string_begin
    set status [catch {uplevel 1 $args} message]
    set text [sta::redirect_string_end]
    if {$status} {
        fail "$args: $message"
    }
    return $text
}

proc figure {name value} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        fail "$name reads \"$value\""
    }
    puts [format "figure %s %.4f" $name $value]
}

foreach name {TIMING_MODE TIMING_ODB TIMING_SPEF TIMING_LIB TIMING_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {TIMING_ODB TIMING_SPEF TIMING_LIB TIMING_SDC} {
    if {![file readable $::env($name)]} {
        fail "cannot read $::env($name)"
    }
}

read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)
set block [ord::get_db_block]

# named cells
proc instance {name} {
    set inst [$::block findInst $name]
    if {$inst eq "NULL"} {
        fail "no instance $name in the final database"
    }
    return $inst
}

proc iterm_net {inst pin} {
    set iterm [$inst findITerm $pin]
    if {$iterm eq "NULL" || [$iterm getNet] eq "NULL"} {
        fail "[$inst getName]/$pin is not connected"
    }
    return [$iterm getNet]
}

proc iterm_net_out {inst} {
    foreach iterm [$inst getITerms] {
        if {[$iterm isOutputSignal]} {
            return [$iterm getNet]
        }
    }
    fail "[$inst getName] has no output"
}

proc single {kind pattern} {
    set found {}
    foreach inst [$::block getInsts] {
        if {[string match $pattern [$inst getName]] && [[$inst getMaster] isSequential]} {
            lappend found $inst
        }
    }
    if {[llength $found] != 1} {
        fail "[llength $found] instances match the $kind pattern $pattern"
    }
    return [lindex $found 0]
}

set token_register [single token {logic_core.control.shift$*}]
set direction_latch [single direction {logic_core.control.direction$*}]
set token_name [$token_register getName]
set latch_name [$direction_latch getName]

set ring_registers {}
foreach inst [$block getInsts] {
    if {[string match {logic_core.lsb_ring.select*} [$inst getName]]
        || [string match {logic_core.msb_chain.select*} [$inst getName]]} {
        lappend ring_registers [$inst getName]
    }
}
if {[llength $ring_registers] != 24} {
    fail "found [llength $ring_registers] ring and chain registers, expected 24"
}

if {$::env(TIMING_MODE) eq "signoff"} {

    # token delay as drawn in the whole circuit
    set previous [iterm_net [instance delay_change0] A]
    foreach index {0 1 2 3 4 5 6 7 8 9} {
        set inst [instance delay_change$index]
        if {[[$inst getMaster] getName] ne "sky130_fd_sc_hd__dlygate4sd3_1"} {
            fail "delay_change$index is a [[$inst getMaster] getName]"
        }
        if {$index > 0 && [iterm_net $inst A] ne $previous} {
            fail "delay_change$index does not follow delay_change[expr {$index - 1}]"
        }
        set previous [iterm_net $inst X]
    }
    set buffer [instance out_change]
    if {[[$buffer getMaster] getName] ne "sky130_fd_sc_hd__buf_2" || [iterm_net $buffer A] ne $previous} {
        fail "out_change is not the buf_2 after delay_change9"
    }
    if {[[iterm_net $buffer X] getName] ne "change"} {
        fail "out_change does not drive the port change"
    }
    foreach name {delay_change0 delay_change1 delay_change2 delay_change3 delay_change4
                  delay_change5 delay_change6 delay_change7 delay_change8 delay_change9 out_change} {
        foreach pin {VPWR VPB VGND VNB} {
            iterm_net [instance $name] $pin
        }
    }

    read_spef $::env(TIMING_SPEF)
    read_sdc $::env(TIMING_SDC)
    set_propagated_clock [all_clocks]
    set_timing_derate -early -cell_delay 0.95
    set_timing_derate -early -net_delay 0.95
    set_timing_derate -late -cell_delay 1.05
    set_timing_derate -late -net_delay 1.05

    # parasitics on every net with a load
    set annotation [capture report_parasitic_annotation -report_unannotated]
    if {![regexp {Found (\d+) unannotated drivers\.\n(.*?)Found \d+ partially unannotated drivers} \
              $annotation -> count listed]} {
        fail "unread parasitic annotation report: $annotation"
    }
    set unannotated {}
    foreach name $listed {
        set net [[sta::get_port_pin_error pin $name] net]
        if {$net ne "NULL" && $net ne "" && [llength [get_pins -quiet -of_objects $net]] > 1} {
            lappend unannotated $name
        }
    }
    if {[llength $listed] != $count} {
        fail "parasitic annotation report lists [llength $listed] of $count drivers"
    }
    if {[llength $unannotated]} {
        fail "no parasitics on [join $unannotated {, }]"
    }

    if {![check_setup -verbose -no_clock -unconstrained_endpoints]} {
        fail "check_setup found unclocked storage or unconstrained endpoints"
    }

    # worst setup slack, with each borrowing latch counted by what is left
    # of its window; OpenSTA shows a latch whose data arrives while its gate
    # is open at slack 0, and the paths that carry the borrowed time on from
    # its output are timed at their own endpoints
    sta::set_report_path_format full
    sta::set_report_path_digits 4
    set setup_worst 1e30
    set path_ends [find_timing_paths -path_delay max -group_path_count 10000 -endpoint_path_count 10]
    if {[llength $path_ends] == 0} {
        fail "no constrained setup paths"
    }
    foreach path_end $path_ends {
        set slack [ns [$path_end slack]]
        if {[$path_end is_latch_check]} {
            set report [capture sta::report_path_end $path_end]
            if {![regexp -line {^\s*max time borrow\s+(\S+)\s*$} $report -> borrow_limit]
                || ![regexp -line {^\s*actual time borrow\s+(\S+)\s*$} $report -> borrow]
                || ![string is double -strict $borrow_limit] || ![string is double -strict $borrow]} {
                fail "unread time borrowing at [get_full_name [$path_end pin]]: $report"
            }
            if {$borrow > 0 && $slack >= 0} {
                set slack [expr {$borrow_limit - $borrow}]
            }
        }
        set setup_worst [expr {min($setup_worst, $slack)}]
    }
    figure setup_slack $setup_worst
    figure hold_slack [ns [sta::worst_slack_cmd min]]

    # electrical limits; the kit sets no fanout limit, and the fanout
    # count crashes this build, so slew and capacitance stand alone
    set electrical 0
    foreach count [list [sta::max_slew_violation_count] [sta::max_capacitance_violation_count]] {
        if {![string is integer -strict $count]} {
            fail "unread limit count $count"
        }
        incr electrical $count
    }
    figure electrical_violations $electrical

    if {[info exists ::env(TIMING_LAYOUT)] && $::env(TIMING_LAYOUT) ne ""} {
        set antennas [check_antennas]
        if {![string is integer -strict $antennas]} {
            fail "check_antennas returned \"$antennas\""
        }
        figure antenna_violations $antennas

        set report $::env(TIMING_LAYOUT)
        file delete $report
        drt::check_drc -output_file $report
        if {![file exists $report]} {
            fail "check_drc wrote no report"
        }
        set channel [open $report]
        set text [read $channel]
        close $channel
        set markers [regexp -all -line {^\s*violation type:} $text]
        if {$markers == 0 && [string trim $text] ne ""} {
            fail "unread check_drc report $report"
        }
        figure drc_violations $markers
    }

} elseif {$::env(TIMING_MODE) eq "margin"} {

    read_spef $::env(TIMING_SPEF)

    # open the loop: keep only what the direction latch drives into the
    # token register's clock, so the search follows direction through fire
    # and through the register to the ring; the removed pins load nets that
    # no measured path uses, or the token tree, which they make earlier
    set clock_pin [$token_register findITerm CLK]
    set cone {}
    set frontier [list [iterm_net $token_register CLK]]
    while {[llength $frontier]} {
        set net [lindex $frontier 0]
        set frontier [lrange $frontier 1 end]
        foreach iterm [$net getITerms] {
            if {![$iterm isOutputSignal]} {
                continue
            }
            set inst [$iterm getInst]
            if {$inst eq $direction_latch || [lsearch -exact $cone $inst] >= 0} {
                continue
            }
            if {[[$inst getMaster] isSequential]} {
                continue
            }
            lappend cone $inst
            foreach input [$inst getITerms] {
                if {[$input isInputSignal] && [$input getNet] ne "NULL"} {
                    lappend frontier [$input getNet]
                }
            }
        }
    }

    # forward from the latch
    set reached [list [iterm_net $direction_latch Q]]
    set changed 1
    while {$changed} {
        set changed 0
        foreach inst $cone {
            set output [iterm_net_out $inst]
            if {[lsearch -exact $reached $output] >= 0} {
                continue
            }
            foreach input [$inst getITerms] {
                if {[$input isInputSignal] && [lsearch -exact $reached [$input getNet]] >= 0} {
                    lappend reached $output
                    set changed 1
                    break
                }
            }
        }
    }
    set opened 0
    foreach inst $cone {
        if {[lsearch -exact $reached [iterm_net_out $inst]] < 0} {
            continue
        }
        foreach input [$inst getITerms] {
            if {[$input isInputSignal] && [$input getNet] ne "NULL"
                && [lsearch -exact $reached [$input getNet]] < 0} {
                $input disconnect
                incr opened
            }
        }
    }
    foreach pin {GATE D} {
        [$direction_latch findITerm $pin] disconnect
    }
    if {$opened == 0} {
        fail "no side input of the fire gates was opened"
    }

    set_timing_derate -early -cell_delay 0.95
    set_timing_derate -early -net_delay 0.95
    set_timing_derate -late -cell_delay 1.05
    set_timing_derate -late -net_delay 1.05

    # the ring and chain registers' setup time takes the late derate as well
    set_timing_derate -late -cell_check 1.05

    set latch_q [get_pins "$latch_name/Q"]
    create_clock -name probe -period 100 -waveform {0 50} $latch_q
    create_generated_clock -name token -source [get_pins "$token_name/CLK"] \
        -master_clock probe -divide_by 1 [get_pins "$token_name/Q"]
    set_propagated_clock [all_clocks]
    set_output_delay 0 -clock probe [get_ports {change direction code[*]}]

    set loops [capture sta::report_loops]
    if {[string trim $loops] ne ""} {
        puts $loops
        fail "the opened netlist still has loops"
    }

    set ring_clocks {}
    set ring_data {}
    foreach name $ring_registers {
        lappend ring_clocks [get_pins "$name/CLK"]
        lappend ring_data [get_pins "$name/D"]
    }

    # earliest token edge at the ring and chain clock pins
    set edge_early 1e30
    set register_edge [dict create]
    foreach path_end [find_timing_paths -to $ring_data -path_delay max -group_path_count 1000 \
                          -endpoint_path_count 10 -unconstrained] {
        set target [$path_end target_clk_path]
        if {$target eq "NULL" || $target eq ""} {
            continue
        }
        set time [ns [expr {[$target arrival] - [[$path_end target_clk_edge] time]}]]
        set edge_early [expr {min($edge_early, $time)}]
        set register [get_full_name [get_cells -of_objects [$path_end pin]]]
        if {![dict exists $register_edge $register] || $time < [dict get $register_edge $register]} {
            dict set register_edge $register $time
        }
    }
    if {[dict size $register_edge] != [llength $ring_registers]} {
        fail "the token reaches [dict size $register_edge] of [llength $ring_registers] ring and chain clock pins"
    }
    figure shift_edge_early $edge_early

    # latest direction at the ring and chain data pins, and at the port;
    # each register's own edge less its setup time
    set direction_late -1e30
    set port_late -1e30
    set capture_margin 1e30
    set register_setup [dict create]
    foreach {from offset} {-rise_from 0 -fall_from 50} {
        foreach path_end [find_timing_paths $from [get_clocks probe] -to $ring_data -path_delay max \
                              -group_path_count 1000 -endpoint_path_count 4 -unconstrained] {
            set arrival [expr {[ns [$path_end data_arrival_time]] - $offset}]
            set direction_late [expr {max($direction_late, $arrival)}]
            set register [get_full_name [get_cells -of_objects [$path_end pin]]]
            if {![$path_end is_check] || ![dict exists $register_edge $register]} {
                fail "direction reaches $register without a setup check against the token"
            }
            set setup [ns [$path_end margin]]
            dict set register_setup $register 1
            set capture_margin [expr {min($capture_margin, [dict get $register_edge $register] - $setup - $arrival)}]
        }
        foreach path_end [find_timing_paths $from [get_clocks probe] -to [get_ports direction] \
                              -path_delay max -unconstrained] {
            set port_late [expr {max($port_late, [ns [$path_end data_arrival_time]] - $offset)}]
        }
    }
    if {[dict size $register_setup] != [llength $ring_registers]} {
        fail "direction reaches [dict size $register_setup] of [llength $ring_registers] ring and chain data pins"
    }
    figure direction_data_late $direction_late
    figure direction_port_late $port_late

    # earliest change and latest code at the ports
    set change_early 1e30
    foreach path_end [find_timing_paths -rise_to [get_ports change] -path_delay min -unconstrained] {
        set change_early [expr {min($change_early, [ns [$path_end data_arrival_time]])}]
    }
    set code_late -1e30
    foreach path_end [find_timing_paths -from [get_clocks token] -to [get_ports {code[*]}] -path_delay max \
                          -group_path_count 100 -endpoint_path_count 1 -unconstrained] {
        set code_late [expr {max($code_late, [ns [$path_end data_arrival_time]])}]
    }
    figure change_early $change_early
    figure code_late $code_late

    figure change_margin [expr {$change_early - max($code_late, $port_late)}]
    figure direction_margin [expr {$edge_early - $direction_late}]
    figure direction_setup_margin $capture_margin

} else {
    fail "unknown TIMING_MODE $::env(TIMING_MODE)"
}
