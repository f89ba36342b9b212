# Runs one period of the test sine on the whole circuit and on the
# real-number model, from the same seeded input file, with the model's
# parameters from block runs at the same corner, and prints the token counts,
# their difference and the code that each side reached at each peak.
#
#   tclsh scripts/agreement_bench.tcl   (under signoff, in $SIGNOFF_DIR)

source [file join [file dirname [file normalize [info script]]] model_bench.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval agreement {
  variable sine_start 3e-6
  variable frequency 5e3
  # the window closes a quarter LSB of slope before the sine returns to
  # T(64), midway between two crossings, as in the sine bench
  variable close_early 0.25e-6
  variable tail 0.5e-6
}

proc agreement::fail {message} {
  return -code error -errorcode BOOTICK $message
}

# the two peaks of one period: {name time sense}, sense +1 at the top
proc agreement::peaks {begin frequency} {
  set period [expr {1.0 / $frequency}]
  return [list \
    [list top [expr {$begin + 0.25 * $period}] 1] \
    [list bottom [expr {$begin + 0.75 * $period}] -1]]
}

# the highest (sense 1) or lowest (sense -1) code held at any time in
# [from, to], from the start code and its {time code} changes
proc agreement::extreme_code {start changes from to sense} {
  set code $start
  set extreme ""
  foreach change $changes {
    lassign $change time next
    if {$time > $to} break
    if {$time >= $from && ($extreme eq "" || $sense * $code > $sense * $extreme)} {
      set extreme $code
    }
    set code $next
  }
  if {$extreme eq "" || $sense * $code > $sense * $extreme} {
    set extreme $code
  }
  return $extreme
}

# the input file's "time volts" lines, as two lists
proc agreement::read_input {path} {
  set times {}
  set values {}
  set number 0
  set previous -Inf
  foreach line [split [model_params::read_text $path] \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 2} {
      fail "$path line $number: expected 'TIME VOLTS', got '$line'"
    }
    lassign $fields t v
    foreach word [list $t $v] {
      if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
        fail "$path line $number: '$word' is not a number"
      }
    }
    if {$t <= $previous} {
      fail "$path line $number: time $t s does not increase"
    }
    set previous $t
    lappend times $t
    lappend values $v
  }
  if {[llength $times] < 2} {
    fail "$path holds fewer than two points"
  }
  return [list $times $values]
}

# code changes of the transistor run, from the code outputs
proc agreement::transistor_changes {waves threshold} {
  set times [measure::column $waves time]
  set codes [measure::codes $waves $threshold]
  set start [lindex $codes 0]
  set changes {}
  set previous $start
  foreach t $times code $codes {
    if {$code != $previous} {
      lappend changes [list $t $code]
      set previous $code
    }
  }
  return [list $start $changes]
}

# the ideal one-LSB-guard quantizer's code at each peak, fed the same input
proc agreement::ideal_extreme {times input vrefl from to sense} {
  set code 64
  set extreme ""
  foreach t $times v $input {
    if {$t > $to} break
    while {$code < 127 && $v > [measure::level [expr {$code + 1}] $vrefl]} {
      incr code
    }
    while {$code > 0 && $v < [measure::level [expr {$code - 1}] $vrefl]} {
      incr code -1
    }
    if {$t >= $from && ($extreme eq "" || $sense * $code > $sense * $extreme)} {
      set extreme $code
    }
  }
  return $extreme
}

proc agreement::main {} {
  variable sine_start
  variable frequency
  variable close_early
  variable tail
  set folder [file normalize [model_bench::setting SIGNOFF_DIR]]
  set header [model_bench::setting SIGNOFF_HEADER]
  set netlist [model_bench::setting SIGNOFF_NETLIST]
  set vdd [model_bench::setting SIGNOFF_VDD]
  set vddd [model_bench::setting SIGNOFF_VDDD]
  set seed $model_bench::seed
  if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
    set seed $::env(SIGNOFF_SEED)
  }
  set root $model_params::root
  set vrefl $model_params::vrefl
  set threshold [expr {0.5 * $vddd}]
  set begin $sine_start
  set end [expr {$sine_start + 1.0 / $frequency - $close_early}]
  set stop [expr {$sine_start + 1.0 / $frequency + $tail}]

  # block runs and parameters
  lassign [model_params::extract $folder $header $netlist $vdd $vddd] params seconds
  set params_path [file join $folder params.txt]
  model_params::write_params $params_path $params

  # one seeded input for both sides
  set model_bench::sine_start $sine_start
  set input_path [file join $folder input.txt]
  model_bench::write_input $input_path [dict get $params noise_v] $stop $seed

  # transistors
  set substitutions [list @HEADER@ [file normalize $header] @NETLIST@ [file normalize $netlist] \
    @ROOT@ $root @INPUT@ $input_path @STOP@ $stop]
  lassign [model_params::run_deck $folder agreement_sine $substitutions {"wave written"}] output transistor_seconds
  set waves [measure::read_table [file join $folder wave.txt]]
  model_params::reached $waves $stop "the transistor sine"
  set tokens [measure::tokens $waves $threshold]
  measure::check_events $waves $tokens $vrefl $begin $end $threshold
  set transistor_tokens [measure::count_between $tokens $begin $end]
  lassign [transistor_changes $waves $threshold] transistor_start transistor_path

  # model
  set events_path [file join $folder events.txt]
  model_bench::simulate $folder $params_path $input_path $events_path $stop
  set events [sndr::read_events $events_path]
  set model_tokens 0
  foreach token [dict get $events tokens] {
    set t [lindex $token 0]
    if {$t >= $begin && $t <= $end} {
      incr model_tokens
    }
  }

  # figures
  model_bench::report tokens_transistor $transistor_tokens %d
  model_bench::report tokens_model $model_tokens %d
  model_bench::report token_diff [expr {abs($transistor_tokens - $model_tokens)}] %d
  lassign [read_input $input_path] input_times input_values
  set quarter [expr {0.125 / $frequency}]
  foreach peak [peaks $begin $frequency] {
    lassign $peak name time sense
    set from [expr {$time - $quarter}]
    set to [expr {$time + $quarter}]
    set ideal [ideal_extreme $input_times $input_values $vrefl $from $to $sense]
    set transistor [extreme_code $transistor_start $transistor_path $from $to $sense]
    set model [extreme_code [dict get $events start] [dict get $events changes] $from $to $sense]
    model_bench::report peak_${name}_code_ideal $ideal %d
    model_bench::report peak_${name}_code_transistor $transistor %d
    model_bench::report peak_${name}_code_model $model %d
    model_bench::report peak_${name}_token_transistor [expr {$transistor == $ideal}] %d
    model_bench::report peak_${name}_token_model [expr {$model == $ideal}] %d
  }
  model_bench::report noise_uv [expr {[dict get $params noise_v] * 1e6}]
  model_bench::report block_seconds [tcl::mathop::+ {*}[dict values $seconds]] %.1f
  model_bench::report transistor_seconds $transistor_seconds %.1f
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
  if {[catch {agreement::main} message]} {
    puts stderr "agreement: $message"
    exit 1
  }
}
