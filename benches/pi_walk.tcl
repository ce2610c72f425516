#!/usr/bin/env tclsh
# Interpolator code walk bench
source [file join [file dirname [info script]] .. scripts lanelib.tcl]

set period 1000.0
set step [expr {$period / 32.0}]

# Code of a selector input index and the slot mux bits
proc code_from_lines {index mux} {
    set slot [expr {$index / 4}]
    set window [expr {$slot + 4 * [lindex $mux $slot]}]
    return [expr {4 * $window + $index % 4}]
}

# Code walk, the code of each clk250 cycle from the first step after reset: every code once,
# up from code 0 and round to it again
proc walk_codes {} {
    set codes {0}
    for {set i 1} {$i <= 32} {incr i} { lappend codes [expr {$i % 32}] }
    return $codes
}

# A bus change must reach the clock within this time. Each code makes four edges, one clk250
# cycle of the output, and its first two are not measured, because after a window move the
# output settles over about three periods.
set latency_max_ns 4.5
set code_edges 4
set skip_edges 2

# Run length: the first clk250 fall after the reset, 31 more cycles with a step in each, the
# last code's latency and edges, and a period for the complement of its last edge
proc walk_stop_ns {} {
    global reset_ns latency_max_ns skip_edges
    set cycles [expr {[llength [walk_codes]] - 2}]
    set stop [expr {$reset_ns + 4.15 + 4.04 * $cycles + $latency_max_ns + $skip_edges + 2.0 + 0.6}]
    return [format %.1f $stop]
}

# Shift walk, the code of each clk250 cycle from the first rise after reset
proc shift_codes {} {
    set codes {0}
    # forced UP through all eight window moves, then forced DN back through them
    for {set i 1} {$i <= 32} {incr i} { lappend codes [expr {$i % 32}] }
    for {set i 1} {$i <= 32} {incr i} { lappend codes [expr {(32 - $i) % 32}] }
    # dither across the boundary from window 0 to window 1
    lappend codes 1 2 3
    for {set i 0} {$i < 8} {incr i} { lappend codes 4 3 }
    lappend codes 3 3
    return $codes
}

set reset_ns 30.0

# Deck

# Walk bus generator, a behavioural state machine of master-slave latches on clk250. It stands
# for the logic, so it is built from B sources: one XSPICE instance in the deck, even one with
# nothing connected, doubled the walk's Newton iterations. The state is the bus itself (Gray
# code and slot mux bits), so every bus line moves once at most in a step, and the window
# moves where the code is 3 modulo 4, an odd parity with g0 low. Each state bit
# steps on the clk250 fall, half a cycle from the rises, and takes its reset value while rst_n
# is low. After the walk has come round to code 0 it holds there.
proc walk_generator {clock rst_n} {
    set vdd $lane::vdd
    set width [format %.4f [expr {0.025 * $vdd}]]
    set text ".func walk_at(x, t) {0.5 * (1 + tanh((x - t) / $width))}\n"
    append text ".func walk_hi(x) {walk_at(x, [expr {0.5 * $vdd}])}\n"
    append text ".func walk_xor(a, b) {a + b - 2 * a * b}\n"
    foreach bit {g0 g1 g2 g3 m0 m1 m2 m3 run done} {
        set level($bit) "walk_hi(v(walk_$bit))"
    }

    # next state, levels as fractions of one
    append text "Bwalk_p walk_p 0 V=walk_xor(walk_xor($level(g0), $level(g1)), walk_xor($level(g2), $level(g3)))\n"
    set zero "(1 - $level(g0)) * (1 - $level(g1)) * (1 - $level(g2)) * (1 - $level(g3)) * $level(m3)"
    append text "Bwalk_hold walk_hold 0 V=$level(done) + $level(run) * $zero - $level(done) * $level(run) * $zero\n"
    append text "Bwalk_e walk_e 0 V=v(walk_p) * (1 - $level(g0))\n"
    set next(g0) "1 - walk_xor($level(g0), v(walk_p))"
    set next(g1) "walk_xor($level(g1), v(walk_p) * $level(g0))"
    set next(g2) "walk_xor($level(g2), v(walk_p) * (1 - $level(g0)) * $level(g1))"
    set next(g3) "walk_xor($level(g3), v(walk_p) * (1 - $level(g0)) * (1 - $level(g1)))"
    set next(m0) "v(walk_e) * (1 - $level(m3)) + (1 - v(walk_e)) * $level(m0)"
    foreach bit {m1 m2 m3} previous {m0 m1 m2} {
        set next($bit) "v(walk_e) * $level($previous) + (1 - v(walk_e)) * $level($bit)"
    }
    foreach bit {g0 g1 g2 g3 m0 m1 m2 m3} {
        append text "Bwalk_d_$bit walk_d_$bit 0 V=$vdd * (v(walk_hold) * $level($bit) + (1 - v(walk_hold)) * ($next($bit)))\n"
    }
    append text "Bwalk_d_run walk_d_run 0 V=$vdd\n"
    append text "Bwalk_d_done walk_d_done 0 V=$vdd * v(walk_hold)\n"

    # Latch each bit, master open while clk250 is high and slave while it is low, each
    # holding by its own keeper when closed. Reset sets both.
    set reset_state [dict create g0 0 g1 0 g2 0 g3 0 m0 0 m1 0 m2 0 m3 1 run 0 done 0]
    set reset "(1 - walk_hi(v($rst_n)))"
    set open(master) "walk_at(v($clock), [expr {0.7 * $vdd}])"
    set open(slave) "(1 - walk_at(v($clock), [expr {0.3 * $vdd}]))"
    foreach bit {g0 g1 g2 g3 m0 m1 m2 m3 run done} {
        set r [expr {[dict get $reset_state $bit] * $vdd}]
        foreach stage {master slave} node [list walk_${bit}_m walk_$bit] input [list walk_d_$bit walk_${bit}_m] {
            set track "$open($stage) * (v($input) - v($node))"
            set keep "(1 - $open($stage)) * ($vdd * walk_hi(v($node)) - v($node))"
            append text "B$node 0 $node I=0.33m * ((1 - $reset) * ($track + $keep) + $reset * ($r - v($node)))\n"
            append text "C$node $node 0 10f\n"
        }
    }
    return $text
}

# Walk bus: the generator drives the bench inverters' inputs with the complement of each bit
proc walk_launch {clock rst_n} {
    global bus_pins
    set text [walk_generator $clock $rst_n]
    foreach pin $bus_pins {
        append text "Bwalk_src_$pin ${pin}_src 0 V=$lane::vdd - v(walk_$pin)\n"
        append text "XP$pin $pin ${pin}_src vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
        append text "XN$pin $pin ${pin}_src 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u\n"
    }
    return $text
}

# Gate load of a group of clock pins, in fingers of at most 10 um
proc pin_load {name node wn wp} {
    set text ""
    foreach {type width body rail} [list nmos $wn 0 0 pmos $wp vdd vdd] {
        set fingers [expr {int(ceil($width / 10.0))}]
        set area [format %.3f [expr {$width * 0.34 / $fingers}]]
        set perim [format %.2f [expr {2 * ($width + 0.34 * $fingers) / $fingers}]]
        set prefix [expr {$type eq "nmos" ? "XLN" : "XLP"}]
        append text "$prefix$name $rail $node $rail $body sg13_lv_$type w=${width}u l=0.13u ng=$fingers as=${area}p ad=${area}p ps=${perim}u pd=${perim}u\n"
    }
    return $text
}

proc write_deck {path mode header netlist root} {
    global reset_ns

    # Cap the transient step at 20 ps. A 40 ps cap moved code steps by up to 11 ps and pulses
    # by up to 18 ps, and at ff the divider missed toggles. PI_WALK_STEP_CAP_PS overrides the
    # cap for a comparison of caps.
    set step_cap_ps 20
    if {[info exists ::env(PI_WALK_STEP_CAP_PS)]} { set step_cap_ps $::env(PI_WALK_STEP_CAP_PS) }
    if {![string is double -strict $step_cap_ps] || $step_cap_ps <= 0} {
        error "step cap '$step_cap_ps' is not a positive number of ps"
    }

    if {$mode eq "shift"} {
        # Allow each cycle a code's step, and a cycle for the first rise after reset.
        set stop [format %.1f [expr {$reset_ns + 4.1 * ([llength [shift_codes]] + 2)}]]
    } else {
        set stop [walk_stop_ns]
    }
    set f [open $path w]
    puts $f "* Interpolator code walk, $mode"
    puts $f ".include \"$header\""
    puts $f ".include \"$netlist\""
    puts $f ".include \"$root/blocks/interpolator.spice\""
    puts $f ".include \"$root/blocks/clock_load.spice\""
    if {$mode eq "shift"} {
        set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        puts $f ".include \"$pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\""
    }
    puts $f "Vdd vdd 0 pwl(0 0 0.5n {vdd})"

    # Drive the lane's smooth bench phases behind 50 ohm (source nodes ps0 to ps7), so the
    # delay table holds for the lane's edges and no PULSE corner cuts the time step.
    set lane::vdd [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) : 1.2}]
    puts -nonewline $f [string map {" phs" " ps"} [lane::phases ph]]

    # shared phase buffers
    for {set k 0} {$k < 8} {incr k} {
        puts $f "XPB$k ph$k pb$k vdd 0 phase_buffer"
        puts $f "Cw_pb$k pb$k 0 12f"
    }

    # data interpolator
    puts $f "Xdut pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 g0 g1 g2 g3 m0 m1 m2 m3 rst_n en enq_d ck ckb vdd 0 interpolator"

    # code bus enable, active low, from the divider, and the data interpolator's latched copy for
    # the edge one
    # estimated wire loads: divider to the data interpolator, 150 um, and between the interpolators, 100 um
    puts $f "Cw_en en 0 20f"
    puts $f "Cw_enq_d enq_d 0 12f"

    if {$mode eq "shift"} {
        # The whole clock load costs the 390 ns shift walk about three times its run time, so
        # CKD carries the real divider for clk250 and the balance load, CKE and CKEB their own
        # slicers, and the slicer and deserialiser pins on CKD and CKDB stand as gate loads of
        # the same widths.
        puts -nonewline $f [pin_load ck ck 12 5]
        puts -nonewline $f [pin_load ckb ckb 38 23]
        puts $f "Cw_ck ck 0 15f"
        puts $f "Cw_ckb ckb 0 20f"
        puts $f "Xbal ck vdd 0 clock_balance"
        puts $f "Xdiv ck clk250 clk250b en vdd 0 clock_divider"
        puts $f "Cw_clk250b clk250b 0 10f"
        puts -nonewline $f [pin_load clk250b clk250b 8 8]
        puts $f "Cl_clk250 clk250 0 20f"
    } else {
    # the lane's slicer, capture and divider pins, slicer inputs at the CTLE's output common
    # mode behind its load resistor and 10 mV apart so that every slicer resolves
    puts $f "Vsp sp_src 0 0.925"
    puts $f "Vsn sn_src 0 0.915"
    puts $f "XRsp sp_src sp 0 rppd w=2u l=5.3u b=0"
    puts $f "XRsn sn_src sn 0 rppd w=2u l=5.3u b=0"
    set words {}
    foreach group {den don een eon} {
        for {set i 0} {$i < 4} {incr i} { lappend words $group$i }
    }
    puts $f "Vddd vddd 0 pwl(0 0 0.5n {vdd})"
    puts $f "Xload sp sn ck ckb cke ckeb $words clk250 en vddd 0 clock_load"
    foreach word [concat $words clk250] { puts $f "Cl_$word $word 0 5f" }
    }

    # edge interpolator on the phases rotated by two, same bus
    puts $f "Xedge pb2 pb3 pb4 pb5 pb6 pb7 pb0 pb1 g0 g1 g2 g3 m0 m1 m2 m3 rst_n enq_d enq_e cke ckeb vdd 0 interpolator"
    if {$mode eq "shift"} {
        # CKE and CKEB on the clock load's edge slicers and wires, slicer inputs at the CTLE's
        # output common mode behind its load resistor and 10 mV apart
        puts $f "Vsp sp_src 0 0.925"
        puts $f "Vsn sn_src 0 0.915"
        puts $f "XRsp sp_src sp 0 rppd w=2u l=5.3u b=0"
        puts $f "XRsn sn_src sn 0 rppd w=2u l=5.3u b=0"
        puts $f "Xsee sp sn cke qee qeeb vdd 0 strongarm"
        puts $f "Xseo sp sn ckeb qeo qeob vdd 0 strongarm"
        puts $f "Cw_cke cke 0 10f"
        puts $f "Cw_ckeb ckeb 0 10f"
        foreach node {qee qeeb qeo qeob} { puts $f "Cl_$node $node 0 5f" }
    }

    if {$mode eq "shift"} {
        # Launch one code per clk250 cycle through bench flops, because the logic never steps
        # faster and a single step at that rate gives a longer period than a faster bus did.
        set states [file join [file dirname $path] launch_states.txt]
        lane::launch_states $states [shift_codes]
        puts -nonewline $f [lane::launch_bus $states clk250 rst_n vdd [list $::bus_pins]]
    } else {
        # Launch one code per clk250 cycle through bench inverters. The walk measures the
        # interpolator, so the logic's flops and clock tree are left out.
        puts -nonewline $f [walk_launch clk250 rst_n]
    }
    # reset held 30 ns, as long as the clock driver's corrector needs to settle in its fast mode
    puts $f "Vrst rst_src 0 pwl(0 {vdd} 30n {vdd} 30.05n 0)"
    puts $f "XPrst rst_n rst_src vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"
    puts $f "XNrst rst_n rst_src 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"

    set vectors "v(ps0) v(ck) v(ckb) v(cke) v(ckeb) v(en) v(enq_d)"
    set instances xdut
    if {$mode eq "inl"} {
        append vectors " v(enq_e)"
        lappend instances xedge
    }
    foreach x $instances {
        if {$mode eq "inl"} { append vectors " v($x.c0)" }
        for {set k 0} {$k < 16} {incr k} { append vectors " v($x.sel$k)" }
        for {set s 0} {$s < 4} {incr s} { append vectors " v($x.mx$s) v($x.mxb$s)" }
    }
    if {$mode eq "inl"} {
        foreach x $instances {
            foreach node $::dcc_nodes { append vectors " v($x.xd.$node)" }
        }
        append vectors " v(clk250) v(rst_n)"
        foreach node $::bus_pins { append vectors " v($node)" }
    } else {
        for {set k 0} {$k < 16} {incr k} { append vectors " v(xdut.c$k)" }
        append vectors " v(clk250) v(rst_n)"
        foreach node [concat $::launch_nodes $::bus_pins] { append vectors " v($node)" }
    }
    # Start from zero with the supplies ramped, because the dynamic nodes of the retiming cell,
    # the divider and the deserialisers leave no operating point at ss. The 30 ns reset
    # settles the corrector from there.
    puts $f ".options klu"
    puts $f ".save $vectors i(Vdd)"
    puts $f ".tran 20p ${stop}n 0 ${step_cap_ps}p uic"
    puts $f ".control"
    puts $f "run"
    puts $f "rusage all"
    puts $f "meas tran supply_current avg i(Vdd) from=31n to=${stop}n"
    puts $f "set wr_vecnames"
    puts $f "set wr_singlescale"
    puts $f "wrdata walk.dat $vectors"
    puts $f ".endc"
    puts $f ".end"
    close $f
    return $stop
}

# clock driver nodes that the lane presets
set dcc_nodes {avg_t1 avg_c1 avg_t avg_c trim}

# code bus pins in launch order, and the launch flops' inputs
set bus_pins {g0 g1 g2 g3 m0 m1 m2 m3}
set launch_nodes {launch_d0 launch_d1 launch_d2 launch_d3 launch_d4 launch_d5 launch_d6 launch_d7}

# Waveform analysis

proc read_table {path} {
    set f [open $path r]
    set names [regexp -all -inline {\S+} [gets $f]]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        error "$path: no column header"
    }
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    set rows 0
    while {[gets $f line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != [llength $names]} {
            error "$path: row [expr {$rows + 1}] has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} { error "$path: bad number $value" }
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

proc value_at {times values t} {
    set lo 0
    set hi [expr {[llength $times] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    return [lindex $values $lo]
}

proc last_before {list t} {
    set found ""
    foreach x $list {
        if {$x >= $t} break
        set found $x
    }
    return $found
}

# Delay from the selector input to the clock output, in the 8 ns of code 0 before the bus
# first moves at until (ps)
proc path_delay {table level clock instance until} {
    set times [column $table time]
    set c0 [crossings $times [column $table v($instance.c0)] $level rise]
    set delays {}
    foreach t [crossings $times [column $table $clock] $level rise] {
        if {$t < $until - 8000.0 || $t >= $until} continue
        set r [last_before $c0 $t]
        if {$r ne ""} { lappend delays [expr {$t - $r}] }
    }
    if {[llength $delays] < 3} { error "$instance: no steady clock before the walk" }
    set delays [lsort -real $delays]
    return [lindex $delays [expr {[llength $delays] / 2}]]
}

# Delay from P0 to selector input 0, in the 8 ns of code 0 before the bus first moves
proc input_delay {table level instance until} {
    set times [column $table time]
    set p0 [crossings $times [column $table v(ps0)] $level rise]
    set delays {}
    foreach t [crossings $times [column $table v($instance.c0)] $level rise] {
        if {$t < $until - 8000.0 || $t >= $until} continue
        set r [last_before $p0 $t]
        if {$r ne ""} { lappend delays [expr {$t - $r}] }
    }
    if {[llength $delays] < 3} { error "$instance: no steady selector input before the walk" }
    set delays [lsort -real $delays]
    return [lindex $delays [expr {[llength $delays] / 2}]]
}

# The shift deck ramps its supply from zero, so the selects hold code 0 only once the reset
# has acted. Edges sampled before then are not decoded.
set selects_valid_ps 10000.0

# Decode the code that produced each rising edge of a clock from the select lines, sampled
# at the rise of the selector input that made the edge.
proc edge_codes {table level clock instance until} {
    set times [column $table time]
    set delay [path_delay $table $level $clock $instance $until]
    set edges {}
    foreach t [crossings $times [column $table $clock] $level rise] {
        set sample [expr {$t - $delay}]
        # Skip edges of the supply ramp, and in the shift walk those before the reset set the selects
        if {$sample < [lindex $times 0] || $t < 1000.0} continue
        if {$sample < [lindex $times 0] + $::selects_valid_ps} continue
        set high {}
        for {set k 0} {$k < 16} {incr k} {
            if {[value_at $times [column $table v($instance.sel$k)] $sample] > $level} { lappend high $k }
        }
        if {[llength $high] != 1} {
            error "$instance: at [format %.1f $sample] ps the select lines are not one-hot: $high"
        }
        set mux {}
        for {set s 0} {$s < 4} {incr s} {
            lappend mux [expr {[value_at $times [column $table v($instance.mx$s)] $sample] > $level}]
        }
        lappend edges [list $t [code_from_lines [lindex $high 0] $mux] $sample]
    }
    return $edges
}

proc wrap {x} {
    global period
    while {$x > $period / 2} { set x [expr {$x - $period}] }
    while {$x <= -$period / 2} { set x [expr {$x + $period}] }
    return $x
}

# Bus changes of the walk from the pins, as a list of {time code}, the time (ps) that of the
# last line to move. After the reset the bus must show codes(0), then step to each later code
# in turn, one step in each clk250 cycle and every line clear of the clk250 rises by guard.
proc bus_events {table level codes {guard 1500.0}} {
    global bus_pins
    set times [column $table time]
    set vdd [expr {2.0 * $level}]
    set rises [crossings $times [column $table v(clk250)] $level rise]
    set release [lindex [crossings $times [column $table v(rst_n)] $level rise] 0]
    if {$release eq ""} { error "bus: reset is never released" }

    # Code on the pins at one time, every line at a rail
    set read_code {{table times vdd t} {
        set bits {}
        foreach pin $::bus_pins {
            set v [value_at $times [column $table v($pin)] $t]
            if {$v > 0.2 * $vdd && $v < 0.8 * $vdd} {
                error [format "bus: %s is at %.3f V at %.1f ps" $pin $v $t]
            }
            lappend bits [expr {$v > 0.5 * $vdd}]
        }
        return [lane::code_of_bits $bits]
    }}
    set code [apply $read_code $table $times $vdd $release]
    if {$code != [lindex $codes 0]} { error "bus: code $code at the reset's release, expected [lindex $codes 0]" }

    # Group the line moves after the release by clk250 cycle
    set moves {}
    set margin 1e9
    foreach pin $bus_pins {
        foreach t [crossings $times [column $table v($pin)] $level both] {
            if {$t <= $release} continue
            foreach r $rises {
                if {abs($t - $r) < $guard} {
                    error [format "bus: %s moved at %.1f ps, %.1f ps from the clk250 rise at %.1f ps" \
                        $pin $t [expr {abs($t - $r)}] $r]
                }
                set margin [expr {min($margin, abs($t - $r))}]
            }
            set cycle [llength [lmap r $rises {if {$r < $t} {set r} else continue}]]
            if {[dict exists $moves $cycle $pin]} {
                error [format "bus: %s moved twice in the clk250 cycle before %.1f ps" $pin $t]
            }
            dict set moves $cycle $pin $t
        }
    }

    # One step a cycle, in the order of the codes
    set events {}
    set last_cycle ""
    set end [lindex $times end]
    foreach cycle [lsort -integer [dict keys $moves]] {
        set t [tcl::mathfunc::max {*}[dict values [dict get $moves $cycle]]]
        set from [lindex $rises [expr {$cycle - 1}]]
        if {$from eq ""} { error [format "bus: moved at %.1f ps, before the first clk250 rise" $t] }
        set to [lindex $rises $cycle]
        if {$to eq ""} { set to $end }
        set code [apply $read_code $table $times $vdd [expr {$to - 1.0}]]
        set expected [lindex $codes [expr {[llength $events] + 1}]]
        if {$expected eq ""} { error [format "bus: moved to code %d at %.1f ps, after the last code" $code $t] }
        if {$code != $expected} {
            error [format "bus: code %d in the clk250 cycle from %.1f ps, expected %d" $code $from $expected]
        }
        if {$last_cycle ne "" && $cycle != $last_cycle + 1} {
            error [format "bus: held code %d for %d clk250 cycles" [lindex $events end 1] [expr {$cycle - $last_cycle}]]
        }
        lappend events [list $t $code [expr {$t - $from}]]
        set last_cycle $cycle
    }
    if {[llength $events] != [llength $codes] - 1} {
        error "bus: [llength $events] of [expr {[llength $codes] - 1}] code changes before the run ended"
    }
    return [dict create events [lmap e $events {lrange $e 0 1}] margin_ps $margin \
        delay_min_ps [tcl::mathfunc::min {*}[lmap e $events {lindex $e 2}]] \
        delay_max_ps [tcl::mathfunc::max {*}[lmap e $events {lindex $e 2}]]]
}

# Steady edges of each code, and the latency from each bus change to its code's first edge.
# From the initial code on, the clock must show the codes of the bus changes in their order,
# each first within latency_max_ns of its change. The edges of each code after its first
# skip_edges and up to its code_edges-th are steady, so the last code, which runs on to the
# end, weighs no more than the others.
proc steady_edges {edges initial events} {
    global latency_max_ns skip_edges code_edges
    set index -1
    set code $initial
    set latencies {}
    foreach edge $edges {
        lassign $edge te ce sample
        if {$ce == $code} {
            if {$index >= 0} { lappend runs($index) $te }
            continue
        }
        set next [lindex $events [expr {$index + 1}]]
        if {$next eq "" || $ce != [lindex $next 1]} {
            set wanted [expr {$next eq "" ? $code : "$code or [lindex $next 1]"}]
            error [format "at %.1f ps the selects show code %d, expected %s" $te $ce $wanted]
        }
        set latency [expr {$te - [lindex $next 0]}]
        if {$sample < [lindex $next 0] || $latency > $latency_max_ns * 1000.0} {
            error [format "code %d reached the clock %.1f ps after its bus change" $ce $latency]
        }
        incr index
        set code $ce
        set runs($index) [list $te]
        lappend latencies $latency
    }
    set steady [dict create]
    for {set i 0} {$i < [llength $events]} {incr i} {
        set code [lindex $events $i 1]
        if {![info exists runs($i)]} { error "code $code never reached the clock" }
        set list [lrange $runs($i) $skip_edges [expr {$code_edges - 1}]]
        if {[llength $list] == 0} { error "code $code has no steady edge" }
        dict set steady $code $list
    }
    for {set c 0} {$c < 32} {incr c} {
        if {![dict exists $steady $c]} { error "code $c is not in the walk" }
    }
    return [list $steady $latencies]
}

# INL, steps and duty of one interpolator, as a dict of figures
proc measure_walk {table level initial events clock clockb instance {reference {}}} {
    global period step
    set times [column $table time]
    set p0 [crossings $times [column $table v(ps0)] $level rise]
    set until [lindex $events 0 0]
    set edges [edge_codes $table $level $clock $instance $until]
    lassign [steady_edges $edges $initial $events] steady latencies

    # Delay of the last steady edge from the P0 edge before it
    set raw {}
    for {set c 0} {$c < 32} {incr c} {
        set t [lindex [dict get $steady $c] end]
        set ref [last_before $p0 $t]
        if {$ref eq ""} { error "no P0 edge before code $c" }
        lappend raw [expr {$t - $ref}]
    }

    # Unwrap against the code-0 delay, or against a reference code-0 delay and offset. The whole
    # path can be longer than a period, so code 0 is placed by its two halves, each shorter than
    # one: P0 to the selector input, and the selector input to the clock.
    set d0 [lindex $raw 0]
    if {$reference eq ""} {
        set estimate [expr {[input_delay $table $level $instance $until] + [path_delay $table $level $clock $instance $until]}]
        set d0 [expr {$d0 + $period * round(($estimate - $d0) / $period)}]
    } else {
        lassign $reference ref_d0 offset
        set d0 [expr {$ref_d0 + $offset + [wrap [expr {$d0 - $ref_d0 - $offset}]]}]
    }
    set delay {}
    for {set c 0} {$c < 32} {incr c} {
        set ideal [expr {$c * $step}]
        lappend delay [expr {$d0 + $ideal + [wrap [expr {[lindex $raw $c] - [lindex $raw 0] - $ideal}]]}]
    }

    # INL against the least-squares line
    set n 32.0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    for {set c 0} {$c < 32} {incr c} {
        set y [lindex $delay $c]
        set sx [expr {$sx + $c}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $c * $c}]
        set sxy [expr {$sxy + $c * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    set inl {}
    set inl_max 0.0
    for {set c 0} {$c < 32} {incr c} {
        set e [expr {[lindex $delay $c] - $offset - $slope * $c}]
        lappend inl $e
        if {abs($e) > $inl_max} { set inl_max [expr {abs($e)}] }
    }

    # Steps, the wrap from code 31 to code 0 included
    set step_min 1e9
    set step_max -1e9
    for {set c 0} {$c < 32} {incr c} {
        if {$c < 31} {
            set d [expr {[lindex $delay [expr {$c + 1}]] - [lindex $delay $c]}]
        } else {
            set d [expr {[lindex $delay 0] + $period - [lindex $delay 31]}]
        }
        if {$d < $step_min} { set step_min $d }
        if {$d > $step_max} { set step_max $d }
    }
    set skew 0.0
    for {set c 0} {$c < 32} {incr c} {
        set e [expr {abs([lindex $inl [expr {($c + 8) % 32}]] - [lindex $inl $c])}]
        if {$e > $skew} { set skew $e }
    }

    # Duty cycles over steady cycles
    set fall [crossings $times [column $table $clock] $level fall]
    set b_rise [crossings $times [column $table $clockb] $level rise]
    set b_fall [crossings $times [column $table $clockb] $level fall]
    set duty {}
    set duty_b {}
    dict for {code list} $steady {
        foreach r0 [lrange $list 0 end-1] r1 [lrange $list 1 end] {
            set cycle [expr {$r1 - $r0}]
            set f [first_after $fall $r0]
            set br [first_after $b_rise $r0]
            if {$f eq "" || $br eq "" || $f > $r1 || $br > $r1} continue
            set bf [first_after $b_fall $br]
            if {$bf eq ""} continue
            lappend duty [expr {100.0 * ($f - $r0) / $cycle}]
            lappend duty_b [expr {100.0 * ($bf - $br) / $cycle}]
        }
    }
    if {[llength $duty] == 0} { error "$instance: no steady cycle for the duty cycle" }

    # Half-rate phase error, the complement's rise less the true rise less half a period.
    # The figure is the per-code mean of largest magnitude, sign kept, so the worst code. The
    # last edge of a code is left out, as for the duty, because the next code is decoded in its
    # high phase and moved its fall and the complement's rise by up to 3 ps.
    set half_worst ""
    dict for {code list} $steady {
        set errors {}
        foreach r0 [lrange $list 0 end-1] {
            set br [first_after $b_rise $r0]
            if {$br eq "" || $br - $r0 >= $period} continue
            lappend errors [expr {$br - $r0 - $period / 2.0}]
        }
        if {[llength $errors] == 0} { error "$instance: code $code has no complement rise within its steady edges" }
        set m [mean $errors]
        if {$half_worst eq "" || abs($m) > abs($half_worst)} { set half_worst $m }
    }

    set figures [dict create inl_ps $inl_max min_step_ps $step_min max_step_ps $step_max \
        skew_ps $skew slope_ps $slope duty_pct [mean $duty] duty_b_pct [mean $duty_b] \
        half_phase_ps $half_worst latency_min_ps [tcl::mathfunc::min {*}$latencies] \
        latency_max_ps [tcl::mathfunc::max {*}$latencies] delay $delay inl $inl]
    return $figures
}

# Mean of a node over the last whole output period
proc settled_value {table name} {
    global period
    set times [column $table time]
    set values [column $table $name]
    set end [lindex $times end]
    set from [expr {$end - $period}]
    if {$from < [lindex $times 0]} { error "run shorter than one period" }
    set area 0.0
    set t0 ""
    foreach t $times v $values {
        # ngspice repeats a time point at a breakpoint, which adds no area
        if {$t0 ne "" && $t > $from && $t > $t0} {
            set ta [expr {max($t0, $from)}]
            set va [expr {$v0 + ($v - $v0) * ($ta - $t0) / ($t - $t0)}]
            set area [expr {$area + 0.5 * ($va + $v) * ($t - $ta)}]
        }
        set t0 $t
        set v0 $v
    }
    return [expr {$area / $period}]
}

proc print_walk {figures prefix} {
    foreach name {inl_ps min_step_ps max_step_ps skew_ps} {
        puts [format "%s%s = %.2f" $prefix $name [dict get $figures $name]]
    }
    puts [format "%sslope_ps = %.3f" $prefix [dict get $figures slope_ps]]
    for {set c 0} {$c < 32} {incr c} {
        puts [format "%sdelay_c%02d_ps = %.1f" $prefix $c [lindex [dict get $figures delay] $c]]
    }
    for {set c 0} {$c < 32} {incr c} {
        puts [format "%sinl_c%02d_ps = %.2f" $prefix $c [lindex [dict get $figures inl] $c]]
    }
}

proc analyse_inl {table level} {
    global dcc_nodes
    set codes [walk_codes]
    set bus [bus_events $table $level $codes]
    set events [dict get $bus events]
    set data [measure_walk $table $level [lindex $codes 0] $events v(ck) v(ckb) xdut]

    # The edge clock runs eight codes after the data clock; 250 ps is only the unwrap's guess,
    # since its driver's lighter load brings it about 200 ps after.
    set d0 [lindex [dict get $data delay] 0]
    set edge [measure_walk $table $level [lindex $codes 0] $events v(cke) v(ckeb) xedge [list $d0 250.0]]

    set settled {}
    foreach {driver instance} {d xdut e xedge} {
        foreach node $dcc_nodes {
            lappend settled "dcc_${driver}_${node}_v" [settled_value $table v($instance.xd.$node)]
        }
    }

    puts "pi_walk: INL is taken against the least-squares line, from steady edges only"
    print_walk $data ""
    print_walk $edge "edge_"
    puts [format "duty_ckd_pct = %.2f" [dict get $data duty_pct]]
    puts [format "duty_ckdb_pct = %.2f" [dict get $data duty_b_pct]]
    puts [format "duty_cke_pct = %.2f" [dict get $edge duty_pct]]
    puts [format "duty_ckeb_pct = %.2f" [dict get $edge duty_b_pct]]
    puts [format "half_phase_ckd_ps = %.2f" [dict get $data half_phase_ps]]
    puts [format "half_phase_cke_ps = %.2f" [dict get $edge half_phase_ps]]
    foreach {name value} $settled {
        puts [format "%s = %.5f" $name $value]
    }
    puts [format "bus_delay_min_ps = %.1f" [dict get $bus delay_min_ps]]
    puts [format "bus_delay_max_ps = %.1f" [dict get $bus delay_max_ps]]
    puts [format "bus_rise_margin_ps = %.1f" [dict get $bus margin_ps]]
    foreach {prefix figures} [list "" $data "edge_" $edge] {
        puts [format "%slatency_min_ps = %.1f" $prefix [dict get $figures latency_min_ps]]
        puts [format "%slatency_max_ps = %.1f" $prefix [dict get $figures latency_max_ps]]
    }
}

proc first_after {list t} {
    foreach x $list {
        if {$x > $t} { return $x }
    }
    return ""
}

proc mean {list} {
    set sum 0.0
    foreach x $list { set sum [expr {$sum + $x}] }
    return [expr {$sum / [llength $list]}]
}

proc analyse_shift {table level start until} {
    set times [column $table time]
    set edges [edge_codes $table $level v(ck) xdut $until]

    # Codes seen after the bus starts moving
    set codes {}
    set jump_max 0
    set previous ""
    foreach edge $edges {
        lassign $edge t code
        if {$t < $start} { set previous $code; continue }
        if {$code ni $codes} { lappend codes $code }
        if {$previous ne ""} {
            set jump [expr {abs([wrap_code [expr {$code - $previous}]])}]
            if {$jump > $jump_max} { set jump_max $jump }
        }
        set previous $code
    }

    # Periods from rise to rise and pulses between crossings, of every output
    foreach output {ckd ckdb cke ckeb} clock {v(ck) v(ckb) v(cke) v(ckeb)} {
        set values [column $table $clock]
        set periods {}
        set r_prev ""
        foreach r [crossings $times $values $level rise] {
            if {$r < $start} continue
            if {$r_prev ne ""} { lappend periods [expr {$r - $r_prev}] }
            set r_prev $r
        }
        if {[llength $periods] == 0} { error "no $output cycles after the start" }
        set pulses {}
        set t_prev ""
        foreach t [crossings $times $values $level both] {
            if {$t >= $start && $t_prev ne ""} { lappend pulses [expr {$t - $t_prev}] }
            if {$t >= $start} { set t_prev $t }
        }
        set output_period_max($output) [tcl::mathfunc::max {*}$periods]
        set output_period_min($output) [tcl::mathfunc::min {*}$periods]
        set output_pulse_min($output) [tcl::mathfunc::min {*}$pulses]
    }
    set period_max $output_period_max(ckd)
    set period_min $output_period_min(ckd)
    set pulse_min [expr {min($output_pulse_min(ckd), $output_pulse_min(ckdb))}]

    # Time line moves from the last rise of the clock selected before them
    set moves(sel) {}
    set moves(mux) {}
    set lines {}
    for {set k 0} {$k < 16} {incr k} { lappend lines sel v(xdut.sel$k) }
    for {set s 0} {$s < 4} {incr s} { lappend lines mux v(xdut.mx$s) mux v(xdut.mxb$s) }
    foreach {kind name} $lines {
        foreach t [crossings $times [column $table $name] $level both] {
            if {$t < $start} continue
            set edge ""
            foreach e $edges {
                if {[lindex $e 2] >= $t} break
                set edge $e
            }
            if {$edge eq ""} continue
            set index [expr {[lindex $edge 1] % 16}]
            if {![info exists rise_of($index)]} {
                set rise_of($index) [crossings $times [column $table v(xdut.c$index)] $level rise]
            }
            set clock_rise [last_before $rise_of($index) $t]
            if {$clock_rise eq ""} continue
            lappend moves($kind) [expr {$t - $clock_rise}]
        }
    }
    if {[llength $moves(sel)] == 0 || [llength $moves(mux)] == 0} { error "no select or mux line moved" }

    puts [format "period_max_ps = %.2f" $period_max]
    puts [format "period_min_ps = %.2f" $period_min]
    puts [format "pulse_min_ps = %.2f" $pulse_min]
    foreach output {ckd ckdb cke ckeb} {
        puts [format "period_max_%s_ps = %.2f" $output $output_period_max($output)]
        puts [format "period_min_%s_ps = %.2f" $output $output_period_min($output)]
        puts [format "pulse_min_%s_ps = %.2f" $output $output_pulse_min($output)]
    }
    set outputs {ckd ckdb cke ckeb}
    puts [format "period_max_all_ps = %.2f" [tcl::mathfunc::max {*}[lmap o $outputs {set output_period_max($o)}]]]
    puts [format "period_min_all_ps = %.2f" [tcl::mathfunc::min {*}[lmap o $outputs {set output_period_min($o)}]]]
    puts [format "pulse_min_all_ps = %.2f" [tcl::mathfunc::min {*}[lmap o $outputs {set output_pulse_min($o)}]]]
    puts [format "sel_move_min_ps = %.2f" [tcl::mathfunc::min {*}$moves(sel)]]
    puts [format "sel_move_max_ps = %.2f" [tcl::mathfunc::max {*}$moves(sel)]]
    puts [format "mux_move_min_ps = %.2f" [tcl::mathfunc::min {*}$moves(mux)]]
    puts [format "mux_move_max_ps = %.2f" [tcl::mathfunc::max {*}$moves(mux)]]
    puts "codes_seen = [llength $codes]"
    puts "code_jump_max = $jump_max"
}

proc wrap_code {d} {
    return [expr {(($d + 16) % 32 + 32) % 32 - 16}]
}

# Transient cost from the ngspice log, as printed by rusage all
proc run_cost {log} {
    set cost {}
    foreach {name label pattern} {
        walk_cpu_s {Transient analysis time} {[0-9.]+(?:[eE][-+]?[0-9]+)?}
        walk_time_points {Accepted timepoints} {[0-9]+}
        walk_rejected_points {Rejected timepoints} {[0-9]+}
        walk_newton_iterations {Transient iterations} {[0-9]+}
    } {
        set matches [regexp -all -inline -line "^$label\\s*=\\s*(\\S+)\\s*\$" $log]
        if {[llength $matches] != 2} {
            error "the ngspice log holds [expr {[llength $matches] / 2}] '$label' lines, expected one"
        }
        set value [lindex $matches 1]
        if {![regexp "^$pattern\$" $value] || ($value <= 0 && $name ne "walk_rejected_points")} {
            error "the ngspice log gives '$label = $value'"
        }
        lappend cost $name $value
    }
    return $cost
}

# Main

proc run_walk {mode} {
    global env
    if {$mode eq "table"} { set mode inl }
    set root [pwd]
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "$root/build/pi_analog/walk_$mode"}]
    file mkdir $dir
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

    # Write the run folder's ngspice init
    set f [open "$dir/.spiceinit" w]
    puts $f "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $f "osdi '$pdk/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi'"
    }
    close $f

    # Simulate
    puts stderr "pi_walk: writing the $mode deck in $dir"
    set stop [write_deck "$dir/walk.sp" $mode $header $netlist $root]
    file delete -force "$dir/walk.dat"
    puts stderr "pi_walk: running ngspice for $stop ns"
    cd $dir
    if {[catch {exec ngspice -b walk.sp > walk.log 2>@1} message]} {
        puts stderr "pi_walk: ngspice failed: $message"
        exit 1
    }
    set log [read [set f [open walk.log r]]]
    close $f
    if {[regexp -nocase {(timestep too small|simulation interrupted|error:)} $log match]} {
        puts stderr "pi_walk: ngspice reported: $match"
        exit 1
    }
    foreach {name value} [run_cost $log] {
        puts "$name = $value"
    }
    if {[regexp {supply_current\s+=\s+(\S+)} $log -> current]} {
        set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.2}]
        puts [format "bench_power_mw = %.3f" [expr {-$current * $vdd * 1e3}]]
    }
    puts stderr "pi_walk: measuring"
    analyse $mode "$dir/walk.dat"
}

proc analyse {mode path} {
    global env
    set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.2}]
    set level [expr {$vdd / 2.0}]
    set table [read_table $path]
    if {$mode eq "inl" || $mode eq "table"} {
        analyse_inl $table $level
    } else {
        set launch [lane::check_launch $table $level [shift_codes] v(clk250) v(rst_n) \
            [lmap node $::launch_nodes {string cat v( $node )}] [list [lmap pin $::bus_pins {string cat v( $pin )}]]]
        set start [expr {[dict get $launch first_step_ps] - 2000.0}]
        analyse_shift $table $level $start [dict get $launch first_step_ps]
        puts "launch_cycles = [dict get $launch cycles]"
        puts "launch_steps = [dict get $launch steps]"
        puts [format "launch_d_margin_ps = %.1f" [dict get $launch d_margin_ps]]
        puts [format "launch_delay_min_ps = %.1f" [dict get $launch delay_min_ps]]
        puts [format "launch_delay_max_ps = %.1f" [dict get $launch delay_max_ps]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set mode [lindex $argv 0]
    # table is the inl walk under the name that the model and lane benches call
    if {$mode ni {inl table shift}} {
        puts stderr "usage: pi_walk.tcl inl|table|shift ?waveform-file?"
        exit 2
    }
    if {[catch {
        if {[llength $argv] > 1} {
            analyse $mode [lindex $argv 1]
        } else {
            lane::cost_on_exit [pwd]
            run_walk $mode
        }
    } message]} {
        puts stderr "pi_walk: $message"
        exit 1
    }
}
