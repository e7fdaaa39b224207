# Writes one top cell's LEF from the .mag files, its inner geometry hidden under obstructions.
box values 0 0 0 0
load $env(LAYOUT_CELL)
select top cell
edit

# port use and direction by name; Magic writes neither by default
for {set index [port first]} {$index <= [port last]} {incr index} {
    set name [port $index name]
    switch -regexp -- $name {
        {^vdd$} {port $name use power; port $name class inout}
        {^vss$} {port $name use ground; port $name class inout}
        {^(c[0-5]|vbt|vcm)$} {port $name class input}
        default {port $name class inout}
    }
}

lef write $env(LAYOUT_CELL).lef -hide
quit -noprompt
