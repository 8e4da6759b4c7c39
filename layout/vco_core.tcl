# =============================================================================
# vco_core.tcl -- layout of the ring core and its band bank
# =============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/vco_core.tcl
# Writes build/layout/vco_core.mag and build/layout/vco_core.gds.

# -----------------------------------------------------------------------------
# Drawing primitives (um)
# -----------------------------------------------------------------------------
proc u {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

# Via stack centred at x y, from layer index lo to hi (0 li, 1 m1 .. 4 m4)
proc via {x y lo hi} {
    set layers {li m1 m2 m3 m4}
    set cuts   {mcon via1 via2 via3}
    set half   {0.085 0.13 0.14 0.16}
    set pad    {0.115 0.16 0.185 0.25 0.25}
    for {set k $lo} {$k < $hi} {incr k} {
        foreach n [list $k [expr {$k + 1}]] {
            set p [lindex $pad $n]
            if {$n >= 2 && $k >= 2} { set p 0.25 }
            rect [lindex $layers $n] [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        }
        set h [lindex $half $k]
        rect [lindex $cuts $k] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Transistor with vertical fingers. Lower-left of the diffusion at x0 y0; the
# gate bar lies below (side -1) or above (side 1). Returns the stripe centres.
proc mos {type x0 y0 l fw nf side} {
    set diff  [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont  [expr {$type eq "n" ? "ndc" : "pdc"}]
    set gate  [dict get {n nfet p pfet plvt pfetlvt} $type]
    set pitch [expr {$l + 0.28}]
    set x1    [expr {$x0 + $nf * $pitch + 0.28}]
    set y1    [expr {$y0 + $fw}]
    rect $diff $x0 $y0 $x1 $y1
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x0 + $k * $pitch}]
        rect $cont [expr {$sx + 0.055}] [expr {$y0 + 0.06}] [expr {$sx + 0.225}] [expr {$y1 - 0.06}]
        rect li    [expr {$sx + 0.055}] [expr {$y0 - 0.02}] [expr {$sx + 0.225}] [expr {$y1 + 0.02}]
        rect mcon  [expr {$sx + 0.055}] [expr {$y0 + 0.06}] [expr {$sx + 0.225}] [expr {$y1 - 0.06}]
        rect m1    [expr {$sx + 0.025}] $y0 [expr {$sx + 0.255}] $y1
        lappend stripes [expr {$sx + 0.14}]
    }

    # licon on the bar keeps 0.235 um from the diffusion
    if {$side < 0} {
        set by0 [expr {$y0 - 0.455}]; set by1 [expr {$y0 - 0.185}]
        set fy0 $by0;                 set fy1 [expr {$y1 + 0.13}]
    } else {
        set by0 [expr {$y1 + 0.185}]; set by1 [expr {$y1 + 0.455}]
        set fy0 [expr {$y0 - 0.13}];  set fy1 $by1
    }
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x0 + 0.28 + $k * $pitch}]
        rect poly  $gx $fy0 [expr {$gx + $l}] $fy1
        rect $gate $gx $y0  [expr {$gx + $l}] $y1
    }
    rect poly $x0 $by0 $x1 $by1
    rect pc   [expr {$x0 + 0.08}] [expr {$by0 + 0.05}] [expr {$x1 - 0.08}] [expr {$by1 - 0.05}]
    rect li   $x0 [expr {$by0 + 0.05}] $x1 [expr {$by1 - 0.05}]
    return $stripes
}

# Gate bar centre of a device drawn by mos
proc gate_y {y0 fw side} {
    return [expr {$side < 0 ? $y0 - 0.32 : $y0 + $fw + 0.32}]
}

# Gate bar carried on li from the device edge to a pad at x, up to layer hi
proc gate_pad {xedge yb x hi} {
    rect li $xedge [expr {$yb - 0.085}] $x [expr {$yb + 0.085}]
    via $x $yb 0 $hi
}

# First-metal comb joining the given stripes to a bar between yb0 and yb1
proc comb {stripes indices yend yb0 yb1} {
    set xs {}
    foreach k $indices {
        set sx [lindex $stripes $k]
        lappend xs $sx
        rect m1 [expr {$sx - 0.115}] [expr {min($yend, $yb0)}] [expr {$sx + 0.115}] [expr {max($yend, $yb1)}]
    }
    set xs [lsort -real $xs]
    rect m1 [expr {[lindex $xs 0] - 0.115}] $yb0 [expr {[lindex $xs end] + 0.115}] $yb1
}

# Substrate or well tie strip with its first-metal rail, centred on yc
proc tie {type x0 x1 yc} {
    set diff [expr {$type eq "p" ? "psd" : "nsd"}]
    set cont [expr {$type eq "p" ? "psc" : "nsc"}]
    rect $diff $x0 [expr {$yc - 0.25}] $x1 [expr {$yc + 0.25}]
    rect $cont [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
    rect li    [expr {$x0 + 0.04}] [expr {$yc - 0.085}] [expr {$x1 - 0.04}] [expr {$yc + 0.085}]
    rect mcon  [expr {$x0 + 0.12}] [expr {$yc - 0.085}] [expr {$x1 - 0.12}] [expr {$yc + 0.085}]
    rect m1    $x0 [expr {$yc - 0.3}] $x1 [expr {$yc + 0.3}]
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    label $name c $layer
    port make $index
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Three identical columns, one per delay cell. Under each cell the bank of its
# p node (row A) and, below that, the bank of its n node (row B). Stage nodes
# and bias run on a bus between row A and the cells, one track each over the
# full width, so every node sees the same track length.
set column  16.4
set xmid    8.2
set bank_x  0.78
set left    -4.6
set right   55.3

set zone_b  0.0
set zone_a  19.6
set tracks  {s0p s1p s2p s0n s1n s2n vbn vbp}
set y_track [dict create]
foreach name $tracks { dict set y_track $name [expr {40.4 + 1.2 * [lsearch $tracks $name]}] }
set y_cell  49.8
set y_tail  [expr {$y_cell + 1.0}]
set y_pair  [expr {$y_cell + 6.5}]
set y_load  [expr {$y_cell + 11.5}]
set y_strip [expr {$y_cell + 11.0}]
set y_top   [expr {$y_cell + 17.0}]

# Band groups of one bank: capacitor columns and rows, left edge in the bank
set groups {
    3 {0.0 2.74} 4
    2 {6.14}     4
    1 {9.54}     2
    0 {12.94}    1
}

drc off
snap internal
cellname create vco_core
load vco_core

# -----------------------------------------------------------------------------
# Band switch with its hold device, under the plate riser at rx
# -----------------------------------------------------------------------------
# Both devices have 2^bit fingers, as the capacitor has 2^bit units.
proc band_switch {z rx bit} {
    set nf    [expr {1 << $bit}]
    set width [expr {$nf * 0.43 + 0.28}]
    set x0    [expr {$rx - $width / 2.0}]
    set x1    [expr {$x0 + $width}]
    set drains {}; set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} { lappend drains $k } else { lappend sources $k }
    }
    set y_nsw [expr {$z + 4.2}]
    set y_psw [expr {$z + 6.2}]
    set y_bar [expr {$z + 5.375}]

    # switch to vss, gate on band[bit]
    set st [mos n $x0 $y_nsw 0.15 0.84 $nf -1]
    comb $st $sources $y_nsw $z [expr {$z + 0.6}]
    comb $st $drains [expr {$y_nsw + 0.84}] [expr {$y_bar - 0.125}] [expr {$y_bar + 0.125}]
    set yb [expr {$z + 1.6 + 0.6 * $bit}]
    set xg [expr {$x0 - 0.6}]
    gate_pad $x0 [gate_y $y_nsw 0.84 -1] $xg 1
    rect m1 [expr {$xg - 0.16}] $yb [expr {$xg + 0.16}] [gate_y $y_nsw 0.84 -1]
    via $xg $yb 1 2

    # hold device to vdd, gate on vhold
    set st [mos p $x0 $y_psw 0.15 0.42 $nf 1]
    comb $st $sources [expr {$y_psw + 0.42}] [expr {$z + 7.3}] [expr {$z + 7.9}]
    comb $st $drains $y_psw [expr {$y_bar - 0.125}] [expr {$y_bar + 0.125}]
    set xh [expr {$x1 + 0.6}]
    gate_pad $x1 [gate_y $y_psw 0.42 1] $xh 1
    rect m1 [expr {$xh - 0.16}] [expr {$z + 1.0}] [expr {$xh + 0.16}] [gate_y $y_psw 0.42 1]
    via $xh [expr {$z + 1.0}] 1 2

    # plate riser from the drain bar
    set xr 0.0
    foreach k $drains { set xr [expr {$xr + [lindex $st $k]}] }
    set xr [expr {$xr / [llength $drains]}]
    via $xr $y_bar 1 2
    rect m2 [expr {$xr - 0.15}] $y_bar [expr {$xr + 0.15}] [expr {$z + 8.5}]
    via $xr [expr {$z + 8.5}] 2 3
}

# -----------------------------------------------------------------------------
# Band bank of one node, its switches, and its top plate
# -----------------------------------------------------------------------------
proc bank {bx z} {
    global groups
    set y_cap [list [expr {$z + 9.0}] [expr {$z + 11.74}] [expr {$z + 14.48}] [expr {$z + 17.22}]]
    foreach {bit cols rows} $groups {
        set c0 [expr {$bx + [lindex $cols 0]}]
        set c1 [expr {$bx + [lindex $cols end] + 1.9}]
        foreach c $cols {
            for {set r 0} {$r < $rows} {incr r} {
                set yc [lindex $y_cap $r]
                set xc [expr {$bx + $c}]
                rect mimcap $xc $yc [expr {$xc + 1.9}] [expr {$yc + 1.9}]
                rect mimcc [expr {$xc + 0.08}] [expr {$yc + 0.08}] [expr {$xc + 1.82}] [expr {$yc + 1.82}]
            }
        }
        set ytop [expr {[lindex $y_cap [expr {$rows - 1}]] + 2.04}]
        rect m3 [expr {$c0 - 0.14}] [expr {$z + 8.2}] [expr {$c1 + 0.14}] $ytop
        band_switch $z [expr {($c0 + $c1) / 2.0}] $bit
    }
    rect m4 [expr {$bx - 0.1}] [expr {$z + 8.9}] [expr {$bx + 14.94}] [expr {$z + 19.22}]
}

# -----------------------------------------------------------------------------
# Rails, ties and full-width tracks
# -----------------------------------------------------------------------------
foreach z [list $zone_b $zone_a] {
    tie p $left $right [expr {$z + 0.3}]
    tie n $left $right [expr {$z + 7.6}]
    rect nwell [expr {$left - 0.2}] [expr {$z + 5.6}] [expr {$right + 0.2}] [expr {$z + 8.1}]
    rect m2 -0.8 [expr {$z + 0.85}] 52.6 [expr {$z + 1.15}]
    for {set bit 0} {$bit < 4} {incr bit} {
        set yb [expr {$z + 1.6 + 0.6 * $bit}]
        rect m2 [expr {-1.6 - 0.8 * $bit}] [expr {$yb - 0.15}] [expr {3 * $column}] [expr {$yb + 0.15}]
    }
}
tie p $left $right $y_cell
tie n $left $right $y_top
rect nwell [expr {$left - 0.2}] [expr {$y_pair + 4.4}] [expr {$right + 0.2}] [expr {$y_top + 0.45}]

# band and vhold lines of the two switch rows joined at the left edge
for {set k 0} {$k < 5} {incr k} {
    set x [expr {-0.8 - 0.8 * $k}]
    set y [expr {$k == 0 ? 1.0 : 1.6 + 0.6 * ($k - 1)}]
    rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$zone_a + $y}]
    via $x $y 2 3
    via $x [expr {$zone_a + $y}] 2 3
}

dict for {name yt} $y_track {
    rect m3 0.0 [expr {$yt - 0.15}] 49.5 [expr {$yt + 0.15}]
}

# -----------------------------------------------------------------------------
# One half of a delay cell: pair device, loads and risers of one node
# -----------------------------------------------------------------------------
# s is 1 for the p node (left half) and -1 for the n node (right half)
proc half {cx s own in} {
    global column y_track y_pair y_load y_tail y_strip y_top
    set X  [list apply {{cx s w x} { expr {$s > 0 ? $cx + $x : $cx + $w - $x} }} $cx $s $column]
    set D  [list apply {{cx s w x d} { expr {$s > 0 ? $cx + $x : $cx + $w - $x - $d} }} $cx $s $column]
    set yo [dict get $y_track $own]
    set yi [dict get $y_track $in]
    set s0 [expr {$y_strip - 0.2}]
    set s1 [expr {$y_strip + 0.2}]

    # pair device: sources to the tail bar, drains to the node strip
    set st [mos n [{*}$D 4.6 2.6] $y_pair 0.3 4.0 4 -1]
    comb $st {0 2 4} $y_pair [expr {$y_pair - 0.75}] [expr {$y_pair - 0.35}]
    comb $st {1 3} [expr {$y_pair + 4.0}] $s0 $s1
    rect m1 [{*}$X 2.24] $s0 [{*}$X 7.66] $s1
    gate_pad [{*}$X 4.6] [gate_y $y_pair 4.0 -1] [{*}$X 1.8] 2
    rect m2 [{*}$X 1.65] $yi [{*}$X 1.95] [gate_y $y_pair 4.0 -1]
    via [{*}$X 1.8] $yi 2 3

    # loads: bias-driven device outside, diode inside
    foreach {xl kind} {3.2 bias 5.3 diode} {
        set st [mos plvt [{*}$D $xl 1.54] $y_load 0.35 4.5 2 1]
        comb $st {1} $y_load $s0 $s1
        comb $st {0 2} [expr {$y_load + 4.5}] [expr {$y_top - 0.3}] [expr {$y_top + 0.3}]
        set yg [gate_y $y_load 4.5 1]
        if {$kind eq "bias"} {
            gate_pad [{*}$X $xl] $yg [{*}$X 0.6] 2
            rect m2 [{*}$X 0.45] [dict get $y_track vbp] [{*}$X 0.75] $yg
            via [{*}$X 0.6] [dict get $y_track vbp] 2 3
        } else {
            gate_pad [{*}$X [expr {$xl + 1.54}]] $yg [{*}$X 7.5] 2
            rect m2 [{*}$X 7.35] $y_strip [{*}$X 7.65] $yg
            via [{*}$X 7.5] $y_strip 1 2
        }
    }

    # node riser to its track
    via [{*}$X 2.4] $y_strip 1 2
    rect m2 [{*}$X 2.25] $yo [{*}$X 2.55] $y_strip
    via [{*}$X 2.4] $yo 2 3

    # tail gate to vbn
    set yg [gate_y $y_tail 4.5 -1]
    gate_pad [{*}$X 3.5] $yg [{*}$X 1.2] 2
    rect m2 [{*}$X 1.05] [dict get $y_track vbn] [{*}$X 1.35] $yg
    via [{*}$X 1.2] [dict get $y_track vbn] 2 3
}

# -----------------------------------------------------------------------------
# Columns
# -----------------------------------------------------------------------------
for {set i 0} {$i < 3} {incr i} {
    set cx [expr {$i * $column}]
    set j  [expr {($i + 2) % 3}]

    # tail
    set st [mos n [expr {$cx + $xmid - 4.7}] $y_tail 2.0 4.5 4 -1]
    comb $st {0 2 4} $y_tail [expr {$y_cell - 0.3}] [expr {$y_cell + 0.3}]
    comb $st {1 3} [expr {$y_tail + 4.5}] [expr {$y_pair - 0.75}] [expr {$y_pair - 0.35}]

    half $cx  1 s${i}p s${j}p
    half $cx -1 s${i}n s${j}n

    # p bank in row A, riser at its centre
    set bx [expr {$cx + $bank_x}]
    bank $bx $zone_a
    set xr [expr {$bx + 7.42}]
    set yo [dict get $y_track s${i}p]
    rect m4 [expr {$xr - 0.25}] [expr {$zone_a + 19.0}] [expr {$xr + 0.25}] $yo
    via $xr $yo 3 4

    # n bank in row B, riser up the gap right of the p bank
    bank $bx $zone_b
    set xr [expr {$cx + $column}]
    set yo [dict get $y_track s${i}n]
    rect m4 [expr {$bx + 14.9}] [expr {$zone_b + 18.6}] [expr {$xr + 0.25}] [expr {$zone_b + 19.22}]
    rect m4 [expr {$xr - 0.25}] [expr {$zone_b + 18.6}] [expr {$xr + 0.25}] $yo
    via $xr $yo 3 4
}

# -----------------------------------------------------------------------------
# Hold bias
# -----------------------------------------------------------------------------
set yv [dict get $y_track vbn]
rect m3 49.2 [expr {$yv - 0.15}] 50.15 [expr {$yv + 0.15}]
set st [mos n 41.0 -1.8 8.0 0.42 1 1]
rect m1 41.025 -1.38 41.255 0.0
via 49.42 -1.59 1 2
rect m2 49.27 -1.59 49.57 1.0
gate_pad 49.56 [gate_y -1.8 0.42 1] 50.0 3
rect m3 49.85 [gate_y -1.8 0.42 1] 50.15 $yv

set st [mos p 50.6 6.2 0.15 0.42 4 1]
comb $st {0 2 4} 6.62 7.3 7.9
comb $st {1 3} 6.2 5.25 5.5
gate_pad 50.6 [gate_y 6.2 0.42 1] 50.0 1
rect m1 49.84 1.0 50.16 [gate_y 6.2 0.42 1]
rect m1 49.84 5.25 51.2 5.5
via 50.0 1.0 1 2

# -----------------------------------------------------------------------------
# Supply straps
# -----------------------------------------------------------------------------
rect m2 53.7 0.0 54.3 [expr {$y_cell + 0.3}]
foreach y [list 0.3 [expr {$zone_a + 0.3}] $y_cell] { via 54.0 $y 1 2 }
rect m2 54.7 7.3 55.3 [expr {$y_top + 0.3}]
foreach y [list 7.6 [expr {$zone_a + 7.6}] $y_top] { via 55.0 $y 1 2 }

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
set index 1
port_label vdd m1 $left [expr {$y_top - 0.3}] [expr {$left + 1.0}] [expr {$y_top + 0.3}] $index; incr index
port_label vss m1 $left 0.0 [expr {$left + 1.0}] 0.6 $index; incr index
foreach name {vbn vbp} {
    set yt [dict get $y_track $name]
    port_label $name m3 0.0 [expr {$yt - 0.15}] 1.0 [expr {$yt + 0.15}] $index; incr index
}
foreach bit {3 2 1 0} {
    set x [expr {-1.6 - 0.8 * $bit}]
    set y [expr {1.6 + 0.6 * $bit}]
    port_label band\[$bit\] m3 [expr {$x - 0.15}] [expr {$y + 0.3}] [expr {$x + 0.15}] [expr {$y + 1.3}] $index; incr index
}
foreach name {s0p s0n s1p s1n s2p s2n} {
    set yt [dict get $y_track $name]
    port_label $name m3 0.0 [expr {$yt - 0.15}] 1.0 [expr {$yt + 0.15}] $index; incr index
}

# -----------------------------------------------------------------------------
# Check and write
# -----------------------------------------------------------------------------
select top cell
drc on
drc check
drc catchup
set errors [drc listall why]
foreach {why boxes} $errors { puts "drc: $why ([llength $boxes]) [lrange $boxes 0 3]" }
file mkdir build/layout
cd build/layout
save vco_core
gds write vco_core
cd ../..
puts "vco_core: [expr {[llength $errors] / 2}] kinds of Magic DRC error"
quit -noprompt
