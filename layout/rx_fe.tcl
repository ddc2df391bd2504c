# run by make layout from the project's root; layout/extblock.py then adds the resistors' EXTBlock
file mkdir build/layout
cd build/layout
# start from nothing: load would read an earlier rx_fe.mag
file delete -force rx_fe.mag
drc off
# generated cells' names repeat from build to build
random seed 1
load rx_fe -silent
box 0 0 0 0
units microns

# grid and pitches, um
set pitch 0.51
set track_pitch 0.48
set gate_offset 0.22

proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc paint_rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via_square {layer x y {half 0.1}} {
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one cell definition for each set of sizes, placed by its origin
array set made {}
proc device_def {kind args} {
    global made
    set key "$kind $args"
    if {![info exists made($key)]} {
        box 0um -200um 0um -200um
        magic::gencell sg13g2::$kind scratch {*}$args
        select cell scratch
        set made($key) [instance list celldef]
        delete
    }
    return $made($key)
}

proc place {kind name x y args} {
    set def [device_def $kind {*}$args]
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $def child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

# terminals: column ends that run to a track, and points that metal4 brings up
array set column_nets {}
array set lifted {}
set next_x(n) 2.0
set next_x(p) 2.0

# a transistor in a row: terminal columns and the gate exit at least 0.51 apart, so their metal2 lines never meet
proc mos {row name drain gate source w l nf} {
    global next_x pitch gate_offset y_row column_nets dry planned
    set column_pitch [expr {$l + 0.38}]
    set first [expr {$next_x($row)}]
    set x [expr {$first + $nf * $column_pitch / 2.0}]
    set last [expr {$first + $nf * $column_pitch}]
    set exit [expr {$last + $pitch}]
    if {$dry} {
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            if {$net ne "vdd"} { lappend planned($net) [list $row [expr {$first + $k * $column_pitch}]] }
        }
        lappend planned($gate) [list $row $exit]
        set next_x($row) [expr {$exit + $pitch}]
        return
    }
    # fingers of a micron or more get one via at the end their line leaves from, not metal2 over the
    # whole contact: drain and source metal2 then never run side by side over the device
    set sparse [expr {$w >= 1.0}]
    set vias [expr {$sparse ? {viasrc 0 viadrn 0} : {}}]
    if {$row eq "n"} {
        set kind sg13_lv_nmos
        set y [expr {$y_row(n) + 0.095 - $w / 2.0}]
        set gate_y [expr {$y_row(n) + $gate_offset}]
        set rail vss
        place $kind $name $x $y w $w l $l nf $nf guard 0 topc 1 botc 0 viagate 0 {*}$vias
    } else {
        set kind sg13_lv_pmos
        set y [expr {$y_row($row) - 0.095 + $w / 2.0}]
        set gate_y [expr {$y_row($row) - $gate_offset}]
        set rail vdd
        place $kind $name $x $y w $w l $l nf $nf guard 0 topc 0 botc 1 viagate 0 {*}$vias
    }
    set centre [expr {$row eq "n" ? $y_row(n) - $w / 2.0 : $y_row($row) + $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set column [expr {$first + $k * $column_pitch}]
        # narrow diffusions leave too little metal1 over a contact: extend it away from the gates
        if {$row eq "n"} {
            paint_rect metal1 [expr {$column - 0.13}] [expr {$centre - 0.35}] [expr {$column + 0.13}] $centre
        } else {
            paint_rect metal1 [expr {$column - 0.13}] $centre [expr {$column + 0.13}] [expr {$centre + 0.35}]
        }
        set net [expr {$k % 2 ? $source : $drain}]
        set inner [expr {$row eq "n" ? $y_row(n) - 0.225 : $y_row($row) + 0.225}]
        set outer [expr {$row eq "n" ? $y_row(n) - $w + 0.225 : $y_row($row) + $w - 0.225}]
        if {$net eq $rail} {
            if {$sparse} { via_square via1 $column $outer; set start $outer } else { set start $centre }
            rail_line $row $column $start
        } else {
            if {$sparse} { via_square via1 $column $inner; set start $inner } else { set start $centre }
            lappend column_nets($net) [list $row $column $start]
        }
    }
    # gates joined by a metal1 bar, left through one via beyond the last column
    paint_rect metal1 [expr {$first + $column_pitch / 2.0 - 0.13}] [expr {$gate_y - 0.08}] [expr {$exit + 0.15}] [expr {$gate_y + 0.08}]
    paint_rect metal1 [expr {$exit - 0.15}] [expr {$gate_y - 0.15}] [expr {$exit + 0.15}] [expr {$gate_y + 0.15}]
    via_square via1 $exit $gate_y
    lappend column_nets($gate) [list $row $exit $gate_y]
    set next_x($row) [expr {$exit + $pitch}]
}

# a supply column runs outward to its rail
proc rail_line {row x centre} {
    global rail_y
    if {$row eq "n"} {
        paint_rect metal2 [expr {$x - 0.1}] $rail_y(n) [expr {$x + 0.1}] [expr {$centre + 0.15}]
    } else {
        paint_rect metal2 [expr {$x - 0.1}] [expr {$centre - 0.15}] [expr {$x + 0.1}] $rail_y($row)
    }
}

# dummies: every terminal on the row's supply
proc dummy {row name w} {
    set rail [expr {$row eq "n" ? "vss" : "vdd"}]
    mos $row $name $rail $rail $rail $w 0.13 1
}

# nmos row with its diffusion tops at 0 and vss rail below; the pmos in two parts, amplifier and logic,
# each over a channel of metal3 tracks whose depth is known only once the tracks are counted
set dry 0
array set planned {}
set y_row(n) 0.0
set rail_y(n) -4.0

# nmos row
# tail first, so that the pair sits between it and the devices on ofp and ofn
mos n xn3 tail ofn vss 2 0.2 24
# input pair: abba abba in units of two 3 um fingers, a dummy each end; tail in the middle of every unit
dummy n dn1 3
foreach unit {a b b a a b b a} number {1 2 3 4 5 6 7 8} {
    if {$unit eq "a"} { mos n xn1_$number ofp gn tail 3 0.13 2 } else { mos n xn2_$number ofn gp tail 3 0.13 2 }
}
dummy n dn2 3
mos n xn5 m2 cal ofn 2 0.13 2
mos n xn4 ofp sp ofn 1 0.13 1
mos n xn74 g sp gr 1 0.13 1
# gain stage and its replica side by side, abba with dummies: g and gr set both latches' thresholds
dummy n dn3 1.2
mos n xn70_1 g ofp vss 1.2 0.13 1
mos n xn71_1 gr ofn vss 1.2 0.13 1
mos n xn71_2 gr ofn vss 1.2 0.13 1
mos n xn70_2 g ofp vss 1.2 0.13 1
mos n xn72 g g vss 0.8 0.13 1
mos n xn73 gr gr vss 0.8 0.13 1
dummy n dn4 0.8
mos n xn6 pa g vss 2 0.13 1
mos n xn60 pa gr vss 0.7 0.26 1
mos n xn16 na g vss 1.6 0.13 1
# the logic 4 um on, so that the tracks that step at the boundary clear its channel
set logic_x [expr {$next_x(n) + 4.0}]
set next_x(n) $logic_x
mos n xn7 xp pa ep 2 0.13 1
mos n xn8 ep rpb vss 2 0.13 1
mos n xn9 xp fp ep 0.5 0.13 1
mos n xn20 fp xp vss 0.5 0.13 1
mos n xn21 p2 fp vss 0.3 0.13 1
mos n xn22 pd p2 vss 0.3 0.13 1
mos n xn23 p4 pd vss 0.3 0.13 1
mos n xn24 p5 p4 vss 0.3 0.13 1
mos n xn25 rpb p5 vss 0.3 0.13 1
mos n xn26 sp xp vss 0.3 0.13 1
mos n xn27 sp pd vss 0.3 0.13 1
mos n xn10 xn rn vss 0.5 0.13 1
mos n xn11 xn fn vss 0.3 0.5 1
mos n xn30 fn xn vss 0.5 0.13 1
mos n xn31 n2 fn vss 0.3 0.13 1
mos n xn32 nd n2 vss 0.3 0.13 1
mos n xn33 n4 nd vss 0.3 0.13 1
mos n xn34 n5 n4 vss 0.3 0.13 1
mos n xn35 rn n5 vss 0.3 0.13 1
mos n xn36 snb xn sn1 0.8 0.13 1
mos n xn37 sn1 nd vss 0.8 0.13 1
mos n xn44 q xn qr1 2 0.13 1
mos n xn45 qr1 nd vss 2 0.13 1
mos n xn41 qb q vss 0.6 0.13 1
mos n xn42 q qb vss 0.3 0.26 1

# pmos row, run once to count its nets and once to draw it
proc pmos_row {} {
    dummy p dp1 2
    # loads: abba abba in units of three 2 um fingers, supply in the middle of every unit pair
    foreach unit {a b b a a b b a} number {1 2 3 4 5 6 7 8} {
        if {$unit eq "a"} { mos p xp1_$number ofn ofn vdd 2 0.13 3 } else { mos p xp2_$number ofp ofn vdd 2 0.13 3 }
    }
    dummy p dp2 2
    mos p xp4 ofp snb ofn 1.5 0.13 1
    mos p xp74 g snb gr 1.5 0.13 1
    dummy p dp3 1
    mos p xp70_1 g ofp vdd 1 0.13 1
    mos p xp71_1 gr ofn vdd 1 0.13 1
    mos p xp71_2 gr ofn vdd 1 0.13 1
    mos p xp70_2 g ofp vdd 1 0.13 1
    mos p xp72 g g vdd 0.67 0.13 1
    mos p xp73 gr gr vdd 0.67 0.13 1
    dummy p dp4 0.67
    mos p xp6 pa g vdd 2.4 0.13 1
    mos p xp16 na g vdd 1.2 0.13 1
    mos p xp60 na gr vdd 3.2 0.26 1
    # the logic's pmos sit lower, over a channel only as deep as the logic's own nets need
    global next_x logic_x logic_p_x
    set next_x(d) [expr {max($next_x(p) + 3.0, $logic_x)}]
    set logic_p_x $next_x(d)
    mos d xp7 xp rpb vdd 1 0.13 1
    mos d xp8 xp fp vdd 0.3 0.5 1
    mos d xp20 fp xp vdd 0.8 0.13 1
    mos d xp21 p2 fp vdd 0.5 0.13 1
    mos d xp22 pd p2 vdd 0.5 0.13 1
    mos d xp23 p4 pd vdd 0.5 0.13 1
    mos d xp24 p5 p4 vdd 0.5 0.13 1
    mos d xp25 rpb p5 vdd 0.5 0.13 1
    mos d xp26 sp1 pd vdd 1.5 0.13 1
    mos d xp27 sp xp sp1 1.5 0.13 1
    mos d xp10 xn na en 3 0.13 1
    mos d xp11 en rn vdd 4 0.13 1
    mos d xp12 xn fn en 1 0.13 1
    mos d xp30 fn xn vdd 0.8 0.13 1
    mos d xp31 n2 fn vdd 0.5 0.13 1
    mos d xp32 nd n2 vdd 0.5 0.13 1
    mos d xp33 n4 nd vdd 0.5 0.13 1
    mos d xp34 n5 n4 vdd 0.5 0.13 1
    mos d xp35 rn n5 vdd 0.5 0.13 1
    mos d xp36 snb xn vdd 0.4 0.13 1
    mos d xp37 snb nd vdd 0.4 0.13 1
    mos d xp44 q xp qs1 4 0.13 1
    mos d xp45 qs1 pd vdd 4 0.13 1
    mos d xp41 qb q vdd 1 0.13 1
    mos d xp42 q qb vdd 0.3 0.26 1
}
set dry 1
pmos_row
set dry 0
set next_x(p) 2.0

# passives below the nmos rail; each outer terminal is lifted on metal4 to its track
proc lift {net x y from} {
    global lifted
    if {$from eq "metal2"} {
        via_square metal2 $x $y 0.25
        via_square via2 $x $y
        via_square metal3 $x $y 0.25
        via_square via3 $x $y
    }
    via_square metal4 $x $y 0.25
    lappend lifted($net) [list $x $y]
}

# long resistors as equal series segments side by side, joined head to head
set block_top -8.0
proc resistor {name first second width length count} {
    global block_x block_top
    set segment [expr {$length / double($count)}]
    set centre_y [expr {$block_top - 0.5 - $segment / 2.0}]
    set head [expr {$segment / 2.0 + 0.28}]
    set start [expr {$block_x + 1.0}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$start + 2.0 * $k}]
        place rppd ${name}_[expr {$k + 1}] $x $centre_y w $width l $segment bar 0 guard 0
        if {$k > 0} {
            set y [expr {$centre_y + ($k % 2 ? -$head : $head)}]
            paint_rect metal2 [expr {$x - 2.0}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
        }
    }
    lift $first $start [expr {$centre_y + $head}] metal2
    set x [expr {$start + 2.0 * ($count - 1)}]
    if {$count % 2} {
        # a bottom end steps aside by a metal2 jog so that its lift clears the segment's own top
        set y [expr {$centre_y - $head}]
        paint_rect metal2 $x [expr {$y - 0.15}] [expr {$x + 1.2}] [expr {$y + 0.15}]
        lift $second [expr {$x + 1.0}] $y metal2
    } else {
        lift $second $x [expr {$centre_y + $head}] metal2
    }
    set block_x [expr {$x + 2.0}]
}

# coupling and bias capacitors: bottom plate up through a metal5 tab, top plate on topmetal1
proc capacitor {name top bottom size {tab 0.0}} {
    global block_x block_top
    set half [expr {$size / 2.0}]
    set x [expr {$block_x + 2.0 + $half + 0.6}]
    set y [expr {$block_top - 3.0 - $half - 0.6}]
    place cap_cmim $name $x $y w $size l $size
    set plate_top [expr {$y + $half + 0.6}]
    set tab_x [expr {$x + $tab * ($half - 1.0)}]
    paint_rect metal5 [expr {$tab_x - 1.0}] [expr {$plate_top - 0.5}] [expr {$tab_x + 1.0}] [expr {$plate_top + 1.5}]
    via_square via4 $tab_x [expr {$plate_top + 1.0}] 0.2
    lift $bottom $tab_x [expr {$plate_top + 1.0}] metal4
    set block_x [expr {$x + $half + 0.6}]
    if {$top in {inp inn}} {
        via_square metal6 $x $y 1.0
        box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        label $top c metal6
    } else {
        set end [expr {$x + $half + 3.0}]
        paint_rect metal6 $x [expr {$y - 1.0}] [expr {$end + 1.0}] [expr {$y + 1.0}]
        via_square via5 $end $y 0.65
        via_square metal5 $end $y 0.8
        via_square via4 $end $y 0.2
        lift $top $end $y metal4
        set block_x [expr {$end + 1.0}]
    }
}

# all that reaches the amplifier's tracks under the amplifier, so that gp, gn and vdd keep out of the
# logic's channel: coupling capacitors either side of their gate resistors and of the gain resistor,
# next to xn5, and xc2's tab at its left
set block_x 0.0
resistor xr1 vdd vb 0.5 66 3
capacitor xc1 inp gp 28
resistor xr3 vb gp 0.5 45 2
resistor xr5 ofp m2 1 20 1
resistor xr4 vb gn 0.5 45 2
capacitor xc2 inn gn 28 -1.0
resistor xr2 vb vss 0.5 162 6
capacitor xc3 vb vss 12
set cap_x $block_x

# what reaches each track, and where
array set span {}
proc reach {side net x} {
    global span
    if {![info exists span($side,$net)]} {
        set span($side,$net) [list $x $x]
    } else {
        lassign $span($side,$net) low high
        set span($side,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}
foreach net [array names column_nets] {
    foreach terminal $column_nets($net) { reach n $net [lindex $terminal 1] }
}
foreach net [array names planned] {
    foreach terminal $planned($net) { reach [lindex $terminal 0] $net [lindex $terminal 1] }
}
# the supplies' links to their rails
reach n vss 1.0
reach p vdd 1.0

# metal4 verticals: lifts to tracks of the nmos side, then joins up to each pmos part, none side by side
set verticals {}
proc vertical_free {x} {
    global verticals
    foreach other $verticals { if {abs($other - $x) < 0.7} { return 0 } }
    return 1
}
# the bias keeps to a track of its own between the nmos rail and the passives
set local_y [expr {$block_top + 0.9}]
foreach net [array names lifted] {
    set landing($net) [expr {[info exists span(n,$net)] || [info exists planned($net)] ? "n" : "local"}]
    # vss stops on its rail
    if {$net eq "vss"} { set landing($net) rail }
    foreach point $lifted($net) {
        lappend verticals [lindex $point 0]
        if {$landing($net) ne "rail"} { reach $landing($net) $net [lindex $point 0] }
    }
}
foreach net [lsort [array names planned]] {
    set sides {}
    foreach side {p d} { if {[info exists span($side,$net)]} { lappend sides $side } }
    # a net on both pmos parts and no nmos still meets on a track of the nmos side
    if {![info exists span(n,$net)] && [llength $sides] < 2} continue
    foreach side $sides {
        lassign $span($side,$net) low_p high_p
        if {[info exists span(n,$net)]} {
            lassign $span(n,$net) low high
            set from [expr {max($low, $low_p)}]
            set to [expr {min($high, $high_p)}]
            # with no overlap the join stays at the pmos part's end and the nmos track comes to it
            set want [expr {$from <= $to ? ($from + $to) / 2.0 : ($low > $high_p ? $high_p : $low_p)}]
        } else {
            set want [expr {$side eq "p" ? $high_p : $low_p}]
        }
        for {set step 0} {$step < 400} {incr step} {
            set x [snap [expr {$want + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.35}]]
            if {[vertical_free $x]} break
        }
        lappend verticals $x
        lappend join($net) [list $side $x]
        reach n $net $x
        reach $side $net $x
    }
}

# a net from the amplifier into the logic changes track at their boundary (l: the logic's stretch),
# so that the amplifier's deep channel stays out of the logic's
set nearest(n) {tail - ofp - ofn - g - gr - m2 cal gp - gn}
set boundary [expr {$logic_x - 2.5}]
foreach key [array names span n,*] {
    set net [lindex [split $key ,] 1]
    lassign $span($key) low high
    if {$net in $nearest(n) || $low > $boundary - 1.0 || $high < $boundary + 1.0} continue
    for {set step 0} {$step < 400} {incr step} {
        set x [snap [expr {$boundary - $step * 0.35}]]
        if {[vertical_free $x]} break
    }
    lappend verticals $x
    set step_x($net) $x
    set span(n,$net) [list $low $x]
    set span(l,$net) [list $x $high]
}
proc n_track {net x} {
    global track step_x
    if {[info exists step_x($net)] && $x > $step_x($net)} { return $track(l,$net) }
    return $track(n,$net)
}

# tracks: the amplifier's nets nearest their rows, a dash an empty track between two of them; the rest,
# from the left, each on the nearest track with room
set nearest(p) {ofn - ofp - g - gr}
set nearest(d) {}
proc stretch {side net} {
    global span
    lassign $span($side,$net) low high
    return [list [expr {$low - 0.3}] [expr {max($high, $low + 0.6) + 0.3}]]
}
proc fits {side k low high} {
    global taken
    if {![info exists taken($side,$k)]} { return 1 }
    foreach used $taken($side,$k) {
        lassign $used other_low other_high
        if {$low < $other_high + 0.5 && $high > $other_low - 0.5} { return 0 }
    }
    return 1
}
foreach side {n p d} {
    set listed {}
    foreach net $nearest($side) {
        if {$net eq "-" || [info exists span($side,$net)]} { lappend listed $net }
    }
    set items {}
    foreach net $listed position [lsearch -all $listed *] {
        if {$net ne "-"} { lappend items [list $net {*}[stretch $side $net] 1]; continue }
        set low 1e9
        set high -1e9
        foreach neighbour [list [lindex $listed $position-1] [lindex $listed $position+1]] {
            if {$neighbour in {"" "-"}} continue
            lassign [stretch $side $neighbour] one two
            set low [expr {min($low, $one)}]
            set high [expr {max($high, $two)}]
        }
        lappend items [list - $low $high 1]
    }
    set rest {}
    foreach key [array names span $side,*] {
        set net [lindex [split $key ,] 1]
        if {$net ni $listed} { lappend rest [list $net {*}[stretch $side $net] 0] }
    }
    if {$side eq "n"} {
        foreach key [array names span l,*] {
            set net [lindex [split $key ,] 1]
            lappend rest [list l:$net {*}[stretch l $net] 0]
        }
    }
    set count($side) 0
    set previous -1
    foreach item [concat $items [lsort -real -index 1 $rest]] {
        lassign $item net low high ordered
        set k [expr {$ordered ? $previous + 1 : 0}]
        while {![fits $side $k $low $high]} { incr k }
        lappend taken($side,$k) [list $low $high]
        if {$ordered} { set previous $k }
        if {[string match l:* $net]} {
            set track_index(l,[string range $net 2 end]) $k
        } elseif {$net ne "-"} {
            set track_index($side,$net) $k
        }
        set count($side) [expr {max($count($side), $k + 1)}]
    }
}
# each pmos part sits just above the nmos side's tracks under it
set y_channel [expr {$y_row(n) + 1.3}]
foreach side {p d} {
    set low 1e9
    set high -1e9
    foreach key [array names span $side,*] {
        lassign $span($key) one two
        set low [expr {min($low, $one)}]
        set high [expr {max($high, $two)}]
    }
    set extent($side) [list [expr {$low - 0.5}] [expr {$high + 0.5}]]
    set under 0
    for {set k 0} {$k < $count(n)} {incr k} {
        if {![fits n $k {*}$extent($side)]} { set under [expr {$k + 1}] }
    }
    set y_row($side) [expr {$y_channel + $under * $track_pitch + 0.5 + ($count($side) - 1) * $track_pitch + 1.0}]
    set rail_y($side) [expr {$y_row($side) + 5.0}]
}
foreach key [array names track_index] {
    lassign [split $key ,] side net
    if {$side in {n l}} {
        set track($side,$net) [expr {$y_channel + $track_index($key) * $track_pitch}]
    } else {
        set track($side,$net) [expr {$y_row($side) - 1.0 - $track_index($key) * $track_pitch}]
    }
}
foreach net [array names landing] {
    if {$landing($net) eq "local"} { set track(local,$net) $local_y }
}

pmos_row

# terminal columns to their tracks on metal2
foreach net [array names column_nets] {
    foreach terminal $column_nets($net) {
        lassign $terminal side x y
        set target [expr {$side eq "n" ? [n_track $net $x] : $track($side,$net)}]
        if {$side eq "n"} {
            paint_rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$target + 0.15}]
        } else {
            paint_rect metal2 [expr {$x - 0.1}] [expr {$target - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        }
        via_square via2 $x $target
    }
}

# metal4: lifts and joins
proc vertical {x one two} {
    paint_rect metal4 [expr {$x - 0.1}] [expr {min($one, $two) - 0.15}] [expr {$x + 0.1}] [expr {max($one, $two) + 0.15}]
}
set track(rail,vss) [expr {$rail_y(n) - 0.55}]
foreach net [array names lifted] {
    foreach point $lifted($net) {
        lassign $point x y
        set target [expr {$landing($net) eq "n" ? [n_track $net $x] : $track($landing($net),$net)}]
        vertical $x $y $target
        via_square via3 $x $target
        if {$landing($net) eq "rail"} {
            via_square metal3 $x $target 0.25
            via_square via2 $x $target
        }
    }
}
foreach net [array names join] {
    foreach pair $join($net) {
        lassign $pair side x
        vertical $x [n_track $net $x] $track($side,$net)
        via_square via3 $x [n_track $net $x]
        via_square via3 $x $track($side,$net)
    }
}
foreach net [array names step_x] {
    set x $step_x($net)
    vertical $x $track(n,$net) $track(l,$net)
    via_square via3 $x $track(n,$net)
    via_square via3 $x $track(l,$net)
}

# supplies: rails with taps, and a link from each rail to its own track
set left 0.5
set right [expr {max($next_x(n), $next_x(d), $cap_x) + 1.0}]
foreach {net side} {vss n vdd p} {
    set x 1.0
    set target $track($side,$net)
    if {$side eq "n"} {
        paint_rect metal2 [expr {$x - 0.1}] [expr {$rail_y(n) - 0.1}] [expr {$x + 0.1}] [expr {$target + 0.15}]
    } else {
        paint_rect metal2 [expr {$x - 0.1}] [expr {$target - 0.15}] [expr {$x + 0.1}] [expr {$rail_y(p) + 0.1}]
    }
    via_square via2 $x $target
}
set y $rail_y(n)
paint_rect metal2 $left [expr {$y - 1.1}] $right $y
paint_rect psd $left [expr {$y - 2.0}] $right [expr {$y - 1.2}]
paint_rect psc [expr {$left + 0.3}] [expr {$y - 1.8}] [expr {$right - 0.3}] [expr {$y - 1.4}]
paint_rect metal1 [expr {$left + 0.2}] [expr {$y - 1.9}] [expr {$right - 0.2}] [expr {$y - 0.6}]
paint_rect via1 [expr {$left + 0.4}] [expr {$y - 1.0}] [expr {$right - 0.4}] [expr {$y - 0.7}]
box [snap [expr {$left + 0.5}]]um [snap [expr {$y - 0.5}]]um [snap [expr {$left + 0.5}]]um [snap [expr {$y - 0.5}]]um
label vss c metal2
# each pmos part with its own well, tap and rail; a metal2 link in the gap joins the two rails
set part(p) [list $left [expr {$logic_p_x - 2.5}]]
set part(d) [list [expr {$logic_p_x - 0.8}] $right]
foreach side {p d} {
    lassign $part($side) from to
    set y $rail_y($side)
    paint_rect metal2 $from $y $to [expr {$y + 1.1}]
    paint_rect nwell [expr {$from - 0.5}] [expr {$y_row($side) - 0.8}] [expr {$to + 0.5}] [expr {$y + 2.5}]
    paint_rect nsd $from [expr {$y + 1.2}] $to [expr {$y + 2.0}]
    paint_rect nsc [expr {$from + 0.3}] [expr {$y + 1.4}] [expr {$to - 0.3}] [expr {$y + 1.8}]
    paint_rect metal1 [expr {$from + 0.2}] [expr {$y + 0.6}] [expr {$to - 0.2}] [expr {$y + 1.9}]
    paint_rect via1 [expr {$from + 0.4}] [expr {$y + 0.7}] [expr {$to - 0.4}] [expr {$y + 1.0}]
}
set x [expr {$logic_p_x - 1.65}]
paint_rect metal2 [expr {$x - 0.3}] [expr {min($rail_y(p), $rail_y(d))}] [expr {$x + 0.3}] [expr {max($rail_y(p), $rail_y(d)) + 1.1}]
paint_rect metal2 [lindex $part(p) 1] $rail_y(p) [expr {$x + 0.3}] [expr {$rail_y(p) + 1.1}]
paint_rect metal2 [expr {$x - 0.3}] $rail_y(d) [lindex $part(d) 0] [expr {$rail_y(d) + 1.1}]
set y $rail_y(p)
box [snap [expr {$left + 0.5}]]um [snap [expr {$y + 0.5}]]um [snap [expr {$left + 0.5}]]um [snap [expr {$y + 0.5}]]um
label vdd c metal2

# tracks, at least a micron long for metal3's minimum area
foreach key [array names span] {
    lassign [split $key ,] side net
    lassign $span($key) low high
    if {$high - $low < 0.6} { set high [expr {$low + 0.6}] }
    set y $track($side,$net)
    paint_rect metal3 [expr {$low - 0.3}] [expr {$y - 0.1}] [expr {$high + 0.3}] [expr {$y + 0.1}]
}
foreach net {q qb cal ofp ofn} {
    lassign $span(n,$net) low high
    box [snap $low]um [snap [n_track $net $low]]um [snap $low]um [snap [n_track $net $low]]um
    label $net c metal3
}

select top cell
port makeall
gds write rx_fe.gds
quit -noprompt
