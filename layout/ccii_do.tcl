# ccii_do: NMOS rows at the bottom, the VDD well above them, the pair in its own TAIL well on top, the MIM on the right

# Sizes in um, each finger as the generator takes it (schematic w = finger * fingers)
set finger 4.0                ;# every device
set sink_length 1.0           ;# XMXN XMZ1N XMZ2N, 4 fingers each
set sink_cascode_length 0.5   ;# XMXC XMZ1C XMZ2C
set load_length 1.0           ;# XML1 XML2, 4 fingers each
set source_length 1.0         ;# XMXP XMZ1P XMZ2P, 4 fingers each
set source_cascode_length 0.5 ;# XMXPC XMZ1PC XMZ2PC
set tail_length 1.0           ;# XMT, 8 fingers
set tail_units 4
set unit 2                    ;# fingers in one unit of the rows above
set pair_length 0.5           ;# XM1 XM2, 6 fingers each as two units
set pair_unit 3
set pair_cascode_length 0.3   ;# XMPC1 XMPC2, 8 fingers each as two units
set pair_cascode_unit 4
set cap_width 34.0            ;# XCC
set cap_length 34.0

# Spacing in um
set gap 1.0         ;# between unit diffusions, wide enough for a gate stub
set pitch 0.8       ;# Metal3 tracks
set track 0.32
set rail 0.8        ;# tie rails
set clear 0.8       ;# rail to diffusion, and last track to the next row

proc um {value} {
    format %.3fum [expr {round($value * 200) / 200.0}]
}

proc rect {layer left bottom right top} {
    box values [um $left] [um $bottom] [um $right] [um $top]
    paint $layer
}

proc via {layer x y {size 0.32}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A Metal3 track records every x that lands on it and is drawn at the end.
proc hit {net y x} {
    lappend ::hits([list $net $y]) $x
}

proc land {net x} {
    lassign [dict get $::targets $net] level kind
    if {$kind eq "rail"} {
        via via1 $x $level 0.3
    } else {
        via via2 $x $level
        hit $net $level $x
    }
    return $level
}

# Diffusion width of a unit
proc span {length fingers} {
    expr {$fingers * ($length + 0.38) + 0.3}
}

# Unit centres from the left, each unit {fingers gate strip-nets}
proc centres {left length units} {
    set result {}
    set x $left
    foreach unit $units {
        set width [span $length [lindex $unit 0]]
        lappend result [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $::gap}]
    }
    return $result
}

# Centre of the gap right of unit index
proc gap_after {length centres units index} {
    set edge [expr {[lindex $centres $index] + [span $length [lindex [lindex $units $index] 0]] / 2.0}]
    expr {$edge + $::gap / 2.0}
}

# Place a row of units with the gate contacts on top. Strips and gate stubs run in Metal2 to the
# rail or track that ::targets gives for their net. A unit whose gate and strips share one net is a
# dummy, and its gate is tied to its strips.
proc row {name type length bottom centres units} {
    set step [expr {$length + 0.38}]
    set top [expr {$bottom + $::finger}]
    set bar [expr {$top + 0.29}]
    set margin [expr {$type eq "pmos" ? 0.31 : 0.0}]
    set below [expr {$type eq "pmos" ? 0.31 : 0.18}]
    set edges {}
    foreach centre $centres unit $units {
        lassign $unit fingers gate nets
        set left [expr {$centre - [span $length $fingers] / 2.0}]
        set right [expr {$centre + [span $length $fingers] / 2.0}]
        lappend edges $left $right
        set cell $name[expr {[llength $edges] / 2}]
        box values [um [expr {$left - $margin}]] [um [expr {$bottom - $below}]] \
            [um [expr {$left - $margin}]] [um [expr {$bottom - $below}]]
        magic::gencell sg13g2::sg13_lv_$type $cell w $::finger l $length nf $fingers \
            topc 1 botc 0 viagate 0
        select cell $cell
        set drawn [lindex [box values] 3]
        if {abs($drawn - $top - 0.37) > 0.001} {
            error "$cell: generator top at $drawn, expected [expr {$top + 0.37}]"
        }

        set dummy [expr {[lsort -unique $nets] eq [list $gate]}]
        for {set index 0} {$index <= $fingers} {incr index} {
            set x [expr {$left + 0.15 + $index * $step}]
            set net [lindex $nets $index]
            set level [land $net $x]
            rect m2 [expr {$x - 0.1}] [expr {min($level, $bottom + 0.5)}] \
                [expr {$x + 0.1}] [expr {max($level, $top - 0.5)}]
            if {$dummy} {
                rect m2 [expr {$x - 0.1}] [expr {$top - 0.5}] [expr {$x + 0.1}] $bar
                via via1 $x $bar 0.3
            }
        }
        if {$dummy} {
            rect m1 $left [expr {$bar - 0.15}] $right [expr {$bar + 0.15}]
        }
    }

    # Gate bars, one for each run of units that share a gate
    set count [llength $units]
    set first 0
    for {set index 0} {$index < $count} {incr index} {
        set gate [lindex $units $index 1]
        set next [lindex $units [expr {$index + 1}] 1]
        if {$index + 1 < $count && $next eq $gate} {
            continue
        }
        set nets [lindex $units $index 2]
        if {[lsort -unique $nets] ne [list $gate]} {
            set left [lindex $edges [expr {2 * $first}]]
            set right [lindex $edges [expr {2 * $index + 1}]]
            if {$index > $first} {
                set middle [expr {($first + $index) / 2}]
                set stub [expr {([lindex $edges [expr {2 * $middle + 1}]] + \
                                 [lindex $edges [expr {2 * $middle + 2}]]) / 2.0}]
            } elseif {$first > 0} {
                set stub [expr {$left - 0.5}]
            } else {
                set stub [expr {$right + 0.5}]
            }
            rect m1 [expr {min($left + 0.3, $stub - 0.15)}] [expr {$bar - 0.15}] \
                [expr {max($right - 0.3, $stub + 0.15)}] [expr {$bar + 0.15}]
            via via1 $stub $bar 0.3
            set level [land $gate $stub]
            rect m2 [expr {$stub - 0.1}] $bar [expr {$stub + 0.1}] $level
        }
        set first [expr {$index + 1}]
    }
    return [list [lindex $edges 0] [lindex $edges end]]
}

# Join the lower and upper tracks of one net left of everything that lands on them.
proc jumper {net low high} {
    set x [expr {min([tcl::mathfunc::min {*}$::hits([list $net $low])], \
                     [tcl::mathfunc::min {*}$::hits([list $net $high])]) - 0.7}]
    tap $net $x $low
    tap $net $x $high
    rect m4 [expr {$x - 0.18}] $low [expr {$x + 0.18}] $high
}

proc tap {net x y} {
    via via3 $x $y
    hit $net $y $x
}

# Rail to Metal4
proc stack {x y} {
    foreach layer {via1 via2 via3} {
        via $layer $x $y 0.4
    }
}

proc tracks {levels rails} {
    set result {}
    dict for {net level} $levels {
        dict set result $net [list $level track]
    }
    dict for {net level} $rails {
        dict set result $net [list $level rail]
    }
    return $result
}

proc levels {start names} {
    set result {}
    foreach name $names {
        lappend result $name $start
        set start [expr {$start + $::pitch}]
    }
    return $result
}

# Magic writes every cell into its working folder, so work in the build folder. Delete the last
# run's cell first, because load would paint over it.
file mkdir build/layout
cd build/layout
file delete -force ccii_do.mag
load ccii_do

# Units
set sinks {}
set sink_cascodes {}
set sources {}
set source_cascodes {}
foreach output {X Z1 Z2 Z2 Z1 X} {
    set low [dict get {X XS Z1 Z1S Z2 Z2S} $output]
    set high [dict get {X XP Z1 Z1P Z2 Z2P} $output]
    lappend sinks [list $unit G [list VSS $low VSS]]
    lappend sink_cascodes [list $unit VBN [list $low $output $low]]
    lappend sources [list $unit VBP [list VDD $high VDD]]
    lappend source_cascodes [list $unit VBPC [list $high $output $high]]
}
set loads {}
foreach side {D2 G G D2} {
    lappend loads [list $unit D2 [list VSS $side VSS]]
}
set tails [lrepeat $tail_units [list $unit VBP {VDD TAIL VDD}]]

proc strips {fingers first second} {
    set result {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend result [expr {$index % 2 ? $second : $first}]
    }
    return $result
}
set pair {}
set pair_cascodes {}
foreach {gate drain cascode} {Y P1 G FB P2 D2 FB P2 D2 Y P1 G} {
    lappend pair [list $pair_unit $gate [strips $pair_unit TAIL $drain]]
    lappend pair_cascodes [list $pair_cascode_unit VBPL [strips $pair_cascode_unit $drain $cascode]]
}

set nmos_dummy {1 VSS {VSS VSS}}
set pmos_dummy {1 VDD {VDD VDD}}
set tail_dummy {1 TAIL {TAIL TAIL}}
set row_a [list $nmos_dummy {*}$sinks $nmos_dummy {*}$loads $nmos_dummy]
set row_b [list $nmos_dummy {*}$sink_cascodes $nmos_dummy]
set row_c [list $pmos_dummy {*}$sources $pmos_dummy {*}$tails $pmos_dummy]
set row_d [list $pmos_dummy {*}$source_cascodes $pmos_dummy]
set row_e [list $tail_dummy {*}$pair_cascodes $tail_dummy]
set row_f [list $tail_dummy {*}$pair $tail_dummy]

# The sinks set the column pitch, so each cascode sits over its own sink.
set left 5.0
set columns_a [centres $left $sink_length $row_a]
set columns_b [lrange $columns_a 0 [expr {[llength $row_b] - 1}]]
set columns_c [centres $left $source_length $row_c]
set columns_d [lrange $columns_c 0 [expr {[llength $row_d] - 1}]]

# NMOS rows over the bottom VSS rail
set base 0.3
set vss_bottom [expr {$base + $rail / 2}]
set a [expr {$base + $rail + $clear}]
set band_ab [expr {$a + $finger + 0.37 + 0.6}]
set lower_ab [levels $band_ab {G XS Z1S Z2S D2}]
set upper_ab [levels [expr {$band_ab + 5 * $pitch}] {XS Z1S Z2S}]
set b [expr {$band_ab + 7 * $pitch + 0.16 + $clear}]
# X takes the top track here and in the PMOS band, beside a bias line and a rail rather than Z1 or Z2.
set band_b [levels [expr {$b + $finger + 0.37 + 0.6}] {Z1 Z2 VBN X}]
set vss_middle [expr {[dict get $band_b X] + $pitch + $rail / 2}]

set targets [tracks $lower_ab [list VSS $vss_bottom]]
set extent_a [row ra nmos $sink_length $a $columns_a $row_a]
set targets [tracks [dict merge $upper_ab $band_b] [list VSS $vss_middle]]
row rb nmos $sink_cascode_length $b $columns_b $row_b
foreach net {XS Z1S Z2S} {
    jumper $net [dict get $lower_ab $net] [dict get $upper_ab $net]
}

# VDD well with the sources and their cascodes
set well_bottom [expr {$vss_middle + $rail / 2 + 0.5}]
set vdd_bottom [expr {$well_bottom + 0.4 + $rail / 2}]
set c [expr {$vdd_bottom + $rail / 2 + $clear}]
set band_cd [expr {$c + $finger + 0.37 + 0.6}]
set lower_cd [levels $band_cd {XP Z1P Z2P TAIL VBP}]
set upper_cd [levels [expr {$band_cd + 5 * $pitch}] {XP Z1P Z2P}]
set d [expr {$band_cd + 7 * $pitch + 0.16 + $clear}]
set band_d [levels [expr {$d + $finger + 0.37 + 0.6}] {Z1 Z2 VBPC X}]
set vdd_top [expr {[dict get $band_d X] + $pitch + $rail / 2}]
set well_top [expr {$vdd_top + $rail / 2 + 0.4}]

set targets [tracks $lower_cd [list VDD $vdd_bottom]]
set extent_c [row rc pmos $source_length $c $columns_c $row_c]
set targets [tracks [dict merge $upper_cd $band_d] [list VDD $vdd_top]]
row rd pmos $source_cascode_length $d $columns_d $row_d
foreach net {XP Z1P Z2P} {
    jumper $net [dict get $lower_cd $net] [dict get $upper_cd $net]
}

# TAIL well with the pair and its cascodes, apart from the VDD well by a VSS tie
set vss_top [expr {$well_top + 1.5}]
set tail_well_bottom [expr {$vss_top + 1.5}]
set tail_bottom [expr {$tail_well_bottom + 0.4 + $rail / 2}]
# D2 keeps a free track from G, because coupling between them costs more copy error than load on either.
set g_level [expr {$tail_bottom + $rail / 2 + 0.5}]
set band_e [dict create G $g_level D2 [expr {$g_level + 2 * $pitch}]]
set e [expr {[dict get $band_e D2] + 0.16 + $clear}]
set band_ef [expr {$e + $finger + 0.37 + 0.6}]
set lower_ef [levels $band_ef {P1 P2 VBPL}]
set upper_ef [levels [expr {$band_ef + 3 * $pitch}] {P1 P2}]
set f [expr {$band_ef + 5 * $pitch + 0.16 + $clear}]
set band_f [levels [expr {$f + $finger + 0.37 + 0.6}] {Y FB}]
set tail_top [expr {[dict get $band_f FB] + $pitch + $rail / 2}]
set tail_well_top [expr {$tail_top + $rail / 2 + 0.4}]

set targets [tracks [dict merge $band_e $lower_ef] [list TAIL $tail_bottom]]
set extent_e [row re pmos $pair_cascode_length $e [centres $left $pair_cascode_length $row_e] $row_e]
set targets [tracks [dict merge $upper_ef $band_f] [list TAIL $tail_top]]
set extent_f [row rf pmos $pair_length $f [centres $left $pair_length $row_f] $row_f]
foreach net {P1 P2} {
    jumper $net [dict get $lower_ef $net] [dict get $upper_ef $net]
}

# Wells, with their ties
set right [expr {max([lindex $extent_a 1], [lindex $extent_c 1])}]
set pair_right [expr {max([lindex $extent_e 1], [lindex $extent_f 1])}]
rect nwell [expr {$left - 1.0}] $well_bottom [expr {$right + 1.0}] $well_top
rect nwell [expr {$left - 1.0}] $tail_well_bottom [expr {$pair_right + 1.0}] $tail_well_top
foreach {level stop} [list $vdd_bottom $right $vdd_top $right $tail_bottom $pair_right $tail_top $pair_right] {
    set low [expr {$level - $rail / 2}]
    set high [expr {$level + $rail / 2}]
    rect nsd [expr {$left - 0.6}] $low [expr {$stop + 0.6}] $high
    rect nsc [expr {$left - 0.4}] [expr {$low + 0.25}] [expr {$stop + 0.4}] [expr {$high - 0.25}]
}
set edge [expr {$right + 5.0}]
foreach level [list $vss_bottom $vss_middle $vss_top] {
    set low [expr {$level - $rail / 2}]
    set high [expr {$level + $rail / 2}]
    rect psd 0 $low $edge $high
    rect psc 0.25 [expr {$low + 0.25}] [expr {$edge - 0.25}] [expr {$high - 0.25}]
}

# Rails in Metal1
foreach {level stop} [list $vdd_bottom $right $vdd_top $right $tail_bottom $pair_right $tail_top $pair_right] {
    rect m1 1.6 [expr {$level - $rail / 2}] [expr {$stop + 0.6}] [expr {$level + $rail / 2}]
}
foreach level [list $vss_bottom $vss_middle $vss_top] {
    rect m1 0 [expr {$level - $rail / 2}] $edge [expr {$level + $rail / 2}]
}

# Supply and TAIL spines on the left
set vss_x 0.8
set vdd_x 2.2
set tail_x 3.4
rect m4 [expr {$vss_x - 0.4}] [expr {$vss_bottom - 0.4}] [expr {$vss_x + 0.4}] [expr {$vss_top + 0.4}]
rect m4 [expr {$vdd_x - 0.4}] [expr {$vdd_bottom - 0.4}] [expr {$vdd_x + 0.4}] [expr {$vdd_top + 0.4}]
rect m4 [expr {$tail_x - 0.18}] [dict get $lower_cd TAIL] [expr {$tail_x + 0.18}] $tail_top
foreach level [list $vss_bottom $vss_middle $vss_top] {
    stack $vss_x $level
}
foreach level [list $vdd_bottom $vdd_top] {
    stack $vdd_x $level
}
foreach level [list $tail_bottom $tail_top] {
    stack $tail_x $level
}
tap TAIL $tail_x [dict get $lower_cd TAIL]

# Signal spines. G and D2 rise through the rows in unit gaps, G above its own gate stub and D2 past
# the dummy after the sinks, where the strips on either side are supplies or cascode sources. This
# keeps the pair's tracks short and the two nets apart.
set spines [dict create G [gap_after $sink_length $columns_a $row_a 3] \
    D2 [gap_after $sink_length $columns_a $row_a 7] \
    Z1 [expr {$right + 1.2}] Z2 [expr {$right + 2.0}] X [expr {$right + 3.6}]]
foreach net {G D2} {
    set x [dict get $spines $net]
    set low [dict get $lower_ab $net]
    set high [dict get $band_e $net]
    rect m4 [expr {$x - 0.18}] $low [expr {$x + 0.18}] $high
    tap $net $x $low
    tap $net $x $high
}
foreach net {X Z1 Z2} {
    set x [dict get $spines $net]
    set low [dict get $band_b $net]
    set high [dict get $band_d $net]
    rect m4 [expr {$x - 0.18}] $low [expr {$x + 0.18}] $high
    tap $net $x $low
    tap $net $x $high
}

# Compensation MIM, its top plate X on TopMetal1 and its bottom plate P1 on Metal5
set cap_left [expr {$right + 5.6}]
set cap_bottom 0.3
box values [um $cap_left] [um $cap_bottom] [um $cap_left] [um $cap_bottom]
magic::gencell sg13g2::cap_cmim cc w $cap_width l $cap_length wmax $cap_width lmax $cap_length doports 0
set cap_right [expr {$cap_left + $cap_width + 1.2}]
set cap_top [expr {$cap_bottom + $cap_length + 1.2}]
rect m6 [expr {$cap_left + 0.8}] [expr {$cap_bottom + 0.8}] [expr {$cap_right - 0.8}] [expr {$cap_top - 0.8}]

set x_spine [dict get $spines X]
set x_level [expr {([dict get $band_b X] + [dict get $band_d X]) / 2}]
rect m6 [expr {$x_spine - 1.0}] [expr {$x_level - 0.82}] [expr {$cap_left + 1.8}] [expr {$x_level + 0.82}]
rect m5 [expr {$x_spine - 0.6}] [expr {$x_level - 1.4}] [expr {$x_spine + 0.6}] [expr {$x_level + 0.6}]
via via5 $x_spine $x_level 0.62
via via4 $x_spine [expr {$x_level - 1.1}]

set p1_x [expr {$cap_left + 1.5}]
set p1_level [dict get $lower_ef P1]
rect m5 [expr {$p1_x - 1.0}] [expr {$cap_top - 0.1}] [expr {$p1_x + 1.0}] [expr {$cap_top + 3.0}]
via via4 $p1_x [expr {$cap_top + 2.0}]
rect m4 [expr {$p1_x - 0.18}] [expr {$cap_top + 1.8}] [expr {$p1_x + 0.18}] $p1_level
tap P1 $p1_x $p1_level

# Bias and input tracks run out to the left edge for their ports.
foreach {net level} [list VBN [dict get $band_b VBN] VBP [dict get $lower_cd VBP] \
                         VBPC [dict get $band_d VBPC] VBPL [dict get $lower_ef VBPL] \
                         Y [dict get $band_f Y] FB [dict get $band_f FB]] {
    hit $net $level 0.16
}

# Tracks
foreach key [array names hits] {
    lassign $key net level
    set xs $hits($key)
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$level - $track / 2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$level + $track / 2}]
}

# Ports
set number 0
foreach {net layer x level} [list \
        Y m3 0.6 [dict get $band_f Y] \
        X m4 $x_spine [dict get $band_b X] \
        FB m3 0.6 [dict get $band_f FB] \
        Z1 m4 [dict get $spines Z1] [dict get $band_b Z1] \
        Z2 m4 [dict get $spines Z2] [dict get $band_b Z2] \
        VBN m3 0.6 [dict get $band_b VBN] \
        VBP m3 0.6 [dict get $lower_cd VBP] \
        VBPC m3 0.6 [dict get $band_d VBPC] \
        VBPL m3 0.6 [dict get $lower_ef VBPL] \
        VDD m4 $vdd_x $vdd_bottom \
        VSS m4 $vss_x $vss_bottom] {
    box values [um [expr {$x - 0.1}]] [um [expr {$level - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$level + 0.1}]]
    label $net c $layer
    port make [incr number]
}

# Save and write
select top cell
writeall force {*}[cellname list children ccii_do]
save ccii_do
gds write ccii_do.gds
quit -noprompt
