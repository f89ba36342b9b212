namespace eval dac_linearity {
    variable codes 128
    variable vrefl 0.2
    variable vrefh 0.6
    variable boundaries {16 32 48 64 80 96 112}
}

# taps file, one "code vbot vtop vguard" line per code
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
    set vguards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 4} {
            error "$path line $number: expected code vbot vtop vguard, got \"$line\""
        }
        foreach word $line {
            if {![string is double -strict $word]} {
                error "$path line $number: \"$word\" is not a number"
            }
        }
        lassign $line code vbot vtop vguard
        if {$code != [llength $vbots]} {
            error "$path line $number: code $code out of order, expected [llength $vbots]"
        }
        lappend vbots $vbot
        lappend vtops $vtop
        lappend vguards $vguard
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
        set vguard [lindex $vguards $code]
        foreach level [list $vbot $vtop $vguard] {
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
        if {$code > 0 && $vguard >= $vbot} {
            error "$path code $code: vguard $vguard V not below vbot $vbot V"
        }
    }
    return [list $vbots $vtops $vguards]
}

# signed inl and dnl in lsb against the end-point line
proc dac_linearity::linearity {vbots vtops vguards} {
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

    # vguard at code 0 rests on vrefl
    set guard {}
    for {set code 1} {$code < $codes} {incr code} {
        set width [expr {[lindex $vbots $code] - [lindex $vguards $code]}]
        lappend guard [expr {100 * ($width / $lsb - 1)}]
    }

    set gaps {}
    for {set code 0} {$code < $codes - 1} {incr code} {
        lappend gaps [expr {[lindex $vbots $code+1] - [lindex $vtops $code]}]
    }

    set figures [dict create \
        lsb_mv [expr {$lsb * 1e3}] \
        inl $inl \
        dnl $dnl \
        guard $guard \
        inl_lsb [worst $inl] \
        dnl_lsb [worst $dnl]]
    set steps {}
    foreach code $boundaries {
        set step [lindex $dnl $code-1]
        dict set figures boundary${code}_dnl_lsb $step
        lappend steps $step
    }
    dict set figures boundary_dnl_lsb [worst $steps]
    dict set figures guard_error_pct [worst $guard]
    dict set figures least_gap_mv [expr {[tcl::mathfunc::min {*}$gaps] * 1e3}]
    return $figures
}

proc dac_linearity::worst {values} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# rounding error leaves no minus sign on a zero
proc dac_linearity::fixed {value} {
    set text [format %.4f $value]
    if {$text eq "-0.0000"} {
        return 0.0000
    }
    return $text
}

proc dac_linearity::report {figures} {
    variable boundaries

    set names {inl_lsb dnl_lsb}
    foreach code $boundaries {
        lappend names boundary${code}_dnl_lsb
    }
    lappend names boundary_dnl_lsb guard_error_pct least_gap_mv
    set lines {}
    foreach name $names {
        lappend lines "$name = [fixed [dict get $figures $name]]"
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
