# trim_bank: one row of rppd (fixed part, dummy, 31 units, dummy) over a row of transmission gates and bit inverters

proc rect {layer left bottom right top} {
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place a generated device with its centre at x y
proc device {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    lassign [box values] left bottom right top
    move to [expr {$x - ($right - $left) / 2.0}]um [expr {$y - ($top - $bottom) / 2.0}]um
    select clear
}

# Magic writes every cell into its working folder, so work in the build folder.
file mkdir build/layout
cd build/layout

# Start from an empty cell, because load would add to the last run's drawing.
file delete -force trim_bank.mag
load trim_bank

# Resistor row in um, bodies vertical, unit bottoms at y = 0
set pitch 4.3
set apart 0.6
set unit_length 1.8
set fixed_length 28.2
set unit_top [expr {$unit_length + 0.86}]
set fixed_bottom [expr {$unit_top - $fixed_length - 0.86}]
set low_head {0.045 0.335}
set high_head [list [expr {$unit_length + 0.525}] [expr {$unit_length + 0.815}]]
set fixed_head [list [expr {$fixed_bottom + 0.045}] [expr {$fixed_bottom + 0.335}]]

# Gate rows
set nmos_y -3.87
set pmos_y -10.6
set vss_rail {-7.45 -6.75}
set vdd_rail {-14.05 -13.35}
set well {-14.4 -7.8}
set pin_bottom -15.4
set row_left 20.5
set row_right 176.2

# Resistors: RF1, RF2, a dummy, units u0 to u30, a dummy
# The units stand apart from the fixed part, because its SalBlock runs beside their heads (Sal.b, Sal.d).
proc slot {index} { return [expr {$index * $::pitch + ($index > 1 ? $::apart : 0)}] }

foreach {index name} {0 rf1 1 rf2} {
    box values [slot $index]um ${fixed_bottom}um [slot $index]um ${fixed_bottom}um
    magic::gencell sg13g2::rppd $name w 4 l $fixed_length bar 0 guard 0 vias 0 doports 0
}
for {set index 2} {$index <= 34} {incr index} {
    box values [slot $index]um 0um [slot $index]um 0um
    magic::gencell sg13g2::rppd unit$index w 4 l $unit_length bar 0 guard 0 vias 0 doports 0
}

# Metal1 straps across the gaps between neighbouring heads
proc strap {index head} {
    lassign $head bottom top
    rect m1 [expr {[slot $index] + 3.9}] $bottom [expr {[slot [expr {$index + 1}]] + 0.1}] $top
}

strap 0 $fixed_head
strap 1 $high_head
strap 2 $low_head
for {set unit 0} {$unit < 30} {incr unit} {
    strap [expr {$unit + 3}] [expr {$unit % 2 ? $low_head : $high_head}]
}
strap 33 $high_head

# Dummies shorted across, onto N5 and B
foreach index {2 34} {
    rect m1 [expr {[slot $index] + 1.8}] [lindex $low_head 0] [expr {[slot $index] + 2.2}] [lindex $high_head 1]
}

# Transmission gates and inverters, LSB widest
# bit: inverter column, NMOS fingers, PMOS width and fingers
set gates {
    4 30.0  3 2 1
    3 95.0  6 4 1
    2 118.0 12 4 2
    1 130.4 24 4 4
    0 147.0 48 4 8
}

# Node drops on the bottom straps, N5 down to N1, and B on the right dummy's short
# The heads are all contact, so the via stacks stand in the gaps between heads.
foreach {node index} {5 2 4 18 3 26 2 30 1 32} {
    set drop($node) [expr {[slot $index] + 4.15}]
    set drop_y($node) 0.19
}
set drop(0) [expr {[slot 34] + 2}]
set drop_y(0) 0.7

# Metal5 tracks under the array: N5 to N1 in pieces that meet at the gates, B below them
set track -0.8
set b_track -1.4

proc stripe {left index} { return [expr {$left + 0.15 + 0.51 * $index}] }
proc finger {left index} { return [expr {$left + 0.405 + 0.51 * $index}] }

# Metal1 across the gate contacts of every finger
proc gate_bar {left fingers y} {
    rect m1 [expr {[finger $left 0] - 0.25}] [expr {$y - 0.105}] \
        [expr {[finger $left [expr {$fingers - 1}]] + 0.25}] [expr {$y + 0.105}]
}

# Metal3 bars on the even (high) and odd (low) stripes, the odd one at least out to the column at x_low
proc node_bars {left fingers y x_low} {
    set last [expr {$fingers - $fingers % 2}]
    set right [expr {max([stripe $left [expr {$fingers - 1 + $fingers % 2}]], $x_low)}]
    set end [expr {max([stripe $left $last] + 0.15, [stripe $left 0] + 0.35)}]
    rect m3 [expr {[stripe $left 0] - 0.15}] [expr {$y + 0.45}] $end [expr {$y + 0.75}]
    rect m3 [expr {[stripe $left 1] - 0.15}] [expr {$y - 0.75}] \
        [expr {max($right + 0.15, [stripe $left 1] + 0.35)}] [expr {$y - 0.45}]
    for {set index 0} {$index <= $fingers} {incr index} {
        via via2 [stripe $left $index] [expr {$index % 2 ? $y - 0.6 : $y + 0.6}]
    }
    via via3 [stripe $left 0] [expr {$y + 0.6}]
    via via3 $x_low [expr {$y - 0.6}]
}

foreach {bit column nmos_fingers pmos_width pmos_fingers} $gates {
    set trim [expr {$column + 0.15}]
    set inverter [expr {$column + 1.2}]
    set drain [expr {$inverter - 0.255}]
    set source [expr {$inverter + 0.255}]
    set left [expr {$column + 2.6}]
    set high_x($bit) [stripe $left 0]
    set low_x($bit) [stripe $left [expr {$bit == 0 ? 3 : $nmos_fingers - 1 + $nmos_fingers % 2}]]

    # Devices
    device min$bit sg13_lv_nmos $inverter $nmos_y w 1 l 0.13 nf 1 viagate 0 doports 0
    device mip$bit sg13_lv_pmos $inverter $pmos_y w 2 l 0.13 nf 1 viagate 0 doports 0
    device mn$bit sg13_lv_nmos [expr {$left + 0.255 * $nmos_fingers + 0.15}] $nmos_y \
        w 4 l 0.13 nf $nmos_fingers viagate 0 doports 0
    device mp$bit sg13_lv_pmos [expr {$left + 0.255 * $pmos_fingers + 0.15}] $pmos_y \
        w $pmos_width l 0.13 nf $pmos_fingers viagate 0 doports 0

    # Unused gate contacts joined, to meet the Metal1 area rule
    gate_bar [expr {$inverter - 0.405}] 1 [expr {$nmos_y + 0.72}]
    gate_bar [expr {$inverter - 0.405}] 1 [expr {$pmos_y - 1.22}]
    gate_bar $left $nmos_fingers [expr {$nmos_y + 2.22}]
    gate_bar $left $pmos_fingers [expr {$pmos_y - $pmos_width / 2.0 - 0.22}]

    # Source and drain nodes, joined up to the tracks by one Metal4 column each
    node_bars $left $nmos_fingers $nmos_y $low_x($bit)
    set x $high_x($bit)
    rect m4 [expr {$x - 0.15}] [expr {$pmos_y + 0.45}] [expr {$x + 0.15}] [expr {$track + 0.15}]
    via via4 $x $track
    set x $low_x($bit)
    set top [expr {$bit == 0 ? $b_track : $track}]

    # The low column stops at the NMOS when the PMOS is narrower, and a second one joins the two low bars
    set link [stripe $left [expr {$pmos_fingers - 1 + $pmos_fingers % 2}]]
    if {$link >= $x} {
        node_bars $left $pmos_fingers $pmos_y $x
        rect m4 [expr {$x - 0.15}] [expr {$pmos_y - 0.75}] [expr {$x + 0.15}] [expr {$top + 0.15}]
    } else {
        node_bars $left $pmos_fingers $pmos_y $link
        rect m4 [expr {$x - 0.15}] [expr {$nmos_y - 0.75}] [expr {$x + 0.15}] [expr {$top + 0.15}]
        rect m4 [expr {$link - 0.15}] [expr {$pmos_y - 0.75}] [expr {$link + 0.15}] [expr {$nmos_y - 0.45}]
        via via3 $link [expr {$nmos_y - 0.6}]
    }
    via via4 $x $top

    # TRIM input down to the pin
    rect m2 $column $pin_bottom [expr {$column + 0.3}] [expr {$nmos_y - 0.5}]
    set pad [expr {$nmos_y - 0.72}]
    rect m1 [expr {$column - 0.05}] [expr {$pad - 0.105}] [expr {$inverter + 0.2}] [expr {$pad + 0.105}]
    via via1 $trim $pad
    set pad [expr {$pmos_y + 1.22}]
    rect m1 [expr {$column - 0.05}] [expr {$pad - 0.105}] [expr {$inverter + 0.2}] [expr {$pad + 0.105}]
    via via1 $trim $pad
    set pad [expr {$pmos_y + $pmos_width / 2.0 + 0.22}]
    rect m1 [expr {$column - 0.05}] [expr {$pad - 0.105}] \
        [expr {[finger $left [expr {$pmos_fingers - 1}]] + 0.2}] [expr {$pad + 0.105}]
    via via1 $trim $pad

    # Inverter output to the NMOS gates
    rect m2 [expr {$drain - 0.1}] [expr {$pmos_y + 0.5}] [expr {$drain + 0.1}] $nmos_y
    set pad [expr {$nmos_y - 2.22}]
    rect m1 [expr {$drain - 0.15}] [expr {$pad - 0.105}] \
        [expr {[finger $left [expr {$nmos_fingers - 1}]] + 0.2}] [expr {$pad + 0.105}]
    via via1 $drain $pad

    # Inverter sources to the rails
    rect m2 [expr {$source - 0.1}] [lindex $vss_rail 0] [expr {$source + 0.1}] $nmos_y
    via via1 $source [expr {[lindex $vss_rail 0] + 0.35}]
    rect m2 [expr {$source - 0.1}] [lindex $vdd_rail 0] [expr {$source + 0.1}] $pmos_y
    via via1 $source [expr {[lindex $vdd_rail 0] + 0.35}]
}

# Node drops: a via stack on the head, then Metal4 down to the track
foreach node {5 4 3 2 1 0} {
    set x $drop($node)
    set y [expr {$node == 0 ? $b_track : $track}]
    set head $drop_y($node)
    foreach layer {m2 m3} {
        rect $layer [expr {$x - 0.18}] [expr {$head - 0.28}] [expr {$x + 0.18}] [expr {$head + 0.18}]
    }
    foreach layer {via1 via2 via3} {
        via $layer $x $head
    }
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$head + 0.18}]
    via via4 $x $y
}

# Track pieces, each over its node's drop and the two gate columns
proc track_piece {y points} {
    set left [tcl::mathfunc::min {*}$points]
    set right [tcl::mathfunc::max {*}$points]
    rect m5 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
}
track_piece $track [list $drop(5) $high_x(4)]
foreach node {4 3 2 1} {
    track_piece $track [list $drop($node) $low_x($node) $high_x([expr {$node - 1}])]
}
track_piece $b_track [list $drop(0) $low_x(0)]

# Supply rails, VSS out to the tie strip at the A end
rect m1 -1.6 [lindex $vss_rail 0] $row_right [lindex $vss_rail 1]
rect m1 $row_left [lindex $vdd_rail 0] $row_right [lindex $vdd_rail 1]

# N-well and its tie row
rect nwell $row_left [lindex $well 0] $row_right [lindex $well 1]
rect nsd [expr {$row_left + 0.4}] -14.0 [expr {$row_right - 0.4}] -13.4
rect nsc [expr {$row_left + 0.5}] -13.9 [expr {$row_right - 0.5}] -13.5

# Substrate tie row beside the gates
rect psd $row_left -7.4 $row_right -6.8
rect psc [expr {$row_left + 0.1}] -7.3 [expr {$row_right - 0.1}] -6.9

# Substrate tie strip beside the fixed part
rect m1 -1.6 $fixed_bottom -1.0 $unit_top
rect psd -1.6 $fixed_bottom -1.0 $unit_top
rect psc -1.5 [expr {$fixed_bottom + 0.1}] -1.1 [expr {$unit_top - 0.1}]

# Ports
rect m1 0.07 [lindex $high_head 0] 3.93 [lindex $high_head 1]
box values 1um [lindex $high_head 0]um 3um [lindex $high_head 1]um
label A c m1
port make 1
box values [expr {$drop(0) + 0.3}]um [expr {$b_track - 0.15}]um [expr {$drop(0) + 1.2}]um [expr {$b_track + 0.15}]um
label B c m5
port make 2
foreach {bit column nmos_fingers pmos_width pmos_fingers} $gates {
    box values ${column}um ${pin_bottom}um [expr {$column + 0.3}]um [expr {$pin_bottom + 0.4}]um
    label TRIM$bit c m2
    port make [expr {3 + $bit}]
}
box values 160um [lindex $vdd_rail 0]um 162um [lindex $vdd_rail 1]um
label VDD c m1
port make 8
box values 160um [lindex $vss_rail 0]um 162um [lindex $vss_rail 1]um
label VSS c m1
port make 9

# Save and write
select top cell
writeall force {*}[cellname list children trim_bank]
save trim_bank
gds write trim_bank_magic.gds

# Magic draws no EXTBlock over rppd, so add it here as the resistor's heads and body grown by 0.18 um (Rppd.d).
# The GDS is written only if this step succeeds, so that make stops on a failure.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0))).merged()
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly.interacting(body) + body).merged().sized(round(0.18 / layout.dbu))
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(sys.argv[2])
} trim_bank_magic.gds trim_bank.gds
file delete trim_bank_magic.gds
quit -noprompt
