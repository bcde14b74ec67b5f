# rf_dcblock layout: six MIM units in parallel, bottom plates on rfin, top plates on out

set side 22.5
set columns 3
set rows 2

# helpers
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc port_label {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

drc off
load rf_dcblock
cellname delete (UNNAMED)

# the array, centred on the origin
# The generator joins each column's top plates through m4 stubs between the rows and takes every
# bottom plate up to an m4 column at the unit's right edge. Units sit 1.2 um apart on m3.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCdc w $side l $side nx $columns ny $rows
select cell XCdc
lassign [lmap v [box values] {magic::i2u $v}] x0 y0 x1 y1
move to [um [expr {($x0 - $x1) / 2}]] [um [expr {($y0 - $y1) / 2}]]
select cell XCdc
lassign [lmap v [box values] {magic::i2u $v}] x0 y0 x1 y1
select clear

# A unit is its side plus 1.86 um of m3, and the stubs stand 0.6 um beyond the m3.
set pitch [expr {$side + 1.86 + 1.2}]
set plate_x0 $x0
set plate_x1 $x1
set plate_y0 [expr {$y0 + 0.6}]
set stub_y $y1

# rfin: the bottom plates merged into one m3 sheet, which also runs under out's bar
set y_bar [expr {$stub_y + 0.6}]
rect m3 [expr {$plate_x0 - 1}] [expr {$plate_y0 - 1.6}] [expr {$plate_x1 + 1}] [expr {$y_bar + 1.6}]

# out: the top plates' stubs joined by one m4 bar above the array
# The bar clears the bottom plates' m4 columns, which stop at the stubs' height.
rect m4 $plate_x0 [expr {$y_bar - 0.3}] $plate_x1 [expr {$y_bar + 0.3}]
for {set k 0} {$k < $columns} {incr k} {
    set x [expr {$plate_x0 + 0.2 + $side / 2.0 + $k * $pitch}]
    rect m4 [expr {$x - 0.26}] [expr {$stub_y - 0.2}] [expr {$x + 0.26}] $y_bar
}

port_label rfin metal3 0 [expr {$plate_y0 + 1}] 1
port_label out metal4 0 $y_bar 2

select top cell
writeall force
gds write rf_dcblock
quit -noprompt
