# empico_mirror layout, drawn in batch by 'make layout' from build/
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

# port label over the end of its wire at the cell's edge
proc edge_port {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# transistors, as in the core: a row below a routing channel and a row above it; every
# terminal is brought by a metal1 strip to a via on the row's edge, and a stub joins it to its
# net's metal3 track in the channel, metal2 from the lower row and metal4 from the upper one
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

proc drop {net x y layer} {
    global ends
    lappend ends [list $net $x $y $layer]
}

# one row left to right from start, returning the x between devices; a net in kept gets no
# stub, and its via stays for the caller
proc place_row {devices edge side start {kept {}}} {
    global terminals
    set next $start
    set bounds [list $start]
    set layer [expr {$side > 0 ? "m2" : "m4"}]
    foreach device $devices {
        lassign $device name model w l drain gate source
        set half [expr {$l/2.0 + 1.1}]
        set cx [expr {$next + $half}]
        foreach net [list $drain $gate $source] x [fet $name $model $w $l $cx $edge $side] {
            if {[lsearch -exact $kept $net] >= 0} {
                dict set terminals $net [list $x $edge]
            } else {
                drop $net $x $edge $layer
            }
        }
        set next [expr {$cx + $half}]
        lappend bounds $next
    }
    return $bounds
}

proc tap_row {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psubdiff; set contact psc } else { set diff nsubdiff; set contact nsc }
    rect $diff $x1 $y $x2 [expr {$y+0.5}]
    rect $contact [expr {$x1+0.15}] [expr {$y+0.165}] [expr {$x2-0.15}] [expr {$y+0.335}]
    rect li $x1 [expr {$y+0.08}] $x2 [expr {$y+0.42}]
    rect mcon [expr {$x1+0.15}] [expr {$y+0.165}] [expr {$x2-0.15}] [expr {$y+0.335}]
    rect m1 $x1 [expr {$y+0.1}] $x2 [expr {$y+0.4}]
}

# vertical ntap between two devices, joined to a tap row by its diffusion and local interconnect
proc tap_strip {x y1 y2} {
    rect nsubdiff [expr {$x-0.25}] $y1 [expr {$x+0.25}] $y2
    rect nsc [expr {$x-0.085}] [expr {$y1+0.15}] [expr {$x+0.085}] [expr {$y2-0.15}]
    rect li [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2
}

# first x from low that lies 0.65 um clear of every metal4 stub and of the taken x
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

# mirror pair: two rows of ten facing the channel, each with i o o i i o o i between two
# dummies (i input, o output, d dummy); the lower row swaps the legs, so both legs share one
# centroid in x and in y
set pair_upper {d i o o i i o o i d}
set pair_lower {d o i i o o i i o d}
proc pair_row {pattern first} {
    set devices {}
    array set count [list i $first o $first d [expr {$first/2}]]
    foreach code $pattern {
        switch $code {
            i { set name mirror_in$count(i); set drain drain_in; set gate iin }
            o { set name mirror_out$count(o); set drain drain_out; set gate iin }
            d { set name dummy$count(d); set drain vdd; set gate vdd }
        }
        incr count($code)
        lappend devices [list $name pfet_01v8 20 3 $drain $gate vdd]
    }
    return $devices
}

# cascodes in A B B A beside the pair, then the replica, the bias and the power-down pfets;
# the output switch ends the upper row with iout on its right-hand terminal, so iout leaves
# the cell at once on metal4 and carries no track
set upper_devices {
    {cascode_in0 pfet_01v8 25 1 iin cascode_gate drain_in}
    {cascode_out0 pfet_01v8 25 1 output cascode_gate drain_out}
    {cascode_out1 pfet_01v8 25 1 output cascode_gate drain_out}
    {cascode_in1 pfet_01v8 25 1 iin cascode_gate drain_in}
    {replica pfet_01v8 16 3 replica_top iin vdd}
    {bias pfet_01v8 0.6 6 cascode_gate cascode_gate vdd}
    {cascode_off pfet_01v8 1 0.15 cascode_gate en vdd}
    {enbp pfet_01v8 0.84 0.15 enb en vdd}
    {wakep1 pfet_01v8 0.42 8 wakemid enb vdd}
    {wakep0 pfet_01v8 0.42 8 wake enb wakemid}
    {readybp pfet_01v8 0.42 0.15 readyb wake vdd}
    {output_switch pfet_01v8 4 0.15 output readyb iout}
}
set lower_devices {
    {sink_diode nfet_01v8 10 2 replica replica vss}
    {sink nfet_01v8 10 2 cascode_gate replica vss}
    {replica_cut nfet_01v8 1 0.15 replica_top en replica}
    {clamp nfet_01v8 4 1 iin enb vss}
    {enbn nfet_01v8 0.42 0.15 enb en vss}
    {waken nfet_01v8 0.42 0.15 wake enb vss}
    {readybn nfet_01v8 0.42 0.15 readyb wake vss}
    {dump nfet_01v8 0.42 2 output readyb vss}
}

# channel order, lowest track first
set track_order {
    drain_out drain_in iin vdd cascode_gate output replica replica_top vss en enb wake wakemid readyb
}
set left_ports {vdd vss iin en}
set tracks 10

# assembly
load empico_mirror
set ends {}
set terminals {}

set lower_edge 0.0
set upper_edge [expr {$lower_edge + 0.8 + 0.8*$tracks + 0.4}]
set pair_bounds [place_row [pair_row $pair_upper 0] $upper_edge -1 1.0]
place_row [pair_row $pair_lower 4] $lower_edge 1 1.0
set pair_end [lindex $pair_bounds end]
set upper_bounds [place_row $upper_devices $upper_edge -1 $pair_end {iout}]
set row_end [lindex $upper_bounds end]
set nfet_start [expr {$pair_end + 1.5}]
place_row $lower_devices $lower_edge 1 [expr {$nfet_start + 0.6}]

# taps and wells: the pair's lower row sits in its own arm of the upper row's nwell, with an
# ntap row below it; the nfets get a ptap row
set upper_tallest 0
foreach device $upper_devices { set upper_tallest [expr {max($upper_tallest, [lindex $device 2])}] }
set ntap_y [expr {$upper_edge + $upper_tallest + 2.0}]
tap_row n 0.0 $row_end $ntap_y
via1 0.4 [expr {$ntap_y + 0.25}]
via2 0.4 [expr {$ntap_y + 0.25}]
via3 0.4 [expr {$ntap_y + 0.25}]
rect m3 0.2 [expr {$ntap_y - 0.1}] 0.6 [expr {$ntap_y + 0.6}]
drop vdd 0.4 [expr {$ntap_y + 0.25}] m4

set pair_tap_y [expr {$lower_edge - 2.35 - 20.0}]
tap_row n 0.0 $pair_end $pair_tap_y
via1 0.4 [expr {$pair_tap_y + 0.25}]
drop vdd 0.4 [expr {$pair_tap_y + 0.25}] m2

set ptap_y [expr {$lower_edge - 2.35 - 10.0}]
tap_row p $nfet_start $row_end $ptap_y
via1 [expr {$nfet_start + 0.4}] [expr {$ptap_y + 0.25}]
drop vss [expr {$nfet_start + 0.4}] [expr {$ptap_y + 0.25}] m2

# pdiff must lie within 15 um of an ntap (LU.3): the tall pfets get an ntap strip in every gap,
# and the short ones a row above them, tied to the strip after the replica
set replica_end [lindex $upper_bounds 5]
foreach x [concat [lrange $pair_bounds 1 end] [lrange $upper_bounds 1 5]] {
    tap_strip $x [expr {$upper_edge + 1.0}] [expr {$ntap_y + 0.5}]
}
foreach x [lrange $pair_bounds 1 end-1] {
    tap_strip $x $pair_tap_y [expr {$lower_edge - 1.0}]
}
set short_tap_y [expr {$upper_edge + 6.0}]
tap_row n [expr {$replica_end + 0.4}] $row_end $short_tap_y
rect nsubdiff [expr {$replica_end - 0.25}] $short_tap_y [expr {$replica_end + 0.6}] [expr {$short_tap_y + 0.5}]
rect li [expr {$replica_end - 0.15}] [expr {$short_tap_y + 0.08}] [expr {$replica_end + 0.6}] [expr {$short_tap_y + 0.42}]

rect nwell -0.3 [expr {$upper_edge - 0.3}] [expr {$row_end + 0.3}] [expr {$ntap_y + 0.8}]
rect nwell -0.3 [expr {$pair_tap_y - 0.3}] [expr {$pair_end + 0.3}] $upper_edge

# wake timer mim over the short pfets at the upper row's right, bottom plate on vss; each
# plate drops on metal4 at an x clear of the row's own stubs
set cap_side 13.0
set cap_x [expr {$row_end - $cap_side - 4.0}]
set cap_y [expr {$upper_edge + 8.0}]
rect m3 [expr {$cap_x-0.2}] [expr {$cap_y-0.2}] [expr {$cap_x+$cap_side+0.2}] [expr {$cap_y+$cap_side+0.2}]
rect mimcap $cap_x $cap_y [expr {$cap_x+$cap_side}] [expr {$cap_y+$cap_side}]
rect mimcc [expr {$cap_x+0.2}] [expr {$cap_y+0.2}] [expr {$cap_x+$cap_side-0.2}] [expr {$cap_y+$cap_side-0.2}]
rect m4 [expr {$cap_x+0.195}] [expr {$cap_y+0.195}] [expr {$cap_x+$cap_side-0.195}] [expr {$cap_y+$cap_side-0.195}]
set iout_x [lindex [dict get $terminals iout] 0]
set top_drop [clear_x [expr {$cap_x + 0.6}] [expr {$cap_x + $cap_side - 0.6}] [list $iout_x]]
drop wake $top_drop [expr {$cap_y + 0.6}] m4
set bottom_drop [clear_x [expr {$cap_x + 0.6}] [expr {$cap_x + $cap_side - 0.6}] [list $iout_x $top_drop]]
rect m3 [expr {$bottom_drop-0.3}] [expr {$cap_y-1.4}] [expr {$bottom_drop+0.3}] [expr {$cap_y-0.2}]
via3 $bottom_drop [expr {$cap_y-1.0}]
drop vss $bottom_drop [expr {$cap_y-1.0}] m4

# left ports reach the cell's edge on their tracks
set left_edge -0.3
set right_edge [expr {$row_end + 0.3}]
foreach net $left_ports { lappend ends [list $net [expr {$left_edge + 0.2}] 0 edge] }

# channel: each net on one metal3 track; nets whose spans are apart share a track
set spans {}
foreach net $track_order {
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

set rows {}
for {set row 0} {$row < $tracks} {incr row} { lappend rows {} }
set track_of {}
foreach net $track_order {
    lassign [dict get $spans $net] low high
    set chosen -1
    for {set row 0} {$row < $tracks} {incr row} {
        set free 1
        foreach span [lindex $rows $row] {
            lassign $span other_low other_high
            if {$low < $other_high + 2.0 && $high > $other_low - 2.0} { set free 0 }
        }
        if {$free} { set chosen $row; break }
    }
    if {$chosen < 0} { error "no free track for $net among $tracks" }
    lset rows $chosen [concat [lindex $rows $chosen] [list [list $low $high]]]
    dict set track_of $net $chosen
}

foreach net $track_order {
    set track_y [expr {$lower_edge + 0.8 + 0.8*[dict get $track_of $net]}]
    lassign [dict get $spans $net] low high
    foreach end $ends {
        lassign $end name x y layer
        if {$name ne $net} continue
        if {$layer eq "m2"} {
            rect m2 [expr {$x-0.15}] [expr {min($y,$track_y)-0.15}] [expr {$x+0.15}] [expr {max($y,$track_y)+0.15}]
            via2 $x $track_y
        } elseif {$layer eq "m4"} {
            rect m4 [expr {$x-0.15}] [expr {min($y,$track_y)-0.15}] [expr {$x+0.15}] [expr {max($y,$track_y)+0.15}]
            via3 $x $track_y
        }
    }
    rect m3 [expr {$low-0.2}] [expr {$track_y-0.2}] [expr {$high+0.8}] [expr {$track_y+0.2}]
    if {[lsearch -exact $left_ports $net] < 0} { name_net $net metal3 [expr {$high+0.5}] $track_y }
}

# ports, in the order of the schematic; iout leaves the output switch on metal4 at the upper
# row's edge, toward the core
foreach net $left_ports {
    set track_y [expr {$lower_edge + 0.8 + 0.8*[dict get $track_of $net]}]
    edge_port $net metal3 $left_edge [expr {$track_y-0.2}] [expr {$left_edge+0.4}] [expr {$track_y+0.2}]
}
rect m4 [expr {$iout_x-0.2}] [expr {$upper_edge-0.2}] $right_edge [expr {$upper_edge+0.2}]
edge_port iout metal4 [expr {$right_edge-0.4}] [expr {$upper_edge-0.2}] $right_edge [expr {$upper_edge+0.2}]

select top cell
set bounds [lmap value [box values] {expr {$value*0.005}}]
if {abs([lindex $bounds 0] - $left_edge) > 0.001 || abs([lindex $bounds 2] - $right_edge) > 0.001} {
    error "ports off the cell's edge: bounding box $bounds"
}
puts "bounding box [lmap value $bounds {format %.3f $value}]"
save empico_mirror
gds write empico_mirror
quit -noprompt
