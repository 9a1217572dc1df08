# ==============================================================================
# pixtile.tcl  2x2 pixel tile under TopMetal2 electrodes
# ==============================================================================
# Coordinates are in microns. One pixel is drawn in its own 20 um cell and
# placed four times: pixels 1 and 3 are the cell turned by 180 degrees, so that
# pixels 1 and 2 share the row-line band in the middle of the tile.
#
# Metal use: Metal1 and Metal2 inside the pixel, Metal3 for the row lines,
# Metal4 for feeds across to the column lines, Metal5 for the column lines,
# TopMetal1 and TopMetal2 for the electrode stack, the electrodes and the guard.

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

# Substrate tap on VSS, 0.36 by 0.72 um for the pSD minimum area
proc ptap {x y} {
    rect hvpsd [expr {$x - 0.18}] [expr {$y - 0.36}] [expr {$x + 0.18}] [expr {$y + 0.36}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect hvpsc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# N-well tap, 0.36 um square
proc ntap {x y} {
    rect hvnsd [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect hvnsc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Via2 on an NMOS drain or source pad, whose Metal2 grows upwards for the
# minimum area
proc pad_via {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.6}]
    cut 2 $x $y 0.2 0.29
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
# A MOS drawn with its gate contact on one side only is centred on its bounding
# box, so its channel sits 0.095 um off the cell origin, away from the contact.
# The short NMOS carry no via on the gate: at w = 0.3 um the generator's gate
# via pad comes 0.168 um from the drain and source pads (M1.b). M1a's gate via
# is narrowed for the same reason and to keep RSTN off the node. The follower
# has no guard ring: a ring 0.07 um from its gate end adds 0.28 fF to the node.
# The clip diode has its well contact on one side only, which takes its
# anode-to-ring capacitance from 0.21 to 0.08 fF.
set nmos_reset [device sg13_hv_nmos w 0.3 l 2 topc 0 polycov 30 viagate 20]
set nmos_min   [device sg13_hv_nmos w 0.3 l 0.45 topc 0 viagate 0]
set pmos_sf    [device sg13_hv_pmos w 0.6 l 0.5 guard 0 botc 0]
set pmos_sel   [device sg13_hv_pmos w 2 l 0.4 guard 1]
set diode_clip [device dpantenna w 0.5 l 0.5 elc 0 erc 1 etc 0 ebc 0 full_metal 0]
set offset     0.095

# ---- pixel geometry (pixel cell coordinates) ----------------------------------
# Electrode over 4.5..15.5 um in both axes. Only the node column sits under it:
# the follower (gate contact on top), M1a's drain above it, the clip diode
# above that, and the via stack between drain and diode. Everything else lies
# between the electrode and the tile edge, under the row lines, or in the
# middle band, since a wire under the electrode couples about 19 aF per micron
# into the node.
# N-wells on different nets stay 1.8 um apart (NW.b1).
set node_x  14.00
set sf_y     3.20
set m1a_y    4.89
set clip_y   7.00
set stack_y  6.00
set m1b_x   16.795
set m1c_x   18.00
set m1c_y    3.20
set park_x  10.30
set park_y   3.20
set sel_x    6.75
set sel_y    2.00
set tap_x   19.10
set tap_y    2.20
set sf_tap_x 12.35

# Row lines, far side first: RSTS, RSTN, SELB, HOLD
array set line_y {rsts 0.42 rstn 0.90 selb 1.38 hold 1.86}
set line_w 0.24

# Points where each feed to a column line leaves the pixel on Metal4
array set feed_x [list col 6.20 vss 19.10 vhold 18.415 vrst 17.21 vclip 15.30]
array set feed_y [list col 0.60 vss 1.20 vhold $m1c_y vrst $m1a_y vclip $clip_y]

# ==============================================================================
# Pixel cell
# ==============================================================================
cellname create pixel
load pixel

# ---- electrode ---------------------------------------------------------------
# 11 um, which leaves 2.5 um to the edge guard and 3.5 um to the cross. A 12 um
# electrode 2 um from the edge guard loaded the node with 0.7 fF more than with
# no edge guard.
rect metal7 4.5 4.5 15.5 15.5

# ---- devices -----------------------------------------------------------------
set m1a_x [expr {$node_x + 1.19}]
place $pmos_sf    0  $node_x [expr {$sf_y + $offset}]     Msf
place $nmos_reset 0  $m1a_x  [expr {$m1a_y - $offset}]    M1a
place $nmos_min   0  $m1b_x  [expr {$m1a_y - $offset}]    M1b
place $nmos_min   0  $m1c_x  [expr {$m1c_y - $offset}]    M1c
place $nmos_min   0  $park_x [expr {$park_y - $offset}]   Mpark
place $pmos_sel   90 $sel_x  $sel_y                       Msel
place $diode_clip 0  $node_x $clip_y                      Dclip

# ---- minimum areas -------------------------------------------------------------
# The 0.3 um NMOS drain and source pads are under the Metal1 minimum area and
# grow upwards, where no gate contact is drawn
foreach {x y} [list [expr {$node_x + 2.38}] $m1a_y \
        [expr {$m1b_x + 0.415}] $m1a_y [expr {$m1c_x - 0.415}] $m1c_y \
        [expr {$m1c_x + 0.415}] $m1c_y [expr {$park_x - 0.415}] $park_y] {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.215}]
}

# ---- integration node --------------------------------------------------------
# Follower gate, M1a drain and diode anode in one Metal2 column, about 3.3 um.
# Above the drain the column runs 0.2 um further left, 0.3 um off M1a's gate,
# and the drain's Metal1 grows away from the gate for its minimum area.
set node_wire [expr {$node_x - 0.2}]
rect metal2 [expr {$node_x - 0.1}] [expr {$sf_y + 0.52}] [expr {$node_x + 0.1}] $m1a_y
rect metal2 [expr {$node_wire - 0.1}] [expr {$m1a_y - 0.145}] [expr {$node_x + 0.1}] [expr {$m1a_y + 0.145}]
rect metal2 [expr {$node_wire - 0.1}] [expr {$m1a_y - 0.145}] [expr {$node_wire + 0.1}] $clip_y
rect metal1 [expr {$node_x - 0.45}] [expr {$m1a_y - 0.105}] [expr {$node_x + 0.15}] [expr {$m1a_y + 0.105}]
stack $node_wire $stack_y 2 7

# ---- follower ----------------------------------------------------------------
# Left pad S with the well tap, right pad on VSS; both pads grow downwards
# for the Metal2 minimum area
set sf_left  [expr {$node_x - 0.44}]
set sf_right [expr {$node_x + 0.44}]
rect nwell 11.55 [expr {$sf_y - 0.92}] [expr {$node_x + 1.21}] [expr {$sf_y + 0.92}]
ntap $sf_tap_x $sf_y
rect metal1 $sf_tap_x [expr {$sf_y - 0.1}] $sf_left [expr {$sf_y + 0.1}]
rect metal2 [expr {$sf_left - 0.1}] 2.60 [expr {$sf_left + 0.1}] [expr {$sf_y + 0.27}]
rect metal2 [expr {$sf_right - 0.1}] 2.60 [expr {$sf_right + 0.1}] [expr {$sf_y + 0.27}]

# ---- node X ------------------------------------------------------------------
# M1a and M1b share the X contact; M1c joins below on Metal3
set x_shared [expr {$node_x + 2.38}]
set m1c_drain [expr {$m1c_x - 0.415}]
pad_via $x_shared $m1a_y
wire metal3 0.2 $x_shared $m1a_y $x_shared 3.90
wire metal3 0.2 $x_shared 3.90 $m1c_drain 3.90
wire metal3 0.2 $m1c_drain 3.90 $m1c_drain $m1c_y
pad_via $m1c_drain $m1c_y
box values ${x_shared}um 3.9um ${x_shared}um 3.9um
label X c metal3

# ---- follower source S -------------------------------------------------------
# Follower source and well tap, park drain and select drain, on Metal1 and
# Metal3 below the electrode
set park_s [expr {$park_x + 0.415}]
set sel_drain_y [expr {$sel_y + 0.39}]
rect metal1 $park_s [expr {$park_y - 0.1}] $sf_tap_x [expr {$park_y + 0.1}]
pad_via $park_s $park_y
cut 2 7.40 $sel_drain_y 0.3 0.2
wire metal3 0.2 7.40 $sel_drain_y $park_s $sel_drain_y
wire metal3 0.2 $park_s $sel_drain_y $park_s $park_y
box values ${park_s}um ${sel_drain_y}um ${park_s}um ${sel_drain_y}um
label S c metal3

# ---- select device -----------------------------------------------------------
# Turned by 90 degrees under the row lines: drain bar above, source bar below,
# gate pads at the ends. Source and guard ring on COL.
set sel_source_y [expr {$sel_y - 0.39}]
rect metal1 [expr {$sel_x - 0.1}] [expr {$sel_y - 0.9}] [expr {$sel_x + 0.1}] [expr {$sel_source_y - 0.1}]
rect metal2 5.10 [expr {$sel_y - 0.13}] [expr {$sel_x - 1.075}] [expr {$sel_y + 0.13}]
stack $feed_x(col) 2.95 1 4
wire metal4 0.2 $feed_x(col) 2.95 $feed_x(col) $feed_y(col)

# ---- ground: follower drain, park source, substrate tap ----------------------
set park_vss [expr {$park_x - 0.415}]
pad_via $park_vss $park_y
cut 3 $park_vss $park_y 0.4 0.4
cut 2 $sf_right 2.75
cut 3 $sf_right 2.75 0.4 0.4
ptap $tap_x $tap_y
stack $tap_x 2.40 1 4
foreach x [list $park_vss $sf_right] y [list $park_y 2.75] {
    wire metal4 0.2 $x $y $x $feed_y(vss)
}
wire metal4 0.2 $tap_x 2.40 $tap_x $feed_y(vss)
wire metal4 0.2 $park_vss $feed_y(vss) $feed_x(vss) $feed_y(vss)

# ---- reset supply and hold level ---------------------------------------------
foreach {x y} [list $feed_x(vrst) $m1a_y $feed_x(vhold) $m1c_y] {
    pad_via $x $y
    cut 3 $x $y 0.4 0.4
}

# ---- clip level --------------------------------------------------------------
rect metal1 [expr {$node_x + 0.53}] [expr {$clip_y - 0.15}] [expr {$feed_x(vclip) + 0.15}] [expr {$clip_y + 0.15}]
stack $feed_x(vclip) $clip_y 1 4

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
foreach {x y} [list $m1b_x $m1a_y $m1c_x $m1c_y $park_x $park_y] {
    gate_via $x $y
}
drop $m1a_x [expr {$m1a_y - 0.37}] $line_y(rstn)
drop $m1b_x [expr {$m1a_y - 0.7}] $line_y(rsts)
drop $m1c_x [expr {$m1c_y - 0.7}] $line_y(hold)
drop $park_x [expr {$park_y - 0.7}] $line_y(selb)
drop [expr {$sel_x + 1.22}] $sel_y $line_y(selb)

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

# ---- column lines (Metal5, full height) --------------------------------------
# All five lie under the guard, which keeps their edges off the electrodes
array set column_x {vhold 19.18 vrst 19.59 vss 20.0 col 20.41 vclip 20.82}
foreach net {vhold vrst vss col vclip} {
    rect metal5 [expr {$column_x($net) - 0.1}] 0 [expr {$column_x($net) + 0.1}] 40
}

# Feeds on Metal4 from each pixel's feed points to the column lines
foreach {index orient x y sign} $pixels {
    foreach net {col vss vhold vrst vclip} {
        set fx [expr {$x + $sign * $feed_x($net)}]
        set fy [expr {$y + $sign * $feed_y($net)}]
        # a feed shorter than its pads is drawn at their width, leaving no notch
        if {abs($fx - $column_x($net)) < 1.0} {
            wire metal4 0.4 $fx $fy $column_x($net) $fy
        } else {
            wire metal4 0.2 $fx $fy $column_x($net) $fy
        }
        cut 4 $column_x($net) $fy 0.2 0.3
    }
}

# ---- row lines (Metal3, full width) --------------------------------------------
foreach {index orient x y sign} $pixels {
    foreach net {rsts rstn selb hold} {
        set ty [expr {$y + $sign * $line_y($net)}]
        rect metal3 0 [expr {$ty - $line_w / 2}] 40 [expr {$ty + $line_w / 2}]
    }
}

# ---- grounded guard ----------------------------------------------------------
# A 2 um TopMetal2 cross between the electrodes and a 2 um strip on each tile
# edge, which merges with the next tile's into a 4 um strip when tiles abut at
# the 40 um pitch, so no electrode faces another tile's unguarded. The strips
# are half the guard at the minimum TopMetal2 width (TM2.a). The guard is tied
# down at the left end of the cross's horizontal arm, away from every
# electrode edge and clear of the column lines on Metal5, and joins the VSS
# line on Metal4.
rect metal7 19 0 21 40
rect metal7 0 19 40 21
rect metal7 0 0 40 2
rect metal7 0 38 40 40
rect metal7 0 0 2 40
rect metal7 38 0 40 40
stack 1 20 4 7
wire metal4 0.2 1 20 $column_x(vss) 20
cut 4 $column_x(vss) 20 0.2 0.3

# ---- ports, in the schematic's order ------------------------------------------
set index 1
foreach {pixel x y} {0 9 9  1 29 9  2 9 29  3 29 29} {
    port_label PIX$pixel metal7 $x $y [expr {$x + 2}] [expr {$y + 2}] $index
    incr index
}
port_label COL metal5 [expr {$column_x(col) - 0.1}] 39 [expr {$column_x(col) + 0.1}] 40 $index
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
    port_label [string toupper $net] metal5 [expr {$column_x($net) - 0.1}] 39 \
        [expr {$column_x($net) + 0.1}] 40 $index
    incr index
}
port_label VSS metal5 [expr {$column_x(vss) - 0.1}] 39 [expr {$column_x(vss) + 0.1}] 40 $index

# ---- output --------------------------------------------------------------------
select top cell
drc on
drc check
drc catchup
puts "pixtile: [drc list count total] Magic DRC errors"
gds write pixtile
quit -noprompt
