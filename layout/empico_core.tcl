# empico_core layout, drawn in batch by 'make layout' from build/
# lengths in um on the 5 nm grid

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via1 {x y} { rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
                  rect m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
                  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
proc via2 {x y} { rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
                  rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
                  rect via2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}] }
proc via3 {x y} { rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
                  rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
                  rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }

proc name_net {name layer x y {port 0}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name FreeSans 0.1um 0 0 0 c $layer
    if {$port} { port make }
}

# mim unit: capm square, top contact to metal4, bottom plate on metal3 with a tab down to
# the via2 on its line; every mim of the core is drawn here, because the kit's generator stops
# at 2 um and the trim unit is 1.5 um, and one construction keeps the edges of main and trim
# units alike
proc mim {x y side} {
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+$side+0.2}] [expr {$y+$side+0.2}]
    rect mimcap $x $y [expr {$x+$side}] [expr {$y+$side}]
    rect mimcc [expr {$x+0.2}] [expr {$y+0.2}] [expr {$x+$side-0.2}] [expr {$y+$side-0.2}]
    rect m4 [expr {$x+0.195}] [expr {$y+0.195}] [expr {$x+$side-0.195}] [expr {$y+$side-0.195}]
}

# transistors: a row of nfets below a routing channel and a row of pfets above it; every
# terminal is brought by a metal1 strip to a via on the row's edge, and a stub joins it to its
# net's metal3 track in the channel, metal2 from the nfets and metal4 from the pfets, so the
# two rows can share x
proc fet {name model w l cx row_edge side} {
    set dx [expr {$l/2.0}]
    set cy [expr {$row_edge - $side*($w/2.0 + 0.75)}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0
    select cell $name
    set bounds [box values]
    set half_width [expr {([lindex $bounds 2] - [lindex $bounds 0])*0.0025}]
    set half_height [expr {([lindex $bounds 3] - [lindex $bounds 1])*0.0025}]
    move to [format %.3fum [expr {$cx - $half_width}]] [format %.3fum [expr {$cy - $half_height}]]
    select clear
    # gate: the pad toward the channel, and the far pad filled out to metal1's least area
    set gate_near [expr {$cy + $side*($w/2.0 + 0.2)}]
    rect m1 [expr {$cx-0.16}] [expr {min($gate_near, $row_edge)}] [expr {$cx+0.16}] [expr {max($gate_near, $row_edge)}]
    set gate_far [expr {$cy - $side*($w/2.0 + 0.16)}]
    set gate_far_end [expr {$cy - $side*($w/2.0 + 0.45)}]
    rect m1 [expr {$cx-0.15}] [expr {min($gate_far, $gate_far_end)}] [expr {$cx+0.15}] [expr {max($gate_far, $gate_far_end)}]
    # drain on the left, source on the right
    foreach sign {-1 1} {
        set inner [expr {$cx + $sign*($dx + 0.03)}]
        set outer [expr {$cx + $sign*($dx + 0.83)}]
        set strip [expr {$cx + $sign*($dx + 0.57)}]
        rect m1 [expr {min($inner,$outer)}] [expr {$cy-0.13}] [expr {max($inner,$outer)}] [expr {$cy+0.13}]
        rect m1 [expr {min($strip,$outer)}] [expr {min($cy-0.13,$row_edge)}] [expr {max($strip,$outer)}] [expr {max($cy+0.13,$row_edge)}]
    }
    set ends {}
    foreach x [list [expr {$cx-$dx-0.7}] $cx [expr {$cx+$dx+0.7}]] {
        via1 $x $row_edge
        if {$side < 0} {
            via2 $x $row_edge
            via3 $x $row_edge
            rect m3 [expr {$x-0.2}] [expr {$row_edge-0.35}] [expr {$x+0.2}] [expr {$row_edge+0.35}]
        }
        lappend ends $x
    }
    return $ends
}

# trim array: 8 by 8 units with a ring of dummies, binary groups placed in point-symmetric pairs
# about the centre (0 to 5 are the bits, d is a spare unit on the bank, x a ring dummy); every
# unit has its own switch below it, whose gate reaches its bit's metal2 line below the row, and
# the lines meet metal3 buses on the side toward the core
set trim_map {
    xxxxxxxxxx
    x52545254x
    x35453545x
    x545d5453x
    x45354515x
    x51545354x
    x35450545x
    x54535453x
    x45254525x
    xxxxxxxxxx
}
set unit 1.44
set unit_pitch 3.1
set line_pitch 0.7
set bus_pitch 1.0

# the lines below a map row: its bits in order, then vss for the switches and dummies
proc row_nets {text} {
    set nets {}
    foreach code {0 1 2 3 4 5} {
        if {[string first $code $text] >= 0} { lappend nets $code }
    }
    lappend nets x
    return $nets
}

# capm bottom edge of each row, from the bottom
proc array_rows {origin_y} {
    global trim_map unit line_pitch
    set rows {}
    set y $origin_y
    foreach text [lreverse $trim_map] {
        if {[llength $rows] > 0} {
            set y [expr {$y + $unit + 0.2 + 1.3 + 2.46 + $line_pitch*([llength [row_nets $text]] - 1)}]
        }
        lappend rows $y
    }
    return $rows
}

# unit switch below the unit: drain up to the plate, gate down to its line, source to vss
proc unit_switch {centre y gate_y vss_y} {
    set switch_y [expr {$y - 1.25}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 unit w 0.42 l 0.15 nf 1 guard 0
    select cell unit
    set bounds [box values]
    set half_width [expr {([lindex $bounds 2] - [lindex $bounds 0])*0.0025}]
    set half_height [expr {([lindex $bounds 3] - [lindex $bounds 1])*0.0025}]
    move to [format %.3fum [expr {$centre - $half_width}]] [format %.3fum [expr {$switch_y - $half_height}]]
    identify switch_[format %.0f [expr {$centre*100}]]_[format %.0f [expr {$y*100}]]
    select clear
    rect m1 [expr {$centre-0.15}] [expr {$switch_y+0.37}] [expr {$centre+0.15}] [expr {$switch_y+0.66}]
    rect m1 [expr {$centre-0.76}] [expr {$switch_y-0.13}] [expr {$centre-0.105}] [expr {$switch_y+0.13}]
    rect m1 [expr {$centre-0.76}] [expr {$switch_y-0.13}] [expr {$centre-0.5}] [expr {$y-0.29}]
    via1 [expr {$centre-0.63}] [expr {$y-0.45}]
    via2 [expr {$centre-0.63}] [expr {$y-0.45}]
    rect m3 [expr {$centre-0.83}] [expr {$y-0.65}] [expr {$centre-0.43}] [expr {$y-0.2}]
    rect m1 [expr {$centre-0.13}] [expr {$gate_y-0.16}] [expr {$centre+0.13}] [expr {$switch_y-0.37}]
    via1 $centre $gate_y
    rect m1 [expr {$centre+0.105}] [expr {$switch_y-0.13}] [expr {$centre+0.76}] [expr {$switch_y+0.13}]
    rect m1 [expr {$centre+0.5}] [expr {$vss_y-0.16}] [expr {$centre+0.76}] [expr {$switch_y+0.13}]
    via1 [expr {$centre+0.63}] $vss_y
}

proc trim_array {ramp origin_x origin_y direction bus_x} {
    global trim_map unit unit_pitch line_pitch bus_pitch
    set rows [array_rows $origin_y]
    set map_rows [lreverse $trim_map]
    set spine_x1 [expr {$origin_x + $direction*($unit + 0.15)}]
    set spine_x2 [expr {$origin_x + $direction*($unit_pitch - 0.15)}]
    set spine_x [expr {($spine_x1 + $spine_x2)/2.0}]
    set bottom [expr {[lindex $rows 0] - 2.3 - 0.6}]
    set top [expr {[lindex $rows 9] + $unit + 0.2}]
    for {set row 0} {$row < 10} {incr row} {
        set y [lindex $rows $row]
        set text [lindex $map_rows $row]
        set nets [row_nets $text]
        set vss_y [expr {$y - 2.3 - $line_pitch*([llength $nets] - 1)}]
        set far {}
        for {set column 0} {$column < 10} {incr column} {
            set code [string index $text $column]
            set x [expr {$direction > 0 ? $origin_x + $column*$unit_pitch : $origin_x - $column*$unit_pitch - $unit}]
            set centre [expr {$x + $unit/2.0}]
            mim $x $y $unit
            if {[string is digit $code]} {
                set gate_y [expr {$y - 2.3 - $line_pitch*[lsearch -exact $nets $code]}]
                unit_switch $centre $y $gate_y $vss_y
                if {![dict exists $far $code]} { dict set far $code $centre }
                if {![dict exists $far x]} { dict set far x [expr {$centre + 0.63}] }
            } else {
                # dummies: top plate tied to the bottom plate, a ring dummy's plate to vss
                via3 $centre [expr {$y-0.6}]
                rect m3 [expr {$centre-0.25}] [expr {$y-0.85}] [expr {$centre+0.25}] [expr {$y-0.2}]
                rect m4 [expr {$centre-0.25}] [expr {$y-0.85}] [expr {$centre+0.25}] [expr {$y+0.5}]
                if {$code eq "x"} {
                    rect m3 [expr {$centre-0.2}] [expr {$vss_y-0.25}] [expr {$centre+0.2}] [expr {$y-0.85}]
                    via2 $centre $vss_y
                    if {![dict exists $far x] || $column == 0} { dict set far x $centre }
                }
            }
        }
        # each line from its farthest unit out to its bus
        foreach code $nets {
            set line_y [expr {$y - 2.3 - $line_pitch*[lsearch -exact $nets $code]}]
            set bus [expr {$code eq "x" ? 6 : $code}]
            set this_bus [expr {$bus_x + $direction*$bus_pitch*$bus}]
            set start [dict get $far $code]
            rect m2 [expr {min($start,$this_bus)-0.2}] [expr {$line_y-0.2}] [expr {max($start,$this_bus)+0.2}] [expr {$line_y+0.2}]
            via2 $this_bus $line_y
        }
        # bank strap over the active columns, to the spine
        if {$row > 0 && $row < 9} {
            set end [expr {$origin_x + $direction*(8*$unit_pitch + $unit - 0.2)}]
            rect m4 [expr {min($spine_x1,$end)}] [expr {$y+0.35}] [expr {max($spine_x1,$end)}] [expr {$y+0.95}]
        }
    }
    # substrate taps under both ring columns, on the vss line of every row
    foreach column {0 9} {
        set x [expr {$direction > 0 ? $origin_x + $column*$unit_pitch : $origin_x - $column*$unit_pitch - $unit}]
        set centre [expr {$x + $unit/2.0}]
        set low [expr {$bottom + 0.3}]
        rect psubdiff [expr {$centre-0.25}] $low [expr {$centre+0.25}] $top
        rect psc [expr {$centre-0.085}] [expr {$low+0.15}] [expr {$centre+0.085}] [expr {$top-0.15}]
        rect li [expr {$centre-0.17}] $low [expr {$centre+0.17}] $top
        rect mcon [expr {$centre-0.085}] [expr {$low+0.15}] [expr {$centre+0.085}] [expr {$top-0.15}]
        rect m1 [expr {$centre-0.16}] $low [expr {$centre+0.16}] $top
        for {set row 0} {$row < 10} {incr row} {
            set nets [row_nets [lindex $map_rows $row]]
            via1 $centre [expr {[lindex $rows $row] - 2.3 - $line_pitch*([llength $nets] - 1)}]
        }
    }
    rect m4 [expr {min($spine_x1,$spine_x2)}] [expr {$bottom - 1.0}] [expr {max($spine_x1,$spine_x2)}] [expr {[lindex $rows 8] + 0.95}]
    name_net bank$ramp metal4 $spine_x [expr {$bottom - 0.5}]
    # buses up past the array's top
    for {set bus 0} {$bus < 7} {incr bus} {
        set x [expr {$bus_x + $direction*$bus_pitch*$bus}]
        rect m3 [expr {$x-0.2}] [expr {$bottom - 0.2}] [expr {$x+0.2}] [expr {$top + 2.0}]
    }
    return [list $spine_x $bottom $top]
}

# main capacitors: four units a ramp in one row, A B B A B A A B, so both centroids fall on the
# row's centre; the bottom plates share one metal3 plate on vss, bank 1 is strapped below the row
# and bank 2 above it
proc main_row {origin_x origin_y side pitch} {
    set pattern {1 2 2 1 2 1 1 2}
    set last [expr {$origin_x + 7*$pitch + $side}]
    rect m3 [expr {$origin_x-0.2}] [expr {$origin_y-0.2}] [expr {$last+0.2}] [expr {$origin_y+$side+0.2}]
    set below [expr {$origin_y - 2.0}]
    set above [expr {$origin_y + $side + 2.0}]
    set first_one 0
    set last_one 0
    foreach bank $pattern index {0 1 2 3 4 5 6 7} {
        set x [expr {$origin_x + $index*$pitch}]
        set centre [expr {$x + $side/2.0}]
        mim $x $origin_y $side
        if {$bank == 1} {
            rect m4 [expr {$centre-0.5}] $below [expr {$centre+0.5}] [expr {$origin_y+1.0}]
            if {$first_one == 0} { set first_one $centre }
            set last_one $centre
        } else {
            rect m4 [expr {$centre-0.5}] [expr {$origin_y+$side-1.0}] [expr {$centre+0.5}] $above
        }
    }
    rect m4 [expr {$first_one-0.5}] $below [expr {$last_one+0.5}] [expr {$below+0.8}]
    rect m4 [expr {$origin_x+$pitch/2.0}] [expr {$above-0.8}] [expr {$last+1.6}] $above
    return [list $first_one $below $last $above]
}

# metal2 from a via at y to the net's track, with the via2 there
proc drop {net x y {layer m2}} {
    global ends
    lappend ends [list $net $x $y $layer]
}

# devices left to right in their rows, nfets below the channel and pfets above it
proc place_devices {devices nfet_edge pfet_edge start reserved} {
    set next(n) $start
    set next(p) $start
    foreach device $devices {
        lassign $device name model w l drain gate source
        if {$name eq "goto"} {
            set next(n) [expr {max($next(n), $model)}]
            set next(p) [expr {max($next(p), $model)}]
            continue
        }
        set row [string index $model 0]
        set half [expr {$l/2.0 + 1.1}]
        set cx [expr {$next($row) + $half}]
        if {$row eq "n"} {
            foreach span $reserved {
                lassign $span low high
                if {$cx + $half > $low && $cx - $half < $high} { set cx [expr {$high + $half}] }
            }
            set edge $nfet_edge
            set side 1
            set layer m2
        } else {
            set edge $pfet_edge
            set side -1
            set layer m4
        }
        foreach net [list $drain $gate $source] x [fet $name $model $w $l $cx $edge $side] {
            drop $net $x $edge $layer
        }
        set next($row) [expr {$cx + $half}]
    }
    return [expr {max($next(n), $next(p))}]
}

proc tap_row {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psubdiff; set contact psc } else { set diff nsubdiff; set contact nsc }
    rect $diff $x1 $y $x2 [expr {$y+0.5}]
    rect $contact [expr {$x1+0.15}] [expr {$y+0.165}] [expr {$x2-0.15}] [expr {$y+0.335}]
    rect li $x1 [expr {$y+0.08}] $x2 [expr {$y+0.42}]
    rect mcon [expr {$x1+0.15}] [expr {$y+0.165}] [expr {$x2-0.15}] [expr {$y+0.335}]
    rect m1 $x1 [expr {$y+0.1}] $x2 [expr {$y+0.4}]
}

# the latch sits in the middle of the rows with the loads of qb to its left and those of q to
# its right, each reset driver beside its switch, and the detector at the left end
set devices {
    {stretchdrain nfet_01v8 0.42 8 stretch vdd vss}
    {detn1 nfet_01v8 0.42 0.15 det qd vss}
    {detn2 nfet_01v8 0.42 0.15 det qbd vss}
    {detinvn nfet_01v8 0.42 0.15 detb det vss}
    {stretchinvn nfet_01v8 0.42 0.15 stretchb stretch vss}
    {recn nfet_01v8 0.42 0.15 recover stretchb vss}
    {bankreset1 nfet_01v8 0.84 0.15 bank1 reset1 vss}
    {stretchsleepn nfet_01v8 0.42 0.15 stretchb sleep vss}
    {sleepn nfet_01v8 0.42 0.15 sleep en vss}
    {detp1 pfet_01v8 0.42 0.15 detupper qd vdd}
    {detp2 pfet_01v8 0.42 0.15 detlower qbd detupper}
    {detlim pfet_01v8 0.42 8 det vss detlower}
    {detinvp pfet_01v8 0.42 0.15 detb det vdd}
    {dethold pfet_01v8 0.42 1 det detb vdd}
    {stretchset pfet_01v8 0.84 0.15 stretch detb vdd}
    {stretchinvp pfet_01v8 0.84 0.15 stretchbmid stretch vdd}
    {recp pfet_01v8 0.84 0.15 recover stretchb vdd}
    {stretchsleepp pfet_01v8 0.84 0.15 stretchb sleep stretchbmid}
    {sleepp pfet_01v8 0.42 6 sleep en vdd}
    {goto 40.0}
    {rzn1_0 nfet_01v8 2.22 0.5 ramp1 vdd rzmid1}
    {rzn1_1 nfet_01v8 2.22 0.5 ramp1 vdd rzmid1}
    {rzn1_2 nfet_01v8 2.22 0.5 ramp1 vdd rzmid1}
    {rzn1_3 nfet_01v8 2.22 0.5 ramp1 vdd rzmid1}
    {rzp1_0 pfet_01v8_lvt 1 0.5 ramp1 vss rzmid1}
    {rzp1_1 pfet_01v8_lvt 1 0.5 ramp1 vss rzmid1}
    {rzp1_2 pfet_01v8_lvt 1 0.5 ramp1 vss rzmid1}
    {rzp1_3 pfet_01v8_lvt 1 0.5 ramp1 vss rzmid1}
    {reset1 nfet_01v8 0.42 0.15 ramp1 reset1 vss}
    {detr1 nfet_01v8 0.42 0.5 ramp1 recover vss}
    {rdrv1na nfet_01v8 0.42 0.15 reset1 qf vss}
    {rdrv1nb nfet_01v8 0.42 0.15 reset1 qbd vss}
    {rdrv1pa pfet_01v8 0.84 0.15 reset1mid qf vdd}
    {rdrv1pb pfet_01v8 0.84 0.15 reset1 qbd reset1mid}
    {qbdn2 nfet_01v8 0.42 0.15 qbd qbdb vss}
    {qbdp2 pfet_01v8 0.84 0.15 qbd qbdb vdd}
    {steer2 pfet_01v8 1 0.15 ramp2 qb iin}
    {qbdn1 nfet_01v8 0.42 0.5 qbdb qb vss}
    {qbdp1 pfet_01v8 0.42 0.5 qbdb qb vdd}
    {qbfn nfet_01v8 0.42 0.5 qbf qb vss}
    {qbfp pfet_01v8 0.84 0.15 qbf qb vdd}
    {qbdn nfet_01v8 0.42 0.15 qbdummy qb vss}
    {qbdp pfet_01v8 0.84 0.15 qbdummy qb vdd}
    {detqb nfet_01v8 0.42 0.15 qb recover vss}
    {qbnr nfet_01v8_lvt 0.63 0.5 qb ramp1 vss}
    {qbpr pfet_01v8_lvt 1.26 0.6 qb ramp1 qbmid}
    {qbnq nfet_01v8 1 0.15 qb q vss}
    {qbpq pfet_01v8_lvt 1.5 0.35 qbmid q vdd}
    {qnq nfet_01v8 1 0.15 q qb vss}
    {qpq pfet_01v8_lvt 1.5 0.35 qmid qb vdd}
    {qnr nfet_01v8_lvt 0.63 0.5 q ramp2 vss}
    {qpr pfet_01v8_lvt 1.26 0.6 q ramp2 qmid}
    {detqd nfet_01v8 0.42 0.15 q vss vss}
    {qfn nfet_01v8 0.42 0.5 qf q vss}
    {qfp pfet_01v8 0.84 0.15 qf q vdd}
    {qdn nfet_01v8 0.42 0.5 qdb q vss}
    {qdp pfet_01v8 0.42 0.5 qdb q vdd}
    {steer1 pfet_01v8 1 0.15 ramp1 q iin}
    {qdbn nfet_01v8 0.42 0.15 qd qdb vss}
    {qdbp pfet_01v8 0.84 0.15 qd qdb vdd}
    {rdrv2na nfet_01v8 0.42 0.15 reset2 qbf vss}
    {rdrv2nb nfet_01v8 0.42 0.15 reset2 qd vss}
    {rdrv2pa pfet_01v8 0.84 0.15 reset2mid qbf vdd}
    {rdrv2pb pfet_01v8 0.84 0.15 reset2 qd reset2mid}
    {detr2 nfet_01v8 0.42 0.5 ramp2 recover vss}
    {reset2 nfet_01v8 0.42 0.15 ramp2 reset2 vss}
    {hold nfet_01v8 1 0.5 ramp2 kick vss}
    {rzn2_0 nfet_01v8 2.22 0.5 ramp2 vdd rzmid2}
    {rzn2_1 nfet_01v8 2.22 0.5 ramp2 vdd rzmid2}
    {rzn2_2 nfet_01v8 2.22 0.5 ramp2 vdd rzmid2}
    {rzn2_3 nfet_01v8 2.22 0.5 ramp2 vdd rzmid2}
    {rzp2_0 pfet_01v8_lvt 1 0.5 ramp2 vss rzmid2}
    {rzp2_1 pfet_01v8_lvt 1 0.5 ramp2 vss rzmid2}
    {rzp2_2 pfet_01v8_lvt 1 0.5 ramp2 vss rzmid2}
    {rzp2_3 pfet_01v8_lvt 1 0.5 ramp2 vss rzmid2}
    {bankreset2 nfet_01v8 0.84 0.15 bank2 reset2 vss}
}

# channel order, lowest track first
set track_order {
    bank1 bank2 qmid qbmid qdb qbdb qd qbd recover reset1 reset2 qf qbf reset1mid reset2mid
    det detb detupper detlower stretch stretchb rzmid1 rzmid2
    ramp1 vss q vdd qb iin ramp2 kick qbdummy stretchbmid sleep en
}

# small mim with its top and bottom plates each taken to a metal4 drop
proc plate_cap {net x y side} {
    mim $x $y $side
    set top_x [expr {$x + $side + 1.6}]
    set mid [expr {$y + $side/2.0}]
    rect m4 [expr {$x+$side-0.5}] [expr {$mid-0.4}] [expr {$top_x+0.2}] [expr {$mid+0.4}]
    rect m3 [expr {$x+0.5}] [expr {$y-1.2}] [expr {$x+1.1}] [expr {$y-0.2}]
    via3 [expr {$x+0.8}] [expr {$y-1.0}]
    return [list $top_x $mid [expr {$x+0.8}] [expr {$y-1.0}]]
}

# assembly
load empico_core
set ends {}
set stubs {}

set array1 [trim_array 1 0 0 1 31.0]
set array2 [trim_array 2 154.0 0 -1 123.0]
set main [main_row 41.5 20.0 5.65 9.0]
lassign $main first_one below last above

# banks: bank 1 below everything on the left, bank 2 on the right
rect m4 [lindex $array1 0] -4.0 [expr {$first_one+0.5}] -3.2
rect m4 [expr {$first_one-0.5}] -4.0 [expr {$first_one+0.5}] $below
rect m4 [expr {$last+0.8}] -4.0 [lindex $array2 0] -3.2
rect m4 [expr {$last+0.8}] -4.0 [expr {$last+1.6}] $above
foreach array [list $array1 $array2] {
    set x [lindex $array 0]
    rect m4 [expr {$x-0.65}] -4.0 [expr {$x+0.65}] [lindex $array 1]
}

# main plate on the vss buses of both arrays
rect m3 36.8 24.0 41.5 25.0
rect m3 [expr {$last}] 24.0 117.2 25.0

# rz: top end up to its nfets in the core, bank end down to the bank line
set rz_length 36
foreach {ramp x} {1 39.0 2 115.5} {
    box [format %.3fum $x] 35um [format %.3fum $x] 35um
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rz$ramp l $rz_length guard 0
    select cell rz$ramp
    set bounds [box values]
    set half_width [expr {([lindex $bounds 2] - [lindex $bounds 0])*0.0025}]
    set half_height [expr {([lindex $bounds 3] - [lindex $bounds 1])*0.0025}]
    move to [format %.3fum [expr {$x - $half_width}]] [format %.3fum [expr {35.0 - $half_height}]]
    select clear
    set pad [expr {$rz_length/2.0 + 1.05}]
    via1 $x [expr {35.0 + $pad}]
    drop rzmid$ramp $x [expr {35.0 + $pad}]
    via1 $x [expr {35.0 - $pad}]
    via2 $x [expr {35.0 - $pad}]
    via3 $x [expr {35.0 - $pad}]
    rect m3 [expr {$x-0.2}] [expr {35.0 - $pad - 0.35}] [expr {$x+0.2}] [expr {35.0 - $pad + 0.35}]
    rect m4 [expr {$x-0.4}] -4.0 [expr {$x+0.4}] [expr {35.0 - $pad}]
    name_net rzmid$ramp metal1 $x [expr {35.0 + $pad}]
}

# vss buses up to the core, trim buses down to one metal2 line a bit below both arrays
foreach {bus_x direction} {31.0 1 123.0 -1} {
    set bus_top [expr {[lindex $array1 2] + 2.0 - 0.25}]
    set x [expr {$bus_x + $direction*$bus_pitch*6}]
    via2 $x $bus_top
    drop vss $x $bus_top
}
for {set bit 0} {$bit < 6} {incr bit} {
    set line_y [expr {-6.0 - 0.8*$bit}]
    set left [expr {31.0 + $bus_pitch*$bit}]
    set right [expr {123.0 - $bus_pitch*$bit}]
    foreach x [list $left $right] {
        rect m3 [expr {$x-0.2}] [expr {$line_y-0.2}] [expr {$x+0.2}] [lindex $array1 1]
        via2 $x $line_y
    }
    rect m2 [expr {$left-0.2}] [expr {$line_y-0.2}] [expr {$right+0.2}] [expr {$line_y+0.2}]
    name_net trim$bit metal2 [expr {($left+$right)/2.0}] $line_y 1
}

# bank resets: each bank reaches the channel's lowest track on a metal4 column from the end of
# its top strap, between the array's last active column and its ring
set strap_y [expr {[lindex [array_rows 0] 8] + 0.35}]
foreach {ramp strap_end column_x} {1 26.04 27.0 2 127.96 127.0} {
    rect m4 [expr {min($strap_end,$column_x)-0.2}] $strap_y [expr {max($strap_end,$column_x)+0.2}] [expr {$strap_y+0.6}]
    drop bank$ramp $column_x [expr {$strap_y+0.3}] m4
}

# transistor rows and the channel between them
set nfet_edge [expr {[lindex $array1 2] + 2.0 + 5.0}]
set tracks 22
set pfet_edge [expr {$nfet_edge + 0.8 + 0.8*$tracks + 0.4}]
set row_end [place_devices $devices $nfet_edge $pfet_edge 1.0 {{30.5 37.5} {38.3 39.7} {114.8 116.2} {116.5 123.5}}]

# taps and wells
# the tap row's top sits 0.65 um below the widest nfet's far gate pad
set widest_nfet 0
foreach device $devices {
    if {[lindex $device 1] eq "nfet_01v8"} { set widest_nfet [expr {max($widest_nfet, [lindex $device 2])}] }
}
set ptap_y [expr {$nfet_edge - 2.35 - $widest_nfet}]
tap_row p 0.0 $row_end $ptap_y
via1 0.4 [expr {$ptap_y + 0.25}]
drop vss 0.4 [expr {$ptap_y + 0.25}]
set ntap_y [expr {$pfet_edge + 4.0 + 2.0}]
tap_row n 0.0 [expr {$row_end + 20.0}] $ntap_y
rect nwell -0.3 [expr {$pfet_edge - 0.3}] [expr {$row_end + 20.3}] [expr {$ntap_y + 0.8}]
via1 [expr {$row_end + 19.0}] [expr {$ntap_y + 0.25}]
via2 [expr {$row_end + 19.0}] [expr {$ntap_y + 0.25}]
via3 [expr {$row_end + 19.0}] [expr {$ntap_y + 0.25}]
rect m3 [expr {$row_end + 18.8}] [expr {$ntap_y - 0.1}] [expr {$row_end + 19.2}] [expr {$ntap_y + 0.6}]
drop vdd [expr {$row_end + 19.0}] [expr {$ntap_y + 0.25}] m4

# detector, stretch and sleep capacitors above the pfet row, their drops past its end
set cap_y [expr {$ntap_y + 3.0}]
foreach {net x} [list det [expr {$row_end + 1.0}] stretch [expr {$row_end + 10.0}]] {
    lassign [plate_cap $net $x $cap_y 5.0] top_x top_y bottom_x bottom_y
    drop $net $top_x $top_y m4
    drop vss $bottom_x $bottom_y m4
}

# sleep capacitor above the left end of the pfet row, wide and low, so the core grows by a
# micron at most; each plate drops on metal4 at an x 0.65 um clear of every other metal4 stub,
# which the long pfets there leave free
proc clear_x {low high taken} {
    global ends
    for {set x $low} {$x < $high} {set x [expr {$x + 0.05}]} {
        set clear 1
        foreach end $ends {
            if {[lindex $end 3] eq "m4" && abs([lindex $end 1] - $x) < 0.65} { set clear 0; break }
        }
        foreach other $taken { if {abs($other - $x) < 0.65} { set clear 0 } }
        if {$clear} { return $x }
    }
    error "no clear x for a drop between $low and $high"
}
set sleep_x 2.0
set sleep_w 24.0
set sleep_h 6.0
rect m3 [expr {$sleep_x-0.2}] [expr {$cap_y-0.2}] [expr {$sleep_x+$sleep_w+0.2}] [expr {$cap_y+$sleep_h+0.2}]
rect mimcap $sleep_x $cap_y [expr {$sleep_x+$sleep_w}] [expr {$cap_y+$sleep_h}]
rect mimcc [expr {$sleep_x+0.2}] [expr {$cap_y+0.2}] [expr {$sleep_x+$sleep_w-0.2}] [expr {$cap_y+$sleep_h-0.2}]
rect m4 [expr {$sleep_x+0.195}] [expr {$cap_y+0.195}] [expr {$sleep_x+$sleep_w-0.195}] [expr {$cap_y+$sleep_h-0.195}]
set top_drop [clear_x [expr {$sleep_x + 0.6}] [expr {$sleep_x + $sleep_w - 0.6}] {}]
drop sleep $top_drop [expr {$cap_y + 0.6}] m4
set bottom_drop [clear_x [expr {$sleep_x + 0.6}] [expr {$sleep_x + $sleep_w - 0.6}] [list $top_drop]]
rect m3 [expr {$bottom_drop-0.3}] [expr {$cap_y-1.4}] [expr {$bottom_drop+0.3}] [expr {$cap_y-0.2}]
via3 $bottom_drop [expr {$cap_y-1.0}]
drop vss $bottom_drop [expr {$cap_y-1.0}] m4

# channel: each net on one metal3 track; nets whose spans are apart share a track, and the
# ramps keep a track of their own
# q and qb are split: the nfet row's ends take a track next to that row, the pfet row's ends
# one next to theirs, and one metal2 jumper joins the two, so the latch outputs carry short
# stubs; an empty track lies between the two outputs on either side
set split_nets {q qb}
set fixed_tracks [dict create q:n 0 qb:n 2 q:p [expr {$tracks-1}] qb:p [expr {$tracks-3}]]
set blocked_tracks [list 1 [expr {$tracks-2}]]
set routed {}
foreach end $ends {
    lassign $end name x y layer
    if {[lsearch -exact $split_nets $name] >= 0} {
        set name $name:[expr {$layer eq "m2" ? "n" : "p"}]
    }
    lappend routed [list $name $x $y $layer]
}
set ends $routed
set nets [concat [dict keys $fixed_tracks] [lsearch -all -inline -not -regexp $track_order {^(q|qb)$}]]

set spans {}
foreach net $nets {
    set low 1e9
    set high -1e9
    foreach end $ends {
        lassign $end name x
        if {$name ne $net} continue
        set low [expr {min($low,$x)}]
        set high [expr {max($high,$x)}]
    }
    dict set spans $net [list $low $high]
}
foreach end $ends {
    if {![dict exists $spans [lindex $end 0]]} { error "net [lindex $end 0] has no track" }
}

# jumpers: the nfet-side end nearest the middle of the pfet-side span
set jumpers {}
foreach net $split_nets {
    lassign [dict get $spans $net:p] low high
    set middle [expr {($low + $high)/2.0}]
    set best {}
    foreach end $ends {
        lassign $end name x
        if {$name ne "$net:n"} continue
        if {$best eq {} || abs($x - $middle) < abs($best - $middle)} { set best $x }
    }
    dict set jumpers $net $best
    dict set spans $net:p [list [expr {min($low,$best)}] [expr {max($high,$best)}]]
}

set rows {}
for {set row 0} {$row < $tracks} {incr row} { lappend rows {} }
set track_of {}
dict for {net row} $fixed_tracks {
    lset rows $row [list [list -1e9 1e9 1]]
    dict set track_of $net $row
}
foreach row $blocked_tracks { lset rows $row [list [list -1e9 1e9 1]] }
foreach net $nets {
    if {[dict exists $track_of $net]} continue
    lassign [dict get $spans $net] low high
    set alone [expr {[lsearch -exact {ramp1 ramp2} $net] >= 0}]
    set chosen -1
    for {set row 0} {$row < $tracks} {incr row} {
        set free 1
        foreach span [lindex $rows $row] {
            lassign $span other_low other_high other_alone
            if {$alone || $other_alone || ($low < $other_high + 2.0 && $high > $other_low - 2.0)} { set free 0 }
        }
        if {$free} { set chosen $row; break }
    }
    if {$chosen < 0} { error "no free track for $net among $tracks" }
    lset rows $chosen [concat [lindex $rows $chosen] [list [list $low $high $alone]]]
    dict set track_of $net $chosen
}

proc track_y {net} {
    global nfet_edge track_of
    return [expr {$nfet_edge + 0.8 + 0.8*[dict get $track_of $net]}]
}

foreach net $nets {
    set track_y [track_y $net]
    lassign [dict get $spans $net] low high
    foreach end $ends {
        lassign $end name x y layer
        if {$name ne $net} continue
        if {$layer eq "m2"} {
            rect m2 [expr {$x-0.15}] [expr {min($y,$track_y)-0.15}] [expr {$x+0.15}] [expr {max($y,$track_y)+0.15}]
            via2 $x $track_y
        } else {
            rect m4 [expr {$x-0.15}] [expr {min($y,$track_y)-0.15}] [expr {$x+0.15}] [expr {max($y,$track_y)+0.15}]
            via3 $x $track_y
        }
    }
    rect m3 [expr {$low-0.2}] [expr {$track_y-0.2}] [expr {$high+0.8}] [expr {$track_y+0.2}]
    set label [lindex [split $net :] 0]
    if {[string match *:p $net]} continue
    set port [expr {[lsearch -exact {vdd vss iin kick en q qb} $label] >= 0}]
    name_net $label metal3 [expr {$high+0.5}] $track_y $port
}
dict for {net x} $jumpers {
    set top [track_y $net:p]
    rect m2 [expr {$x-0.15}] [track_y $net:n] [expr {$x+0.15}] [expr {$top+0.15}]
    via2 $x $top
}

select top cell
save empico_core
gds write empico_core
quit -noprompt
