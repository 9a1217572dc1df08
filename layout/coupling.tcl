# ==============================================================================
# coupling.tcl  tile extraction with a wide sidewall halo
# ==============================================================================
# The kit's halo of 8 um equals the electrodes' spacing, so the sign-off's
# extraction finds no coupling between them at all. This extraction takes
# 20 um, and coupling.py reads the electrode pairs from it.

gds read pixtile.gds
load pixtile
select top cell

file mkdir coupling
extract halo 20
extract path coupling
extract all

ext2spice lvs
ext2spice cthresh 0
ext2spice -f ngspice -p coupling -o coupling/pixtile.spice
quit -noprompt
