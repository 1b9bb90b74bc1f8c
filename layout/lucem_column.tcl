# PRIMITIVES

proc paint_box {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    box values ${left}um ${y1}um ${right}um ${y2}um
    paint $layer
}

# contact cut of 0.16 um centred on (x, y)
proc cut {type x y} {
    paint_box $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# via1 or via2 of 0.2 um (cut 0.19 um) centred on (x, y)
proc via {type x y} {
    paint_box $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# BIT CELL
# Rows share their VSS rails on Metal1 at y = 0 and 3.78 and keep VDD on
# Metal2 at mid height, so all 16 rows sit in one orientation. N devices of
# the inverters lie in the bottom band, P devices in the N-well band and the
# write gate's N devices in the top band.

proc draw_lucem_bit {} {
    set width 5.95

    # wells and rails
    paint_box nwell 0 1.07 $width 2.71
    paint_box m1 0 -0.14 $width 0.14
    paint_box m1 0 3.64 $width 3.92
    paint_box m2 0 1.59 $width 1.82

    # substrate and well ties
    paint_box psd 0.10 -0.16 0.75 0.16 ;# pSD.k needs 0.25 um2 of implant
    cut psc 0.45 0
    paint_box nsd 0.25 1.38 0.65 1.71
    cut nsc 0.45 1.53
    paint_box m1 0.34 1.40 0.56 1.86
    via v1 0.45 1.71

    # S TO SB INVERTER
    paint_box pdiff 1.00 1.38 1.47 1.68
    paint_box pdiff 1.47 1.38 1.54 1.53
    paint_box pfet 1.54 1.38 1.72 1.53 ;# MPF 0.15/0.18
    paint_box pdiff 1.72 1.38 1.79 1.53
    paint_box pdiff 1.79 1.38 2.09 1.68
    paint_box ndiff 1.00 0.29 1.495 0.59
    paint_box ndiff 1.495 0.29 1.565 0.44
    paint_box nfet 1.565 0.29 1.695 0.44 ;# MNF 0.15/0.13
    paint_box ndiff 1.695 0.29 1.765 0.44
    paint_box ndiff 1.765 0.29 2.09 0.59
    paint_box poly 1.565 0.11 1.695 0.29
    paint_box poly 1.565 0.44 1.695 1.38
    paint_box poly 1.54 1.20 1.72 1.38
    paint_box poly 1.54 1.53 1.72 1.71
    paint_box poly 1.48 0.66 1.78 0.96
    cut pc 1.63 0.81
    cut pdc 1.15 1.53
    cut ndc 1.15 0.44
    paint_box m1 1.07 0.36 1.23 1.66
    paint_box m1 1.02 0.36 1.28 0.52
    paint_box m1 1.04 0.35 1.26 0.65
    via v1 1.15 0.50
    cut pdc 1.94 1.53
    paint_box m1 1.81 1.45 2.07 1.86
    via v1 1.94 1.71
    cut ndc 1.94 0.44
    paint_box m1 1.81 -0.14 2.07 0.52

    # WRITE GATE, P SIDE
    paint_box pdiff 2.30 1.38 2.64 1.88
    paint_box pfet 2.64 1.38 2.82 1.88 ;# MPW 0.5/0.18
    paint_box pdiff 2.82 1.38 3.37 1.88
    paint_box pdiff 3.37 1.38 3.44 1.53
    paint_box pfet 3.44 1.38 3.62 1.53 ;# MPK 0.15/0.18
    paint_box pdiff 3.62 1.38 3.69 1.53
    paint_box pdiff 3.69 1.38 4.42 1.68
    paint_box pdiff 4.42 1.38 4.49 1.53

    # WRITE GATE, N SIDE
    paint_box ndiff 2.29 3.22 2.595 3.52
    paint_box ndiff 2.595 3.37 2.665 3.52
    paint_box nfet 2.665 3.37 2.795 3.52 ;# MNK 0.15/0.13
    paint_box ndiff 2.795 3.37 2.865 3.52
    paint_box ndiff 2.865 3.02 3.465 3.52
    paint_box nfet 3.465 3.02 3.595 3.52 ;# MNW 0.5/0.13
    paint_box ndiff 3.595 3.02 3.96 3.52

    # write gate polys, WWLB pad low and WWL pad high
    paint_box poly 2.64 1.20 2.82 1.38
    paint_box poly 2.64 1.88 2.82 2.90
    paint_box poly 2.665 2.90 2.795 3.37
    paint_box poly 2.665 3.52 2.795 3.70
    paint_box poly 2.58 1.98 2.88 2.28
    cut pc 2.73 2.13
    paint_box m1 2.62 1.92 2.84 2.35
    via v1 2.73 2.13
    paint_box poly 3.44 1.20 3.62 1.38
    paint_box poly 3.44 1.53 3.62 2.65
    paint_box poly 3.465 2.95 3.595 3.02
    paint_box poly 3.465 3.52 3.595 3.70
    paint_box poly 3.38 2.65 3.68 2.95
    cut pc 3.53 2.80
    paint_box m1 3.40 2.62 3.66 2.98
    via v1 3.53 2.80

    # D
    cut pdc 2.45 1.53
    paint_box m1 2.32 1.08 2.58 1.66
    via v1 2.45 1.23
    paint_box m2 2.20 1.03 2.70 1.38
    via v2 2.45 1.23
    cut ndc 3.79 3.37
    paint_box m1 3.62 3.16 3.96 3.46
    via v1 3.79 3.32
    paint_box m2 3.50 3.17 3.94 3.52
    via v2 3.79 3.32
    paint_box m3 2.30 3.22 3.94 3.42
    paint_box m3 2.30 0 2.60 3.78

    # S
    cut pdc 3.13 1.53
    cut ndc 3.13 3.37
    paint_box m1 3.05 0.73 3.21 3.45
    paint_box m1 3.00 3.29 3.26 3.45
    paint_box m1 1.50 0.73 3.21 0.89

    # SF
    cut ndc 2.44 3.37
    paint_box m1 2.27 3.16 2.61 3.46
    via v1 2.44 3.32
    paint_box m2 2.34 3.17 2.54 3.93
    paint_box m2 2.34 3.73 4.35 3.93
    paint_box m2 4.15 3.11 4.35 3.93
    via v1 4.25 3.26
    cut pdc 4.25 1.53
    paint_box m1 4.17 0.36 4.33 3.41
    paint_box m1 4.12 0.36 4.38 0.52
    paint_box m1 4.14 3.11 4.36 3.41

    # SB TO SF AND Q INVERTERS
    paint_box pfet 4.49 1.38 4.67 1.53 ;# MPB 0.15/0.18
    paint_box pdiff 4.67 1.38 4.74 1.53
    paint_box pdiff 4.74 1.38 5.08 1.68
    paint_box pdiff 4.85 1.38 5.08 1.78
    paint_box pfet 5.08 1.38 5.26 1.78 ;# MPO 0.4/0.18
    paint_box pdiff 5.26 1.38 5.60 1.78
    paint_box ndiff 4.10 0.29 4.445 0.59
    paint_box ndiff 4.445 0.29 4.515 0.44
    paint_box nfet 4.515 0.29 4.645 0.44 ;# MNB 0.15/0.13
    paint_box ndiff 4.645 0.29 4.715 0.44
    paint_box ndiff 4.715 0.29 5.105 0.59
    paint_box nfet 5.105 0.29 5.235 0.59 ;# MNO 0.3/0.13
    paint_box ndiff 5.235 0.29 5.60 0.59
    paint_box poly 4.515 0.11 4.645 0.29
    paint_box poly 4.515 0.44 4.645 1.38
    paint_box poly 4.49 1.20 4.67 1.38
    paint_box poly 4.49 1.53 4.67 1.71
    paint_box poly 5.105 0.11 5.235 0.29
    paint_box poly 5.105 0.59 5.235 1.38
    paint_box poly 5.08 1.20 5.26 1.38
    paint_box poly 5.08 1.78 5.26 1.96
    paint_box poly 4.49 0.71 5.26 1.01
    cut pc 4.89 0.86
    paint_box m1 4.72 0.71 5.06 1.01
    via v1 4.89 0.86
    cut ndc 4.25 0.44
    cut ndc 4.89 0.44
    paint_box m1 4.76 -0.14 5.02 0.52
    cut pdc 4.89 1.53
    paint_box m1 4.76 1.45 5.02 1.86
    via v1 4.89 1.71

    # SB
    paint_box m2 1.00 0.40 4.99 0.60
    paint_box m2 4.79 0.40 4.99 1.01

    # Q
    cut pdc 5.45 1.53
    cut ndc 5.45 0.44
    paint_box m1 5.37 0.36 5.53 1.66
    paint_box m1 5.32 0.36 5.58 0.52

    # WORD LINES
    paint_box m2 0 2.03 5.75 2.23
    paint_box m2 0 2.70 5.75 2.90
}


# TREE MUX
# The pass gates repeat the write gate of the bit cell, with I0 in place of
# D, M in place of S and I1 in place of SF.

proc draw_lucem_mux2 {} {
    set width 3.85

    # wells and rails
    paint_box nwell 0 1.07 $width 2.71
    paint_box m1 0 -0.14 $width 0.14
    paint_box m1 0 3.64 $width 3.92
    paint_box m2 0 1.59 $width 1.82

    # PASS GATES, P SIDE
    paint_box pdiff 0.30 1.38 0.64 1.68
    paint_box pfet 0.64 1.38 0.82 1.68 ;# MP0 0.3/0.18
    paint_box pdiff 0.82 1.38 1.44 1.68
    paint_box pfet 1.44 1.38 1.62 1.68 ;# MP1 0.3/0.18
    paint_box pdiff 1.62 1.38 2.40 1.68

    # PASS GATES, N SIDE
    paint_box ndiff 0.29 3.22 0.665 3.52
    paint_box nfet 0.665 3.22 0.795 3.52 ;# MN1 0.3/0.13
    paint_box ndiff 0.795 3.22 1.465 3.52
    paint_box nfet 1.465 3.22 1.595 3.52 ;# MN0 0.3/0.13
    paint_box ndiff 1.595 3.22 1.96 3.52

    # gate polys, S pad low and SB pad high
    paint_box poly 0.64 1.20 0.82 1.38
    paint_box poly 0.64 1.68 0.82 2.90
    paint_box poly 0.665 2.90 0.795 3.22
    paint_box poly 0.665 3.52 0.795 3.70
    paint_box poly 0.58 1.98 0.88 2.28
    cut pc 0.73 2.13
    paint_box m1 0.62 1.92 0.84 2.35
    via v1 0.73 2.13
    paint_box poly 1.44 1.20 1.62 1.38
    paint_box poly 1.44 1.68 1.62 2.65
    paint_box poly 1.465 2.95 1.595 3.22
    paint_box poly 1.465 3.52 1.595 3.70
    paint_box poly 1.38 2.65 1.68 2.95
    cut pc 1.53 2.80
    paint_box m1 1.40 2.62 1.66 2.98
    via v1 1.53 2.80

    # I0
    cut pdc 0.45 1.53
    paint_box m1 0.32 1.08 0.58 1.66
    via v1 0.45 1.23
    paint_box m2 0.20 1.03 0.70 1.38
    via v2 0.45 1.23
    paint_box m3 0.30 1.03 0.60 3.42
    cut ndc 1.79 3.37
    paint_box m1 1.62 3.16 1.96 3.46
    via v1 1.79 3.32
    paint_box m2 1.50 3.17 1.94 3.52
    via v2 1.79 3.32
    paint_box m3 0.30 3.22 1.94 3.42

    # M
    cut pdc 1.13 1.53
    cut ndc 1.13 3.37
    paint_box m1 1.05 0.73 1.21 3.45
    paint_box m1 1.00 3.29 1.26 3.45
    paint_box m1 1.05 0.73 2.89 0.89

    # I1
    cut ndc 0.44 3.37
    paint_box m1 0.27 3.16 0.61 3.46
    via v1 0.44 3.32
    paint_box m2 0.34 3.17 0.54 3.93
    paint_box m2 0.34 3.73 2.35 3.93
    paint_box m2 2.15 3.11 2.35 3.93
    via v1 2.25 3.26
    paint_box m1 2.14 3.11 2.36 3.41
    cut pdc 2.25 1.53
    paint_box m1 2.17 1.48 2.33 3.41
    paint_box m1 2.12 1.45 2.38 1.61

    # OUTPUT INVERTER
    paint_box pdiff 2.61 1.38 2.95 1.78
    paint_box pfet 2.95 1.38 3.13 1.78 ;# MPI 0.4/0.18
    paint_box pdiff 3.13 1.38 3.47 1.78
    paint_box ndiff 2.61 0.29 2.975 0.59
    paint_box nfet 2.975 0.29 3.105 0.59 ;# MNI 0.3/0.13
    paint_box ndiff 3.105 0.29 3.47 0.59
    paint_box poly 2.975 0.11 3.105 0.29
    paint_box poly 2.975 0.59 3.105 1.38
    paint_box poly 2.95 1.20 3.13 1.38
    paint_box poly 2.95 1.78 3.13 1.96
    paint_box poly 2.61 0.66 3.105 0.96
    cut pc 2.76 0.81
    cut ndc 2.76 0.44
    paint_box m1 2.63 -0.14 2.89 0.52
    cut pdc 2.76 1.53
    paint_box m1 2.63 1.45 2.89 1.86
    via v1 2.76 1.71

    # Y
    cut pdc 3.32 1.53
    cut ndc 3.32 0.44
    paint_box m1 3.24 0.36 3.40 1.66
    paint_box m1 3.19 0.36 3.45 0.52
    paint_box m1 3.21 0.98 3.43 1.28
    via v1 3.32 1.13
    paint_box m2 3.07 1.03 3.57 1.38
    via v2 3.32 1.23
    paint_box m3 3.17 1.08 $width 1.38

    # SELECT LINES
    paint_box m2 0.20 2.03 3.65 2.23
    paint_box m2 0.20 2.70 3.65 2.90
}

# COLUMN

set rowHeight 3.78
set treeX 5.95        ;# level-1 muxes abut the array
set upperX 11.30      ;# levels 2 to 4
set channelOne {10.00 10.70}
set channelTwo {15.45 16.15}
set channelFour {16.85 17.55}
set outputX 18.00
set strapX {18.60 19.30}
set columnWidth 19.70

# instance with its origin at (x, y)
proc place {cell name x y} {
    global origin
    lassign [dict get $origin $cell] left bottom
    set x [expr {$x + $left}]
    set y [expr {$y + $bottom}]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
}

proc row {r} {
    global rowHeight
    expr {$r * $rowHeight}
}

# port label on a shape of the given layer
proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# One level of the tree. The net of the mux below climbs the up track into
# I0. The net of the mux above drops on the down track, turns under the
# target and climbs the up track into I1 through its Metal2 strip. The turn
# sits where both nets have the same routed length.
proc route_pair {layer sourceX up down below target above targetX} {
    set start [expr {$sourceX + ($layer eq "m3" ? 3.32 : 3.70)}]
    set climb [expr {abs($up + 0.15 - $start) + ($target - $below) * 3.78 + 0.87 + abs($up - 0.30 - $targetX)}]
    set fixed [expr {abs($down + 0.15 - $start) + ($above - $target) * 3.78 + 1.23 + abs($down - $up) + 3.83 + abs($up - 0.29 - $targetX)}]
    set turn [expr {round(100 * ($fixed - $climb) / 2.0) / 100.0}]

    # outputs of both source muxes
    foreach {r track} [list $below $up $above $down] {
        set y [row $r]
        if {$layer eq "m3"} {
            paint_box m3 [expr {$sourceX + 3.17}] [expr {$y + 1.08}] [expr {$track + 0.30}] [expr {$y + 1.38}]
        } else {
            via v3 [expr {$sourceX + 3.70}] [expr {$y + 1.23}]
            paint_box m4 [expr {$sourceX + 3.55}] [expr {$y + 1.08}] [expr {$track + 0.30}] [expr {$y + 1.38}]
        }
    }

    # climbing net into I0
    set y [row $target]
    paint_box $layer $up [expr {[row $below] + 1.08}] [expr {$up + 0.30}] [expr {$y + 2.2}]
    paint_box $layer [expr {$targetX + 0.30}] [expr {$y + 2.0}] [expr {$up + 0.30}] [expr {$y + 2.2}]
    if {$layer eq "m4"} {
        via v3 [expr {$targetX + 0.45}] [expr {$y + 2.1}]
    }

    # dropping net, its turn and I1
    paint_box $layer $down [expr {$y + $turn - 0.15}] [expr {$down + 0.30}] [expr {[row $above] + 1.38}]
    paint_box $layer $up [expr {$y + $turn - 0.15}] [expr {$down + 0.30}] [expr {$y + $turn + 0.15}]
    paint_box $layer $up [expr {$y + $turn - 0.15}] [expr {$up + 0.30}] [expr {$y + 3.98}]
    if {$layer eq "m4"} {
        via v3 [expr {$up + 0.15}] [expr {$y + 3.83}]
        paint_box m3 [expr {$up - 0.10}] [expr {$y + 3.68}] [expr {$up + 0.40}] [expr {$y + 3.98}]
    }
    via v2 [expr {$up + 0.15}] [expr {$y + 3.83}]
    paint_box m2 [expr {$targetX + 0.34}] [expr {$y + 3.73}] [expr {$up + 0.30}] [expr {$y + 3.93}]
    paint_box m2 $up [expr {$y + 3.73}] [expr {$up + 0.30}] [expr {$y + 3.93}]
    return $turn
}

proc draw_lucem_column {} {
    global treeX upperX channelOne channelTwo channelFour outputX strapX columnWidth
    lassign $channelOne upOne downOne
    lassign $channelTwo upTwo downTwo
    lassign $channelFour upThree downThree

    # rails and wells across every row
    for {set r 0} {$r < 16} {incr r} {
        set y [row $r]
        paint_box nwell 0 [expr {$y + 1.07}] $columnWidth [expr {$y + 2.71}]
        paint_box m1 0 [expr {$y - 0.14}] $columnWidth [expr {$y + 0.14}]
        paint_box m2 0 [expr {$y + 1.59}] $columnWidth [expr {$y + 1.82}]
    }
    paint_box m1 0 [expr {[row 16] - 0.14}] $columnWidth [expr {[row 16] + 0.14}]

    # UNIT ARRAY
    for {set r 0} {$r < 16} {incr r} {
        place lucem_bit xbit$r 0 [row $r]
    }

    # LEVEL 1, beside the array on even rows
    for {set j 0} {$j < 8} {incr j} {
        set r [expr {2 * $j}]
        place lucem_mux2 xmux1_$j $treeX [row $r]

        # q of the same row straight into I0
        set y [row $r]
        paint_box m1 5.45 [expr {$y + 1.45}] [expr {$treeX + 0.45}] [expr {$y + 1.61}]

        # q of the row above down into I1
        set above [row [expr {$r + 1}]]
        paint_box m1 5.30 [expr {$above + 0.39}] 5.60 [expr {$above + 0.61}]
        via v1 5.45 [expr {$above + 0.50}]
        paint_box m2 5.35 [expr {$above - 0.05}] 5.55 [expr {$above + 0.65}]
        paint_box m2 5.35 [expr {$above - 0.05}] [expr {$treeX + 0.54}] [expr {$above + 0.15}]
    }

    # y1 to level 2
    foreach target {1 5 9 13} {
        route_pair m3 $treeX $upOne $downOne [expr {$target - 1}] $target [expr {$target + 1}] $upperX
    }

    # LEVELS 2 TO 4, one column on odd rows
    foreach {name r} {xmux2_0 1 xmux2_1 5 xmux2_2 9 xmux2_3 13 xmux3_0 3 xmux3_1 11 xmux4 7} {
        place lucem_mux2 $name $upperX [row $r]
    }

    # y2 to level 3, y3 to level 4 on Metal4
    foreach target {3 11} {
        route_pair m3 $upperX $upTwo $downTwo [expr {$target - 2}] $target [expr {$target + 2}] $upperX
    }
    route_pair m4 $upperX $upThree $downThree 3 7 11 $upperX

    # Y
    set y [row 7]
    paint_box m3 [expr {$upperX + 3.17}] [expr {$y + 1.08}] [expr {$outputX + 0.30}] [expr {$y + 1.38}]

    # SUPPLY STRAPS
    lassign $strapX vddX vssX
    paint_box m3 $vddX 0 [expr {$vddX + 0.30}] [row 16]
    paint_box m3 $vssX -0.15 [expr {$vssX + 0.30}] [expr {[row 16] + 0.15}]
    for {set r 0} {$r < 16} {incr r} {
        via v2 [expr {$vddX + 0.15}] [expr {[row $r] + 1.705}]
    }
    for {set r 0} {$r <= 16} {incr r} {
        set y [row $r]
        via v1 [expr {$vssX + 0.15}] $y
        paint_box m2 [expr {$vssX - 0.10}] [expr {$y - 0.15}] [expr {$vssX + 0.40}] [expr {$y + 0.15}]
        via v2 [expr {$vssX + 0.15}] $y
    }

    # PORTS, in the order of the schematic
    set top [row 16]
    port_label D m3 2.30 [expr {$top - 0.2}] 2.60 $top 1
    for {set r 0} {$r < 16} {incr r} {
        set y [row $r]
        port_label WWL$r m2 0 [expr {$y + 2.70}] 0.3 [expr {$y + 2.90}] [expr {2 + $r}]
        port_label WWLB$r m2 0 [expr {$y + 2.03}] 0.3 [expr {$y + 2.23}] [expr {18 + $r}]
    }
    set index 34
    foreach {level rows} {1 {0 2 4 6 8 10 12 14} 2 {1 5 9 13} 3 {3 11}} {
        set x [expr {$level == 1 ? $treeX : $upperX}]
        foreach polarity {"" B} {
            set low [expr {$polarity eq "" ? 2.03 : 2.70}]
            set k 0
            foreach r $rows {
                set y [expr {[row $r] + $low}]
                port_label S$level${polarity}_$k m2 [expr {$x + 0.20}] $y [expr {$x + 0.50}] [expr {$y + 0.2}] $index
                incr index
                incr k
            }
        }
    }
    set y [row 7]
    port_label S4 m2 [expr {$upperX + 0.20}] [expr {$y + 2.03}] [expr {$upperX + 0.50}] [expr {$y + 2.23}] 62
    port_label S4B m2 [expr {$upperX + 0.20}] [expr {$y + 2.70}] [expr {$upperX + 0.50}] [expr {$y + 2.90}] 63
    port_label Y m3 $outputX [expr {$y + 1.08}] [expr {$outputX + 0.30}] [expr {$y + 1.38}] 64
    port_label VDD m3 $vddX [expr {$top - 0.3}] [expr {$vddX + 0.30}] $top 65
    port_label VSS m3 $vssX [expr {$top - 0.3}] [expr {$vssX + 0.30}] $top 66
}

# BUILD

set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $output
cd $output
drc off
set origin [dict create]
foreach cell {lucem_bit lucem_mux2} {
    load $cell
    draw_$cell
    select top cell
    lassign [box values] left bottom
    dict set origin $cell [list $left $bottom]
    save $cell
}
load lucem_column
draw_lucem_column
save lucem_column
gds write lucem_column.gds
quit -noprompt
