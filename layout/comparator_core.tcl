# device sizes (um): w and l, l and legs of a res_high_po, or the side of a mim square
array set size {
    pair        {100 0.9}    pair_count   8
    cascode     {20 0.9}
    tail        {8 4}       tail_count   8
    load        {5 20}      load_count   6
    gain        {100 4}
    diode       {40 1}
    oclamp      {2 0.5}
    local_res   {200 4}
    local_cap   20
    tail_cap    70
    neutral     5
    eq          {1 0.15}
    startb_p    {0.84 0.15}
    startb_n    {0.42 0.15}
    tail2       {6 4}       tail2_count  5
    in2         {6 1}
    load2       {6 2}
    clamp       {1 0.15}
    inv_p       {0.84 3}
    inv_n       {1 0.15}
    inv_starve  {2 4}
    fb          {0.42 0.15}
    fb_starve   {1 4}
    buf         {0.42 0.15}
    out_p       {1 0.15}
    out_n       {0.5 0.15}
    ref         {4 4}
    hsink       {4 4}
    hdiode      {2 4}
    psink       {2 4}
    pdiode      {2 20}
    csource     {8 20}
    cdiode      {1.68 20}
    cvcas       20
    cvbp        10
    cvbh        10
}

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

# old cells go first, because load reads a cell from disk before the generator paints over it,
# and a failed run then leaves no GDS behind (magic exits with status 0 after a script error)
file delete -force comparator_core.gds comparator_core.mag {*}[glob -nocomplain core_*.mag]

units internal
snap internal
proc um {value} { return [expr {int(round($value * 200.0))}] }

# row and bus geometry
set gap_same   [um 1.4]
set gap_other  [um 2.0]
set bus_margin [um 1.5]
set track_pitch [um 0.8]
set stub_half  [um 0.13]
set channel_columns 15
set channel_width [expr {($channel_columns + 1) * $track_pitch + [um 1.0]}]
set channels {}

# device cells

array set made {}
proc device_cell {gencell params} {
    global made
    set key "$gencell $params"
    if {[info exists made($key)]} { return $made($key) }
    set cell "core_[string map {sky130_fd_pr__ {}} $gencell]_[llength [array names made]]"
    load $cell -silent
    set parameters [dict merge [sky130::${gencell}_defaults] $params]
    set parameters [sky130::${gencell}_check $parameters]
    box values 0 0 0 0
    sky130::${gencell}_draw $parameters
    property library sky130
    property gencell $gencell
    property parameters $parameters
    save $cell
    load comparator_core -silent
    set made($key) $cell
    return $cell
}

proc mos_cell {gencell params} {
    return [device_cell $gencell [dict merge {guard 1 viagt 100 botc 0} $params]]
}

proc turned_cell {gencell params} {
    return [device_cell $gencell [dict merge {guard 1 viagr 100 botc 0} $params]]
}

proc res_cell {gencell params} {
    return [device_cell $gencell [dict merge {guard 1 viagb 100 snake 1} [res_legs $gencell $params]]]
}

proc mim_cell {size} {
    return [device_cell sky130_fd_pr__cap_mim_m3_1 [mim_params $size]]
}

# rectangles of a saved cell, by layer, in internal units
proc cell_rects {cell} {
    set rects [dict create]
    set layer ""
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set rects bbox [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    set all {}
    dict for {layer list} $rects {
        if {$layer eq "bbox"} { lappend all $list } elseif {$layer ne "checkpaint"} { lappend all {*}$list }
    }
    dict set rects bbox [bounds $all]
    return $rects
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# join rectangles that the cell file splits along a column
proc merge {rects} {
    set joined {}
    foreach r [lsort -integer -index 1 [lsort -integer -index 0 $rects]] {
        lassign $r x1 y1 x2 y2
        set found 0
        for {set i 0} {$i < [llength $joined]} {incr i} {
            lassign [lindex $joined $i] a b c d
            if {$a == $x1 && $c == $x2 && $y1 <= $d && $y2 >= $b} {
                lset joined $i [list $a [expr {min($b, $y1)}] $c [expr {max($d, $y2)}]]
                set found 1
                break
            }
        }
        if {!$found} { lappend joined $r }
    }
    return $joined
}

# placement of the current instance: origin and the matrix {a b d e} of magic's transform
set place(ox) 0; set place(oy) 0; set place(matrix) {1 0 0 1}

proc to_top {x y} {
    global place
    lassign $place(matrix) a b d e
    return [list [expr {$place(ox) + $a * $x + $b * $y}] [expr {$place(oy) + $d * $x + $e * $y}]]
}

proc paint_box {x1 y1 x2 y2 layer} {
    lassign [to_top $x1 $y1] a b
    lassign [to_top $x2 $y2] c d
    box values [expr {min($a,$c)}] [expr {min($b,$d)}] [expr {max($a,$c)}] [expr {max($b,$d)}]
    paint $layer
}

proc paint_top {x1 y1 x2 y2 layer} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# terminals as net, x, y and row in the top cell
set terminals {}
proc terminal {net x y} {
    global terminals place
    lassign [to_top $x $y] tx ty
    lappend terminals [list $net $tx $ty $place(row)]
}

# via1 at a device point, m1 widened across x or y for the enclosure rule
proc via1_at {x y {grow x}} {
    set h [um 0.13]
    set e [um 0.05]
    if {$grow eq "x"} {
        paint_box [expr {$x-$h-$e}] [expr {$y-$h}] [expr {$x+$h+$e}] [expr {$y+$h}] m1
    } else {
        paint_box [expr {$x-$h}] [expr {$y-$h-$e}] [expr {$x+$h}] [expr {$y+$h+$e}] m1
    }
    paint_box [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] via1
}

# place a cell with its bus side toward the bus and return the width used; a turned cell
# has its +x side toward the bus
proc place_cell {cell instance row x mirror facing {turned 0}} {
    global place edge lowest
    set r [cell_rects $cell]
    lassign [dict get $r bbox] x1 y1 x2 y2
    set place(row) $row
    set sx [expr {$mirror ? -1 : 1}]
    set sy [expr {$row eq "south" ? 1 : -1}]
    if {$turned} {
        set place(matrix) [list 0 [expr {-$sx}] $sy 0]
        set reach $x2
        set place(ox) [expr {$mirror ? $x - $y1 : $x + $y2}]
        set width [expr {$y2 - $y1}]
    } else {
        set place(matrix) [list $sx 0 0 [expr {$sy * $facing}]]
        set reach [expr {$facing > 0 ? $y2 : -$y1}]
        set place(ox) [expr {$mirror ? $x + $x2 : $x - $x1}]
        set width [expr {$x2 - $x1}]
    }
    set place(oy) [expr {$row eq "south" ? $edge(south) - $reach : $edge(north) + $reach}]
    set orient [dict get {"1 0 0 1" 0 "-1 0 0 1" h "1 0 0 -1" v "-1 0 0 -1" 180
        "0 -1 1 0" 270 "0 1 1 0" 90v "0 -1 -1 0" 90h "0 1 -1 0" 90} $place(matrix)]
    getcell $cell $orient child 0 0 parent $place(ox) $place(oy)
    foreach corner [list [list $x1 $y1] [list $x2 $y2]] {
        set lowest [expr {min($lowest, [lindex [to_top {*}$corner] 1])}]
    }
    identify $instance
    return $width
}

# mos with nets {d g s b}, stripes alternating d and s from the left
proc mos {instance gencell params nets row x mirror} {
    lassign $nets d g s b
    set cell [mos_cell $gencell $params]
    set width [place_cell $cell $instance $row $x $mirror 1]
    set r [cell_rects $cell]
    set contacts [merge [dict get $r viali]]
    set rows [lsort -integer -unique [lmap c $contacts {lindex $c 1}]]
    set stripes {}; set pads {}; set ring {}
    set order {stripes pads ring}
    if {[dict exists $params botc] && [dict get $params botc]} { set order {ring pads stripes} }
    foreach c $contacts {
        lappend [lindex $order [lsearch $rows [lindex $c 1]]] $c
    }
    set stripes [lsort -integer -index 0 $stripes]
    set h [um 0.13]

    # source and drain
    set index 0
    foreach c $stripes {
        lassign $c x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {$y2 + [um 0.06] - $h - [um 0.03]}]
        via1_at $xc $yc y
        terminal [expr {$index % 2 ? $s : $d}] $xc $yc
        incr index
    }

    # gates on one bar, via beside the first stripe
    lassign [bounds $pads] px1 py1 px2 py2
    set py1 [expr {$py1 - [um 0.03]}]; set py2 [expr {$py2 + [um 0.03]}]
    lassign [lindex $stripes 0] sx1
    set gx [expr {($sx1 + [lindex $stripes 0 2]) / 2 - [um 0.42]}]
    set gy [expr {($py1 + $py2) / 2}]
    paint_box [expr {$gx - $h - [um 0.05]}] $py1 $px2 $py2 m1
    via1_at $gx $gy x
    terminal $g $gx $gy

    # ring tap
    lassign [bounds $ring] rx1 ry1 rx2 ry2
    lassign [lindex $stripes end] sx1 sy1 sx2
    set bx [expr {max($rx2 - [um 0.2], ($sx1 + $sx2) / 2 + [um 0.46])}]
    set by [expr {($ry1 + $ry2) / 2}]
    paint_box $rx1 [expr {$by - [um 0.115]}] [expr {$bx + $h + [um 0.05]}] [expr {$by + [um 0.115]}] m1
    via1_at $bx $by x
    terminal $b $bx $by
    return $width
}

# a long single-finger mos turned on its side, so that its length runs toward the bus; one
# stripe takes its via near each end, the gate and the ring tap leave from the bus end
proc turned {instance gencell params nets row x mirror} {
    lassign $nets d g s b
    set cell [turned_cell $gencell $params]
    set width [place_cell $cell $instance $row $x $mirror 1 1]
    set r [cell_rects $cell]
    set contacts [merge [dict get $r viali]]
    set right [lindex [lsort -integer -decreasing [lmap c $contacts {lindex $c 2}]] 0]
    set stripes {}; set pads {}; set ring {}
    foreach c $contacts {
        lassign $c x1 y1 x2 y2
        if {$x2 == $right} {
            lappend ring $c
        } elseif {$y1 < 0} {
            lappend stripes $c
        } else {
            lappend pads $c
        }
    }
    set stripes [lsort -integer -index 0 $stripes]
    set h [um 0.13]

    # source and drain
    foreach c $stripes net [list $d $s] end {low high} {
        lassign $c x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {$end eq "low" ? $y1 - [um 0.06] + $h + [um 0.03] : $y2 + [um 0.06] - $h - [um 0.03]}]
        via1_at $xc $yc y
        terminal $net $xc $yc
    }

    # gate
    lassign [bounds $pads] px1 py1 px2 py2
    set gx [expr {$px2 - [um 0.2]}]
    set gy [expr {($py1 + $py2) / 2}]
    via1_at $gx $gy x
    terminal $g $gx $gy

    # ring tap at the corner away from the gate
    lassign [bounds $ring] rx1 ry1 rx2 ry2
    set bx [expr {($rx1 + $rx2) / 2}]
    set by [expr {$ry1 + [um 0.1]}]
    via1_at $bx $by y
    terminal $b $bx $by
    return $width
}

# res_high_po with nets {a b body}, an even nx putting both ends on the bus side
proc res {instance gencell params nets row x mirror} {
    lassign $nets a b body
    set cell [res_cell $gencell $params]
    set width [place_cell $cell $instance $row $x $mirror -1]
    set r [cell_rects $cell]
    set ends [lsort -integer -index 0 [dict get $r xpolycontact]]
    set h [um 0.13]
    foreach end $ends net [list $a $b] {
        lassign $end x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {$y1 + [um 0.3]}]
        set m [um 0.085]
        paint_box [expr {$xc - $m}] [expr {$yc - $m}] [expr {$xc + $m}] [expr {$yc + $m}] mcon
        paint_box [expr {$xc - $h}] [expr {$yc - $h - [um 0.06]}] [expr {$xc + $h}] [expr {$y1 + [um 1.0]}] m1
        via1_at $xc [expr {$yc + [um 0.4]}] y
        terminal $net $xc [expr {$yc + [um 0.4]}]
    }
    set ring {}
    foreach c [dict get $r viali] {
        if {[lindex $c 1] < [lindex [bounds $ends] 1]} { lappend ring $c }
    }
    lassign [bounds $ring] rx1 ry1 rx2 ry2
    set bx [expr {$rx2 - [um 0.2]}]
    set by [expr {($ry1 + $ry2) / 2}]
    via1_at $bx $by x
    terminal $body $bx $by
    return $width
}

# a snaked 0p35 body extracts about 4 um short of the legs drawn, so the legs are lengthened to match
proc res_legs {gencell params} {
    set extra [expr {[string match *0p35 $gencell] ? 4.0 : 0.0}]
    dict set params l [expr {([dict get $params l] + $extra) / [dict get $params nx]}]
    return $params
}

# a mim larger than the generator's 30 um square is a column of units, and more area takes more columns
proc mim_params {size} {
    lassign $size length units
    if {$units eq ""} { return [list w $length l $length] }
    return [list w 30 l $length ny $units]
}

# mim with nets {top bottom}, the top plate leaving on m4 to an m3 island
proc mim {instance size nets row x mirror} {
    lassign $nets top bottom
    set cell [mim_cell $size]
    set r [cell_rects $cell]
    set island [um 3.0]
    set width [place_cell $cell $instance $row [expr {$mirror ? $x : $x + $island}] $mirror 1]
    lassign [bounds [dict get $r mimcap]] cx1 cy1 cx2 cy2
    lassign [bounds [dict get $r metal3]] mx1 my1 mx2 my2
    set yc [expr {$my2 - [um 0.6]}]
    set v2 [um 0.14]

    # bottom plate
    set bx [expr {$cx2 + [um 0.6]}]
    paint_box [expr {$bx - $v2}] [expr {$yc - $v2 - [um 0.05]}] [expr {$bx + $v2}] [expr {$yc + $v2 + [um 0.05]}] m2
    paint_box [expr {$bx - $v2}] [expr {$yc - $v2}] [expr {$bx + $v2}] [expr {$yc + $v2}] via2
    terminal $bottom $bx $yc

    # top plate
    set ix2 [expr {$cx1 - [um 1.5]}]
    set ix1 [expr {$ix2 - [um 1.2]}]
    paint_box [expr {$ix1 + [um 0.1]}] [expr {$yc - [um 0.3]}] [expr {$cx1 + [um 0.6]}] [expr {$yc + [um 0.3]}] m4
    paint_box $ix1 [expr {$yc - [um 0.25]}] $ix2 [expr {$yc + [um 0.25]}] m3
    set tx [expr {$ix2 - [um 0.3]}]
    paint_box [expr {$tx - [um 0.16]}] [expr {$yc - [um 0.16]}] [expr {$tx + [um 0.16]}] [expr {$yc + [um 0.16]}] via3
    set tx2 [expr {$ix1 + [um 0.3]}]
    paint_box [expr {$tx2 - $v2}] [expr {$yc - $v2 - [um 0.05]}] [expr {$tx2 + $v2}] [expr {$yc + $v2 + [um 0.05]}] m2
    paint_box [expr {$tx2 - $v2}] [expr {$yc - $v2}] [expr {$tx2 + $v2}] [expr {$yc + $v2}] via2
    terminal $top $tx2 $yc
    return [expr {$width + $island}]
}

# a row entry is a device call without row, x and mirror, and "|" is a wider gap
proc entry_width {entry} {
    lassign $entry kind instance
    switch $kind {
        mos { set cell [mos_cell [lindex $entry 2] [lindex $entry 3]] }
        turned {
            lassign [dict get [cell_rects [turned_cell [lindex $entry 2] [lindex $entry 3]]] bbox] x1 y1 x2 y2
            return [expr {$y2 - $y1}]
        }
        res { set cell [res_cell [lindex $entry 2] [lindex $entry 3]] }
        mim { set cell [mim_cell [lindex $entry 2]] }
    }
    lassign [dict get [cell_rects $cell] bbox] x1 y1 x2 y2
    return [expr {$x2 - $x1 + ($kind eq "mim" ? [um 3.0] : 0)}]
}

proc row_width {entries} {
    global gap_same gap_other
    set x 0
    foreach entry $entries {
        if {$entry eq "|"} { set x [expr {$x + $gap_other}]; continue }
        set x [expr {$x + [entry_width $entry] + $gap_same}]
    }
    return [expr {$x - $gap_same}]
}

proc row {name start mirror entries} {
    global gap_same gap_other
    if {$mirror} { set entries [lreverse $entries] }
    set x $start
    foreach entry $entries {
        if {$entry eq "|"} { set x [expr {$x + $gap_other}]; continue }
        set width [{*}$entry $name $x $mirror]
        set x [expr {$x + $width + $gap_same}]
    }
}

proc row_nets {entries} {
    set nets {}
    foreach entry $entries {
        if {$entry eq "|"} { continue }
        set list [expr {[lindex $entry 0] eq "mim" ? [lindex $entry 3] : [lindex $entry 4]}]
        foreach net $list {
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
    }
    return $nets
}

# a block is a list of segments {south north}, with a jumper channel after each
proc channel {x} {
    global channels channel_width
    lappend channels [expr {$x + $channel_width}]
    return [expr {$x + $channel_width}]
}

proc block {segments x mirror} {
    if {$mirror} { set segments [lreverse $segments] }
    foreach segment $segments {
        lassign $segment south north
        set width [expr {max([row_width $south], [row_width $north])}]
        foreach entries [list $south $north] row {south north} {
            set start [expr {$mirror ? $x + $width - [row_width $entries] : $x}]
            row $row $start $mirror $entries
        }
        set x [channel [expr {$x + $width}]]
    }
    return $x
}

# start and both startb nets leave the bus and run under the south row, startb on m3 and start
# on m4 further out, because their 1.8 V swing kicked the taps and the first-stage outputs through
# the tracks, stubs and jumpers beside them
set below {start {m4 5.0} upper_startb {m3 3.0} lower_startb {m3 3.0}}

proc route_below {} {
    global terminals lowest edge below start_label
    set kept {}
    set xs [dict create]
    foreach t $terminals {
        lassign $t net x y row
        if {![dict exists $below $net]} { lappend kept $t; continue }
        if {$row ne "south"} { error "$net has a terminal on the north row" }
        lassign [dict get $below $net] layer depth
        set floor [expr {$lowest - [um $depth]}]
        if {$layer eq "m3"} {
            # a drop beside a first-stage output steps away from it first
            set nearest ""
            foreach other $terminals {
                lassign $other name ox oy
                if {$name eq $net || abs($oy - $y) > [um 1.0]} { continue }
                if {$nearest eq "" || abs($ox - $x) < abs([lindex $nearest 1] - $x)} { set nearest $other }
            }
            set xd $x
            if {[regexp {_(o_p|o_n|dp|dn|tail2?)$} [lindex $nearest 0]]} {
                set xd [expr {$x + ([lindex $nearest 1] > $x ? -1 : 1) * [um 1.0]}]
            }
            dict lappend xs $net $xd
            paint_top [expr {$x - [um 0.14]}] [expr {$y - [um 0.19]}] [expr {$x + [um 0.14]}] [expr {$y + [um 0.19]}] m2
            paint_top [expr {$x - [um 0.14]}] [expr {$y - [um 0.14]}] [expr {$x + [um 0.14]}] [expr {$y + [um 0.14]}] via2
            paint_top [expr {min($x, $xd) - [um 0.2]}] [expr {$y - [um 0.2]}] [expr {max($x, $xd) + [um 0.2]}] [expr {$y + [um 0.2]}] m3
            paint_top [expr {$xd - [um 0.2]}] [expr {$floor - [um 0.2]}] [expr {$xd + [um 0.2]}] [expr {$y + [um 0.2]}] m3
            continue
        }
        dict lappend xs $net $x

        # start climbs out of the row on m2 first, clear of the startb drain beside its gate
        set ys [expr {$edge(south) + [um 0.25]}]
        paint_top [expr {$x - [um 0.14]}] [expr {$y - [um 0.19]}] [expr {$x + [um 0.14]}] [expr {$ys + [um 0.19]}] m2
        paint_top [expr {$x - [um 0.14]}] [expr {$ys - [um 0.14]}] [expr {$x + [um 0.14]}] [expr {$ys + [um 0.14]}] via2
        paint_top [expr {$x - [um 0.25]}] [expr {$ys - [um 0.25]}] [expr {$x + [um 0.25]}] [expr {$ys + [um 0.25]}] m3
        paint_top [expr {$x - [um 0.16]}] [expr {$ys - [um 0.16]}] [expr {$x + [um 0.16]}] [expr {$ys + [um 0.16]}] via3
        paint_top [expr {$x - [um 0.2]}] [expr {$floor - [um 0.2]}] [expr {$x + [um 0.2]}] [expr {$ys + [um 0.3]}] m4
    }
    set terminals $kept

    # runs under the row
    dict for {net list} $xs {
        lassign [dict get $below $net] layer depth
        set floor [expr {$lowest - [um $depth]}]
        set x1 [expr {[tcl::mathfunc::min {*}$list] - [um 0.2]}]
        set x2 [expr {[tcl::mathfunc::max {*}$list] + [um 0.2]}]
        paint_top $x1 [expr {$floor - [um 0.2]}] $x2 [expr {$floor + [um 0.2]}] $layer
        if {$net eq "start"} {
            set start_label [list $x1 [expr {$floor - [um 0.1]}] [expr {$x1 + [um 0.2]}] [expr {$floor + [um 0.1]}]]
        }
    }
}

# bus with one m3 track per net and row side, fed by m2 stubs from the terminals
proc bus {ports} {
    global terminals edge track_pitch bus_margin stub_half channels channel_width channel_columns start_label
    route_below
    set nets(south) {}; set nets(north) {}
    foreach t $terminals {
        lassign $t net x y row
        if {[lsearch -exact $nets($row) $net] < 0} { lappend nets($row) $net }
    }

    # supplies nearest the rows with the input between them, then the starved and high-impedance
    # nets between quiet bias tracks
    set urgent {vtop vguard _x _cs _y _rd _o_p _o_n}
    foreach row {south north} {
        set quiet {}; set signal {}
        foreach net $nets($row) {
            if {$net in {vssa vin vdda}} { continue }
            if {[regexp {^(vcas|vbp|ibias|vbp_holdoff|.*_local)$} $net]} {
                lappend quiet $net
            } else {
                set rank [llength $urgent]
                foreach suffix $urgent {
                    if {[string match *$suffix $net]} { set rank [lsearch $urgent $suffix]; break }
                }
                lappend signal [list $rank $net]
            }
        }
        set signal [lmap item [lsort -integer -index 0 $signal] {lindex $item 1}]

        # the decoupled bias nets go beside the taps, and ibias, which has no capacitor, further on
        set quiet [concat [lsearch -all -inline -regexp $quiet {^(vbp|vcas|.*_vbp_local)$}] \
            [lsearch -all -inline -not -regexp $quiet {^(vbp|vcas|.*_vbp_local)$}]]
        set order [lmap net {vssa vin vdda} {expr {$net in $nets($row) ? $net : [continue]}}]
        while {[llength $quiet] || [llength $signal]} {
            if {[llength $signal]} { lappend order [lindex $signal 0]; set signal [lrange $signal 1 end] }
            if {[llength $quiet]} { lappend order [lindex $quiet 0]; set quiet [lrange $quiet 1 end] }
        }
        if {$row eq "north"} { set order [lreverse $order] }
        set nets($row) $order
    }
    set y [expr {$edge(south) + $bus_margin}]
    foreach row {south north} {
        foreach net $nets($row) {
            set track($row,$net) $y
            set y [expr {$y + $track_pitch}]
        }
    }

    # nets on both sides meet on m2 jumpers in the nearest free channel. The input and the two
    # taps take separate channels, because neighbouring jumpers span most of the bus height.
    set apart {vin vtop vguard}
    foreach channel $channels { set used($channel) 0; set held($channel) 0 }
    foreach net $nets(south) {
        if {[lsearch -exact $nets(north) $net] < 0} { continue }
        set xs [lmap t $terminals {expr {[lindex $t 0] eq $net ? [lindex $t 1] : [continue]}}]
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
        set best ""
        foreach channel $channels {
            if {$used($channel) >= $channel_columns} { continue }
            if {$net in $apart && $held($channel)} { continue }
            if {$best eq "" || abs($channel - $middle) < abs($best - $middle)} { set best $channel }
        }
        if {$best eq ""} { error "no free channel for $net" }
        set column [expr {$best - $channel_width + [um 0.8] + $used($best) * $track_pitch}]
        incr used($best)
        if {$net in $apart} { set held($best) 1 }
        lappend terminals [list $net $column $track(south,$net) jumper]
        lappend terminals [list $net $column $track(north,$net) jumper]
        paint_top [expr {$column - $stub_half}] [expr {$track(south,$net) - [um 0.19]}] \
            [expr {$column + $stub_half}] [expr {$track(north,$net) + [um 0.19]}] m2
    }

    # stubs, vias and tracks
    set v2 [um 0.14]
    foreach t $terminals {
        lassign $t net x y row
        if {$row eq "jumper"} {
            set ty $y
        } else {
            set ty $track($row,$net)
            paint_top [expr {$x - $stub_half}] [expr {$y - [um 0.18] * ($row eq "south" ? 1 : -1)}] \
                [expr {$x + $stub_half}] [expr {$ty + [um 0.19] * ($row eq "south" ? 1 : -1)}] m2
        }
        paint_top [expr {$x - $v2}] [expr {$ty - $v2 - [um 0.05]}] [expr {$x + $v2}] [expr {$ty + $v2 + [um 0.05]}] m2
        paint_top [expr {$x - $v2}] [expr {$ty - $v2}] [expr {$x + $v2}] [expr {$ty + $v2}] via2
        lappend span($ty) $x
    }
    foreach ty [array names span] {
        set xs [lsort -integer $span($ty)]
        paint_top [expr {[lindex $xs 0] - [um 0.3]}] [expr {$ty - [um 0.165]}] \
            [expr {[lindex $xs end] + [um 0.3]}] [expr {$ty + [um 0.165]}] m3
    }

    # port labels on the tracks
    set index 0
    foreach port $ports {
        if {$port eq "start"} {
            box values {*}$start_label
            label $port c metal4
            port make [incr index]
            continue
        }
        foreach row {south north} {
            if {![info exists track($row,$port)]} { continue }
            set ty $track($row,$port)
            set xs [lsort -integer $span($ty)]
            set x [lindex $xs 0]
            box values $x [expr {$ty - [um 0.1]}] [expr {$x + [um 0.2]}] [expr {$ty + [um 0.1]}]
            label $port c metal3
            port make [incr index]
            break
        }
    }
}

# entries from the size table
array set model {
    nat  sky130_fd_pr__nfet_03v3_nvt
    n    sky130_fd_pr__nfet_01v8
    p    sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    r    sky130_fd_pr__res_high_po_0p35
}

proc fet {instance kind key nets} {
    global size model
    lassign $size($key) w l
    return [list mos $instance $model($kind) [list w $w l $l nf 1] $nets]
}

# gate contacted on the side away from the bus, so that no drain stub crosses the gate bar
proc low_gate_fet {instance kind key nets} {
    set entry [fet $instance $kind $key $nets]
    lset entry 3 [dict merge [lindex $entry 3] {topc 0 botc 1 viagt 0 viagb 100}]
    return $entry
}

proc turned_fet {instance kind key nets} {
    return [lreplace [fet $instance $kind $key $nets] 0 0 turned]
}

proc resistor {instance key nets} {
    global size model
    lassign $size($key) l legs
    return [list res $instance $model(r) [list l $l nx $legs] $nets]
}

proc cap {instance key nets} {
    global size
    set area [expr {$size($key) ** 2}]
    if {$area <= 900} { return [list [list mim $instance $size($key) $nets]] }
    set columns [expr {int(ceil($area / 2700.0))}]
    set units [expr {int(ceil($area / $columns / 900.0))}]
    set length [expr {$area / $columns / $units / 30.0}]
    for {set i 0} {$i < $columns} {incr i} {
        lappend entries [list mim $instance$i [list $length $units] $nets]
    }
    return $entries
}

# comparator segments, from the input pair outward
proc comparator {prefix inp inn start out vbn vbp vcas} {
    global size
    foreach net {tail dp dn o_p o_n cm vbn_local vbp_local startb tail2 rd cs x starve fb y} {
        set $net $prefix$net
    }
    set p $prefix

    # input pair in cross-coupled rows with dummies at both ends. Two dummies sit on the tail as in
    # the schematic and the other two, at the opposite corners, are tied to vssa.
    set dummy [list $tail vssa $tail vssa]
    set tied {vssa vssa vssa vssa}
    set south [list [fet ${p}dummy_s0 nat pair $dummy]]
    set north [list [fet ${p}dummy_n0 nat pair $tied]]
    set count(p) 0; set count(n) 0
    for {set i 0} {$i < $size(pair_count)} {incr i} {
        set a [expr {($i % 4 == 0 || $i % 4 == 3) ? "p" : "n"}]
        set b [expr {$a eq "p" ? "n" : "p"}]
        foreach side [list $a $b] list {south north} {
            set nets [expr {$side eq "p" ? [list $dp $inp $tail vssa] : [list $dn $inn $tail vssa]}]
            lappend $list [fet ${p}pair_$side$count($side) nat pair $nets]
            incr count($side)
        }
    }
    lappend south [fet ${p}dummy_s1 nat pair $tied]
    lappend north [fet ${p}dummy_n1 nat pair $dummy]
    set segments [list [list $south $north]]

    # cascodes, interdigitated loads, gain resistors and common-mode diode in one row, so that the
    # first-stage outputs need no jumper; the tail mirror fills the row above
    set south [list [fet ${p}cas_p nat cascode [list $o_p $vcas $dp vssa]]]
    lappend south [fet ${p}cas_n nat cascode [list $o_n $vcas $dn vssa]] |
    for {set i 0} {$i < 2 * $size(load_count)} {incr i} {
        set side [expr {($i % 4 == 0 || $i % 4 == 3) ? "p" : "n"}]
        lappend south [turned_fet ${p}load_$side$i plvt load [list [set o_$side] $vbp_local vdda vdda]]
    }
    lappend south [fet ${p}diode plvt diode [list $cm $cm vdda vdda]] |
    lappend south [fet ${p}oclamp_p p oclamp [list $o_p $o_p vdda vdda]]
    lappend south [fet ${p}oclamp_n p oclamp [list $o_n $o_n vdda vdda]] |
    lappend south [resistor ${p}rgain_p gain [list $o_p $cm vssa]]
    lappend south [resistor ${p}rgain_n gain [list $o_n $cm vssa]]
    set north {}
    for {set i 0} {$i < $size(tail_count)} {incr i} {
        lappend north [fet ${p}tail$i n tail [list $tail $vbn_local vssa vssa]]
    }
    lappend north | {*}[cap ${p}cn_p neutral [list $inp $dn]]
    lappend north {*}[cap ${p}cn_n neutral [list $inn $dp]]
    lappend segments [list $south $north]

    # equalizer, second stage, starved inverter and output in one row, so that their nets need no
    # jumper. The equalizer sits at the channel end with its gate contacted underneath, because its
    # startb drop ran beside the tall loads and its gate bar under an output stub.
    set south [list [low_gate_fet ${p}eq p eq [list $o_p $startb $o_n vdda]] |]
    lappend south [fet ${p}in2_p n in2 [list $rd $o_p $tail2 vssa]]
    for {set j 0} {$j < $size(tail2_count)} {incr j} {
        lappend south [fet ${p}tail2_$j n tail2 [list $tail2 $vbn_local vssa vssa]]
    }
    lappend south [fet ${p}in2_n n in2 [list $cs $o_n $tail2 vssa]] |
    lappend south [fet ${p}load2_d plvt load2 [list $rd $rd vdda vdda]]
    lappend south [fet ${p}load2_m plvt load2 [list $cs $rd vdda vdda]]
    lappend south [fet ${p}clamp p clamp [list $cs $startb vdda vdda]]
    lappend south [fet ${p}inv_p plvt inv_p [list $x $cs vdda vdda]] |
    lappend south [fet ${p}inv_n n inv_n [list $x $cs $starve vssa]]
    lappend south [fet ${p}fb n fb [list $cs $x $fb vssa]] |
    lappend south [fet ${p}buf_p p buf [list $y $x vdda vdda]] |
    lappend south [fet ${p}buf_n n buf [list $y $x vssa vssa]]
    lappend south [fet ${p}out_n n out_n [list $out $y vssa vssa]] |
    lappend south [fet ${p}out_p p out_p [list $out $y vdda vdda]] |
    lappend south [fet ${p}inv_starve n inv_starve [list $starve $vbn_local vssa vssa]]
    lappend south [fet ${p}fb_starve n fb_starve [list $fb $vbn_local vssa vssa]]
    lappend south [fet ${p}startb_n n startb_n [list $startb $start vssa vssa]] |
    lappend south [fet ${p}startb_p p startb_p [list $startb $start vdda vdda]]
    set north [cap ${p}ctail tail_cap [list $tail vssa]]
    lappend segments [list $south $north]

    # local bias filters
    set south [list [resistor ${p}rbn local_res [list $vbn $vbn_local vssa]]]
    lappend south [resistor ${p}rbp local_res [list $vbp $vbp_local vssa]]
    set north [cap ${p}cbn local_cap [list $vbn_local vssa]]
    lappend north {*}[cap ${p}cbp local_cap [list $vbp_local vdda]]
    lappend segments [list $south $north]
    return $segments
}

proc bias {prefix ibias vbp_holdoff vbp vcas} {
    set south [list [fet ${prefix}ref0 n ref [list $ibias $ibias vssa vssa]]]
    lappend south [fet ${prefix}hsink n hsink [list $vbp_holdoff $ibias vssa vssa]]
    lappend south [fet ${prefix}psink n psink [list $vbp $ibias vssa vssa]]
    lappend south [fet ${prefix}ref1 n ref [list $ibias $ibias vssa vssa]]
    lappend south [fet ${prefix}cdiode n cdiode [list $vcas $vcas vssa vssa]]
    set north [list [fet ${prefix}hdiode p hdiode [list $vbp_holdoff $vbp_holdoff vdda vdda]]]
    lappend north [fet ${prefix}pdiode plvt pdiode [list $vbp $vbp vdda vdda]]
    lappend north [fet ${prefix}csource plvt csource [list $vcas $vbp vdda vdda]] |
    lappend north {*}[cap ${prefix}cvcas cvcas [list $vcas vssa]]
    lappend north {*}[cap ${prefix}cvbp cvbp [list $vbp vdda]]
    lappend north {*}[cap ${prefix}cvbh cvbh [list $vbp_holdoff vdda]]
    return [list [list $south $north]]
}

# top cell
load comparator_core -silent
box values 0 0 0 0

set upper [comparator upper_ vin vtop start inc ibias vbp vcas]
set lower [comparator lower_ vguard vin start dec ibias vbp vcas]
set middle [bias bias_ ibias vbp_holdoff vbp vcas]

# bus height from the nets of each side
foreach side {0 1} row {south north} {
    set entries {}
    foreach segment [concat $upper $lower $middle] { lappend entries {*}[lindex $segment $side] }
    set nets($row) [lsearch -all -inline -not -regexp [row_nets $entries] {^(start|.*_startb)$}]
}
set edge(south) 0
set lowest 0
set edge(north) [expr {2 * $bus_margin + ([llength $nets(south)] + [llength $nets(north)]) * $track_pitch}]

# input pairs meeting in the middle, bias bank beside the lower comparator
set x [block $upper [um 0] 1]
set x [block $lower $x 0]
block $middle $x 0

bus {vin vtop vguard start inc dec ibias vbp_holdoff vdda vssa}

select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write comparator_core.gds
quit -noprompt
