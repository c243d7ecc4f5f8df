# Baolift pump core layout

# Device sizes as in cells/baolift_core.spice: device, total width, length, fingers
array set size {
    refill   {nfet_01v8_lvt 20 0.15 4}
    transfer {pfet_01v8_lvt 60 0.35 12}
    well_n   {nfet_01v8_lvt 2 0.15 1}
    well_p   {pfet_01v8_lvt 4 0.35 1}
    p1       {pfet_01v8 2 0.15 1}
    n1       {nfet_01v8 1 0.15 1}
    p2       {pfet_01v8 8 0.15 2}
    n2       {nfet_01v8 4 0.15 2}
    p3       {pfet_01v8 64 0.15 16}
    n3       {nfet_01v8 16 0.15 4}
    p4       {pfet_01v8 120 0.15 24}
    n4       {nfet_01v8 30 0.15 6}
}

# Flying cap units: side in um, columns and rows for each branch
set unit 30
set columns 2
set rows 2

# Floorplan in um: tile pitch, row centres, straps and tracks
set tile 134.0
set centre [expr {$tile / 2}]
set driver_x 1.0
set row_n 11.6
set row_p 19.8
set row_tub 12.8
set ck_b {0.5 1.3}
set ck_a {1.8 2.6}
set vdd_line {3.2 4.2}
set vss_strap {4.8 7.8}
set vdrv_strap {24.0 27.0}
set track_a {27.6 28.2}
set track_b {29.9 30.5}
set cap_bar {31.4 31.7}
set cap_base 32.0
set stage_wire [expr {$row_tub - 1.6}]
set pw_bus {7.95 8.25}
set nw_bus {16.7 17.0}

# Start from an empty output folder, so that no stale cell is loaded
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.gds *.ext]

# Shapes in um, on the 5 nm grid
proc grid {value} {
    return "[expr {round($value * 200) / 200.0}]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x y {w 0.4} {h 0.4}} {
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# Label a net on a metal at one point
proc pin {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# Place a kit device centred at (x, y), or by one edge when x is {left X} or {right X}
proc mos {name spec x y {flip 0}} {
    lassign $spec device width length fingers
    set finger [expr {$width / $fingers}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name w $finger l $length nf $fingers \
        full_metal 0 glc 0 grc 1 viagl 0 viagr 100
    select cell $name
    if {$flip} {sideways}
    lassign [select bbox] x1 y1 x2 y2
    set half_width [expr {($x2 - $x1) / 400.0}]
    set half_height [expr {($y2 - $y1) / 400.0}]
    switch [lindex $x 0] {
        left {set x [expr {[lindex $x 1] + $half_width}]}
        right {set x [expr {[lindex $x 1] - $half_width}]}
    }
    move to [grid [expr {$x - $half_width}]] [grid [expr {$y - $half_height}]]
    select clear

    # Finger pitch of the generator: alternating gate contacts below 0.48 um
    set pitch [expr {$length + 0.29}]
    if {$fingers > 1 && $pitch < 0.48} {set pitch 0.48}
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend strips [expr {$x + ($i - $fingers / 2.0) * $pitch}]
    }
    set gate_gap [expr {[string match p* $device] ? 0.205 : 0.16}]
    set ring [expr {$flip ? $x - $half_width + 0.265 : $x + $half_width - 0.265}]
    return [dict create x $x y $y finger $finger fingers $fingers strips $strips \
        half_width $half_width half_height $half_height gate_gap $gate_gap ring $ring flip $flip]
}

# Via1 on a 0.23 um strip: the strip is widened by the cut and lengthened to
# give metal1 its extra 0.03 um of end overlap
proc via1 {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Source and drain bars on metal2: upper or lower half, even or odd strips
proc bar {d half parity to {tie 0}} {
    set y [dict get $d y]
    set height [expr {min(0.8, [dict get $d finger] / 2.0 - 0.22)}]
    if {$half eq "upper"} {
        set y1 [expr {$y + 0.15}]; set y2 [expr {$y1 + $height}]
    } else {
        set y2 [expr {$y - 0.15}]; set y1 [expr {$y2 - $height}]
    }
    set xs {}
    set index 0
    foreach strip [dict get $d strips] {
        if {($index % 2 == 0) == ($parity eq "even")} {
            lappend xs $strip
            via1 $strip $y1 $y2
        }
        incr index
    }
    if {$tie} {
        set ring [dict get $d ring]
        via1 $ring $y1 $y2
        lappend xs $ring
    }
    lappend xs $to
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    rect metal2 $x1 $y1 $x2 $y2
    return [list $y1 $y2 $x1 $x2]
}

# Gate bars on metal1 above and below the fingers, out to a spine at x
proc gates {d spine} {
    set y [dict get $d y]
    set strips [dict get $d strips]
    set first [expr {[lindex $strips 0] + 0.05}]
    set last [expr {[lindex $strips end] - 0.05}]
    set edge [expr {[dict get $d finger] / 2.0 + [dict get $d gate_gap]}]
    foreach sign {1 -1} {
        set y1 [expr {$y + $sign * $edge}]
        set y2 [expr {$y + $sign * ($edge + 0.23)}]
        rect metal1 [expr {min($first, $spine)}] $y1 [expr {max($last, $spine)}] $y2
    }
    return [list [expr {$y - $edge - 0.23}] [expr {$y + $edge + 0.23}]]
}

# Bottom-plate driver: four inverters left to right, PMOS above NMOS
proc draw_driver {} {
    global size row_n row_p vss_strap vdrv_strap vdd_line
    puts "drawing baolift_driver"
    load baolift_driver -silent
    cellname delete (UNNAMED)
    set x 1.05
    set node [expr {$x - 0.7}]
    set previous {}
    foreach stage {1 2 3 4} {
        set p_spec $size(p$stage)
        set n_spec $size(n$stage)

        # Place the pair on one column centre
        set p [mos xp$stage $p_spec [list left $x] $row_p]
        set width [expr {2 * [dict get $p half_width]}]
        set centre [dict get $p x]
        set n [mos xn$stage $n_spec $centre $row_n]

        # Gate spine, shared with the previous drain
        set span_n [gates $n $node]
        set span_p [gates $p $node]
        set bottom [expr {$stage == 1 ? [lindex $vdd_line 0] : [lindex $span_n 0]}]
        rect metal1 [expr {$node - 0.15}] $bottom [expr {$node + 0.15}] [lindex $span_p 1]
        if {$previous ne ""} {
            lassign $previous drain_n drain_p
            rect metal2 [expr {$node - 0.15}] [lindex $drain_n 0] [expr {$node + 0.15}] [lindex $drain_p 1]
            rect via1 [expr {$node - 0.15}] [expr {$row_n + 4.0}] [expr {$node + 0.15}] [expr {$row_n + 4.4}]
        }

        # Drains towards the next spine, sources to the rails
        set next [expr {$x + $width + 0.7}]
        set drain_n [bar $n upper odd $next]
        set drain_p [bar $p lower odd $next]
        bar $n lower even [dict get $n x] 1
        set source_p [bar $p upper even [dict get $p x] 1]
        if {$stage <= 2} {
            rect via2 [expr {$centre - 0.2}] [lindex $source_p 0] [expr {$centre + 0.2}] [lindex $source_p 1]
            rect metal3 [expr {$centre - 0.3}] [lindex $vdd_line 0] [expr {$centre + 0.3}] [expr {[lindex $source_p 1] + 0.1}]
        } else {
            rect metal2 [expr {$x}] [lindex $source_p 0] [expr {$x + $width}] [lindex $vdrv_strap 1]
        }
        set previous [list $drain_n $drain_p]
        set x [expr {$x + $width + 1.4}]
        set node [expr {$x - 0.7}]
    }

    # Output node and plate riser
    lassign $previous drain_n drain_p
    set out [expr {$x - 1.4 + 0.55}]
    rect metal2 $out [lindex $drain_n 0] [expr {$out + 1.0}] [lindex $drain_p 1]
    rect via2 [expr {$out + 0.1}] [lindex $drain_p 0] [expr {$out + 0.9}] [lindex $drain_p 1]
    rect metal3 $out [expr {[lindex $drain_p 0] - 0.1}] [expr {$out + 1.0}] [expr {$::cap_base + 1.0}]

    # Sources of the NMOS onto the vss strap, and the rails over the driver
    rect metal2 0.8 [lindex $vss_strap 0] [expr {$out - 0.3}] [expr {$row_n - 0.15}]
    rect metal2 0 [lindex $vdrv_strap 0] [expr {$out + 1.0}] [lindex $vdrv_strap 1]
    rect metal3 0 [lindex $vdd_line 0] [expr {$out + 1.0}] [lindex $vdd_line 1]
    pin in metal1 0.35 [expr {[lindex $vdd_line 0] + 0.1}]
    pin plate metal3 [expr {$out + 0.5}] $::cap_base
    pin vdrv metal2 0.5 [lindex $vdrv_strap 0]
    pin vdd metal3 0.5 [lindex $vdd_line 0]
    pin vss metal2 1.0 [lindex $vss_strap 0]
    select top cell
    set ::driver_box [lmap v [select bbox] {expr {$v / 200.0}}]
    select clear
    save baolift_driver
}

# Substrate tap ring on metal1, outer edge given
proc tap_ring {x1 y1 x2 y2} {
    set w 0.6
    foreach side [list [list $x1 $y1 $x2 [expr {$y1 + $w}]] [list $x1 [expr {$y2 - $w}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + $w}] $y2] [list [expr {$x2 - $w}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect psubdiff $a $b $c $d
        rect locali [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
        rect metal1 [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
    foreach side [list [list $x1 $y1 $x2 [expr {$y1 + $w}]] [list $x1 [expr {$y2 - $w}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + $w}] $y2] [list [expr {$x2 - $w}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect psc [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
        rect viali [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
    }
}

# Gate spine on metal1 with a stack to a metal3 riser above its top
proc spine {x span top} {
    lassign $span bottom high
    rect metal1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$high + 0.6}]
    rect via1 [expr {$x - 0.15}] [expr {$high + 0.15}] [expr {$x + 0.15}] [expr {$high + 0.55}]
    rect metal2 [expr {$x - 0.3}] [expr {$high + 0.1}] [expr {$x + 0.3}] [expr {$high + 0.6}]
    riser $x [expr {$high + 0.35}] $top
}

# Metal3 riser from a metal2 point up to a metal4 track
proc riser {x y track} {
    lassign $track y1 y2
    cut via2 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] $y2
    cut via3 $x [expr {($y1 + $y2) / 2}]
}

# Gate spine on metal1 with a via to metal3 at height y
proc stem {x span y} {
    lassign $span bottom top
    rect metal1 [expr {$x - 0.15}] [expr {min($bottom, $y - 0.3)}] [expr {$x + 0.15}] [expr {max($top, $y + 0.3)}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    cut via2 $x $y 0.4 0.37
}

# Stack from metal2 down at x onto the stage input on metal4
proc to_input {x} {
    global stage_wire
    cut via2 $x $stage_wire
    cut metal3 $x $stage_wire 0.6 0.6
    cut via3 $x $stage_wire
}

# Guard ring of a device to a well bus above or below it
proc tie {d bus} {
    lassign $bus y1 y2
    set x [dict get $d ring]
    set y [dict get $d y]
    set h [dict get $d half_height]
    if {$y1 > $y} {
        via1 $x [expr {$y + $h - 0.6}] [expr {$y + $h - 0.3}]
        rect metal2 [expr {$x - 0.16}] [expr {$y + $h - 0.6}] [expr {$x + 0.16}] $y2
    } else {
        via1 $x [expr {$y - $h + 0.3}] [expr {$y - $h + 0.6}]
        rect metal2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] [expr {$y - $h + 0.6}]
    }
}

proc left {d} {expr {[dict get $d x] - [dict get $d half_width]}}
proc right {d} {expr {[dict get $d x] + [dict get $d half_width]}}

# One stage: tub, flying caps, drivers and the rails across the tile
proc draw_stage {} {
    global size tile centre driver_x row_tub ck_a ck_b vdd_line vss_strap vdrv_strap
    global track_a track_b cap_bar cap_base stage_wire unit columns rows driver_box pw_bus nw_bus
    puts "drawing baolift_stage"
    load baolift_stage -silent
    set y $row_tub

    # Rails and clock lines
    rect metal2 0 [lindex $ck_b 0] $tile [lindex $ck_b 1]
    rect metal2 0 [lindex $ck_a 0] $tile [lindex $ck_a 1]
    rect metal3 0 [lindex $vdd_line 0] $tile [lindex $vdd_line 1]
    rect metal2 0 [lindex $vss_strap 0] $tile [lindex $vss_strap 1]
    rect metal2 0 [lindex $vdrv_strap 0] $tile [lindex $vdrv_strap 1]

    # Drivers, mirrored about the tile axis
    foreach branch {a b} {
        box values [grid [expr {$branch eq "a" ? 0 : $tile / 2}]] 0 [grid [expr {$branch eq "a" ? 0 : $tile / 2}]] 0
        getcell baolift_driver
        identify xdrv_$branch
        select cell xdrv_$branch
        lassign $driver_box x1 y1 x2 y2
        if {$branch eq "a"} {
            move to [grid [expr {$driver_x + $x1}]] [grid $y1]
            set input [expr {$driver_x + 0.35}]
            set line $ck_a
        } else {
            sideways
            move to [grid [expr {$tile - $driver_x - $x2}]] [grid $y1]
            set input [expr {$tile - $driver_x - 0.35}]
            set line $ck_b
        }
        select clear
        rect metal1 [expr {$input - 0.15}] [lindex $line 0] [expr {$input + 0.15}] [lindex $vdd_line 1]
        via1 $input [expr {[lindex $line 0] + 0.15}] [expr {[lindex $line 1] - 0.15}]
    }

    # Place the switches from the centre outwards, branch b mirrored, rings away from the gate spines
    set wn1 [mos xwn1 $size(well_n) [list right [expr {$centre - 1.2}]] $y 1]
    set wn2 [mos xwn2 $size(well_n) [list left [expr {$centre + 1.2}]] $y]
    set na [mos xna $size(refill) [list right [expr {[left $wn1] - 0.2}]] $y]
    set nb [mos xnb $size(refill) [list left [expr {[right $wn2] + 0.2}]] $y 1]
    set wn3 [mos xwn3 $size(well_n) [list right [expr {[left $na] - 1.4}]] $y 1]
    set wn4 [mos xwn4 $size(well_n) [list left [expr {[right $nb] + 1.4}]] $y]
    set pa [mos xpa $size(transfer) [list right [expr {[left $wn3] - 1.0}]] $y]
    set pb [mos xpb $size(transfer) [list left [expr {[right $wn4] + 1.0}]] $y 1]
    set wp3 [mos xwp3 $size(well_p) [list right [expr {[left $pa] - 1.4}]] $y 1]
    set wp4 [mos xwp4 $size(well_p) [list left [expr {[right $pb] + 1.4}]] $y]
    set wp2 [mos xwp2 $size(well_p) [list right [expr {[left $wp3] - 0.2}]] $y]
    set wp1 [mos xwp1 $size(well_p) [list left [expr {[right $wp4] + 0.2}]] $y 1]

    # Deep n-well tub: n-well ring over its edge, isolated p-well inside
    set half_tub [expr {[dict get $na half_height] + 0.6}]
    set tub_x1 [expr {[left $wp2] - 1.1}]
    set tub_x2 [expr {[right $wp1] + 1.1}]
    set tub_y1 [expr {$y - $half_tub - 1.03}]
    set tub_y2 [expr {$y + $half_tub + 1.03}]
    rect dnwell $tub_x1 $tub_y1 $tub_x2 $tub_y2
    rect nwell [expr {$tub_x1 - 0.4}] [expr {$tub_y1 - 0.4}] [expr {$tub_x2 + 0.4}] [expr {$tub_y2 + 0.4}]
    rect pwell [right $pa] [expr {$y - $half_tub}] [left $pb] [expr {$y + $half_tub}]
    tap_ring [expr {$tub_x1 - 2.0}] [expr {$tub_y1 - 2.0}] [expr {$tub_x2 + 2.0}] [expr {$tub_y2 + 2.0}]
    for {set x [expr {$tub_x1 - 1.0}]} {$x < $tub_x2 + 1.0} {set x [expr {$x + 2.0}]} {
        cut via1 $x [expr {$tub_y1 - 1.7}] 0.4 0.32
    }

    # Drains to their own top plate, gates to the other one
    set spines [list [expr {[left $pa] - 0.7}] [expr {[left $na] - 0.7}] \
        [expr {[right $nb] + 0.7}] [expr {[right $pb] + 0.7}]]
    foreach d [list $pa $na $nb $pb] spine_x $spines own {a a b b} other {b b a a} {
        set drain [bar $d upper odd [dict get $d x]]
        riser [dict get $d x] [expr {[lindex $drain 0] + 0.4}] [set track_$own]
        spine $spine_x [gates $d $spine_x] [set track_$other]
    }

    # Put the top-plate well switches on the drain bar and gate spine of their neighbour
    foreach d [list $wp3 $wn3 $wn4 $wp4] next [list $pa $na $nb $pb] spine_x $spines \
            plate {odd odd even even} well {even even odd odd} {
        bar $d upper $plate [dict get $next x]
        bar $d lower $well [dict get $d x] 1
        gates $d $spine_x
    }

    # Take the refill sources and the in-side well switches down to the stage input
    set source_n [bar $na lower even [dict get $na x]]
    bar $nb lower even [dict get $nb x]
    bar $wn1 lower even [dict get $na x]
    bar $wp2 lower even [dict get $wp2 x]
    foreach d [list $na $nb $wp2] {
        set x [dict get $d x]
        rect metal2 [expr {$x - 0.2}] [expr {$stage_wire - 0.3}] [expr {$x + 0.2}] [lindex $source_n 1]
        to_input $x
    }

    # Join the transfer sources and the out-side well switches on the metal3 output line
    set source_p [bar $pa lower even [dict get $pa x]]
    bar $pb lower even [dict get $pb x]
    lassign $source_p low high
    set line_y [expr {$low + 0.225}]
    set out_spine [expr {[left $wp2] - 0.7}]
    set in_spine [expr {[right $wp1] + 0.7}]
    set out_x [expr {$in_spine + 1.0}]
    rect metal3 [expr {$out_spine - 0.3}] $low [expr {$out_x + 0.3}] [expr {$low + 0.45}]
    foreach d [list $pa $pb] {
        foreach offset {-3 0 3} {
            cut via2 [expr {[dict get $d x] + $offset}] $line_y 0.4 0.37
        }
    }
    foreach d [list $wn2 $wp1] {
        lassign [bar $d lower odd [dict get $d x]] y1 y2 x1 x2
        cut via2 [expr {($x1 + $x2) / 2}] $line_y 0.4 0.37
    }

    # Cross the gates of the stage-node well switches to the other node
    foreach d [list $wp2 $wn1] spine_x [list $out_spine [expr {$centre - 0.5}]] {
        stem $spine_x [gates $d $spine_x] $line_y
    }
    foreach d [list $wn2 $wp1] spine_x [list [expr {$centre + 0.5}] $in_spine] {
        stem $spine_x [gates $d $spine_x] $stage_wire
        to_input $spine_x
    }

    # Run the input in on metal4 from the left edge and the output out past the tub
    rect metal4 0 [expr {$stage_wire - 0.3}] [expr {$in_spine + 0.3}] [expr {$stage_wire + 0.3}]
    cut via3 $out_x $line_y 0.4 0.37
    rect metal4 [expr {$out_x - 0.3}] [expr {$stage_wire - 0.3}] [expr {$out_x + 0.3}] [expr {$low + 0.45}]
    rect metal4 [expr {$out_x - 0.3}] [expr {$stage_wire - 0.3}] $tile [expr {$stage_wire + 0.3}]

    # Tie the stage-node switches to their rings, and every ring to its well's bus
    foreach d [list $wn1 $wp2] {bar $d upper odd [dict get $d x] 1}
    foreach d [list $wn2 $wp1] {bar $d upper even [dict get $d x] 1}
    foreach d [list $wn3 $na $wn1 $wn2 $nb $wn4] {tie $d $pw_bus}
    foreach d [list $wp2 $wp3 $pa $pb $wp4 $wp1] {tie $d $nw_bus}
    rect metal2 [expr {[dict get $wn3 ring] - 0.16}] [lindex $pw_bus 0] \
        [expr {[dict get $wn4 ring] + 0.16}] [lindex $pw_bus 1]
    rect metal2 [expr {[dict get $wp2 ring] - 0.16}] [lindex $nw_bus 0] \
        [expr {[dict get $wp1 ring] + 0.16}] [lindex $nw_bus 1]

    # Top-plate tracks, crossing once under the caps
    set link_a [expr {[lindex $spines 0] - 1.8}]
    set link_b [expr {[lindex $spines 3] + 1.8}]
    rect metal4 $link_a [lindex $track_a 0] [expr {[lindex $spines 3] + 0.3}] [lindex $track_a 1]
    rect metal4 [expr {[lindex $spines 0] - 0.3}] [lindex $track_b 0] $link_b [lindex $track_b 1]
    rect metal4 $link_a [lindex $track_a 0] [expr {$link_a + 0.6}] [lindex $cap_bar 1]
    rect metal4 [expr {$link_b - 0.6}] [lindex $track_b 0] $link_b [lindex $cap_bar 1]

    # Flying caps above the tile, one array for each branch
    foreach branch {a b} link [list [expr {$link_a + 0.6}] [expr {$link_b - 0.6}]] {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc$branch w $unit l $unit \
            nx $columns ny $rows ccov 2 bconnect 0
        select cell xc$branch
        if {$branch eq "b"} {sideways}
        lassign [select bbox] x1 y1 x2 y2
        set half_width [expr {($x2 - $x1) / 400.0}]
        set half_height [expr {($y2 - $y1) / 400.0}]
        set x [expr {$branch eq "a" ? 1.0 + $half_width : $tile - 1.0 - $half_width}]
        set y [expr {$cap_base + $half_height - 0.6}]
        move to [grid [expr {$x - $half_width}]] [grid [expr {$y - $half_height}]]
        select clear

        # The top-plate stubs reach 0.6 um past the metal3 plates. The bar joins the
        # stubs, which run up the middle of each column, to the link.
        rect metal3 [expr {$x - $half_width}] $cap_base [expr {$x + $half_width}] [expr {$y + $half_height - 0.6}]
        if {$branch eq "a"} {
            set ends [list [expr {$x - $half_width}] [expr {max($link, $x + $half_width / 2)}]]
        } else {
            set ends [list [expr {min($link, $x - $half_width / 2)}] [expr {$x + $half_width}]]
        }
        rect metal4 [lindex $ends 0] [lindex $cap_bar 0] [lindex $ends 1] [lindex $cap_bar 1]
    }
    select top cell
    set ::stage_box [lmap v [select bbox] {expr {$v / 200.0}}]
    select clear
    save baolift_stage
}

# Core: four stages from vdd to vout, with the ports labelled on metal
proc draw_core {} {
    global tile ck_a ck_b vdd_line vss_strap vdrv_strap stage_wire
    puts "drawing baolift_core"
    load baolift_core -silent
    for {set k 0} {$k < 4} {incr k} {
        box values [grid [expr {$k * $tile}]] 0 [grid [expr {$k * $tile}]] 0
        getcell baolift_stage
        identify xs[expr {$k + 1}]
        select cell xs[expr {$k + 1}]
        lassign $::stage_box x1 y1
        move to [grid [expr {$k * $tile + $x1}]] [grid $y1]
        select clear
    }
    set right [expr {4 * $tile}]

    # First stage input from vdd
    rect metal4 -2.0 [lindex $vdd_line 0] 0.5 [expr {$stage_wire + 0.3}]
    rect metal3 -2.0 [lindex $vdd_line 0] 0.5 [lindex $vdd_line 1]
    cut via3 -1.2 [expr {([lindex $vdd_line 0] + [lindex $vdd_line 1]) / 2}]

    # Ports
    foreach {name layer line} [list ck_a metal2 $ck_a ck_b metal2 $ck_b vss metal2 $vss_strap \
            vdrv metal2 $vdrv_strap vdd metal3 $vdd_line] {
        lassign $line y1 y2
        rect $layer 0 $y1 1.0 $y2
        pin $name $layer 0.5 [expr {($y1 + $y2) / 2}]
    }
    rect metal4 [expr {$right - 1.0}] [expr {$stage_wire - 0.3}] $right [expr {$stage_wire + 0.3}]
    pin vout metal4 [expr {$right - 0.5}] $stage_wire
    save baolift_core
}

# Draw, write, and fail the make target on any error
if {[catch {
    draw_driver
    draw_stage
    draw_core
    writeall force
    gds write baolift_core.gds
} problem]} {
    puts stderr "baolift_core layout failed: $problem"
    exit 1
}
puts "wrote build/layout/baolift_core.gds"
quit -noprompt
