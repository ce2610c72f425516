# Blending doublers, pi_blend

set out build/layout
file mkdir $out

# Fix the generated cell names, so each run writes the same GDS
random seed 1

cellname rename (UNNAMED) pi_blend
load pi_blend
units microns
snap internal

# Floorplan, in um
#
# Columns 1 to 16 hold the second doubler's units c0 to c15, a pair of inverters each, and
# columns 0 and 17 hold dummies. Each first-doubler unit h0 to h7 spans two columns. Every
# clock track runs the whole width and every gate stub crosses its whole channel, so each
# slot, each h node and each output sees the same wire, the same crossings and the same
# vias whatever its position, and the cyclic wrap (h7 on p3 and p0, c15 on h7 and h0)
# costs nothing extra.
set x0 2.0
set pitch 2.1
set columns 18
set xend [expr {$x0 + $columns * $pitch}]
set width [expr {$xend + 2.0}]

# Tracks alternate with vss shields 0.4 um away. At the 0.22 um minimum the shields put
# 24 fF on each h node and left it short of both rails at ss.
set track_pitch 0.6
set h_lines 17
set p_lines 9

# Device widths, as in the schematic
set width_of {n1 0.55 p1 1.2 n2 0.8 p2 1.9}
set w_n1 [dict get $width_of n1]
set w_p1 [dict get $width_of p1]

# Rows, bottom to top
set y_pin 0.0
set y_rail_bottom {0.5 1.1}
set y_p2 2.5
set y_h0 4.2
set y_n2 [expr {$y_h0 + ($h_lines - 1) * $track_pitch + 1.025}]
set y_rail_middle [list [expr {$y_n2 + 0.885}] [expr {$y_n2 + 1.585}]]
set y_n1 [expr {[lindex $y_rail_middle 1] + 0.35 + $w_n1 / 2.0}]
set y_p0 [expr {$y_n1 + 0.7 + $w_n1 / 2.0}]
set y_p1 [expr {$y_p0 + ($p_lines - 1) * $track_pitch + 0.665 + $w_p1 / 2.0}]
set y_rail_top [list [expr {$y_p1 + 0.435 + $w_p1 / 2.0}] [expr {$y_p1 + 1.035 + $w_p1 / 2.0}]]
set height [expr {[lindex $y_rail_top 1] + 0.3}]

# Drawing helpers

proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Via of 0.2 um with each metal run on past it along its own wire: vertical Metal2 and
# Metal4, horizontal Metal3. Magic draws the 0.19 um cut.
proc via {layer x y} {
    lassign [dict get {via1 {metal1 v metal2 v} via2 {metal2 v metal3 h} via3 {metal3 h metal4 v}} $layer] \
        lower lower_dir upper upper_dir
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach metal [list $lower $upper] dir [list $lower_dir $upper_dir] {
        if {$dir eq "v"} {
            paint_box $metal [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } else {
            paint_box $metal [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        }
    }
}

proc vwire {layer x y1 y2} {
    paint_box $layer [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# Metal2 to Metal4 on one spot, with a Metal3 pad of the least area
proc stack {x y} {
    via via2 $x $y
    via via3 $x $y
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc hwire {layer y x1 x2} {
    paint_box $layer [expr {min($x1, $x2)}] [expr {$y - 0.1}] [expr {max($x1, $x2)}] [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Devices
#
# Each size is generated once from the kit's generator and placed by its origin, which is
# the centre of its gate. Metal1 only on the contacts; the vias are drawn here. Gate
# contacts face the channel between the two rows of a doubler.
proc generate {type w top} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type seed w $w l 0.13 nf 1 m 1 guard 0 \
        topc $top botc [expr {!$top}] full_metal 1 doports 0 viasrc 0 viadrn 0 viagate 0
    set def [instance list celldef seed]
    select cell seed
    delete
    return $def
}

# Offsets from the origin: source and drain metal y range, and the centre of the gate via
# on a 0.3 um metal1 pad kept 0.19 um from the source and drain metal. The generator puts
# the diffusion 0.095 um off the origin, away from its gate contact.
foreach {kind type top} {n1 nmos 1 p1 pmos 0 n2 nmos 0 p2 pmos 1} {
    set w [dict get $width_of $kind]
    set centre [expr {$top ? -0.095 : 0.095}]
    set bottom [expr {$centre - $w / 2.0 + 0.07}]
    set top_metal [expr {$centre + $w / 2.0 - 0.07}]
    set gate [expr {$top ? $top_metal + 0.34 : $bottom - 0.34}]
    dict set device $kind [list [generate $type $w $top] $bottom $top_metal $gate]
}

proc place {name kind x y} {
    box position $x $y
    getcell [lindex [dict get $::device $kind] 0] child 0 0
    identify $name
}

# Source and drain metal columns sit 0.255 um either side of the gate
proc diffusion_x {x side} {
    return [expr {$side eq "left" ? $x - 0.255 : $x + 0.255}]
}

# Strap one side's metal to a rail
proc rail_strap {kind x y side rail} {
    lassign [dict get $::device $kind] def bottom top
    set xc [diffusion_x $x $side]
    set y1 [expr {$y + $bottom}]
    set y2 [expr {$y + $top}]
    lassign $rail r1 r2
    if {$r1 > $y2} { set y2 $r1 } else { set y1 $r2 }
    paint_box metal1 [expr {$xc - 0.13}] $y1 [expr {$xc + 0.13}] $y2
}

proc gate_pad {kind x y} {
    set yv [expr {$y + [lindex [dict get $::device $kind] 3]}]
    paint_box metal1 [expr {$x - 0.15}] [expr {$yv - 0.15}] [expr {$x + 0.15}] [expr {$yv + 0.15}]
    return $yv
}

# Drain via, centred on the drain
proc drain_via {kind x y side} {
    lassign [dict get $::device $kind] def bottom top
    set yv [expr {$y + ($bottom + $top) / 2.0}]
    via via1 [diffusion_x $x $side] $yv
    return $yv
}

# One inverter pair with a common output: a on the left, b on the right, drains facing
# each other; returns the y of the drain bar and of both gate vias
proc inverter_pair {name kind xa xb y rail} {
    place ${name}a $kind $xa $y
    place ${name}b $kind $xb $y
    rail_strap $kind $xa $y left $rail
    rail_strap $kind $xb $y right $rail
    set yd [drain_via $kind $xa $y right]
    drain_via $kind $xb $y left
    paint_box metal2 [expr {[diffusion_x $xa right] - 0.1}] [expr {$yd - 0.15}] \
        [expr {[diffusion_x $xb left] + 0.1}] [expr {$yd + 0.15}]
    set ya [gate_pad $kind $xa $y]
    set yb [gate_pad $kind $xb $y]
    via via1 $xa $ya
    via via1 $xb $yb
    return [list $yd $ya]
}

# Dummy: gate, source and drain all on the rail
proc dummy {name kind x y rail} {
    place $name $kind $x $y
    rail_strap $kind $x $y left $rail
    rail_strap $kind $x $y right $rail
    lassign [dict get $::device $kind] def bottom top
    set yv [gate_pad $kind $x $y]
    set xs [diffusion_x $x left]
    paint_box metal1 [expr {$xs - 0.13}] [expr {min($yv - 0.15, $y + $bottom)}] \
        [expr {$xs + 0.13}] [expr {max($yv + 0.15, $y + $top)}]
}

# Track of a channel line
proc line_y {first index} {
    return [expr {$first + $index * $::track_pitch}]
}

# Rails, taps and wells

proc tap {type x1 y1 x2 y2} {
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    set diffusion [expr {$type eq "n" ? "nsd" : "psd"}]
    paint_box $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    paint_box $contact $x1 $y1 $x2 $y2
}

foreach {rail type} [list $y_rail_bottom n $y_rail_middle p $y_rail_top n] {
    lassign $rail r1 r2
    paint_box metal1 0.35 $r1 [expr {$width - 0.35}] $r2
    tap $type 1.2 [expr {$r1 + 0.15}] [expr {$width - 1.2}] [expr {$r2 - 0.15}]
}
paint_box nwell 0.2 0.1 [expr {$width - 0.2}] 3.95
paint_box nwell 0.2 [expr {$y_p1 - 0.415 - $w_p1 / 2.0}] [expr {$width - 0.2}] [expr {$height - 0.05}]

# Second doubler
#
# Output c(j) blends h(j/2) on its a inverter with h((j+1)/2) on its b inverter, so even
# outputs carry one h node on both. The drains of the N row above the channel and of the P
# row below it are joined on Metal4, clear of the unit's own gate stubs, and the P drains
# run on to the pin at the bottom edge.
for {set column 0} {$column < $columns} {incr column} {
    set left [expr {$x0 + $column * $pitch}]
    set xa [expr {$left + 0.525}]
    set xb [expr {$left + 1.575}]
    set mid [expr {$left + 1.05}]
    set j [expr {$column - 1}]

    # Dummy columns at both ends give c0 and c15 the neighbours of every other unit
    if {$j < 0 || $j > 15} {
        foreach x [list $xa $xb] suffix {a b} {
            dummy XDN2$column$suffix n2 $x $y_n2 $y_rail_middle
            dummy XDP2$column$suffix p2 $x $y_p2 $y_rail_bottom
        }
        continue
    }

    lassign [inverter_pair XMN2c$j n2 $xa $xb $y_n2 $y_rail_middle] yd_n yg_n
    lassign [inverter_pair XMP2c$j p2 $xa $xb $y_p2 $y_rail_bottom] yd_p yg_p
    vwire metal2 $mid $y_pin $yd_p
    stack $mid $yd_p
    stack $mid $yd_n
    vwire metal4 $mid $yd_p $yd_n

    # Gate stubs cross the whole channel and drop a via on their own track. A stub faces
    # the stub of its own node in the next column, except that c0's a stub and c15's b
    # stub, both on h0, face the dummy columns, which leaves h0 about 0.8 fF more wire.
    set ha [expr {$j / 2}]
    set hb [expr {(($j + 1) / 2) % 8}]
    foreach x [list $xa $xb] h [list $ha $hb] {
        vwire metal2 $x $yg_p $yg_n
        via via2 $x [line_y $y_h0 [expr {2 * $h + 1}]]
    }
}

# First doubler
#
# h(k) blends p(k/2) and p((k+1)/2) the same way. Its output strap joins both drain bars
# on Metal4 and runs down over the second doubler to its track, through the whole channel.
for {set k -1} {$k <= 8} {incr k} {
    if {$k < 0 || $k > 7} {
        # One dummy per row at each end, spaced from the end unit as the units are spaced
        set x [expr {$k < 0 ? $x0 + 0.525 : $x0 + 17 * $pitch + 1.575}]
        set side [expr {$k < 0 ? 0 : 1}]
        dummy XDN1$side n1 $x $y_n1 $y_rail_middle
        dummy XDP1$side p1 $x $y_p1 $y_rail_top
        continue
    }
    set left [expr {$x0 + (1 + 2 * $k) * $pitch}]
    set mid [expr {$left + $pitch}]
    set xa [expr {$mid - 0.525}]
    set xb [expr {$mid + 0.525}]

    lassign [inverter_pair XMN1h$k n1 $xa $xb $y_n1 $y_rail_middle] yd_n yg_n
    lassign [inverter_pair XMP1h$k p1 $xa $xb $y_p1 $y_rail_top] yd_p yg_p
    stack $mid $yd_n
    stack $mid $yd_p
    vwire metal4 $mid [expr {$y_h0 - 0.15}] $yd_p
    via via3 $mid [line_y $y_h0 [expr {2 * $k + 1}]]

    set pa [expr {$k / 2}]
    set pb [expr {(($k + 1) / 2) % 4}]
    foreach x [list $xa $xb] p [list $pa $pb] {
        vwire metal2 $x $yg_n $yg_p
        via via2 $x [line_y $y_p0 [expr {2 * $p + 1}]]
    }
}

# Tracks and shields, the whole width up to the vss spines
foreach {first count} [list $y_h0 $h_lines $y_p0 $p_lines] {
    for {set i 0} {$i < $count} {incr i} {
        hwire metal3 [line_y $first $i] 1.25 [expr {$width - 1.25}]
    }
}

# Spines at both ends: vss ties the shields and the middle rail, vdd joins the outer rails
foreach {x_vss x_vdd} [list 1.4 0.6 [expr {$width - 1.4}] [expr {$width - 0.6}]] {
    vwire metal2 $x_vss [expr {$y_h0 - 0.15}] [expr {[line_y $y_p0 [expr {$p_lines - 1}]] + 0.15}]
    foreach {first count} [list $y_h0 $h_lines $y_p0 $p_lines] {
        for {set i 0} {$i < $count} {incr i 2} { via via2 $x_vss [line_y $first $i] }
    }
    via via1 $x_vss [expr {([lindex $y_rail_middle 0] + [lindex $y_rail_middle 1]) / 2.0}]
    vwire metal2 $x_vdd [lindex $y_rail_bottom 0] [lindex $y_rail_top 1]
    foreach rail [list $y_rail_bottom $y_rail_top] {
        via via1 $x_vdd [expr {([lindex $rail 0] + [lindex $rail 1]) / 2.0}]
    }
}

# Ports, in the schematic's order
set index 1
for {set s 0} {$s < 4} {incr s} {
    set y [line_y $y_p0 [expr {2 * $s + 1}]]
    pin p$s metal3 1.25 [expr {$y - 0.1}] 1.8 [expr {$y + 0.1}] $index
    incr index
}
for {set j 0} {$j < 16} {incr j} {
    set x [expr {$x0 + ($j + 1) * $pitch + 1.05}]
    pin c$j metal2 [expr {$x - 0.1}] $y_pin [expr {$x + 0.1}] [expr {$y_pin + 0.3}] $index
    incr index
}
pin vdd metal1 0.35 [lindex $y_rail_bottom 0] 1.0 [lindex $y_rail_bottom 1] $index
incr index
pin vss metal1 0.35 [lindex $y_rail_middle 0] 1.0 [lindex $y_rail_middle 1] $index

# Write the layout
select top cell
gds write $out/pi_blend.gds
quit -noprompt
