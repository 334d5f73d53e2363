# run from the project root (make layout)
file mkdir build/layout
cd build/layout
# Magic loads a cell that is already on disk and draws over it, so the cells of an earlier build
# are removed first.
file delete {*}[glob -nocomplain *.mag]
snap internal

# HELPERS
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc cut {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Magic's contact box is the cut plus its smallest enclosure, so the metal around it is painted
# larger to give the directional enclosures.
proc via1 {x y} { cut metal1 $x $y 0.34; cut metal2 $x $y 0.34; cut via1 $x $y 0.26 }
proc via2 {x y} { cut metal2 $x $y 0.4; cut metal3 $x $y 0.4; cut via2 $x $y 0.28 }
proc via4 {x y} { cut metal4 $x $y 1.2; cut metal5 $x $y 1.6; cut via4 $x $y 1.18 }

proc hline {layer x1 x2 y height} {
    set h [expr {$height / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Place a kit device with its origin at (x, y); the generated cells are symmetric about their origin.
proc device {kind name x y args} {
    set params [sky130::${kind}_defaults]
    foreach {key value} $args { dict set params $key $value }
    box 0um 0um 0um 0um
    magic::gencell sky130::$kind $name {*}$params
    select cell $name
    # box values come in internal units of 5 nm
    lassign [box values] x1 y1 x2 y2
    set dx [grid [expr {$x - ($x1 + $x2) * 0.0025}]]
    set dy [grid [expr {$y - ($y1 + $y2) * 0.0025}]]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}

# SPINES
# Each net of a slice runs down the slice on one metal3 spine; via2 points are collected and the
# spines painted last, from their highest point to their lowest.
proc spine_reset {} { global spine_y; array unset spine_y; array set spine_y {} }
proc spine_point {net y} { global spine_y; lappend spine_y($net) $y }

proc spine_drop {net x y} {
    via2 $x $y
    spine_point $net $y
}

proc spines_paint {xs} {
    global spine_y
    foreach net [array names spine_y] {
        set ys $spine_y($net)
        set top [tcl::mathfunc::max {*}$ys]
        set bottom [tcl::mathfunc::min {*}$ys]
        set x [dict get $xs $net]
        rect metal3 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
    }
}

# MOSFET WIRING
# A generated device has metal1 stripes on its diffusion contacts, 0.48 um apart, and its gate
# contacts alternate between the bottom (even fingers) and the top (odd fingers), so both rows are
# strapped. Even stripes go to net_even and odd stripes to net_odd on metal2 straps; the gate rows
# and the guard ring's side go to their spines on metal2 lines.
proc mos {kind name x y w nf net_even net_odd net_gate net_guard xs} {
    if {$kind eq "p"} {
        set cell sky130_fd_pr__pfet_01v8
        set pad_gap 0.205
        set guard_side -1
    } else {
        set cell sky130_fd_pr__nfet_01v8
        set pad_gap 0.16
        set guard_side 1
    }
    device $cell $name $x $y w $w l 0.15 nf $nf guard 1 viagl 100 viagr 100

    set half [expr {$w / 2.0}]
    if {$nf == 1} {
        set stripes {-0.22 0.22}
    } else {
        set stripes {}
        for {set k 0} {$k <= $nf} {incr k} { lappend stripes [expr {($k - $nf / 2.0) * 0.48}] }
    }

    # source and drain straps
    foreach parity {0 1} net [list $net_even $net_odd] sign {1 -1} {
        set ys [expr {$y + $sign * ($half - 0.25)}]
        set spine_x [dict get $xs $net]
        set left $spine_x
        set right $spine_x
        set k 0
        foreach sx $stripes {
            if {$k % 2 == $parity} {
                set vx [expr {$x + $sx}]
                via1 $vx $ys
                set left [expr {min($left, $vx)}]
                set right [expr {max($right, $vx)}]
            }
            incr k
        }
        hline metal2 [expr {$left - 0.15}] [expr {$right + 0.15}] $ys 0.4
        spine_drop $net $spine_x $ys
    }

    # gate rows
    set spine_x [dict get $xs $net_gate]
    foreach side {-1 1} {
        set pads {}
        for {set j 0} {$j < $nf} {incr j} {
            set on_top [expr {$j % 2 == 1}]
            if {$nf == 1} { set on_top [expr {$side == 1}] }
            if {($side == 1) == $on_top} { lappend pads [expr {$x + ($j - ($nf - 1) / 2.0) * 0.48}] }
        }
        if {[llength $pads] == 0} { continue }
        set inner [expr {$y + $side * ($half + $pad_gap)}]
        set outer [expr {$y + $side * ($half + $pad_gap + 0.35)}]
        set yv [expr {$y + $side * ($half + $pad_gap + 0.2)}]
        set first [lindex $pads 0]
        rect metal1 [expr {$first - 0.145}] [expr {min($inner, $outer)}] \
            [expr {[lindex $pads end] + 0.145}] [expr {max($inner, $outer)}]
        via1 $first $yv
        hline metal2 [expr {min($first, $spine_x) - 0.15}] [expr {max($first, $spine_x) + 0.15}] $yv 0.4
        spine_drop $net_gate $spine_x $yv
    }

    # guard ring side to its supply spine
    # On a finger under 1.6 um the straps come within 0.34 um of the centre line, so the guard line
    # takes the level of the odd strap instead. That strap must then end short of the guard side.
    set gx [expr {$x + $guard_side * ([lindex $stripes end] + 0.57)}]
    set gy $y
    if {$half - 0.25 < 0.54} { set gy [expr {$y - ($half - 0.25)}] }
    set spine_x [dict get $xs $net_guard]
    via1 $gx $gy
    hline metal2 [expr {min($gx, $spine_x) - 0.15}] [expr {max($gx, $spine_x) + 0.15}] $gy 0.4
    spine_drop $net_guard $spine_x $gy
}

# FLOORPLAN (um, slice origin at the stack centre, top of the head's n-well at y = 0)
# Device rows: name, kind, finger width, fingers, even stripes, odd stripes, gate, centre y.
# Every row has an even finger count, so both outer stripes carry the even net. A mirrored slice is then
# wired exactly as the slice it mirrors, and the two outputs of a stage see the same source and drain.
set rows {
    head       p 3.0   12 vddc head  ginj_head -2.595
    ring_p     p 2.7   10 head q_out in_main   -9.185
    latch_p    p 2.25  6  head q_out in_latch  -15.625
    ring_n     n 2.25  2  tail q_out in_main   -29.54
    latch_n    n 1.1   2  tail q_out in_latch  -34.255
    tail       n 1.875 4  VSS  tail  ginj_tail -39.095
}

# The output and the two ring inputs are 1.2 um apart, so their spines couple little.
set spine_x {
    ginj_head -3.6  vddc -2.8  head -2.0  in_main -1.2  q_out 0.0
    in_latch 1.2  tail 2.0  VSS 2.8  ginj_tail 6.5
}

set slice_left  -7.6
set slice_right 7.6
set vddc_y      0.8
set vss_y       -45.6
set track_top   -18.67
set track_pitch 1.0
set vbp_y       -44.13
set vbn_y       -44.83
set res_x       6.0
set res_top_y   -12.48
set cap_head_x  -0.93
set cap_tail_x  2.3
set cap_head_y  -52.435
set cap_tail_y  -68.135
set plate_bottom -57.24
set bus_p_y     -59.435
set bus_n_y     -62.635
set stub_x_head [expr {$cap_head_x - 0.73}]
set stub_x_tail [expr {$cap_tail_x - 0.73}]

# SLICE
# One output: its head, ring and latch inverters, tail, both coupling MIMs and both bias resistors.
proc slice {cell rows} {
    global spine_x vddc_y vss_y vbp_y vbn_y res_x res_top_y plate_bottom bus_p_y bus_n_y
    global cap_head_x cap_head_y cap_tail_x cap_tail_y stub_x_head stub_x_tail

    load $cell
    spine_reset
    foreach {name kind w nf even odd gate y} $rows {
        set guard [expr {$kind eq "p" ? "vddc" : "VSS"}]
        mos $kind $name 0 $y $w $nf $even $odd $gate $guard $spine_x
    }

    # supply rails are drawn in the top cell; the slice drops onto them
    spine_drop vddc [dict get $spine_x vddc] $vddc_y
    spine_drop VSS [dict get $spine_x VSS] $vss_y

    # gate bias resistors, vbp to the head gate and vbn to the tail gate
    set res_y [expr {$res_top_y - 16.0}]
    foreach name {res_head res_tail} side {-1 1} gate {ginj_head ginj_tail} bias_y [list $vbp_y $vbn_y] {
        set x [expr {$side * $res_x}]
        device sky130_fd_pr__res_high_po_0p35 $name $x $res_y l 30 viagl 100 viagr 100
        via1 $x $res_top_y
        set gx [dict get $spine_x $gate]
        hline metal2 $x $gx $res_top_y 0.4
        spine_drop $gate $gx $res_top_y
        via1 $x $bias_y
        via1 [expr {$x - 0.74}] $vss_y
        via1 [expr {$x + 0.74}] $vss_y
    }

    # coupling MIMs, bottom plates met by the gate spines, top plates on metal4 stubs to the buses
    device sky130_fd_pr__cap_mim_m3_1 cap_head $cap_head_x $cap_head_y w 10 l 10
    device sky130_fd_pr__cap_mim_m3_1 cap_tail $cap_tail_x $cap_tail_y w 7 l 7
    spine_point ginj_head [expr {$cap_head_y + 5.2 - 0.6}]
    spine_point ginj_tail [expr {$cap_tail_y + 3.7 - 0.6}]
    # The head MIM sits above the bus pair and the tail MIM below it, one bus pitch and plate margin
    # each side, so both stubs have one length and cross both buses.
    set stub_length [expr {$plate_bottom + 0.6 - ($bus_n_y - 0.8)}]
    rect metal4 [expr {$stub_x_head - 0.6}] [expr {$bus_n_y - 0.8}] [expr {$stub_x_head + 0.6}] [expr {$plate_bottom + 0.6}]
    rect metal4 [expr {$stub_x_tail - 0.6}] [expr {$bus_p_y + 0.8 - $stub_length}] [expr {$stub_x_tail + 0.6}] [expr {$bus_p_y + 0.8}]
    spines_paint $spine_x
    save $cell
}

slice ilfd_slice $rows

# DUMMY COLUMN
# The same rows at two fingers, every terminal on its supply, at both ends of the array.
load ilfd_dummy
spine_reset
set dummy_x {vddc -1.6 VSS 1.6}
foreach {name kind w nf even odd gate y} $rows {
    set rail [expr {$kind eq "p" ? "vddc" : "VSS"}]
    mos $kind dummy_$name 0 $y $w 2 $rail $rail $rail $rail $dummy_x
}
spine_drop vddc -1.6 $vddc_y
spine_drop VSS 1.6 $vss_y
for {set k 0} {$k <= 8} {incr k 2} {
    spine_drop VSS 1.6 [expr {$track_top - $k * $track_pitch}]
}
spines_paint $dummy_x
save ilfd_dummy

# TOP CELL
# Slices from left to right carry q0, q90, q270 and q180, so each stage's two outputs share one
# centroid; every other slice is mirrored, so facing neighbours are alike.
# Per output: ring-gate net, latch-gate net, bus of the head MIM, bus of the tail MIM.
set phases {
    q0   {q90  q180 vco_n vco_p}
    q90  {q180 q270 vco_p vco_n}
    q180 {q270 q0   vco_n vco_p}
    q270 {q0   q90  vco_p vco_n}
}
set order {q0 q90 q270 q180}
set track_y {}
foreach net {q0 q90 q180 q270} k {1 3 5 7} {
    dict set track_y $net [expr {$track_top - $k * $track_pitch}]
}
dict set track_y vco_p $bus_p_y
dict set track_y vco_n $bus_n_y

set slice_width [expr {$slice_right - $slice_left}]
set dummy_gap 5.0
set width [expr {2 * $dummy_gap + 4 * $slice_width}]

load ilfd
box 0um 0um 0um 0um
getcell ilfd_dummy child 0 0 parent [expr {$dummy_gap / 2.0}]um 0um
getcell ilfd_dummy child 0 0 parent [expr {$width - $dummy_gap / 2.0}]um 0um

set index 0
foreach phase $order {
    set left [expr {$dummy_gap + $index * $slice_width}]
    if {$index % 2 == 0} {
        set origin [expr {$left - $slice_left}]
        set mirror 1
        getcell ilfd_slice child 0 0 parent ${origin}um 0um
    } else {
        set origin [expr {$left + $slice_right}]
        set mirror -1
        getcell ilfd_slice h child 0 0 parent ${origin}um 0um
    }
    lassign [dict get $phases $phase] ring_gate latch_gate head_bus tail_bus
    foreach net [list $phase $ring_gate $latch_gate] local {q_out in_main in_latch} {
        via2 [expr {$origin + $mirror * [dict get $spine_x $local]}] [dict get $track_y $net]
    }
    via4 [expr {$origin + $mirror * $stub_x_head}] [dict get $track_y $head_bus]
    via4 [expr {$origin + $mirror * $stub_x_tail}] [dict get $track_y $tail_bus]
    incr index
}

# rails, shielded phase tracks, bias tracks and the VCO buses
hline metal2 0 $width $vddc_y 1.0
hline metal2 0 $width $vss_y 0.8
for {set k 0} {$k <= 8} {incr k} {
    if {$k % 2 == 0} {
        hline metal2 0 $width [expr {$track_top - $k * $track_pitch}] 0.3
    } else {
        hline metal2 $dummy_gap [expr {$width - $dummy_gap}] [expr {$track_top - $k * $track_pitch}] 0.3
    }
}
hline metal2 0 $width $vbp_y 0.3
hline metal2 0 $width $vbn_y 0.3
hline metal5 0 $width $bus_p_y 1.6
hline metal5 0 $width $bus_n_y 1.6

# ports, in the schematic's order
set ports [list \
    vddc  metal2 $vddc_y 1.0 \
    VSS   metal2 $vss_y 0.8 \
    vco_p metal5 $bus_p_y 1.6 \
    vco_n metal5 $bus_n_y 1.6 \
    vbp   metal2 $vbp_y 0.3 \
    vbn   metal2 $vbn_y 0.3 \
    q0    metal2 [dict get $track_y q0] 0.3 \
    q90   metal2 [dict get $track_y q90] 0.3 \
    q180  metal2 [dict get $track_y q180] 0.3 \
    q270  metal2 [dict get $track_y q270] 0.3]
set index 1
foreach {name layer y height} $ports {
    set h [expr {$height / 2.0}]
    box ${dummy_gap}um [grid [expr {$y - $h}]]um [expr {$dummy_gap + 1}]um [grid [expr {$y + $h}]]um
    label $name center $layer
    port make $index
    incr index
}

writeall force
quit -noprompt
