# quad_cap: four 29 um cap_cmim units in a 2x2 array, A on the top plates, VSS on the bottom plates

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
set inner [expr {$size - $ring}]
set middle [expr {$size / 2.0}]
set half [expr {$strap / 2.0}]
set centers [list [expr {$start + $unit / 2.0}] [expr {$start + $pitch + $unit / 2.0}]]

# Units
foreach {name column row} {c1 0 0 c2 1 0 c3 0 1 c4 1 1} {
    set x [expr {$start + $column * $pitch}]
    set y [expr {$start + $row * $pitch}]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w 29 l 29 doports 0
}

# Substrate tie ring and Metal5 frame
foreach {left bottom right top} [list 0 0 $size $ring  0 $inner $size $size \
                                      0 0 $ring $size  $inner 0 $size $size] {
    rect psd $left $bottom $right $top
    rect psc [expr {$left + 0.5}] [expr {$bottom + 0.5}] [expr {$right - 0.5}] [expr {$top - 0.5}]
    rect m5 $left $bottom $right $top
}

# Via stacks from the ring to the frame
set low [expr {$ring / 2.0}]
set high [expr {$size - $ring / 2.0}]
foreach {x y} [list $low $low  $middle $low  $high $low  $low $middle \
                    $high $middle  $low $high  $middle $high  $high $high] {
    foreach via {via1 via2 via3 via4} {
        rect $via [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    }
}

# Metal5 grid for VSS, bridges between plates and out to the frame
foreach center $centers {
    foreach {from to} [list $ring [expr {$start + 0.5}] \
                            [expr {$start + $unit - 0.5}] [expr {$start + $pitch + 0.5}] \
                            [expr {$start + $pitch + $unit - 0.5}] $inner] {
        rect m5 $from [expr {$center - $half}] $to [expr {$center + $half}]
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

# Ports, A on a TopMetal1 tab at the top edge and VSS on the frame
set column [lindex $centers 0]
rect m6 [expr {$column - $half}] [expr {$start + $pitch + $unit - $top_inset - 0.5}] \
    [expr {$column + $half}] $size
box values [expr {$column - $half}]um [expr {$size - $strap}]um [expr {$column + $half}]um ${size}um
label A c m6
port make 1
box values [expr {$middle - 1}]um 0um [expr {$middle + 1}]um ${ring}um
label VSS c m5
port make 2

# Save and write
select top cell
writeall force {*}[cellname list children quad_cap]
save quad_cap
gds write quad_cap.gds
quit -noprompt
