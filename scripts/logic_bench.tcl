namespace eval logic_bench {
  variable root [file dirname [file dirname [file normalize [info script]]]]
  variable rtl {rtl/control.sv rtl/lsb_ring.sv rtl/msb_chain.sv rtl/encoder.sv rtl/bootick_logic.sv}
  variable benches [list \
    logic_bench [list model/bootick.sv model/bench_parts.sv model/logic_bench.sv] {failures} \
    reset_test  [list model/bootick.sv model/bench_parts.sv model/reset_test.sv] {failures unknown_outputs}]
}

proc logic_bench::fail {message} {
  return -code error -errorcode BOOTICK $message
}

# icarus reports an unsupported construct as sorry, alone or after FILE:LINE:,
# and vvp can print an error and still exit 0
proc logic_bench::check_output {what text} {
  foreach line [split $text \n] {
    set line [string trim $line]
    if {[regexp {^(\S+:\d+:\s*)?sorry} $line]} {
      fail "$what: $line"
    }
    if {[regexp {VVP ERROR|FATAL|internal error|Segmentation fault} $line]} {
      fail "$what: $line"
    }
  }
}

# one line NAME = COUNT for each name
proc logic_bench::figures {what text names} {
  set values [dict create]
  foreach line [split $text \n] {
    set line [string trim $line]
    foreach name $names {
      if {![regexp "^$name\\M" $line]} {
        continue
      }
      if {![regexp "^$name = (\\d+)\$" $line -> value]} {
        fail "$what: garbled figure line: $line"
      }
      if {[dict exists $values $name]} {
        fail "$what: $name printed twice"
      }
      dict set values $name [scan $value %d]
    }
  }
  foreach name $names {
    if {![dict exists $values $name]} {
      fail "$what: no $name line"
    }
  }
  return $values
}

proc logic_bench::write_file {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# compiles and runs one bench; returns its figures and its report lines
proc logic_bench::simulate {folder top sources names} {
  variable root
  variable rtl
  foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
      fail "$tool is not installed"
    }
  }
  set paths {}
  foreach source [concat $sources $rtl] {
    set path [file join $root $source]
    if {![file readable $path]} {
      fail "$top: cannot read $source"
    }
    lappend paths $path
  }

  set image [file join $folder $top.vvp]
  file delete -force $image
  set status [catch {exec iverilog -g2012 -s $top -o $image {*}$paths 2>@1} output]
  write_file [file join $folder $top.compile.log] $output
  if {$status} {
    fail "$top: iverilog failed: [string trim $output]"
  }
  check_output "$top: iverilog" $output
  if {![file exists $image]} {
    fail "$top: iverilog wrote no image"
  }

  set status [catch {exec vvp -n $image 2>@1} output]
  write_file [file join $folder $top.log] $output
  if {$status} {
    fail "$top: vvp failed: [lindex [split [string trim $output] \n] end]"
  }
  check_output "$top: vvp" $output
  set values [figures $top $output $names]

  # the rest of the log, without figures, so that signoff reads only the totals
  set report {}
  foreach line [split [string trim $output] \n] {
    if {![regexp {=|\$finish called} $line]} {
      lappend report $line
    }
  }
  return [list $values $report]
}

# failures add up over the benches
proc logic_bench::run {folder {benches {}}} {
  if {$benches eq {}} {
    set benches $logic_bench::benches
  }
  file mkdir $folder
  set totals [dict create failures 0 unknown_outputs 0]
  set report {}
  foreach {top sources names} $benches {
    lassign [simulate $folder $top $sources $names] values lines
    dict for {name value} $values {
      dict incr totals $name $value
    }
    lappend report {*}$lines
  }
  return [list $totals $report]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
  if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set folder $::env(SIGNOFF_DIR)
  } else {
    set folder [file join $logic_bench::root build logic_bench]
  }
  if {[catch {logic_bench::run $folder} result]} {
    puts stderr "logic_bench: $result"
    exit 1
  }
  lassign $result totals report
  foreach line [lrange $report 0 39] {
    puts $line
  }
  puts "failures = [dict get $totals failures]"
  puts "unknown_outputs = [dict get $totals unknown_outputs]"
}
