# lna_buf layout: source follower on the tank, its sink mirror interdigitated with the diode

# sizes, as in the schematic (total gate width in um)
set finger 5.0
set mirror_l 1.0
set diode_fingers 4
set sink_fingers 19
set follower_w 60
set follower_l 0.15
set follower_nf 12
set replica_w 13
set replica_l 0.15
set replica_nf 2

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

proc bbox_of {name} {
    select cell $name
    set bbox [lmap v [box values] {magic::i2u $v}]
    select clear
    return $bbox
}

proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to [um $x] [um $y]
    return [bbox_of $name]
}

# A copy of a generated cell with its diffusion centred at y = 0. The gate contact on one side
# makes the cell taller there, by h - finger - 0.26.
proc place_row {cell x top_contact finger} {
    box values [um $x] 0 [um $x] 0
    set name [getcell $cell]
    lassign [bbox_of $name] x0 y0 x1 y1
    set h [expr {$y1 - $y0}]
    set y [expr {$top_contact ? -0.13 - $finger / 2.0 : 0.13 + $finger / 2.0 - $h}]
    select cell $name
    move to [um $x] [um $y]
    return [expr {$x + ($x1 - $x0) / 2}]
}

proc via1_column {x y h} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - $h/2}]] [um [expr {$x + 0.13}]] [um [expr {$y + $h/2}]]
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    paint m2
}

# Finger pitch as the generator draws it (it widens the gate slot below 0.185 um).
proc pitch {l} {
    set half [expr {round(max($l, 0.185) / 2.0 * 200) / 200.0}]
    return [expr {2 * $half + 2 * 0.145}]
}

# Gate bars on m1 above and below a multi-finger device, each lifted to m2 at the end nearer x_gate.
# Drains (odd columns) go to an m2 strap near the top of the fingers (to x_high), sources (even) to
# one near the bottom (to x_low).
proc strap {bbox finger l nf x_gate x_high x_low} {
    lassign $bbox x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2}]
    set yc [expr {($y0 + $y1) / 2}]
    set p [pitch $l]
    set xa [expr {$xc - $nf * $p / 2}]
    set xb [expr {$xc + $nf * $p / 2}]
    set f [expr {$finger / 2.0}]
    set x_lift [expr {$x_gate < $xc ? $xa + 0.25 : $xb - 0.25}]
    foreach side {1 -1} {
        set y [expr {$yc + $side * ($f + 0.305)}]
        rect m1 $xa [expr {$y - 0.145}] $xb [expr {$y + 0.145}]
        via via1 $x_lift $y 0.5 0.26
        rect m2 $x_gate [expr {$y - 0.18}] [expr {$x_lift + ($x_gate < $xc ? 0.25 : -0.25)}] [expr {$y + 0.18}]
    }
    set h 0.8
    set y_high [expr {$yc + $f - 0.3 - $h / 2}]
    set y_low [expr {$yc - $f + 0.3 + $h / 2}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xa + $k * $p}]
        via via1 $x [expr {$k % 2 ? $y_high : $y_low}] 0.26 [expr {$h - 0.1}]
    }
    rect m2 [expr {min($xa, $x_high)}] [expr {$y_high - $h / 2}] [expr {max($xb, $x_high)}] [expr {$y_high + $h / 2}]
    rect m2 [expr {min($xa, $x_low)}] [expr {$y_low - $h / 2}] [expr {max($xb, $x_low)}] [expr {$y_low + $h / 2}]
    return [list $y_high $y_low [expr {$yc + $f + 0.305}] [expr {$yc - $f - 0.305}]]
}

drc off
load lna_buf
cellname delete (UNNAMED)

# mirror row
# Single-finger devices at one pitch, the diode's fingers spread evenly through the sink's, with a
# dummy at each end. Every active finger is contacted above the row, where ib's bar joins them,
# and the dummies below, where they meet vss.
set f [expr {$finger / 2.0}]
set active [expr {$diode_fingers + $sink_fingers}]
set diode_at {}
for {set k 0} {$k < $diode_fingers} {incr k} {
    lappend diode_at [expr {1 + round(($k + 0.5) * $active / double($diode_fingers) - 0.5)}]
}
set top_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $finger l $mirror_l nf 1 guard 0 topc 1 botc 0 viasrc -30 viadrn +30]
set bottom_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $finger l $mirror_l nf 1 guard 0 topc 0 botc 1 viasrc -30 viadrn +30]
set row_x0 2.0
set row_pitch 1.9
set sd [expr {[pitch $mirror_l] / 2}]
set row {}
for {set i 0} {$i <= $active + 1} {incr i} {
    if {$i == 0 || $i == $active + 1} {
        set kind dummy
    } elseif {$i in $diode_at} {
        set kind diode
    } else {
        set kind sink
    }
    set xc [place_row [expr {$kind eq "dummy" ? $bottom_cell : $top_cell}] [expr {$row_x0 + $i * $row_pitch}] [expr {$kind ne "dummy"}] $finger]
    lappend row [list $kind $xc]
}
set row_x1 [expr {[lindex $row end 1] + 0.8}]

# row wiring: sources down to vss on m2, diode drains up to xb on m2, sink drains to out on m3
# The cells keep the sources' m1 on the lower 30% of each finger and the drains' on the upper 30%,
# so that no drain column runs beside a source column. Full-height columns gave out 34 fF to vss
# in the extraction, against 13 fF this way.
set y_vss [expr {-$f - 1.1}]
set y_pad [expr {$f + 0.305}]
set y_xb [expr {$f + 1.1}]
set via_h 0.8
set y_drain [expr {$f - 0.3 - $via_h / 2}]
set y_source [expr {-$y_drain}]
set sink_at {}
set diode_x {}
foreach device $row {
    lassign $device kind xc
    set xs [expr {$xc - $sd}]
    set xd [expr {$xc + $sd}]
    via via1 $xs $y_source 0.26 [expr {$via_h - 0.1}]
    via via1 $xd $y_drain 0.26 [expr {$via_h - 0.1}]
    rect m2 [expr {$xs - 0.13}] [expr {$y_vss - 0.3}] [expr {$xs + 0.13}] [expr {$y_source + $via_h / 2}]
    switch $kind {
        sink {
            via via2 $xd $y_drain 0.28 0.28
            lappend sink_at $xc
        }
        diode {
            rect m2 [expr {$xd - 0.13}] [expr {$y_drain - $via_h / 2}] [expr {$xd + 0.13}] [expr {$y_xb + 0.15}]
            lappend diode_x $xd
        }
        dummy {
            via via1 $xc [expr {-$y_pad}] 0.26 0.26
            rect m2 [expr {$xs - 0.13}] [expr {$y_vss - 0.3}] [expr {$xd + 0.13}] [expr {$y_drain + $via_h / 2}]
        }
    }
}

# ib: every active gate on one m1 bar above the row
set ib_x0 [expr {[lindex $row 1 1] - 0.5}]
set ib_x1 [expr {[lindex $row end-1 1] + 0.5}]
rect m1 $ib_x0 [expr {$y_pad - 0.145}] $ib_x1 [expr {$y_pad + 0.145}]

# substrate ring on vss around the row
set y_ring [expr {$y_xb + 1.0}]
set ring [list [expr {$row_x0 - 1.4}] $y_vss [expr {$row_x1 + 1.4}] $y_ring]
box values {*}[lmap v $ring {um $v}]
sky130::subconn_guard_draw
box values [um [expr {[lindex $ring 0] + 0.6}]] [um [expr {$y_vss - 0.085}]] [um [expr {[lindex $ring 2] - 0.6}]] [um [expr {$y_vss + 0.085}]]
sky130::mcon_draw
box values [um [expr {[lindex $ring 0] + 0.6}]] [um [expr {$y_vss - 0.13}]] [um [expr {[lindex $ring 2] - 0.6}]] [um [expr {$y_vss + 0.13}]]
paint via1
rect m2 [lindex $ring 0] [expr {$y_vss - 0.3}] [lindex $ring 2] [expr {$y_vss + 0.3}]

# follower over the middle of the row, the replica to its right
# The follower's source strap sits at the foot of its fingers, right above the row's out bar.
set y_dev [expr {$y_ring + 1.5}]
set x_mid [expr {([lindex $row 0 1] + [lindex $row end 1]) / 2}]
set follower [place XMF sky130_fd_pr__nfet_01v8 0 $y_dev w [expr {$follower_w / double($follower_nf)}] l $follower_l nf $follower_nf guard 1 viagl 100 viagr 100 viasrc -30 viadrn +30]
set follower_width [expr {[lindex $follower 2] - [lindex $follower 0]}]
select cell XMF
move to [um [expr {$x_mid - $follower_width / 2}]] [um $y_dev]
set follower [bbox_of XMF]
set x_in [expr {[lindex $follower 0] - 1.0}]
set x_vdd [expr {[lindex $follower 2] + 1.5}]
set replica [place XMBC sky130_fd_pr__nfet_01v8 [expr {$x_vdd + 1.5}] $y_dev w [expr {$replica_w / double($replica_nf)}] l $replica_l nf $replica_nf guard 1 viagl 100 viagr 100 viasrc -30 viadrn +30]

# Take ib and xb down to the row between fingers' source and drain columns, at sink gates.
proc gate_right_of {x} {
    foreach xc $::sink_at {
        if {$xc > $x} { return $xc }
    }
}
set x_ib [gate_right_of [expr {[lindex $replica 2] + 0.5}]]
set x_xb [gate_right_of [expr {$x_ib + 0.5}]]
set x_out [gate_right_of [expr {$x_mid - 0.6}]]

lassign [strap $follower [expr {$follower_w / double($follower_nf)}] $follower_l $follower_nf $x_in $x_vdd $x_out] y_vdd_strap y_out_strap y_in_top y_in_bottom
lassign [strap $replica [expr {$replica_w / double($replica_nf)}] $replica_l $replica_nf $x_vdd $x_ib $x_xb] y_ib_strap y_xb_strap y_gate_top y_gate_bottom

# device guard rings down to the row's ring
foreach x [list [expr {[lindex $follower 0] + 0.265}] [expr {[lindex $follower 2] - 0.265}] [expr {[lindex $replica 0] + 0.265}] [expr {[lindex $replica 2] - 0.265}]] {
    rect m1 [expr {$x - 0.15}] [expr {$y_ring - 0.2}] [expr {$x + 0.15}] [expr {$y_dev + 1.0}]
    box values [um [expr {$x - 0.3}]] [um [expr {$y_ring - 0.085}]] [um [expr {$x + 0.3}]] [um [expr {$y_ring + 0.085}]]
    sky130::mcon_draw
}

# in: the follower's two gate bars on one short m2 run
rect m2 [expr {$x_in - 0.2}] [expr {$y_in_bottom - 0.18}] [expr {$x_in + 0.2}] [expr {$y_in_top + 0.18}]

# out: the follower's sources straight down to the sink drains' bar
set sink_x0 [expr {[lindex $sink_at 0] + $sd}]
set sink_x1 [expr {[lindex $sink_at end] + $sd}]
rect m3 [expr {$sink_x0 - 0.2}] [expr {$y_drain - 0.2}] [expr {$sink_x1 + 0.2}] [expr {$y_drain + 0.2}]
rect m3 [expr {$x_out - 0.3}] [expr {$y_drain - 0.2}] [expr {$x_out + 0.3}] [expr {$y_out_strap + 0.3}]
via via2 $x_out $y_out_strap 0.4 0.6

# ib: the replica's drain down to the gate bar
rect m3 [expr {$x_ib - 0.3}] [expr {$y_pad - 0.3}] [expr {$x_ib + 0.3}] [expr {$y_ib_strap + 0.3}]
via via2 $x_ib $y_ib_strap 0.4 0.6
via via2 $x_ib $y_pad 0.3 0.3
via via1 $x_ib $y_pad 0.3 0.26

# xb: the diode drains' track, to the replica's source
rect m2 [expr {[lindex $diode_x 0] - 0.13}] [expr {$y_xb - 0.15}] [expr {max([lindex $diode_x end], $x_xb) + 0.2}] [expr {$y_xb + 0.15}]
rect m3 [expr {$x_xb - 0.3}] [expr {$y_xb - 0.3}] [expr {$x_xb + 0.3}] [expr {$y_xb_strap + 0.3}]
via via2 $x_xb $y_xb 0.28 0.28
via via2 $x_xb $y_xb_strap 0.4 0.6

# vdd: the follower's drains and the replica's gates
set y_top [expr {max([lindex $follower 3], [lindex $replica 3]) + 1.0}]
rect m2 [expr {$x_vdd - 0.3}] [expr {$y_gate_bottom - 0.18}] [expr {$x_vdd + 0.3}] [expr {$y_top + 0.3}]

# ports
proc port_label {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}
port_label in metal2 $x_in [expr {($y_in_bottom + $y_in_top) / 2}] 1
port_label out metal3 $x_out [expr {($y_ring + $y_dev) / 2}] 2
port_label ib metal3 $x_ib [expr {($y_ring + $y_dev) / 2}] 3
port_label vdd metal2 $x_vdd $y_top 4
port_label vss metal2 [expr {[lindex $ring 0] + 2}] $y_vss 5

# the diode's drain, named for probes
box values [um [lindex $diode_x 0]] [um $y_xb] [um [lindex $diode_x 0]] [um $y_xb]
label xb c metal2

select top cell
writeall force
gds write lna_buf
quit -noprompt
