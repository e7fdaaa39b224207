# lo_pair, sourced by core.tcl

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

# Electromigration (SG13G2 Process Specification, Section 2.15, 11 years at 105 C): every wire and via stack
# on the tail's path carries its share of em_tail, the upper bound of the row tail_code63, at 80 % of its limit,
# so that the sign-off's largest tail (3.866 mA, fast_hot code 63) leaves 27 % or more. The legs share it as
# their mirrors' widths. layout/rule_margins.py measures the drawn wiring with layout/currents.toml.
set em_tail 4.25
# width of a Metal2 to Metal5 line: 0.6 mA up to 0.3 um, 2 mA/um wider
proc em_width {ma} {
    if {$ma <= 0.48} {return 0.3}
    return [expr {ceil($ma / 1.6 * 100.0) / 100.0}]
}
# cuts in parallel, 0.4 mA each
proc em_cuts {ma} {
    return [expr {max(1, int(ceil($ma / 0.32)))}]
}
# length of a via area that holds n cuts of 0.19 um at 0.22 um (Magic's squares-grid 5 190 220)
proc cut_span {n} {
    return [expr {0.41 * $n - 0.2}]
}
# cuts along a via area of length l
proc cut_count {l} {
    return [expr {int(floor(($l + 0.21) / 0.41 + 1e-6))}]
}
# a via array on a box, 0.05 um inside the metal box given
proc via_block {via x1 y1 x2 y2} {
    rect $via [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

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
proc strip_via {x y hi {dir 1} {cuts 1} {half_width 0.15}} {
    if {$cuts > 1} {
        # a landing along the strip with the cuts in a column
        set h [expr {[cut_span $cuts] / 2.0 + 0.05}]
        foreach m {m1 m2 m3 m4 m5} {
            if {[string index $m 1] <= $hi} {
                rect $m [expr {$x - $half_width}] [expr {$y - $h}] [expr {$x + $half_width}] [expr {$y + $h}]
            }
        }
        set vias {via1 via2 via3 via4}
        for {set i 1} {$i < $hi} {incr i} {
            set via [lindex $vias [expr {$i - 1}]]
            rect $via [expr {$x - 0.105}] [expr {$y - $h + 0.05}] [expr {$x + 0.105}] [expr {$y + $h - 0.05}]
        }
        return
    }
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
# strips: drains of A and B, tail between them (strip 0 and the last are the dummies'). A drain strip
# has as many Via1 cuts as its Metal1 holds between the gate bars, and one Via2 cut fewer, at the end
# towards its bar, so that its Metal3 column beside the tail's is shorter. A tail strip has tail_cuts
# on every level. Drain and tail landings face each other 0.3 um apart along the strips, and their
# coupling adds to the drains' capacitance, so they are no wider than the cuts.
set drain_cuts 4
set tail_cuts 3
set half_width 0.105
set half_length [expr {[cut_span $drain_cuts] / 2.0 + 0.05}]
# inner edge of the drains' bars
set drain_in [expr {$half_length + 0.21}]
for {set t 1} {$t <= $last} {incr t} {
    set x [lindex $strips $t]
    if {$t % 2 == 0} {
        strip_via $x 0 4 1 $tail_cuts $half_width
        continue
    }
    set side [expr {$t % 4 == 1 ? 1 : -1}]
    strip_via $x 0 2 1 $drain_cuts $half_width
    set far [expr {$side * ($half_length - 0.05)}]
    set near [expr {$far - $side * [cut_span [expr {$drain_cuts - 1}]]}]
    rect via2 [expr {$x - $half_width}] [expr {min($far, $near)}] [expr {$x + $half_width}] [expr {max($far, $near)}]
    set column_end [expr {$near - $side * 0.05}]
    rect m3 [expr {$x - $half_width}] [expr {min($column_end, $side * $drain_in)}] \
        [expr {$x + $half_width}] [expr {max($column_end, $side * $drain_in)}]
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
# Each drain's bar on Metal3 is as wide along the whole row as the drain's full current needs, and wider
# from the row's end to the exit, away from the MIM. Its resistance is in series with the tank. dp runs
# to the left and dn (point-symmetric) to the right. The tail's bar on Metal4, centred on the row, grows
# towards the axis, where its run down to the legs takes it.
set drain_w [em_width [expr {$em_tail / 2.0}]]
set exit_w 2.0
set row_end [expr {[lindex $strips 1] - 0.15}]
set row_far [expr {[lindex $strips [expr {$last - 2}]] + 0.15}]
foreach side {1 -1} {
    set y1 [expr {$side * $drain_in}]
    foreach x1 [list $row_far $row_end] x2 [list $row_end [expr {-$exit_x - 0.4}]] w [list $drain_w $exit_w] {
        set y2 [expr {$side * ($drain_in + $w)}]
        set xa [expr {$side * $x1}]
        set xb [expr {$side * $x2}]
        rect m3 [expr {min($xa, $xb)}] [expr {min($y1, $y2)}] [expr {max($xa, $xb)}] [expr {max($y1, $y2)}]
    }
}
set finger_ma [expr {$em_tail / $active}]
set run_w [em_width $em_tail]
set tail_strips {}
for {set t 2} {$t < $last} {incr t 2} {
    if {[lindex $strips $t] < -$run_w / 2.0} {lappend tail_strips $t}
}
set gathered 0.0
foreach t $tail_strips next [concat [lrange $tail_strips 1 end] none] {
    set gathered [expr {$gathered + 2 * $finger_ma}]
    set x [lindex $strips $t]
    set xn [expr {$next eq "none" ? -$run_w / 2.0 : [lindex $strips $next] + 0.15}]
    set h [expr {[em_width $gathered] / 2.0}]
    foreach side {1 -1} {
        set x1 [expr {$side * ($x - 0.15)}]
        set x2 [expr {$side * $xn}]
        rect m4 [expr {min($x1, $x2)}] -$h [expr {max($x1, $x2)}] $h
    }
}
set run_top $h

# primary MIM above the pair: top plate to dp through TopMetal1 on the left, bottom
# plate to dn on Metal5 on the right
set primary_plate [expr {$primary_mim + 1.2}]
set c1_y [expr {$pad + 1.3 + $primary_plate / 2.0}]
device primary cap_cmim 0 $c1_y w $primary_mim l $primary_mim
set exit_y [expr {$drain_in + $exit_w / 2.0}]
stack [expr {-$exit_x - 0.4}] [expr {$exit_y - 0.4}] [expr {-$exit_x + 0.4}] [expr {$exit_y + 0.4}] 3 5
rect via5 [expr {-$exit_x - 0.31}] [expr {$exit_y - 0.31}] [expr {-$exit_x + 0.31}] [expr {$exit_y + 0.31}]
rect m6 [expr {-$exit_x - 0.82}] [expr {$exit_y - 0.82}] [expr {-$exit_x + 0.82}] [expr {$c1_y + 0.82}]
rect m6 [expr {-$exit_x - 0.82}] [expr {$c1_y - 0.82}] 0 [expr {$c1_y + 0.82}]
stack [expr {$exit_x - 0.4}] [expr {-$exit_y - 0.4}] [expr {$exit_x + 0.4}] [expr {-$exit_y + 0.4}] 3 5
rect m5 [expr {$exit_x - 0.4}] [expr {-$exit_y - 0.4}] [expr {$exit_x + 0.4}] $c1_y
rect m5 0 [expr {$c1_y - 0.4}] [expr {$exit_x + 0.4}] [expr {$c1_y + 0.4}]
pin dp m3 [expr {-$exit_x - 0.4}] $drain_in [expr {-$exit_x + 0.4}] [expr {$drain_in + $exit_w}]
pin dn m3 [expr {$exit_x - 0.4}] [expr {-$drain_in - $exit_w}] [expr {$exit_x + 0.4}] -$drain_in

# Tail: the base leg and the six switched legs in a column under the pair, on its axis.
# tail runs down the axis on Metal4, vbt on Metal4 at the right, vss on Metal1 lines with
# ties at both sides and the legs' current on a Metal2 spine at the left, the gate of each
# leg's switch out to the left as its code bit.
set rail_x 23.0
set vbt_x 21.0
set pin_x 20.5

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

# Metal2 or Metal3 bar of height h from strips of one parity, through the axis, each strip's landing
# with cuts vias in parallel (the bar at least as tall as the landings, which leave no notch then)
proc strip_bar {strips parity y hi dir {h 0.3} {cuts 1}} {
    if {$cuts > 1} {set h [expr {max($h, [cut_span $cuts] + 0.1)}]}
    set xs {}
    foreach x $strips i [lsearch -all $strips *] {
        if {$i % 2 == $parity} {strip_via $x $y $hi $dir $cuts; lappend xs $x}
    }
    set x1 [expr {min([lindex $xs 0] - 0.15, -0.3)}]
    set x2 [expr {max([lindex $xs end] + 0.15, 0.3)}]
    rect m$hi $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
}

# the largest current of one diffusion strip of a device with nf fingers carrying ma
proc strip_ma {ma nf} {
    return [expr {($nf > 1 ? 2.0 : 1.0) * $ma / $nf}]
}

# height of a leg's Metal3 bar that holds, over the run as wide as run_ma needs, the Via3 array for ma
proc junction_h {ma} {
    global run_ma
    set cols [cut_count [expr {[em_width $run_ma] - 0.1}]]
    set rows [expr {int(ceil([em_cuts $ma] / double($cols)))}]
    return [expr {max(0.3, [cut_span $rows] + 0.1)}]
}

# the tail's run down the axis on Metal4 from run_top to a leg's Metal3 bar (y1 to y2), as wide as the
# current above the bar needs, and the Via3 array that takes the leg's ma off it
proc run_junction {y1 y2 ma} {
    global run_top run_ma
    set w [em_width $run_ma]
    rect m4 [expr {-$w / 2.0}] $y1 [expr {$w / 2.0}] $run_top
    rect m3 [expr {-$w / 2.0}] $y1 [expr {$w / 2.0}] $y2
    via_block via3 [expr {-$w / 2.0}] $y1 [expr {$w / 2.0}] $y2
    set run_top $y1
    set run_ma [expr {$run_ma - $ma}]
}

# Each resistor's vss head has a Metal2 collector under it, as tall as its current needs, out to the
# spine on the left, which carries the legs' currents up to the vss pin beside the base leg's collector.
# The Metal1 rails and ties join the spine there only, so that they carry no current.
proc collector {ry rpad rwidth ma} {
    global rail_x
    set top [expr {$ry - $rpad + 0.185}]
    set h [expr {max(0.37, [em_width $ma])}]
    rect m2 [expr {-$rail_x - 0.2}] [expr {$top - $h}] [expr {max(0.3, $rwidth / 2.0 - 0.1)}] $top
    return [expr {$top - $h}]
}

set mirror_total [lindex $base_leg 0]
foreach leg $legs {set mirror_total [expr {$mirror_total + [lindex $leg 2]}]}
set run_ma $em_tail

# base leg: its sources join the resistor through a Metal2 plate as wide as the resistor, and a bar
# for the strips beyond it (9 of the 44 fingers on each side, less than a quarter of the current)
lassign $base_leg width nf rwidth rlength
set base_ma [expr {$em_tail * $width / $mirror_total}]
set w [expr {$width / $nf}]
set y [expr {-$pad - 1.1 - $w / 2.0 - 0.325}]
lassign [leg_mos base 0.5 $width $nf $y] strips gates gpad a
set h [expr {max([em_width [expr {$base_ma / 2.0}]], [junction_h $base_ma])}]
strip_bar $strips 1 [expr {$y + $a}] 3 1 $h
run_junction [expr {$y + $a - $h / 2.0}] [expr {$y + $a + $h / 2.0}] $base_ma
strip_bar $strips 0 [expr {$y - $a}] 2 -1 [em_width [expr {$base_ma / 4.0}]]
gate_bar [lindex $gates end] [lindex $gates end] [expr {$y + $gpad}] 1 $vbt_x
stack [expr {$vbt_x - 0.3}] [expr {$y + $gpad - 0.105}] [expr {$vbt_x + 0.3}] [expr {$y + $gpad + 0.205}] 1 4
set vbt_top [expr {$y + $gpad + 0.205}]
tie_strip [expr {$y - $w / 2.0 - 0.325 - 1.0}]
set ry [expr {$y - $w / 2.0 - 0.325 - 2.0 - $rlength / 2.0 - 0.5}]
device base_r rppd 0 $ry w $rwidth l $rlength bar 0 guard 0
set rpad [expr {$rlength / 2.0 + 0.28}]
rect m2 [expr {-$rwidth / 2.0 + 0.1}] [expr {$ry + $rpad}] [expr {$rwidth / 2.0 - 0.1}] [expr {$y - $a}]
set y [collector $ry $rpad $rwidth $base_ma]
set vss_bottom $y

# switched legs, largest first; a switch's bars sit 0.6 um from its middle at most, so that no part of
# a 5 um strip carries more than 0.55 of its current
for {set bit 5} {$bit >= 0} {incr bit -1} {
    lassign [lindex $legs $bit] switch_w switch_nf mirror_w mirror_nf rwidth rlength
    set leg_ma [expr {$em_tail * $mirror_w / $mirror_total}]
    set ws [expr {$switch_w / $switch_nf}]
    set wm [expr {$mirror_w / $mirror_nf}]
    tie_strip [expr {$y - 1.0}]
    set ys [expr {$y - 2.0 - $ws / 2.0 - 0.325}]
    lassign [leg_mos switch$bit 0.13 $switch_w $switch_nf $ys] strips gates spad a
    set a [expr {min($a, 0.6)}]
    set cuts [em_cuts [strip_ma $leg_ma $switch_nf]]
    set h [junction_h $leg_ma]
    strip_bar $strips 0 [expr {$ys + $a}] 3 1 $h $cuts
    run_junction [expr {$ys + $a - $h / 2.0}] [expr {$ys + $a + $h / 2.0}] $leg_ma
    strip_bar $strips 1 [expr {$ys - $a}] 2 -1 [em_width [expr {$leg_ma / 2.0}]] $cuts
    set drain_top [expr {$ys - $a}]
    gate_bar [lindex $gates 0] [lindex $gates 0] [expr {$ys + $spad}] 1 -$pin_x
    pin c$bit m1 [expr {-$pin_x - 0.4}] [expr {$ys + $spad - 0.105}] -$pin_x [expr {$ys + $spad + 0.205}]
    set ym [expr {$ys - $ws / 2.0 - 0.325 - 0.8 - $wm / 2.0 - 0.325}]
    lassign [leg_mos mirror$bit 0.5 $mirror_w $mirror_nf $ym] strips gates mpad a
    set link [expr {max(0.6, [em_width $leg_ma])}]
    strip_bar $strips 1 [expr {$ym + $a}] 2 1 [em_width [expr {$leg_ma / 2.0}]]
    rect m2 [expr {-$link / 2.0}] [expr {$ym + $a}] [expr {$link / 2.0}] $drain_top
    strip_bar $strips 0 [expr {$ym - $a}] 2 -1 [em_width [expr {$leg_ma / 2.0}]]
    gate_bar [lindex $gates end] [lindex $gates end] [expr {$ym + $mpad}] 1 $vbt_x
    stack [expr {$vbt_x - 0.3}] [expr {$ym + $mpad - 0.105}] [expr {$vbt_x + 0.3}] [expr {$ym + $mpad + 0.205}] 1 4
    set vbt_bottom [expr {$ym + $mpad - 0.105}]
    set ry [expr {$ym - $wm / 2.0 - 0.325 - 0.7 - $rlength / 2.0 - 0.5}]
    device leg_r$bit rppd 0 $ry w $rwidth l $rlength bar 0 guard 0
    set rpad [expr {$rlength / 2.0 + 0.28}]
    rect m2 [expr {-$link / 2.0}] [expr {$ry + $rpad}] [expr {$link / 2.0}] [expr {$ym - $a}]
    set y [collector $ry $rpad $rwidth $leg_ma]
}
pin vbt m4 [expr {$vbt_x - 0.3}] $vbt_bottom [expr {$vbt_x + 0.3}] $vbt_top

# the vss spine and pin, and the one place where the rails join them
set spine_x [expr {-$rail_x - 0.2}]
set pin_top [expr {$vss_bottom + [em_width $em_tail]}]
rect m2 $spine_x $y [expr {$spine_x + [em_width [expr {$em_tail - $base_ma}]]}] $pin_top
pin vss m2 $spine_x $vss_bottom [expr {$spine_x + 2.0}] $pin_top
via_block via1 $spine_x $vss_bottom [expr {$spine_x + 0.4}] $pin_top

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
save lo_pair
