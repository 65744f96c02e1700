# Column sink pair

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.1 0 0 0 center $layer
    port make
}

file mkdir build/layout
drc off
load column_sink -silent
select top cell
erase *

# six rows of W=0.5 L=8, bottom to top: dummy, A, B, B, A, dummy (A col, B ref_out)
set width 0.5
set pitch 1.1
set gate_left 0.30
set gate_right 8.30
set diff_right 8.59

# rows with source contacts on the left, drain contacts on the right
for {set row 0} {$row < 6} {incr row} {
    set y0 [expr {$row * $pitch}]
    set y1 [expr {$y0 + $width}]
    set yc [expr {$y0 + $width / 2}]
    rect ndiff 0 $y0 $diff_right $y1
    rect ndc 0.06 [expr {$yc - 0.085}] 0.23 [expr {$yc + 0.085}]
    rect ndc 8.36 [expr {$yc - 0.085}] 8.53 [expr {$yc + 0.085}]
    rect li 8.28 [expr {$yc - 0.085}] 8.61 [expr {$yc + 0.085}]
}

# shared gate of the four active rows, contacted in the gap between the B rows
rect poly $gate_left 0.97 $gate_right 5.03
rect pc 0.60 2.915 0.77 3.085
rect li 0.60 2.835 0.77 3.165
rect mcon 0.60 2.915 0.77 3.085
rect m1 -0.40 2.885 0.83 3.115

# dummy gates, each contacted on its outer side
rect poly $gate_left -0.45 $gate_right 0.63
rect pc 0.60 -0.37 0.77 -0.20
rect poly $gate_left 5.37 $gate_right 6.45
rect pc 0.60 6.20 0.77 6.37

# substrate ties along bottom and top
foreach {y0 y1} {-1.02 -0.61 6.61 7.02} {
    rect psd 0 $y0 $diff_right $y1
    for {set x 0.20} {$x < 8.4} {set x [expr {$x + 0.54}]} {
        rect psc $x [expr {$y0 + 0.12}] [expr {$x + 0.17}] [expr {$y1 - 0.12}]
        rect mcon $x [expr {$y0 + 0.12}] [expr {$x + 0.17}] [expr {$y1 - 0.12}]
    }
    rect li 0 [expr {$y0 + 0.12}] $diff_right [expr {$y1 - 0.12}]
    rect m1 0 [expr {$y0 + 0.09}] $diff_right [expr {$y1 - 0.09}]
}

# vss in local interconnect: sources, dummy gates and dummy drains to both ties
rect li 0.06 -0.90 0.23 6.90
rect li 0.60 -0.90 0.77 -0.12
rect li 0.60 6.12 0.77 6.90
rect li 8.36 -0.90 8.53 0.335
rect li 8.36 5.665 8.53 6.90

# ref_out drains joined between the B rows, out on metal1
rect li 8.36 2.365 8.53 3.535
rect mcon 8.36 2.915 8.53 3.085
rect m1 8.33 2.855 9.90 3.145

# col drains up to a metal2 strap over ref_out
foreach yc {1.35 4.65} {
    rect mcon 8.36 [expr {$yc - 0.085}] 8.53 [expr {$yc + 0.085}]
    rect m1 8.30 [expr {$yc - 0.16}] 9.32 [expr {$yc + 0.16}]
    rect via1 9.03 [expr {$yc - 0.13}] 9.29 [expr {$yc + 0.13}]
}
rect m2 9.00 1.19 9.32 4.81

# ports
pin nbias metal1 -0.40 2.885 0.00 3.115
pin ref_out metal1 9.50 2.855 9.90 3.145
pin col metal2 9.00 2.80 9.32 3.20
pin vss metal1 0.00 -0.88 0.40 -0.65

# check and write
select top cell
drc on
drc check
drc catchup
set errors [drc listall why]
puts "column_sink: [expr {[llength $errors] / 2}] kinds of Magic DRC error, box [box size]"
foreach {why boxes} $errors { puts "  $why: [llength $boxes]" }
cd build/layout
save column_sink
gds write column_sink
quit -noprompt
