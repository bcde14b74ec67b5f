# fbb_dac layout: one row of string segments with a dummy at each end, the pass-gate tree below it

# sizes, as in the schematic
set segment_l 4.2
set segments 16
set pass_w 4
set pass_l 0.15
set inv_wp 1
set inv_wn 0.5

# helpers
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# A via of the kit's own drawing routine, centred on x y.
proc via {kind x y {w 0.4} {h 0.4}} {
    box values [um [expr {$x - $w/2}]] [um [expr {$y - $h/2}]] [um [expr {$x + $w/2}]] [um [expr {$y + $h/2}]]
    sky130::${kind}_draw
}

# A generated device centred on x y (every cell used here is symmetric about its origin).
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [lmap v [box values] {magic::i2u $v}] x0 y0 x1 y1
    move to [um [expr {$x - ($x1 - $x0) / 2}]] [um [expr {$y - ($y1 - $y0) / 2}]]
    select clear
}

# via1 on a 0.23 um source or drain column, with its extra enclosure above and below
proc via1_column {x y {h 0.26}} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - $h/2}]] [um [expr {$x + 0.13}]] [um [expr {$y + $h/2}]]
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    paint m2
}

# m1 column up to m3 at x y
proc stack {x y} {
    via1_column $x $y
    via via2 $x $y 0.28 0.28
}

# an mcon on a 0.17 um li ring
proc ring_contact {x y {vertical 0}} {
    if {$vertical} {
        box values [um [expr {$x - 0.085}]] [um [expr {$y - 0.3}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.3}]]
    } else {
        box values [um [expr {$x - 0.3}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.3}]] [um [expr {$y + 0.085}]]
    }
    sky130::mcon_draw
}

drc off
load fbb_dac
cellname delete (UNNAMED)

# string row
# Index 0 and 17 are dummies. Segment k sits at index k + 1 and the segments alternate in
# direction, so tap k is joined at the top for even k and at the bottom for odd k.
set pitch 1.17
set count [expr {$segments + 2}]
place XR sky130_fd_pr__res_high_po_0p69 [expr {($count - 1) * $pitch / 2}] 0 l $segment_l nx $count guard 1
set head_in 2.045
set head_out 4.15
set ring_y 4.745
set ring_x -0.91
proc head {i} { return [expr {$i * $::pitch}] }

# joints on m1 across two heads, the upper end of the dummies and segment 0's lower end on the ring
for {set k 0} {$k < $segments - 1} {incr k} {
    set side [expr {$k % 2 ? -1 : 1}]
    rect m1 [expr {[head [expr {$k + 1}]] - 0.295}] [expr {$side * 3.4}] [expr {[head [expr {$k + 2}]] + 0.295}] [expr {$side * $head_out}]
}
rect m1 [expr {[head $segments] - 0.295}] [expr {-3.4}] [expr {[head $segments] + 0.63}] [expr {-$head_out}]
foreach {i side} [list 0 1 0 -1 [expr {$count - 1}] 1 [expr {$count - 1}] -1 1 -1] {
    set x [head $i]
    rect m1 [expr {$x - 0.2}] [expr {$side * $head_in}] [expr {$x + 0.2}] [expr {$side * ($ring_y + 0.1)}]
    ring_contact $x [expr {$side * $ring_y}]
}

# pass-gate tree
# Each pair is one two-finger device whose fingers share the output column. The generator
# contacts the left finger's gate below the row and the right finger's above it, so bN (the
# complement) runs on an m1 bar under each row and bN itself on one over it.
set level_y [list -8.4 -15.0 -21.6 -28.2]
set centres {}
for {set k 0} {$k < 8} {incr k} { lappend centres [head [expr {2 * $k + 2}]] }
set rows [list $centres]
for {set level 1} {$level < 4} {incr level} {
    set next {}
    foreach {a b} [lindex $rows end] { lappend next [expr {($a + $b) / 2}] }
    lappend rows $next
}
for {set level 0} {$level < 4} {incr level} {
    set y [lindex $level_y $level]
    set index 0
    foreach x [lindex $rows $level] {
        place XS${level}_$index sky130_fd_pr__nfet_01v8_lvt $x $y w $pass_w l $pass_l nf 2 guard 0
        incr index
    }
}

# taps down to level 0 on m3
for {set k 0} {$k < 8} {incr k} {
    set x [lindex $centres $k]
    set y [expr {[lindex $level_y 0] + 1.0}]
    stack [expr {$x - 0.48}] $y
    via via1 [expr {$x - 0.48}] 3.8 0.26 0.26
    via via2 [expr {$x - 0.48}] 3.8 0.28 0.28
    rect m3 [expr {$x - 0.63}] $y [expr {$x - 0.33}] 3.8
    stack [expr {$x + 0.48}] $y
    via via1 [expr {$x + 0.48}] -3.8 0.26 0.26
    via via2 [expr {$x + 0.48}] -3.8 0.28 0.28
    rect m3 [expr {$x + 0.33}] $y [expr {$x + 0.63}] -3.8
}

# each pair's output to the next level's input: m3 down, an m2 jog in the channel, m3 down
for {set level 0} {$level < 3} {incr level} {
    set y [lindex $level_y $level]
    set y_next [lindex $level_y [expr {$level + 1}]]
    set y_jog [expr {($y + $y_next) / 2}]
    set index 0
    foreach x [lindex $rows $level] {
        set parent [lindex $rows [expr {$level + 1}] [expr {$index / 2}]]
        set xt [expr {$parent + ($index % 2 ? 0.48 : -0.48)}]
        stack $x [expr {$y - 1.0}]
        rect m3 [expr {$x - 0.15}] [expr {$y - 1.0}] [expr {$x + 0.15}] $y_jog
        via via2 $x $y_jog 0.28 0.28
        rect m2 $x [expr {$y_jog - 0.15}] $xt [expr {$y_jog + 0.15}]
        via via2 $xt $y_jog 0.28 0.28
        rect m3 [expr {$xt - 0.15}] $y_jog [expr {$xt + 0.15}] [expr {$y_next + 1.0}]
        stack $xt [expr {$y_next + 1.0}]
        incr index
    }
}
set x_out [lindex $rows 3 0]
set y_out [expr {[lindex $level_y 3] - 4.0}]
stack $x_out [expr {[lindex $level_y 3] - 1.0}]
rect m3 [expr {$x_out - 0.15}] [expr {[lindex $level_y 3] - 1.0}] [expr {$x_out + 0.15}] $y_out

# code inverters left of the rows, one a level
# Gates go up on m1 to the bar over the row and drains down on m2 to the bar under it.
set x_p -7.0
set x_n -4.0
set x_vdd -9.0
set x_vss -5.4
for {set level 0} {$level < 4} {incr level} {
    set y [lindex $level_y $level]
    place XIP$level sky130_fd_pr__pfet_01v8 $x_p $y w $inv_wp l 0.15 nf 1 guard 1
    place XIN$level sky130_fd_pr__nfet_01v8 $x_n $y w $inv_wn l 0.15 nf 1 guard 1
    set y_top [expr {$y + 2.275}]
    set y_bottom [expr {$y - 2.275}]
    set x_last [expr {[lindex $rows $level end] + 0.5}]
    rect m1 [expr {$x_p - 0.145}] [expr {$y_top - 0.115}] [expr {$x_last - 0.1}] [expr {$y_top + 0.115}]
    rect m1 [expr {$x_p + 0.22 - 0.13}] [expr {$y_bottom - 0.115}] [expr {$x_last - 0.6}] [expr {$y_bottom + 0.115}]
    foreach {x top} [list $x_p 0.82 $x_n 0.525] {
        rect m1 [expr {$x - 0.145}] [expr {$y + $top}] [expr {$x + 0.145}] $y_top
        # the unused lower gate contact, grown to the least m1 area
        rect m1 [expr {$x - 0.145}] [expr {$y - $top - 0.2}] [expr {$x + 0.145}] [expr {$y - $top + 0.115}]
        set xd [expr {$x + 0.22}]
        via1_column $xd $y
        rect m2 [expr {$xd - 0.13}] [expr {$y_bottom - 0.18}] [expr {$xd + 0.13}] $y
        via1_column $xd $y_bottom
        # source to its ring on li
        rect li [expr {$x - 0.875}] [expr {$y - 0.1}] [expr {$x - 0.15}] [expr {$y + 0.1}]
    }
    rect m1 $x_vdd [expr {$y - 0.15}] [expr {$x_p - 0.15}] [expr {$y + 0.15}]
    via via1 $x_vdd $y 0.3 0.3
    rect m1 $x_vss [expr {$y - 0.15}] [expr {$x_n - 0.15}] [expr {$y + 0.15}]
    via via1 $x_vss $y 0.3 0.3
}

# substrate ring round the tree, tied to the vss trunk
set tree [list 1.0 [expr {[lindex $level_y 3] - 3.2}] [expr {[lindex $centres end] + 1.6}] -5.4]
box values {*}[lmap v $tree {um $v}]
sky130::subconn_guard_draw
set y_tie [expr {([lindex $level_y 0] + [lindex $level_y 1]) / 2}]
ring_contact [lindex $tree 0] $y_tie 1
rect m1 [expr {$x_vss - 0.15}] [expr {$y_tie - 0.15}] [expr {[lindex $tree 0] + 0.1}] [expr {$y_tie + 0.15}]
via via1 $x_vss $y_tie 0.3 0.3

# supply trunks on m2
set y_low [expr {[lindex $level_y 3] - 3.0}]
rect m2 [expr {$x_vdd - 0.2}] $y_low [expr {$x_vdd + 0.2}] [lindex $level_y 0]
rect m2 [expr {$x_vss - 0.2}] $y_low [expr {$x_vss + 0.2}] 0.3
rect m1 [expr {$x_vss - 0.15}] -0.15 [expr {$ring_x + 0.1}] 0.15
via via1 $x_vss 0 0.3 0.3
ring_contact $ring_x 0 1

# ports
proc port_label {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}
select top cell
port_label itop metal3 [expr {[lindex $centres end] + 0.48}] -5.0 1
port_label vout metal3 $x_out [expr {$y_out + 0.3}] 2
for {set level 3} {$level >= 0} {incr level -1} {
    port_label b$level metal1 [expr {$x_p - 0.05}] [expr {[lindex $level_y $level] + 2.275}] [expr {6 - $level}]
}
port_label vdd metal2 $x_vdd [expr {$y_low + 0.3}] 7
port_label vss metal2 $x_vss [expr {$y_low + 0.3}] 8

select top cell
writeall force
gds write fbb_dac
quit -noprompt
