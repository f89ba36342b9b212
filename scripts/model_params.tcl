source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model_params {
  variable root [file dirname [file dirname [file normalize [info script]]]]
  variable lsb 0.003125
  variable vrefl 0.2
  variable codes 128
  variable source_ohm 10e3

  # step and slot times of the decks under benches/model
  variable upper_steps {2e-6 5e-6 8e-6}
  variable lower_steps {11e-6 14e-6 17e-6}
  variable overdrives {1m 2m 4m}
  variable ramp_seconds 150e-6
  variable ramp_begin 2e-6
  variable settle_slot 1e-6
  variable settle_moves {1 3 5 7}
  variable shift_rise 0.5e-6
  variable shift_fall 0.6e-6
  variable holdoff_request 2e-6
  variable holdoff_widths {1e-6 10e-6}

  variable scalars {
    upper_offset_v upper_hysteresis_v upper_delay_s upper_charge_vs
    lower_offset_v lower_hysteresis_v lower_delay_s lower_charge_vs
    noise_v source_tau_s settle_tau_s holdoff_s ready_reset_s change_s
  }
}

proc model_params::fail {message} {
  return -code error -errorcode BOOTICK $message
}

proc model_params::read_text {path} {
  if {![file readable $path]} {
    fail "cannot read $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# wrdata tables

proc model_params::read_table {path} {
  set lines [split [string trim [read_text $path]] \n]
  if {[llength $lines] < 3} {
    fail "$path: fewer than two rows of data"
  }
  set names [regexp -all -inline {\S+} [lindex $lines 0]]
  if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
    fail "$path: first line must name the columns, time first"
  }
  set width [llength $names]
  set rows {}
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $width} {
      fail "$path line $number: [llength $fields] fields, expected $width"
    }
    foreach field $fields {
      if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
        fail "$path line $number: '$field' is not a number"
      }
    }
    lappend rows $fields
  }
  set table [dict create]
  for {set index 0} {$index < $width} {incr index} {
    set name [lindex $names $index]
    regexp {^v\((.*)\)$} $name -> name
    dict set table $name [lmap row $rows {lindex $row $index}]
  }
  set previous -Inf
  foreach t [dict get $table time] {
    if {$t < $previous} {
      fail "$path: time goes backwards at $t"
    }
    set previous $t
  }
  return $table
}

proc model_params::column {table name} {
  if {![dict exists $table $name]} {
    fail "table has no column '$name'"
  }
  return [dict get $table $name]
}

# times at which values cross level, rising or falling, linear between points
proc model_params::crossings {times values level sense {from -Inf} {to Inf}} {
  set found {}
  set previous_t [lindex $times 0]
  set previous_v [lindex $values 0]
  foreach t [lrange $times 1 end] v [lrange $values 1 end] {
    set up [expr {$previous_v < $level && $v >= $level}]
    set down [expr {$previous_v > $level && $v <= $level}]
    if {($sense eq "rise" && $up) || ($sense eq "fall" && $down)} {
      set at [expr {$previous_t + ($level - $previous_v) / ($v - $previous_v) * ($t - $previous_t)}]
      if {$at >= $from && $at <= $to} {
        lappend found $at
      }
    }
    set previous_t $t
    set previous_v $v
  }
  return $found
}

proc model_params::mean {times values from to} {
  set sum 0.0
  set count 0
  foreach t $times v $values {
    if {$t >= $from && $t <= $to} {
      set sum [expr {$sum + $v}]
      incr count
    }
  }
  if {$count == 0} {
    fail "no points between $from and $to s"
  }
  return [expr {$sum / $count}]
}

# trips from slow ramps

# band of one comparator from its assert and release points, both as the
# signed input difference that the comparator sees (vin - vtop or vin - vguard)
proc model_params::band {assert release sense} {
  if {$sense eq "upper"} {
    set hysteresis [expr {$assert - $release}]
  } else {
    set hysteresis [expr {$release - $assert}]
  }
  if {$hysteresis < 0} {
    fail [format "%s comparator releases %.1f uV beyond its assert point" $sense [expr {-$hysteresis * 1e6}]]
  }
  return [dict create offset [expr {($assert + $release) / 2}] hysteresis $hysteresis]
}

proc model_params::ramp_trips {table half} {
  variable ramp_begin
  set times [column $table time]
  set vin [column $table vin]
  set difference_top [lmap a $vin b [column $table vtop] {expr {$a - $b}}]
  set difference_guard [lmap a $vin b [column $table vguard] {expr {$a - $b}}]
  set figures [dict create]
  foreach {sense output difference} [list upper inc $difference_top lower dec $difference_guard] {
    set values [column $table $output]
    set rises [crossings $times $values $half rise $ramp_begin]
    set falls [crossings $times $values $half fall $ramp_begin]
    if {[llength $rises] != 1 || [llength $falls] != 1} {
      fail "$output asserted [llength $rises] and released [llength $falls] times on the trip ramps, expected once each"
    }
    if {[lindex $falls 0] < [lindex $rises 0]} {
      fail "$output released before it asserted on the trip ramps"
    }
    set assert [measure::sample $times $difference [lindex $rises 0]]
    set release [measure::sample $times $difference [lindex $falls 0]]
    set band [band $assert $release $sense]
    dict set figures ${sense}_offset_v [dict get $band offset]
    dict set figures ${sense}_hysteresis_v [dict get $band hysteresis]
  }
  return $figures
}

# delay against overdrive

# time at which the running integral of od, restarted whenever od <= 0,
# reaches charge; empty if it never does
proc model_params::charge_time {times od charge {from -Inf}} {
  set integral 0.0
  set previous_t ""
  set previous_v 0.0
  foreach t $times v $od {
    if {$t < $from} {
      continue
    }
    if {$previous_t ne ""} {
      if {$previous_v <= 0 || $v <= 0} {
        if {$v > 0} {
          # restart at the zero crossing inside this interval
          set zero [expr {$previous_t + (0 - $previous_v) / ($v - $previous_v) * ($t - $previous_t)}]
          set area [expr {$v * ($t - $zero) / 2}]
          if {$area >= $charge} {
            return [expr {$zero + sqrt(2 * $charge * ($t - $zero) / $v)}]
          }
          set integral $area
        } else {
          set integral 0.0
        }
      } else {
        set area [expr {($previous_v + $v) * ($t - $previous_t) / 2}]
        if {$integral + $area >= $charge} {
          # solve the trapezoid for the crossing of the remaining charge
          set need [expr {$charge - $integral}]
          set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
          if {abs($slope) < 1e-30} {
            return [expr {$previous_t + $need / $previous_v}]
          }
          set root [expr {sqrt(max(0.0, $previous_v * $previous_v + 2 * $slope * $need))}]
          return [expr {$previous_t + ($root - $previous_v) / $slope}]
        }
        set integral [expr {$integral + $area}]
      }
    }
    set previous_t $t
    set previous_v $v
  }
  return ""
}

# each step: {times od decided from}; od is already referred to the
# asserting edge, decided is the output's crossing and from the step's start.
# returns delay, charge and the rms misfit of the decision times
proc model_params::fit_decisions {steps} {
  if {[llength $steps] < 2} {
    fail "a delay fit needs two or more overdrives, got [llength $steps]"
  }
  set most Inf
  foreach step $steps {
    lassign $step times od decided from
    set reach [charge_reached $times $od $from $decided]
    if {$reach <= 0} {
      fail "a step never went past the asserting edge before its decision"
    }
    set most [expr {min($most, $reach)}]
  }

  # coarse scan of the charge, then golden-section refinement
  set count 200
  set best_charge 0.0
  set best_error Inf
  for {set index 1} {$index <= $count} {incr index} {
    set charge [expr {$most * $index / $count}]
    set error [misfit $steps $charge]
    if {$error < $best_error} {
      set best_error $error
      set best_charge $charge
    }
  }
  set low [expr {max(0.0, $best_charge - $most / $count)}]
  set high [expr {min($most, $best_charge + $most / $count)}]
  set ratio [expr {(sqrt(5) - 1) / 2}]
  for {set iteration 0} {$iteration < 60} {incr iteration} {
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    if {[misfit $steps $a] < [misfit $steps $b]} {
      set high $b
    } else {
      set low $a
    }
  }
  set charge [expr {($low + $high) / 2}]
  set delays [lmap step $steps {
    lassign $step times od decided from
    expr {$decided - [charge_time $times $od $charge $from]}
  }]
  set delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
  set rms [expr {sqrt([misfit $steps $charge] / [llength $steps])}]
  if {$rms > 5e-9} {
    fail [format "decision times do not follow delay + charge / od: %.1f ns rms off the best fit" [expr {$rms * 1e9}]]
  }
  return [dict create delay $delay charge $charge rms $rms]
}

# running integral of od at time to, restarted whenever od <= 0
proc model_params::charge_reached {times od from to} {
  set integral 0.0
  set previous_t ""
  foreach t $times v $od {
    if {$t < $from} {
      continue
    }
    if {$t > $to} {
      break
    }
    if {$previous_t ne ""} {
      if {$v <= 0} {
        set integral 0.0
      } elseif {$previous_v <= 0} {
        set zero [expr {$previous_t - $previous_v / ($v - $previous_v) * ($t - $previous_t)}]
        set integral [expr {$v * ($t - $zero) / 2}]
      } else {
        set integral [expr {$integral + ($previous_v + $v) * ($t - $previous_t) / 2}]
      }
    }
    set previous_t $t
    set previous_v $v
  }
  return $integral
}

# sum of squared spread of the delays implied by a charge
proc model_params::misfit {steps charge} {
  set delays {}
  foreach step $steps {
    lassign $step times od decided from
    set reached [charge_time $times $od $charge $from]
    if {$reached eq "" || $reached > $decided} {
      return Inf
    }
    lappend delays [expr {$decided - $reached}]
  }
  set average [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
  set sum 0.0
  foreach delay $delays {
    set sum [expr {$sum + ($delay - $average) ** 2}]
  }
  return $sum
}

proc model_params::decisions {table half edges} {
  variable upper_steps
  variable lower_steps
  set times [column $table time]
  set vin [column $table vin]
  set figures [dict create]
  foreach {sense output tap starts} [list upper inc vtop $upper_steps lower dec vguard $lower_steps] {
    set outputs [column $table $output]
    set taps [column $table $tap]
    set edge [dict get $edges $sense]
    set steps {}
    foreach start $starts {
      set finish [expr {$start + 1e-6}]
      set rest [mean $times $taps [expr {$start - 200e-9}] $start]
      if {[measure::sample $times $outputs $start] > $half} {
        fail [format "%s was high at rest before the step at %.1f us" $output [expr {$start * 1e6}]]
      }
      set decided [crossings $times $outputs $half rise $start $finish]
      if {$decided eq ""} {
        fail [format "%s did not assert within 1 us of the step at %.1f us" $output [expr {$start * 1e6}]]
      }

      # overdrive against the tap's rest level, so the tap's kick counts as the comparator's
      set window_times {}
      set window_od {}
      foreach t $times v $vin {
        if {$t >= $start - 10e-9 && $t <= $finish} {
          lappend window_times $t
          if {$sense eq "upper"} {
            lappend window_od [expr {$v - $rest - $edge}]
          } else {
            lappend window_od [expr {$edge - ($v - $rest)}]
          }
        }
      }
      lappend steps [list $window_times $window_od [lindex $decided 0] $start]
    }
    set fit [fit_decisions $steps]
    dict set figures ${sense}_delay_s [dict get $fit delay]
    dict set figures ${sense}_charge_vs [dict get $fit charge]
    dict set figures ${sense}_fit_rms_s [dict get $fit rms]
  }
  return $figures
}

# tap levels, settling and the token delay

# "name = value" lines printed by ngspice, in order, plot prefixes dropped
proc model_params::printed {text names} {
  set values {}
  foreach line [split $text \n] {
    if {[regexp {^\s*(?:[\w]+\.)?(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
      if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        fail "printed $name is not a number: '$value'"
      }
      lappend values $name $value
    }
  }
  return $values
}

proc model_params::read_taps {text} {
  variable codes
  variable lsb
  variable vrefl
  set values [printed $text {code top bottom guard}]
  if {[llength $values] != 8 * $codes} {
    fail "tap run printed [expr {[llength $values] / 2}] values, expected [expr {4 * $codes}]"
  }
  set taps {}
  set low [expr {$vrefl - 4 * $lsb}]
  set high [expr {$vrefl + ($codes + 4) * $lsb}]
  foreach {n1 code n2 top n3 bottom n4 guard} $values {
    if {$n1 ne "code" || $n2 ne "top" || $n3 ne "bottom" || $n4 ne "guard"} {
      fail "tap run printed $n1 $n2 $n3 $n4 out of order"
    }
    set code [expr {int(round($code))}]
    if {$code != [llength $taps]} {
      fail "tap run printed code $code, expected [llength $taps]"
    }
    foreach level [list $top $bottom $guard] {
      if {$level < $low || $level > $high} {
        fail "code $code: tap at $level V, outside the span"
      }
    }
    if {$top <= $bottom || $guard > $bottom} {
      fail "code $code: taps out of order (vtop $top, vbot $bottom, vguard $guard V)"
    }
    lappend taps [list $top $bottom $guard]
  }
  return $taps
}

# last time the tap is more than half an lsb off its final value, from the edge
proc model_params::settle_time {times values from final} {
  variable lsb
  set limit [expr {$lsb / 2}]
  set settled [measure::sample $times $values $final]
  set last ""
  set after ""
  foreach t $times v $values {
    if {$t < $from} {
      continue
    }
    if {$t > $final} {
      break
    }
    if {abs($v - $settled) > $limit} {
      set last [list $t $v]
      set after ""
    } elseif {$last ne "" && $after eq ""} {
      set after [list $t $v]
    }
  }
  if {$last eq ""} {
    fail [format "a tap never left half an lsb of its final value after the edge at %.3f us" [expr {$from * 1e6}]]
  }
  if {$after eq ""} {
    fail [format "a tap did not settle to half an lsb before %.3f us" [expr {$final * 1e6}]]
  }
  lassign $last t0 v0
  lassign $after t1 v1
  set e0 [expr {abs($v0 - $settled) - $limit}]
  set e1 [expr {abs($v1 - $settled) - $limit}]
  return [expr {$t0 + $e0 / ($e0 - $e1) * ($t1 - $t0) - $from}]
}

proc model_params::settling {table} {
  variable settle_slot
  variable settle_moves
  set times [column $table time]
  set worst 0.0
  foreach slot $settle_moves {
    set edge [expr {$slot * $settle_slot + 0.5e-9}]
    set final [expr {($slot + 1) * $settle_slot - 50e-9}]
    foreach tap {vtop vguard} {
      set worst [expr {max($worst, [settle_time $times [column $table $tap] $edge $final])}]
    }
  }
  return [dict create settle_tau_s [expr {$worst / log(2)}] settle_half_lsb_s $worst]
}

proc model_params::change_delay {table half} {
  variable shift_rise
  variable shift_fall
  set times [column $table time]
  set shift [column $table shift_l]
  set change [column $table change]
  set delays {}
  foreach {sense at} [list rise $shift_rise fall $shift_fall] {
    set began [crossings $times $shift $half $sense [expr {$at - 1e-9}] [expr {$at + 1e-9}]]
    if {[llength $began] != 1} {
      fail "shift did not $sense once at [expr {$at * 1e6}] us"
    }
    set ended [crossings $times $change $half $sense [lindex $began 0] [expr {$at + 50e-9}]]
    if {$ended eq ""} {
      fail "change did not follow shift's $sense within 50 ns"
    }
    lappend delays [expr {[lindex $ended 0] - [lindex $began 0]}]
  }
  return [dict create change_s [tcl::mathfunc::max {*}$delays] change_rise_s [lindex $delays 0] change_fall_s [lindex $delays 1]]
}

# start from a kit buffer on vddd, ready from the timer on vdda
proc model_params::holdoff_times {table logic_half analog_half} {
  set times [column $table time]
  set start [column $table start]
  set ready [column $table ready]
  set rises [crossings $times $start $logic_half rise]
  set falls [crossings $times $start $logic_half fall]
  if {[llength $rises] != 1 || [llength $falls] != 1} {
    fail "start rose [llength $rises] and fell [llength $falls] times, expected once each"
  }
  set began [lindex $rises 0]
  set ended [lindex $falls 0]
  if {[crossings $times $ready $analog_half rise -Inf $began] ne ""} {
    fail "ready rose before start"
  }
  set ready_rise [crossings $times $ready $analog_half rise $began $ended]
  if {$ready_rise eq ""} {
    return [dict create fired 0]
  }
  set ready_fall [crossings $times $ready $analog_half fall $ended]
  if {$ready_fall eq ""} {
    fail "ready did not fall after start fell"
  }
  return [dict create fired 1 \
    holdoff_s [expr {[lindex $ready_rise 0] - $began}] \
    ready_reset_s [expr {[lindex $ready_fall 0] - $ended}]]
}

# small-signal run

proc model_params::small_signal {text half} {
  variable source_ohm
  set names {inc_rest dec_rest upper_gain lower_gain upper_output lower_output vin_cap}
  set values [dict create {*}[printed $text $names]]
  foreach name $names {
    if {![dict exists $values $name]} {
      fail "small-signal run did not print $name"
    }
  }
  foreach output {inc dec} {
    if {[dict get $values ${output}_rest] > $half} {
      fail "$output was asserted at the small-signal operating point"
    }
  }
  foreach sense {upper lower} {
    set gain [dict get $values ${sense}_gain]
    if {$gain < 1} {
      fail "$sense first-stage gain is $gain, below 1"
    }
    dict set values ${sense}_noise_v [expr {[dict get $values ${sense}_output] / $gain}]
  }
  set cap [dict get $values vin_cap]
  if {$cap <= 0} {
    fail "input capacitance at vin is $cap F"
  }
  return [dict create \
    noise_v [expr {max([dict get $values upper_noise_v], [dict get $values lower_noise_v])}] \
    upper_noise_v [dict get $values upper_noise_v] \
    lower_noise_v [dict get $values lower_noise_v] \
    vin_cap_f $cap \
    source_tau_s [expr {$source_ohm * $cap}]]
}

# decks

# first-stage output nodes, as extracted or as in the schematic
proc model_params::stage_nodes {netlist} {
  set text [read_text $netlist]
  if {[regexp {\mxupper_o_n\M} $text]} {
    set names {upper_n xcore.xupper_o_n upper_p xcore.xupper_o_p lower_n xcore.xlower_o_n lower_p xcore.xlower_o_p}
  } elseif {[regexp {(?n)^\.subckt\s+comparator\s} $text]} {
    set names {upper_n xcore.xupper.o_n upper_p xcore.xupper.o_p lower_n xcore.xlower.o_n lower_p xcore.xlower.o_p}
  } else {
    fail "$netlist holds neither an extracted comparator core nor the comparator subcircuit"
  }
  return $names
}

proc model_params::run_deck {folder name substitutions marker} {
  variable root
  set template [file join $root benches model $name.sp]
  set text [read_text $template]
  set text [string map $substitutions $text]
  if {[regexp {@\w+@} $text token]} {
    fail "$template: $token left unset"
  }
  set deck [file join $folder $name.sp]
  set channel [open $deck w]
  puts -nonewline $channel $text
  close $channel

  # ngspice reads its start-up file from the folder it runs in
  set channel [open [file join $folder .spiceinit] w]
  puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
  close $channel

  set log [file join $folder $name.log]
  set began [clock milliseconds]
  set status [catch {exec sh -c "cd \"\$1\" && exec ngspice -b \"\$2\" > \"\$3\" 2>&1" sh $folder $name.sp $name.log} message]
  set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
  set output [read_text $log]
  if {$status} {
    fail "ngspice failed on $deck: [lindex [split [string trim $message] \n] 0]; see $log"
  }
  foreach line [split $output \n] {
    if {[regexp -nocase {^\s*(error|.*timestep too small|.*singular matrix|.*no convergence)} $line]} {
      fail "$deck: $line"
    }
  }
  foreach expected $marker {
    if {[string first $expected $output] < 0} {
      fail "$deck did not print '$expected'; see $log"
    }
  }
  return [list $output $seconds]
}

proc model_params::reached {table stop name} {
  set last [lindex [column $table time] end]
  if {$last < $stop * (1 - 1e-6)} {
    fail "$name ended at $last s, before $stop s"
  }
}

# all block runs; returns the parameters and the seconds spent
proc model_params::extract {folder header netlist vdd vddd} {
  variable overdrives
  variable ramp_seconds
  variable holdoff_widths
  variable holdoff_request
  foreach {path what} [list $header header $netlist netlist] {
    if {![file readable $path]} {
      fail "cannot read the $what $path"
    }
  }
  set header [file normalize $header]
  set netlist [file normalize $netlist]
  set common [list @HEADER@ $header @NETLIST@ $netlist]
  set analog_half [expr {$vdd / 2.0}]
  set logic_half [expr {$vddd / 2.0}]
  set params [dict create]
  set seconds [dict create]

  # tap levels
  lassign [run_deck $folder taps $common {}] output time
  dict set seconds taps $time
  dict set params taps [read_taps $output]

  # comparator steps and ramps
  lassign $overdrives od1 od2 od3
  lassign [run_deck $folder comparator [concat $common [list @OD1@ $od1 @OD2@ $od2 @OD3@ $od3 @TRAMP@ $ramp_seconds]] {"steps written" "ramps written"}] output time
  dict set seconds comparator $time
  set ramps [read_table [file join $folder ramps.txt]]
  reached $ramps [expr {4e-6 + 2 * $ramp_seconds}] "the trip ramps"
  set trips [ramp_trips $ramps $analog_half]
  set params [dict merge $params $trips]
  set edges [dict create \
    upper [expr {[dict get $trips upper_offset_v] + [dict get $trips upper_hysteresis_v] / 2}] \
    lower [expr {[dict get $trips lower_offset_v] - [dict get $trips lower_hysteresis_v] / 2}]]
  set steps [read_table [file join $folder steps.txt]]
  reached $steps 20e-6 "the decision steps"
  set params [dict merge $params [decisions $steps $analog_half $edges]]

  # noise and input capacitance, each comparator clear of its band
  set rests [list \
    @UPPER_REST@ [expr {[dict get $trips upper_offset_v] - [dict get $trips upper_hysteresis_v] / 2 - 100e-6}] \
    @LOWER_REST@ [expr {[dict get $trips lower_offset_v] + [dict get $trips lower_hysteresis_v] / 2 + 100e-6}]]
  set nodes [list]
  foreach {key node} [stage_nodes $netlist] {
    lappend nodes @[string toupper $key]@ $node
  }
  lassign [run_deck $folder small_signal [concat $common $rests $nodes] {vin_cap}] output time
  dict set seconds small_signal $time
  set params [dict merge $params [small_signal $output $analog_half]]

  # settling and token delay
  lassign [run_deck $folder settle $common {"settle written"}] output time
  dict set seconds settle $time
  set settle [read_table [file join $folder settle.txt]]
  reached $settle 8e-6 "the settling run"
  set params [dict merge $params [settling $settle] [change_delay $settle $logic_half]]

  # holdoff, with a longer start pulse if the timer outlasts the first
  set fired 0
  foreach width $holdoff_widths {
    lassign [run_deck $folder holdoff [concat $common [list @WIDTH@ $width]] {"holdoff written"}] output time
    dict set seconds holdoff [expr {$time + ([dict exists $seconds holdoff] ? [dict get $seconds holdoff] : 0)}]
    set table [read_table [file join $folder holdoff.txt]]
    reached $table [expr {$holdoff_request + $width + 1e-6}] "the holdoff run"
    set times [holdoff_times $table $logic_half $analog_half]
    if {[dict get $times fired]} {
      set fired 1
      break
    }
  }
  if {!$fired} {
    fail [format "ready did not rise within a %.1f us start pulse" [expr {[lindex $holdoff_widths end] * 1e6}]]
  }
  dict set params holdoff_s [dict get $times holdoff_s]
  dict set params ready_reset_s [dict get $times ready_reset_s]
  return [list $params $seconds]
}

# parameter file

proc model_params::write_params {path params} {
  variable scalars
  variable codes
  set lines {}
  foreach name $scalars {
    if {![dict exists $params $name]} {
      fail "no value for $name"
    }
    set value [dict get $params $name]
    if {![string is double -strict $value]} {
      fail "$name is not a number: '$value'"
    }
    lappend lines [format "%s %.9g" $name $value]
  }
  lappend lines ""
  lappend lines "# tap code vtop vbot vguard"
  set taps [dict get $params taps]
  if {[llength $taps] != $codes} {
    fail "[llength $taps] tap codes, expected $codes"
  }
  set code 0
  foreach tap $taps {
    lassign $tap top bottom guard
    lappend lines [format "tap %d %.9f %.9f %.9f" $code $top $bottom $guard]
    incr code
  }
  set channel [open $path w]
  puts $channel [join $lines \n]
  close $channel
}

proc model_params::read_params {path} {
  variable scalars
  variable codes
  set params [dict create]
  set taps [dict create]
  set number 0
  foreach line [split [read_text $path] \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
      continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[lindex $fields 0] eq "tap"} {
      if {[llength $fields] != 5} {
        fail "$path line $number: expected 'tap CODE VTOP VBOT VGUARD'"
      }
      lassign $fields - code top bottom guard
      if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
        fail "$path line $number: tap code '$code' is not 0 to [expr {$codes - 1}]"
      }
      if {[dict exists $taps $code]} {
        fail "$path line $number: tap code $code given twice"
      }
      foreach value [list $top $bottom $guard] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
          fail "$path line $number: '$value' is not a number"
        }
      }
      dict set taps $code [list $top $bottom $guard]
      continue
    }
    if {[llength $fields] != 2} {
      fail "$path line $number: expected 'NAME VALUE', got '$line'"
    }
    lassign $fields name value
    if {$name ni $scalars} {
      fail "$path line $number: unknown parameter '$name'"
    }
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
      fail "$path line $number: $name is not a number: '$value'"
    }
    if {[dict exists $params $name]} {
      fail "$path line $number: $name given twice"
    }
    dict set params $name $value
  }
  foreach name $scalars {
    if {![dict exists $params $name]} {
      fail "$path: no $name"
    }
  }
  if {[dict size $taps] != $codes} {
    fail "$path: [dict size $taps] tap codes, expected $codes"
  }
  dict set params taps [lmap code [lsort -integer [dict keys $taps]] {dict get $taps $code}]
  return $params
}
