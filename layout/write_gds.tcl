# Writes one top cell's GDS from the .mag files. A second 'gds write' in the same session
# leaves the pSD off the shared rhigh cell, so each cell gets a session of its own.
box values 0 0 0 0
load $env(LAYOUT_CELL)
gds write $env(LAYOUT_CELL).gds
quit -noprompt
