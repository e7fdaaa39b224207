# lo_trim_bank and its unit tile, sourced by core.tcl

# bank sizes, equal to xschem/make_trim_bank.py
set unit_mim 3.10
set switch_width 16.5
set switch_fingers 4
set bias_width 0.5
set bias_length 40.0
# each bias resistor in three straight segments, so the tile is 30 um tall rather than 57 um
set bias_segments 3
set fixed_mim 6.50
set inverter_width 0.5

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
set resistor_pitch 1.4
set foot_x [expr {$resistor_x + ($bias_segments - 1) * $resistor_pitch}]
set segment_length [expr {round($bias_length / $bias_segments / 0.01) * 0.01}]
set resistor_top [expr {-$gate_pad - 0.7}]
set resistor_pads [expr {$segment_length + 0.56}]
set resistor_bottom [expr {$resistor_top - $resistor_pads}]
set tile_top 4.4
set bus_inner 3.0
set bus_outer 5.0
set tile_bottom [expr {$resistor_bottom - 0.5}]

proc tile {name dummy} {
    global unit_mim switch_width switch_fingers plate plate_inner mim_x finger_pitch finger_width
    global strip_top gate_pad bias_width segment_length bias_segments resistor_x resistor_pitch
    global resistor_top resistor_pads resistor_bottom tile_bottom bus_inner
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
        # segments joined at alternate ends on Metal2, the last one's foot down to the channel
        for {set k 0} {$k < $bias_segments} {incr k} {
            set xk [expr {$side * ($resistor_x + $k * $resistor_pitch)}]
            device bias_$part$k rhigh $xk [expr {$resistor_top - $resistor_pads / 2.0}] \
                w $bias_width l $segment_length bar 0 guard 0
            if {$k > 0} {
                set xj [expr {$xk - $side * $resistor_pitch}]
                if {$k % 2} {
                    rect m2 [expr {min($xj, $xk) - 0.18}] [expr {$resistor_bottom - 0.145}] [expr {max($xj, $xk) + 0.18}] [expr {$resistor_bottom + 0.225}]
                } else {
                    rect m2 [expr {min($xj, $xk) - 0.18}] [expr {$resistor_top - 0.225}] [expr {max($xj, $xk) + 0.18}] [expr {$resistor_top + 0.145}]
                }
            }
        }
        rect m2 [expr {$xk - 0.18}] $tile_bottom [expr {$xk + 0.18}] [expr {$resistor_bottom + 0.185}]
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
    set xr [expr {$side * $foot_x}]
    rect m2 [expr {$xr - 0.18}] [expr {$tile_bottom - 0.6}] [expr {$xr + 0.18}] $tile_bottom
    rect via2 [expr {$xr - 0.1}] [expr {$tile_bottom - 0.5}] [expr {$xr + 0.1}] [expr {$tile_bottom - 0.3}]
}
pin bias m3 [expr {-$foot_x - 0.18}] [expr {$tile_bottom - 0.55}] [expr {$foot_x + 0.18}] [expr {$tile_bottom - 0.25}]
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
# Spine of gp and gn between the two halves of the array. Across it, from the left half:
# the drop of the left half's crossing bus, gp, gn, the drop of the right half's.
set strip_width 4.9
set strip_space 2.0
set drop 2.4
set spine_gap [expr {2.0 * ($drop + $strip_width + $strip_space) + $strip_space}]
set half_columns [expr {$columns / 2}]
set left_edge [expr {-1.5 * $pitch_x}]
set right_edge [expr {($columns + 0.5) * $pitch_x + $spine_gap}]
set gap_left [expr {($half_columns - 0.5) * $pitch_x}]
set gap_right [expr {$gap_left + $spine_gap}]
set gp_strip [expr {$gap_left + $drop + $strip_space}]
set gn_strip [expr {$gp_strip + $strip_width + $strip_space}]

proc column_x {column} {
    global pitch_x half_columns spine_gap
    return [expr {$column * $pitch_x + ($column >= $half_columns ? $spine_gap : 0.0)}]
}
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
        set x [column_x $column]
        # odd columns mirrored, so each bit has as many tiles with their three-strip side left as right
        set orient {}
        if {$column % 2} {set orient h}
        if {$bit eq "d" || $bit eq "s"} {
            place bank_dummy dummy_${row}_$column $x [expr {$row * $pitch_y}] $orient
            foreach dx [list -$foot_x 0 $foot_x] half {0.18 0.1 0.18} {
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
            tap [expr {$x - $foot_x}] 0.18 $row bias$bit
            tap $x 0.1 $row c$bit
            tap [expr {$x + $foot_x}] 0.18 $row bias$bit
        }
        tie_line [expr {$x - $pitch_x / 2.0}] $row
        if {$column == $half_columns - 1} {tie_line [expr {$x + $pitch_x / 2.0}] $row}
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

# inverters left of the collectors, three within the tile span of row 1 and three within that
# of row 2, clear of the channels' Metal3 tracks
set inverter_x [expr {[collector_x 12] - 7.0}]
for {set bit 0} {$bit < 6} {incr bit} {
    inverter $bit $inverter_x [expr {(1 + $bit / 3) * $pitch_y + $tile_bottom + 3.6 + 4.0 * ($bit % 3)}]
}
set y0 [expr {$pitch_y + $tile_bottom + 1.8}]
set y1 [expr {2 * $pitch_y + $tile_bottom + 14.1}]
rect m1 [expr {$inverter_x - 1.7}] $y0 [expr {$inverter_x - 1.3}] $y1
stack [expr {$inverter_x - 1.7}] $y0 [expr {$inverter_x - 1.3}] [expr {$y0 + 0.4}] 1 3
rect m3 [expr {$inverter_x - 1.7}] $y0 [expr {[collector_x 12] + 0.15}] [expr {$y0 + 0.4}]
rect via3 [expr {[collector_x 12] - 0.1}] [expr {$y0 + 0.1}] [expr {[collector_x 12] + 0.1}] [expr {$y0 + 0.3}]
pin vcm m2 [expr {$inverter_x + 4.3}] $y0 [expr {$inverter_x + 4.7}] $y1
pin vdd m2 [expr {$inverter_x + 5.0}] $y0 [expr {$inverter_x + 5.4}] $y1

# gp and gn: a TopMetal2 bus over and under each row of MIMs, on each half of the array, fed
# from the spine in the middle, which runs side by side from the pins at the top edge. The bus
# over a row takes the tile's three-strip side, so gp and gn take turns over it from row to
# row. Each half's bus of the far strip's net drops to a TopMetal1 bridge under the near strip.
proc bridge {x_drop x_strip y} {
    rect via6 [expr {$x_drop - 0.95}] [expr {$y - 0.95}] [expr {$x_drop + 0.95}] [expr {$y + 0.95}]
    rect via6 [expr {$x_strip - 0.95}] [expr {$y - 0.95}] [expr {$x_strip + 0.95}] [expr {$y + 0.95}]
    rect m6 [expr {min($x_drop, $x_strip) - 0.95}] [expr {$y - 0.95}] [expr {max($x_drop, $x_strip) + 0.95}] [expr {$y + 0.95}]
}
set row_left [expr {-0.5 * $pitch_x}]
set row_right [expr {[column_x [expr {$columns - 1}]] + 0.5 * $pitch_x}]
set bus_middle [expr {($bus_inner + $bus_outer) / 2.0}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    set over [expr {$row % 2 ? -1 : 1}]
    set y_gp [expr {$y + $over * $bus_middle}]
    set y_gn [expr {$y - $over * $bus_middle}]
    # left half: gp straight into its strip, gn over a bridge
    rect m7 $row_left [expr {$y_gp - 1.0}] [expr {$gp_strip + $strip_width}] [expr {$y_gp + 1.0}]
    rect m7 $row_left [expr {$y_gn - 1.0}] [expr {$gap_left + $drop}] [expr {$y_gn + 1.0}]
    bridge [expr {$gap_left + $drop - 1.45}] [expr {$gn_strip + $strip_width / 2.0}] $y_gn
    # right half: gn straight into its strip, gp over a bridge
    rect m7 $gn_strip [expr {$y_gn - 1.0}] $row_right [expr {$y_gn + 1.0}]
    rect m7 [expr {$gap_right - $drop}] [expr {$y_gp - 1.0}] $row_right [expr {$y_gp + 1.0}]
    bridge [expr {$gap_right - $drop + 1.45}] [expr {$gp_strip + $strip_width / 2.0}] $y_gp
}
# fixed MIM under the spine in the top dummy row, top plate to gp, bottom plate to gn through a tab
set fixed_plate [expr {$fixed_mim + 1.2}]
set c0_x [expr {$gp_strip + $strip_width / 2.0}]
set c0_y [expr {$rows * $pitch_y}]
device fixed cap_cmim $c0_x $c0_y w $fixed_mim l $fixed_mim
rect via6 [expr {$c0_x - 1.0}] [expr {$c0_y - 1.0}] [expr {$c0_x + 1.0}] [expr {$c0_y + 1.0}]
set tab_x [expr {$gn_strip + $strip_width / 2.0}]
rect m5 [expr {$c0_x}] [expr {$c0_y - 1.2}] [expr {$tab_x + 1.2}] [expr {$c0_y + 1.2}]
rect via5 [expr {$tab_x - 0.31}] [expr {$c0_y - 0.31}] [expr {$tab_x + 0.31}] [expr {$c0_y + 0.31}]
rect m6 [expr {$tab_x - 1.0}] [expr {$c0_y - 1.0}] [expr {$tab_x + 1.0}] [expr {$c0_y + 1.0}]
rect via6 [expr {$tab_x - 0.95}] [expr {$c0_y - 0.95}] [expr {$tab_x + 0.95}] [expr {$c0_y + 0.95}]
# the spine, from below the lowest row's buses to the pins at the top edge
set spine_bottom [expr {-$bus_outer}]
set spine_top [expr {$top_edge + 2.0}]
rect m7 $gp_strip $spine_bottom [expr {$gp_strip + $strip_width}] $spine_top
rect m7 $gn_strip $spine_bottom [expr {$gn_strip + $strip_width}] $spine_top
pin gp m7 $gp_strip [expr {$spine_top - 2.0}] [expr {$gp_strip + $strip_width}] $spine_top
pin gn m7 $gn_strip [expr {$spine_top - 2.0}] [expr {$gn_strip + $strip_width}] $spine_top
save lo_trim_bank
