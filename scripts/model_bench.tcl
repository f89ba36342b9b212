source [file join [file dirname [file normalize [info script]]] model_params.tcl]
source [file join [file dirname [file normalize [info script]]] sndr.tcl]

namespace eval model_bench {
  variable sources {
    model/bootick.sv model/bootick_tb.sv rtl/control.sv rtl/lsb_ring.sv
    rtl/msb_chain.sv rtl/encoder.sv rtl/bootick_logic.sv
  }
  variable centre 0.4
  variable amplitude [expr {62.5 * 0.003125}]
  variable frequency 5e3
  variable periods 8

  # the sine starts 10 us after the testbench's 2 us reset
  variable sine_start 12e-6
  variable noise_sample 100e-9
  variable seed 1
}

proc model_bench::fail {message} {
  return -code error -errorcode BOOTICK $message
}

proc model_bench::setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
  return $::env($name)
}

# gaussian samples from tcl's seeded generator, by box and muller
proc model_bench::gaussian {} {
  set u [expr {1.0 - rand()}]
  set v [expr {rand()}]
  return [expr {sqrt(-2 * log($u)) * cos(2 * acos(-1) * $v)}]
}

# the sensor's open-circuit voltage: the sine, centred until it starts, plus
# noise held for each sample; two points a sample keep the noise held and the
# sine exact at both ends under either linear or held reading
proc model_bench::write_input {path noise stop seed} {
  variable centre
  variable amplitude
  variable frequency
  variable sine_start
  variable noise_sample
  expr {srand($seed)}
  set pi [expr {acos(-1)}]
  set count [expr {int(ceil($stop / $noise_sample))}]
  set channel [open $path w]
  for {set index 0} {$index < $count} {incr index} {
    set offset [expr {$noise * [gaussian]}]
    foreach t [list [expr {$index * $noise_sample}] [expr {($index + 1) * $noise_sample - 1e-12}]] {
      set phase [expr {$t < $sine_start ? 0.0 : 2 * $pi * $frequency * ($t - $sine_start)}]
      puts $channel [format "%.12e %.9f" $t [expr {$centre + $amplitude * sin($phase) + $offset}]]
    }
  }
  close $channel
}

# icarus reports an unsupported construct as sorry, alone or after
# FILE:LINE:, and vvp can print an error and still exit 0
proc model_bench::check_icarus {what output} {
  foreach line [split $output \n] {
    set line [string trim $line]
    if {[regexp {^(\S+:\d+:\s*)?sorry} $line] || [regexp {VVP ERROR|FATAL|internal error} $line]} {
      fail "$what: $line"
    }
  }
}

proc model_bench::simulate {folder params_path input_path events_path stop} {
  variable sources
  set root $model_params::root
  set paths {}
  foreach source $sources {
    set path [file join $root $source]
    if {![file readable $path]} {
      fail "cannot read $source"
    }
    lappend paths $path
  }
  set binary [file join $folder model.vvp]
  file delete -force $binary $events_path
  if {[catch {exec iverilog -g2012 -o $binary {*}$paths 2>@1} output]} {
    fail "iverilog failed: [string trim $output]"
  }
  check_icarus iverilog $output
  if {![file exists $binary]} {
    fail "iverilog wrote no $binary"
  }
  set status [catch {exec sh -c "cd \"\$1\" && shift && exec vvp \"\$@\" 2>&1" sh $folder $binary \
    +params=$params_path +input=$input_path +events=$events_path +stop=$stop} output]
  set channel [open [file join $folder vvp.log] w]
  puts -nonewline $channel $output
  close $channel
  if {$status} {
    fail "vvp failed: [lindex [split [string trim $output] \n] end]"
  }
  check_icarus vvp $output
  if {![file exists $events_path]} {
    fail "the model wrote no events file"
  }
}

proc model_bench::report {name value {format %.4g}} {
  puts "$name = [format $format $value]"
}

proc model_bench::main {} {
  variable frequency
  variable periods
  variable sine_start
  variable seed
  set folder [file normalize [setting SIGNOFF_DIR]]
  set header [setting SIGNOFF_HEADER]
  set netlist [setting SIGNOFF_NETLIST]
  set vdd [setting SIGNOFF_VDD]
  set vddd [setting SIGNOFF_VDDD]
  if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
    set seed $::env(SIGNOFF_SEED)
  }

  # block runs and parameters
  lassign [model_params::extract $folder $header $netlist $vdd $vddd] params seconds
  set params_path [file join $folder params.txt]
  model_params::write_params $params_path $params

  # model run
  set stop [expr {$sine_start + $periods / $frequency + 1e-6}]
  set input_path [file join $folder input.txt]
  set events_path [file join $folder events.txt]
  write_input $input_path [dict get $params noise_v] $stop $seed
  set began [clock milliseconds]
  simulate $folder $params_path $input_path $events_path $stop
  set model_seconds [expr {([clock milliseconds] - $began) / 1000.0}]
  set figures [sndr::measure $events_path $params_path $sine_start $periods $frequency]

  # figures
  report sndr_db [dict get $figures sndr_db] %.3f
  report signal_mv [expr {[dict get $figures signal_v] * 1e3}]
  foreach name {tokens tokens_up tokens_down} {
    report $name [dict get $figures $name] %d
  }
  foreach sense {upper lower} {
    report ${sense}_offset_uv [expr {[dict get $params ${sense}_offset_v] * 1e6}]
    report ${sense}_hysteresis_uv [expr {[dict get $params ${sense}_hysteresis_v] * 1e6}]
    report ${sense}_delay_ns [expr {[dict get $params ${sense}_delay_s] * 1e9}]
    report ${sense}_charge_mv_ns [expr {[dict get $params ${sense}_charge_vs] * 1e12}]
    report ${sense}_fit_rms_ns [expr {[dict get $params ${sense}_fit_rms_s] * 1e9}]
  }
  report noise_uv [expr {[dict get $params noise_v] * 1e6}]
  report source_tau_ns [expr {[dict get $params source_tau_s] * 1e9}]
  report settle_tau_ns [expr {[dict get $params settle_tau_s] * 1e9}]
  report holdoff_ns [expr {[dict get $params holdoff_s] * 1e9}]
  report ready_reset_ns [expr {[dict get $params ready_reset_s] * 1e9}]
  report change_ns [expr {[dict get $params change_s] * 1e9}]
  report block_seconds [tcl::mathop::+ {*}[dict values $seconds]] %.1f
  report model_seconds $model_seconds %.1f
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
  if {[catch {model_bench::main} message]} {
    puts stderr "model_bench: $message"
    exit 1
  }
}
