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

# Selector inputs, the bus bits other than g0, reset and the retiming cell with its line loads
proc device_under_test {clock reset_ns} {
    # selector inputs, one 1 GHz clock for all 16, so the sweep is not paced by 32 edges a period
    set text "Vc c_src 0 pulse({vdd} 0 0.2n 100p 100p 400p 1n)\n"
    append text "XPc c c_src vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u\n"
    append text "XNc c c_src 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"

    # other bits held at code 0
    foreach bit {g1 g2 g3 m0 m1 m2} {
        append text "V$bit $bit 0 0\n"
    }
    append text "Vm3 m3 0 {vdd}\n"
    append text "Vrst rst_src 0 pwl(0 {vdd} ${reset_ns}n {vdd} [expr {$reset_ns + 0.05}]n 0)\n"
    append text [bench_inverter rst rst_n rst_src]

    # device under test, lines loaded as the selector and the slot muxes load them
    set lines ""
    for {set k 0} {$k < 16} {incr k} { append lines " sel$k" }
    append text "Xdut g0 g1 g2 g3 m0 m1 m2 m3 $clock rst_n c c c c c c c c c c c c c c c c\n"
    append text "+$lines mx0 mxb0 mx1 mxb1 mx2 mxb2 mx3 mxb3 vdd 0 pi_retime\n"
    for {set k 0} {$k < 16} {incr k} {
        append text [gate_load sel$k sel$k 1.7]
        append text "Cw_sel$k sel$k 0 4f\n"
    }
    foreach line {mx0 mxb0 mx1 mxb1 mx2 mxb2 mx3 mxb3} {
        append text [gate_load $line $line 1.35]
        append text "Cw_$line $line 0 4f\n"
    }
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
    puts $f "set wr_vecnames"
    puts $f "set wr_singlescale"
    puts $f "wrdata sweep.dat v(ck) v(g0) v(xdut.ckl) v(xdut.a_g0_mn) v(xdut.a_g0_mq) v(xdut.plo1) v(xdut.b_lo1_x)"
    puts $f ".endc"
    puts $f ".end"
    close $f
    return $tests
}

# Launch deck: the chip's own path from the selector output to rank A's input

# reset long enough for the clock driver's corrector to settle in its fast mode
set launch_reset_ns 30.0
set launch_stop_ns 47.0
set launch_flop sg13g2_dfrbp_1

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

proc write_launch_deck {path header netlist root flop} {
    global launch_reset_ns launch_stop_ns launch_flop
    set f [open $path w]
    puts $f "* Code bus launch from clk250"
    puts $f ".include \"$header\""
    puts $f ".include \"$netlist\""
    puts $f $flop
    puts $f "Vdd vdd 0 {vdd}"

    # 1 GHz source behind 50 ohm, then stand-ins for the selector's last two stages
    puts $f "Vsrc src 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)"
    puts $f "Rs src g 50"
    puts $f "XPG h g vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
    puts $f "XNG h g 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u"
    puts $f "Ch h 0 10f"
    puts $f "XPO so h vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"
    puts $f "XNO so h 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u"
    puts $f "Cw_so so 0 3f"

    # data clock driver, its retime copy on the retiming cell
    puts $f "Xdrv so ck ckb ckr rst_n vdd 0 clock_driver"
    puts $f "Cw_ckr ckr 0 8f"

    # lane clock pins as gate loads of the same widths, the balance load and the divider
    # The whole clock load costs this deck about five times its run time.
    puts $f "XLN_ck 0 ck 0 0 sg13_lv_nmos w=15.1u l=0.13u ng=2 as=2.567p ad=2.567p ps=15.78u pd=15.78u"
    puts $f "XLP_ck vdd ck vdd vdd sg13_lv_pmos w=6.3u l=0.13u ng=1 as=2.142p ad=2.142p ps=13.28u pd=13.28u"
    puts $f "Xbal ck vdd 0 clock_balance"
    puts $f "Cw_ck ck 0 15f"
    puts $f "XLN_ckb 0 ckb 0 0 sg13_lv_nmos w=38u l=0.13u ng=4 as=3.23p ad=3.23p ps=19.68u pd=19.68u"
    puts $f "XLP_ckb vdd ckb vdd vdd sg13_lv_pmos w=22.8u l=0.13u ng=3 as=2.584p ad=2.584p ps=15.88u pd=15.88u"
    puts $f "Cw_ckb ckb 0 20f"
    puts $f "Xdiv ck clk250 clk250b vdd 0 clock_divider"
    puts $f "Cw_clk250b clk250b 0 10f"
    puts $f "XLN_clk250b 0 clk250b 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u"
    puts $f "XLP_clk250b vdd clk250b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u"

    # logic flop toggling on every clk250 rise, so the bit steps once per update, each way in turn
    puts $f "Cw_clk250 clk250 0 20f"
    puts $f "Xff g0 g0n clk250 g0n rst_n vdd 0 $launch_flop"
    puts $f "* estimated route from the logic's output to rank A"
    puts $f "Cw_g0 g0 0 30f"
    puts -nonewline $f [device_under_test ckr $launch_reset_ns]

    # Start from power-up, because the operating point with the divider and the toggling flop
    # does not converge at ss. The reset covers the settling.
    puts $f ".option rshunt=1e12"
    puts $f ".options klu"
    puts $f ".tran 5p ${launch_stop_ns}n uic"
    puts $f ".control"
    puts $f "run"
    puts $f "set wr_vecnames"
    puts $f "set wr_singlescale"
    puts $f "wrdata sweep.dat v(ckr) v(g0) v(clk250)"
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

# Lead of each test's bus edge at rank A's input on the rise of the retime clock at its pin,
# with the outcome and delay that resolve found for the test
proc skews {table tests results vdd} {
    set times [column $table time]
    set level [expr {$vdd / 2}]
    set clocks [crossings $times [column $table v(ck)] $level rise]
    set bits [crossings $times [column $table v(g0)] $level rise]
    if {[llength $tests] != [llength $results]} { error "[llength $results] results for [llength $tests] tests" }
    set list {}
    foreach test $tests result $results {
        lassign $test edge offset
        lassign $result - outcome parted
        set clock [first_after $clocks [expr {$edge - 200.0}]]
        set bit [first_after $bits [expr {$edge + $offset - 100.0}]]
        if {$clock eq "" || $clock > $edge + 200.0} { error "no retime clock rise at the test at [format %.1f $edge] ps" }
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

# For the launched bus: its arrival at rank A's input after the last rise of the retime clock,
# rank A's setup and hold margins there, and the window of arrivals after the clk250 rise at
# the flop that keeps both margins at least margin ps. Returns the earliest and latest
# arrival, the smallest setup and hold margins, and the window.
proc launch_margins {table start setup hold margin vdd} {
    set times [column $table time]
    set level [expr {$vdd / 2}]
    set clocks [crossings $times [column $table v(ckr)] $level rise]
    set launches [crossings $times [column $table v(clk250)] $level rise]
    set rises [crossings $times [column $table v(g0)] $level rise]
    set falls [crossings $times [column $table v(g0)] $level fall]
    set edges {}
    foreach t [concat $rises $falls] { if {$t >= $start} { lappend edges $t } }
    set risen 0
    set fallen 0
    foreach t $rises { if {$t >= $start} { incr risen } }
    foreach t $falls { if {$t >= $start} { incr fallen } }
    if {$risen == 0 || $fallen == 0} { error "the launched bit does not both rise and fall after [format %.1f $start] ps" }
    set first ""
    foreach t [lsort -real $edges] {
        set previous ""
        foreach c $clocks { if {$c <= $t} { set previous $c } }
        set next [first_after $clocks $t]
        set launch ""
        foreach c $launches { if {$c <= $t} { set launch $c } }
        if {$previous eq "" || $next eq "" || $launch eq ""} {
            error "bus edge at [format %.1f $t] ps without a retime clock rise on each side and a clk250 rise before it"
        }
        set arrival [expr {$t - $previous}]
        set setup_margin [expr {$next - $t - $setup}]
        set hold_margin [expr {$t - $previous - $hold}]
        set after [expr {$t - $launch}]
        set low [expr {$after - ($hold_margin - $margin)}]
        set high [expr {$after + ($setup_margin - $margin)}]
        if {$first eq ""} {
            lassign [list $arrival $arrival $setup_margin $hold_margin $low $high] early late worst_setup worst_hold window_low window_high
            set first $t
            continue
        }
        set early [expr {min($early, $arrival)}]
        set late [expr {max($late, $arrival)}]
        set worst_setup [expr {min($worst_setup, $setup_margin)}]
        set worst_hold [expr {min($worst_hold, $hold_margin)}]
        set window_low [expr {max($window_low, $low)}]
        set window_high [expr {min($window_high, $high)}]
    }
    return [list $early $late $worst_setup $worst_hold $window_low $window_high]
}

# Main

proc run_spice {dir name} {
    file delete -force "$dir/sweep.dat"
    set here [pwd]
    cd $dir
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        cd $here
        error "ngspice failed on $name: $message"
    }
    set log [read [set f [open $name.log r]]]
    close $f
    cd $here
    if {[regexp -nocase {(timestep too small|simulation interrupted|error:)} $log match]} {
        error "ngspice reported on $name: $match"
    }
    file rename -force "$dir/sweep.dat" "$dir/$name.dat"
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
    global clean_ps launch_reset_ns launch_flop
    lassign [requirements $all_skews $clean_ps] setup hold
    set flop [kit_cell "$pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" $launch_flop]
    write_launch_deck "$dir/launch.sp" $header $netlist $root $flop
    puts stderr "retime: launch from clk250"
    run_spice $dir launch
    set start [expr {($launch_reset_ns + 1.0) * 1000.0}]
    set figures [launch_margins [read_table "$dir/launch.dat"] $start $setup $hold 100.0 $vdd]
    report_launch $setup $hold {*}$figures
}

proc report {balance tau left} {
    puts [format "balance_ps = %.3f" $balance]
    puts [format "tau_ps = %.2f" $tau]
    puts [format "time_left_ps = %.1f" $left]
    puts [format "resolution_ratio = %.2f" [expr {$left / $tau}]]
}

proc report_launch {setup hold early late setup_margin hold_margin low high} {
    puts [format "rank_a_setup_ps = %.1f" $setup]
    puts [format "rank_a_hold_ps = %.1f" $hold]
    puts [format "bus_arrival_early_ps = %.1f" $early]
    puts [format "bus_arrival_late_ps = %.1f" $late]
    puts [format "rank_a_setup_margin_ps = %.1f" $setup_margin]
    puts [format "rank_a_hold_margin_ps = %.1f" $hold_margin]
    puts [format "bus_window_low_ps = %.1f" $low]
    puts [format "bus_window_high_ps = %.1f" $high]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {run_sweep} message]} {
        puts stderr "retime: $message"
        exit 1
    }
}
