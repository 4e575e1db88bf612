# empico_kick layout, drawn in batch by 'make layout' from build/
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

# metal1 up to metal4, with the metal3 pad grown to its least area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x-0.2}] [expr {$y-0.35}] [expr {$x+0.2}] [expr {$y+0.35}]
}

proc name_net {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# port label over the whole pin, so the pin itself touches the cell's edge
proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

proc place {device name x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    set bounds [box values]
    set half_width [expr {([lindex $bounds 2] - [lindex $bounds 0])*0.0025}]
    set half_height [expr {([lindex $bounds 3] - [lindex $bounds 1])*0.0025}]
    move to [format %.3fum [expr {$x - $half_width}]] [format %.3fum [expr {$y - $half_height}]]
    select clear
}

# mim as in the core: capm square, top plate on metal4, bottom plate on metal3
proc mim {x y side} {
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+$side+0.2}] [expr {$y+$side+0.2}]
    rect mimcap $x $y [expr {$x+$side}] [expr {$y+$side}]
    rect mimcc [expr {$x+0.2}] [expr {$y+0.2}] [expr {$x+$side-0.2}] [expr {$y+$side-0.2}]
    rect m4 [expr {$x+0.195}] [expr {$y+0.195}] [expr {$x+$side-0.195}] [expr {$y+$side-0.195}]
}

# transistors as in the core: nfets below the channel and pfets above it, each terminal on a
# metal1 strip to a via on the row's edge, metal2 stubs from the nfets and metal4 from the pfets
proc fet {name model w l cx row_edge side} {
    set dx [expr {$l/2.0}]
    set cy [expr {$row_edge - $side*($w/2.0 + 0.75)}]
    place $model $name $cx $cy w $w l $l nf 1 guard 0
    set gate_near [expr {$cy + $side*($w/2.0 + 0.2)}]
    rect m1 [expr {$cx-0.16}] [expr {min($gate_near, $row_edge)}] [expr {$cx+0.16}] [expr {max($gate_near, $row_edge)}]
    set gate_far [expr {$cy - $side*($w/2.0 + 0.16)}]
    set gate_far_end [expr {$cy - $side*($w/2.0 + 0.45)}]
    rect m1 [expr {$cx-0.15}] [expr {min($gate_far, $gate_far_end)}] [expr {$cx+0.15}] [expr {max($gate_far, $gate_far_end)}]
    foreach sign {-1 1} {
        set inner [expr {$cx + $sign*($dx + 0.03)}]
        set outer [expr {$cx + $sign*($dx + 0.83)}]
        set strip [expr {$cx + $sign*($dx + 0.57)}]
        rect m1 [expr {min($inner,$outer)}] [expr {$cy-0.13}] [expr {max($inner,$outer)}] [expr {$cy+0.13}]
        rect m1 [expr {min($strip,$outer)}] [expr {min($cy-0.13,$row_edge)}] [expr {max($strip,$outer)}] [expr {max($cy+0.13,$row_edge)}]
    }
    set ends {}
    foreach x [list [expr {$cx-$dx-0.7}] $cx [expr {$cx+$dx+0.7}]] {
        if {$side < 0} { stack $x $row_edge } else { via1 $x $row_edge }
        lappend ends $x
    }
    return $ends
}

proc drop {net x y {layer m2}} {
    global ends
    lappend ends [list $net $x $y $layer]
}

proc tap_row {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psubdiff; set contact psc } else { set diff nsubdiff; set contact nsc }
    rect $diff $x1 $y $x2 [expr {$y+0.5}]
    rect $contact [expr {$x1+0.15}] [expr {$y+0.165}] [expr {$x2-0.15}] [expr {$y+0.335}]
    rect li [expr {$x1+0.1}] [expr {$y+0.08}] [expr {$x2-0.1}] [expr {$y+0.42}]
    rect mcon [expr {$x1+0.15}] [expr {$y+0.165}] [expr {$x2-0.15}] [expr {$y+0.335}]
    rect m1 [expr {$x1+0.1}] [expr {$y+0.07}] [expr {$x2-0.1}] [expr {$y+0.43}]
}

# the x nearest to want whose metal4 drop clears every other metal4 drop by 0.65 um
proc clear_x {want} {
    global ends
    for {set step 0} {$step < 400} {incr step} {
        foreach x [list [expr {$want + 0.05*$step}] [expr {$want - 0.05*$step}]] {
            set clear 1
            foreach end $ends {
                if {[lindex $end 3] eq "m4" && abs([lindex $end 1] - $x) < 0.65} { set clear 0; break }
            }
            if {$clear} { return $x }
        }
    }
    error "no clear x for a drop near $want"
}

# a metal4 drop from a pad at (x, y), moved aside on metal4 to a clear x
proc drop_aside {net x y} {
    set clear [clear_x $x]
    rect m4 [expr {min($x,$clear)-0.2}] [expr {$y-0.2}] [expr {max($x,$clear)+0.2}] [expr {$y+0.2}]
    drop $net $clear $y m4
    return $clear
}

# assembly
load empico_kick
set ends {}

set devices {
    {gaten nfet_01v8 0.42 2 gate timer vss}
    {kickn nfet_01v8 0.42 8 kick kickb vss}
    {kickbn nfet_01v8 0.42 2 kickb kick vss}
    {gatep pfet_01v8 1 0.5 gate timer vdd}
    {release pfet_01v8 3 1 kickb gate vdd}
    {kickp pfet_01v8_lvt 0.42 1 kick kickb vdd}
    {kickbp pfet_01v8_lvt 0.42 8 kickb kick vdd}
}

# channel order, lowest track first
set track_order {vss kick kickb gate timer vdd}
set ports {vdd vss kick}

set nfet_edge 3.2
set tracks [llength $track_order]
set pfet_edge [expr {$nfet_edge + 0.8 + 0.8*$tracks + 0.4}]

# transistor rows
set start 1.5
set next(n) $start
set next(p) $start
foreach device $devices {
    lassign $device name model w l drain gate source
    set row [string index $model 0]
    set half [expr {$l/2.0 + 1.1}]
    set cx [expr {$next($row) + $half}]
    if {$row eq "n"} {
        set edge $nfet_edge; set side 1; set layer m2
    } else {
        set edge $pfet_edge; set side -1; set layer m4
    }
    foreach net [list $drain $gate $source] x [fet $name $model $w $l $cx $edge $side] {
        drop $net $x $edge $layer
    }
    set next($row) [expr {$cx + $half}]
}
set row_end [expr {max($next(n), $next(p))}]

# plate width sets the cell's width
set plate 22.0
set plate_x 0.5
set cell_right [expr {$plate_x + $plate + 0.2}]

# taps and well
set ptap_y [expr {$nfet_edge - 2.35 - 0.42}]
tap_row p 0.3 $row_end $ptap_y
via1 0.6 [expr {$ptap_y + 0.25}]
drop vss 0.6 [expr {$ptap_y + 0.25}]
set ntap_y [expr {$pfet_edge + 6.0}]
tap_row n 0.5 [expr {$cell_right - 0.2}] $ntap_y
rect nwell 0.2 [expr {$pfet_edge - 0.3}] $cell_right [expr {$ntap_y + 0.8}]

# delay chain: six strips side by side, joined end to end so that vdd and timer both leave at
# the bottom; the first and last strips sit over gaps between kickbp's stubs, so their drops
# run straight down to the channel
set strip_pitch 1.27
set strip_x0 12.0
set strip_bottom [expr {$ntap_y + 0.8 + 1.0}]
set strip_y [expr {$strip_bottom + 47.28}]
set head 46.0
for {set index 0} {$index < 6} {incr index} {
    set x [expr {$strip_x0 + $strip_pitch*$index}]
    place res_high_po_0p35 rdelay$index $x $strip_y l 90 guard 0
    if {$index < 5} {
        set end [expr {$index % 2 == 0 ? 1 : -1}]
        set y [expr {$strip_y + $end*($head + 0.75)}]
        rect m1 [expr {$x-0.125}] [expr {$y-0.15}] [expr {$x+$strip_pitch+0.125}] [expr {$y+0.15}]
        name_net delay$index metal1 [expr {$x+$strip_pitch/2.0}] $y
    }
}
set head_y [expr {$strip_y - $head}]
stack $strip_x0 $head_y
drop_aside vdd $strip_x0 $head_y
rect m1 [expr {$strip_x0-0.14}] [expr {$ntap_y+0.25}] [expr {$strip_x0+0.14}] $head_y
set timer_x [expr {$strip_x0 + 5*$strip_pitch}]
stack $timer_x $head_y
set timer_drop [drop_aside timer $timer_x $head_y]
name_net timer metal1 $timer_x $head_y

# latch capacitors above the strips' ends; ckick's top plate reaches vdd on the tap row's
# metal1, and ckickb's bottom plate is one piece with the timer plates
set small 5.0
set small_y [expr {$head_y + 2.6}]
set mid [expr {$small_y + $small/2.0}]
set ckick_x 0.8
mim $ckick_x $small_y $small
set arm [expr {$ckick_x + $small + 1.8}]
rect m4 [expr {$ckick_x+$small-0.5}] [expr {$mid-0.4}] [expr {$arm+0.2}] [expr {$mid+0.4}]
stack $arm $mid
rect m1 [expr {$arm-0.14}] [expr {$ntap_y+0.25}] [expr {$arm+0.14}] $mid
rect m3 [expr {$ckick_x+0.5}] [expr {$small_y-1.2}] [expr {$ckick_x+1.1}] [expr {$small_y-0.2}]
via3 [expr {$ckick_x+0.8}] [expr {$small_y-1.0}]
drop_aside kick [expr {$ckick_x+0.8}] [expr {$small_y-1.0}]

set ckickb_x 9.75
mim $ckickb_x $small_y $small
set arm [expr {$ckickb_x + $small + 1.6}]
rect m4 [expr {$ckickb_x+$small-0.5}] [expr {$mid-0.4}] [expr {$arm+0.2}] [expr {$mid+0.4}]
drop_aside kickb $arm $mid
set plate_tap [clear_x [expr {$ckickb_x + 4.0}]]
rect m3 [expr {$plate_tap-0.3}] [expr {$small_y-1.4}] [expr {$plate_tap+0.3}] [expr {$small_y-0.2}]
via3 $plate_tap [expr {$small_y-1.0}]
drop vss $plate_tap [expr {$small_y-1.0}] m4

# timer plates stacked over the strips on one metal3 plate (vss), the top plates joined by
# metal4 between them and taken down to the strip end
set plate_y [expr {$small_y + $small + 1.6}]
set plate_gap 1.2
rect m3 [expr {$plate_x-0.2}] [expr {$plate_y-0.2}] $cell_right [expr {$plate_y+3*$plate+2*$plate_gap+0.2}]
rect m3 [expr {$ckickb_x-0.2}] [expr {$small_y+$small}] [expr {$ckickb_x+$small+0.2}] $plate_y
for {set index 0} {$index < 3} {incr index} {
    set y [expr {$plate_y + $index*($plate + $plate_gap)}]
    mim $plate_x $y $plate
    if {$index > 0} {
        rect m4 [expr {$plate_x+8.0}] [expr {$y-$plate_gap-1.0}] [expr {$plate_x+14.0}] [expr {$y+1.0}]
    }
}
rect m4 [expr {$timer_x-0.4}] $head_y [expr {$timer_x+0.4}] [expr {$plate_y+1.0}]

# channel: one metal3 track a net; the port tracks run out to the cell's left edge at x = 0,
# where only they reach, so a macro meets them there
set cell_left 0.0
set track 0
foreach net $track_order {
    set track_y [expr {$nfet_edge + 0.8 + 0.8*$track}]
    set low 1e9
    set high -1e9
    foreach end $ends {
        lassign $end name x y layer
        if {$name ne $net} continue
        set low [expr {min($low,$x)}]
        set high [expr {max($high,$x)}]
        if {$layer eq "m2"} {
            rect m2 [expr {$x-0.15}] [expr {min($y,$track_y)-0.15}] [expr {$x+0.15}] [expr {max($y,$track_y)+0.15}]
            via2 $x $track_y
        } else {
            rect m4 [expr {$x-0.15}] [expr {min($y,$track_y)-0.15}] [expr {$x+0.15}] [expr {max($y,$track_y)+0.15}]
            via3 $x $track_y
        }
    }
    if {[lsearch -exact $ports $net] >= 0} {
        rect m3 $cell_left [expr {$track_y-0.2}] [expr {$high+0.2}] [expr {$track_y+0.2}]
        pin $net metal3 $cell_left [expr {$track_y-0.2}] [expr {$cell_left+0.4}] [expr {$track_y+0.2}]
    } else {
        rect m3 [expr {$low-0.2}] [expr {$track_y-0.2}] [expr {$high+0.2}] [expr {$track_y+0.2}]
        name_net $net metal3 $low $track_y
    }
    incr track
}

select top cell
save empico_kick
gds write empico_kick
quit -noprompt
