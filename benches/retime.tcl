#!/usr/bin/env tclsh
# Synchroniser resolution bench

set period 1000.0
set reset_ns 1.0

# Tests of the sweep, each a clock source edge and the offset of the data edge from it
proc test_times {offsets} {
    global reset_ns
    set tests {}
    set t [expr {($reset_ns + 1.0) * 1000.0 + 300.0}]
    foreach offset $offsets {
        lappend tests [list $t $offset]
        # A clock edge with the bit low between tests, so each test starts from the same state.
        set t [expr {$t + 2000.0}]
    }
    return [list $tests [expr {$t + 1000.0}]]
}

# Clock edge times of the bench clock source, every 1 ns from the start
proc clock_source {stop} {
    set points "0 0"
    for {set t 300.0} {$t < $stop} {set t [expr {$t + 1000.0}]} {
        append points " [format %.4f [expr {$t - 30.0}]]p 0 [format %.4f [expr {$t + 30.0}]]p {vdd}"
        append points " [format %.4f [expr {$t + 470.0}]]p {vdd} [format %.4f [expr {$t + 530.0}]]p 0"
    }
    return $points
}

# Bus bit g0 rises at each test's offset and falls in the low phase after it
proc data_source {tests} {
    set points "0 {vdd}"
    foreach test $tests {
        lassign $test edge offset
        set rise [expr {$edge + $offset}]
        set fall [expr {$edge + 700.0}]
        # The bench inverter restores the polarity, so the source falls when the bit rises.
        append points " [format %.4f [expr {$rise - 25.0}]]p {vdd} [format %.4f [expr {$rise + 25.0}]]p 0"
        append points " [format %.4f [expr {$fall - 25.0}]]p 0 [format %.4f [expr {$fall + 25.0}]]p {vdd}"
    }
    return $points
}

proc bench_inverter {name out in} {
    return "XP$name $out $in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u\nXN$name $out $in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u\n"
}

proc gate_load {name node width} {
    set area [format %.3f [expr {$width * 0.34}]]
    set perim [format %.2f [expr {2 * ($width + 0.34)}]]
    return "XLN$name 0 $node 0 0 sg13_lv_nmos w=${width}u l=0.13u ng=1 as=${area}p ad=${area}p ps=${perim}u pd=${perim}u\nXLP$name vdd $node vdd vdd sg13_lv_pmos w=${width}u l=0.13u ng=1 as=${area}p ad=${area}p ps=${perim}u pd=${perim}u\n"
}

# Bus bits held at code 0 and the reset through a bench inverter
proc held_bits {bits reset_ns} {
    set text ""
    foreach bit $bits {
        append text "V$bit $bit 0 [expr {$bit eq "m3" ? "{vdd}" : 0}]\n"
    }
    append text "Vrst rst_src 0 pwl(0 {vdd} ${reset_ns}n {vdd} [expr {$reset_ns + 0.05}]n 0)\n"
    append text [bench_inverter rst rst_n rst_src]
    return $text
}

# One retiming cell with its selector-input clock and its line loads, nodes named with suffix
proc retime_cell {suffix clock bus en enq delay_ns} {
    # selector inputs, one 1 GHz clock for all 16, so the sweep is not paced by 32 edges a period
    set c c$suffix
    set text "Vc$suffix ${c}_src 0 pulse({vdd} 0 ${delay_ns}n 100p 100p 400p 1n)\n"
    append text "XPc$suffix $c ${c}_src vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u\n"
    append text "XNc$suffix $c ${c}_src 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"

    # lines loaded as the selector and the slot muxes load them
    set lines {}
    for {set k 0} {$k < 16} {incr k} { lappend lines sel$k$suffix }
    set muxes [lmap line {mx0 mxb0 mx1 mxb1 mx2 mxb2 mx3 mxb3} { string cat $line $suffix }]
    append text "Xdut$suffix $bus $clock rst_n $en $enq [lrepeat 16 $c]\n"
    append text "+ $lines $muxes vdd 0 pi_retime\n"
    foreach line $lines {
        append text [gate_load $line $line 1.7]
        append text "Cw_$line $line 0 4f\n"
    }
    foreach line $muxes {
        append text [gate_load $line $line 1.35]
        append text "Cw_$line $line 0 4f\n"
    }
    return $text
}

# Sweep cell: g0 swept, the active-low enable tied low so rank A takes every cycle
proc device_under_test {clock reset_ns} {
    set text [held_bits {g1 g2 g3 m0 m1 m2 m3} $reset_ns]
    append text [retime_cell "" $clock "g0 g1 g2 g3 m0 m1 m2 m3" 0 enq 0.2]
    append text "* estimated wire load: latched enable to the edge interpolator\n"
    append text "Cw_enq enq 0 12f\n"
    return $text
}

proc write_deck {path header netlist offsets} {
    global reset_ns
    lassign [test_times $offsets] tests stop
    set f [open $path w]
    puts $f "* Synchroniser resolution sweep"
    puts $f ".include \"$header\""
    puts $f ".include \"$netlist\""
    puts $f "Vdd vdd 0 {vdd}"

    # retime clock from an inverter pair behind 50 ohm, as the clock driver's retime output
    puts $f "Vck ck_src 0 pwl([clock_source $stop])"
    puts $f "Rck ck_src ck_in 50"
    puts -nonewline $f [bench_inverter ck1 ck_b ck_in]
    puts $f "XPck2 ck ck_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u"
    puts $f "XNck2 ck ck_b 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u"
    puts $f "Cw_ck ck 0 8f"

    # code bus: g0 swept, the other bits held at code 0
    puts $f "Vg0 g0_src 0 pwl([data_source $tests])"
    puts -nonewline $f [bench_inverter g0 g0 g0_src]
    puts -nonewline $f [device_under_test ck $reset_ns]

    # A tight relative tolerance, so a small offset step moves the outcome and not the solver
    puts $f ".option reltol=1e-4 rshunt=1e12"
    puts $f ".tran 5p ${stop}p"
    puts $f ".control"
    puts $f "run"
    puts $f "rusage all"
    puts $f "set wr_vecnames"
    puts $f "set wr_singlescale"
    puts $f "wrdata [file rootname [file tail $path]].dat v(ck) v(g0) v(xdut.ckl) v(xdut.a_g0_mn) v(xdut.a_g0_mq) v(xdut.plo1) v(xdut.b_lo1_x)"
    puts $f ".endc"
    puts $f ".end"
    close $f
    return $tests
}

# Launch deck: the chip's own path from both selector outputs to rank A's inputs

# The reset brings both duty correctors within about 20 mV of their settled trim, where the
# enable's margins lie within 6 ps of those after a 30 ns reset. The enable follows CKD's trim (at
# ss it came 70 ps early after a 10 ns reset), while the bus hardly moves with it. Presetting the
# trim alone does not help, because the reset amplifier pulls it down again from its discharged
# averages.
set launch_reset_ns 20.0
set launch_stop_ns 36.0
set launch_flop sg13g2_dfrbp_1
set launch_buffer sg13g2_buf_1

# A capture is clean when rank A's master has parted within this time of its clock edge
set clean_ps 50.0

# One subcircuit from the kit's standard-cell netlist
proc kit_cell {path name} {
    set f [open $path r]
    set text [read $f]
    close $f
    if {![regexp -lineanchor -nocase "^\\.subckt $name .*?^\\.ends\[^\\n\]*" $text cell]} {
        error "no cell $name in $path"
    }
    return $cell
}

proc write_launch_deck {path header netlist cells} {
    global launch_reset_ns launch_stop_ns launch_flop launch_buffer
    set f [open $path w]
    puts $f "* Code bus launch from clk250 to both interpolators"
    puts $f ".include \"$header\""
    puts $f ".include \"$netlist\""
    puts $f $cells
    puts $f "Vdd vdd 0 {vdd}"

    # 1 GHz sources behind 50 ohm, the edge one 250 ps later, then stand-ins for each selector's
    # last two stages and the clock driver, its retime copy on its own retiming cell
    foreach side {d e} delay {0.2 0.45} {
        puts $f "Vsrc_$side src_$side 0 pulse(0 {vdd} ${delay}n 50p 50p 450p 1n)"
        puts $f "Rs_$side src_$side g_$side 50"
        puts $f "XPG_$side h_$side g_$side vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
        puts $f "XNG_$side h_$side g_$side 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u"
        puts $f "Ch_$side h_$side 0 10f"
        puts $f "XPO_$side so_$side h_$side vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"
        puts $f "XNO_$side so_$side h_$side 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u"
        puts $f "Cw_so_$side so_$side 0 3f"
        puts $f "Xdrv_$side so_$side ck$side ck${side}b ckr_$side rst_n vdd 0 clock_driver"
        puts $f "Cw_ckr_$side ckr_$side 0 8f"
    }

    # lane clock pins as gate loads of the same widths, the balance load and the divider
    # The whole clock load costs this deck about five times its run time.
    puts $f "XLN_ckd 0 ckd 0 0 sg13_lv_nmos w=15.1u l=0.13u ng=2 as=2.567p ad=2.567p ps=15.78u pd=15.78u"
    puts $f "XLP_ckd vdd ckd vdd vdd sg13_lv_pmos w=6.3u l=0.13u ng=1 as=2.142p ad=2.142p ps=13.28u pd=13.28u"
    puts $f "Xbal ckd vdd 0 clock_balance"
    puts $f "Cw_ckd ckd 0 15f"
    puts $f "XLN_ckdb 0 ckdb 0 0 sg13_lv_nmos w=38u l=0.13u ng=4 as=3.23p ad=3.23p ps=19.68u pd=19.68u"
    puts $f "XLP_ckdb vdd ckdb vdd vdd sg13_lv_pmos w=22.8u l=0.13u ng=3 as=2.584p ad=2.584p ps=15.88u pd=15.88u"
    puts $f "Cw_ckdb ckdb 0 20f"
    foreach node {cke ckeb} {
        puts $f "XLN_$node 0 $node 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u"
        puts $f "XLP_$node vdd $node vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u"
        puts $f "Cw_$node $node 0 10f"
    }
    puts $f "Xdiv ckd clk250 clk250b en vdd 0 clock_divider"
    puts $f "Cw_clk250b clk250b 0 10f"
    puts $f "XLN_clk250b 0 clk250b 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u"
    puts $f "XLP_clk250b vdd clk250b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u"
    puts $f "Cw_clk250 clk250 0 20f"
    puts $f "* estimated wire loads: enable routes as in the front end"
    puts $f "Cw_en en 0 20f"
    puts $f "Cw_enq_d enq_d 0 12f"

    # one logic flop per interpolator, toggling on every clk250 rise, so the bits step once per
    # update, each way in turn
    # The early bit is the flop on its route. The late bit passes a kit RC and buffer, whose
    # delay moves less with the corner than gates do, and settles 1.2 to 2.3 ns after clk250
    # from ff to ss, about the 1.5 ns that the flow allows.
    foreach side {d e} {
        puts $f "Xff_$side ge_$side gn_$side clk250 gn_$side rst_n vdd 0 $launch_flop"
        puts $f "XRl_$side ge_$side rc_$side 0 rppd w=0.5u l=42u b=0"
        puts $f "XCl_$side rc_$side 0 cap_cmim w=6u l=6u"
        puts $f "Xbuf_$side gl_$side rc_$side vdd 0 $launch_buffer"
        puts $f "* estimated routes from the logic's outputs to rank A"
        puts $f "Cw_ge_$side ge_$side 0 30f"
        puts $f "Cw_gl_$side gl_$side 0 30f"
    }

    # both retiming cells, the edge one enabled by the data one's latched enable
    puts -nonewline $f [held_bits {g2 g3 m0 m1 m2 m3} $launch_reset_ns]
    puts -nonewline $f [retime_cell _d ckr_d "ge_d gl_d g2 g3 m0 m1 m2 m3" en enq_d 0.2]
    puts -nonewline $f [retime_cell _e ckr_e "ge_e gl_e g2 g3 m0 m1 m2 m3" enq_d enq_e 0.45]

    # Start from power-up, because the operating point with the divider and the toggling flops
    # does not converge at ss. The reset covers the settling.
    puts $f ".option rshunt=1e12"
    puts $f ".options klu"
    puts $f ".tran 5p ${launch_stop_ns}n uic"
    puts $f ".control"
    puts $f "run"
    puts $f "rusage all"
    puts $f "set wr_vecnames"
    puts $f "set wr_singlescale"
    puts $f "wrdata launch.dat v(ckr_d) v(ckr_e) v(clk250) v(en) v(enq_d) v(xdut_d.ckl) v(xdut_e.ckl) v(ge_d) v(gl_d) v(ge_e) v(gl_e) v(xdrv_d.trim) v(xdrv_e.trim)"
    puts $f ".endc"
    puts $f ".end"
    close $f
}

# Waveform analysis

proc read_table {path} {
    set f [open $path r]
    set names [regexp -all -inline {\S+} [gets $f]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        close $f
        error "$path: no column header"
    }
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    set rows 0
    while {[gets $f line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != [llength $names]} {
            close $f
            error "$path: row [expr {$rows + 1}] has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} { close $f; error "$path: bad number $value" }
            dict lappend columns $name [expr {$value * ($name eq "time" ? 1e12 : 1.0)}]
        }
        incr rows
    }
    close $f
    if {$rows < 2} { error "$path: no data" }
    return $columns
}

proc column {table name} {
    if {![dict exists $table $name]} { error "missing column $name" }
    return [dict get $table $name]
}

proc crossings {times values level direction} {
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$v0 < $level && $v >= $level}]
        set down [expr {$v0 >= $level && $v < $level}]
        if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
            lappend result [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $result
}

proc first_after {list t} {
    foreach x $list {
        if {$x > $t} { return $x }
    }
    return ""
}

# For each test: the outcome of rank A's master and the time after its clock edge (ckl, when
# the master closes) at which its two nodes have parted by 80% of the supply.
proc resolve {table tests vdd} {
    set times [column $table time]
    set mn [column $table v(xdut.a_g0_mn)]
    set mq [column $table v(xdut.a_g0_mq)]
    set edges [crossings $times [column $table v(xdut.ckl)] [expr {$vdd / 2}] rise]
    set results {}
    foreach test $tests {
        lassign $test edge offset
        set clock [first_after $edges $edge]
        if {$clock eq "" || $clock > $edge + 600.0} { error "no clock edge near [format %.1f $edge] ps" }
        set parted ""
        set outcome ""
        set t0 ""
        foreach t $times a $mn b $mq {
            set gap [expr {abs($a - $b) - 0.8 * $vdd}]
            if {$t > $clock && $t0 ne ""} {
                if {$t > $clock + 480.0} break
                if {$gap > 0} {
                    # interpolate between samples, the solver's steps are coarser than the effect
                    set at [expr {$gap0 < 0 ? $t0 + (0 - $gap0) * ($t - $t0) / ($gap - $gap0) : $t0}]
                    set parted [expr {max($at, $clock) - $clock}]
                    set outcome [expr {$a > $b}]
                    break
                }
            }
            set t0 $t
            set gap0 $gap
        }
        # A test still unresolved 480 ps on is kept without an outcome; it must lie at the balance point.
        if {$parted eq ""} { set outcome -1 }
        lappend results [list $offset $outcome $parted]
    }
    return $results
}

# Offsets on either side of the change of outcome
proc bracket {results} {
    set sorted [lsort -real -index 0 $results]
    set previous ""
    foreach r $sorted {
        if {[lindex $r 1] < 0} continue
        if {$previous ne "" && [lindex $r 1] != [lindex $previous 1]} {
            return [list [lindex $previous 0] [lindex $r 0]]
        }
        set previous $r
    }
    error "the outcome never changes across the sweep"
}

# Resolution time constant from the slope of the delay against ln|offset - balance|. The two
# outcomes are fitted with one slope and an intercept each, as their delays differ by a constant.
proc fit_tau {results balance low high} {
    foreach side {0 1} {
        set xs($side) {}
        set ys($side) {}
    }
    foreach r $results {
        lassign $r offset outcome parted
        set distance [expr {abs($offset - $balance)}]
        if {$outcome < 0} {
            if {$distance >= $low} { error "rank A still unresolved 480 ps after the edge at offset $offset ps, [format %.2f $distance] ps from the balance point" }
            continue
        }
        if {$distance < $low || $distance > $high} continue
        lappend xs($outcome) [expr {log($distance)}]
        lappend ys($outcome) $parted
    }
    set n [expr {[llength $xs(0)] + [llength $xs(1)]}]
    if {$n < 6} { error "only $n points in the logarithmic range" }
    set sxy 0.0
    set sxx 0.0
    foreach side {0 1} {
        set m [llength $xs($side)]
        if {$m == 0} continue
        set mx [expr {[tcl::mathop::+ 0.0 {*}$xs($side)] / $m}]
        set my [expr {[tcl::mathop::+ 0.0 {*}$ys($side)] / $m}]
        set mean_x($side) $mx
        set mean_y($side) $my
        foreach x $xs($side) y $ys($side) {
            set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
            set sxx [expr {$sxx + ($x - $mx) ** 2}]
        }
    }
    if {$sxx <= 0} { error "no spread of distances in the logarithmic range" }
    set slope [expr {$sxy / $sxx}]

    # A sweep that missed the metastable window shows no logarithmic growth.
    set total 0.0
    set residual 0.0
    foreach side {0 1} {
        if {![info exists mean_x($side)]} continue
        foreach x $xs($side) y $ys($side) {
            set total [expr {$total + ($y - $mean_y($side)) ** 2}]
            set residual [expr {$residual + ($y - $mean_y($side) - $slope * ($x - $mean_x($side))) ** 2}]
        }
    }
    if {$slope > -1.0 || $total <= 0 || $residual / $total > 0.1} {
        error [format "the delay does not grow as the log of the distance to the balance point (slope %.3f ps)" $slope]
    }
    return [expr {-$slope}]
}

# Time from the settled rank B input stage to the rank B edge one period after rank A's
# capture, on a capture far from the balance point. Bit g0 rising from code 0 raises the
# predecoded line plo1, which rank B's flip-flop b_lo1 takes.
proc time_left {table tests vdd} {
    global period
    set times [column $table time]
    set level [expr {$vdd / 2}]
    set edges [crossings $times [column $table v(ck)] $level rise]
    set outputs [crossings $times [column $table v(xdut.plo1)] $level rise]
    set inputs [crossings $times [column $table v(xdut.b_lo1_x)] $level fall]
    set best ""
    foreach test $tests {
        lassign $test edge offset
        if {$offset > -100.0} continue
        set clock [first_after $edges [expr {$edge - 200.0}]]
        set out [first_after $outputs $clock]
        set in [first_after $inputs $out]
        if {$out eq "" || $in eq ""} continue
        set next [first_after $edges [expr {$clock + 0.5 * $period}]]
        if {$next eq "" || $in > $next} { error "rank B input not settled before its edge" }
        set left [expr {$next - $in}]
        if {$best eq "" || $left < $best} { set best $left }
    }
    if {$best eq ""} { error "no capture far from the balance point" }
    return $best
}

# Lead of each test's bus edge at rank A's input on the rise of rank A's clock ckl, where its
# master closes, with the outcome and delay that resolve found for the test
proc skews {table tests results vdd} {
    set times [column $table time]
    set level [expr {$vdd / 2}]
    set clocks [crossings $times [column $table v(xdut.ckl)] $level rise]
    set bits [crossings $times [column $table v(g0)] $level rise]
    if {[llength $tests] != [llength $results]} { error "[llength $results] results for [llength $tests] tests" }
    set list {}
    foreach test $tests result $results {
        lassign $test edge offset
        lassign $result - outcome parted
        set clock [first_after $clocks [expr {$edge - 200.0}]]
        set bit [first_after $bits [expr {$edge + $offset - 100.0}]]
        if {$clock eq "" || $clock > $edge + 600.0} { error "no rank A clock rise at the test at [format %.1f $edge] ps" }
        if {$bit eq "" || $bit > $edge + $offset + 200.0} { error "no bus edge at the test at [format %.1f $edge] ps" }
        lappend list [list [expr {$clock - $bit}] $outcome $parted]
    }
    return $list
}

# Setup and hold requirements of rank A, from the sweep's skews. A test is clean when rank A
# takes a definite value and its master has parted within clean ps of its clock edge. Walking
# in from the earliest bus edge, the setup requirement is the smallest lead on the clock whose
# test and all earlier ones are clean. Walking in from the latest, the hold requirement is the
# smallest lag after the clock whose test and all later ones are clean.
proc requirements {skews clean} {
    if {[llength $skews] < 4} { error "only [llength $skews] tests for the setup and hold requirements" }
    set sorted [lsort -real -decreasing -index 0 $skews]
    set early [lindex $sorted 0 1]
    set late [lindex $sorted end 1]
    if {$early < 0 || $late < 0 || $early == $late} { error "the sweep does not reach a clean capture of each value" }
    set setup ""
    foreach s $sorted {
        lassign $s skew outcome parted
        if {$outcome != $early || $parted > $clean} break
        set setup $skew
    }
    set hold ""
    foreach s [lreverse $sorted] {
        lassign $s skew outcome parted
        if {$outcome != $late || $parted > $clean} break
        set hold [expr {-$skew}]
    }
    if {$setup eq "" || $hold eq ""} { error "no clean capture at an end of the sweep" }
    return [list $setup $hold]
}

# For each event between the first and the last reference edge, the time since the last
# reference edge before it and the time until the first one after it
proc distances {events references} {
    set references [lsort -real $references]
    if {[llength $references] < 2} { error "only [llength $references] reference edges" }
    set first [lindex $references 0]
    set last [lindex $references end]
    set result {}
    foreach t [lsort -real $events] {
        if {$t < $first || $t >= $last} continue
        set previous $first
        foreach r $references {
            if {$r > $t} break
            set previous $r
        }
        lappend result [list [expr {$t - $previous}] [expr {[first_after $references $t] - $t}]]
    }
    if {[llength $result] == 0} { error "no event between the first and the last reference edge" }
    return $result
}

# Smallest and largest of one column of a list of rows
proc span {rows index} {
    set values [lmap row $rows { lindex $row $index }]
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

proc after_time {list start} {
    return [lmap t $list { if {$t > $start} { set t } else continue }]
}

# Rises of a gated clock after start, each checked to be a full pulse that follows a rise of
# its retime clock, with exactly three retime cycles between two of them. Returns the retime
# cycles and the gated clock pulses counted, and the shortest and longest delay of a gated
# rise after its retime clock rise. A late enable shows as a long delay.
proc gated_count {table start clock gated vdd} {
    set times [column $table time]
    set values [column $table $gated]
    set stop [expr {[lindex $times end] - 1500.0}]
    set all [after_time [crossings $times [column $table $clock] [expr {$vdd / 2}] rise] $start]
    set clocks [lmap t $all { if {$t < $stop} { set t } else continue }]

    # A pulse that leaves 20% of the supply and falls back without reaching 80% is a runt.
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set rises {}
    set inside 0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$t > $start} {
            if {!$inside && $v0 < $low && $v >= $low} {
                set inside 1
                set peak $v
                set rise ""
            }
            if {$inside} {
                set peak [expr {max($peak, $v)}]
                if {$rise eq "" && $v0 < $vdd / 2 && $v >= $vdd / 2} {
                    set rise [expr {$t0 + ($vdd / 2 - $v0) * ($t - $t0) / ($v - $v0)}]
                }
                if {$v < $low} {
                    if {$peak < $high} { error [format "runt of %.2f V on %s at %.1f ps" $peak $gated $t] }
                    lappend rises $rise
                    set inside 0
                }
            }
        }
        set t0 $t
        set v0 $v
    }

    set cycles {}
    set delays {}
    foreach r $rises {
        set index -1
        foreach c $all {
            if {$c > $r} break
            incr index
        }
        if {$index < 0 || $r - [lindex $all $index] > 500.0} {
            error [format "%s rose at %.1f ps without a rise of %s just before it" $gated $r $clock]
        }
        if {[lindex $all $index] >= $stop} continue
        lappend cycles $index
        lappend delays [expr {$r - [lindex $all $index]}]
    }
    if {[llength $cycles] < 2} { error "$gated rose [llength $cycles] times after [format %.1f $start] ps" }
    foreach a [lrange $cycles 0 end-1] b [lrange $cycles 1 end] {
        if {$b - $a != 4} { error "$gated rose on retime cycles $a and $b, not four apart" }
    }
    if {[lindex $cycles 0] > 3 || [llength $clocks] - 1 - [lindex $cycles end] > 3} {
        error "$gated missed four retime cycles at an end of the run"
    }
    return [list [llength $clocks] [llength $cycles] [tcl::mathfunc::min {*}$delays] [tcl::mathfunc::max {*}$delays]]
}

# Figures of the launch deck for both interpolators: rank A's margins for the early and the
# late bus at its taking edges, the enable's margins at each cell's latch and its arrival
# there, the retime cycles and rank A clocks counted, and the delays after clk250
proc launch_figures {table start setup hold vdd} {
    set times [column $table time]
    set level [expr {$vdd / 2}]
    set launches [crossings $times [column $table v(clk250)] $level rise]
    set figures [dict create]
    set worst [dict create]
    foreach {cell clock gated enable suffix} {
        data v(ckr_d) v(xdut_d.ckl) v(en) d
        edge v(ckr_e) v(xdut_e.ckl) v(enq_d) e
    } {
        lassign [gated_count $table $start $clock $gated $vdd] cycles clocks low high
        dict set figures ${cell}_retime_cycles $cycles
        dict set figures ${cell}_rank_a_clocks $clocks
        dict set figures ${cell}_rank_a_clock_delay_min_ps $low
        dict set figures ${cell}_rank_a_clock_delay_max_ps $high
        set taking [after_time [crossings $times [column $table $gated] $level rise] $start]
        lassign [span [distances $taking $launches] 0] low high
        dict set figures ${cell}_take_after_clk250_min_ps $low
        dict set figures ${cell}_take_after_clk250_max_ps $high

        foreach bus {early late} node [list v(ge_$suffix) v(gl_$suffix)] {
            set values [column $table $node]
            set rises [crossings $times $values $level rise]
            set falls [crossings $times $values $level fall]
            if {[llength [after_time $rises $start]] == 0 || [llength [after_time $falls $start]] == 0} {
                error "$node does not both rise and fall after [format %.1f $start] ps"
            }
            set moves [concat $rises $falls]
            set settled [distances $taking $moves]
            set setup_margin [expr {[lindex [span $settled 0] 0] - $setup}]
            set hold_margin [expr {[lindex [span $settled 1] 0] - $hold}]
            dict set figures ${cell}_${bus}_setup_margin_ps $setup_margin
            dict set figures ${cell}_${bus}_hold_margin_ps $hold_margin
            foreach name [list ${cell}_setup_margin_ps ${cell}_hold_margin_ps] value [list $setup_margin $hold_margin] {
                if {![dict exists $worst $name] || $value < [dict get $worst $name]} { dict set worst $name $value }
            }
            lassign [span [distances [after_time $moves $start] $launches] 0] low high
            foreach name [list bus_${bus}_delay_min_ps bus_${bus}_delay_max_ps] value [list $low $high] function {min max} {
                dict set worst $name [expr {[dict exists $worst $name] ? [tcl::mathfunc::$function [dict get $worst $name] $value] : $value}]
            }
        }
        dict set figures ${cell}_setup_margin_ps [dict get $worst ${cell}_setup_margin_ps]
        dict set figures ${cell}_hold_margin_ps [dict get $worst ${cell}_hold_margin_ps]

        set clocks [crossings $times [column $table $clock] $level rise]
        set values [column $table $enable]
        set moves [concat [crossings $times $values $level rise] [crossings $times $values $level fall]]
        set margins [distances [after_time $clocks $start] $moves]
        dict set figures ${cell}_enable_setup_margin_ps [lindex [span $margins 0] 0]
        dict set figures ${cell}_enable_hold_margin_ps [lindex [span $margins 1] 0]
        lassign [span [distances [after_time $moves $start] $clocks] 0] low high
        dict set figures ${cell}_enable_arrival_min_ps $low
        dict set figures ${cell}_enable_arrival_max_ps $high
    }
    foreach name {setup_margin_ps hold_margin_ps} {
        dict set figures rank_a_$name [expr {min([dict get $figures data_$name], [dict get $figures edge_$name])}]
        dict set figures enable_$name [expr {min([dict get $figures data_enable_$name], [dict get $figures edge_enable_$name])}]
    }
    foreach bus {early late} {
        foreach end {min max} {
            dict set figures bus_${bus}_delay_${end}_ps [dict get $worst bus_${bus}_delay_${end}_ps]
        }
    }
    return $figures
}

# Main

proc check_spice {dir name} {
    set log [read [set f [open "$dir/$name.log" r]]]
    close $f
    if {[regexp -nocase {(timestep too small|simulation interrupted|error:)} $log match]} {
        error "ngspice reported on $name: $match"
    }
    if {![file exists "$dir/$name.dat"]} { error "ngspice wrote no $name.dat" }
}

proc run_spice {dir name} {
    file delete -force "$dir/$name.dat"
    set here [pwd]
    cd $dir
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        cd $here
        error "ngspice failed on $name: $message"
    }
    cd $here
    check_spice $dir $name
}

# Start a run in the background, for a deck that no other run waits on
proc start_spice {dir name} {
    file delete -force "$dir/$name.dat"
    set here [pwd]
    cd $dir
    set run [open |[list ngspice -b $name.sp >& $name.log] w]
    cd $here
    return $run
}

# Wait for a background run, and return its CPU seconds, which the kernel adds to this
# process's children as the run is reaped
proc finish_spice {dir name run} {
    set before [child_cpu_seconds]
    if {[catch {close $run} message]} { error "ngspice failed on $name: $message" }
    set cpu [expr {[child_cpu_seconds] - $before}]
    check_spice $dir $name
    return $cpu
}

proc simulate {dir name header netlist offsets} {
    set tests [write_deck "$dir/$name.sp" $header $netlist $offsets]
    puts stderr "retime: $name, [llength $offsets] offsets"
    run_spice $dir $name
    return $tests
}

proc steps {from to step} {
    set list {}
    set n [expr {int(round(($to - $from) / $step))}]
    for {set i 0} {$i <= $n} {incr i} { lappend list [expr {$from + $i * $step}] }
    return $list
}

proc run_sweep {} {
    global env
    set root [pwd]
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "$root/build/retime"}]
    file mkdir $dir
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.2}]
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set f [open "$dir/.spiceinit" w]
    puts $f "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $f "osdi '$pdk/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi'"
    }
    close $f

    # Simulate the chip's launch beside the sweeps, because its deck needs none of their figures
    global clean_ps launch_reset_ns launch_flop launch_buffer
    set library "$pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    set cells "[kit_cell $library $launch_flop]\n[kit_cell $library $launch_buffer]"
    write_launch_deck "$dir/launch.sp" $header $netlist $cells
    puts stderr "retime: launch from clk250 to both interpolators"
    set launch_run [start_spice $dir launch]

    # Narrow the balance point to 1 ps in two sweeps
    set offsets [steps -100.0 500.0 20.0]
    set tests [simulate $dir coarse $header $netlist $offsets]
    set table [read_table "$dir/coarse.dat"]
    set left [time_left $table $tests $vdd]
    set results [resolve $table $tests $vdd]
    set all_skews [skews $table $tests $results $vdd]
    lassign [bracket $results] a b
    set tests [simulate $dir medium $header $netlist [steps $a $b 1.0]]
    set table [read_table "$dir/medium.dat"]
    set results [resolve $table $tests $vdd]
    set all_skews [concat $all_skews [skews $table $tests $results $vdd]]
    lassign [bracket $results] a b

    # Take the balance point to 0.1 ps and the delays around it from one run, because the
    # solver's steps move the balance point by a few tenths of a picosecond between runs.
    # The first test of a run comes out late, so a far offset goes first.
    set offsets [concat -100.0 [steps [expr {$a - 1.0}] [expr {$b + 1.0}] 0.1]]
    foreach d {2 3 5 7 10} {
        lappend offsets [expr {$a - $d}] [expr {$b + $d}]
    }
    set tests [simulate $dir fine $header $netlist $offsets]
    set table [read_table "$dir/fine.dat"]
    set results [resolve $table $tests $vdd]
    set all_skews [concat $all_skews [skews $table $tests $results $vdd]]
    lassign [bracket $results] a b
    set balance [expr {($a + $b) / 2}]
    puts stderr [format "retime: balance point %.2f ps from the clock source edge" $balance]
    set tau [fit_tau $results $balance 0.45 10.5]
    set unresolved 0
    foreach r $results { if {[lindex $r 1] < 0} { incr unresolved } }
    puts "unresolved_tests = $unresolved"
    report $balance $tau $left

    # Rank A's requirements from all three sweeps, then the chip's own launch against them
    lassign [requirements $all_skews $clean_ps] setup hold
    set cpu [finish_spice $dir launch $launch_run]
    set usage [solver_usage "$dir/launch.log"]
    set start [expr {($launch_reset_ns + 1.0) * 1000.0}]
    set figures [launch_figures [read_table "$dir/launch.dat"] $start $setup $hold $vdd]
    report_launch $setup $hold $figures
    puts [format "launch_cpu_s = %.1f" $cpu]
    puts "launch_time_points = [lindex $usage 0]"
    puts "launch_newton_iterations = [lindex $usage 1]"
}

# CPU seconds of the finished child processes, the ngspice runs
proc child_cpu_seconds {} {
    set f [open /proc/[pid]/stat r]
    set stat [read $f]
    close $f
    set fields [regexp -all -inline {\S+} [lindex [split $stat ")"] end]]
    # after the command name the state is the first field, cutime and cstime the 14th and 15th
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}]
}

# Accepted time points and transient Newton iterations from ngspice's rusage report
proc solver_usage {path} {
    set f [open $path r]
    set log [read $f]
    close $f
    if {![regexp {Accepted timepoints = (\d+)} $log - points] || ![regexp {Transient iterations = (\d+)} $log - iterations]} {
        error "$path: no rusage report"
    }
    return [list $points $iterations]
}

proc report {balance tau left} {
    puts [format "balance_ps = %.3f" $balance]
    puts [format "tau_ps = %.2f" $tau]
    puts [format "time_left_ps = %.1f" $left]
    puts [format "resolution_ratio = %.2f" [expr {$left / $tau}]]
}

proc report_launch {setup hold figures} {
    puts [format "rank_a_setup_ps = %.1f" $setup]
    puts [format "rank_a_hold_ps = %.1f" $hold]
    dict for {name value} $figures {
        if {[string match *_ps $name]} {
            puts [format "%s = %.1f" $name $value]
        } else {
            puts "$name = $value"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    source [file join [file dirname [info script]] .. scripts lanelib.tcl]
    lane::cost_on_exit [pwd]
    if {[catch {run_sweep} message]} {
        puts stderr "retime: $message"
        exit 1
    }
}
