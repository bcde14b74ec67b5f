# lna_bias layout: nfet sinks and pfet mirrors interdigitated with dummies, switches and holds beside

# sizes, as in the schematic (finger width and length in um)
set sink_finger 5
set sink_l 8
set mirror_finger 20
set mirror_l 0.5
set msr_finger 8
set msr_nf 8
set msg_finger 8
set msg_nf 40

# Drain order along each row, one letter for each drain diffusion and its two fingers. Every device
# is symmetric about the row's centre, and the sources between them are all on the rail. Each
# mirror is drawn as two equal rows of this order.
set sink_order {Q S R F Q Q F R S Q}
set small_order {D A R D A R R A D R A D}

# Q at four places in each half and G and B alternating between them, the second half mirroring
# the first
proc large_order {} {
    set half {}
    set alternate {G B}
    for {set k 0} {$k < 40} {incr k} {
        if {$k in {4 14 24 34}} {
            lappend half Q
        } else {
            lappend half [lindex $alternate 0]
            set alternate [lreverse $alternate]
        }
    }
    return [concat $half [lreverse $half]]
}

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

# Finger pitch as the generator draws it (it widens the gate slot below 0.185 um).
proc pitch {l} {
    set half [expr {round(max($l, 0.185) / 2.0 * 200) / 200.0}]
    return [expr {2 * $half + 2 * 0.145}]
}

# width of a guarded device, ring to ring
proc row_width {l nf} {
    return [expr {$nf * [pitch $l] + 2 * 0.835}]
}

# A guarded device with its lower left corner at x y. Returns its box, the x of every diffusion
# column, the y of its gate contacts below and above, and its centre height.
proc place {name device x y w l nf} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name w $w l $l nf $nf guard 1
    select cell $name
    move to [um $x] [um $y]
    set bbox [lmap v [box values] {magic::i2u $v}]
    select clear
    lassign $bbox x0 y0 x1 y1
    set p [expr {$nf == 1 ? $l + 0.29 : [pitch $l]}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x0 + 0.835 + $k * $p}]
    }
    return [dict create box $bbox columns $columns p $p w $w \
        pad_low [expr {$y0 + 0.775}] pad_high [expr {$y1 - 0.775}] yc [expr {($y0 + $y1) / 2}]]
}

# x of finger k's gate
proc finger_x {device k} {
    return [expr {[lindex [dict get $device columns] $k] + [dict get $device p] / 2}]
}

# The guard ring's li, joined to m1 over a run of its left or right side and bridged to the
# diffusion column beside it. Only used where that column is on the ring's own rail.
proc ring_bridge {device side y0 y1} {
    lassign [dict get $device box] x0 - x1 -
    set columns [dict get $device columns]
    if {$side eq "left"} {
        set xr [expr {$x0 + 0.265}]
        set xc [lindex $columns 0]
    } else {
        set xr [expr {$x1 - 0.265}]
        set xc [lindex $columns end]
    }
    box values [um [expr {$xr - 0.085}]] [um $y0] [um [expr {$xr + 0.085}]] [um $y1]
    sky130::mcon_draw
    rect m1 [expr {$xr - 0.115}] $y0 [expr {$xc + ($xc > $xr ? 0.115 : -0.115)}] $y1
}

# The guard ring's li joined to m1 and lifted to m2 at one spot of its lower side.
proc ring_via {device x} {
    set y [expr {[lindex [dict get $device box] 1] + 0.265}]
    box values [um [expr {$x - 0.3}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.3}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
    via via1 $x $y 0.4 0.26
    return $y
}

# A dummy finger's gate joined on m1 to the outer column beside it, which is on the rail.
proc dummy_tie {device k} {
    set columns [dict get $device columns]
    set xg [finger_x $device $k]
    set xc [lindex $columns [expr {$k == 0 ? 0 : $k + 1}]]
    set yp [dict get $device pad_high]
    set ytop [expr {[dict get $device yc] + [dict get $device w] / 2.0}]
    rect m1 [expr {$xc - 0.115}] [expr {$ytop - 0.1}] [expr {$xc + 0.115}] [expr {$yp + 0.115}]
    rect m1 [expr {min($xc, $xg) - 0.115}] [expr {$yp - 0.115}] [expr {max($xc, $xg) + 0.115}] [expr {$yp + 0.115}]
}

# Columns onto an m2 bar at height y, which reaches left at least to x_end.
proc bar {device ks y x_end {h 0.6}} {
    set columns [dict get $device columns]
    set x_first $x_end
    set x_last $x_end
    foreach k $ks {
        set x [lindex $columns $k]
        via via1 $x $y 0.26 [expr {$h - 0.1}]
        set x_first [expr {min($x_first, $x - 0.13)}]
        set x_last [expr {max($x_last, $x)}]
    }
    rect m2 $x_first [expr {$y - $h / 2}] [expr {$x_last + 0.13}] [expr {$y + $h / 2}]
}

# Gates of the listed fingers joined by an m1 bar over their upper or lower contacts, lifted to m2
# at the bar's left end and run left to x_end.
proc gate_bar {device fingers side x_end} {
    set y [dict get $device [expr {$side eq "high" ? "pad_high" : "pad_low"}]]
    set xa [expr {[finger_x $device [lindex $fingers 0]] - 0.23}]
    set xb [expr {[finger_x $device [lindex $fingers end]] + 0.23}]
    rect m1 $xa [expr {$y - 0.115}] $xb [expr {$y + 0.115}]
    via via1 [expr {$xa + 0.25}] $y 0.5 0.26
    rect m2 $x_end [expr {$y - 0.18}] [expr {$xa + 0.5}] [expr {$y + 0.18}]
    return $y
}

# Gates of single fingers lifted to m2 on their own contacts, for rows whose fingers belong to
# different gate nets. The m2 run reaches left at least to x_end.
proc gate_pads {device fingers side x_end} {
    set y [dict get $device [expr {$side eq "high" ? "pad_high" : "pad_low"}]]
    set x_first $x_end
    set x_last $x_end
    foreach k $fingers {
        set x [finger_x $device $k]
        via via1 $x $y 0.26 0.26
        set x_first [expr {min($x_first, $x - 0.13)}]
        set x_last [expr {max($x_last, $x)}]
    }
    rect m2 $x_first [expr {$y - 0.18}] [expr {$x_last + 0.13}] [expr {$y + 0.18}]
    return $y
}

drc off
load lna_bias
cellname delete (UNNAMED)

# trunks on m3 in a channel left of the devices, one for each net
set nets {vss vdd en enb iref nsw nref ngate pgate pdrain qgate qdrain ib_gm2 ib_buf ib_dac ib_amp ib_in}
set x_trunk [dict create]
set i 0
foreach net $nets {
    dict set x_trunk $net [expr {0.5 + $i}]
    incr i
}
set x_dev [expr {[llength $nets] + 0.5}]
set taps [dict create]
foreach net $nets {
    dict set taps $net {}
}

# An m2 run at height y, from the devices to the net's trunk, with its via.
proc tap {net y} {
    global x_trunk taps
    set x [dict get $x_trunk $net]
    via via2 $x $y 0.28 0.28
    dict lappend taps $net $y
    return [expr {$x - 0.3}]
}

# Columns and fingers of a row by drain letter. Drains take the even columns from 2, and the rail
# takes the odd ones and both ends.
proc drain_columns {order letter} {
    set ks {}
    set k 2
    foreach d $order {
        if {$d eq $letter} { lappend ks $k }
        incr k 2
    }
    return $ks
}
proc drain_fingers {order letters} {
    set fs {}
    set k 2
    foreach d $order {
        if {$d in $letters} { lappend fs [expr {$k - 1}] $k }
        incr k 2
    }
    return $fs
}
proc rail_columns {nf} {
    set ks {0}
    for {set k 1} {$k < $nf} {incr k 2} { lappend ks $k }
    lappend ks $nf
    return $ks
}

# nfet sinks: two equal rows, each with a dummy at both ends
# The rows are wider than the mirrors. They end flush with the large mirror and reach left under
# the trunks and past the origin, which keeps the trunks, the ports and the cell's right side where
# eisvogel_core expects them.
set sink_nf [expr {2 * [llength $sink_order] + 2}]
set small_nf [expr {2 * [llength $small_order] + 2}]
set large_nf [expr {2 * [llength [large_order]] + 2}]
set x_right [expr {$x_dev + [row_width $mirror_l $small_nf] + 2 + [row_width $mirror_l $large_nf]}]
set x_sink [expr {$x_right - [row_width $sink_l $sink_nf]}]
set y 0
foreach row {1 2} {
    set d [place XSINK$row sky130_fd_pr__nfet_01v8 $x_sink $y $sink_finger $sink_l $sink_nf]
    set yc [dict get $d yc]
    lassign [dict get $d box] - - x1 y1
    ring_bridge $d left [expr {$yc - 2}] [expr {$yc + 2}]
    ring_bridge $d right [expr {$yc - 2}] [expr {$yc + 2}]
    dummy_tie $d 0
    dummy_tie $d [expr {$sink_nf - 1}]
    bar $d [rail_columns $sink_nf] [expr {$yc - 1.8}] [tap vss [expr {$yc - 1.8}]] 0.5
    bar $d [drain_columns $sink_order R] [expr {$yc - 0.9}] [tap nref [expr {$yc - 0.9}]] 0.5
    bar $d [drain_columns $sink_order S] [expr {$yc}] [tap pgate [expr {$yc}]] 0.5
    bar $d [drain_columns $sink_order F] [expr {$yc + 0.9}] [tap ib_in [expr {$yc + 0.9}]] 0.5
    bar $d [drain_columns $sink_order Q] [expr {$yc + 1.8}] [tap qgate [expr {$yc + 1.8}]] 0.5
    gate_pads $d [drain_fingers $sink_order {S F Q}] high [tap ngate [dict get $d pad_high]]
    gate_pads $d [drain_fingers $sink_order R] low [tap iref [dict get $d pad_low]]
    set y [expr {$y1 + 1.2}]
}

# power-down switches, the diode's beside the gate switch, their rings on vss at the lower left
set y [expr {$y + 2}]
set msr [place XMSR sky130_fd_pr__nfet_01v8_lvt $x_dev $y $msr_finger $mirror_l $msr_nf]
set msg [place XMSG sky130_fd_pr__nfet_01v8_lvt [expr {[lindex [dict get $msr box] 2] + 2}] $y $msg_finger 1 $msg_nf]
set yc [dict get $msr yc]
set odd {}
set even {}
for {set k 0} {$k <= $msg_nf} {incr k} {
    if {$k % 2} { lappend odd $k } else { lappend even $k }
}
bar $msr [lrange $odd 0 3] [expr {$yc + 1}] [tap nsw [expr {$yc + 1}]] 0.5
bar $msr [lrange $even 0 4] [expr {$yc - 1}] [tap nref [expr {$yc - 1}]] 0.5
bar $msg $odd [expr {$yc + 2.5}] [tap iref [expr {$yc + 2.5}]] 0.5
bar $msg $even [expr {$yc - 2.5}] [tap ngate [expr {$yc - 2.5}]] 0.5
set fingers {}
for {set k 0} {$k < $msr_nf} {incr k} { lappend fingers $k }
gate_bar $msr $fingers high [tap en [dict get $msr pad_high]]
set fingers {}
for {set k 0} {$k < $msg_nf} {incr k} { lappend fingers $k }
gate_bar $msg $fingers high [dict get $x_trunk en]
set y_ring [ring_via $msr [expr {[lindex [dict get $msr box] 0] + 0.6}]]
ring_via $msg [expr {[lindex [dict get $msg box] 0] + 0.6}]
rect m2 [tap vss $y_ring] [expr {$y_ring - 0.18}] [expr {[lindex [dict get $msg box] 0] + 0.8}] [expr {$y_ring + 0.18}]
set y [expr {[lindex [dict get $msg box] 3] + 2.5}]

# resistors, each laid along x, its left end run straight to its trunk and its right end one
# track higher
foreach {name l left right} {XRn 19.1 iref nsw XRq 20 qgate qdrain XRp 12.4 pgate pdrain} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l guard 0
    select cell $name
    rotate 90
    move to [um $x_dev] [um $y]
    set r [lmap v [box values] {magic::i2u $v}]
    select clear
    lassign $r x0 y0 x1 y1
    set yr [expr {($y0 + $y1) / 2}]
    via via1 [expr {$x0 + 1.0}] $yr 0.4 0.26
    rect m2 [tap $left $yr] [expr {$yr - 0.18}] [expr {$x0 + 1.2}] [expr {$yr + 0.18}]
    set ya [expr {$yr + 1.0}]
    via via1 [expr {$x1 - 1.0}] $yr 0.4 0.26
    rect m2 [expr {$x1 - 1.2}] [expr {$yr - 0.18}] [expr {$x1 - 0.8}] [expr {$ya + 0.18}]
    rect m2 [tap $right $ya] [expr {$ya - 0.18}] [expr {$x1 - 0.8}] [expr {$ya + 0.18}]
    set y [expr {$ya + 2.0}]
}

# inverter and power-down holds, one above another, each source bridged to its own guard ring
set y [expr {$y + 0.5}]
foreach {name device w l drain gate rail} {
    XMIN sky130_fd_pr__nfet_01v8 0.5 0.15 enb en vss
    XMHN sky130_fd_pr__nfet_01v8 1 0.5 ngate enb vss
    XMHG sky130_fd_pr__nfet_01v8 1 0.5 ib_gm2 enb vss
    XMHB sky130_fd_pr__nfet_01v8 1 0.5 ib_buf enb vss
    XMIP sky130_fd_pr__pfet_01v8 1 0.15 enb en vdd
    XMHP sky130_fd_pr__pfet_01v8 1 0.5 pgate en vdd
    XMHQ sky130_fd_pr__pfet_01v8 1 0.5 qgate en vdd
} {
    set d [place $name $device $x_dev $y $w $l 1]
    set yc [dict get $d yc]
    ring_bridge $d left [expr {$yc - $w / 2.0}] [expr {$yc + $w / 2.0}]
    bar $d 1 [expr {$yc - 0.1}] [tap $drain [expr {$yc - 0.1}]] 0.36
    gate_pads $d 0 high [tap $gate [dict get $d pad_high]]
    # The lower gate contact alone is under m1's least area at l = 0.15, so it gets a patch.
    set x [finger_x $d 0]
    set y_pad [dict get $d pad_low]
    rect m1 [expr {$x - 0.2}] [expr {$y_pad - 0.115}] [expr {$x + 0.2}] [expr {$y_pad + 0.115}]
    set y_ring [ring_via $d [expr {[lindex [dict get $d box] 0] + 0.9}]]
    rect m2 [tap $rail $y_ring] [expr {$y_ring - 0.18}] [expr {[lindex [dict get $d box] 0] + 1.1}] [expr {$y_ring + 0.18}]
    set y [expr {[lindex [dict get $d box] 3] + 2}]
}

# pfet mirrors in two rows, the small one nearer the trunks, each with a dummy at both ends
# The levels of the m2 bars are shared by both mirrors, and each net has its own.
set y [expr {$y + 0.5}]
foreach row {1 2} {
    set small [place XSMALL$row sky130_fd_pr__pfet_01v8 $x_dev $y $mirror_finger $mirror_l $small_nf]
    set large [place XLARGE$row sky130_fd_pr__pfet_01v8 [expr {[lindex [dict get $small box] 2] + 2}] $y $mirror_finger $mirror_l $large_nf]
    set yc [dict get $small yc]
    foreach {d nf} [list $small $small_nf $large $large_nf] {
        ring_bridge $d left [expr {$yc - 9.5}] [expr {$yc - 6.5}]
        ring_bridge $d right [expr {$yc - 9.5}] [expr {$yc - 6.5}]
        dummy_tie $d 0
        dummy_tie $d [expr {$nf - 1}]
    }
    set x_vdd [tap vdd [expr {$yc - 8}]]
    bar $small [rail_columns $small_nf] [expr {$yc - 8}] $x_vdd
    bar $large [rail_columns $large_nf] [expr {$yc - 8}] $x_vdd
    bar $large [drain_columns [large_order] Q] [expr {$yc - 5.5}] [tap qdrain [expr {$yc - 5.5}]]
    bar $large [drain_columns [large_order] G] [expr {$yc - 3}] [tap ib_gm2 [expr {$yc - 3}]]
    bar $large [drain_columns [large_order] B] [expr {$yc - 0.5}] [tap ib_buf [expr {$yc - 0.5}]]
    bar $small [drain_columns $small_order R] [expr {$yc + 2}] [tap pdrain [expr {$yc + 2}]]
    bar $small [drain_columns $small_order D] [expr {$yc + 4.5}] [tap ib_dac [expr {$yc + 4.5}]]
    bar $small [drain_columns $small_order A] [expr {$yc + 7}] [tap ib_amp [expr {$yc + 7}]]
    set fingers {}
    for {set k 1} {$k < $small_nf - 1} {incr k} { lappend fingers $k }
    gate_bar $small $fingers high [tap pgate [dict get $small pad_high]]
    set fingers {}
    for {set k 1} {$k < $large_nf - 1} {incr k} { lappend fingers $k }
    gate_bar $large $fingers low [tap qgate [dict get $large pad_low]]
    set y_top [lindex [dict get $large box] 3]
    set y [expr {$y_top + 2}]
}

# trunks, each a little below its lowest tap for the port's label
dict for {net ys} $taps {
    set x [dict get $x_trunk $net]
    rect m3 [expr {$x - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 1.0}] [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ib_in's trunk runs on up to the top edge, the side that faces lna_in in the core
set x [dict get $x_trunk ib_in]
rect m3 [expr {$x - 0.25}] [expr {[tcl::mathfunc::max {*}[dict get $taps ib_in]] + 0.3}] [expr {$x + 0.25}] $y_top

# ports, each at its trunk's lower end but ib_in at its upper one
proc port_label {name index y} {
    global x_trunk
    set x [dict get $x_trunk $name]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c metal3
    port make $index
}
set index 1
foreach name {iref ib_gm2 ib_buf ib_dac ib_amp ib_in en vdd vss} {
    if {$name eq "ib_in"} {
        set y [expr {$y_top - 0.5}]
    } else {
        set y [expr {[tcl::mathfunc::min {*}[dict get $taps $name]] - 0.7}]
    }
    port_label $name $index $y
    incr index
}

select top cell
writeall force
gds write lna_bias
quit -noprompt
