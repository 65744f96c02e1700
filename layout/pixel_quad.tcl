# Pixel quad

# device sizes from xschem/pixel.sch, W per finger and L in um
#          kind     W     L     fingers
set sizes {
    M1    lvt      0.42  1     1
    MC2   lvt      1     3     1
    M3    lvt      0.84  0.15  1
    M9    lvt      0.42  1     1
    MC10  nominal  1     1     1
    M11   nominal  0.42  0.15  1
    M12   nominal  0.42  0.15  1
    M5    lvt      0.42  0.5   1
    MC6   nominal  2     1     1
    M4    native   0.42  0.5   1
    M7    lvt      2     3     2
    M8    nominal  1     0.15  1
}

# drain, gate and source of each device
set terminals {
    M1    {anode vq vss}
    MC2   {node2 anode node2}
    M3    {node2 node3 vss}
    M9    {anode vdd node3}
    MC10  {vss node3 vss}
    M11   {node2 win vss}
    M12   {node2 sel vss}
    M5    {store node2 win}
    MC6   {vss store vss}
    M4    {vrst rst store}
    M7    {vdd store follower}
    M8    {follower sel col}
}

# rows, left to right: the upper row has its gates on top, the lower row below
set upper_row {M1 M9 MC10 MC2 M3 M11 M12}
set lower_row {M5 MC6 M7 M8 M4}
set matched {M5 MC6 M7}

# routing channels, tracks listed from the top
set top_tracks {vq vdd node3 anode win sel}
set middle_tracks {node3 anode vss vdd follower col vrst win node2 store}
set bottom_tracks {node2 store sel rst}

# nets carried between channels on metal2 at the left edge
set links {node3 0.45 anode 0.95 node2 1.45 store 1.95}

# column lines on metal2, left to right
set bus {vss vdd vq win vrst col rst0 rst1 rst2 rst3 sel0 sel1 sel2 sel3}
set pitch 25.0
set bus_pitch 0.5
set bus_width 0.32
set track_pitch 0.42
set device_gap 0.45
set native_gap 0.9
set row_left 2.5
set dummy_length 0.5

# source and drain length, and contact inset from the diffusion edge
set end 0.30
set inset 0.065

proc fmt {value} {
    return [format %.3f $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [fmt $x0]um [fmt $y0]um [fmt $x1]um [fmt $y1]um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box values [fmt $x0]um [fmt $y0]um [fmt $x1]um [fmt $y1]um
    label $name FreeSans 0.1 0 0 0 center $layer
    port make
}

proc size {name field} {
    global sizes
    set index [lsearch -exact $sizes $name]
    set kind [lindex $sizes [expr {$index + 1}]]
    set w [lindex $sizes [expr {$index + 2}]]
    set l [lindex $sizes [expr {$index + 3}]]
    set nf [lindex $sizes [expr {$index + 4}]]
    return [set $field]
}

proc net {name terminal} {
    global terminals
    set nets [dict get $terminals $name]
    return [lindex $nets [lsearch -exact {drain gate source} $terminal]]
}

proc device_length {name} {
    global end
    set l [size $name l]
    set nf [size $name nf]
    return [expr {2 * $end + $nf * $l + ($nf - 1) * $end}]
}

# paint one device with its lower left corner at x y, gates contacted above
# (up 1) or below (up 0), and return its contacts as {net x y0 y1} and its
# gate contact as {net x y}
proc transistor {name x y up} {
    global end inset
    set kind [size $name kind]
    set w [size $name w]
    set l [size $name l]
    set nf [size $name nf]
    set diffusion ndiff
    set contact ndc
    set channel nfet
    if {$kind eq "lvt"} {set channel nfetlvt}
    if {$kind eq "native"} {
        set diffusion mvndiff
        set contact mvndc
        set channel nnfet
    }

    # diffusion and source/drain contacts
    set length [device_length $name]
    rect $diffusion $x $y [expr {$x + $length}] [expr {$y + $w}]
    set pads {}
    for {set j 0} {$j <= $nf} {incr j} {
        set xc [expr {$x + $end / 2 + $j * ($l + $end)}]
        rect $contact [expr {$xc - 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.085}] [expr {$y + $w - 0.06}]
        rect li [expr {$xc - 0.085}] [expr {$y - 0.02}] [expr {$xc + 0.085}] [expr {$y + $w + 0.02}]
        set terminal [expr {$j % 2 ? "drain" : "source"}]
        lappend pads [list [net $name $terminal] $xc [expr {$y + 0.06}] [expr {$y + $w - 0.06}]]
    }

    # gate contact row
    if {$up} {
        set yc [expr {$y + $w + 0.40}]
    } else {
        set yc [expr {$y - 0.40}]
    }
    set first [expr {$x + $end}]
    set last [expr {$x + $end + ($nf - 1) * ($l + $end) + $l}]
    set xg [expr {($first + $last) / 2}]

    # gates, with a poly bar joining the fingers at the contact
    for {set i 0} {$i < $nf} {incr i} {
        set g0 [expr {$x + $end + $i * ($l + $end)}]
        set g1 [expr {$g0 + $l}]
        if {$up} {
            rect poly $g0 [expr {$y - 0.13}] $g1 $yc
        } else {
            rect poly $g0 $yc $g1 [expr {$y + $w + 0.13}]
        }
        rect $channel $g0 $y $g1 [expr {$y + $w}]
    }
    rect poly [expr {min($first, $xg - 0.165)}] [expr {$yc - 0.135}] [expr {max($last, $xg + 0.165)}] [expr {$yc + 0.135}]
    rect pc [expr {$xg - 0.085}] [expr {$yc - 0.085}] [expr {$xg + 0.085}] [expr {$yc + 0.085}]
    return [list $pads [list [net $name gate] $xg $yc]]
}

# li stub from y0 to y1 ending on a metal1 track at y1
proc li_to_track {x y0 y1} {
    rect li [expr {$x - 0.085}] [expr {min($y0, $y1 - 0.085)}] [expr {$x + 0.085}] [expr {max($y0, $y1 + 0.085)}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y1 + 0.085}]
}

# via1 with metal1 and metal2 landing pads
proc via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal2 stub up from a contact centre to a metal1 track
proc m2_to_track {x y0 y1} {
    rect mcon [expr {$x - 0.085}] [expr {$y0 - 0.085}] [expr {$x + 0.085}] [expr {$y0 + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.16}] [expr {$x + 0.13}] [expr {$y0 + 0.16}]
    via $x $y0
    via $x $y1
    rect m2 [expr {$x - 0.13}] [expr {$y0 - 0.16}] [expr {$x + 0.13}] [expr {$y1 + 0.16}]
}

# substrate tie strip from x0 to x1 with its bottom at y
proc tie {x0 x1 y} {
    set y1 [expr {$y + 0.41}]
    rect psd $x0 $y $x1 $y1
    for {set x [expr {$x0 + 0.12}]} {$x + 0.29 < $x1} {set x [expr {$x + 0.54}]} {
        rect psc $x [expr {$y + 0.12}] [expr {$x + 0.17}] [expr {$y1 - 0.12}]
        rect mcon $x [expr {$y + 0.12}] [expr {$x + 0.17}] [expr {$y1 - 0.12}]
    }
    rect li $x0 [expr {$y + 0.12}] $x1 [expr {$y1 - 0.12}]
    rect m1 $x0 [expr {$y + 0.05}] $x1 [expr {$y1 - 0.05}]
}

proc max_width {row} {
    set most 0
    foreach name $row {set most [expr {max($most, [size $name w])}]}
    return $most
}

proc track_index {tracks net} {
    return [lsearch -exact $tracks $net]
}

file mkdir build/layout
drc off
load pixel_quad -silent
select top cell
erase *

# horizontal placement of both rows
set x $row_left
set upper_x {}
foreach name $upper_row {
    lappend upper_x $x
    set x [expr {$x + [device_length $name] + $device_gap}]
}
set upper_right [expr {$x - $device_gap}]

set x $row_left
set lower_x {}
set dummy_x {}
foreach name $lower_row {
    if {$name eq [lindex $matched 0]} {
        lappend dummy_x $x
        set x [expr {$x + $dummy_length + $device_gap}]
    }
    if {$name eq "M4"} {set x [expr {$x + $native_gap - $device_gap}]}
    lappend lower_x $x
    set x [expr {$x + [device_length $name] + $device_gap}]
    if {$name eq [lindex $matched end]} {
        lappend dummy_x $x
        set x [expr {$x + $dummy_length + $device_gap}]
    }
}
set lower_right [expr {$x - $device_gap}]
set band_right [expr {max($upper_right, $lower_right) + 0.6}]
set bus_left [expr {$band_right + 0.3}]
set quad_right [expr {$bus_left + [llength $bus] * $bus_pitch}]
proc bus_x {line} {
    global bus bus_left bus_pitch
    return [expr {$bus_left + [lsearch -exact $bus $line] * $bus_pitch + $bus_pitch / 2}]
}

# vertical placement, bottom up
set bottom_tie 0.20
set bottom_first [expr {$bottom_tie + 0.85}]
set bottom_top [expr {$bottom_first + ([llength $bottom_tracks] - 1) * $track_pitch}]
set lower_top [expr {$bottom_top + 0.95 + [max_width $lower_row]}]
set middle_first [expr {$lower_top + 0.45}]
set middle_top [expr {$middle_first + ([llength $middle_tracks] - 1) * $track_pitch}]
set upper_bottom [expr {$middle_top + 0.45}]
set top_first [expr {$upper_bottom + [max_width $upper_row] + 0.85}]
set top_top [expr {$top_first + ([llength $top_tracks] - 1) * $track_pitch}]
set top_tie [expr {$top_top + 0.45}]
set band_top [expr {$top_tie + 0.61}]

proc track_y {tracks first net} {
    global track_pitch
    return [expr {$first + ([llength $tracks] - 1 - [lsearch -exact $tracks $net]) * $track_pitch}]
}

# one pixel with its band at y0
proc draw_pixel {k y0} {
    global upper_row lower_row upper_x lower_x dummy_x dummy_length
    global top_tracks middle_tracks bottom_tracks links bus
    global bottom_tie bottom_first middle_first top_first top_tie
    global upper_bottom lower_top band_right band_top
    set ports [dict create rst rst$k sel sel$k vss vss vdd vdd vq vq win win vrst vrst col col]
    foreach channel {top middle bottom} {set reach($channel) {}}

    # upper row
    foreach name $upper_row x $upper_x {
        lassign [transistor $name $x [expr {$y0 + $upper_bottom}] 1] pads gate
        foreach pad $pads {
            lassign $pad n xc py0 py1
            set yt [expr {$y0 + [track_y $middle_tracks $middle_first $n]}]
            li_to_track $xc [expr {$py1 + 0.08}] $yt
            dict lappend reach(middle) $n $xc
        }
        lassign $gate n xc yc
        set yt [expr {$y0 + [track_y $top_tracks $top_first $n]}]
        li_to_track $xc [expr {$yc - 0.165}] $yt
        dict lappend reach(top) $n $xc
    }

    # lower row, aligned at its top
    foreach name $lower_row x $lower_x {
        set yb [expr {$y0 + $lower_top - [size $name w]}]
        lassign [transistor $name $x $yb 0] pads gate
        foreach pad $pads {
            lassign $pad n xc py0 py1
            set yt [expr {$y0 + [track_y $middle_tracks $middle_first $n]}]
            m2_to_track $xc [expr {($py0 + $py1) / 2}] $yt
            dict lappend reach(middle) $n $xc
        }
        lassign $gate n xc yc
        set yt [expr {$y0 + [track_y $bottom_tracks $bottom_first $n]}]
        li_to_track $xc [expr {$yc + 0.165}] $yt
        dict lappend reach(bottom) $n $xc
    }

    # dummy gates beside the matched devices, tied to the bottom tie
    set lower_bottom [expr {$y0 + $lower_top - [max_width $lower_row]}]
    foreach x $dummy_x {
        set xc [expr {$x + $dummy_length / 2}]
        set yc [expr {$lower_bottom - 0.40}]
        rect poly $x [expr {$yc - 0.135}] [expr {$x + $dummy_length}] [expr {$y0 + $lower_top + 0.13}]
        rect pc [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
        rect li [expr {$xc - 0.085}] [expr {$y0 + $bottom_tie + 0.12}] [expr {$xc + 0.085}] [expr {$yc + 0.165}]
    }

    # nets carried between channels at the left edge
    foreach {n xl} $links {
        set found {}
        foreach {channel tracks first} [list top $top_tracks $top_first middle $middle_tracks $middle_first bottom $bottom_tracks $bottom_first] {
            if {[dict exists $reach($channel) $n]} {
                set yt [expr {$y0 + [track_y $tracks $first $n]}]
                via $xl $yt
                dict lappend reach($channel) $n $xl
                lappend found $yt
            }
        }
        set ylow [tcl::mathfunc::min {*}$found]
        set yhigh [tcl::mathfunc::max {*}$found]
        if {$n eq "anode"} {
            set yhigh [expr {$y0 + $band_top + 1.0}]
            rect m2 [expr {$xl - 0.13}] [expr {$ylow - 0.16}] [expr {$xl + 0.13}] $yhigh
            rect m2 [expr {$xl - 0.5}] $yhigh [expr {$xl + 0.5}] [expr {$yhigh + 1.0}]
            pin anode$k metal2 [expr {$xl - 0.5}] $yhigh [expr {$xl + 0.5}] [expr {$yhigh + 1.0}]
        } else {
            rect m2 [expr {$xl - 0.13}] [expr {$ylow - 0.16}] [expr {$xl + 0.13}] [expr {$yhigh + 0.16}]
        }
    }

    # tracks, run out to their column lines
    foreach {channel tracks first} [list top $top_tracks $top_first middle $middle_tracks $middle_first bottom $bottom_tracks $bottom_first] {
        dict for {n xs} $reach($channel) {
            set yt [expr {$y0 + [track_y $tracks $first $n]}]
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
            if {[dict exists $ports $n]} {
                set line [dict get $ports $n]
                via [bus_x $line] $yt
                set x1 [expr {[bus_x $line] + 0.16}]
                # per-pixel lines all run under the whole group, so every
                # pixel sees the same coupling to its neighbours' lines
                if {$n in {rst sel}} {set x1 [expr {[bus_x ${n}3] + 0.16}]}
            }
            rect m1 $x0 [expr {$yt - 0.13}] $x1 [expr {$yt + 0.13}]
        }
    }

    # substrate ties to vss
    foreach yt [list [expr {$y0 + $bottom_tie}] [expr {$y0 + $top_tie}]] {
        tie 0.3 $band_right $yt
        set yc [expr {$yt + 0.205}]
        rect m1 $band_right [expr {$yc - 0.155}] [expr {[bus_x vss] + 0.16}] [expr {$yc + 0.155}]
        via [bus_x vss] $yc
    }
}

for {set k 0} {$k < 4} {incr k} {
    draw_pixel $k [expr {$k * $pitch}]
}

# column lines and ports
set quad_top [expr {4 * $pitch}]
foreach line $bus {
    set xc [bus_x $line]
    set x0 [expr {$xc - $bus_width / 2}]
    set x1 [expr {$xc + $bus_width / 2}]
    rect m2 $x0 0 $x1 $quad_top
    pin $line metal2 $x0 0 $x1 0.5
}

# check and write
select top cell
drc on
drc check
drc catchup
set errors [drc listall why]
puts "pixel_quad: [expr {[llength $errors] / 2}] kinds of Magic DRC error, box [box size]"
foreach {why boxes} $errors {
    puts "  $why: [llength $boxes], first at [lindex $boxes 0]"
}
puts "pixel_quad: band [fmt $band_right] x [fmt $band_top] um, quad [fmt $quad_right] x [fmt $quad_top] um"
cd build/layout
save pixel_quad
gds write pixel_quad
quit -noprompt
