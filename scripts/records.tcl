source [file join [file dirname [file normalize [info script]]] model_bench.tcl]

namespace eval records {
  variable script [file normalize [info script]]
  variable corners {ss_cold ss_hot tt}
  variable jobs 2
  variable config signoff/bootick.toml
  variable limits signoff/bootick.limits.toml
  variable output doc/records.rst
  variable plot doc/spectrum_ss_cold.png
  variable plot_corner ss_cold
  variable seed 1
  variable test_amplitude $model_bench::amplitude

  # full scale, a 64 LSB amplitude
  variable full_scale [expr {64 * $model_params::lsb}]
  variable band 20e3

  variable long_periods 64
  variable sweep_periods 8
  variable shortest 1.6e-3
  variable levels_db {-40 -35 -30 -25 -20 -15 -10 -5 0}
  variable frequencies {1e3 2e3 5e3 10e3 20e3}

  # ramp: one LSB every 50 us keeps the comparators' decision well inside a
  # step; the first 100 us let the loop walk down from code 64 after reset
  variable lsb_seconds 50e-6
  variable margin_lsb 2
  variable walk_seconds 100e-6
  variable dwell_seconds 20e-6
}

proc records::fail {message} {
  return -code error -errorcode BOOTICK $message
}

# sweep bookkeeping

proc records::periods {frequency} {
  variable sweep_periods
  variable shortest
  return [expr {max($sweep_periods, int(ceil($shortest * $frequency - 1e-9)))}]
}

proc records::amplitude {level_db} {
  variable test_amplitude
  return [expr {$test_amplitude * 10 ** ($level_db / 20.0)}]
}

proc records::stop {periods frequency} {
  return [expr {$model_bench::sine_start + $periods / double($frequency) + 1e-6}]
}

# an ideal one-lsb-guard quantizer holds code 64 while the sine about T(64)
# stays inside T(63) to T(65)
proc records::dead_band {amplitude} {
  return [expr {$amplitude < $model_params::lsb}]
}

proc records::decibels {ratio} {
  if {$ratio <= 0} {
    fail "cannot take the level of $ratio in dB"
  }
  return [expr {20 * log10($ratio)}]
}

# sndr row

proc records::row {path name} {
  set rows {}
  set current ""
  set number 0
  foreach line [split [model_params::read_text $path] \n] {
    incr number
    set line [string trim $line]
    if {[string index $line 0] eq "\["} {
      if {$current ne ""} {
        lappend rows $current
      }
      set current [expr {$line eq "\[\[spec\]\]" ? [dict create line $number] : ""}]
      continue
    }
    if {$current ne "" && [regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
      dict set current $key $value
    }
  }
  if {$current ne ""} {
    lappend rows $current
  }
  foreach current $rows {
    if {![dict exists $current name] || [dict get $current name] ne "\"$name\""} {
      continue
    }
    set line [dict get $current line]
    if {![dict exists $current min] || ![string is double -strict [dict get $current min]]} {
      fail "$path line $line: row $name has no numeric min"
    }
    set corners {}
    if {[dict exists $current corners]} {
      foreach {- corner} [regexp -all -inline {"([^"]*)"} [dict get $current corners]] {
        lappend corners $corner
      }
      if {$corners eq ""} {
        fail "$path line $line: row $name names no corner"
      }
    }
    return [dict create min [dict get $current min] corners $corners]
  }
  fail "$path: no row $name"
}

# spectrum

proc records::spectrum {segments from duration top} {
  set amplitudes {}
  for {set index 1} {$index <= $top} {incr index} {
    lappend amplitudes [sndr::amplitude $segments $from $duration $index]
  }
  return $amplitudes
}

proc records::band {amplitudes signal} {
  if {$signal < 1 || $signal > [llength $amplitudes]} {
    fail "the signal's bin $signal lies outside the band's [llength $amplitudes] bins"
  }
  set rest 0.0
  set spur 0
  set spur_v 0.0
  set index 0
  foreach value $amplitudes {
    incr index
    if {![string is double -strict $value] || $value < 0} {
      fail "bin $index holds '$value', not an amplitude"
    }
    if {$index == $signal} {
      continue
    }
    set rest [expr {$rest + $value ** 2 / 2}]
    if {$value > $spur_v} {
      set spur $index
      set spur_v $value
    }
  }
  set signal_v [lindex $amplitudes $signal-1]
  if {$signal_v <= 0} {
    fail "no signal in bin $signal"
  }
  if {$rest <= 0} {
    fail "nothing in the band besides the signal, which no quantizer gives"
  }
  return [dict create \
    sndr_db [expr {10 * log10($signal_v ** 2 / 2 / $rest)}] \
    signal_v $signal_v spur_bin $spur spur_v $spur_v]
}

proc records::levels {params_path} {
  return [lmap tap [dict get [model_params::read_params $params_path] taps] {lindex $tap 1}]
}

proc records::window_tokens {events from to} {
  set count 0
  foreach token [dict get $events tokens] {
    set time [lindex $token 0]
    if {$time >= $from && $time < $to} {
      incr count
    }
  }
  return $count
}

# sndr, spur and tokens of a sine record; a sine inside the guard band may
# leave the code alone, and that is reported as no output
proc records::tone {events_path params_path from periods frequency amplitude} {
  variable band
  variable full_scale
  set levels [levels $params_path]
  set events [sndr::read_events $events_path]
  set duration [expr {$periods / double($frequency)}]
  set to [expr {$from + $duration}]
  set segments [sndr::segments $events $levels $from $to]
  set tokens [window_tokens $events $from $to]
  if {$tokens == 0} {
    if {[dead_band $amplitude]} {
      return [dict create output 0 tokens 0]
    }
    fail [format "no token in the window, though the sine's %.3f LSB amplitude reaches past the guard" \
      [expr {$amplitude / $model_params::lsb}]]
  }
  set top [expr {int(floor($band * $duration + 1e-9))}]
  set figures [band [spectrum $segments $from $duration $top] $periods]
  dict set figures output 1
  dict set figures tokens $tokens
  dict set figures spur_hz [expr {[dict get $figures spur_bin] / $duration}]
  dict set figures signal_dbfs [decibels [expr {[dict get $figures signal_v] / $full_scale}]]
  dict set figures spur_dbfs [decibels [expr {[dict get $figures spur_v] / $full_scale}]]
  dict set figures spur_dbc [decibels [expr {[dict get $figures spur_v] / [dict get $figures signal_v]}]]
  return $figures
}

# ramp

proc records::ramp {} {
  variable lsb_seconds
  variable margin_lsb
  variable walk_seconds
  variable dwell_seconds
  set lsb $model_params::lsb
  set codes $model_params::codes
  set low [expr {$model_params::vrefl - $margin_lsb * $lsb}]
  set high [expr {$model_params::vrefl + ($codes + $margin_lsb) * $lsb}]
  set travel [expr {($codes + 2 * $margin_lsb) * $lsb_seconds}]
  set rise $walk_seconds
  set top [expr {$rise + $travel}]
  set fall [expr {$top + $dwell_seconds}]
  set bottom [expr {$fall + $travel}]
  set stop [expr {$bottom + $dwell_seconds}]
  return [dict create \
    points [list [list 0.0 $low] [list $rise $low] [list $top $high] [list $fall $high] [list $bottom $low] [list $stop $low]] \
    up_from $rise down_from $fall stop $stop]
}

proc records::level_at {points time} {
  lassign [lindex $points 0] t0 v0
  if {$time <= $t0} {
    return $v0
  }
  foreach point [lrange $points 1 end] {
    lassign $point t1 v1
    if {$time <= $t1} {
      return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    set t0 $t1
    set v0 $v1
  }
  return $v0
}

proc records::write_ramp {path points noise stop seed} {
  set sample $model_bench::noise_sample
  expr {srand($seed)}
  set count [expr {int(ceil($stop / $sample - 1e-9))}]
  set channel [open $path w]
  for {set index 0} {$index < $count} {incr index} {
    set offset [expr {$noise * [model_bench::gaussian]}]
    foreach t [list [expr {$index * $sample}] [expr {($index + 1) * $sample - 1e-12}]] {
      puts $channel [format "%.12e %.9f" $t [expr {[level_at $points $t] + $offset}]]
    }
  }
  close $channel
}

# first token into each code
proc records::transitions {events points up_from down_from} {
  set code [dict get $events start]
  set changes [dict get $events changes]
  set tokens [dict get $events tokens]
  if {[llength $changes] != [llength $tokens]} {
    fail "[llength $tokens] tokens against [llength $changes] code changes"
  }
  set up [dict create]
  set down [dict create]
  foreach token $tokens change $changes {
    lassign $token time direction
    incr code $direction
    if {[lindex $change 1] != $code} {
      fail [format "the token at %.9f s takes the code to %d, but it went to %d" $time $code [lindex $change 1]]
    }
    if {$direction > 0 && $time >= $up_from && $time < $down_from} {
      if {![dict exists $up $code]} {
        dict set up $code [level_at $points $time]
      }
    } elseif {$direction < 0 && $time >= $down_from} {
      if {![dict exists $down $code]} {
        dict set down $code [level_at $points $time]
      }
    }
  }
  return [dict create up $up down $down]
}

proc records::worst {pairs} {
  if {$pairs eq ""} {
    fail "no values to pick the worst of"
  }
  lassign [lindex $pairs 0] code value
  foreach pair [lrange $pairs 1 end] {
    if {abs([lindex $pair 1]) > abs($value)} {
      lassign $pair code value
    }
  }
  return [list $code $value]
}

proc records::extremes {pairs} {
  if {$pairs eq ""} {
    fail "no values to pick the extremes of"
  }
  set low [lindex $pairs 0]
  set high $low
  foreach pair [lrange $pairs 1 end] {
    if {[lindex $pair 1] < [lindex $low 1]} {
      set low $pair
    }
    if {[lindex $pair 1] > [lindex $high 1]} {
      set high $pair
    }
  }
  return [list $low $high]
}

# inl against the ideal trips T(code) both ways, dnl of each code's width
# on each walk, and the width across each boundary between the rising entry
# into code b and the falling entry into code b - 1, one LSB for the guard
proc records::linearity {walks} {
  set lsb $model_params::lsb
  set vrefl $model_params::vrefl
  set last [expr {$model_params::codes - 1}]
  set up [dict get $walks up]
  set down [dict get $walks down]
  for {set code 1} {$code <= $last} {incr code} {
    if {![dict exists $up $code]} {
      fail "the up walk never entered code $code"
    }
  }
  for {set code 0} {$code < $last} {incr code} {
    if {![dict exists $down $code]} {
      fail "the down walk never entered code $code"
    }
  }
  set inl_up {}
  set inl_down {}
  set dnl_up {}
  set dnl_down {}
  set widths {}
  for {set code 1} {$code <= $last} {incr code} {
    lappend inl_up [list $code [expr {([dict get $up $code] - $vrefl) / $lsb - $code}]]
    lappend widths [list $code [expr {([dict get $up $code] - [dict get $down [expr {$code - 1}]]) / $lsb}]]
  }
  for {set code 0} {$code < $last} {incr code} {
    lappend inl_down [list $code [expr {([dict get $down $code] - $vrefl) / $lsb - $code}]]
  }
  for {set code 1} {$code < $last} {incr code} {
    lappend dnl_up [list $code [expr {([dict get $up [expr {$code + 1}]] - [dict get $up $code]) / $lsb - 1}]]
    lappend dnl_down [list $code [expr {([dict get $down $code] - [dict get $down [expr {$code - 1}]]) / $lsb - 1}]]
  }
  set figures [dict create]
  foreach name {inl_up inl_down dnl_up dnl_down} {
    lassign [worst [set $name]] code value
    dict set figures ${name}_lsb $value
    dict set figures ${name}_code $code
  }
  lassign [extremes $widths] low high
  dict set figures width_min_lsb [lindex $low 1]
  dict set figures width_min_code [lindex $low 0]
  dict set figures width_max_lsb [lindex $high 1]
  dict set figures width_max_code [lindex $high 0]
  set sum 0.0
  foreach pair $widths {
    set sum [expr {$sum + [lindex $pair 1]}]
  }
  dict set figures width_mean_lsb [expr {$sum / [llength $widths]}]
  dict set figures inl_up [lmap pair $inl_up {lindex $pair 1}]
  dict set figures inl_down [lmap pair $inl_down {lindex $pair 1}]
  return $figures
}

# records at one corner

proc records::run_folder {folder name} {
  set path [file join $folder $name]
  file delete -force $path
  file mkdir $path
  return $path
}

proc records::sine_run {folder name params_path noise level_db frequency periods} {
  variable seed
  set path [run_folder $folder $name]
  set amplitude [amplitude $level_db]
  set stop [stop $periods $frequency]
  set model_bench::amplitude $amplitude
  set model_bench::frequency $frequency
  model_bench::write_input [file join $path input.txt] $noise $stop $seed
  model_bench::simulate $path $params_path [file join $path input.txt] [file join $path events.txt] $stop
  return [tone [file join $path events.txt] $params_path $model_bench::sine_start $periods $frequency $amplitude]
}

proc records::parameters {folder corner} {
  variable config
  set out [file join $folder signoff]
  set log [file join $folder signoff.log]
  set status [catch {exec sh -c "exec signoff sim \"\$1\" model --corner \"\$2\" --out \"\$3\" -j 1 > \"\$4\" 2>&1" \
    sh $config $corner $out $log} message]
  set text [expr {[file readable $log] ? [model_params::read_text $log] : ""}]
  set params_path [file join $out spec model $corner params.txt]
  set result [dict create status ok reason "" path $params_path]
  if {$status} {
    set last [lindex [split [string trim $text] \n] end]
    dict set result status failed
    dict set result reason "signoff sim exited with an error: [expr {$last ne "" ? $last : $message}]"
  }
  if {[regexp {(?n)^model \S+:.*\msndr_db=([-0-9.eE+]+)} $text -> value]} {
    dict set result bench_sndr_db $value
  }
  if {![file readable $params_path]} {
    set reason "signoff sim left no parameter file at $params_path"
    if {[dict get $result status] ne "ok"} {
      set reason "[dict get $result reason]; $reason"
    }
    dict set result status failed
    dict set result reason $reason
    dict set result usable 0
    return $result
  }
  if {[catch {model_params::read_params $params_path} params]} {
    dict set result status failed
    dict set result reason $params
    dict set result usable 0
    return $result
  }
  dict set result usable 1
  foreach name {noise_v upper_offset_v lower_offset_v holdoff_s} {
    dict set result $name [dict get $params $name]
  }
  return $result
}

proc records::attempt {script} {
  if {[catch {uplevel 1 $script} value]} {
    return [dict create status failed reason $value]
  }
  return [dict create status ok figures $value]
}

proc records::corner {corner} {
  variable long_periods
  variable sweep_periods
  variable levels_db
  variable frequencies
  variable limits
  variable seed
  set began [clock milliseconds]
  set root $model_params::root
  cd $root
  set folder [file join $root build records $corner]
  file delete -force $folder
  file mkdir $folder
  set results [dict create corner $corner]

  set params [parameters $folder $corner]
  dict set results parameters $params
  puts "$corner parameters: [dict get $params status] [dict get $params reason]"

  if {![dict get $params usable]} {
    set reason "no parameters: [dict get $params reason]"
    dict set results long [dict create status failed reason $reason]
    dict set results amplitude [lmap level $levels_db {dict create level_db $level status failed reason $reason}]
    dict set results frequency [lmap frequency $frequencies {dict create frequency $frequency periods [periods $frequency] status failed reason $reason}]
    dict set results linearity [dict create status failed reason $reason]
  } else {
    set params_path [dict get $params path]
    set noise [dict get $params noise_v]

    # long spectrum
    set long [attempt {sine_run $folder long $params_path $noise 0 5e3 $long_periods}]
    if {[dict get $long status] eq "ok"} {
      set row [attempt {row $limits sndr}]
      if {[dict get $row status] ne "ok"} {
        set long [dict create status failed reason [dict get $row reason] figures [dict get $long figures]]
      } elseif {$corner in [dict get $row figures corners] || [dict get $row figures corners] eq ""} {
        set bar [dict get $row figures min]
        dict set long bar_db $bar
        set figure [dict get $long figures sndr_db]
        if {$figure < $bar} {
          dict set long status failed
          dict set long reason [format "SNDR %.2f dB lies below the %s dB sndr row" $figure $bar]
        }
      }
    }
    dict set results long $long
    puts "$corner long: [dict get $long status]"

    # amplitude sweep
    set points {}
    foreach level $levels_db {
      set point [attempt {sine_run $folder amplitude_[string map {- m} $level] $params_path $noise $level 5e3 $sweep_periods}]
      dict set point level_db $level
      lappend points $point
      puts "$corner amplitude $level dB: [dict get $point status]"
    }
    dict set results amplitude $points

    # frequency sweep
    set points {}
    foreach frequency $frequencies {
      set count [periods $frequency]
      set point [attempt {sine_run $folder frequency_[expr {int($frequency)}] $params_path $noise 0 $frequency $count}]
      dict set point frequency $frequency
      dict set point periods $count
      lappend points $point
      puts "$corner frequency $frequency Hz: [dict get $point status]"
    }
    dict set results frequency $points

    # linearity
    set linearity [attempt {
      set path [run_folder $folder ramp]
      set ramp [ramp]
      set stop [dict get $ramp stop]
      write_ramp [file join $path input.txt] [dict get $ramp points] $noise $stop $seed
      model_bench::simulate $path $params_path [file join $path input.txt] [file join $path events.txt] $stop
      set events [sndr::read_events [file join $path events.txt]]
      linearity [transitions $events [dict get $ramp points] [dict get $ramp up_from] [dict get $ramp down_from]]
    }]
    dict set results linearity $linearity
    puts "$corner linearity: [dict get $linearity status]"
  }

  dict set results seconds [expr {([clock milliseconds] - $began) / 1000.0}]
  set channel [open [file join $folder results.txt] w]
  puts $channel $results
  close $channel
}

# document

proc records::table {headers rows} {
  set widths [lmap header $headers {string length $header}]
  foreach row $rows {
    set index 0
    foreach cell $row {
      lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
      incr index
    }
  }
  set rule [join [lmap width $widths {string repeat = $width}] "  "]
  set lines [list $rule]
  foreach row [concat [list $headers] $rows] {
    set cells {}
    foreach cell $row width $widths {
      lappend cells [format "%-*s" $width $cell]
    }
    lappend lines [string trimright [join $cells "  "]]
    if {[llength $lines] == 2} {
      lappend lines $rule
    }
  }
  lappend lines $rule
  return [join $lines \n]
}

proc records::cell {record format key} {
  if {[dict get $record status] ne "ok"} {
    return failed
  }
  set figures [dict get $record figures]
  if {[dict exists $figures output] && ![dict get $figures output]} {
    return "no output"
  }
  return [format $format [dict get $figures $key]]
}

proc records::read_results {path} {
  if {![file readable $path]} {
    fail "no results; the corner's run ended without writing $path"
  }
  set results [string trim [model_params::read_text $path]]
  if {[catch {dict size $results}] || ![dict exists $results linearity] || ![dict exists $results seconds]} {
    fail "results in $path are garbled"
  }
  return $results
}

proc records::plain {text} {
  return [string map [list "$model_params::root/" "" \n "; "] [string trim $text]]
}

proc records::paragraph {name text} {
  upvar 1 $name lines

  # a figure keeps its unit on its line
  regsub -all {(\d) (Hz|kHz|V|mV|ns|us|ms|kOhm|LSB|dB|dBFS)(?=[\s.,;:)]|$)} $text "\\1\x01\\2" text
  set line ""
  foreach word [regexp -all -inline {\S+} $text] {
    if {$line ne "" && [string length "$line $word"] > 78} {
      lappend lines $line
      set line $word
    } else {
      set line [string trim "$line $word"]
    }
  }
  lappend lines $line ""
  set lines [lmap line $lines {string map {\x01 " "} $line}]
}

proc records::document {all plot_result commit} {
  variable corners
  variable levels_db
  variable frequencies
  variable long_periods
  variable sweep_periods
  variable plot
  variable lsb_seconds
  variable margin_lsb
  set lsb $model_params::lsb
  set failures {}
  foreach corner $corners {
    set results [dict get $all $corner]
    if {[dict exists $results error]} {
      lappend failures "$corner: [dict get $results error]"
      continue
    }
    set params [dict get $results parameters]
    if {[dict get $params status] ne "ok"} {
      lappend failures "$corner, parameters: [dict get $params reason]"
    }
    set long [dict get $results long]
    if {[dict get $long status] ne "ok"} {
      lappend failures "$corner, long spectrum: [dict get $long reason]"
    }
    foreach point [dict get $results amplitude] {
      if {[dict get $point status] ne "ok"} {
        lappend failures "$corner, amplitude sweep at [dict get $point level_db] dB: [dict get $point reason]"
      }
    }
    foreach point [dict get $results frequency] {
      if {[dict get $point status] ne "ok"} {
        lappend failures [format "%s, frequency sweep at %g kHz: %s" $corner [expr {[dict get $point frequency] / 1e3}] [dict get $point reason]]
      }
    }
    set linearity [dict get $results linearity]
    if {[dict get $linearity status] ne "ok"} {
      lappend failures "$corner, linearity: [dict get $linearity reason]"
    }
  }
  if {[dict get $plot_result status] ne "ok"} {
    lappend failures "spectrum plot: [dict get $plot_result reason]"
  }
  set failures [lmap failure $failures {plain $failure}]
  set ran {}
  foreach corner $corners {
    if {![dict exists $all $corner error]} {
      lappend ran $corner
    }
  }

  set text {}
  lappend text "Long records" "============" ""
  lappend text "Generated by scripts/records.tcl (``make records``) on commit $commit; do not edit." ""
  paragraph text "The records run the real-number model of the whole converter, with the\
    logic's RTL, in Icarus. At each corner the block parameters come from\
    ``signoff sim $records::config model --corner CORNER``, run by the same command,\
    so the 0 dB point of the amplitude sweep repeats that bench's SNDR. Every input\
    comes through the 10 kOhm source with seeded gaussian noise of the parameter\
    file's noise_v rms, held 100 ns a sample, seed $records::seed. Sines are centred on\
    T(64) = 0.4 V, start 12 us after reset and are measured over whole periods from\
    there. SNDR is the exact Fourier content of the piecewise-constant DAC level in\
    a 20 kHz band, as in the model bench. dBFS is against a 64 LSB (200 mV)\
    amplitude, the sine that spans all 128 codes, so the 62.5 LSB test sine lies at\
    -0.2 dBFS."

  lappend text "Parameters" "----------" ""
  set rows {}
  foreach corner $corners {
    set results [dict get $all $corner]
    if {[dict exists $results error]} {
      lappend rows [list $corner failed - - - - - -]
      continue
    }
    set params [dict get $results parameters]
    if {![dict get $params usable]} {
      lappend rows [list $corner failed - - - - - [format %.0f [dict get $results seconds]]]
      continue
    }
    set bench [expr {[dict exists $params bench_sndr_db] ? [format %.2f [dict get $params bench_sndr_db]] : "-"}]
    lappend rows [list $corner [expr {[dict get $params status] eq "ok" ? "ok" : "failed"}] \
      [format %.1f [expr {[dict get $params noise_v] * 1e6}]] \
      [format %.1f [expr {[dict get $params upper_offset_v] * 1e6}]] \
      [format %.1f [expr {[dict get $params lower_offset_v] * 1e6}]] \
      [format %.0f [expr {[dict get $params holdoff_s] * 1e9}]] \
      $bench [format %.0f [dict get $results seconds]]]
  }
  lappend text [table {corner "block runs" "noise (uV)" "upper offset (uV)" "lower offset (uV)" "holdoff (ns)" "bench SNDR (dB)" "run (s)"} $rows] ""
  paragraph text "The run time covers the block runs and every record at the corner. Two\
    corners run at a time."

  lappend text "Long spectrum" "-------------" ""
  paragraph text "The record holds $long_periods periods of the 5 kHz test sine, 12.8 ms, with bins\
    78.125 Hz apart. The spur is the largest bin in the band other than the\
    signal's. At ss_cold and ss_hot the SNDR is held to the sndr row, which CI\
    judges over 8 periods."
  set rows {}
  foreach corner $ran {
    set long [dict get $all $corner long]
    set result [expr {[dict get $long status] eq "ok" ? "ok" : "failed"}]
    if {![dict exists $long figures]} {
      lappend rows [list $corner - - - - - - $result]
      continue
    }
    set figures [dict get $long figures]
    set bar [expr {[dict exists $long bar_db] ? "at least [dict get $long bar_db]" : "-"}]
    lappend rows [list $corner [format %.2f [dict get $figures sndr_db]] $bar \
      [format %.2f [dict get $figures signal_dbfs]] [format %.1f [dict get $figures spur_dbfs]] \
      [format %.1f [dict get $figures spur_dbc]] [format %.3f [expr {[dict get $figures spur_hz] / 1e3}]] \
      [dict get $figures tokens] $result]
  }
  lappend text [table {corner "SNDR (dB)" "row (dB)" "signal (dBFS)" "spur (dBFS)" "spur (dBc)" "spur (kHz)" tokens result} $rows] ""
  lappend text ".. figure:: [file tail $plot]" ""
  lappend text "   DAC-level spectrum of the $long_periods-period record at $records::plot_corner, drawn by"
  lappend text "   scripts/plot_spectrum.tcl; the shaded part is the 20 kHz band." ""

  lappend text "Amplitude sweep" "---------------" ""
  paragraph text "SNDR in dB against the sine's amplitude, given in dB of the test sine's\
    62.5 LSB, over $sweep_periods periods at 5 kHz. Below 1 LSB the sine stays inside the\
    guard about code 64, where an ideal quantizer gives no token either, and a\
    point without a token there reads no output. Up to a few LSB the output is a\
    wave of three to five levels, and the figure depends on how far each peak\
    passes a trip rather than falling steadily with the amplitude: at -30 dB the\
    peaks stop [format %.2f [expr {2 - [amplitude -30] / $lsb}]] LSB short of T(62) and T(66)."
  set rows {}
  set index 0
  foreach level $levels_db {
    set row [list $level [format %.3f [expr {[amplitude $level] / $lsb}]]]
    foreach corner $ran {
      lappend row [cell [lindex [dict get $all $corner amplitude] $index] %.2f sndr_db]
    }
    lappend rows $row
    incr index
  }
  lappend text [table [concat {"level (dB)" "amplitude (LSB)"} $ran] $rows] ""

  lappend text "Frequency sweep" "---------------" ""
  paragraph text "SNDR in dB at the test amplitude over whole periods, at least $sweep_periods and at\
    least 1.6 ms. The loop moves about one LSB a token cycle of roughly 0.5 us, so\
    it follows up to about 2 LSB/us. The sine's steepest slope passes that above\
    5 kHz, where the loop is slope-overloaded. Below 5 kHz more harmonics of the\
    quantization error fall inside the band. At 20 kHz the signal is the band's top bin."
  set rows {}
  set index 0
  foreach frequency $frequencies {
    set slope [expr {2 * acos(-1) * $frequency * $records::test_amplitude / $lsb * 1e-6}]
    set row [list [format %g [expr {$frequency / 1e3}]] [periods $frequency] [format %.2f $slope]]
    foreach corner $ran {
      lappend row [cell [lindex [dict get $all $corner frequency] $index] %.2f sndr_db]
    }
    lappend rows $row
    incr index
  }
  lappend text [table [concat {"frequency (kHz)" periods "slope (LSB/us)"} $ran] $rows] ""

  lappend text "Linearity" "---------" ""
  paragraph text "The input ramps from T(-$margin_lsb) to T([expr {$model_params::codes + $margin_lsb}]) and back at one LSB every\
    [format %g [expr {$lsb_seconds * 1e6}]] us, after 100 us at the bottom for the loop to walk down from\
    code 64. A code's transition is the noiseless ramp's level at the first token\
    into it, on the way up and on the way down. INL is against the ideal trips,\
    T(k) for code k both ways. DNL is each code's width on one walk less 1 LSB. The\
    width across boundary k lies between the rising entry into code k and the\
    falling entry into code k - 1, and the guard makes it 1 LSB. The comparators'\
    decision time at the ramp's slope enters every level, late on the way up and\
    early on the way down. Figures are in LSB, with their code."
  set rows {}
  foreach corner $ran {
    set record [dict get $all $corner linearity]
    if {[dict get $record status] ne "ok"} {
      lappend rows [list $corner failed - - - - - -]
      continue
    }
    set figures [dict get $record figures]
    set row [list $corner]
    foreach name {inl_up inl_down dnl_up dnl_down width_min width_max} {
      lappend row [format "%+.3f (%d)" [dict get $figures ${name}_lsb] [dict get $figures ${name}_code]]
    }
    lappend row [format %.3f [dict get $figures width_mean_lsb]]
    lappend rows $row
  }
  lappend text [table {corner "INL up" "INL down" "DNL up" "DNL down" "width min" "width max" "width mean"} $rows] ""

  lappend text "Failures" "--------" ""
  if {$failures eq ""} {
    lappend text "No record failed."
  } else {
    foreach failure $failures {
      lappend text "- $failure"
    }
  }
  return [list [join $text \n] $failures]
}

# all corners

proc records::launch {corner} {
  variable script
  variable running
  set log [open [file join $model_params::root build records $corner.log] w]
  set channel [open "|[list [info nameofexecutable] $script corner $corner 2>@1]" r]
  fconfigure $channel -blocking 0
  dict set running $channel [list $corner $log]
  fileevent $channel readable [list records::finished $channel]
}

proc records::finished {channel} {
  variable running
  variable exits
  lassign [dict get $running $channel] corner log
  puts -nonewline $log [read $channel]
  flush $log
  if {![eof $channel]} {
    return
  }
  close $log
  fconfigure $channel -blocking 1
  if {[catch {close $channel} message]} {
    dict set exits $corner $message
  }
  dict unset running $channel
  set ::records::done [clock milliseconds]
}

proc records::main {} {
  variable corners
  variable jobs
  variable running
  variable exits
  variable output
  variable plot
  variable plot_corner
  variable long_periods
  set root $model_params::root
  cd $root
  set began [clock milliseconds]
  if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
    set commit "unknown (git rev-parse failed)"
  }
  file mkdir [file join build records]
  foreach corner $corners {
    file delete -force [file join build records $corner results.txt]
  }

  set running [dict create]
  set exits [dict create]
  set waiting $corners
  while {$waiting ne "" || [dict size $running] > 0} {
    while {$waiting ne "" && [dict size $running] < $jobs} {
      launch [lindex $waiting 0]
      set waiting [lrange $waiting 1 end]
    }
    vwait ::records::done
  }

  set all [dict create]
  foreach corner $corners {
    if {[catch {read_results [file join build records $corner results.txt]} results]} {
      set reason $results
      if {[dict exists $exits $corner]} {
        append reason "; [lindex [split [string trim [dict get $exits $corner]] \n] end]"
      }
      set results [dict create error $reason]
    }
    dict set all $corner $results
  }

  # spectrum plot
  set plot_result [dict create status ok]
  set events [file join build records $plot_corner long events.txt]
  set params [file join build records $plot_corner signoff spec model $plot_corner params.txt]
  if {[catch {exec [info nameofexecutable] [file join $root scripts plot_spectrum.tcl] \
      $events $params $model_bench::sine_start $long_periods $plot 2>@1} message]} {
    set plot_result [dict create status failed reason [string trim $message]]
  }

  lassign [document $all $plot_result $commit] text failures
  set channel [open $output w]
  puts $channel $text
  close $channel
  foreach failure $failures {
    puts stderr "failed: $failure"
  }
  puts [format "records: wrote %s in %.0f s, %d failed" $output [expr {([clock milliseconds] - $began) / 1000.0}] [llength $failures]]
  return [expr {[llength $failures] > 0}]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
  set usage "usage: tclsh scripts/records.tcl ?corner CORNER?"
  if {[llength $::argv] == 0} {
    if {[catch {records::main} status]} {
      puts stderr "records: $status"
      exit 1
    }
    exit $status
  } elseif {[llength $::argv] == 2 && [lindex $::argv 0] eq "corner"} {
    if {[catch {records::corner [lindex $::argv 1]} message]} {
      puts stderr "records: $message"
      exit 1
    }
  } else {
    puts stderr $usage
    exit 2
  }
}
