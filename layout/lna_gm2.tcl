# lna_gm2 layout: cascoded common-source stage, its degenerated mirror interdigitated with the diode

# sizes, as in the schematic (total gate width in um)
set finger 3.0
set mirror_l 0.15
set md_fingers 3
set m2_fingers 19
set mdc_w 49
set mdc_nf 7
set mc_w 160
set mc_nf 32
set cascode_l 0.15
set rb_l 60
set ri_l 0.6
set mf_w 160
set mf_nf 32
set mu_w 1
set mu_l 3
set xp_l 8
set xn_l 0.5
set mh_l 0.5
set mb_l 0.15
set unit_l 34
set unit_pitch 1.89
set cs_side 30
set cc_side 28
set ct_side 12.5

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

# via1 with its extra enclosure above and below, so that the two columns of a 1 um finger fit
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

# A cap's m4 terminal, from inside the cap down to a via stack onto m3 (and m2 with to_m2) at y.
proc cap_drop {x inside y {to_m2 1}} {
    if {!$to_m2} {
        rect m4 [expr {$x - 0.26}] $inside [expr {$x + 0.26}] $y
        via via3 $x $y
        return
    }
    rect m4 [expr {$x - 0.26}] $inside [expr {$x + 0.26}] [expr {$y + 0.4}]
    via via3 $x [expr {$y + 0.7}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 1.0}]
    via via2 $x $y
}

# Gate bars on m1 above and below a multi-finger device, each lifted to m2 at the end nearer x_gate.
# Odd columns go to a narrow m2 strap near the top of the fingers (to x_high), even columns to one
# near the bottom (to x_low), so each strap crosses little of the other net's m1.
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
    return [list $y_high $y_low [expr {$yc - $f - 0.305}]]
}

drc off
load lna_gm2
cellname delete (UNNAMED)

# mirror row
# Single-finger devices at one pitch, the diode's fingers spread evenly through M2's, with a dummy
# at each end. The row does not share diffusion because both finger counts are odd, and a drain
# column shared by the diode and M2 would join xd to cas. M2 is contacted above the row and the
# diode below, so each gate bar stays on m1.
set f [expr {$finger / 2.0}]
set active [expr {$md_fingers + $m2_fingers}]
set diode_at {}
for {set k 0} {$k < $md_fingers} {incr k} {
    lappend diode_at [expr {1 + round(($k + 0.5) * $active / double($md_fingers) - 0.5)}]
}
set top_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w $finger l $mirror_l nf 1 guard 0 topc 1 botc 0]
set bottom_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w $finger l $mirror_l nf 1 guard 0 topc 0 botc 1]
set x_ibr 2.6
set row_x0 3.2
set row_pitch 1.0
set row {}
for {set i 0} {$i <= $active + 1} {incr i} {
    if {$i == 0} {
        set kind dummy
        set top 1
    } elseif {$i == $active + 1} {
        set kind dummy
        set top 0
    } elseif {$i in $diode_at} {
        set kind md
        set top 0
    } else {
        set kind m2
        set top 1
    }
    set xc [place_row [expr {$top ? $top_cell : $bottom_cell}] [expr {$row_x0 + $i * $row_pitch}] $top $finger]
    lappend row [list $kind $top $xc]
}
set row_x1 [expr {[lindex $row end 2] + 0.7}]

# row wiring
# M2's sources go down to the s2 bar on m3, the diode's to the sd bar on m2 below it, and the
# dummies to the ring. Diode drains go up to xd on m2, M2 drains to cas on an m3 bar over the
# fingers, so that no column runs past g2's bar (about 12 fF of cas to g2 and 60 fF to the
# substrate when they did).
set y_s2 [expr {-$f - 1.0}]
set y_sd [expr {-$f - 1.8}]
set y_vss [expr {-$f - 3.2}]
set y_xd [expr {$f + 1.1}]
set y_cas [expr {$f + 2.1}]
set y_drain -0.1
set y_pad [expr {$f + 0.305}]
set m2_pads {}
set md_pads {}
foreach device $row {
    lassign $device kind top xc
    set xs [expr {$xc - 0.22}]
    set xd [expr {$xc + 0.22}]
    via1_column $xs 0 [expr {$finger - 0.5}]
    via1_column $xd 0 [expr {$finger - 0.5}]
    switch $kind {
        m2 {
            rect m2 [expr {$xs - 0.13}] [expr {$y_s2 - 0.225}] [expr {$xs + 0.13}] 0.3
            via via2 $xs $y_s2 0.28 0.28
            via via2 $xd $y_drain 0.28 0.28
            lappend m2_pads $xc
        }
        md {
            rect m2 [expr {$xs - 0.13}] [expr {$y_sd - 0.15}] [expr {$xs + 0.13}] 0.3
            rect m2 [expr {$xd - 0.13}] -0.3 [expr {$xd + 0.13}] [expr {$y_xd + 0.15}]
            lappend md_pads $xc
        }
        dummy {
            set y_gate [expr {$top ? $y_pad : -$y_pad}]
            via via1 $xc $y_gate 0.26 0.26
            rect m2 [expr {$xs - 0.13}] [expr {$y_vss - 0.3}] [expr {$xd + 0.13}] [expr {max($y_gate + 0.18, 0.3)}]
        }
    }
}
rect m3 [expr {[lindex $m2_pads 0] - 0.5}] [expr {$y_s2 - 0.2}] [expr {[lindex $m2_pads end] - 0.22 + 0.3}] [expr {$y_s2 + 0.2}]
rect m2 [expr {[lindex $md_pads 0] - 0.35}] [expr {$y_sd - 0.15}] [expr {[lindex $md_pads end] - 0.09}] [expr {$y_sd + 0.15}]

# passives and cascodes above the row
set y_band [expr {$y_cas + 0.6}]
set rb [place XRb sky130_fd_pr__res_high_po_0p35 0 0 l $rb_l guard 0]
select cell XRb
rotate 90
move to [um [expr {$x_ibr - 1.08}]] [um $y_band]
set rb [bbox_of XRb]
set y_rb [expr {([lindex $rb 1] + [lindex $rb 3]) / 2}]
set x_g2 [expr {[lindex $rb 2] - 1.08}]
set y_ring [expr {[lindex $rb 3] + 1.5}]
set y_dev [expr {$y_ring + 1.5}]

set mdc [place XMDC sky130_fd_pr__nfet_01v8_lvt [expr {$x_ibr + 3}] $y_dev w [expr {$mdc_w / double($mdc_nf)}] l $cascode_l nf $mdc_nf guard 1 viagl 100 viagr 100 viasrc -30 viadrn +30]
set x_xd [expr {$x_ibr + 1.5}]
set x_vdd [expr {[lindex $mdc 2] + 1.5}]
set mc [place XMC sky130_fd_pr__nfet_01v8_lvt [expr {[lindex $mdc 2] + 3}] $y_dev w [expr {$mc_w / double($mc_nf)}] l $cascode_l nf $mc_nf guard 1 viagl 100 viagr 100 viasrc -30 viadrn +30]
set x_out [expr {[lindex $mc 2] + 1.5}]
set x_cas [expr {[lindex $mc 2] + 3}]
set x_mc [expr {([lindex $mc 0] + [lindex $mc 2]) / 2}]
set y_out [expr {[lindex $mc 3] + 1.5}]
set y_top [expr {[lindex $mc 3] + 3.2}]
set ct [place XCt sky130_fd_pr__cap_mim_m3_1 [expr {$x_mc - 0.2 - $ct_side / 2.0}] [expr {[lindex $mc 3] + 5}] w $ct_side l $ct_side]
set y_g2 [expr {$y_ring + 1.5}]
set cc_width [expr {$cc_side + 1.86}]
set cc [place XCc sky130_fd_pr__cap_mim_m3_1 [expr {$x_g2 + 2.5 - $cc_width}] [expr {$y_g2 + 3}] w $cc_side l $cc_side]

# substrate ring on vss around the row and Rb
set ring [list [expr {$x_ibr - 2}] $y_vss [expr {max($row_x1, [lindex $rb 2]) + 1.2}] $y_ring]
box values {*}[lmap v $ring {um $v}]
sky130::subconn_guard_draw
box values [um [expr {[lindex $ring 0] + 0.6}]] [um [expr {$y_vss - 0.085}]] [um [expr {[lindex $ring 2] - 0.6}]] [um [expr {$y_vss + 0.085}]]
sky130::mcon_draw
via1_column [expr {[lindex $ring 0] + 0.73}] $y_vss 0.26
box values [um [expr {[lindex $ring 0] + 0.6}]] [um [expr {$y_vss - 0.13}]] [um [expr {[lindex $ring 2] - 0.6}]] [um [expr {$y_vss + 0.13}]]
paint via1
rect m2 [lindex $ring 0] [expr {$y_vss - 0.3}] [lindex $ring 2] [expr {$y_vss + 0.3}]

# degeneration units below the ring
# One row of equal units with a dummy at each end, the diode's three spread through M2's
# nineteen as the fingers are. Tops go up to s2 (m3) or sd (m2), bottoms to a vss bar.
set unit_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l $unit_l guard 0]
set y_sdb [expr {$y_vss - 1.1}]
set y_s2b [expr {$y_vss - 2.2}]
set y_unit_top [expr {$y_s2b - 0.6}]
set x_unit0 [expr {[lindex $ring 0] + 2.4}]
set units {}
for {set k 0} {$k <= $active + 1} {incr k} {
    set x [expr {$x_unit0 + $k * $unit_pitch}]
    box values [um $x] 0 [um $x] 0
    set name [getcell $unit_cell]
    lassign [bbox_of $name] x0 y0 x1 y1
    select cell $name
    move to [um [expr {$x - ($x1 - $x0) / 2}]] [um [expr {$y_unit_top - ($y1 - $y0)}]]
    set y_unit_bottom [expr {$y_unit_top - ($y1 - $y0)}]
    if {$k == 0 || $k == $active + 1} {
        set kind dummy
    } elseif {$k in $diode_at} {
        set kind sd
    } else {
        set kind s2
    }
    lappend units [list $kind $x]
}
set y_head_top [expr {$y_unit_top - 1.08}]
set y_head_bottom [expr {$y_unit_bottom + 1.08}]
set sd_x {}
foreach unit $units {
    lassign $unit kind x
    via via1 $x $y_head_top 0.6 1.2
    via via1 $x $y_head_bottom 0.6 1.2
    switch $kind {
        s2 {
            rect m2 [expr {$x - 0.3}] [expr {$y_head_top - 0.6}] [expr {$x + 0.3}] [expr {$y_s2b + 0.2}]
            via via2 $x $y_s2b 0.4 0.4
        }
        sd {
            rect m2 [expr {$x - 0.3}] [expr {$y_head_top - 0.6}] [expr {$x + 0.3}] [expr {$y_sdb + 0.15}]
            lappend sd_x $x
        }
        dummy {
            rect m2 [expr {$x - 0.3}] [expr {$y_head_top - 0.6}] [expr {$x + 0.3}] $y_vss
        }
    }
}
set x_unit1 [lindex $units end 1]
rect m2 [expr {$x_unit0 - 1.5}] [expr {$y_head_bottom - 0.6}] [expr {$x_unit1 + 1.5}] [expr {$y_head_bottom + 0.6}]
foreach x [list [expr {$x_unit0 - 1.2}] [expr {$x_unit1 + 1.2}]] {
    rect m2 [expr {$x - 0.3}] [expr {$y_head_bottom - 0.6}] [expr {$x + 0.3}] $y_vss
}
rect m2 [expr {[lindex $sd_x 0] - 0.3}] [expr {$y_sdb - 0.15}] [expr {[lindex $sd_x end] + 0.3}] [expr {$y_sdb + 0.15}]

# s2 and sd across the ring
set x_s2_drops [list [expr {[lindex $m2_pads 0] - 0.22}] [expr {[lindex $m2_pads end] - 0.22}]]
foreach x $x_s2_drops {
    rect m3 [expr {$x - 0.3}] [expr {$y_s2b - 0.3}] [expr {$x + 0.3}] [expr {$y_s2 + 0.2}]
}
rect m3 [expr {min([lindex $x_s2_drops 0], [lindex $units 1 1]) - 0.4}] [expr {$y_s2b - 0.3}] [expr {max([lindex $x_s2_drops end], [lindex $units end-1 1]) + 0.4}] [expr {$y_s2b + 0.3}]
set x_sd_drop [expr {[lindex $md_pads 1] - 0.22}]
via via2 $x_sd_drop $y_sd 0.28 0.28
rect m3 [expr {$x_sd_drop - 0.3}] [expr {$y_sdb - 0.3}] [expr {$x_sd_drop + 0.3}] [expr {$y_sd + 0.2}]
via via2 $x_sd_drop $y_sdb 0.28 0.28

# s2's bypass, four MIM units over the resistor row
# Their bottom plates share one m3 sheet on vss, and m4 strips take the top plates up to s2.
set x_cs0 [expr {[lindex $ring 0] + 1.4}]
set y_cs_top [expr {$y_s2b - 2.0}]
set cs {}
foreach {name column line} {XCs1 0 0 XCs2 1 0 XCs3 0 1 XCs4 1 1} {
    set bbox [place $name sky130_fd_pr__cap_mim_m3_1 0 0 w $cs_side l $cs_side]
    set cs_w [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set cs_h [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    select cell $name
    move to [um [expr {$x_cs0 + $column * ($cs_w + 1.6)}]] [um [expr {$y_cs_top - ($line + 1) * $cs_h - $line * 1.6}]]
    lappend cs [bbox_of $name]
}
set y_cs_bottom [lindex $cs end 1]
rect m3 $x_cs0 $y_cs_bottom [lindex $cs end 2] $y_cs_top
set x_cs_right [expr {[lindex $cs 1 0] + $cs_side / 2.0}]
rect m3 [expr {[lindex $units 1 1] - 0.4}] [expr {$y_s2b - 0.3}] [expr {$x_cs_right + 0.4}] [expr {$y_s2b + 0.3}]
foreach column {0 1} {
    set x [expr {[lindex $cs $column 0] + $cs_side / 2.0}]
    rect m4 [expr {$x - 1.0}] [expr {[lindex $cs [expr {$column + 2}] 1] + 2}] [expr {$x + 1.0}] [expr {$y_s2b + 0.3}]
    via via3 $x $y_s2b 0.4 0.4
}
via via2 [expr {[lindex $cs 0 2] + 0.8}] $y_head_bottom 0.4 1.0

# cascode and replica straps, their gates joined at x_vdd
# Both are drawn with viasrc -30 and viadrn +30, which keeps the sources' m1 on the lower 30% of
# each finger and the drains' on the upper 30%.
lassign [strap $mdc [expr {$mdc_w / double($mdc_nf)}] $cascode_l $mdc_nf $x_vdd $x_ibr $x_xd] y_ib y_xd_strap y_mdc_bar
lassign [strap $mc [expr {$mc_w / double($mc_nf)}] $cascode_l $mc_nf $x_vdd $x_out $x_cas] y_out_strap y_cas_strap y_mc_bar
foreach x [list [expr {[lindex $mdc 2] - 0.265}] [expr {[lindex $mc 0] + 0.265}]] {
    rect m1 [expr {$x - 0.15}] [expr {$y_ring - 0.2}] [expr {$x + 0.15}] [expr {$y_dev + 1.0}]
    box values [um [expr {$x - 0.3}]] [um [expr {$y_ring - 0.085}]] [um [expr {$x + 0.3}]] [um [expr {$y_ring + 0.085}]]
    sky130::mcon_draw
}

# follower, pull-up and Ri, left of the ring
# Three m3 columns between the follower and the ring carry sense, vss and gd.
set x_sense [expr {[lindex $ring 0] - 4.4}]
set x_vss_left [expr {[lindex $ring 0] - 3.2}]
set x_gd [expr {[lindex $ring 0] - 2.0}]
set y_sense [expr {$y_top - 1.25}]
set mf [place XMF sky130_fd_pr__pfet_01v8 0 $y_dev w [expr {$mf_w / double($mf_nf)}] l $cascode_l nf $mf_nf guard 1 viagl 100 viagr 100 viasrc -30 viadrn +30]
select cell XMF
move to [um [expr {$x_sense - 0.9 - ([lindex $mf 2] - [lindex $mf 0])}]] [um $y_dev]
set mf [bbox_of XMF]
set mf_finger [expr {$mf_w / double($mf_nf)}]
lassign [strap $mf $mf_finger $cascode_l $mf_nf $x_sense $x_vss_left $x_gd] y_mf_drain y_mf_source y_mf_gate
set y_mf_gate_top [expr {[lindex $mf 1] + [lindex $mf 3] - $y_mf_gate}]

via via2 $x_sense $y_mf_gate 0.28 0.28
via via2 $x_sense $y_mf_gate_top 0.28 0.28
rect m3 [expr {$x_sense - 0.3}] [expr {$y_mf_gate - 0.3}] [expr {$x_sense + 0.3}] [expr {$y_sense + 0.3}]
via via2 $x_sense $y_sense 0.28 0.28

via via2 $x_vss_left $y_mf_drain 0.4 0.6
rect m3 [expr {$x_vss_left - 0.3}] [expr {$y_vss - 0.3}] [expr {$x_vss_left + 0.3}] [expr {$y_mf_drain + 0.3}]
via via2 $x_vss_left $y_vss 0.28 0.28
rect m2 [expr {$x_vss_left - 0.3}] [expr {$y_vss - 0.3}] [lindex $ring 0] [expr {$y_vss + 0.3}]

via via2 $x_gd $y_mf_source 0.4 0.6
rect m3 [expr {$x_gd - 0.3}] [expr {$y_rb - 0.3}] [expr {$x_gd + 0.3}] [expr {$y_mf_source + 0.3}]
set y_well_tie [expr {$y_dev + 0.5}]
rect m1 [expr {[lindex $mf 2] - 0.4}] [expr {$y_well_tie - 0.15}] [expr {$x_gd + 0.15}] [expr {$y_well_tie + 0.15}]
via via1 $x_gd $y_well_tie 0.3 0.3
via via2 $x_gd $y_well_tie 0.3 0.3

# Ri from ib to sense, along the sense track
set ri [place XRi sky130_fd_pr__res_high_po_0p35 0 0 l $ri_l guard 0]
select cell XRi
rotate 90
set ri [bbox_of XRi]
select cell XRi
move to [um [expr {$x_sense - 0.9 - ([lindex $ri 2] - [lindex $ri 0])}]] [um [expr {$y_sense - ([lindex $ri 3] - [lindex $ri 1]) / 2.0}]]
set ri [bbox_of XRi]
set x_ri_sense [expr {[lindex $ri 2] - 1.08}]
set x_ri_ib [expr {[lindex $ri 0] + 1.08}]
via via1 $x_ri_sense $y_sense 0.3 0.3
rect m2 [expr {$x_ri_sense - 0.3}] [expr {$y_sense - 0.2}] [expr {$x_ibr + 0.3}] [expr {$y_sense + 0.2}]
via via1 $x_ri_ib $y_sense 0.3 0.3
rect m2 [expr {$x_ri_ib - 0.3}] [expr {$y_sense - 0.3}] [expr {$x_ri_ib + 0.3}] [expr {$y_sense + 0.3}]

# pull-up, in its own n-well on vdd, left of the follower
set mu [place XMU sky130_fd_pr__pfet_01v8 0 $y_dev w $mu_w l $mu_l nf 1 guard 1 topc 0 botc 1 viagl 100 viagr 100]
select cell XMU
move to [um [expr {[lindex $mf 0] - 2.0 - ([lindex $mu 2] - [lindex $mu 0])}]] [um $y_dev]
set mu [bbox_of XMU]
set x_mu [expr {([lindex $mu 0] + [lindex $mu 2]) / 2}]
set y_mu [expr {([lindex $mu 1] + [lindex $mu 3]) / 2}]
set x_mu_source [expr {$x_mu - $mu_l / 2.0 - 0.145}]
set x_mu_drain [expr {$x_mu + $mu_l / 2.0 + 0.145}]
set y_mu_diff [expr {$y_mu + 0.18}]
set y_mu_gate [expr {$y_mu - 0.64}]
set x_vdd_left [expr {[lindex $mu 0] - 0.8}]
rect m1 [expr {$x_vdd_left - 0.15}] [expr {$y_mu_diff - 0.15}] [expr {$x_mu_source + 0.115}] [expr {$y_mu_diff + 0.15}]
via via1 $x_vdd_left $y_mu_diff 0.3 0.3
via via2 $x_vdd_left $y_mu_diff 0.3 0.3
rect m3 [expr {$x_vdd_left - 0.3}] [expr {$y_mu_diff - 0.3}] [expr {$x_vdd_left + 0.3}] [expr {$y_top + 0.3}]
via via1 $x_mu_drain $y_mu_diff 0.26 0.5
set y_mu_gd [expr {$y_dev - 0.9}]
rect m2 [expr {$x_mu_drain - 0.2}] [expr {$y_mu_gd - 0.2}] [expr {$x_mu_drain + 0.2}] $y_mu_diff
rect m2 [expr {$x_mu_drain - 0.2}] [expr {$y_mu_gd - 0.2}] [expr {$x_gd + 0.3}] [expr {$y_mu_gd + 0.2}]
via via2 $x_gd $y_mu_gd 0.28 0.28
via via1 $x_mu $y_mu_gate 0.5 0.26

# power-down inverter, hold and wake boost, in a row below the pull-up and the follower
# Each is drawn like the pull-up, one finger of 1 um in its own ring, the source joined to the ring
# on m1. The inverter's output (off) runs on m2 above the row to the pull-up's gate.
proc place_small {name device l x y top} {
    set bbox [place $name $device 0 $y w 1 l $l nf 1 guard 1 topc $top botc [expr {1 - $top}] viagl 100 viagr 100]
    select cell $name
    move to [um $x] [um $y]
    set bbox [bbox_of $name]
    set xc [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2}]
    set yc [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2}]
    set side [expr {$top ? -1 : 1}]
    return [list $bbox [expr {$xc - $l / 2.0 - 0.145}] $xc [expr {$xc + $l / 2.0 + 0.145}] \
        [expr {$yc + $side * 0.18}] [expr {$yc - $side * 0.64}]]
}
set y_pd [expr {$y_mu_gd - 6.4}]
lassign [place_small XMXP sky130_fd_pr__pfet_01v8 $xp_l [lindex $mu 0] $y_pd 0] xp x_xp_source x_xp x_xp_drain y_xp_diff y_xp_gate
lassign [place_small XMXN sky130_fd_pr__nfet_01v8 $xn_l [expr {[lindex $xp 2] + 2.0}] $y_pd 0] xn x_xn_source x_xn x_xn_drain y_xn_diff y_xn_gate
lassign [place_small XMH sky130_fd_pr__nfet_01v8 $mh_l [expr {[lindex $xn 2] + 2.0}] $y_pd 1] mh x_mh_source x_mh x_mh_drain y_mh_diff y_mh_gate
lassign [place_small XMB sky130_fd_pr__nfet_01v8_lvt $mb_l [expr {[lindex $mh 2] + 2.0}] $y_pd 0] mb x_mb_source x_mb x_mb_drain y_mb_diff y_mb_gate
set y_off [expr {[lindex $mh 3] + 0.8}]
set y_mu_vss [expr {$y_mu_gd - 0.8}]

# vdd: the inverter's pfet source and its ring
rect m1 [expr {$x_vdd_left - 0.15}] [expr {$y_xp_diff - 0.15}] [expr {$x_xp_source + 0.115}] [expr {$y_xp_diff + 0.15}]
via via1 $x_vdd_left $y_xp_diff 0.3 0.3
via via2 $x_vdd_left $y_xp_diff 0.3 0.3
rect m3 [expr {$x_vdd_left - 0.3}] [expr {$y_xp_diff - 0.3}] [expr {$x_vdd_left + 0.3}] $y_mu_diff

# vss: the nfets' sources and rings, up on m3 to the vss track
set x_vss_pd {}
foreach {x_source y_diff bbox} [list $x_xn_source $y_xn_diff $xn $x_mh_source $y_mh_diff $mh] {
    set x [expr {[lindex $bbox 0] - 1.0}]
    rect m1 [expr {$x - 0.15}] [expr {$y_diff - 0.15}] [expr {$x_source + 0.115}] [expr {$y_diff + 0.15}]
    via via1 $x $y_diff 0.3 0.3
    via via2 $x $y_diff 0.3 0.3
    rect m3 [expr {$x - 0.3}] [expr {$y_diff - 0.3}] [expr {$x + 0.3}] [expr {$y_mu_vss + 0.3}]
    via via2 $x $y_mu_vss 0.28 0.28
    lappend x_vss_pd $x
}
set x [expr {[lindex $mb 0] - 1.0}]
rect m1 [expr {$x - 0.15}] [expr {$y_mb_diff - 0.15}] [expr {[lindex $mb 0] + 0.3}] [expr {$y_mb_diff + 0.15}]
via via1 $x $y_mb_diff 0.3 0.3
via via2 $x $y_mb_diff 0.3 0.3
rect m3 [expr {$x - 0.3}] [expr {$y_mb_diff - 0.3}] [expr {$x + 0.3}] [expr {$y_mu_vss + 0.3}]
via via2 $x $y_mu_vss 0.28 0.28
rect m2 [expr {[lindex $x_vss_pd 0] - 0.3}] [expr {$y_mu_vss - 0.2}] [expr {$x_vss_left + 0.3}] [expr {$y_mu_vss + 0.2}]
via via2 $x_vss_left $y_mu_vss 0.28 0.28

# ib: the inverter's gates, from Ri's ib end on m2 and m3
via via1 $x_xp $y_xp_gate 0.5 0.26
via via1 $x_xn $y_xn_gate 0.5 0.26
rect m2 [expr {$x_xp - 0.25}] [expr {$y_xp_gate - 0.2}] [expr {$x_xn + 0.25}] [expr {$y_xp_gate + 0.2}]
via via2 $x_xp $y_xp_gate 0.28 0.28
rect m3 [expr {$x_xp - 0.3}] [expr {$y_xp_gate - 0.3}] [expr {$x_xp + 0.3}] [expr {$y_sense + 0.3}]
via via2 $x_xp $y_sense 0.28 0.28
rect m2 [expr {$x_xp - 0.3}] [expr {$y_sense - 0.2}] $x_ri_ib [expr {$y_sense + 0.2}]

# off: the inverter's drains, the hold's gate and the pull-up's gate
foreach x [list $x_xp_drain $x_xn_drain] y [list $y_xp_diff $y_xn_diff] {
    via via1 $x $y 0.26 0.5
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y_off + 0.2}]
}
via via1 $x_mh $y_mh_gate 0.5 0.26
rect m2 [expr {$x_mh - 0.2}] $y_mh_gate [expr {$x_mh + 0.2}] [expr {$y_off + 0.2}]
rect m2 [expr {$x_mu - 0.2}] [expr {$y_off - 0.2}] [expr {$x_mh + 0.2}] [expr {$y_off + 0.2}]
rect m2 [expr {$x_mu - 0.2}] [expr {$y_off - 0.2}] [expr {$x_mu + 0.2}] $y_mu_gate

# sense: the boost's gate and source, over to the follower's gate column
# Its source and drain are 0.44 um apart, so their via1 get no side enclosure.
via via1 $x_mb $y_mb_gate 0.5 0.26
via1_column $x_mb_source $y_mb_diff 0.5
rect m2 [expr {$x_mb_source - 0.13}] [expr {$y_mb_gate - 0.2}] [expr {$x_mb_source + 0.13}] [expr {$y_mb_diff + 0.25}]
rect m2 [expr {$x_mb - 0.25}] [expr {$y_mb_gate - 0.2}] [expr {$x_sense + 0.2}] [expr {$y_mb_gate + 0.2}]
via via2 $x_sense $y_mb_gate 0.28 0.28
rect m3 [expr {$x_sense - 0.3}] [expr {$y_mb_gate - 0.3}] [expr {$x_sense + 0.3}] $y_mf_gate

# gd: the boost's drain and the hold's, up on m3 to the pull-up's gd track
via1_column $x_mb_drain $y_mb_diff 0.5
via via2 $x_mb_drain $y_mb_diff 0.28 0.28
rect m3 [expr {$x_mb_drain - 0.3}] [expr {$y_mb_diff - 0.3}] [expr {$x_mb_drain + 0.3}] [expr {$y_mu_gd + 0.3}]
via via2 $x_mb_drain $y_mu_gd 0.28 0.28
via via1 $x_mh_drain $y_mh_diff 0.26 0.5
via via2 $x_mh_drain $y_mh_diff 0.28 0.28
rect m3 [expr {$x_mh_drain - 0.3}] [expr {$y_mh_diff - 0.3}] [expr {$x_mh_drain + 0.3}] [expr {$y_mu_gd + 0.3}]
via via2 $x_mh_drain $y_mu_gd 0.28 0.28

# g2: M2's gates, Rb and Cc's top plate
set g2_x0 [expr {[lindex $m2_pads 0] - 0.145}]
set g2_x1 [expr {max([lindex $m2_pads end] + 0.145, $x_g2 + 0.15)}]
rect m1 $g2_x0 [expr {$y_pad - 0.145}] $g2_x1 [expr {$y_pad + 0.145}]
rect m1 [expr {$x_g2 - 0.15}] $y_pad [expr {$x_g2 + 0.15}] [expr {$y_g2 + 0.3}]
via via1 $x_g2 $y_g2 0.3 0.4
set x_cc [expr {[lindex $cc 0] + $cc_side - 0.3}]
rect m2 [expr {$x_g2 - 0.3}] [expr {$y_g2 - 0.3}] [expr {$x_cc + 0.3}] [expr {$y_g2 + 0.3}]
cap_drop $x_cc [expr {[lindex $cc 1] + 2}] $y_g2

# gd: diode gates and Rb, over to the follower's column
rect m1 [expr {$x_ibr - 0.15}] [expr {-$y_pad - 0.145}] [expr {[lindex $md_pads end] + 0.145}] [expr {-$y_pad + 0.145}]
rect m1 [expr {$x_ibr - 0.15}] [expr {-$y_pad}] [expr {$x_ibr + 0.15}] $y_rb
via via1 $x_ibr $y_rb 0.3 0.3
via via2 $x_ibr $y_rb 0.3 0.3
rect m3 [expr {$x_gd - 0.3}] [expr {$y_rb - 0.3}] [expr {$x_ibr + 0.3}] [expr {$y_rb + 0.3}]

# sense: replica drain up and over to the follower's gate column
rect m3 [expr {$x_ibr - 0.3}] [expr {$y_ib - 0.3}] [expr {$x_ibr + 0.3}] [expr {$y_sense + 0.3}]
via via2 $x_ibr $y_ib 0.4 0.6
via via2 $x_ibr $y_sense 0.4 0.4

# xd and cas tracks
rect m2 [expr {$x_xd - 0.2}] [expr {$y_xd - 0.15}] [expr {[lindex $md_pads end] + 0.35}] [expr {$y_xd + 0.15}]
via via2 $x_xd $y_xd 0.28 0.28
rect m3 [expr {$x_xd - 0.3}] [expr {$y_xd - 0.3}] [expr {$x_xd + 0.3}] [expr {$y_xd_strap + 0.3}]
via via2 $x_xd $y_xd_strap 0.4 0.6
rect m3 [expr {[lindex $m2_pads 0] + 0.07}] [expr {$y_drain - 0.15}] [expr {max([lindex $m2_pads end] + 0.37, $x_cas + 0.3)}] [expr {$y_drain + 0.15}]
rect m3 [expr {$x_cas - 0.3}] [expr {$y_drain - 0.15}] [expr {$x_cas + 0.3}] [expr {$y_cas_strap + 0.3}]
via via2 $x_cas $y_cas_strap 0.4 0.6

# out: cascode drain to Ct's top plate
rect m3 [expr {$x_out - 0.3}] [expr {$y_out_strap - 0.3}] [expr {$x_out + 0.3}] [expr {$y_out + 0.3}]
via via2 $x_out $y_out_strap 0.4 0.6
via via2 $x_out $y_out
rect m2 [expr {$x_mc - 0.3}] [expr {$y_out - 0.3}] [expr {$x_out + 0.3}] [expr {$y_out + 0.3}]
cap_drop $x_mc [expr {[lindex $ct 1] + 2}] $y_out

# vdd: cascode gates and Ct's bottom plate
set x_ct [expr {[lindex $ct 2] - 0.26}]
rect m2 [expr {$x_vdd - 0.3}] [expr {min($y_mdc_bar, $y_mc_bar) - 0.18}] [expr {$x_vdd + 0.3}] [expr {$y_top + 0.3}]
via via2 $x_vdd $y_top
rect m3 [expr {$x_vdd_left - 0.3}] [expr {$y_top - 0.3}] [expr {$x_ct + 0.3}] [expr {$y_top + 0.3}]
cap_drop $x_ct [expr {[lindex $ct 1] + 2}] $y_top 0

# ports
proc port_label {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}
set x_in [expr {[lindex $cc 2] - 0.26}]
rect m4 [expr {$x_in - 0.2}] [expr {[lindex $cc 3] - 3}] [expr {$x_in + 0.2}] [expr {[lindex $cc 3] - 1}]
port_label in metal4 $x_in [expr {[lindex $cc 3] - 2}] 1
port_label out metal3 $x_out [expr {$y_out_strap + 1}] 2
port_label ib metal2 $x_ri_ib $y_sense 3
port_label vdd metal2 $x_vdd [expr {$y_top - 1}] 4
port_label vss metal2 [expr {[lindex $ring 0] + 2}] $y_vss 5

# The gate node is named for the bench's probe.
box values [um $x_g2] [um [expr {$y_g2 - 1}]] [um $x_g2] [um [expr {$y_g2 - 1}]]
label g2 c metal1

select top cell
writeall force
gds write lna_gm2
quit -noprompt
