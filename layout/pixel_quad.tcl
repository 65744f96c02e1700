# Pixel quad

# device sizes from xschem/pixel.sch, W per finger and L in um
#          kind     W     L     fingers
set sizes {
    M1    lvt      0.42  1     1
    MC2   lvt      6     0.5   4
    M3    lvt      4     0.35  1
    M9    lvt      0.84  1     1
    MC10  lvt      1     1.5   1
    M11   nominal  1     0.15  1
    M12   nominal  0.42  0.15  1
    M5    lvt      4     0.35  1
    M14   nominal  0.42  0.15  1
    M15   lvt      0.42  0.35  1
    M13   nominal  1     0.5   1
    MC17  nominal  0.42  0.5   1
    MC6   nominal  4     4     1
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
    M5    {bucket node2 win}
    M14   {fill win bucket}
    M15   {vq preset fill}
    M13   {store transfer fill}
    MC17  {fill vrst fill}
    MC6   {vss store vss}
    M4    {vrst rst store}
    M7    {vdd store follower}
    M8    {follower sel col}
}

# MIM capacitors from xschem/pixel.sch, W and L in um, with the nets of their
# top and bottom plates and the device whose contact takes the top plate
set capacitors {
    C16   1.9   1.9   bucket  vss  M5
}

# devices in a p-well of their own, with the net that taps it
set isolated {MC2 node2}

# Rows, left to right. The upper row has its gates on top and the lower row
# below, except for the gates that face the middle channel. M11 and M14 face
# it so that win needs no track in the top channel. The upper row carries
# every device wider than 2 um, so the lower row stays low. A - in the lower
# row stretches, so that the devices after it end under MC6 and the store
# track stays short.
set upper_row {M3 MC2 M11 M12 M5 M14 MC17 M13 M15 MC6}
set lower_row {M1 M9 MC10 - dummy M7 dummy M8 M4}
set inward {M1 M9 MC10 M3 MC2 M11 M5 M14 MC6 M7}
set mirrored {M9 M8}
set contacted_right {M7}

# Neighbours that share the diffusion between them, left one first. M14,
# MC17 and M13 run on one fill diffusion, which takes two contacts off fill
# and shortens its bar. The right one of a pair keeps the shared contact and
# must be the wider, and its diffusion starts 0.075 um clear of the left
# one's gate, so that a step in width stays off the poly.
set shared {M14 MC17 MC17 M13}
set poly_to_diffusion 0.075

# The bucket and fill are joined by a metal1 bar across their own contacts
# in the upper row instead of a track, because capacitance on fill takes more
# off the step than on any other net, and the stubs down to a track cost
# more than the bar. Node2 and the anode take the top tracks of the middle channel, and vss
# lies between them and win, because the window's closing edge couples into
# the bucket and fill and takes charge off the step. Node3 stays away from the
# anode, so that it does not follow the anode's edge. A track named - is left
# empty, and nets grouped in braces share a track end to end.
set row_nets {bucket fill}
set top_tracks {preset vdd sel vrst transfer}
set middle_tracks {node2 anode vss {node3 win} vq store vdd {follower vrst} col}
set bottom_tracks {sel rst}

# Column lines on metal2, left to right, with a vss shield at the far edge.
# A slot named - is left empty. Win is drawn at the minimum width with two
# empty slots each side, because each femtofarad on it raises the window's
# low level vwl by about 1 mV. Col has one each side. The preset clock runs
# beside the shield, away from win, col and the transfer level.
set bus {vss vdd vq - - win - - vrst transfer - col - rst0 rst1 rst2 rst3 sel0 sel1 sel2 sel3 preset shield}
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

# height of a row bar above the upper row's bottom, the middle of its
# narrowest contact
set bar_rise 0.21

# The isolated p-well keeps its n-diffusion 0.34 um from the n-well ring, and
# its p-tap 0.27 um from the device and 0.13 um from the ring. The ring lies
# 1.03 um over the deep n-well's edge and 0.4 um beyond it.
set well_space 0.34
set tap_space 0.27
set tap_width 0.41
set tap_to_ring 0.13
set ring_inside 1.03
set ring_outside 0.40

# The MIMs share one metal3 bottom plate above the upper row. Magic wants
# 1.34 um from a capm to any other metal3, which sets how far the top plate's
# via stack stands off and so the length of its metal4 strap.
set capm_space 0.84
set capm_clear 1.34
set plate_margin 0.14
set capm_contact 0.32
set capm_contact_inset 0.08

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
    global end contacted_right shared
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

    # source and drain contacts, source first, leaving the last one to the
    # neighbour that shares it
    set centres [list [expr {$x + 0.15}]]
    for {set i 1} {$i < $nf} {incr i} {
        lappend centres [expr {$x + $outer + $i * ($l + $end) - $end / 2}]
    }
    lappend centres [expr {$x + $length - 0.15}]
    set pads {}
    set j 0
    set drawn $centres
    if {[dict exists $shared $name]} {set drawn [lrange $centres 0 end-1]}
    foreach xc $drawn {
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

# Isolated p-well for the device at x y: a deep n-well whose n-well ring is
# tapped along its top, and a p-tap right of the device joined on li to its
# last contact; return the centre of the n-tap
proc isolated_well {name x y} {
    global well_space tap_space tap_width tap_to_ring ring_inside ring_outside
    set w [size $name w]
    set length [device_length $name]
    set ring [expr {$ring_inside + $ring_outside}]

    # p-tap to the body
    set t0 [expr {$x + $length + $tap_space}]
    set t1 [expr {$t0 + $tap_width}]
    set tc [expr {($t0 + $t1) / 2}]
    rect psd $t0 $y $t1 [expr {$y + $w}]
    for {set yc [expr {$y + 0.12}]} {$yc + 0.29 < $y + $w} {set yc [expr {$yc + 0.54}]} {
        rect psc [expr {$tc - 0.085}] $yc [expr {$tc + 0.085}] [expr {$yc + 0.17}]
    }
    rect li [expr {$tc - 0.085}] $y [expr {$tc + 0.085}] [expr {$y + $w}]
    set ym [expr {$y + $w / 2}]
    rect li [expr {$x + $length - 0.235}] [expr {$ym - 0.085}] [expr {$tc + 0.085}] [expr {$ym + 0.085}]

    # deep n-well and ring around the p-well
    set h0 [expr {$x - $well_space}]
    set h1 [expr {$t1 + $tap_to_ring}]
    set v0 [expr {$y - $well_space}]
    set v1 [expr {$y + $w + $well_space}]
    rect dnwell [expr {$h0 - $ring_inside}] [expr {$v0 - $ring_inside}] [expr {$h1 + $ring_inside}] [expr {$v1 + $ring_inside}]
    set n0 [expr {$h0 - $ring}]
    set n1 [expr {$h1 + $ring}]
    rect nwell $n0 [expr {$v0 - $ring}] $n1 $v0
    rect nwell $n0 $v1 $n1 [expr {$v1 + $ring}]
    rect nwell $n0 $v0 $h0 $v1
    rect nwell $h1 $v0 $n1 $v1

    # n-tap along the top of the ring
    set y0 [expr {$v1 + ($ring - $tap_width) / 2}]
    set y1 [expr {$y0 + $tap_width}]
    rect nsd $h0 $y0 $h1 $y1
    for {set xc [expr {$h0 + 0.12}]} {$xc + 0.29 < $h1} {set xc [expr {$xc + 0.54}]} {
        rect nsc $xc [expr {$y0 + 0.12}] [expr {$xc + 0.17}] [expr {$y1 - 0.12}]
    }
    rect li $h0 [expr {$y0 + 0.12}] $h1 [expr {$y1 - 0.12}]
    return [list [expr {($h0 + $h1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# space that a device needs between its diffusion and its neighbour's on
# one side, where that is more than the usual gap
proc margin {name side} {
    global isolated well_space tap_space tap_width tap_to_ring ring_inside ring_outside
    if {![dict exists $isolated $name]} {return 0}
    set ring [expr {$ring_inside + $ring_outside}]
    if {$side eq "left"} {return [expr {$well_space + $ring + $well_space}]}
    return [expr {$tap_space + $tap_width + $tap_to_ring + $ring + $well_space}]
}

# via stack from a metal1 bar at x y up to metal4, with its metal3 pad run
# downward, away from the capacitor above
proc stack {x y} {
    via $x $y
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.45}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# bottom plate tap from a contact's li at x y up to metal3
proc plate_tap {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    via $x $y
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# MIM capacitor with its bottom edge at y and its top plate contact centred
# at x, strapped on metal4 down to a stack at ys; return its capm
proc mim {name x y ys} {
    global capacitors capm_contact capm_contact_inset
    lassign [lrange $capacitors [lsearch -exact $capacitors $name] end] name w l
    set half [expr {$capm_contact / 2}]
    set x0 [expr {$x - $w / 2.0}]
    set x1 [expr {$x + $w / 2.0}]
    rect mimcap $x0 $y $x1 [expr {$y + $l}]
    set c0 [expr {$y + $capm_contact_inset}]
    set c1 [expr {$c0 + $capm_contact}]
    rect mimcc [expr {$x - $half}] $c0 [expr {$x + $half}] $c1
    stack $x $ys
    rect m4 [expr {$x - $half - 0.005}] [expr {$ys - 0.165}] [expr {$x + $half + 0.005}] [expr {$c1 + 0.005}]
    return [list $x0 $y $x1 [expr {$y + $l}]]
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
    set previous ""
    set stretch -1
    foreach name [set ${row}_row] {
        if {$name eq "-"} {
            set stretch [llength [set ${row}_x]]
            continue
        }
        if {[dict exists $shared $previous] && [dict get $shared $previous] eq $name} {
            if {[size $name w] < [size $previous w]} {error "$name is narrower than $previous, which shares its diffusion"}
            if {[net $previous drain] ne [net $name source]} {error "$previous and $name share no net"}
            set x [expr {$x - $end + $poly_to_diffusion}]
        } elseif {$previous ne ""} {
            set kind [expr {$name eq "dummy" ? "dummy" : [size $name kind]}]
            set gap [expr {$kind eq "native" ? $native_gap : $device_gap}]
            set x [expr {$x + max($gap, [margin $previous right], [margin $name left])}]
        }
        lappend ${row}_x $x
        set x [expr {$x + [device_length $name]}]
        set previous $name
    }
    set ${row}_right $x
    set ${row}_stretch $stretch
    set ${row}_row [lsearch -all -inline -not -exact [set ${row}_row] -]
}

# The stretched part of the lower row ends 0.3 um short of the upper row.
set shift [expr {max(0, $upper_right - $lower_right - 0.3)}]
set first [expr {max(0, $lower_stretch)}]
set lower_x [concat [lrange $lower_x 0 [expr {$first - 1}]] [lmap x [lrange $lower_x $first end] {expr {$x + $shift}}]]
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
foreach {name net} $isolated {
    set ring_top [expr {$upper_bottom + [size $name w] + $well_space + $ring_inside + $ring_outside}]
    set top_tie [expr {max($top_tie, $ring_top + $tap_to_ring)}]
}
set band_top [expr {$top_tie + 0.61}]

# one pixel with its band at y0
proc draw_pixel {k y0} {
    global upper_row lower_row upper_x lower_x inward isolated bus anode_x
    global top_tracks middle_tracks bottom_tracks
    global bottom_tie bottom_first middle_first top_first top_tie
    global upper_bottom lower_top band_right band_top
    global capacitors capm_space capm_clear plate_margin row_nets bar_rise
    set ports [dict create rst rst$k sel sel$k vss vss vdd vdd vq vq win win vrst vrst col col preset preset transfer transfer]
    set channels [list top $top_tracks $top_first middle $middle_tracks $middle_first bottom $bottom_tracks $bottom_first]
    foreach {channel tracks first} $channels {set reach($channel) {}}
    set upper_pads {}
    set bars {}
    set contacts {}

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
        if {[dict exists $isolated $name]} {
            if {[lindex $pads end 0] ne [dict get $isolated $name]} {error "$name's last contact is not on its body"}
            lassign [isolated_well $name $x $yb] xt yt
            li_to_track $xt $yt [expr {$y0 + [track_y $top_tracks $top_first vdd]}]
            dict lappend reach(top) vdd $xt
        }
        foreach pad $pads {
            lassign $pad n xc py0 py1
            lappend upper_pads $pad
            dict set contacts $name $n $xc
            if {$n in $row_nets} {
                dict lappend bars $n $xc
                continue
            }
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

    # bars across the contacts of the row nets
    set yr [expr {$y0 + $upper_bottom + $bar_rise}]
    dict for {n xs} $bars {
        foreach xc $xs {
            rect mcon [expr {$xc - 0.085}] [expr {$yr - 0.085}] [expr {$xc + 0.085}] [expr {$yr + 0.085}]
        }
        rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$yr - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$yr + 0.13}]
    }

    # MIM capacitors above the upper row, each over its device's contact on
    # the top plate's bar
    set capm_bottom [expr {$yr + 0.19 + $capm_clear}]
    set plates {}
    foreach {name w l top bottom device} $capacitors {
        set xc [dict get $contacts $device $top]
        set capm [mim $name $xc $capm_bottom $yr]
        foreach other $plates {
            if {[lindex $capm 0] < [lindex $other 2] + $capm_space && [lindex $other 0] < [lindex $capm 2] + $capm_space} {
                error "$name lies too close to the MIM beside it"
            }
        }
        lappend plates $capm
    }

    # shared bottom plate, tapped on the nearest contact of its net that no
    # capm covers, because via2 must clear a capm
    set p0 [expr {[tcl::mathfunc::min {*}[lmap p $plates {lindex $p 0}]] - $plate_margin}]
    set p1 [expr {[tcl::mathfunc::max {*}[lmap p $plates {lindex $p 2}]] + $plate_margin}]
    set q0 [expr {$capm_bottom - $plate_margin}]
    set q1 [expr {[tcl::mathfunc::max {*}[lmap p $plates {lindex $p 3}]] + $plate_margin}]
    set tap {}
    foreach pad $upper_pads {
        lassign $pad n xc py0 py1
        if {$n ne [lindex $capacitors 4] || $py1 < $q0 + 0.3 || $py0 > $q0 + 0.3} continue
        set covered 0
        foreach p $plates {
            if {$xc > [lindex $p 0] - 0.3 && $xc < [lindex $p 2] + 0.3} {set covered 1}
        }
        if {$covered} continue
        set distance [expr {$xc < $p0 ? $p0 - $xc : ($xc > $p1 ? $xc - $p1 : 0)}]
        if {$tap eq "" || $distance < [lindex $tap 0]} {set tap [list $distance $xc]}
    }
    if {$tap eq ""} {error "the MIM bottom plate has no contact to tap"}
    set xt [lindex $tap 1]
    plate_tap $xt [expr {$q0 + 0.3}]
    rect m3 [expr {min($p0, $xt - 0.19)}] $q0 [expr {max($p1, $xt + 0.19)}] $q1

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
