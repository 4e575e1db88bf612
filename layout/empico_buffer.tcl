# empico_buffer layout, drawn in batch by 'make layout' from build/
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

proc name_net {name layer x y {port 0}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name FreeSans 0.1um 0 0 0 c $layer
    if {$port} { port make }
}

# transistor by its gate's x and its diffusion's bottom edge
# The generator puts the cell's lower left corner at the box. Only the gate pad toward the other
# row is drawn, so the source strips can run past the device's far end to the taps.
proc fet {name model w gate_x bottom} {
    if {[string index $model 0] eq "n"} {
        set corner_x [expr {$gate_x - 0.365}]
        set corner_y [expr {$bottom - 0.13}]
        set pads {botc 0}
    } else {
        set corner_x [expr {$gate_x - 0.545}]
        set corner_y [expr {$bottom - 0.5}]
        set pads {topc 0}
    }
    box [format %.3fum $corner_x] [format %.3fum $corner_y] [format %.3fum $corner_x] [format %.3fum $corner_y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l 0.15 nf 1 guard 0 {*}$pads
    select clear
}

proc tap_row {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psubdiff; set contact psc } else { set diff nsubdiff; set contact nsc }
    rect $diff $x1 $y $x2 [expr {$y+0.5}]
    rect $contact [expr {$x1+0.15}] [expr {$y+0.165}] [expr {$x2-0.15}] [expr {$y+0.335}]
    rect li $x1 [expr {$y+0.08}] $x2 [expr {$y+0.42}]
    rect mcon [expr {$x1+0.15}] [expr {$y+0.165}] [expr {$x2-0.15}] [expr {$y+0.335}]
    rect m1 $x1 [expr {$y+0.1}] $x2 [expr {$y+0.4}]
}

# drain of an nfet and a pfet on one gate column, joined by a metal1 loop on the right
proc drain_loop {gate_x nfet_y pfet_y} {
    set inner [expr {$gate_x + 0.105}]
    set outer [expr {$gate_x + 0.9}]
    rect m1 $inner [expr {$nfet_y-0.13}] $outer [expr {$nfet_y+0.13}]
    rect m1 $inner [expr {$pfet_y-0.13}] $outer [expr {$pfet_y+0.13}]
    rect m1 [expr {$outer-0.26}] [expr {$nfet_y-0.13}] $outer [expr {$pfet_y+0.13}]
}

# floor plan
set width 3.9
set height 6.1
set first_x 0.9
set second_x 2.5
set nfet_bottom 1.0
set pfet_bottom 3.2
set port_y 2.25
set ptap_y 0.13
set ntap_y 5.3

load empico_buffer

# devices
fet mn1 nfet_01v8 0.42 $first_x $nfet_bottom
fet mp1 pfet_01v8 0.84 $first_x $pfet_bottom
fet mn2 nfet_01v8 0.84 $second_x $nfet_bottom
fet mp2 pfet_01v8 1.68 $second_x $pfet_bottom

# taps and well
tap_row p 0.13 [expr {$width-0.13}] $ptap_y
tap_row n 0.3 [expr {$width-0.3}] $ntap_y
rect nwell 0.0 [expr {$pfet_bottom-0.5}] $width $height

# sources on the left of each gate, out to the taps
foreach gate_x [list $first_x $second_x] w {0.42 0.84} {
    rect m1 [expr {$gate_x-0.335}] [expr {$ptap_y+0.1}] [expr {$gate_x-0.105}] [expr {$nfet_bottom+$w}]
}
foreach gate_x [list $first_x $second_x] {
    rect m1 [expr {$gate_x-0.335}] $pfet_bottom [expr {$gate_x-0.105}] [expr {$ntap_y+0.4}]
}

# first stage: in on a gate column between the pads, mid on the drain loop
rect m1 [expr {$first_x-0.145}] [expr {$nfet_bottom+0.42+0.16}] [expr {$first_x+0.145}] [expr {$pfet_bottom-0.205}]
via1 $first_x $port_y
via2 $first_x $port_y
drain_loop $first_x [expr {$nfet_bottom+0.21}] [expr {$pfet_bottom+0.42}]

# second stage: mid across to its gate column, out on its drain loop
rect m1 [expr {$second_x-0.145}] [expr {$nfet_bottom+0.84+0.16}] [expr {$second_x+0.145}] [expr {$pfet_bottom-0.205}]
rect m1 [expr {$first_x+0.64}] [expr {$port_y+0.1}] [expr {$second_x+0.145}] [expr {$port_y+0.36}]
drain_loop $second_x [expr {$nfet_bottom+0.42}] [expr {$pfet_bottom+0.84}]
set out_x [expr {$second_x+0.77}]
via1 $out_x $port_y
via2 $out_x $port_y

# ports on metal3 at the cell's edges
# The p tap row keeps 0.13 um from the edges, so that its implant ends on the boundary.
rect m3 0.0 [expr {$port_y-0.2}] [expr {$first_x+0.2}] [expr {$port_y+0.2}]
rect m3 [expr {$out_x-0.2}] [expr {$port_y-0.2}] $width [expr {$port_y+0.2}]
rect m3 0.0 0.0 $width [expr {$ptap_y+0.5}]
rect m3 0.0 $ntap_y $width $height
foreach x [list [expr {$first_x+0.4}] [expr {$width-0.6}]] {
    via1 $x [expr {$ptap_y+0.25}]
    via2 $x [expr {$ptap_y+0.25}]
    via1 $x [expr {$ntap_y+0.25}]
    via2 $x [expr {$ntap_y+0.25}]
}
name_net in metal3 0.2 $port_y 1
name_net out metal3 [expr {$width-0.2}] $port_y 1
name_net vss metal3 [expr {$width/2.0}] [expr {$ptap_y+0.25}] 1
name_net vdd metal3 [expr {$width/2.0}] [expr {$ntap_y+0.4}] 1

select top cell
save empico_buffer
gds write empico_buffer
quit -noprompt
