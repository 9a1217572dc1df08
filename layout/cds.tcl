# ==============================================================================
# cds.tcl  CDS stage layout: MIM common centroid and switches
# ==============================================================================
units microns
snap internal

# ---- helpers -----------------------------------------------------------------
# The generator is called as the kit's own gencell_create does: defaults merged,
# parameters checked, and internal units around the call. Without the check,
# areas and values are not recomputed.
proc device {type params} {
    set params [dict merge [sg13g2::${type}_defaults] $params]
    set params [sg13g2::${type}_check $params]
    set saved [units]
    units internal
    set name [magic::gencell_makecell sg13g2::$type {*}$params]
    units {*}$saved
    return $name
}

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Single-cut stack centred on (x, y) from metal $from up to metal $to. Every
# cut gets 0.1 um of metal on each side, so the landings meet the minimum
# areas of Metal2 to Metal4.
proc stack {x y from to} {
    set cuts {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        if {$level < 5} {
            rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect m[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect [lindex $cuts [expr {$level - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        } else {
            rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        }
    }
}

proc port_label {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

proc net_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

cellname create cds
load cds

# ---- devices -----------------------------------------------------------------
# The generators' own terminal labels are left out, because in the flattened
# layout they would give many nets the same name.

# One cap_cmim half-unit for Cc, Cs and the dummies (0.35 pF at typical)
set unit [device cap_cmim {w 14.0 l 16.55 doports 0}]

set mcn [device sg13_hv_nmos {w 2.0  l 0.45 guard 1 doports 0}]
set msn [device sg13_hv_nmos {w 0.45 l 0.45 guard 1 doports 0}]
set mb  [device sg13_hv_nmos {w 1.0  l 0.45 guard 1 doports 0}]
set mbd [device sg13_hv_nmos {w 0.5  l 0.45 guard 1 doports 0}]
set mcp [device sg13_hv_pmos {w 6.0  l 0.4  guard 1 doports 0}]
set msp [device sg13_hv_pmos {w 0.6  l 0.4  guard 1 doports 0}]
load cds

# ==============================================================================
# Capacitor array
# ==============================================================================
# Two columns of half-units, six rows. Rows 0 and 5 are dummies tied to VSS.
# Rows 1 to 4 hold, bottom to top: S C / C C / C C / C S (column 0, column 1),
# so Cc (C, 6 half-units) and Cs (S, 2 half-units) share the array's centre.
set column_x {11.6 27.4}
set row_pitch 18.35
set base 2.0
for {set k 0} {$k < 6} {incr k} {
    lappend row_y [expr {$base + 8.875 + $k * $row_pitch}]
}
proc row {k} { global row_y; return [lindex $row_y $k] }
proc col {c} { global column_x; return [lindex $column_x $c] }

for {set k 0} {$k < 6} {incr k} {
    foreach x $column_x {
        place $unit $x [row $k]
    }
}

# Plate extents about a unit's centre: Metal5 7.6 x 8.875, MIM 7.0 x 8.275,
# TopMetal1 (and the Vmim field under it) 6.8 x 8.075

# ---- Cc: top plates to X, bottom plates to COL -------------------------------
proc join_rows {c k} {
    set x [col $c]
    set y1 [row $k]
    set y2 [row [expr {$k + 1}]]
    rect m5 [expr {$x - 2}] [expr {$y1 + 8.375}] [expr {$x + 2}] [expr {$y2 - 8.375}]
    rect m6 [expr {$x - 2}] [expr {$y1 + 7.575}] [expr {$x + 2}] [expr {$y2 - 7.575}]
}
proc join_columns {k} {
    set y [row $k]
    rect m5 18.7 [expr {$y - 2}] 20.3 [expr {$y + 2}]
    rect m6 17.9 [expr {$y - 2}] 21.1 [expr {$y + 2}]
}
join_rows 0 2
join_rows 0 3
join_rows 1 1
join_rows 1 2
join_columns 2
join_columns 3

# COL leaves on Metal5 at the left edge
rect m5 0.0 [expr {[row 3] - 1}] 4.5 [expr {[row 3] + 1}]

# ---- dummies -----------------------------------------------------------------
# Each dummy row has its plates shorted and tied to VSS by a TopVia1 outside
# the row. TopVia1 must stay 1.12 um from any Vmim, so it cannot sit in the
# 2.2 um gap between the top plates.
proc tie_dummy_row {k side} {
    set y [row $k]
    if {$side eq "below"} {
        set tv [expr {$y - 8.075 - 1.13 - 0.31}]
        set via [expr {$tv - 1.0}]
        rect m6 18.4 [expr {$tv - 0.63}] 20.6 [expr {$y + 8.075}]
        rect m5 18.9 [expr {$via - 0.2}] 20.1 [expr {$y - 8.375}]
    } else {
        set tv [expr {$y + 8.075 + 1.13 + 0.31}]
        set via [expr {$tv + 1.0}]
        rect m6 18.4 [expr {$y - 8.075}] 20.6 [expr {$tv + 0.63}]
        rect m5 18.9 [expr {$y + 8.375}] 20.1 [expr {$via + 0.2}]
    }
    rect via5 19.19 [expr {$tv - 0.31}] 19.81 [expr {$tv + 0.31}]
    stack 19.5 $via 1 5
    return $via
}
set vss_bottom [tie_dummy_row 0 below]
set vss_top    [tie_dummy_row 5 above]

# VSS runs up the gap between the columns, under the array
rect m1 19.2 [expr {$vss_bottom - 0.2}] 19.8 [expr {$vss_top + 0.2}]

# ==============================================================================
# Switches
# ==============================================================================
# One row of guarded devices above the array. Source and drain stripes are
# Metal2, the generator's gate pads Metal2 at top and bottom.
set yc 118.0
set x_mcn 2.0
set x_msn 4.77
set x_msp 9.025
set x_mcp 12.365
set x_mb  30.7
set x_mbd 33.47
place $mcn $x_mcn $yc
place $msn $x_msn $yc
place $msp $x_msp $yc
place $mcp $x_mcp $yc
place $mb  $x_mb  $yc
place $mbd $x_mbd $yc

# Gate pads are under the Metal2 minimum area: lengthen both away from the
# channel. The top one also takes the gate line up to the top edge.
set top_edge 123.0
proc gate {x w half_pad} {
    global yc top_edge
    set h [expr {$w / 2.0}]
    rect m2 [expr {$x - $half_pad}] [expr {$yc + $h + 0.075}] [expr {$x + $half_pad}] [expr {$yc + $h + 0.705}]
    rect m2 [expr {$x - $half_pad}] [expr {$yc - $h - 0.705}] [expr {$x + $half_pad}] [expr {$yc - $h - 0.075}]
    rect via2 [expr {$x - 0.1}] [expr {$yc + $h + 0.13}] [expr {$x + 0.1}] [expr {$yc + $h + 0.33}]
    rect m3 [expr {$x - 0.15}] [expr {$yc + $h + 0.07}] [expr {$x + 0.15}] $top_edge
}
gate $x_mcn 2.0  0.115
gate $x_msn 0.45 0.115
gate $x_mb  1.0  0.115
gate $x_mbd 0.5  0.115
gate $x_mcp 6.0  0.13
gate $x_msp 0.6  0.13

# ---- X: Mcn right, Msn left, Msp right, Mcp left ------------------------------
# Two Metal2 links join neighbouring stripes, and a Metal3 jumper under the
# sample switches joins the links, away from the gate lines above.
rect m2 2.315 [expr {$yc - 0.15}] 4.455 [expr {$yc + 0.15}]
rect m2 9.315 [expr {$yc - 0.15}] 12.075 [expr {$yc + 0.15}]
rect via2 3.2 [expr {$yc - 0.1}] 3.4 [expr {$yc + 0.1}]
rect via2 10.6 [expr {$yc - 0.1}] 10.8 [expr {$yc + 0.1}]
rect m3 3.15 112.9 3.45 [expr {$yc + 0.15}]
rect m3 3.15 [expr {$yc - 1.65}] 10.85 [expr {$yc - 1.35}]
rect m3 10.55 [expr {$yc - 1.65}] 10.85 [expr {$yc + 0.15}]

# X reaches the array on TopMetal1 down the left edge, to C at row 4
set x_stack_y 113.22
stack 3.3 $x_stack_y 3 6
rect m6 1.5 112.4 4.2 114.04
rect m6 1.5 [expr {[row 4] - 1}] 3.14 114.04
rect m6 1.5 [expr {[row 4] - 1}] 5.3 [expr {[row 4] + 1}]

# ---- Y: Msn right, Msp left ---------------------------------------------------
rect m2 5.085 [expr {$yc - 0.15}] 8.735 [expr {$yc + 0.15}]
stack 6.91 $yc 2 6
rect m6 6.09 114.5 7.73 [expr {$yc + 0.82}]
rect m6 6.09 114.5 37.94 116.14

# Y on TopMetal1 down the right edge to S at row 4
set y_tv_4 [expr {[row 4] + 4}]
rect m6 36.3 [expr {[row 4] + 3}] 37.94 116.14
rect m6 33.7 [expr {[row 4] + 3}] 37.94 [expr {[row 4] + 5}]

# S at row 1 joins on Metal3 under B, which shields it from the COL plates
set y_tv_1 [expr {[row 1] + 3.82}]
rect m6 1.18 [expr {[row 1] + 3}] 5.3 [expr {[row 1] + 4.64}]
stack 1.81 $y_tv_1 3 6
stack 36.93 $y_tv_4 3 6
set y_run [expr {[row 1] - 2}]
rect m3 1.56 [expr {$y_run - 0.25}] 2.06 $y_tv_1
rect m3 1.56 [expr {$y_run - 0.25}] 37.18 [expr {$y_run + 0.25}]
rect m3 36.68 [expr {$y_run - 0.25}] 37.18 $y_tv_4

# ---- B: bottom plates of S, Mb right, Mbd both ------------------------------
set y_b_1 [expr {[row 1] - 4.5}]
set y_b_4 [expr {[row 4] - 4.5}]
rect m5 2.6 [expr {$y_b_1 - 0.5}] 4.5 [expr {$y_b_1 + 0.5}]
stack 2.9 $y_b_1 4 5
rect m4 2.6 [expr {$y_b_1 - 0.3}] 3.2 [expr {$y_run + 0.3}]
rect m4 2.6 [expr {$y_run - 0.3}] 36.2 [expr {$y_run + 0.3}]
rect m5 34.5 [expr {$y_b_4 - 0.5}] 36.2 [expr {$y_b_4 + 0.5}]
stack 35.8 $y_b_4 4 5
rect m4 35.4 [expr {$y_run - 0.3}] 36.2 [expr {$yc + 0.3}]

# Mbd has both stripes on B
rect m2 31.015 [expr {$yc - 0.15}] 33.155 [expr {$yc + 0.15}]
rect m1 32.905 [expr {$yc - 0.1}] 34.035 [expr {$yc + 0.1}]
rect m2 33.785 [expr {$yc - 0.2}] 34.55 [expr {$yc + 0.2}]
stack 34.35 $yc 2 4
rect m4 34.15 [expr {$yc - 0.3}] 36.2 [expr {$yc + 0.3}]

# ---- VCLAMP: Mcn left, Mcp right ---------------------------------------------
stack 1.585 [expr {$yc + 0.6}] 2 4
stack 12.755 [expr {$yc + 0.6}] 2 4
rect m4 1.385 [expr {$yc + 0.45}] 12.955 [expr {$yc + 0.75}]
rect m4 1.435 [expr {$yc + 0.45}] 1.735 $top_edge

# ---- supplies ----------------------------------------------------------------
# Guard rings: n-taps of Msp and Mcp to VDD, p-taps of the NMOS to VSS
rect m1 9.955 [expr {$yc - 0.5}] 11.435 [expr {$yc + 0.5}]
rect m1 10.45 $yc 10.95 $top_edge
rect m1 2.955 [expr {$yc - 0.5}] 3.815 [expr {$yc + 0.5}]
rect m1 31.655 [expr {$yc - 0.5}] 32.515 [expr {$yc + 0.5}]

# Source of Mb straight to its ring
rect m1 29.8 [expr {$yc - 0.3}] 30.2 [expr {$yc + 0.3}]

# VSS rail under the switch row, to the guard rings and the centre strip
rect m1 0.3 112.6 31.0 113.2
rect m1 1.7 112.6 2.3 [expr {$yc - 1.6}]
rect m1 30.4 112.6 31.0 [expr {$yc - 1.1}]

# ==============================================================================
# Ports, in the schematic's order
# ==============================================================================
set y_port [expr {$top_edge - 0.3}]
port_label COL     1  m5 0.0 [expr {[row 3] - 0.5}] 0.5 [expr {[row 3] + 0.5}]
port_label Y       2  m6 36.3 114.5 37.94 116.14
port_label VCLAMP  3  m4 1.435 $y_port 1.735 $top_edge
port_label CLAMP   4  m3 [expr {$x_mcn - 0.15}] $y_port [expr {$x_mcn + 0.15}] $top_edge
port_label CLAMPB  5  m3 [expr {$x_mcp - 0.15}] $y_port [expr {$x_mcp + 0.15}] $top_edge
port_label SAMPLE  6  m3 [expr {$x_msn - 0.15}] $y_port [expr {$x_msn + 0.15}] $top_edge
port_label SAMPLEB 7  m3 [expr {$x_msp - 0.15}] $y_port [expr {$x_msp + 0.15}] $top_edge
port_label BOT     8  m3 [expr {$x_mb - 0.15}]  $y_port [expr {$x_mb + 0.15}]  $top_edge
port_label BOTB    9  m3 [expr {$x_mbd - 0.15}] $y_port [expr {$x_mbd + 0.15}] $top_edge
port_label VDD     10 m1 10.45 $y_port 10.95 $top_edge
port_label VSS     11 m1 0.3 112.6 0.9 113.2

# Inner nets named as in the schematic, for probes in the extracted netlist
net_label X m6 2.3 100.0
net_label B m4 35.8 [expr {$y_run + 5}]

# ---- write -------------------------------------------------------------------
select top cell
puts "cds bounding box (um): [box values]"
drc check
drc catchup
puts "Magic DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  $why: [lrange $boxes 0 3]" }
gds write cds.gds
quit -noprompt
