# eisvogel_core layout: the RF row along the top edge, lna_bias and fbb_dac below it, fbb_amp at the foot

# helpers
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 {w 0.4}} { rect $layer $x0 [expr {$y - $w / 2}] $x1 [expr {$y + $w / 2}] }
proc vwire {layer x y0 y1 {w 0.4}} { rect $layer [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1 }

# A via of the kit's own drawing routine, centred on x y.
proc via {kind x y {w 0.4} {h 0.4}} {
    box values [um [expr {$x - $w/2}]] [um [expr {$y - $h/2}]] [um [expr {$x + $w/2}]] [um [expr {$y + $h/2}]]
    sky130::${kind}_draw
}

# A leaf with its own origin at x y, in one of Magic's orientations.
array set matrix {0 {1 0 0 1} v {1 0 0 -1} h {-1 0 0 1} 270 {0 -1 1 0} 90h {0 -1 -1 0}}
proc place {name cell orient x y} {
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
    set ::leaf($name) [list {*}$::matrix($orient) $x $y]
}

# a point given in a leaf's own coordinates
proc at {name x y} {
    lassign $::leaf($name) a b c d x0 y0
    return [list [expr {$x0 + $a * $x + $b * $y}] [expr {$y0 + $c * $x + $d * $y}]]
}

# An m4 run onto a rail on m5.
proc rail_tap {x y0 y_rail {w 0.6}} {
    vwire m4 $x $y0 $y_rail $w
    via via4 $x $y_rail 1.18 1.18
}

proc pin {name layer x0 y0 x1 y1 index class use} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

drc off
load eisvogel_core
cellname delete (UNNAMED)

# floorplan, from the foot up
# fbb_amp lies on its side with its trunks' lower ends to the right, where the channel takes them up.
# Above it run two tracks, then lna_bias and fbb_dac, the supply rails, four tracks and the RF row.
set x_amp 1.0
set y_amp 0.0
set y_tap 100.5
set y_ib_amp 102.0
set x_bias 172.36
set y_bias 103.725
set x_dac 197.01
set y_dac 210.0
set y_bias_top [expr {$y_bias + 123.575}]
set y_vss [expr {$y_bias_top + 2.5}]
set y_vdd [expr {$y_vss + 5}]
set y_ib_gm2 [expr {$y_vdd + 3.5}]
set y_ib_buf [expr {$y_ib_gm2 + 1.5}]
set y_en [expr {$y_ib_buf + 1.5}]
set y_pw [expr {$y_en + 1.5}]
set y_ib_in [expr {$y_pw + 1.5}]

# RF row, lna_in upside down so that its gate and drain trunks end near the top edge
# It stands 12 um above the upper track, so that lna_gm2's source bypass clears the tracks.
set x_in 81.425
set y_in [expr {$y_pw + 12.0 + 94.4}]
set top [expr {$y_in + 9.8}]
set x_dcb 39.74
set y_dcb [expr {$top - 26.8}]
set x_gm2 [expr {$x_in + 72.71 + 3 + 67.1}]
set y_gm2 [expr {$top - 41.45}]
set tank_y 20.45
# lna_buf right of lna_gm2's follower, with its vdd drop clear of the channel's columns
set x_buf [expr {$x_gm2 + 29.79 + 6.0 + 16}]
set y_buf [expr {$y_gm2 + $tank_y + 20.875}]

# channel at the right, one column for each of fbb_amp's ports
set x_ch [dict create vss 248.5 ib 250.0 inp 251.5 out 253.0 en 254.5 vdd 256.0]
set right 281.0

place Xdcb rf_dcblock 0 $x_dcb $y_dcb
place Xin lna_in v $x_in $y_in
place Xgm2 lna_gm2 h $x_gm2 $y_gm2
place Xbuf lna_buf 90h $x_buf $y_buf
place Xbias lna_bias h $x_bias $y_bias
place Xdac fbb_dac h $x_dac $y_dac
place Xamp fbb_amp 270 $x_amp $y_amp

# supply rails
hwire m5 $y_vss 0 $right 3.0
hwire m5 $y_vdd 0 $right 3.0

# rfin and rfdc
lassign [at Xdcb -38.5 0] x y
hwire m3 $y 0 $x 0.6
lassign [at Xdcb 0 24.8] x y
vwire m4 $x $y $top
set x_rfdc $x

# gate: the trunk's foot, straight up on m3
lassign [at Xin 7.56 4.85] x_gate y
via via2 $x_gate $y 0.3 0.3
vwire m3 $x_gate $y $top 0.3

# stage1: the drain trunk continued up
lassign [at Xin 40.81 9.2] x_stage1 y
vwire m3 $x_stage1 $y $top 0.3

# lna_in's en, jogged clear of MP1 and down its side
lassign [at Xin 27.04 17.85] x0 y0
lassign [at Xin 36.2 18.15] x1 y1
rect m3 $x0 $y0 $x1 $y1
lassign [at Xin 36 18] x y
via via3 $x $y 0.32 0.32
vwire m4 $x $y $y_en
via via3 $x $y_en 0.32 0.32
set x_en_in $x

# lna_in's vdd trunk, and pw and vss from Cpw's own columns at the foot
lassign [at Xin 45.81 21.0] x y
via via3 $x $y 0.6 0.6
rail_tap $x $y $y_vdd
lassign [at Xin 60.01 94.0] x y
vwire m4 $x $y $y_pw 0.52
via via3 $x $y_pw 0.32 0.32
set x_pw_in $x
lassign [at Xin 72.41 94.0] x y
rail_tap $x $y $y_vss 0.52

# inter: Cc's bottom plate column, up to the edge
lassign [at Xgm2 66.84 38.5] x_inter y
vwire m4 $x_inter $y $top 0.3

# tank: Ct's top plate up to the edge, and across to lna_buf's gate
# The run leaves the plate at its lowest height, which sets how high lna_buf stands.
lassign [at Xgm2 16.5 31.9] x_tank y
vwire m4 $x_tank $y $top 0.3
lassign [at Xgm2 16.4 $tank_y] x0 y
lassign [at Xbuf 20.875 12.6] x1 -
hwire m4 $y $x0 [expr {$x1 + 0.16}] 0.3
via via3 $x1 $y 0.32 0.32
lassign [at Xbuf 20.875 11.9] x2 -
hwire m3 $y [expr {$x1 - 0.16}] [expr {$x2 + 0.16}] 0.4
via via2 $x2 $y 0.3 0.3

# lna_gm2's ib from Ri's end straight down on m4, past the follower and beside the bypass
lassign [at Xgm2 -8.38 16.6] x y
via via2 $x $y 0.3 0.3
rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
via via3 $x $y 0.32 0.32
vwire m4 $x $y $y_ib_gm2
via via3 $x $y_ib_gm2 0.32 0.32
set x_ib_gm2 $x

# lna_gm2's vss from the bypass's bottom-plate sheet, and vdd along the mirror row and down beside it
lassign [at Xgm2 20.0 -71.0] x y
set y_foot [expr {$y_gm2 - 71.3 - 1.2}]
vwire m3 $x $y $y_foot 0.6
via via3 $x [expr {$y_foot + 0.3}] 0.32 0.32
rail_tap $x [expr {$y_foot + 0.3}] $y_vss
lassign [at Xgm2 12.13 17.85] x0 y
lassign [at Xgm2 -0.8 17.85] x -
via via3 $x0 $y 0.32 0.32
hwire m4 $y [expr {$x0 - 0.2}] [expr {$x + 0.2}]
rail_tap $x $y $y_vdd

# out: the sink drains' bar straight out to the right edge
lassign [at Xbuf 25.59 1.8] x y_out
hwire m3 $y_out $x $right 0.4

# lna_buf's ib, vss and vdd
lassign [at Xbuf 36.99 3.0] x y
via via3 $x $y 0.32 0.32
vwire m4 $x $y $y_ib_buf
via via3 $x $y_ib_buf 0.32 0.32
set x_ib_buf $x
lassign [at Xbuf 50.3 -3.6] x y0
lassign [at Xbuf 51.9 -3.6] - y1
vwire m2 $x $y0 $y1 0.6
via via2 $x [expr {$y1 + 0.3}] 0.3 0.3
vwire m3 $x [expr {$y1 + 0.3}] [expr {$y1 - 0.5}]
via via3 $x [expr {$y1 - 0.4}] 0.32 0.32
rail_tap $x [expr {$y1 - 0.4}] $y_vss
lassign [at Xbuf 30.805 15.7] x0 y
lassign [at Xbuf 30.805 17.8] x1 -
hwire m2 $y $x0 $x1 0.6
set x [expr {$x1 + 0.3}]
via via2 $x $y 0.3 0.3
vwire m3 $x $y [expr {$y - 1.0}]
via via3 $x [expr {$y - 0.7}] 0.32 0.32
rail_tap $x [expr {$y - 0.7}] $y_vdd

# lna_bias: ib_gm2 and ib_buf up to their tracks, and on to their leaves
lassign [at Xbias 12.5 109.5] x y
vwire m3 $x $y [expr {$y_ib_gm2 + 0.2}] 0.5
hwire m3 $y_ib_gm2 [expr {$x - 0.25}] [expr {$x_ib_gm2 + 0.2}] 0.4
lassign [at Xbias 13.5 112.0] x y
vwire m3 $x $y [expr {$y_ib_buf + 0.2}] 0.5
hwire m3 $y_ib_buf [expr {$x - 0.25}] [expr {$x_ib_buf + 0.2}] 0.4

# lna_bias: vdd and vss up to the rails
lassign [at Xbias 1.5 104.5] x y
vwire m3 $x $y [expr {$y_vdd - 1.0}] 0.5
via via3 $x [expr {$y_vdd - 1.2}] 0.32 0.32
rail_tap $x [expr {$y_vdd - 1.2}] $y_vdd
lassign [at Xbias 0.5 56.3] x y
vwire m3 $x $y [expr {$y_vss - 1.0}] 0.5
via via3 $x [expr {$y_vss - 1.2}] 0.32 0.32
rail_tap $x [expr {$y_vss - 1.2}] $y_vss

# lna_bias: en over the vss trunk on m4, then out to the edge; iref along the cell's foot
# en leaves between the ends of the vss and vdd trunks.
lassign [at Xbias 2.5 58.5] x y_en_pin
via via3 $x $y_en_pin 0.32 0.32
set x_en_out [expr {$x_bias + 1.6}]
hwire m4 $y_en_pin $x $x_en_out
via via3 $x_en_out $y_en_pin 0.32 0.32
hwire m3 $y_en_pin $x_en_out $right 0.3
lassign [at Xbias 4.5 0.0] x y_iref
hwire m3 $y_iref [expr {$x - 0.25}] $right 0.3

# lna_bias's ib_in up on m4 past the rails and tracks, then along its own track to lna_in's ib
lassign [at Xbias 16.5 123.2] x y
via via3 $x $y 0.32 0.32
vwire m4 $x $y $y_ib_in
via via3 $x $y_ib_in 0.32 0.32
lassign [at Xin 17.5 94.0] x_ib_in y_top
hwire m3 $y_ib_in [expr {$x_ib_in - 0.2}] [expr {$x + 0.2}] 0.4
vwire m3 $x_ib_in [expr {$y_ib_in - 0.2}] $y_top 0.4

# ib_dac across the trunks on m4 to the string's top
lassign [at Xdac 19.2 -5.0] x_itop y
lassign [at Xbias 14.5 [expr {$y - $y_bias}]] x -
via via3 $x $y 0.32 0.32
hwire m4 $y $x $x_itop
via via3 $x_itop $y 0.32 0.32

# ib_amp down its own trunk to the lower track
lassign [at Xbias 15.5 94.5] x y
vwire m3 $x $y [expr {$y_ib_amp - 0.2}] 0.5
hwire m3 $y_ib_amp [expr {$x - 0.25}] [expr {[dict get $x_ch ib] + 0.2}]
via via3 [dict get $x_ch ib] $y_ib_amp 0.32 0.32

# tap: fbb_dac's output down to the other track
lassign [at Xdac 10.53 -32.0] x y
vwire m3 $x $y [expr {$y - 1.8}] 0.38
via via3 $x [expr {$y - 1.5}] 0.32 0.32
vwire m4 $x [expr {$y - 1.5}] $y_tap
via via3 $x $y_tap 0.32 0.32
hwire m3 $y_tap $x [expr {[dict get $x_ch inp] + 0.2}]
via via3 [dict get $x_ch inp] $y_tap 0.32 0.32

# fbb_dac's code bits out to the edge, and its supplies from the foot up to the rails
set index 0
foreach y_top {-6.125 -12.725 -19.325 -25.925} {
    lassign [at Xdac -7.0 $y_top] x y
    via via1 $x $y 0.26 0.26
    hwire m2 $y [expr {$x - 0.15}] [expr {$x + 0.75}] 0.36
    via via2 [expr {$x + 0.6}] $y 0.3 0.3
    hwire m3 $y [expr {$x + 0.6}] $right 0.3
    set y_bit(b$index) $y
    incr index
}
foreach {x_leaf step drop rail} [list -9.0 1.5 34.4 $y_vdd -5.4 6.6 33.2 $y_vss] {
    lassign [at Xdac $x_leaf -31.0] x y
    set x_feed [expr {$x + $step}]
    set y_feed [expr {$y_dac - $drop}]
    vwire m2 $x $y [expr {$y_feed - 0.3}]
    via via2 $x $y_feed 0.3 0.3
    hwire m3 $y_feed $x $x_feed
    via via3 $x_feed $y_feed 0.32 0.32
    rail_tap $x_feed $y_feed $rail
}

# fbb_amp: the follower's feedback, inn onto out on m4 across the nz and inf trunks
lassign [at Xamp 57 -107.8] x y0
lassign [at Xamp 60 -107.8] - y1
via via3 $x $y0 0.32 0.32
via via3 $x $y1 0.32 0.32
vwire m4 $x $y0 $y1

# fbb_amp: each port's trunk continued to the channel, then up its own column
# The trunks higher on the cell's side turn up nearer the cell, so no column crosses another's run.
foreach {net trunk low} {vss 63 -195.075 ib 62 -178.295 inp 61 -244.17 out 57 -188.64 en 50 -193.595 vdd 48 -145.74} {
    lassign [at Xamp $trunk [expr {$low + 0.3}]] x0 y
    set x [dict get $x_ch $net]
    hwire m3 $y $x0 [expr {$x + 0.2}]
    via via3 $x $y 0.32 0.32
    set y_port($net) $y
}
rail_tap [dict get $x_ch vss] $y_port(vss) $y_vss 0.8
vwire m4 [dict get $x_ch ib] $y_port(ib) $y_ib_amp
vwire m4 [dict get $x_ch inp] $y_port(inp) $y_tap
rail_tap [dict get $x_ch vdd] $y_port(vdd) $y_vdd 0.8

# pw: fbb_amp's out up the channel and along the upper track to Cpw's column
set x [dict get $x_ch out]
vwire m4 $x $y_port(out) $y_pw
via via3 $x $y_pw 0.32 0.32
hwire m3 $y_pw $x_pw_in [expr {$x + 0.2}] 0.3

# en: fbb_amp, lna_bias's run to the edge, and lna_in along its track
set x [dict get $x_ch en]
vwire m4 $x $y_port(en) $y_en
via via3 $x $y_en_pin 0.32 0.32
via via3 $x $y_en 0.32 0.32
hwire m3 $y_en $x_en_in [expr {$x + 0.2}] 0.3

# ports
pin rfin metal3 0 [expr {$y_dcb - 0.3}] 1.0 [expr {$y_dcb + 0.3}] 1 inout analog
pin rfdc metal4 [expr {$x_rfdc - 0.2}] [expr {$top - 1.0}] [expr {$x_rfdc + 0.2}] $top 2 inout analog
pin gate metal3 [expr {$x_gate - 0.15}] [expr {$top - 1.0}] [expr {$x_gate + 0.15}] $top 3 inout analog
pin stage1 metal3 [expr {$x_stage1 - 0.15}] [expr {$top - 1.0}] [expr {$x_stage1 + 0.15}] $top 4 inout analog
pin inter metal4 [expr {$x_inter - 0.15}] [expr {$top - 1.0}] [expr {$x_inter + 0.15}] $top 5 inout analog
pin tank metal4 [expr {$x_tank - 0.15}] [expr {$top - 1.0}] [expr {$x_tank + 0.15}] $top 6 inout analog
pin out metal3 [expr {$right - 1.0}] [expr {$y_out - 0.2}] $right [expr {$y_out + 0.2}] 7 inout analog
pin iref metal3 [expr {$right - 1.0}] [expr {$y_iref - 0.15}] $right [expr {$y_iref + 0.15}] 8 inout analog
pin en metal3 [expr {$right - 1.0}] [expr {$y_en_pin - 0.15}] $right [expr {$y_en_pin + 0.15}] 9 input signal
set index 10
foreach bit {b3 b2 b1 b0} {
    pin $bit metal3 [expr {$right - 1.0}] [expr {$y_bit($bit) - 0.15}] $right [expr {$y_bit($bit) + 0.15}] $index input signal
    incr index
}
# The rails are labelled at both ends only, so that the abstract offers them at the edge.
foreach x0 [list 0 [expr {$right - 1.0}]] {
    pin vdd metal5 $x0 [expr {$y_vdd - 1.5}] [expr {$x0 + 1.0}] [expr {$y_vdd + 1.5}] 14 inout power
    pin vss metal5 $x0 [expr {$y_vss - 1.5}] [expr {$x0 + 1.0}] [expr {$y_vss + 1.5}] 15 inout ground
}

# abstract
# OBS_BBOX spreads the obstruction over the whole cell on every metal, where -hide alone would stop at each
# layer's own paint and leave met4 open over fbb_amp. -pinonly keeps each pin to its label at the edge.
select top cell
property OBS_BBOX [box values]
save eisvogel_core
gds write eisvogel_core
lef write eisvogel_core -hide -pinonly
quit -noprompt
