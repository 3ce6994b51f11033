# quad_cap: four 29 um cap_cmim units in a 2x2 array, A on the top plates, VSS on the bottom plates,
# and the 13.2 um lead capacitor beside them with its bottom plate on B

proc rect {layer left bottom right top} {
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Magic writes every cell into its working folder, so work in the build folder.
file mkdir build/layout
cd build/layout

# Start from an empty cell, because load would add to the last run's drawing.
file delete -force quad_cap.mag
load quad_cap

# Geometry in um
set unit 30.2        ;# Metal5 bottom plate of one 29 um unit
set top_inset 0.8    ;# TopMetal1 top plate inside the bottom plate
set ring 2.0         ;# substrate tie ring under the Metal5 frame
set gap 2.0          ;# Metal5 space between plates and frame, well over the 0.6 um wide-metal rule
set strap 4.0        ;# bridges between plates
set pitch [expr {$unit + $gap}]
set start [expr {$ring + $gap}]
set size [expr {2 * $start + $unit + $pitch}]
set middle [expr {$size / 2.0}]
set lead 14.4        ;# Metal5 bottom plate of the lead capacitor
set lead_x [expr {$start + $pitch + $unit + $gap}]
set lead_y [expr {$middle - $lead / 2.0}]
set width [expr {$lead_x + $lead + $gap + $ring}]
set inner [expr {$size - $ring}]
set inner_x [expr {$width - $ring}]
set half [expr {$strap / 2.0}]
set centers [list [expr {$start + $unit / 2.0}] [expr {$start + $pitch + $unit / 2.0}]]

# Units
foreach {name column row} {c1 0 0 c2 1 0 c3 0 1 c4 1 1} {
    set x [expr {$start + $column * $pitch}]
    set y [expr {$start + $row * $pitch}]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w 29 l 29 doports 0
}
box values ${lead_x}um ${lead_y}um ${lead_x}um ${lead_y}um
magic::gencell sg13g2::cap_cmim cl w 13.2 l 13.2 doports 0

# Substrate tie ring and Metal5 frame
foreach {left bottom right top} [list 0 0 $width $ring  0 $inner $width $size \
                                      0 0 $ring $size  $inner_x 0 $width $size] {
    rect psd $left $bottom $right $top
    rect psc [expr {$left + 0.5}] [expr {$bottom + 0.5}] [expr {$right - 0.5}] [expr {$top - 0.5}]
    rect m5 $left $bottom $right $top
}

# Via stacks from the ring to the frame
set low [expr {$ring / 2.0}]
set high [expr {$size - $ring / 2.0}]
set right [expr {$width - $ring / 2.0}]
foreach {x y} [list $low $low  $middle $low  $right $low  $low $middle \
                    $right $middle  $low $high  $middle $high  $right $high] {
    foreach via {via1 via2 via3 via4} {
        rect $via [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    }
}

# Metal5 grid for VSS, bridges between plates and out to the frame
foreach center $centers {
    foreach {from to} [list $ring [expr {$start + 0.5}] \
                            [expr {$start + $unit - 0.5}] [expr {$start + $pitch + 0.5}] \
                            [expr {$start + $pitch + $unit - 0.5}] $inner] {
        set to_x [expr {$to == $inner ? $inner_x : $to}]
        rect m5 $from [expr {$center - $half}] $to_x [expr {$center + $half}]
        rect m5 [expr {$center - $half}] $from [expr {$center + $half}] $to
    }
}

# TopMetal1 grid for A, bridges between the top plates
set from [expr {$start + $unit - $top_inset - 0.5}]
set to [expr {$start + $pitch + $top_inset + 0.5}]
foreach center $centers {
    rect m6 $from [expr {$center - $half}] $to [expr {$center + $half}]
    rect m6 [expr {$center - $half}] $from [expr {$center + $half}] $to
}

# Lead capacitor: its top plate bridged to A's grid on TopMetal1, its bottom plate out to B on
# Metal4 under the frame, through a via array (16 cuts)
# The bridge stays level with the lower unit's top plate, so that it leaves no notch in TopMetal1.
set bridge [expr {$lead_y + $top_inset + 0.2}]
rect m6 [expr {$start + $pitch + $unit - $top_inset - 0.5}] $bridge \
    [expr {$lead_x + $top_inset + 0.5}] [expr {$bridge + $strap}]
set exit_y [expr {$lead_y + $lead - 3.0}]
set exit_x [expr {$lead_x + $lead - 3.0}]
rect m4 [expr {$exit_x - 1.2}] [expr {$exit_y - 1.2}] $width [expr {$exit_y + 1.2}]
rect via4 [expr {$exit_x - 1.0}] [expr {$exit_y - 1.0}] [expr {$exit_x + 1.0}] [expr {$exit_y + 1.0}]

# Ports, A on a TopMetal1 tab at the top edge, VSS on the frame and B on the right edge
set column [lindex $centers 0]
rect m6 [expr {$column - $half}] [expr {$start + $pitch + $unit - $top_inset - 0.5}] \
    [expr {$column + $half}] $size
box values [expr {$column - $half}]um [expr {$size - $strap}]um [expr {$column + $half}]um ${size}um
label A c m6
port make 1
box values [expr {$middle - 1}]um 0um [expr {$middle + 1}]um ${ring}um
label VSS c m5
port make 2
box values [expr {$width - 1}]um [expr {$exit_y - 1.2}]um ${width}um [expr {$exit_y + 1.2}]um
label B c m4
port make 3

# Save and write
select top cell
writeall force {*}[cellname list children quad_cap]
save quad_cap
gds write quad_cap.gds
quit -noprompt
