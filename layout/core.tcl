# lo6g drawn core for batch Magic, run from an empty folder under build/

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

set here [file dirname [info script]]
source [file join $here bank.tcl]
source [file join $here pair.tcl]

writeall force
quit -noprompt
