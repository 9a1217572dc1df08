# ==============================================================================
# coupling.tcl  3 x 3 tile array extracted with a wide halo
# ==============================================================================
# The kit's sidewall halo of 8 um stops short of every electrode pair, so the
# sign-off's extraction finds no coupling between electrodes at all. This
# extraction takes 20 um, capacitance only, and coupling.py reads the pairs.

gds read pixtile.gds

# ---- array -------------------------------------------------------------------
# Tiles abut at the 40 um pitch and are named by their place around the
# centre tile c
cellname create array
load array
foreach {name column row} {sw 0 0  s 1 0  se 2 0  w 0 1  c 1 1  e 2 1  nw 0 2  n 1 2  ne 2 2} {
    getcell pixtile child 0 0 parent [expr {40 * $column}]um [expr {40 * $row}]um
    identify $name
}

# Extracted flat, as the sign-off extracts the tile: a hierarchical
# extraction gave the centre tile's nodes a 10% spread that the flat tile
# does not have.
flatten tiles
load tiles
select top cell

# ---- extraction --------------------------------------------------------------
file mkdir coupling
extract halo 20
extract no resistance
extract path coupling
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -f ngspice -p coupling -o coupling/tiles.spice
quit -noprompt
