namespace eval dac_linearity {
    variable codes 128
    variable vrefl 0.2
    variable vrefh 0.6
    variable boundaries {16 32 48 64 80 96 112}
}

# taps file, one "code vbot vtop" line per code
proc dac_linearity::read_taps {path} {
    variable codes
    variable vrefl
    variable vrefh

    if {![file readable $path]} {
        error "cannot read taps file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set vbots {}
    set vtops {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 3} {
            error "$path line $number: expected code vbot vtop, got \"$line\""
        }
        foreach word $line {
            if {![string is double -strict $word]} {
                error "$path line $number: \"$word\" is not a number"
            }
        }
        lassign $line code vbot vtop
        if {$code != [llength $vbots]} {
            error "$path line $number: code $code out of order, expected [llength $vbots]"
        }
        lappend vbots $vbot
        lappend vtops $vtop
    }
    if {[llength $vbots] != $codes} {
        error "$path holds [llength $vbots] codes, expected $codes"
    }

    # levels in volts near the reference span
    set lsb [expr {($vrefh - $vrefl) / $codes}]
    set low [expr {$vrefl - 4 * $lsb}]
    set high [expr {$vrefh + 4 * $lsb}]
    for {set code 0} {$code < $codes} {incr code} {
        set vbot [lindex $vbots $code]
        set vtop [lindex $vtops $code]
        foreach level [list $vbot $vtop] {
            if {$level < $low || $level > $high} {
                error [format "%s code %d: level %s V outside %.4f to %.4f V" $path $code $level $low $high]
            }
        }
        if {$vtop <= $vbot} {
            error "$path code $code: vtop $vtop V not above vbot $vbot V"
        }
        if {$code > 0 && $vbot <= [lindex $vbots $code-1]} {
            error "$path code $code: vbot $vbot V not above the level of code [expr {$code - 1}]"
        }
    }
    return [list $vbots $vtops]
}

# signed inl and dnl in lsb against the end-point line
proc dac_linearity::linearity {vbots vtops} {
    variable codes
    variable boundaries

    set first [lindex $vbots 0]
    set lsb [expr {([lindex $vtops end] - $first) / $codes}]
    set levels [concat $vbots [list [lindex $vtops end]]]

    set inl {}
    set dnl {}
    for {set code 0} {$code < $codes} {incr code} {
        set level [lindex $levels $code]
        set next [lindex $levels $code+1]
        lappend inl [expr {($level - $first) / $lsb - $code}]
        lappend dnl [expr {($next - $level) / $lsb - 1}]
    }

    set gap 0.0
    for {set code 0} {$code < $codes - 1} {incr code} {
        set gap [expr {max($gap, abs([lindex $vbots $code+1] - [lindex $vtops $code]))}]
    }

    set boundary 0.0
    foreach code $boundaries {
        set boundary [expr {max($boundary, abs([lindex $dnl $code-1]))}]
    }

    return [dict create \
        lsb_mv [expr {$lsb * 1e3}] \
        inl $inl \
        dnl $dnl \
        inl_lsb [worst $inl] \
        dnl_lsb [worst $dnl] \
        boundary_dnl_lsb $boundary \
        tap_gap_mv [expr {$gap * 1e3}]]
}

proc dac_linearity::worst {values} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

proc dac_linearity::report {figures} {
    set lines {}
    foreach name {inl_lsb dnl_lsb boundary_dnl_lsb tap_gap_mv} {
        lappend lines [format "%s = %.4f" $name [dict get $figures $name]]
    }
    return [join $lines \n]
}

if {[info script] eq $::argv0} {
    if {[llength $::argv] > 0} {
        set path [lindex $::argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) taps.txt]
    } else {
        puts stderr "dac_linearity: give the taps file, or set SIGNOFF_DIR"
        exit 2
    }
    if {[catch {dac_linearity::read_taps $path} taps]} {
        puts stderr "dac_linearity: $taps"
        exit 1
    }
    puts [dac_linearity::report [dac_linearity::linearity {*}$taps]]
}
