# ==============================================================================
# pixtile.tcl  2x2 pixel tile under TopMetal2 electrodes
# ==============================================================================
# Coordinates are in microns. One pixel is drawn in its own 20 um cell and
# placed four times: pixels 1 and 3 are the cell turned by 180 degrees, so that
# pixels 1 and 2 share the row-line band in the middle of the tile.

units microns
drc off

# ---- drawing helpers ---------------------------------------------------------
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Wire of width w from (x0,y0) to (x1,y1), horizontal or vertical
proc wire {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
        [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
}

# Via cut between metal n and n+1 (n = 1 to 4), with pads of px by py on both
proc cut {n x y {px 0.3} {py 0.3}} {
    set upper [expr {$n + 1}]
    set hx [expr {$px / 2.0}]
    set hy [expr {$py / 2.0}]
    rect metal$n [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect metal$upper [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vias from metal `from` up to metal `to` at one point (metal6 and metal7 are
# TopMetal1 and TopMetal2)
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        if {$n <= 4} {
            # isolated pads need 0.4 um for the minimum metal area
            cut $n $x $y 0.4 0.4
        } elseif {$n == 5} {
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        } else {
            rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        }
    }
}

# Substrate tap on VSS
proc ptap {x y} {
    rect hvpsd [expr {$x - 0.36}] [expr {$y - 0.18}] [expr {$x + 0.36}] [expr {$y + 0.18}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect hvpsc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Kit device through its own defaults and parameter check. The generators draw
# in internal units, as gencell_create calls them.
proc device {type args} {
    set parameters [dict merge [sg13g2::${type}_defaults] $args]
    set parameters [sg13g2::${type}_check $parameters]
    set saved [units]
    units internal
    set cell [magic::gencell_makecell sg13g2::$type {*}$parameters]
    units {*}$saved
    return $cell
}

# Place a cell with its origin at (x, y)
proc place {cell orient x y name} {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc port_label {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ---- devices -----------------------------------------------------------------
# Without its top gate contact the generator centres the bounding box, so the
# channel of each NMOS sits 0.095 um above the cell origin. The short NMOS have
# no via on the gate: the generator's gate via pad comes 0.168 um from the
# drain and source pads at w = 0.3 um, under Metal1 spacing (M1.b).
set nmos_reset [device sg13_hv_nmos w 0.3 l 2 topc 0]
set nmos_min   [device sg13_hv_nmos w 0.3 l 0.45 topc 0 viagate 0]
set pmos_sf    [device sg13_hv_pmos w 0.6 l 0.5 guard 1]
set pmos_sel   [device sg13_hv_pmos w 2 l 0.4 guard 1]
set diode_clip [device dpantenna w 0.5 l 0.5]
set nmos_lift  0.095

# ---- pixel geometry (pixel cell coordinates) ----------------------------------
# Electrode over 4..16 um in both axes. The node column holds M1a's drain, the
# follower gate above it and the clip diode above that, with the electrode's
# via stack between follower and diode. N-wells on different nets stay 1.8 um
# apart (NW.b1).
set node_x     10.5
set row_y      3.15
set sf_y       5.60
set clip_y     10.15
set sel_x      5.29
set sel_y      6.30
set park_x     4.20
set reset_x    [expr {$node_x + 1.19}]
set shared_x   [expr {$node_x + 2.38}]
set stack_b_x  [expr {$shared_x + 0.415}]
set hold_x     15.20
set tap_x      6.36
set node_via_y 8.20

# Row lines, far side first: RSTS, RSTN, SELB, HOLD
array set line_y {rsts 0.42 rstn 0.90 selb 1.38 hold 1.86}
set line_w 0.24

# Feeds to the column lines, each ending at the pixel's side of the middle band
# VCLIP feeds at 10 um, so that each pixel meets its turned neighbour on one via.
array set feed_y {vhold 3.15 vrst 4.00 vss 4.50 col 7.00 vclip 10.00}
set feed_end 16.5

# ==============================================================================
# Pixel cell
# ==============================================================================
cellname create pixel
load pixel

# ---- electrode ---------------------------------------------------------------
rect metal7 4 4 16 16

# ---- devices -----------------------------------------------------------------
place $nmos_reset 0 $reset_x   [expr {$row_y - $nmos_lift}] M1a
place $nmos_min   0 $stack_b_x [expr {$row_y - $nmos_lift}] M1b
place $nmos_min   0 $hold_x    [expr {$row_y - $nmos_lift}] M1c
place $nmos_min   0 $park_x    [expr {$row_y - $nmos_lift}] Mpark
place $pmos_sf    0 $node_x    $sf_y   Msf
place $pmos_sel   0 $sel_x     $sel_y  Msel
place $diode_clip 0 $node_x    $clip_y Dclip

# ---- minimum areas -------------------------------------------------------------
# The 0.3 um NMOS drain and source pads are under the Metal1 minimum area;
# each is grown upwards, where no gate contact is drawn.
foreach x [list $node_x $shared_x [expr {$stack_b_x + 0.415}] [expr {$hold_x - 0.415}] \
        [expr {$hold_x + 0.415}] [expr {$park_x - 0.415}]] {
    rect metal1 [expr {$x - 0.15}] [expr {$row_y - 0.105}] [expr {$x + 0.15}] [expr {$row_y + 0.215}]
}

# The follower's drain and source pads and the select's unused top gate pad
# are under the Metal2 minimum area; they grow away from the gate.
rect metal2 [expr {$node_x - 0.84}] [expr {$sf_y - 0.27}] [expr {$node_x - 0.34}] [expr {$sf_y + 0.27}]
rect metal2 [expr {$node_x + 0.34}] [expr {$sf_y - 0.27}] [expr {$node_x + 0.84}] [expr {$sf_y + 0.27}]
rect metal2 [expr {$sel_x - 0.13}] [expr {$sel_y + 1.075}] [expr {$sel_x + 0.13}] [expr {$sel_y + 1.65}]

# ---- integration node --------------------------------------------------------
# M1a drain to follower gate, follower gate to diode anode, and the stack up to
# the electrode, in one column: each micron of Metal2 adds about 0.07 fF.
wire metal2 0.2 $node_x $row_y $node_x [expr {$sf_y - 0.52}]
wire metal2 0.2 $node_x [expr {$sf_y + 0.52}] $node_x $clip_y
stack $node_x $node_via_y 2 7

# ---- node X ------------------------------------------------------------------
# M1a and M1b share the X contact; M1c joins over the top on Metal2
wire metal2 0.2 $shared_x $row_y $shared_x 3.85
wire metal2 0.2 $shared_x 3.85 [expr {$hold_x - 0.415}] 3.85
wire metal2 0.2 [expr {$hold_x - 0.415}] 3.85 [expr {$hold_x - 0.415}] $row_y
box values ${shared_x}um 3.75um ${shared_x}um 3.95um
label X c metal2

# ---- follower source S -------------------------------------------------------
# Follower source and body, select drain and park drain
set sf_source [expr {$node_x - 0.44}]
set sel_drain [expr {$sel_x - 0.39}]
set park_drain [expr {$park_x - 0.415}]
rect metal1 [expr {$node_x - 0.92}] [expr {$sf_y - 0.1}] [expr {$sf_source - 0.1}] [expr {$sf_y + 0.1}]
cut 2 $sf_source $sf_y 0.2 0.3
cut 2 $sel_drain $sf_y 0.2 0.3
wire metal2 0.2 $park_drain $row_y $park_drain $sf_y
cut 2 $park_drain $sf_y
wire metal3 0.2 $park_drain $sf_y $sf_source $sf_y
box values ${sf_source}um ${sf_y}um ${sf_source}um ${sf_y}um
label S c metal3

# ---- select device -----------------------------------------------------------
# Source and body on COL
set sel_source [expr {$sel_x + 0.39}]
rect metal1 [expr {$sel_source + 0.1}] [expr {$sel_y - 0.1}] [expr {$sel_x + 0.87}] [expr {$sel_y + 0.1}]
cut 2 $sel_source $feed_y(col) 0.2 0.3
wire metal3 0.2 $sel_source $feed_y(col) $feed_end $feed_y(col)

# ---- ground: follower drain, park source, substrate tap ----------------------
set sf_drain [expr {$node_x + 0.44}]
set park_source [expr {$park_x + 0.415}]
ptap $tap_x [expr {$row_y - 0.05}]
rect metal1 $park_source [expr {$row_y - 0.1}] $tap_x [expr {$row_y + 0.1}]
wire metal2 0.2 $park_source $row_y $park_source $feed_y(vss)
cut 2 $park_source $feed_y(vss)
cut 2 $sf_drain $sf_y 0.2 0.3
wire metal3 0.2 $sf_drain $sf_y $sf_drain $feed_y(vss)
wire metal3 0.2 $park_source $feed_y(vss) $feed_end $feed_y(vss)

# ---- reset supply and hold level ---------------------------------------------
set vrst_x [expr {$stack_b_x + 0.415}]
set vhold_x [expr {$hold_x + 0.415}]
rect metal2 [expr {$vrst_x - 0.1}] [expr {$row_y - 0.145}] [expr {$vrst_x + 0.4}] [expr {$row_y + 0.145}]
cut 2 $vrst_x $row_y 0.2 0.29
wire metal3 0.2 $vrst_x $row_y $vrst_x $feed_y(vrst)
wire metal3 0.2 $vrst_x $feed_y(vrst) $feed_end $feed_y(vrst)
rect metal2 [expr {$vhold_x - 0.1}] [expr {$row_y - 0.145}] [expr {$vhold_x + 0.4}] [expr {$row_y + 0.145}]
cut 2 $vhold_x $row_y 0.2 0.29
wire metal3 0.2 $vhold_x $row_y $feed_end $feed_y(vhold)

# ---- clip level --------------------------------------------------------------
set clip_tap_x [expr {$node_x + 0.61}]
cut 1 $clip_tap_x $feed_y(vclip) 0.4 0.4
cut 2 $clip_tap_x $feed_y(vclip) 0.4 0.4
wire metal3 0.2 $clip_tap_x $feed_y(vclip) $feed_end $feed_y(vclip)

# ---- gates down to the row lines ----------------------------------------------
# Each gate drops on Metal2 to its own line, which the tile draws. A short NMOS
# first takes its gate down on Metal1 to a via below the device.
proc drop {x from line} {
    wire metal2 0.23 $x $from $x $line
    rect metal2 [expr {$x - 0.115}] [expr {$line - 0.15}] [expr {$x + 0.115}] [expr {$line + 0.15}]
    cut 2 $x $line 0.23 0.24
}
proc gate_via {x row} {
    rect metal1 [expr {$x - 0.15}] [expr {$row - 0.85}] [expr {$x + 0.15}] [expr {$row - 0.29}]
    cut 1 $x [expr {$row - 0.7}]
}
set gate_y [expr {$row_y - 0.7}]
foreach x [list $park_x $stack_b_x $hold_x] {
    gate_via $x $row_y
}
drop $park_x $gate_y $line_y(selb)
drop $sel_x [expr {$sel_y - 1.22}] $line_y(selb)
drop $reset_x [expr {$row_y - 0.37}] $line_y(rstn)
drop $stack_b_x $gate_y $line_y(rsts)
drop $hold_x $gate_y $line_y(hold)

# ==============================================================================
# Tile
# ==============================================================================
cellname create pixtile
load pixtile

# Pixel placement: origin and turn of each pixel cell, and the sign that maps
# a pixel's y to the tile's
set pixels {
    0 0  0  0   1
    1 180 40 20 -1
    2 0  0  20  1
    3 180 40 40 -1
}
foreach {index orient x y sign} $pixels {
    place pixel $orient $x $y Xpix$index
}

# ---- column lines (Metal4, full height) --------------------------------------
array set column_x {vhold 18.0 vrst 18.9 vss 20.0 col 21.1 vclip 22.0}
foreach net {vhold vrst col vclip} {
    rect metal4 [expr {$column_x($net) - 0.15}] 0 [expr {$column_x($net) + 0.15}] 40
}
rect metal4 [expr {$column_x(vss) - 0.4}] 0 [expr {$column_x(vss) + 0.4}] 40

# Feeds from each pixel's edge to its column line
foreach {index orient x y sign} $pixels {
    foreach net {vhold vrst vss col vclip} {
        set ty [expr {$y + $sign * $feed_y($net)}]
        if {$sign > 0} {
            set tx [expr {$x + $feed_end}]
        } else {
            set tx [expr {$x - $feed_end}]
        }
        wire metal3 0.2 $tx $ty $column_x($net) $ty
        cut 3 $column_x($net) $ty
    }
}

# ---- row lines (Metal3, full width) --------------------------------------------
foreach {index orient x y sign} $pixels {
    foreach net {rsts rstn selb hold} {
        set ty [expr {$y + $sign * $line_y($net)}]
        rect metal3 0 [expr {$ty - $line_w / 2}] 40 [expr {$ty + $line_w / 2}]
    }
}

# ---- grounded guard between the electrodes -----------------------------------
# A 2 um TopMetal2 cross 3 um from each inner electrode edge shields the side
# pairs from each other; it is tied down to the VSS line at the centre.
rect metal7 19 0 21 40
rect metal7 0 19 40 21
stack $column_x(vss) 20 4 7

# ---- ports, in the schematic's order ------------------------------------------
set index 1
foreach {pixel x y} {0 9 9  1 29 9  2 9 29  3 29 29} {
    port_label PIX$pixel metal7 $x $y [expr {$x + 2}] [expr {$y + 2}] $index
    incr index
}
port_label COL metal4 [expr {$column_x(col) - 0.15}] 39 [expr {$column_x(col) + 0.15}] 40 $index
incr index
foreach net {rstn rsts hold selb} {
    foreach {pixel orient x y sign} $pixels {
        set ty [expr {$y + $sign * $line_y($net)}]
        set name [string toupper $net]$pixel
        port_label $name metal3 0 [expr {$ty - $line_w / 2}] 1 [expr {$ty + $line_w / 2}] $index
        incr index
    }
}
foreach net {vrst vhold vclip} {
    port_label [string toupper $net] metal4 [expr {$column_x($net) - 0.15}] 39 \
        [expr {$column_x($net) + 0.15}] 40 $index
    incr index
}
port_label VSS metal4 [expr {$column_x(vss) - 0.4}] 39 [expr {$column_x(vss) + 0.4}] 40 $index

# ---- output --------------------------------------------------------------------
select top cell
drc on
drc check
drc catchup
puts "pixtile: [drc list count total] Magic DRC errors"
gds write pixtile
quit -noprompt
