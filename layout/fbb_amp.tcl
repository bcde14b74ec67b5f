# fbb_amp layout: devices in one column with their straps run right onto vertical m3 trunks,
# the MIM capacitors in a column right of the trunks

# sizes, as in the schematic (finger width, length, fingers)
set pair_finger 5
set pair_l 0.25
set pair_nf 160
set pair_rows 4
set ci_side 24.91
set ci_units 4
set ch_side 30
set cc_w 30
set cc_l 18.05
set cc_units 2
set ri_l 25
set ri_segments 8
set rz_l 9.5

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

# via1 on a 0.23 um source or drain column, with its extra enclosure above and below
proc via1_column {x y {h 0.26}} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - $h/2}]] [um [expr {$x + 0.13}]] [um [expr {$y + $h/2}]]
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    paint m2
}

# an mcon on a 0.17 um li strip
proc ring_contact {x y {vertical 0}} {
    if {$vertical} {
        box values [um [expr {$x - 0.085}]] [um [expr {$y - 0.3}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.3}]]
    } else {
        box values [um [expr {$x - 0.3}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.3}]] [um [expr {$y + 0.085}]]
    }
    sky130::mcon_draw
}

# Finger pitch as the generator draws it (it widens the gate slot below 0.185 um).
proc pitch {l} {
    set half [expr {round(max($l, 0.185) / 2.0 * 200) / 200.0}]
    return [expr {2 * $half + 2 * 0.145}]
}

# A generated cell with its left edge at x and its centre at y; returns its bbox.
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [lmap v [box values] {magic::i2u $v}] x0 y0 x1 y1
    move to [um $x] [um [expr {$y - ($y1 - $y0) / 2}]]
    set bbox [lmap v [box values] {magic::i2u $v}]
    select clear
    return $bbox
}

# The same, next in a column that stacks downwards from y = 0; returns the bbox and the centre.
set cursor 0.0
proc stack {name device x margin args} {
    set bbox [place $name $device $x 0 {*}$args]
    set h [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    set y [expr {$::cursor - $margin - $h / 2}]
    set ::cursor [expr {$y - $h / 2 - $margin - 2.0}]
    select cell $name
    move to [um [lindex $bbox 0]] [um [expr {$y - $h / 2}]]
    set bbox [lmap v [box values] {magic::i2u $v}]
    select clear
    return [list $bbox $y]
}

# Every terminal ends in an m2 run at some y towards the trunks; the trunks are drawn last.
set runs {}
proc run {net x y {h 0.3}} {
    lappend ::runs [list $net $x $y $h]
}

# A MOSFET with its gate on the upper contacts and each column net on its own m2 strap.
# colnets names the net of column 0, 1, ... and repeats. The ring is tied to ring_net where
# that net has a strap. Below 1.5 um a finger has room for one strap only, so column 0
# goes down on m3 to the lower ring strip and runs from there.
proc mosfet {name model finger l nf gate colnets ring_net} {
    set pfet [string match *pfet* $model]
    lassign [stack $name $model 0 0 w $finger l $l nf $nf guard 1] bbox y
    set xc [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2}]
    set p [pitch $l]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} { lappend cols [expr {$xc + ($i - $nf / 2.0) * $p}] }
    set x_ring [expr {[lindex $cols end] + 0.57}]
    set offset [expr {$pfet ? 0.32 : 0.275}]
    set y_gate [expr {$y + $finger / 2.0 + $offset}]
    set y_ring [expr {$y - $finger / 2.0 - ($pfet ? 0.83 : 0.785)}]

    # gate bars over both rows of contacts; only the upper one is run out
    set f0 [expr {$xc - ($nf - 1) * $p / 2}]
    set f1 [expr {$xc + ($nf - 1) * $p / 2}]
    rect m1 [expr {$f0 - 0.145}] [expr {$y_gate - 0.115}] [expr {$f1 + 0.145}] [expr {$y_gate + 0.115}]
    set y_lower [expr {2 * $y - $y_gate}]
    rect m1 [expr {$f0 - 0.185}] [expr {$y_lower - 0.115}] [expr {$f1 + 0.185}] [expr {$y_lower + 0.115}]
    via via1 $f1 $y_gate 0.26 0.26
    run $gate $f1 $y_gate

    # column nets
    set nets {}
    foreach net $colnets { if {$net ni $nets} { lappend nets $net } }
    set count [llength $colnets]
    if {$finger < 1.5} {
        set x0 [lindex $cols 0]
        set x1 [lindex $cols 1]
        via1_column $x1 [expr {$y - 0.03}]
        run [lindex $colnets 1] $x1 [expr {$y - 0.03}]
        via1_column $x0 $y
        via via2 $x0 $y 0.28 0.28
        rect m3 [expr {$x0 - 0.15}] $y_ring [expr {$x0 + 0.15}] $y
        if {[lindex $colnets 0] eq $ring_net} {
            ring_contact $x0 $y_ring
            via via1 $x0 $y_ring 0.26 0.26
        }
        via via2 $x0 $y_ring 0.28 0.28
        run [lindex $colnets 0] $x0 $y_ring
        return
    }
    set span [expr {$finger / 2.0 - 0.4}]
    set n [llength $nets]
    set k 0
    foreach net $nets {
        set ys [expr {$n == 1 ? $y : $y + $span - 2 * $span * $k / ($n - 1)}]
        set first ""
        for {set i 0} {$i <= $nf} {incr i} {
            if {[lindex $colnets [expr {$i % $count}]] eq $net} {
                via1_column [lindex $cols $i] $ys
                if {$first eq ""} { set first [lindex $cols $i] }
            }
        }
        run $net [expr {$first - 0.13}] $ys 0.4
        if {$net eq $ring_net} {
            ring_contact $x_ring $ys 1
            via via1 $x_ring $ys 0.26 0.26
        }
        incr k
    }
}

drc off
load fbb_amp
cellname delete (UNNAMED)

# pfet mirrors and the start-up switches on vdd wells
mosfet XMPB sky130_fd_pr__pfet_01v8 8 0.35 20 pbias {vdd pbias} vdd
mosfet XMPU sky130_fd_pr__pfet_01v8 8 0.35 20 pbias {vdd out} vdd
mosfet XMPT sky130_fd_pr__pfet_01v8 8 0.35 2 pbias {vdd tail} vdd
mosfet XMPO sky130_fd_pr__pfet_01v8 4 0.15 1 en {vdd pbias} vdd
mosfet XMPH sky130_fd_pr__pfet_01v8 1 0.5 1 en {vdd hold} vdd
mosfet XMPW sky130_fd_pr__pfet_01v8 0.42 20 1 vss {vdd hold} vdd
mosfet XMPE sky130_fd_pr__pfet_01v8 2 0.5 1 en_n {vdd pre} vdd
mosfet XMPI sky130_fd_pr__pfet_01v8 0.42 0.5 1 en {vdd en_n} vdd

# input pair, common centroid in its own n-well tied to tail
# Units of two fingers share a drain column and run A B B A along each row, so both halves have
# their centroid at the row's centre. The generator contacts odd fingers below the row and even
# fingers above it, so each side carries both gates. XMP1's (inf) are lifted to an m2 line
# outside the contacts, XMP2's (inn) join on an m3 line over them.
set row_nf [expr {2 * $pair_nf / $pair_rows}]
set p [pitch $pair_l]
for {set row 0} {$row < $pair_rows} {incr row} {
    lassign [stack XP$row sky130_fd_pr__pfet_01v8 0 1.2 w $pair_finger l $pair_l nf $row_nf guard 1] bbox y
    set xc [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2}]
    set x_ring [expr {$xc + $row_nf * $p / 2 + 0.57}]
    set y_d1 [expr {$y + $pair_finger / 4.0}]
    set y_d2 [expr {$y - $pair_finger / 4.0}]
    set firsts {}
    for {set i 0} {$i <= $row_nf} {incr i} {
        set x [expr {$xc + ($i - $row_nf / 2.0) * $p}]
        if {$i % 2 == 0} {
            via1_column $x $y
        } elseif {(($i - 1) / 2) % 4 in {0 3}} {
            via1_column $x $y_d1
        } else {
            via1_column $x $y_d2
        }
    }
    set x_first [expr {$xc - $row_nf * $p / 2 - 0.13}]
    run tail $x_first $y 0.4
    run d1 $x_first $y_d1 0.4
    run d2 $x_first $y_d2 0.4
    ring_contact $x_ring $y 1
    via via1 $x_ring $y 0.26 0.26

    foreach side {1 -1} {
        set y_contact [expr {$y + $side * ($pair_finger / 2.0 + 0.32)}]
        set y_line [expr {$y_contact + $side * 1.2}]
        set a_first ""
        set b_first ""
        for {set f 1} {$f <= $row_nf} {incr f} {
            if {($f % 2 == 0) != ($side == 1)} continue
            set x [expr {$xc + ($f - ($row_nf + 1) / 2.0) * $p}]
            if {(($f - 1) / 2) % 4 in {0 3}} {
                rect m1 [expr {$x - 0.145}] [expr {min($y_contact, $y_line)}] [expr {$x + 0.145}] [expr {max($y_contact, $y_line)}]
                via via1 $x $y_line 0.26 0.26
                if {$a_first eq ""} { set a_first $x }
            } else {
                via via1 $x $y_contact 0.26 0.26
                via via2 $x $y_contact 0.28 0.28
                if {$b_first eq ""} { set b_first $x }
            }
        }
        run inf [expr {$a_first - 0.13}] $y_line
        set x_b [expr {$x_ring + 1.0}]
        rect m3 $b_first [expr {$y_contact - 0.15}] $x_b [expr {$y_contact + 0.15}]
        via via2 $x_b $y_contact 0.28 0.28
        run inn $x_b $y_contact
    }
}

# mirror load, common centroid: one four-finger device, XMN3's drains at both ends and XMN4's
# in the middle, so the columns run d2 vss d1 vss d2 and all four gates are d2
mosfet XMN34 sky130_fd_pr__nfet_01v8_lvt 10 1 4 d2 {d2 vss d1 vss} vss

# output stage and bias
mosfet XMN5 sky130_fd_pr__nfet_01v8_lvt 20 1 30 d1 {vss out} vss
mosfet XMNB sky130_fd_pr__nfet_01v8_lvt 5 4 4 ib {vss ib} vss
mosfet XMNS sky130_fd_pr__nfet_01v8_lvt 5 4 4 ib {vss pbias} vss
mosfet XMCL sky130_fd_pr__nfet_01v8 5 0.5 2 hold {vss out} vss

# start-up hold, clamps and the en inverter
mosfet XMNH sky130_fd_pr__nfet_01v8_lvt 1 4 1 ib {vss hold} vss
mosfet XMNP sky130_fd_pr__nfet_01v8_lvt 1 0.5 1 hold {d1 pre} vss
mosfet XMCI sky130_fd_pr__nfet_01v8 1 1 1 hold {vss inf} vss
mosfet XMNI sky130_fd_pr__nfet_01v8 0.42 0.5 1 en {vss en_n} vss

# resistors, upper heads first
proc heads {l} { return [list [expr {$l / 2.0 + 1.0}] [expr {-$l / 2.0 - 1.0}]] }
lassign [stack XRZ sky130_fd_pr__res_high_po_0p69 0 0 l $rz_l guard 1] bbox y
set x [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2}]
lassign [heads $rz_l] top bottom
via via1 $x [expr {$y + $top}] 0.26 0.26
run d1 $x [expr {$y + $top}]
via via1 $x [expr {$y + $bottom}] 0.26 0.26
run nz $x [expr {$y + $bottom}]

# RI in segments that alternate in direction: inp enters segment 0 from below and inf leaves
# the last one below, on the two ends of the lower heads.
lassign [stack XRI sky130_fd_pr__res_high_po_0p35 0 0 l $ri_l nx $ri_segments guard 1] bbox y
set xc [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2}]
set rp 0.83
lassign [heads $ri_l] top bottom
for {set k 0} {$k < $ri_segments - 1} {incr k} {
    set side [expr {$k % 2 ? $bottom : $top}]
    set x [expr {$xc + ($k - ($ri_segments - 1) / 2.0) * $rp}]
    rect m1 [expr {$x - 0.15}] [expr {$y + $side - 0.6}] [expr {$x + $rp + 0.15}] [expr {$y + $side + 0.6}]
}
set x_in [expr {$xc - ($ri_segments - 1) / 2.0 * $rp}]
set x_out [expr {$xc + ($ri_segments - 1) / 2.0 * $rp}]
via via1 $x_in [expr {$y + $bottom - 0.6}] 0.26 0.26
run inp $x_in [expr {$y + $bottom - 0.6}]
via via1 $x_out [expr {$y + $bottom + 0.6}] 0.26 0.26
run inf $x_out [expr {$y + $bottom + 0.6}]
set y_bottom $cursor

# trunks
set order {vdd pbias en en_n pre hold tail d1 d2 out nz inf inn inp ib vss}
set x_trunk0 48.0
foreach {net} $order {
    set trunk_x($net) [expr {$x_trunk0 + [lsearch $order $net] * 1.0}]
}
set x_caps [expr {$x_trunk0 + [llength $order] + 2.0}]

# capacitors, each top plate straight to its trunk on m4 and the bottom plate's m4 strip
# down past the unit and back under it
set cursor 0.0
proc cap {name w l top bottom} {
    lassign [stack $name sky130_fd_pr__cap_mim_m3_1 $::x_caps 0.5 w $w l $l] bbox y
    lassign $bbox x0 y0 x1 y1
    rect m4 $::trunk_x($top) [expr {$y - 0.4}] [expr {$x0 + 1.0}] [expr {$y + 0.4}]
    via via3 $::trunk_x($top) $y 0.32 0.32
    lappend ::cap_pins [list $top $y]
    set y_strap [expr {$y0 - 1.3}]
    rect m4 [expr {$x1 - 0.48}] [expr {$y_strap - 0.25}] $x1 [expr {$y0 + 1.0}]
    rect m4 $::trunk_x($bottom) [expr {$y_strap - 0.25}] $x1 [expr {$y_strap + 0.25}]
    via via3 $::trunk_x($bottom) $y_strap 0.32 0.32
    lappend ::cap_pins [list $bottom $y_strap]
}
set cap_pins {}
for {set k 1} {$k <= $ci_units} {incr k} { cap XCI$k $ci_side $ci_side inf vss }
cap XCH $ch_side $ch_side hold vdd
for {set k 1} {$k <= $cc_units} {incr k} { cap XCC$k $cc_w $cc_l nz out }

# runs onto the trunks
foreach r $runs {
    lassign $r net x y h
    set xt $trunk_x($net)
    rect m2 $x [expr {$y - $h / 2}] [expr {$xt + 0.2}] [expr {$y + $h / 2}]
    via via2 $xt $y 0.28 0.28
    lappend pins($net) $y
}
foreach r $cap_pins {
    lassign $r net y
    lappend pins($net) $y
}
foreach net $order {
    set ys [lsort -real $pins($net)]
    set xt $trunk_x($net)
    rect m3 [expr {$xt - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$xt + 0.2}] [expr {[lindex $ys end] + 0.3}]
}

# ports
proc port_label {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}
select top cell
set index 1
foreach net {inp inn out ib en vdd vss} {
    port_label $net metal3 $trunk_x($net) [lindex [lsort -real $pins($net)] 0] $index
    incr index
}

select top cell
writeall force
gds write fbb_amp
quit -noprompt
