# lna_in layout: current-reuse input pair with shunt feedback, MN1 in its own p-well over deep n-well,
# MP1 in an n-well of its own under the current floor

# sizes, as in the schematic (total gate width in um)
set mn1_w 120
set mn1_l 0.25
set mn1_nf 24
set mp1_w 240
set mp1_l 0.15
set mp1_nf 48
set footer_w 250
set footer_l 0.15
set footer_nf 20
set rf_l 20
set rg_l 60
set ru_l 50
set ru_segments 4
set cpw_side 22
set cpw_units 4
set slice_w 35
set slice_nf 7
set cascode_w 8
set cascode_nf 2
set follower_w 20
set follower_nf 4
set pullup_w 1
set pullup_l 0.5

# helpers
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# A via of the kit's own drawing routine, centred on x y.
proc via {kind x y {w 0.4} {h 0.4}} {
    box values [um [expr {$x - $w/2}]] [um [expr {$y - $h/2}]] [um [expr {$x + $w/2}]] [um [expr {$y + $h/2}]]
    sky130::${kind}_draw
}

proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to [um $x] [um $y]
    select cell $name
    set bbox [lmap v [box values] {magic::i2u $v}]
    select clear
    return $bbox
}

# Finger pitch as the generator draws it (it widens the gate slot below 0.185 um).
proc pitch {l} {
    set half [expr {round(max($l, 0.185) / 2.0 * 200) / 200.0}]
    return [expr {2 * $half + 2 * 0.145}]
}

# A cap column's m4 terminals, extended down to a via stack onto m2 at height y.
proc cap_drop {x0 x1 ytop y} {
    set x [expr {($x0 + $x1) / 2}]
    rect m4 $x0 [expr {$y + 0.4}] $x1 $ytop
    via via3 $x [expr {$y + 0.7}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 1.0}]
    via via2 $x $y
}

# Gate bars on m1 above and below a multi-finger device, each lifted to m2 at its left end only and
# run to x_gate. Drains (odd columns) go to a narrow m2 strap near the top of the fingers and sources
# (even) to one near the bottom, so each strap crosses little of the other net's m1.
proc strap {bbox finger l nf x_gate x_sd} {
    lassign $bbox x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2}]
    set yc [expr {($y0 + $y1) / 2}]
    set p [pitch $l]
    set xa [expr {$xc - $nf * $p / 2}]
    set xb [expr {$xc + $nf * $p / 2}]
    set f [expr {$finger / 2.0}]
    foreach side {1 -1} {
        set y [expr {$yc + $side * ($f + 0.305)}]
        rect m1 $xa [expr {$y - 0.145}] $xb [expr {$y + 0.145}]
        via via1 [expr {$xa + 0.25}] $y 0.5 0.26
        rect m2 $x_gate [expr {$y - 0.18}] [expr {$xa + 0.5}] [expr {$y + 0.18}]
    }
    set h 0.8
    set y_drain [expr {$yc + $f - 0.3 - $h / 2}]
    set y_source [expr {$yc - $f + 0.3 + $h / 2}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xa + $k * $p}]
        via via1 $x [expr {$k % 2 ? $y_drain : $y_source}] 0.26 [expr {$h - 0.1}]
    }
    rect m2 $xa [expr {$y_drain - $h / 2}] [lindex $x_sd 0] [expr {$y_drain + $h / 2}]
    rect m2 $xa [expr {$y_source - $h / 2}] [lindex $x_sd 1] [expr {$y_source + $h / 2}]
    return [list $y_drain $y_source [expr {$yc + $f + 0.305}] [expr {$yc - $f - 0.305}]]
}

# A multi-finger device's first column, pitch, centre height and half finger.
proc fingers {bbox finger l nf} {
    lassign $bbox x0 y0 x1 y1
    set p [pitch $l]
    return [list [expr {($x0 + $x1) / 2 - $nf * $p / 2}] $p [expr {($y0 + $y1) / 2}] [expr {$finger / 2.0}]]
}

# Gate bars as in strap, lifted to m2 at their left or right end and run to x_gate.
proc gate_bars {bbox finger l nf side x_gate} {
    lassign [fingers $bbox $finger $l $nf] xa p yc f
    set xb [expr {$xa + $nf * $p}]
    set ys {}
    foreach sign {1 -1} {
        set y [expr {$yc + $sign * ($f + 0.305)}]
        rect m1 $xa [expr {$y - 0.145}] $xb [expr {$y + 0.145}]
        if {$side eq "left"} {
            via via1 [expr {$xa + 0.25}] $y 0.5 0.26
            rect m2 [expr {$x_gate - 0.2}] [expr {$y - 0.18}] [expr {$xa + 0.5}] [expr {$y + 0.18}]
        } else {
            via via1 [expr {$xb - 0.25}] $y 0.5 0.26
            rect m2 [expr {$xb - 0.5}] [expr {$y - 0.18}] [expr {$x_gate + 0.2}] [expr {$y + 0.18}]
        }
        lappend ys $y
    }
    return $ys
}

# The drain (odd) or source (even) columns on one m2 strap at height y, run right to x_end.
proc column_strap {bbox finger l nf parity y x_end} {
    lassign [fingers $bbox $finger $l $nf] xa p yc f
    for {set k $parity} {$k <= $nf} {incr k 2} {
        via via1 [expr {$xa + $k * $p}] $y 0.26 0.7
    }
    rect m2 $xa [expr {$y - 0.4}] $x_end [expr {$y + 0.4}]
}

# A device's n-tap ring, from its right side at mid-height to a bus at x.
proc ring_tie {bbox x} {
    set y [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2}]
    via via1 [expr {[lindex $bbox 2] - 0.265}] $y 0.26 0.4
    rect m2 [expr {[lindex $bbox 2] - 0.4}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y
    return $y
}

proc bus {x y0 y1} { rect m3 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}] }

drc off
load lna_in
cellname delete (UNNAMED)

# Rf left of the pair
set rf [place XRf sky130_fd_pr__res_high_po_0p35 0 0 l $rf_l viagb 100]

# input pair: MN1 in deep n-well, MP1 above it
# With viasrc -30 and viadrn +30 the sources' m1 covers the lower 30% of each finger and the
# drains' the upper 30%, so out's metal does not run beside vss or vdd along the fingers.
set xl [expr {[lindex $rf 2] + 7}]
set mn1 [place XMN1 sky130_fd_pr__nfet_01v8_lvt $xl 4 w [expr {$mn1_w / double($mn1_nf)}] l $mn1_l nf $mn1_nf guard 1 viagl 100 viagr 100 viasrc -30 viadrn +30]
lassign $mn1 n0 n1 n2 n3
set dnw [list [expr {$n0 - 2.5}] [expr {$n1 - 2.5}] [expr {$n2 + 2.5}] [expr {$n3 + 2.5}]]
set mp1 [place XMP1 sky130_fd_pr__pfet_01v8 $xl [expr {[lindex $dnw 3] + 5.5}] w [expr {$mp1_w / double($mp1_nf)}] l $mp1_l nf $mp1_nf guard 1 viagl 100 viagr 100 viasrc -30 viadrn +30]

# p-well and deep n-well ring
rect pwell {*}$dnw
box values {*}[lmap v $dnw {um $v}]
sky130::deep_nwell_draw

# footer in the substrate right of the deep n-well, level with MN1, so that its lower strap
# continues MN1's source strap
set footer [place Xfooter sky130_fd_pr__nfet_01v8 [expr {[lindex $dnw 2] + 1.9}] $n1 w [expr {$footer_w / double($footer_nf)}] l $footer_l nf $footer_nf guard 1 viagr 100]
set x_en [expr {[lindex $footer 0] - 0.7}]
set x_tail [expr {([lindex $footer 0] + [lindex $footer 2] + $footer_nf * [pitch $footer_l]) / 2}]

# trunks on m3 right of the pair and the footer
set xr [expr {max([lindex $dnw 2] + 1, [lindex $mp1 2], [lindex $footer 2]) + 1.5}]
set x_out $xr
set x_vss [expr {$xr + 2.5}]
set x_vdd [expr {$xr + 5}]
set x_gate [expr {$xl - 1.45}]
set y_pw -6
set y_vss -9

# Cpw column right of the trunks
set cpw [place XCpw sky130_fd_pr__cap_mim_m3_1 [expr {$x_vdd + 3}] 0 w $cpw_side l $cpw_side nx 1 ny $cpw_units]

# source and drain straps, gates to the left
lassign [strap $mn1 [expr {$mn1_w / double($mn1_nf)}] $mn1_l $mn1_nf $x_gate [list [expr {$x_out + 0.5}] $x_tail]] ydn ysn ygn_top y_gate
lassign [strap $mp1 [expr {$mp1_w / double($mp1_nf)}] $mp1_l $mp1_nf $x_gate [list [expr {$x_out + 0.5}] [expr {$x_vdd + 0.5}]]] ydp ysp ygp
lassign [strap $footer [expr {$footer_w / double($footer_nf)}] $footer_l $footer_nf $x_en [list [expr {$x_vss + 0.5}] $x_tail]] y_foot_vss y_tail y_en_top y_en_bottom

# en: the footer's two gate bars on one m3 run
rect m3 [expr {$x_en - 0.3}] [expr {$y_en_bottom - 0.3}] [expr {$x_en + 0.3}] [expr {$y_en_top + 0.3}]
via via2 $x_en $y_en_bottom
via via2 $x_en $y_en_top

# out: Rf's lower end level with MN1's drain strap, so that out stays next to the pair
set rf_head 1.08
set y_rf_bot [expr {[lindex $rf 1] + $rf_head}]
select cell XRf
move to [um [lindex $rf 0]] [um [expr {[lindex $rf 1] + $ydn + 0.4 - $y_rf_bot}]]
select cell XRf
set rf [lmap v [box values] {magic::i2u $v}]
select clear
set x_rf [expr {([lindex $rf 0] + [lindex $rf 2]) / 2}]
set y_rf_top [expr {[lindex $rf 3] - $rf_head}]
set y_rf_bot [expr {[lindex $rf 1] + $rf_head}]
set x_drain [expr {($n0 + $n2) / 2 - $mn1_nf * [pitch $mn1_l] / 2 + 0.4}]
rect m3 [expr {$x_out - 0.3}] [expr {$ydn - 0.4}] [expr {$x_out + 0.3}] [expr {$ydp + 0.4}]
via via2 $x_out $ydn 0.4 0.6
via via2 $x_out $ydp 0.4 0.6
via via1 $x_rf [expr {$y_rf_bot + 0.4}]
rect m2 [expr {$x_rf - 0.3}] [expr {$y_rf_bot - 0.7}] [expr {$x_rf + 0.3}] [expr {$y_rf_bot + 0.7}]
via via2 $x_rf $ydn
rect m3 [expr {$x_rf - 0.2}] [expr {$ydn - 0.2}] $x_drain [expr {$ydn + 0.2}]
via via2 $x_drain $ydn

# gate: the pair's gate bars, from MN1's lower one up, and Rf's upper end on one m2 trunk
via via1 $x_rf [expr {$y_rf_top - 0.4}]
rect m2 [expr {$x_rf - 0.3}] [expr {$y_rf_top - 0.7}] [expr {$x_rf + 0.3}] [expr {$y_rf_top + 0.2}]
rect m2 [expr {$x_rf - 0.3}] [expr {$y_rf_top - 0.2}] [expr {$x_gate + 0.2}] [expr {$y_rf_top + 0.2}]
rect m2 [expr {$x_gate - 0.2}] [expr {$y_gate - 0.18}] [expr {$x_gate + 0.2}] [expr {max($ygp, $y_rf_top) + 0.18}]

# p-well tie ring to Cpw's top plate
set x_ring [expr {$n2 - 0.265}]
rect m1 [expr {$x_ring - 0.15}] [expr {$y_pw - 0.3}] [expr {$x_ring + 0.15}] [expr {$n1 + 1.0}]
via via1 $x_ring $y_pw 0.3 0.4
set x_stub [expr {[lindex $cpw 0] + 0.2 + $cpw_side / 2.0}]
rect m2 [expr {$x_ring - 0.25}] [expr {$y_pw - 0.3}] [expr {$x_stub + 0.3}] [expr {$y_pw + 0.3}]
cap_drop [expr {$x_stub - 0.26}] [expr {$x_stub + 0.26}] [lindex $cpw 1] $y_pw

# vss: footer source and guard, Cpw bottom plate, substrate rings around the pair and Rf
set ring [list [expr {$xl - 4.4}] [expr {[lindex $dnw 1] - 1.9}] $x_vss [expr {[lindex $mp1 3] + 1.5}]]
box values {*}[lmap v $ring {um $v}]
sky130::subconn_guard_draw
set y_ring [expr {[lindex $ring 1] + 1.0}]
box values [um [expr {$x_vss - 0.085}]] [um [expr {$y_ring - 0.3}]] [um [expr {$x_vss + 0.085}]] [um [expr {$y_ring + 0.3}]]
sky130::mcon_draw
rect m1 [expr {$x_vss - 0.15}] [expr {$y_ring - 0.36}] [expr {$x_vss + 0.15}] [expr {$y_ring + 1.1}]
via via1 $x_vss [expr {$y_ring + 0.9}] 0.3 0.4
rect m2 [expr {$x_vss - 0.3}] [expr {$y_ring + 0.6}] [expr {$x_vss + 0.3}] [expr {$y_ring + 2.2}]
via via2 $x_vss [expr {$y_ring + 1.9}]
rect m3 [expr {$x_vss - 0.5}] [expr {$y_vss - 0.3}] [expr {$x_vss + 0.5}] [expr {$y_foot_vss + 0.4}]
via via2 $x_vss $y_foot_vss 0.6 0.6
via via1 [expr {[lindex $footer 2] - 0.265}] $y_foot_vss 0.26 0.7
via via2 $x_vss $y_vss
set x_sub [expr {$x_rf + 0.6}]
rect m2 [expr {$x_sub - 0.2}] [expr {$y_vss - 0.3}] [lindex $cpw 2] [expr {$y_vss + 0.3}]
cap_drop [expr {[lindex $cpw 2] - 0.52}] [lindex $cpw 2] [lindex $cpw 1] $y_vss
rect m1 [expr {$x_sub - 0.15}] [expr {$y_vss - 0.3}] [expr {$x_sub + 0.15}] [expr {[lindex $rf 1] + 0.38}]
via via1 $x_sub $y_vss 0.3 0.4

# vdd: MP1 source, deep n-well ring
rect m3 [expr {$x_vdd - 0.5}] [expr {[lindex $dnw 1] + 0.7}] [expr {$x_vdd + 0.5}] [expr {$ysp + 0.4}]
via via2 $x_vdd $ysp 0.6 0.6
set x_dnw [expr {[lindex $dnw 2] + 0.03}]
set y_dnw [expr {[lindex $dnw 1] + 1.0}]
box values [um [expr {$x_dnw - 0.085}]] [um [expr {$y_dnw - 0.3}]] [um [expr {$x_dnw + 0.085}]] [um [expr {$y_dnw + 0.3}]]
sky130::mcon_draw
via via1 $x_dnw [expr {$y_dnw + 0.9}] 0.3 0.4
rect m1 [expr {$x_dnw - 0.15}] [expr {$y_dnw - 0.36}] [expr {$x_dnw + 0.15}] [expr {$y_dnw + 1.1}]
rect m2 [expr {$x_dnw - 0.25}] [expr {$y_dnw + 0.6}] [expr {$x_vdd + 0.5}] [expr {$y_dnw + 1.2}]
via via2 $x_vdd [expr {$y_dnw + 0.9}]

# current floor: the slice, its cascode and the follower stacked above MP1's left end on their
# own n-wells, the en pull-up above them in a well on vdd
set f_slice [expr {$slice_w / double($slice_nf)}]
set f_cascode [expr {$cascode_w / double($cascode_nf)}]
set f_follower [expr {$follower_w / double($follower_nf)}]
set mpr [place XMPR sky130_fd_pr__pfet_01v8 $xl [expr {[lindex $ring 3] + 0.81}] w $f_slice l $mp1_l nf $slice_nf guard 1 viagl 100 viagr 100 viasrc -30 viadrn +30]
set mpc [place XMPC sky130_fd_pr__pfet_01v8 $xl [expr {[lindex $mpr 3] + 1.4}] w $f_cascode l $mp1_l nf $cascode_nf guard 1 viagl 100 viagr 100 viasrc -30 viadrn +30]
set mpf [place XMPF sky130_fd_pr__pfet_01v8 $xl [expr {[lindex $mpc 3] + 1.4}] w $f_follower l $mp1_l nf $follower_nf guard 1 viagl 100 viagr 100 viasrc -30 viadrn +30]
set mph [place XMPH sky130_fd_pr__pfet_01v8 $xl [expr {[lindex $mpf 3] + 1.4}] w $pullup_w l $pullup_l nf 1 guard 1 viagl 100 viagr 100]

# Rg up the left side from the gate trunk, Ru beside the vdd trunk
set rg [place XRg sky130_fd_pr__res_high_po_0p35 [expr {$x_gate - 2.56}] [expr {[lindex $ring 3] + 0.76}] l $rg_l]
set ru [place XRu sky130_fd_pr__res_high_po_0p35 [expr {$x_vdd - 5.81}] [expr {[lindex $mpr 1] + 4.4}] l $ru_l nx $ru_segments]

# m3 buses right of the column
set x_rd [expr {[lindex $mpr 2] + 1.46}]
set x_floor_vss [expr {$x_rd + 1}]
set x_ib [expr {$x_rd + 2}]
set x_nw [expr {$x_rd + 3}]
set x_rg [expr {$xl - 0.71}]
set y_top [expr {[lindex $cpw 3] - 0.2}]

# slice: gate bars left to rg, drains to rd, sources to the vdd trunk
lassign [fingers $mpr $f_slice $mp1_l $slice_nf] - - yc f
set y_rd [expr {$yc + $f - 0.7}]
set y_slice_vdd [expr {$yc - $f + 0.7}]
lassign [gate_bars $mpr $f_slice $mp1_l $slice_nf left $x_rg] y_rg_top y_rg_bottom
column_strap $mpr $f_slice $mp1_l $slice_nf 1 $y_rd [expr {$x_rd + 0.3}]
column_strap $mpr $f_slice $mp1_l $slice_nf 0 $y_slice_vdd [expr {$x_vdd + 0.5}]
via via2 $x_rd $y_rd
via via2 $x_vdd $y_slice_vdd 0.6 0.6
set y_nw_bottom [ring_tie $mpr $x_nw]

# cascode: gate bars right to vss, sources from rd, drain to ib
lassign [fingers $mpc $f_cascode $mp1_l $cascode_nf] - - yc f
set y_cascode_rd [expr {$yc - $f + 0.7}]
set y_cascode_ib [expr {$yc + $f - 0.7}]
lassign [gate_bars $mpc $f_cascode $mp1_l $cascode_nf right $x_floor_vss] y_vss_a y_vss_b
column_strap $mpc $f_cascode $mp1_l $cascode_nf 0 $y_cascode_rd [expr {$x_rd + 0.3}]
column_strap $mpc $f_cascode $mp1_l $cascode_nf 1 $y_cascode_ib [expr {$x_ib + 0.3}]
via via2 $x_rd $y_cascode_rd
via via2 $x_ib $y_cascode_ib
via via2 $x_floor_vss $y_vss_a
via via2 $x_floor_vss $y_vss_b
ring_tie $mpc $x_nw
bus $x_rd $y_rd $y_cascode_rd

# follower: gate bars right to ib, drains to vss, sources to its own ring and nw
lassign [fingers $mpf $f_follower $mp1_l $follower_nf] - - yc f
set y_follower_vss [expr {$yc + $f - 0.7}]
set y_follower_nw [expr {$yc - $f + 0.7}]
lassign [gate_bars $mpf $f_follower $mp1_l $follower_nf right $x_ib] y_ib_a y_ib_b
column_strap $mpf $f_follower $mp1_l $follower_nf 1 $y_follower_vss [expr {$x_floor_vss + 0.3}]
column_strap $mpf $f_follower $mp1_l $follower_nf 0 $y_follower_nw [expr {$x_nw + 0.3}]
via via1 [expr {[lindex $mpf 2] - 0.265}] $y_follower_nw 0.26 0.7
via via2 $x_floor_vss $y_follower_vss
via via2 $x_ib $y_ib_a
via via2 $x_ib $y_ib_b
via via2 $x_nw $y_follower_nw

# pull-up: source bridged to its ring on m1, ring to the vdd trunk, drain to ib, lower gate contact to en
set xc [expr {([lindex $mph 0] + [lindex $mph 2]) / 2}]
set yc [expr {([lindex $mph 1] + [lindex $mph 3]) / 2}]
set half [expr {[pitch $pullup_l] / 2}]
rect m1 [expr {[lindex $mph 0] + 0.15}] [expr {$yc - 0.15}] [expr {$xc - $half + 0.115}] [expr {$yc + 0.15}]
set y_pullup_vdd [expr {$yc + 0.95}]
via via1 [expr {[lindex $mph 2] - 0.265}] $y_pullup_vdd 0.26 0.4
rect m2 [expr {[lindex $mph 2] - 0.4}] [expr {$y_pullup_vdd - 0.2}] [expr {$x_vdd + 0.5}] [expr {$y_pullup_vdd + 0.2}]
via via2 $x_vdd $y_pullup_vdd 0.6 0.6
via via1 [expr {$xc + $half}] $yc 0.26 0.6
rect m2 [expr {$xc + $half - 0.13}] [expr {$yc - 0.15}] [expr {$x_ib + 0.3}] [expr {$yc + 0.15}]
via via2 $x_ib $yc
set y_pullup_en [expr {$yc - $pullup_w / 2.0 - 0.32}]
via via1 $xc $y_pullup_en 0.36 0.26
rect m2 [expr {$xc - 0.2}] [expr {$y_pullup_en - 0.18}] [expr {$x_en + 0.3}] [expr {$y_pullup_en + 0.18}]
via via2 $x_en $y_pullup_en 0.4 0.4
rect m3 [expr {$x_en - 0.3}] [expr {$y_en_top + 0.3}] [expr {$x_en + 0.3}] [expr {$y_pullup_en + 0.3}]
rect m3 [expr {$x_vdd - 0.5}] [expr {$ysp + 0.4}] [expr {$x_vdd + 0.5}] [expr {$y_pullup_vdd + 0.4}]

# vss from the substrate ring, ib up to the top edge
set y_ring_top [lindex $ring 3]
box values [um [expr {$x_floor_vss - 0.3}]] [um [expr {$y_ring_top - 0.085}]] [um [expr {$x_floor_vss + 0.3}]] [um [expr {$y_ring_top + 0.085}]]
sky130::mcon_draw
via via1 $x_floor_vss $y_ring_top 0.4 0.26
via via2 $x_floor_vss $y_ring_top
bus $x_floor_vss $y_ring_top $y_follower_vss
bus $x_ib $y_cascode_ib $y_top

# nw: MP1's ring, Ru's far end and the column's rings on one bus
set y_mp1 [expr {([lindex $mp1 1] + [lindex $mp1 3]) / 2}]
via via1 [expr {[lindex $mp1 2] - 0.265}] $y_mp1 0.26 0.4
rect m2 [expr {$x_nw - 0.2}] [expr {$y_mp1 - 0.2}] [expr {[lindex $mp1 2] - 0.13}] [expr {$y_mp1 + 0.2}]
via via2 $x_nw $y_mp1
bus $x_nw $y_mp1 $y_follower_nw

# Ru's segments in series through their lower and upper heads, vdd and nw both at the bottom
set xc_ru [expr {([lindex $ru 0] + [lindex $ru 2]) / 2}]
set y_ru_bottom [expr {[lindex $ru 1] + 1.91}]
set y_ru_top [expr {[lindex $ru 3] - 1.91}]
set x_seg {}
for {set k 0} {$k < $ru_segments} {incr k} {
    lappend x_seg [expr {$xc_ru + ($k - ($ru_segments - 1) / 2.0) * 0.83}]
}
for {set k 1} {$k < $ru_segments} {incr k} {
    set y [expr {$k % 2 ? $y_ru_top : $y_ru_bottom}]
    rect m1 [expr {[lindex $x_seg [expr {$k - 1}]] - 0.125}] [expr {$y - 0.3}] [expr {[lindex $x_seg $k] + 0.125}] [expr {$y + 0.3}]
}
set x_ru_vdd [lindex $x_seg end]
set x_ru_nw [lindex $x_seg 0]
via via1 $x_ru_vdd $y_ru_bottom 0.26 0.6
rect m2 [expr {$x_ru_vdd - 0.2}] [expr {$y_ru_bottom - 0.25}] [expr {$x_vdd + 0.3}] [expr {$y_ru_bottom + 0.25}]
via via2 $x_vdd $y_ru_bottom
via via1 $x_ru_nw $y_ru_bottom 0.26 0.6
rect m2 [expr {$x_nw - 0.2}] [expr {$y_ru_bottom - 0.25}] [expr {$x_ru_nw + 0.2}] [expr {$y_ru_bottom + 0.25}]
via via2 $x_nw $y_ru_bottom

# Rg: lower head onto the gate trunk, upper head down to the slice on m2
set x_rgc [expr {([lindex $rg 0] + [lindex $rg 2]) / 2}]
set y_rg_in [expr {[lindex $rg 1] + 1.91}]
set y_rg_far [expr {[lindex $rg 3] - 1.91}]
via via1 $x_rgc $y_rg_in 0.26 0.6
rect m2 [expr {$x_rgc - 0.2}] [expr {$y_rg_in - 0.3}] [expr {$x_gate + 0.2}] [expr {$y_rg_in + 0.3}]
via via1 $x_rgc $y_rg_far 0.26 0.6
rect m2 [expr {$x_rgc - 0.2}] [expr {$y_rg_far - 0.3}] [expr {$x_rg + 0.2}] [expr {$y_rg_far + 0.3}]
rect m2 [expr {$x_rg - 0.2}] [expr {$y_rg_bottom - 0.18}] [expr {$x_rg + 0.2}] [expr {$y_rg_far + 0.3}]

# ports
proc port_label {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}
select top cell
port_label in metal2 $x_gate [expr {($y_gate + $ygp) / 2}] 1
port_label out metal3 $x_out [expr {($ydn + $ydp) / 2}] 2
port_label pw metal2 [expr {$x_ring + 2}] $y_pw 3
port_label ib metal3 $x_ib [expr {$y_top - 0.3}] 4
port_label en metal3 $x_en [expr {($y_en_bottom + $y_en_top) / 2}] 5
port_label vdd metal3 $x_vdd [expr {$y_dnw + 3}] 6
port_label vss metal3 $x_vss [expr {$y_vss + 2}] 7

# MN1's sources, named for the benches
box values [um [expr {[lindex $dnw 2] + 0.9}]] [um $y_tail] [um [expr {[lindex $dnw 2] + 0.9}]] [um $y_tail]
label tail c metal2

select top cell
writeall force
gds write lna_in
quit -noprompt
