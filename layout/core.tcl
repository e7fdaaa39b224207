# lo6g drawn core for batch Magic, run from an empty folder under build/

# bank sizes, equal to xschem/make_trim_bank.py
set unit_mim 3.10
set switch_width 16.0
set switch_fingers 4
set bias_width 0.5
set bias_length 40.0
set fixed_mim 7.30
set inverter_width 0.5

# pair sizes, equal to xschem/lo_pair.sch: total width and fingers of each device,
# resistors as width and length
set pair_width 30.0
set pair_fingers 15
set primary_mim 9.1
set base_leg {220.0 44 22.0 3.5}
# leg k: switch width and fingers, mirror width and fingers, resistor width and length
set legs {
    {1.0 1 2.5 1 0.5 7.0}
    {1.0 1 5.0 1 0.5 3.5}
    {2.5 1 10.0 2 1.0 3.5}
    {5.0 1 20.0 4 2.0 3.5}
    {10.0 2 40.0 8 4.0 3.5}
    {20.0 4 80.0 16 8.0 3.5}
}

box values 0 0 0 0
random seed 1

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# generated device with its origin, the middle of its channel or body, on cx cy
proc device {name generator cx cy args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    place $cell $name $cx $cy
}

proc place {cell name x y {orient ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell {*}$orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# metal box from layer lo to hi with its vias on a smaller box inside
proc stack {x1 y1 x2 y2 lo hi} {
    set metals {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    for {set i $lo} {$i <= $hi} {incr i} {
        rect [lindex $metals [expr {$i - 1}]] $x1 $y1 $x2 $y2
    }
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set h [expr {min(0.2, min($x2 - $x1, $y2 - $y1) / 2.0 - 0.05)}]
    for {set i $lo} {$i < $hi} {incr i} {
        rect [lindex $vias [expr {$i - 1}]] [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    }
}

# Unit tile, centred on the switch, with the plate_p MIM on its left and the plate_n MIM
# on its right. Of the switch's five diffusion strips, the two outer ones and the middle
# one are plate_p, joined on Metal2 over the top; the other two are plate_n, joined under
# the bottom. Each side reaches its plate through a stack at mid-height and its bias
# resistor through a riser below it.
set plate [expr {$unit_mim + 1.2}]
set plate_inner 1.9
set mim_x [expr {$plate_inner + $plate / 2.0}]
set pitch_x [expr {2.0 * ($plate_inner + $plate + 0.6)}]
set finger_pitch 0.51
set finger_width [expr {$switch_width / $switch_fingers}]
set strip_top [expr {$finger_width / 2.0 - 0.07}]
set gate_pad [expr {$finger_width / 2.0 + 0.22}]
set resistor_x 1.72
set resistor_top [expr {-$gate_pad - 0.7}]
set resistor_pads [expr {$bias_length + 0.56}]
set resistor_bottom [expr {$resistor_top - $resistor_pads}]
set tile_top 4.4
set bus_inner 3.0
set bus_outer 5.0
set tile_bottom [expr {$resistor_bottom - 0.5}]

proc tile {name dummy} {
    global unit_mim switch_width switch_fingers plate plate_inner mim_x finger_pitch finger_width
    global strip_top gate_pad bias_width bias_length resistor_x resistor_top resistor_pads
    global resistor_bottom tile_bottom bus_inner
    load $name
    box values 0 0 0 0
    # contacts only in the middle here; each strip gets the rest at one end below
    device switch sg13_lv_nmos 0 0 w $finger_width l 0.13 nf $switch_fingers viasrc 0 viadrn 0 viagate 0 metal_surround 0 diffcov 5
    # gate pads joined at both ends, the bottom one down the axis to the channel
    set gate_x [expr {($switch_fingers - 1) * $finger_pitch / 2.0 + 0.215}]
    foreach end {-1 1} {
        set y [expr {$end * $gate_pad}]
        rect m1 -$gate_x [expr {$y - 0.105}] $gate_x [expr {$y + 0.105}]
    }
    rect via1 -0.1 [expr {-$gate_pad - 0.1}] 0.1 [expr {-$gate_pad + 0.1}]
    rect m2 -0.1 $tile_bottom 0.1 [expr {-$gate_pad + 0.15}]
    # Contacts and Metal1 of plate_p's strips in their upper half, of plate_n's in their
    # lower half, so that neighbouring strips' Metal1 runs side by side only in the middle.
    # Side by side over the whole finger they coupled the plates by 1.5 fF a unit.
    set first [expr {-$switch_fingers * $finger_pitch / 2.0}]
    set contact_end [expr {$strip_top - 0.09}]
    # the generator's middle contacts end at 0.36 um; ours start a contact space beyond,
    # so that the two cells' contact grids never merge into a bar, and Metal1 bridges the gap
    set contact_middle 0.54
    foreach side {-1 1} part {p n} {
        # strips of this side, the Metal2 bar that joins them, on to the stack
        set yb [expr {-$side * ($strip_top - 0.45)}]
        for {set strip 0} {$strip <= $switch_fingers} {incr strip} {
            if {($strip % 2 == 0) == ($side < 0)} {
                set x [expr {$first + $strip * $finger_pitch}]
                rect ndc [expr {$x - 0.08}] [expr {min(-$side * $contact_middle, -$side * $contact_end)}] \
                    [expr {$x + 0.08}] [expr {max(-$side * $contact_middle, -$side * $contact_end)}]
                rect m1 [expr {$x - 0.08}] [expr {min(-$side * 0.3, -$side * 0.6)}] \
                    [expr {$x + 0.08}] [expr {max(-$side * 0.3, -$side * 0.6)}]
                rect m1 [expr {$x - 0.15}] [expr {$yb - 0.15}] [expr {$x + 0.15}] [expr {$yb + 0.15}]
                rect via1 [expr {$x - 0.1}] [expr {$yb - 0.1}] [expr {$x + 0.1}] [expr {$yb + 0.1}]
            }
        }
        set xs [expr {$side * $plate_inner}]
        set xi [expr {$side * ($plate_inner - 0.6)}]
        if {$side < 0} {
            set far [expr {-$first + 0.1}]
        } else {
            set far [expr {$first + $finger_pitch - 0.1}]
        }
        rect m2 [expr {min($xs, $far)}] [expr {$yb - 0.15}] [expr {max($xs, $far)}] [expr {$yb + 0.15}]
        rect m2 [expr {min($xs, $side * ($plate_inner - 0.4))}] [expr {min($yb, 0)}] [expr {max($xs, $side * ($plate_inner - 0.4))}] [expr {max($yb, 0)}]
        stack [expr {min($xs, $xi)}] -0.4 [expr {max($xs, $xi)}] 0.4 2 5
        # riser to the bias resistor's head
        set xr [expr {$side * $resistor_x}]
        rect m2 [expr {$xr - 0.18}] [expr {$resistor_top - 0.185}] [expr {$xr + 0.18}] 0
        device bias_$part rhigh $xr [expr {$resistor_top - $resistor_pads / 2.0}] \
            w $bias_width l $bias_length bar 0 guard 0
        rect m2 [expr {$xr - 0.18}] $tile_bottom [expr {$xr + 0.18}] [expr {$resistor_bottom + 0.185}]
        # the MIM, and its top plate
        set xm [expr {$side * $mim_x}]
        device mim_$part cap_cmim $xm 0 w $unit_mim l $unit_mim
        set pad [expr {$unit_mim / 2.0 - 0.2}]
        set low [expr {-$plate / 2.0}]
        if {$dummy} {
            # dummy: top plate to its own bottom plate through TopVia1 below the MIM
            rect m5 [expr {$xm - 0.8}] [expr {$low - 1.6}] [expr {$xm + 0.8}] $low
            rect via5 [expr {$xm - 0.31}] [expr {$low - 1.2}] [expr {$xm + 0.31}] [expr {$low - 0.58}]
            rect m6 [expr {$xm - 0.82}] [expr {$low - 1.62}] [expr {$xm + 0.82}] -$pad
        } else {
            # top plate up to TopMetal2, and on to the row's bus, gp above the MIMs, gn below
            rect via6 [expr {$xm - 0.95}] -0.95 [expr {$xm + 0.95}] 0.95
            rect m7 [expr {$xm - 1.0}] [expr {min(-0.95, -$side * $bus_inner)}] \
                [expr {$xm + 1.0}] [expr {max(0.95, -$side * $bus_inner)}]
        }
    }
    if {$dummy} {
        # dummy: both plates and the gate on one net
        rect m2 -$plate_inner -0.4 $plate_inner 0.4
        rect m2 -0.1 [expr {-$gate_pad + 0.1}] 0.1 0
    }
    save $name
}

tile bank_tile 0
tile bank_dummy 1

# Metal5 shield on a tie line, between the bottom plates of neighbouring tiles. Facing each
# other across 1.2 um, the plates of different bits coupled by 0.2 fF, so a bit's step
# depended on whether its neighbours were on and the steps spread by 3.4 %.
proc shield {x y0} {
    global plate
    rect m5 [expr {$x - 0.2}] [expr {$y0 - $plate / 2.0 - 0.3}] [expr {$x + 0.2}] [expr {$y0 + $plate / 2.0 + 0.3}]
    stack [expr {$x - 0.2}] [expr {$y0 + 1.3}] [expr {$x + 0.2}] [expr {$y0 + 1.7}] 1 5
}

# one unit alone, for its extraction: the tie lines on both sides, its share of the
# two row buses, and the bias feet joined on Metal3
load lo_bank_unit
box values 0 0 0 0
place bank_tile tile 0 0
foreach xt [list [expr {-$pitch_x / 2.0}] [expr {$pitch_x / 2.0}]] {
    rect psd [expr {$xt - 0.3}] -0.6 [expr {$xt + 0.3}] 0.6
    rect psc [expr {$xt - 0.15}] -0.45 [expr {$xt + 0.15}] 0.45
    rect m1 [expr {$xt - 0.2}] $tile_bottom [expr {$xt + 0.2}] $tile_top
    shield $xt 0
}
pin vss m1 [expr {$pitch_x / 2.0 - 0.2}] [expr {$tile_top - 1.0}] [expr {$pitch_x / 2.0 + 0.2}] $tile_top
pin gp m7 [expr {-$pitch_x / 2.0}] $bus_inner [expr {$pitch_x / 2.0}] $bus_outer
pin gn m7 [expr {-$pitch_x / 2.0}] -$bus_outer [expr {$pitch_x / 2.0}] -$bus_inner
pin c m2 -0.1 [expr {$tile_bottom - 0.6}] 0.1 $tile_bottom
foreach side {-1 1} {
    set xr [expr {$side * $resistor_x}]
    rect m2 [expr {$xr - 0.18}] [expr {$tile_bottom - 0.6}] [expr {$xr + 0.18}] $tile_bottom
    rect via2 [expr {$xr - 0.1}] [expr {$tile_bottom - 0.5}] [expr {$xr + 0.1}] [expr {$tile_bottom - 0.3}]
}
pin bias m3 [expr {-$resistor_x - 0.18}] [expr {$tile_bottom - 0.55}] [expr {$resistor_x + 0.18}] [expr {$tile_bottom - 0.25}]
save lo_bank_unit

# lo_trim_bank: 4 rows of 16 unit tiles in a ring of dummies. Bit k has 2^k tiles, placed
# point-symmetric about the centre; s is a spare tile wired as a dummy. Top row first.
set rows 4
set columns 16
set bit_map {
    {4 5 3 5 4 5 2 5 2 5 4 5 3 5 4 5}
    {5 4 5 3 5 4 5 s 5 1 5 4 5 3 5 4}
    {4 5 3 5 4 5 1 5 0 5 4 5 3 5 4 5}
    {5 4 5 3 5 4 5 2 5 2 5 4 5 3 5 4}
}
# channel under each tile row: bias and gate lines of every bit, then vss
set tracks {bias0 bias1 bias2 bias3 bias4 bias5 c0 c1 c2 c3 c4 c5 vss}
set track_pitch 0.6
set channel [expr {[llength $tracks] * $track_pitch + 0.5}]
set pitch_y [expr {$tile_top - $tile_bottom + $channel}]
set left_edge [expr {-1.5 * $pitch_x}]
set right_edge [expr {($columns + 0.5) * $pitch_x}]
set bottom_edge [expr {-$pitch_y + $tile_bottom - $channel}]
set top_edge [expr {$rows * $pitch_y + $tile_top}]

proc track_y {row index} {
    global pitch_y tile_bottom track_pitch
    return [expr {$row * $pitch_y + $tile_bottom - 0.45 - $index * $track_pitch}]
}
proc collector_x {index} {
    global left_edge track_pitch
    return [expr {$left_edge - 8.0 - $index * $track_pitch}]
}

# tie line and its tie, from the channel bottom of a row to the tile top
proc tie_line {x row} {
    global pitch_y tile_bottom tile_top channel tracks
    set y0 [expr {$row * $pitch_y}]
    rect m1 [expr {$x - 0.2}] [expr {$y0 + $tile_bottom - $channel}] [expr {$x + 0.2}] [expr {$y0 + $tile_top}]
    shield $x $y0
    rect psd [expr {$x - 0.3}] [expr {$y0 - 0.6}] [expr {$x + 0.3}] [expr {$y0 + 0.6}]
    rect psc [expr {$x - 0.15}] [expr {$y0 - 0.45}] [expr {$x + 0.15}] [expr {$y0 + 0.45}]
    set yv [track_y $row [expr {[llength $tracks] - 1}]]
    stack [expr {$x - 0.2}] [expr {$yv - 0.2}] [expr {$x + 0.2}] [expr {$yv + 0.2}] 1 3
}

# Metal2 stub from a tile's foot down to its track, with the via
proc tap {x half row net} {
    global pitch_y tile_bottom tracks
    set y [track_y $row [lsearch $tracks $net]]
    rect m2 [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$row * $pitch_y + $tile_bottom}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# inverter driving bias<bit> from vcm (off) or vss (on), gate on c<bit>
proc inverter {bit x y} {
    global inverter_width
    device inverter_n$bit sg13_lv_nmos $x $y w $inverter_width l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0
    device inverter_p$bit sg13_lv_pmos [expr {$x + 3.0}] $y w $inverter_width l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0
    # gates joined over the top, output between the drains, vss on the left, vcm on the right
    rect m1 [expr {$x - 0.215}] [expr {$y + 0.365}] [expr {$x + 3.215}] [expr {$y + 0.575}]
    foreach dx {0 3.0} {
        rect m1 [expr {$x + $dx - 0.215}] [expr {$y - 0.8}] [expr {$x + $dx + 0.215}] [expr {$y - 0.365}]
    }
    rect m1 [expr {$x + 1.3}] [expr {$y + 0.365}] [expr {$x + 1.7}] [expr {$y + 1.3}]
    stack [expr {$x + 1.3}] [expr {$y + 0.9}] [expr {$x + 1.7}] [expr {$y + 1.3}] 1 3
    rect m1 [expr {$x + 0.105}] [expr {$y - 0.15}] [expr {$x + 2.895}] [expr {$y + 0.15}]
    stack [expr {$x + 1.3}] [expr {$y - 0.35}] [expr {$x + 1.7}] [expr {$y + 0.05}] 1 3
    rect m1 [expr {$x - 1.7}] [expr {$y - 0.15}] [expr {$x - 0.105}] [expr {$y + 0.15}]
    rect m1 [expr {$x + 3.105}] [expr {$y - 0.15}] [expr {$x + 4.7}] [expr {$y + 0.15}]
    stack [expr {$x + 4.3}] [expr {$y - 0.2}] [expr {$x + 4.7}] [expr {$y + 0.2}] 1 2
    # Metal3 to the collectors of c<bit> and bias<bit>
    set xc [collector_x [expr {6 + $bit}]]
    set xb [collector_x $bit]
    rect m3 [expr {$x + 1.3}] [expr {$y + 0.95}] [expr {$xc + 0.15}] [expr {$y + 1.25}]
    rect via3 [expr {$xc - 0.1}] [expr {$y + 1.0}] [expr {$xc + 0.1}] [expr {$y + 1.2}]
    rect m3 [expr {$x + 1.3}] [expr {$y - 0.3}] [expr {$xb + 0.15}] [expr {$y + 0.0}]
    rect via3 [expr {$xb - 0.1}] [expr {$y - 0.25}] [expr {$xb + 0.1}] [expr {$y - 0.05}]
    # substrate tie beside the nmos, well tie under the pmos
    rect psd [expr {$x - 1.8}] [expr {$y - 0.6}] [expr {$x - 1.2}] [expr {$y + 0.6}]
    rect psc [expr {$x - 1.65}] [expr {$y - 0.45}] [expr {$x - 1.35}] [expr {$y + 0.45}]
    rect m1 [expr {$x - 1.7}] [expr {$y - 0.5}] [expr {$x - 1.3}] [expr {$y + 0.5}]
    rect nwell [expr {$x + 2.0}] [expr {$y - 2.1}] [expr {$x + 4.0}] [expr {$y + 1.0}]
    rect nsd [expr {$x + 2.5}] [expr {$y - 1.75}] [expr {$x + 3.5}] [expr {$y - 1.15}]
    rect nsc [expr {$x + 2.65}] [expr {$y - 1.6}] [expr {$x + 3.35}] [expr {$y - 1.3}]
    rect m1 [expr {$x + 2.6}] [expr {$y - 1.65}] [expr {$x + 5.4}] [expr {$y - 1.25}]
    stack [expr {$x + 5.0}] [expr {$y - 1.65}] [expr {$x + 5.4}] [expr {$y - 1.25}] 1 2
}

load lo_trim_bank
box values 0 0 0 0
# units of each bit counted as placed, for the plate labels
array set units_placed {0 0 1 0 2 0 3 0 4 0 5 0}
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        set bit d
        if {$row >= 0 && $row < $rows && $column >= 0 && $column < $columns} {
            set bit [lindex $bit_map [expr {$rows - 1 - $row}] $column]
        }
        set x [expr {$column * $pitch_x}]
        # odd columns mirrored, so each bit has as many tiles with their three-strip side left as right
        set orient {}
        if {$column % 2} {set orient h}
        if {$bit eq "d" || $bit eq "s"} {
            place bank_dummy dummy_${row}_$column $x [expr {$row * $pitch_y}] $orient
            foreach dx [list -$resistor_x 0 $resistor_x] half {0.18 0.1 0.18} {
                tap [expr {$x + $dx}] $half $row vss
            }
        } else {
            place bank_tile unit_${row}_$column $x [expr {$row * $pitch_y}] $orient
            # Plates labelled with the schematic's names on their Metal5 stacks, so that
            # benches and stress measures reach them in the extracted netlist.
            set unit $units_placed($bit)
            incr units_placed($bit)
            set mirror [expr {$column % 2 ? -1 : 1}]
            foreach part {p n} side {-1 1} {
                set xl [expr {$x + $mirror * $side * ($plate_inner - 0.3)}]
                set yl [expr {$row * $pitch_y}]
                rect m5 [expr {$xl - 0.2}] [expr {$yl - 0.2}] [expr {$xl + 0.2}] [expr {$yl + 0.2}]
                label plate_${part}${bit}_$unit c m5
            }
            tap [expr {$x - $resistor_x}] 0.18 $row bias$bit
            tap $x 0.1 $row c$bit
            tap [expr {$x + $resistor_x}] 0.18 $row bias$bit
        }
        tie_line [expr {$x - $pitch_x / 2.0}] $row
    }
    # closing tie line on the right, and the tracks to their collectors
    set x [expr {$right_edge}]
    tie_line $x $row
    foreach net $tracks index [lsort -integer [lsearch -all $tracks *]] {
        set y [track_y $row $index]
        rect m3 [expr {[collector_x 12] - 0.15}] [expr {$y - 0.15}] $right_edge [expr {$y + 0.15}]
        set xc [collector_x $index]
        rect via3 [expr {$xc - 0.1}] [expr {$y - 0.1}] [expr {$xc + 0.1}] [expr {$y + 0.1}]
    }
}
# collectors on Metal4; the gate lines and vss are ports at the top
foreach net $tracks index [lsort -integer [lsearch -all $tracks *]] {
    set xc [collector_x $index]
    set y0 [expr {[track_y -1 $index] - 0.15}]
    set y1 [expr {[track_y $rows $index] + 0.15}]
    if {[string match bias* $net]} {
        rect m4 [expr {$xc - 0.15}] $y0 [expr {$xc + 0.15}] $y1
    } else {
        rect m4 [expr {$xc - 0.15}] $y0 [expr {$xc + 0.15}] $top_edge
        pin $net m4 [expr {$xc - 0.15}] [expr {$top_edge - 1.0}] [expr {$xc + 0.15}] $top_edge
    }
}

# inverters left of the collectors, within the tile span of row 1
set inverter_x [expr {[collector_x 12] - 7.0}]
for {set bit 0} {$bit < 6} {incr bit} {
    inverter $bit $inverter_x [expr {$pitch_y + $tile_bottom + 10.0 + 4.0 * $bit}]
}
set y0 [expr {$pitch_y + $tile_bottom + 6.0}]
set y1 [expr {$pitch_y + $tile_bottom + 36.0}]
rect m1 [expr {$inverter_x - 1.7}] $y0 [expr {$inverter_x - 1.3}] $y1
stack [expr {$inverter_x - 1.7}] $y0 [expr {$inverter_x - 1.3}] [expr {$y0 + 0.4}] 1 3
rect m3 [expr {$inverter_x - 1.7}] $y0 [expr {[collector_x 12] + 0.15}] [expr {$y0 + 0.4}]
rect via3 [expr {[collector_x 12] - 0.1}] [expr {$y0 + 0.1}] [expr {[collector_x 12] + 0.1}] [expr {$y0 + 0.3}]
pin vcm m2 [expr {$inverter_x + 4.3}] $y0 [expr {$inverter_x + 4.7}] $y1
pin vdd m2 [expr {$inverter_x + 5.0}] $y0 [expr {$inverter_x + 5.4}] $y1

# gp and gn: a TopMetal2 bus over and under each row of MIMs, collected on the left and
# right. The bus over a row runs beside the next row's channel and takes the tile's
# three-strip side, so gp and gn take turns over it from row to row.
set gp_x [expr {$left_edge - 4.0}]
set gn_x [expr {$right_edge + 4.0}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    set over [expr {$row % 2 ? -1 : 1}]
    rect m7 [expr {$gp_x - 2.0}] [expr {$y + $over * $bus_inner}] [expr {($columns - 0.5) * $pitch_x}] [expr {$y + $over * $bus_outer}]
    rect m7 [expr {-0.5 * $pitch_x}] [expr {$y - $over * $bus_outer}] [expr {$gn_x + 2.0}] [expr {$y - $over * $bus_inner}]
}
# fixed MIM centred above the array, top plate to gp, bottom plate to gn through a tab
set fixed_plate [expr {$fixed_mim + 1.2}]
set c0_x [expr {($columns - 1) * $pitch_x / 2.0}]
set c0_y [expr {$top_edge + 2.0 + $fixed_plate / 2.0}]
device fixed cap_cmim $c0_x $c0_y w $fixed_mim l $fixed_mim
rect via6 [expr {$c0_x - 2.0}] [expr {$c0_y - 2.0}] [expr {$c0_x + 2.0}] [expr {$c0_y + 2.0}]
set tab_x [expr {$c0_x + $fixed_plate / 2.0 + 2.0}]
rect m5 [expr {$c0_x}] [expr {$c0_y - 1.2}] [expr {$tab_x + 1.2}] [expr {$c0_y + 1.2}]
rect via5 [expr {$tab_x - 0.31}] [expr {$c0_y - 0.31}] [expr {$tab_x + 0.31}] [expr {$c0_y + 0.31}]
rect m6 [expr {$tab_x - 1.0}] [expr {$c0_y - 1.0}] [expr {$tab_x + 1.0}] [expr {$c0_y + 1.0}]
rect via6 [expr {$tab_x - 0.95}] [expr {$c0_y - 0.95}] [expr {$tab_x + 0.95}] [expr {$c0_y + 0.95}]
rect m7 [expr {$gp_x - 2.0}] [expr {$c0_y - 2.0}] [expr {$c0_x + 2.0}] [expr {$c0_y + 2.0}]
rect m7 [expr {$tab_x - 1.0}] [expr {$c0_y - 2.0}] [expr {$gn_x + 2.0}] [expr {$c0_y + 2.0}]
rect m7 [expr {$gp_x - 2.0}] -$bus_outer [expr {$gp_x + 2.0}] [expr {$c0_y + 2.0}]
rect m7 [expr {$gn_x - 2.0}] -$bus_outer [expr {$gn_x + 2.0}] [expr {$c0_y + 2.0}]
pin gp m7 [expr {$gp_x - 2.0}] [expr {$c0_y - 2.0}] [expr {$gp_x + 2.0}] [expr {$c0_y + 2.0}]
pin gn m7 [expr {$gn_x - 2.0}] [expr {$c0_y - 2.0}] [expr {$gn_x + 2.0}] [expr {$c0_y + 2.0}]
save lo_trim_bank


# lo_pair. The two devices are one row of 2 um fingers, A (dp, gate gn) and B (dn, gate gp)
# in the order A BB AA ... AA B, so that each device has 15 fingers and both centroids
# sit within 0.03 um of the middle. The strips between fingers alternate drain and tail,
# and the end fingers are dummies. A's gates are joined over the top, B's under the
# bottom, each other contact keeps a Metal1 island of its own.
proc mos {name l w nf cx cy args} {
    set pitch [expr {$l + 0.38}]
    device $name sg13_lv_nmos $cx $cy w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 {*}$args
    set strips {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        if {$i < $nf} {lappend gates [expr {$cx + ($i + 0.5 - $nf / 2.0) * $pitch}]}
    }
    return [list $strips $gates]
}

# Metal1 landing and stacked vias on a strip; a landing that no bar continues is grown
# by 0.2 um towards dir (M2.d)
proc strip_via {x y hi {dir 1}} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    stack [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] 1 $hi
    for {set i 2} {$i < $hi} {incr i} {
        rect m$i [expr {$x - 0.15}] [expr {min($y - 0.15, $y + $dir * 0.35)}] [expr {$x + 0.15}] [expr {max($y + 0.15, $y + $dir * 0.35)}]
    }
}

# gate bar over the pads of a run of fingers, grown away from the device for M1.d
proc gate_bar {x1 x2 y side {reach 0}} {
    set y1 [expr {$y - 0.105}]
    set y2 [expr {$y + 0.105}]
    if {$side > 0} {set y2 [expr {$y2 + 0.1}]} else {set y1 [expr {$y1 - 0.1}]}
    rect m1 [expr {min($x1 - 0.215, $reach)}] $y1 [expr {max($x2 + 0.215, $reach)}] $y2
}

load lo_pair
box values 0 0 0 0
set finger [expr {$pair_width / $pair_fingers}]
set active [expr {2 * $pair_fingers}]
lassign [mos pair 0.13 $finger $active 0 0 metal_surround 0 diffcov 95] strips gates
set pad [expr {$finger / 2.0 + 0.22}]
# a dummy finger at each end, on a diffusion of its own, everything on vss
set dummy_x [expr {[lindex $strips end] + 0.81 + 0.255}]
foreach side {-1 1} name {dummy_left dummy_right} {
    lassign [mos $name 0.13 $finger 1 [expr {$side * $dummy_x}] 0 metal_surround 0 diffcov 95] dstrips dgates
    foreach x $dstrips {
        rect m1 [expr {$x - 0.08}] -0.2 [expr {$x + 0.08}] 0.2
    }
    rect m1 [expr {min([lindex $dstrips 0], $side * ($dummy_x + 1.2))}] -0.2 [expr {max([lindex $dstrips end], $side * ($dummy_x + 1.2))}] 0.2
}
set strips [concat [expr {-$dummy_x - 0.255}] $strips [expr {$dummy_x + 0.255}]]
set gates [concat [expr {-$dummy_x}] $gates $dummy_x]
set last [expr {$active + 1}]
# finger f: 0 and last are dummies, then A, B B, A A, ... A A, B
set order {}
for {set j 0} {$j < $active} {incr j} {
    if {$j == 0 || ($j < $active - 1 && (($j + 1) / 2) % 2 == 0)} {lappend order A} else {lappend order B}
}
set order [concat d $order d]
# gates: runs of a device's fingers joined at its end, islands at the other end
foreach device {A B} side {1 -1} bus {gn gp} {
    set y [expr {$side * $pad}]
    set runs {}
    set start -1
    for {set f 0} {$f <= $last + 1} {incr f} {
        set here [expr {$f <= $last && [lindex $order $f] eq $device}]
        if {$here && $start < 0} {set start $f}
        if {!$here && $start >= 0} {lappend runs [list $start [expr {$f - 1}]]; set start -1}
    }
    foreach run $runs {
        lassign $run f1 f2
        set x1 [lindex $gates $f1]
        set x2 [lindex $gates $f2]
        rect m1 [expr {$x1 - 0.13}] [expr {$y - 0.105}] [expr {$x2 + 0.13}] [expr {$y + 0.105}]
        if {$f1 == $f2} {
            rect m1 [expr {$x1 - 0.15}] [expr {min($y - $side * 0.105, $y + $side * 0.245)}] [expr {$x1 + 0.15}] [expr {max($y - $side * 0.105, $y + $side * 0.245)}]
        }
        set xv [expr {($x1 + $x2) / 2.0}]
        rect via1 [expr {$xv - 0.1}] [expr {$y - 0.1}] [expr {$xv + 0.1}] [expr {$y + 0.1}]
    }
    set first [lindex $gates [lindex $runs 0 0]]
    set final [lindex $gates [lindex $runs end 1]]
    pin $bus m2 [expr {$first - 0.15}] [expr {$y - 0.15}] [expr {$final + 0.15}] [expr {$y + 0.15}]
    # islands on the other device's contacts at this end
    for {set f 1} {$f < $last} {incr f} {
        if {[lindex $order $f] ne $device} {
            set x [lindex $gates $f]
            rect m1 [expr {$x - 0.08}] [expr {min($y - $side * 0.13, $y + $side * 0.44)}] \
                [expr {$x + 0.08}] [expr {max($y - $side * 0.13, $y + $side * 0.44)}]
        }
    }
}
# strips: drains of A and B, tail between them (strip 0 and the last are the dummies')
set drain_y 0.55
for {set t 1} {$t <= $last} {incr t} {
    set x [lindex $strips $t]
    if {$t % 4 == 1} {
        strip_via $x $drain_y 3 -1
    } elseif {$t % 4 == 3} {
        strip_via $x -$drain_y 3 1
    } else {
        strip_via $x 0 2
        rect m2 [expr {$x - 0.15}] -0.25 [expr {$x + 0.15}] 0.25
        rect m3 [expr {$x - 0.25}] -0.15 [expr {$x + 0.25}] 0.15
        stack [expr {$x - 0.15}] -0.15 [expr {$x + 0.15}] 0.15 2 4
    }
}
# ties and dummy gates at both ends, drains out to the sides on Metal3
set tie_x [expr {$dummy_x + 1.2}]
set exit_x [expr {$tie_x + 1.8}]
foreach side {-1 1} {
    set xt [expr {$side * $tie_x}]
    rect psd [expr {$xt - 0.3}] -1.0 [expr {$xt + 0.3}] 1.0
    rect psc [expr {$xt - 0.15}] -0.85 [expr {$xt + 0.15}] 0.85
    rect m1 [expr {$xt - 0.2}] [expr {-$pad - 0.205}] [expr {$xt + 0.2}] [expr {$pad + 0.205}]
    set xg [lindex $gates [expr {$side < 0 ? 0 : $last}]]
    foreach end {-1 1} {
        set y [expr {$end * $pad}]
        rect m1 [expr {min($xg - 0.13, $xt)}] [expr {$y - 0.105}] [expr {max($xg + 0.13, $xt)}] [expr {$y + 0.105}]
    }
}
set x0 [lindex $strips 0]
set x1 [lindex $strips end]
rect m3 [expr {-$exit_x - 0.4}] [expr {$drain_y - 0.15}] [lindex $strips [expr {$last - 2}]] [expr {$drain_y + 0.15}]
rect m3 [lindex $strips 3] [expr {-$drain_y - 0.15}] [expr {$exit_x + 0.4}] [expr {-$drain_y + 0.15}]
rect m4 [expr {[lindex $strips 2] - 0.15}] -0.15 [expr {[lindex $strips [expr {$last - 1}]] + 0.15}] 0.15

# primary MIM above the pair: top plate to dp through TopMetal1 on the left, bottom
# plate to dn on Metal5 on the right
set primary_plate [expr {$primary_mim + 1.2}]
set c1_y [expr {$pad + 1.3 + $primary_plate / 2.0}]
device primary cap_cmim 0 $c1_y w $primary_mim l $primary_mim
stack [expr {-$exit_x - 0.4}] [expr {$drain_y - 0.4}] [expr {-$exit_x + 0.4}] [expr {$drain_y + 0.4}] 3 5
rect via5 [expr {-$exit_x - 0.31}] [expr {$drain_y - 0.31}] [expr {-$exit_x + 0.31}] [expr {$drain_y + 0.31}]
rect m6 [expr {-$exit_x - 0.82}] [expr {$drain_y - 0.82}] [expr {-$exit_x + 0.82}] [expr {$c1_y + 0.82}]
rect m6 [expr {-$exit_x - 0.82}] [expr {$c1_y - 0.82}] 0 [expr {$c1_y + 0.82}]
stack [expr {$exit_x - 0.4}] [expr {-$drain_y - 0.4}] [expr {$exit_x + 0.4}] [expr {-$drain_y + 0.4}] 3 5
rect m5 [expr {$exit_x - 0.4}] [expr {-$drain_y - 0.4}] [expr {$exit_x + 0.4}] $c1_y
rect m5 0 [expr {$c1_y - 0.4}] [expr {$exit_x + 0.4}] [expr {$c1_y + 0.4}]
pin dp m3 [expr {-$exit_x - 0.4}] [expr {$drain_y - 0.15}] [expr {-$exit_x + 0.4}] [expr {$drain_y + 0.15}]
pin dn m3 [expr {$exit_x - 0.4}] [expr {-$drain_y - 0.15}] [expr {$exit_x + 0.4}] [expr {-$drain_y + 0.15}]

# Tail: the base leg and the six switched legs in a column under the pair, on its axis.
# tail runs down the axis on Metal4, vbt on Metal4 at the right, vss on Metal1 lines with
# ties at both sides, the gate of each leg's switch out to the left as its code bit.
set rail_x 23.0
set vbt_x 21.0
set pin_x 20.5
set tail_bottom 0

# substrate tie across the column, joined to both rails
proc tie_strip {y} {
    global rail_x
    rect psd [expr {-$rail_x + 0.6}] [expr {$y - 0.3}] [expr {$rail_x - 0.6}] [expr {$y + 0.3}]
    for {set x [expr {-$rail_x + 2.0}]} {$x < $rail_x - 1.0} {set x [expr {$x + 4.0}]} {
        rect psc [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect m1 -$rail_x [expr {$y - 0.2}] $rail_x [expr {$y + 0.2}]
}

# one row of a transistor with its gate pads joined at both ends
proc leg_mos {name l width nf cy} {
    set w [expr {$width / $nf}]
    set pad [expr {$w / 2.0 + 0.22}]
    set a [expr {min(1.0, $w / 2.0 - 0.22)}]
    lassign [mos $name $l $w $nf 0 $cy] strips gates
    foreach end {-1 1} {
        gate_bar [lindex $gates 0] [lindex $gates end] [expr {$cy + $end * $pad}] $end
    }
    return [list $strips $gates $pad $a]
}

# Metal2 or Metal3 bar from strips of one parity, through the axis
proc strip_bar {strips parity y hi dir} {
    set xs {}
    foreach x $strips i [lsearch -all $strips *] {
        if {$i % 2 == $parity} {strip_via $x $y $hi $dir; lappend xs $x}
    }
    set x1 [expr {min([lindex $xs 0] - 0.15, -0.3)}]
    set x2 [expr {max([lindex $xs end] + 0.15, 0.3)}]
    rect m$hi $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# base leg
lassign $base_leg width nf rwidth rlength
set w [expr {$width / $nf}]
set y [expr {-$pad - 1.1 - $w / 2.0 - 0.325}]
lassign [leg_mos base 0.5 $width $nf $y] strips gates gpad a
strip_bar $strips 1 [expr {$y + $a}] 3 1
rect via3 -0.1 [expr {$y + $a - 0.1}] 0.1 [expr {$y + $a + 0.1}]
strip_bar $strips 0 [expr {$y - $a}] 2 -1
gate_bar [lindex $gates end] [lindex $gates end] [expr {$y + $gpad}] 1 $vbt_x
stack [expr {$vbt_x - 0.3}] [expr {$y + $gpad - 0.105}] [expr {$vbt_x + 0.3}] [expr {$y + $gpad + 0.205}] 1 4
set vbt_top [expr {$y + $gpad + 0.205}]
tie_strip [expr {$y - $w / 2.0 - 0.325 - 1.0}]
set ry [expr {$y - $w / 2.0 - 0.325 - 2.0 - $rlength / 2.0 - 0.5}]
device base_r rppd 0 $ry w $rwidth l $rlength bar 0 guard 0
set rpad [expr {$rlength / 2.0 + 0.28}]
foreach x [list [expr {-$rwidth / 2.0 + 0.4}] 0 [expr {$rwidth / 2.0 - 0.4}]] {
    rect m2 [expr {$x - 0.3}] [expr {$ry + $rpad}] [expr {$x + 0.3}] [expr {$y - $a}]
}
rect m2 [expr {-$rail_x - 0.2}] [expr {$ry - $rpad - 0.185}] 0 [expr {$ry - $rpad + 0.185}]
rect via1 [expr {-$rail_x - 0.1}] [expr {$ry - $rpad - 0.1}] [expr {-$rail_x + 0.1}] [expr {$ry - $rpad + 0.1}]
set y [expr {$ry - $rpad - 0.185}]

# switched legs, largest first
for {set bit 5} {$bit >= 0} {incr bit -1} {
    lassign [lindex $legs $bit] switch_w switch_nf mirror_w mirror_nf rwidth rlength
    set ws [expr {$switch_w / $switch_nf}]
    set wm [expr {$mirror_w / $mirror_nf}]
    tie_strip [expr {$y - 1.0}]
    set ys [expr {$y - 2.0 - $ws / 2.0 - 0.325}]
    lassign [leg_mos switch$bit 0.13 $switch_w $switch_nf $ys] strips gates spad a
    strip_bar $strips 0 [expr {$ys + $a}] 3 1
    rect via3 -0.1 [expr {$ys + $a - 0.1}] 0.1 [expr {$ys + $a + 0.1}]
    strip_bar $strips 1 [expr {$ys - $a}] 2 -1
    set drain_top [expr {$ys - $a}]
    set tail_bottom [expr {$ys + $a - 0.15}]
    gate_bar [lindex $gates 0] [lindex $gates 0] [expr {$ys + $spad}] 1 -$pin_x
    pin c$bit m1 [expr {-$pin_x - 0.4}] [expr {$ys + $spad - 0.105}] -$pin_x [expr {$ys + $spad + 0.205}]
    set ym [expr {$ys - $ws / 2.0 - 0.325 - 0.8 - $wm / 2.0 - 0.325}]
    lassign [leg_mos mirror$bit 0.5 $mirror_w $mirror_nf $ym] strips gates mpad a
    strip_bar $strips 1 [expr {$ym + $a}] 2 1
    rect m2 -0.3 [expr {$ym + $a}] 0.3 $drain_top
    strip_bar $strips 0 [expr {$ym - $a}] 2 -1
    gate_bar [lindex $gates end] [lindex $gates end] [expr {$ym + $mpad}] 1 $vbt_x
    stack [expr {$vbt_x - 0.3}] [expr {$ym + $mpad - 0.105}] [expr {$vbt_x + 0.3}] [expr {$ym + $mpad + 0.205}] 1 4
    set vbt_bottom [expr {$ym + $mpad - 0.105}]
    set ry [expr {$ym - $wm / 2.0 - 0.325 - 0.7 - $rlength / 2.0 - 0.5}]
    device leg_r$bit rppd 0 $ry w $rwidth l $rlength bar 0 guard 0
    set rpad [expr {$rlength / 2.0 + 0.28}]
    rect m2 -0.3 [expr {$ry + $rpad}] 0.3 [expr {$ym - $a}]
    rect m2 [expr {-$rail_x - 0.2}] [expr {$ry - $rpad - 0.185}] 0.3 [expr {$ry - $rpad + 0.185}]
    rect via1 [expr {-$rail_x - 0.1}] [expr {$ry - $rpad - 0.1}] [expr {-$rail_x + 0.1}] [expr {$ry - $rpad + 0.1}]
    set y [expr {$ry - $rpad - 0.185}]
}
rect m4 -0.5 $tail_bottom 0.5 0.15
pin vbt m4 [expr {$vbt_x - 0.3}] $vbt_bottom [expr {$vbt_x + 0.3}] $vbt_top

# vss rails with ties every 15 um, joined under the column and to the pair's ties
set rail_bottom [expr {$y - 1.0}]
foreach side {-1 1} {
    set xr [expr {$side * $rail_x}]
    rect m1 [expr {$xr - 0.2}] $rail_bottom [expr {$xr + 0.2}] 0.2
    rect m1 [expr {min($xr, $side * $tie_x)}] -0.2 [expr {max($xr, $side * $tie_x)}] 0.2
    for {set yt -1.0} {$yt > $rail_bottom + 1.0} {set yt [expr {$yt - 15.0}]} {
        rect psd [expr {$xr - 0.3}] [expr {$yt - 0.6}] [expr {$xr + 0.3}] [expr {$yt + 0.6}]
        rect psc [expr {$xr - 0.15}] [expr {$yt - 0.45}] [expr {$xr + 0.15}] [expr {$yt + 0.45}]
    }
}
rect m1 -$rail_x [expr {$rail_bottom - 0.4}] $rail_x $rail_bottom
pin vss m1 [expr {-$rail_x - 0.2}] [expr {$rail_bottom - 0.4}] [expr {-$rail_x + 0.2}] -1.0
save lo_pair

writeall force
quit -noprompt
