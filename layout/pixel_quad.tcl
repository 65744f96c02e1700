# Pixel quad

# device sizes from xschem/pixel.sch, W per finger and L in um
#          kind     W     L     fingers
set sizes {
    M1    lvt      0.42  1     1
    MC2   lvt      2     3     2
    M3    lvt      2     0.3   2
    M9    lvt      0.84  2     1
    MC10  lvt      1     1.5   1
    M11   nominal  0.42  0.15  1
    M12   nominal  0.42  0.15  1
    M5    lvt      1     3.4   1
    MC6   nominal  2     1     1
    M4    native   0.42  0.5   1
    M7    lvt      2     3     2
    M8    nominal  1     1     1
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

# Rows, left to right. The upper row has its gates on top and the lower row
# below, except for the gates that face the middle channel. M11 faces it so
# that win needs no track in the top channel.
set upper_row {M1 M9 MC10 M3 MC2 M11 M12 M5 dummy}
set lower_row {dummy M7 MC6 dummy M8 M4}
set inward {MC10 M3 MC2 M11 M5 MC6 M7}
set mirrored {M9 M5}
set contacted_right {M7}

# Node2 and node3 stay in the middle channel, node2 with an empty track
# beside it and node3 between vss and vdd, because each femtofarad on node2
# costs about 6 mV of its pulse height and 5% of the step, and node3 must
# not follow the anode's edge. A track named - is left empty, and nets grouped in
# braces share a track end to end.
set top_tracks {vq vdd sel}
set middle_tracks {node2 - {anode win} vss {node3 col} vdd {follower vrst} store}
set bottom_tracks {sel rst}

# Column lines on metal2, left to right, with a vss shield at the far edge.
# A slot named - is left empty. Win is drawn at the minimum width with two
# empty slots each side, because each femtofarad on it raises the window's
# low level vwl by about 1 mV. Col has one each side.
set bus {vss vdd vq - - win - - vrst - col - rst0 rst1 rst2 rst3 sel0 sel1 sel2 sel3 shield}
set pitch 25.0
set bus_pitch 0.46
set bus_width 0.32
set track_pitch 0.42
set device_gap 0.45
set native_gap 0.9
set row_left 1.2
set anode_x 0.45
set dummy_length 0.5

# source and drain length beside a gate
set end 0.30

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
    global terminals mirrored
    set order {drain gate source}
    if {$name in $mirrored} {set order {source gate drain}}
    return [lindex [dict get $terminals $name] [lsearch -exact $order $terminal]]
}

# A short gate contacted on the side of its source and drain stubs leaves
# room for its own stub by lengthening the first contact's side only, which
# for M3 is vss, so that node2 keeps its small drain.
proc first_end {name} {
    global end inward
    set l [size $name l]
    if {$name in $inward} {return [expr {max($end, 0.72 - $l)}]}
    return $end
}

proc device_length {name} {
    global end dummy_length
    if {$name eq "dummy"} {return $dummy_length}
    set l [size $name l]
    set nf [size $name nf]
    return [expr {[first_end $name] + $nf * $l + $nf * $end}]
}

# paint one device with its lower left corner at x y and its gate contact
# above (up 1) or below (up 0); return its contacts as {net x y0 y1} and its
# gate contact as {net x y}
proc transistor {name x y up} {
    global end contacted_right
    set kind [size $name kind]
    set w [size $name w]
    set l [size $name l]
    set nf [size $name nf]
    set outer [first_end $name]
    set diffusion ndiff
    set contact ndc
    set channel nfet
    if {$kind eq "lvt"} {set channel nfetlvt}
    if {$kind eq "native"} {
        set diffusion mvndiff
        set contact mvndc
        set channel nnfet
    }

    # diffusion
    set length [device_length $name]
    rect $diffusion $x $y [expr {$x + $length}] [expr {$y + $w}]

    # source and drain contacts, source first
    set centres [list [expr {$x + 0.15}]]
    for {set i 1} {$i < $nf} {incr i} {
        lappend centres [expr {$x + $outer + $i * ($l + $end) - $end / 2}]
    }
    lappend centres [expr {$x + $length - 0.15}]
    set pads {}
    set j 0
    foreach xc $centres {
        rect $contact [expr {$xc - 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.085}] [expr {$y + $w - 0.06}]
        rect li [expr {$xc - 0.085}] [expr {$y - 0.02}] [expr {$xc + 0.085}] [expr {$y + $w + 0.02}]
        set terminal [expr {$j % 2 ? "drain" : "source"}]
        lappend pads [list [net $name $terminal] $xc [expr {$y + 0.06}] [expr {$y + $w - 0.06}]]
        incr j
    }

    # gates, joined by a poly bar and contacted halfway between the first two
    # source and drain contacts, clear of their stubs, or 0.6 um from the end
    # contact on a long gate, which keeps the node2 and store tracks short
    set yc [expr {$up ? $y + $w + 0.40 : $y - 0.40}]
    set first [expr {$x + $outer}]
    set last [expr {$x + $outer + ($nf - 1) * ($l + $end) + $l}]
    if {$name in $contacted_right} {
        set xg [expr {max(([lindex $centres end-1] + [lindex $centres end]) / 2, [lindex $centres end] - 0.6)}]
    } else {
        set xg [expr {min(([lindex $centres 0] + [lindex $centres 1]) / 2, [lindex $centres 0] + 0.6)}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set g0 [expr {$x + $outer + $i * ($l + $end)}]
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

# dummy gate over field, its contact tied by li to the substrate tie at y_tie
proc dummy {x y0 y1 up y_tie} {
    global dummy_length
    set xc [expr {$x + $dummy_length / 2}]
    set yc [expr {$up ? $y1 + 0.40 : $y0 - 0.40}]
    rect poly $x [expr {min($y0 - 0.13, $yc - 0.135)}] [expr {$x + $dummy_length}] [expr {max($y1 + 0.13, $yc + 0.135)}]
    rect pc [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
    rect li [expr {$xc - 0.085}] [expr {min($yc - 0.165, $y_tie)}] [expr {$xc + 0.085}] [expr {max($yc + 0.165, $y_tie)}]
}

# li stub from y0 to a metal1 track at y1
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

proc widest {names} {
    set most 0
    foreach name $names {
        if {$name ne "dummy"} {set most [expr {max($most, [size $name w])}]}
    }
    return $most
}

proc track_y {tracks first net} {
    global track_pitch
    set index -1
    for {set i 0} {$i < [llength $tracks]} {incr i} {
        if {$net in [lindex $tracks $i]} {set index $i}
    }
    if {$index < 0} {error "$net has no track in {$tracks}"}
    return [expr {$first + ([llength $tracks] - 1 - $index) * $track_pitch}]
}

file mkdir build/layout
drc off
load pixel_quad -silent
select top cell
erase *

# horizontal placement
foreach row {upper lower} {
    set x $row_left
    set ${row}_x {}
    set gap 0
    foreach name [set ${row}_row] {
        set kind [expr {$name eq "dummy" ? "dummy" : [size $name kind]}]
        set x [expr {$x + ($kind eq "native" ? $native_gap : $gap)}]
        lappend ${row}_x $x
        set x [expr {$x + [device_length $name]}]
        set gap $device_gap
    }
    set ${row}_right $x
}

# The lower row is set under M5 to keep the store track short, and ends
# 0.3 um short of the upper row so that MC6's gate stub clears M5's store
# stub on the store track.
set shift [expr {max(0, $upper_right - $lower_right - 0.3)}]
set lower_x [lmap x $lower_x {expr {$x + $shift}}]
set lower_right [expr {$lower_right + $shift}]
set band_right [expr {max($upper_right, $lower_right) + 0.6}]
set bus_left [expr {$band_right + 0.3}]
set quad_right [expr {$bus_left + [llength $bus] * $bus_pitch}]
proc bus_x {line} {
    global bus bus_left bus_pitch
    return [expr {$bus_left + [lsearch -exact $bus $line] * $bus_pitch + $bus_pitch / 2}]
}

# vertical placement, bottom up
set outward_lower {}
foreach name $lower_row {
    if {$name ne "dummy" && $name ni $inward} {lappend outward_lower $name}
}
set bottom_tie 0.20
set bottom_first [expr {$bottom_tie + 0.85}]
set bottom_top [expr {$bottom_first + ([llength $bottom_tracks] - 1) * $track_pitch}]
set lower_top [expr {max($bottom_top + 0.65 + [widest $outward_lower], $bottom_tie + 1.40 + [widest $lower_row])}]
set middle_first [expr {$lower_top + 0.65}]
set middle_top [expr {$middle_first + ([llength $middle_tracks] - 1) * $track_pitch}]
set upper_bottom [expr {$middle_top + 0.65}]
set top_first [expr {$upper_bottom + [widest $upper_row] + 0.65}]
set top_top [expr {$top_first + ([llength $top_tracks] - 1) * $track_pitch}]
set top_tie [expr {$top_top + 0.45}]
set band_top [expr {$top_tie + 0.61}]

# one pixel with its band at y0
proc draw_pixel {k y0} {
    global upper_row lower_row upper_x lower_x inward bus anode_x
    global top_tracks middle_tracks bottom_tracks
    global bottom_tie bottom_first middle_first top_first top_tie
    global upper_bottom lower_top band_right band_top
    set ports [dict create rst rst$k sel sel$k vss vss vdd vdd vq vq win win vrst vrst col col]
    set channels [list top $top_tracks $top_first middle $middle_tracks $middle_first bottom $bottom_tracks $bottom_first]
    foreach {channel tracks first} $channels {set reach($channel) {}}

    # upper row, aligned at its bottom
    set yb [expr {$y0 + $upper_bottom}]
    set ytop [expr {$yb + [widest $upper_row]}]
    foreach name $upper_row x $upper_x {
        if {$name eq "dummy"} {
            dummy $x $yb $ytop 1 [expr {$y0 + $top_tie + 0.2}]
            continue
        }
        set up [expr {$name ni $inward}]
        lassign [transistor $name $x $yb $up] pads gate
        foreach pad $pads {
            lassign $pad n xc py0 py1
            li_to_track $xc [expr {$py1 + 0.08}] [expr {$y0 + [track_y $middle_tracks $middle_first $n]}]
            dict lappend reach(middle) $n $xc
        }
        lassign $gate n xc yc
        if {$up} {
            li_to_track $xc [expr {$yc - 0.165}] [expr {$y0 + [track_y $top_tracks $top_first $n]}]
            dict lappend reach(top) $n $xc
        } else {
            li_to_track $xc [expr {$yc + 0.165}] [expr {$y0 + [track_y $middle_tracks $middle_first $n]}]
            dict lappend reach(middle) $n $xc
        }
    }

    # lower row, aligned at its top
    set ytop [expr {$y0 + $lower_top}]
    foreach name $lower_row x $lower_x {
        if {$name eq "dummy"} {
            dummy $x [expr {$ytop - [widest $lower_row]}] $ytop 0 [expr {$y0 + $bottom_tie + 0.2}]
            continue
        }
        set up [expr {$name in $inward}]
        lassign [transistor $name $x [expr {$ytop - [size $name w]}] $up] pads gate
        foreach pad $pads {
            lassign $pad n xc py0 py1
            m2_to_track $xc [expr {($py0 + $py1) / 2}] [expr {$y0 + [track_y $middle_tracks $middle_first $n]}]
            dict lappend reach(middle) $n $xc
        }
        lassign $gate n xc yc
        if {$up} {
            li_to_track $xc [expr {$yc - 0.165}] [expr {$y0 + [track_y $middle_tracks $middle_first $n]}]
            dict lappend reach(middle) $n $xc
        } else {
            li_to_track $xc [expr {$yc + 0.165}] [expr {$y0 + [track_y $bottom_tracks $bottom_first $n]}]
            dict lappend reach(bottom) $n $xc
        }
    }

    # anode port for the SPAD, above the band
    set ya [expr {$y0 + [track_y $middle_tracks $middle_first anode]}]
    set yp [expr {$y0 + $band_top + 1.0}]
    via $anode_x $ya
    dict lappend reach(middle) anode $anode_x
    rect m2 [expr {$anode_x - 0.13}] [expr {$ya - 0.16}] [expr {$anode_x + 0.13}] $yp
    rect m2 [expr {$anode_x - 0.5}] $yp [expr {$anode_x + 0.5}] [expr {$yp + 1.0}]
    pin anode$k metal2 [expr {$anode_x - 0.5}] $yp [expr {$anode_x + 0.5}] [expr {$yp + 1.0}]

    # tracks, run out to their column lines
    foreach {channel tracks first} $channels {
        set spans {}
        dict for {n xs} $reach($channel) {
            set yt [expr {$y0 + [track_y $tracks $first $n]}]
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
            if {[dict exists $ports $n]} {
                set line [dict get $ports $n]
                via [bus_x $line] $yt
                set x1 [expr {[bus_x $line] + 0.16}]
                # run every pixel's rst and sel under all four lines of the
                # group, so each pixel sees the same coupling
                if {$n in {rst sel}} {set x1 [expr {[bus_x ${n}3] + 0.16}]}
            }
            foreach {other y a b} $spans {
                if {$y == $yt && $x0 < $b + 0.5 && $a < $x1 + 0.5} {error "$n overlaps $other on its shared track"}
            }
            lappend spans $n $yt $x0 $x1
            rect m1 $x0 [expr {$yt - 0.13}] $x1 [expr {$yt + 0.13}]
        }
    }

    # substrate ties to vss and to the shield line
    foreach yt [list [expr {$y0 + $bottom_tie}] [expr {$y0 + $top_tie}]] {
        tie 0.3 $band_right $yt
        set yc [expr {$yt + 0.205}]
        rect m1 $band_right [expr {$yc - 0.155}] [expr {[bus_x shield] + 0.16}] [expr {$yc + 0.155}]
        via [bus_x vss] $yc
        via [bus_x shield] $yc
    }
}

for {set k 0} {$k < 4} {incr k} {
    draw_pixel $k [expr {$k * $pitch}]
}

# column lines and their ports
set quad_top [expr {4 * $pitch}]
foreach line $bus {
    if {$line eq "-"} continue
    set xc [bus_x $line]
    set width [expr {$line eq "win" ? 0.14 : $bus_width}]
    set x0 [expr {$xc - $width / 2}]
    set x1 [expr {$xc + $width / 2}]
    rect m2 $x0 0 $x1 $quad_top
    if {$line ne "shield"} {pin $line metal2 $x0 0 $x1 0.5}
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
set band_area [expr {$band_right * $band_top}]
puts "pixel_quad: band [fmt $band_right] x [fmt $band_top] um ([fmt $band_area] um2), quad [fmt $quad_right] x [fmt $quad_top] um"
cd build/layout
save pixel_quad
gds write pixel_quad
quit -noprompt
