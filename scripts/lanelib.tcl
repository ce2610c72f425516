# Lane deck helpers

namespace eval lane {
    variable ui 500e-12
    variable tx_cm 0.80
    variable tx_swing 0.40
    variable tx_edge 40e-12
    variable phase_edge 50e-12
    variable update 4e-9
    variable vdd 1.2
    variable ramp 0.5e-9
}

# Whether a short deck ran to its end, with or without the transient fallback
proc lane::op_runs {dir deck log} {
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck > $log 2>@1}]
    cd $here
    if {$status} { return 0 }
    set text [lane::read_file [file join $dir $log]]
    foreach pattern {{[Ee]rror[ :]} {simulation interrupted} {Timestep too small} {could not be simulated} {doAnalyses: }} {
        if {[regexp -line $pattern $text]} { return 0 }
    }
    return 1
}

# True when ngspice found the operating point without its transient fallback, which
# drops every .ic
proc lane::op_holds {dir deck log} {
    if {![lane::op_runs $dir $deck $log]} { return 0 }
    return [expr {![string match "*Transient op started*" [lane::read_file [file join $dir $log]]]}]
}

# Fail loudly
proc lane::die {message} {
    puts stderr "lane: $message"
    exit 1
}

proc lane::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        lane::die "environment variable $name is not set"
    }
    return $::env($name)
}

proc lane::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc lane::read_file {path} {
    if {![file exists $path]} { lane::die "missing file $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Write the run folder's ngspice start-up file
proc lane::spiceinit {dir} {
    set kit [file join [lane::env PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set text "set num_threads=1\n"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        append text "osdi '[file join $kit $model.osdi]'\n"
    }
    lane::write_file [file join $dir .spiceinit] $text
}

# Run one deck, keep its log, fail on any ngspice error
proc lane::ngspice {dir deck log} {
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck > $log 2>@1} result]
    cd $here
    set text [lane::read_file [file join $dir $log]]
    if {$status} {
        lane::die "ngspice failed on $deck, see [file join $dir $log]"
    }
    foreach pattern {{[Ee]rror[ :]} {simulation interrupted} {Timestep too small} {doAnalyses: }} {
        if {[regexp -line $pattern $text line]} {
            lane::die "ngspice reported '$line' on $deck"
        }
    }
    return $text
}

proc lane::gray {k} {
    return [expr {$k ^ ($k >> 1)}]
}

# Bus bits for one code: g0..g3 then m0..m3
proc lane::bus_bits {code} {
    set k [expr {$code % 16}]
    set g [lane::gray $k]
    set window [expr {$code / 4}]
    set bits {}
    for {set i 0} {$i < 4} {incr i} { lappend bits [expr {($g >> $i) & 1}] }
    for {set slot 0} {$slot < 4} {incr slot} {
        set held -1
        foreach offset {-1 0 1 2} {
            set phase [expr {($window + $offset + 8) % 8}]
            if {$phase % 4 == $slot} { set held $phase }
        }
        lappend bits [expr {$held >= 4 ? 1 : 0}]
    }
    return $bits
}

# Shortest walk of one code per update, wrapping at 32
proc lane::walk {from to} {
    set up [expr {($to - $from + 32) % 32}]
    set codes [list $from]
    set code $from
    if {$up <= 16} {
        for {set i 0} {$i < $up} {incr i} {
            set code [expr {($code + 1) % 32}]
            lappend codes $code
        }
    } else {
        for {set i 0} {$i < 32 - $up} {incr i} {
            set code [expr {($code + 31) % 32}]
            lappend codes $code
        }
    }
    return $codes
}

# Transmitter bit stream as PWL, open-circuit levels around the common mode
proc lane::pwl_bits {bits t0 ui edge low high} {
    variable ramp
    set first [lindex $bits 0]
    set points "0 0 [format %.4e $ramp] [expr {$first ? $high : $low}]"
    set previous $first
    set n 0
    foreach bit $bits {
        if {$bit != $previous} {
            set time [expr {$t0 + $n * $ui}]
            set v0 [expr {$previous ? $high : $low}]
            set v1 [expr {$bit ? $high : $low}]
            append points " [format %.5e $time] $v0 [format %.5e [expr {$time + $edge}]] $v1"
            set previous $bit
        }
        incr n
    }
    return $points
}

# Wrap a long PWL point list into continuation lines
proc lane::wrap {text} {
    set words [split $text " "]
    set out ""
    set line ""
    foreach word $words {
        if {[string length $line] > 90} {
            append out "$line\n+"
            set line ""
        }
        append line " $word"
    }
    append out $line
    return $out
}

# Bench transmitter: 50 ohm per side, own 200 fF pad, 40 ps edges
proc lane::transmitter {bits t0 outp outn} {
    variable ui
    variable tx_cm
    variable tx_swing
    variable tx_edge
    set high [expr {$tx_cm + $tx_swing}]
    set low [expr {$tx_cm - $tx_swing}]
    set complement {}
    foreach bit $bits { lappend complement [expr {1 - $bit}] }
    set text "* transmitter\n"
    append text "Vtxp txsp 0 PWL([lane::wrap [lane::pwl_bits $bits $t0 $ui $tx_edge $low $high]])\n"
    append text "Vtxn txsn 0 PWL([lane::wrap [lane::pwl_bits $complement $t0 $ui $tx_edge $low $high]])\n"
    append text "Rtxp txsp $outp 50\nRtxn txsn $outn 50\n"
    append text "Ctxp $outp 0 200f\nCtxn $outn 0 200f\n"
    return $text
}

# Eight bench phases, 1 GHz, 125 ps apart, behind 50 ohm.
# Each edge is the tanh of a sine with the mid-supply slope of a ramp of phase_edge,
# crossing mid-supply where that ramp would. A smooth source sets no breakpoints:
# the corners of eight PULSE sources cut the time step 32 times a nanosecond.
# A tanh gate holds each phase low until a quarter period before its first edge.
proc lane::phases {prefix} {
    variable phase_edge
    variable vdd
    set pi 3.141592653589793
    set gain [expr {1.0 / ($pi * 1e9 * $phase_edge)}]
    set text "* bench phases\n"
    for {set k 0} {$k < 8} {incr k} {
        set mid [expr {1e-9 + $k * 125e-12 + 0.5 * $phase_edge}]
        set gate [expr {$mid - 250e-12}]
        append text "Bph$k phs$k 0 V = [expr {0.25 * $vdd}]*(1+tanh((time-[format %.4e $gate])/1e-11))"
        append text "*(1+tanh([format %.4f $gain]*sin([format %.6e [expr {2 * $pi * 1e9}]]*(time-[format %.4e $mid]))))\n"
        append text "Rph$k phs$k ${prefix}$k 50\n"
    }
    return $text
}

# Wrap every line of a deck text that runs past 90 characters into continuation lines
proc lane::wrap_lines {text} {
    set out ""
    foreach line [split [string trimright $text "\n"] "\n"] {
        if {[string length $line] > 90} {
            set words [split $line " "]
            set line [lindex $words 0]
            append line [lane::wrap [join [lrange $words 1 end] " "]]
        }
        append out "$line\n"
    }
    return $out
}

# Bench-side inverter that drives one bus line from a list of {time level} events, the first
# at time 0
proc lane::bus_driver_at {name net events} {
    variable vdd
    set edge 50e-12
    lassign [lindex $events 0] t0 previous
    set points "0 [expr {$previous ? 0 : $vdd}]"
    foreach event [lrange $events 1 end] {
        lassign $event time level
        if {$time <= $t0 + $edge} { lane::die "bus events for $name are not in time order" }
        if {$level != $previous} {
            set v0 [expr {$previous ? 0 : $vdd}]
            set v1 [expr {$level ? 0 : $vdd}]
            append points " [format %.4e $time] $v0 [format %.4e [expr {$time + $edge}]] $v1"
            set previous $level
        }
        set t0 $time
    }
    set text "Vb$name b$name 0 PWL([lane::wrap $points])\n"
    append text "XMNb$name $net b$name 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u\n"
    append text "XMPb$name $net b$name vbench vbench sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u\n"
    return $text
}

# Parse "name = number" lines
proc lane::figures {text} {
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Supply that is on from the start, for a deck that begins at its operating point
proc lane::supply_on {name net} {
    variable vdd
    return "$name $net 0 $vdd\n"
}

# Initial conditions for both duty correctors from the interpolator run's settled nodes
proc lane::preset {figures {discharged 1}} {
    set text "* duty corrector preset\n"
    foreach {side instance} {d xpid e xpie} {
        foreach node {avg_t1 avg_c1 avg_t avg_c trim} {
            set name dcc_${side}_${node}_v
            if {![dict exists $figures $name]} { lane::die "the interpolator figures hold no $name" }
            set value [dict get $figures $name]
            if {$value < 0 || $value > $lane::vdd} { lane::die "$name = $value lies outside the supply" }
            append text ".ic v(xfe.$instance.xd.$node)=$value\n"
        }
        # Start the reset filter discharged, as after power-up. At an operating point in
        # reset it would be charged, and the fast amplifier would pull trim off its preset
        # before the clock runs.
        if {$discharged} { append text ".ic v(xfe.$instance.xd.rst_d)=0\n" }
    }
    return $text
}

# CPU seconds of the finished child processes, ngspice runs included
proc lane::child_cpu_seconds {} {
    set fields [split [lindex [split [lane::read_file /proc/[pid]/stat] ")"] end]]
    set fields [lsearch -all -inline -not -exact $fields ""]
    set ticks [exec getconf CLK_TCK]
    # Fields after the command name: state is the first, cutime and cstime the 14th and 15th
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

# Write the launch's state table: row k holds the flop inputs for codes(k), which the flops
# take at the k-th clk250 rise after reset, and the last row holds from then on. Bits that
# reset high (m3 at code 0) are stored inverted, because their flop drives the pin from Q_N.
proc lane::launch_states {path codes} {
    if {[llength $codes] == 0} { error "launch: the code sequence is empty" }
    set reset [lane::bus_bits 0]
    set text "* flop inputs, one state per clk250 cycle\n"
    set k 0
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "launch: '$code' is not a code from 0 to 31"
        }
        set bits {}
        foreach bit [lane::bus_bits $code] r $reset { lappend bits [expr {$bit ^ $r}] }
        append text "$k [join $bits " "]\n"
        incr k
    }
    lane::write_file $path $text
}

# Read a state table back as a list of rows of eight bits, in state order
proc lane::read_states {path} {
    set rows {}
    foreach line [split [lane::read_file $path] "\n"] {
        if {[string match "\\**" $line] || [string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 9 || [lindex $fields 0] ne [llength $rows]} {
            error "launch: $path: '$line' is not state [llength $rows] with eight bits"
        }
        foreach bit [lrange $fields 1 end] {
            if {$bit ne "0" && $bit ne "1"} { error "launch: $path: bit '$bit' in state [llength $rows]" }
        }
        lappend rows [lrange $fields 1 end]
    }
    if {[llength $rows] == 0} { error "launch: $path holds no state" }
    return $rows
}

# One flop input against the count: its level in state 0 and the counts halfway between two
# states where it changes, each with the sign of its change
proc lane::launch_changes {rows line} {
    set first [lindex $rows 0 $line]
    set changes {}
    set previous $first
    for {set k 1} {$k < [llength $rows]} {incr k} {
        set bit [lindex $rows $k $line]
        if {$bit != $previous} { lappend changes [list [expr {$k - 0.5}] [expr {$bit - $previous}]] }
        set previous $bit
    }
    return [list $first $changes]
}

# Bench sequencer for the launch flops' inputs, from B sources, because any XSPICE device in
# the deck costs ngspice about half of its time steps. It counts clk250 cycles in binary in
# master-slave latches, masters open while clk250 is high and slaves while it is low, each
# holding by its own keeper when closed. Each flop input has a latch pair of its own, whose
# master reads the input of the next count from the state table, so the inputs move once a
# cycle, on the clk250 fall. The count steps at each rise seen with rst_n high and stops at
# the last state. Reset holds every latch at state 0.
proc lane::launch_sequencer {rows clock rst_n} {
    variable vdd
    set last [expr {[llength $rows] - 1}]
    set width 1
    while {(1 << $width) <= $last} { incr width }

    # levels as fractions of one
    set band [format %.4f [expr {0.025 * $vdd}]]
    set text ".func launch_at(x, t) {0.5 * (1 + tanh((x - t) / $band))}\n"
    append text ".func launch_hi(x) {launch_at(x, [expr {0.5 * $vdd}])}\n"
    append text ".func launch_xor(a, b) {a + b - 2 * a * b}\n"
    append text ".func launch_step(x) {0.5 * (1 + tanh(x / 0.05))}\n"
    set reset "(1 - launch_hi(v($rst_n)))"
    set open(master) "launch_at(v($clock), [expr {0.7 * $vdd}])"
    set open(slave) "(1 - launch_at(v($clock), [expr {0.3 * $vdd}]))"

    # Arm the count while clk250 is low after the release, so that a release within a high
    # phase waits for the next rise, as a flop would
    append text "Blaunch_arm 0 launch_arm I=0.33m * ((1 - $reset) * ($open(slave) * ($vdd - v(launch_arm))"
    append text " + (1 - $open(slave)) * ($vdd * launch_hi(v(launch_arm)) - v(launch_arm))) - $reset * v(launch_arm))\n"
    append text "Claunch_arm launch_arm 0 10f\n"

    # Step the count unless it is at the last state
    set match {}
    set sum {}
    for {set i 0} {$i < $width} {incr i} {
        set level($i) "launch_hi(v(launch_c$i))"
        if {($last >> $i) & 1} {
            lappend match $level($i)
        } else {
            lappend match "(1 - $level($i))"
        }
        lappend sum "[expr {1 << $i}] * $level($i)"
    }
    set step "launch_hi(v(launch_arm)) * (1 - [join $match " * "])"
    set carry $step
    for {set i 0} {$i < $width} {incr i} {
        set input(launch_c$i) "$vdd * launch_xor($level($i), $carry)"
        set carry "$carry * $level($i)"
    }

    # Hold the next count on a capacitor, 10 mV a count. Every node of the sequencer is a
    # capacitor charged by a current source, because chained voltage-type B sources made
    # KLU's Newton iterations crawl in the walk deck, at 3.5 ps steps from the supply ramp on.
    append text "Blaunch_next 0 launch_next I=0.33m * (0.01 * ([join $sum " + "] + $step) - v(launch_next))\n"
    append text "Claunch_next launch_next 0 10f\n"

    # flop inputs of the next count, as sums of steps
    for {set line 0} {$line < 8} {incr line} {
        lassign [lane::launch_changes $rows $line] first changes
        set terms [list $first]
        foreach change $changes {
            lassign $change count sign
            lappend terms "[expr {$sign > 0 ? "+" : "-"}] launch_step(100 * v(launch_next) - $count)"
        }
        set input(launch_d$line) "$vdd * ([join $terms " "])"
    }

    # Latch pairs of the count and of the flop inputs
    set pairs {}
    for {set i 0} {$i < $width} {incr i} { lappend pairs launch_c$i 0 }
    for {set line 0} {$line < 8} {incr line} { lappend pairs launch_d$line [lindex $rows 0 $line] }
    foreach {output value} $pairs {
        set r [expr {$value * $vdd}]
        foreach stage {master slave} node [list ${output}_m $output] from [list $input($output) "v(${output}_m)"] {
            set track "$open($stage) * ($from - v($node))"
            set keep "(1 - $open($stage)) * ($vdd * launch_hi(v($node)) - v($node))"
            append text "B$node 0 $node I=0.33m * ((1 - $reset) * ($track + $keep) + $reset * ($r - v($node)))\n"
            append text "C$node $node 0 10f\n"
        }
    }
    return [lane::wrap_lines $text]
}

# Bench flops that launch the code bus from clk250, as the logic does. The sequencer is bench
# stimulus. It moves the flops' inputs on the clk250 fall, half a cycle from either rise, so
# every code change reaches the pins only through a flop. Each bus is a list of eight pin nets.
proc lane::launch_bus {state_file clock rst_n supply buses} {
    set reset [lane::bus_bits 0]
    set text "* code bus launch\n"
    append text [lane::launch_sequencer [lane::read_states $state_file] $clock $rst_n]

    # Clock tree of five buffer levels, as the routed logic has
    set node $clock
    for {set level 1} {$level <= 5} {incr level} {
        append text "Xlaunch_ct$level launch_ck$level $node $supply 0 sg13g2_buf_4\n"
        set node launch_ck$level
    }
    # estimated wire load: clock leaf to eight flops
    append text "Cw_launch_ck $node 0 10f\n"

    # Flops reset with the front end, one per bus bit, and the logic's output buffer per pin
    for {set i 0} {$i < 8} {incr i} {
        set q [expr {[lindex $reset $i] ? "launch_qn$i" : "launch_q$i"}]
        append text "Xlaunch_ff$i launch_q$i launch_qn$i $node launch_d$i $rst_n $supply 0 sg13g2_dfrbp_1\n"
        foreach pins $buses {
            set pin [lindex $pins $i]
            append text "Xlaunch_ob_$pin $pin $q $supply 0 sg13g2_buf_2\n"
            # estimated wire load: 200 um of routed bus from the logic's edge to the interpolator pins
            append text "Cw_launch_$pin $pin 0 40f\n"
        }
    }
    return $text
}

# Whitespace table with a time column, as ngspice's wrdata writes it with wr_vecnames and
# wr_singlescale, as a dict of columns with the time in ps
proc lane::read_table {path} {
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

proc lane::column {table name} {
    if {![dict exists $table $name]} { error "missing column $name" }
    return [dict get $table $name]
}

proc lane::crossings {times values level direction} {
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

proc lane::sample {times values t} {
    set lo 0
    set hi [expr {[llength $times] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    return [lindex $values $lo]
}

# Code of one bus from its eight line levels
proc lane::code_of_bits {bits} {
    set g 0
    for {set i 0} {$i < 4} {incr i} { set g [expr {$g | ([lindex $bits $i] << $i)}] }
    set position $g
    for {set shift 1} {$shift < 4} {incr shift} { set position [expr {$position ^ ($g >> $shift)}] }
    set slot [expr {$position / 4}]
    set window [expr {$slot + 4 * [lindex $bits [expr {4 + $slot}]]}]
    return [expr {4 * $window + $position % 4}]
}

# Check the launched bus against its schedule from the simulated waveforms: no flop D moves
# within guard ps of a clk250 rise, every cycle shows the scheduled code at every bus, and
# no cycle takes two codes or misses a step. The first scheduled cycle is the one that starts
# at the first clk250 rise after reset, or the next one when the release came too close to
# that rise for the sequencer to see it. Raises an error on any fault, and returns the
# figures of the launch.
proc lane::check_launch {table level codes clock rst_n dnodes buses {guard 200.0}} {
    set times [lane::column $table time]
    set vdd [expr {2.0 * $level}]
    set rises [lane::crossings $times [lane::column $table $clock] $level rise]
    set release [lindex [lane::crossings $times [lane::column $table $rst_n] $level rise] 0]
    if {$release eq ""} { error "launch: reset is never released" }
    set cycle_starts {}
    foreach r $rises { if {$r > $release} { lappend cycle_starts $r } }
    if {[llength $cycle_starts] < 2} { error "launch: fewer than two clk250 rises after reset" }

    # Flop inputs clear of every clk250 rise
    set margin 1e9
    foreach name $dnodes {
        foreach t [lane::crossings $times [lane::column $table $name] $level both] {
            foreach r $rises {
                set distance [expr {abs($t - $r)}]
                if {$distance < $guard} {
                    error [format "launch: %s moved at %.1f ps, %.1f ps from the clk250 rise at %.1f ps" \
                        $name $t $distance $r]
                }
                if {$distance < $margin} { set margin $distance }
            }
        }
    }

    # Code of each bus in each whole cycle, read late in the cycle
    set cycles [expr {[llength $cycle_starts] - 1}]
    set seen {}
    set delay_min 1e9
    set delay_max -1e9
    foreach pins $buses {
        foreach pin $pins {
            set moves_of($pin) [lane::crossings $times [lane::column $table $pin] $level both]
        }
        set list {}
        for {set k 0} {$k < $cycles} {incr k} {
            set from [lindex $cycle_starts $k]
            set to [lindex $cycle_starts [expr {$k + 1}]]
            set t [expr {$from + 0.75 * ($to - $from)}]
            set bits {}
            foreach pin $pins {
                set values [lane::column $table $pin]
                set v [lane::sample $times $values $t]
                if {$v > 0.2 * $vdd && $v < 0.8 * $vdd} {
                    error [format "launch: %s is at %.3f V at %.1f ps" $pin $v $t]
                }
                lappend bits [expr {$v > $level}]
                set moves {}
                foreach x $moves_of($pin) {
                    if {$x > $from && $x <= $to} { lappend moves $x }
                }
                if {[llength $moves] > 1} {
                    error [format "launch: %s moved %d times in the clk250 cycle from %.1f ps" \
                        $pin [llength $moves] $from]
                }
                foreach x $moves {
                    set delay [expr {$x - $from}]
                    if {$delay < $delay_min} { set delay_min $delay }
                    if {$delay > $delay_max} { set delay_max $delay }
                }
            }
            lappend list [lane::code_of_bits $bits]
        }
        lappend seen $list
    }

    # Align the schedule on the first step that the pins show
    set first_step ""
    for {set k 1} {$k < [llength $codes]} {incr k} {
        if {[lindex $codes $k] != [lindex $codes 0]} { set first_step $k; break }
    }
    set offset 0
    if {$first_step ne ""} {
        set list [lindex $seen 0]
        set moved ""
        for {set k 0} {$k < $cycles} {incr k} {
            if {[lindex $list $k] != [lindex $codes 0]} { set moved $k; break }
        }
        if {$moved eq ""} { error "launch: the bus never left code [lindex $codes 0]" }
        set offset [expr {$moved - $first_step}]
        if {$offset < 0 || $offset > 1} {
            error [format "launch: the first step came in cycle %d, scheduled for cycle %d" $moved $first_step]
        }
    }
    if {$cycles - $offset < [llength $codes]} {
        error "launch: the run ended after [expr {$cycles - $offset}] of [llength $codes] scheduled cycles"
    }

    # Compare every cycle with the schedule
    set last [expr {[llength $codes] - 1}]
    set steps 0
    foreach pins $buses list $seen {
        set steps 0
        for {set k 0} {$k < $cycles} {incr k} {
            set expected [lindex $codes [expr {max(0, min($k - $offset, $last))}]]
            set code [lindex $list $k]
            set from [format %.1f [lindex $cycle_starts $k]]
            if {$k > 0} {
                set previous [lindex $list [expr {$k - 1}]]
                set was [lindex $codes [expr {max(0, min($k - 1 - $offset, $last))}]]
                set jump [expr {(($code - $previous + 16) % 32 + 32) % 32 - 16}]
                if {abs($jump) > 1} {
                    error "launch: [lindex $pins 0] bus took $jump codes in the cycle from $from ps"
                }
                if {$expected != $was && $code == $previous} {
                    error "launch: [lindex $pins 0] bus did not step to $expected in the cycle from $from ps"
                }
                if {$jump != 0} { incr steps }
            }
            if {$code != $expected} {
                error "launch: [lindex $pins 0] bus shows code $code in the cycle from $from ps, scheduled $expected"
            }
        }
    }
    if {$first_step ne "" && $delay_min > $delay_max} { error "launch: no bus line moved" }
    set first_move [expr {$first_step eq "" ? "" : [lindex $cycle_starts [expr {$first_step + $offset}]]}]
    return [dict create cycles $cycles steps $steps offset $offset d_margin_ps $margin \
        delay_min_ps $delay_min delay_max_ps $delay_max first_step_ps $first_move \
        cycle_starts_ps $cycle_starts]
}

# Check a bench's planned times against the launch that ran: each {cycle time} in settled
# must have its code at the pins (or where the given delay after the cycle's start takes it)
# by that time (ps), and each {cycle time} in later must not start before it.
proc lane::check_plan {launch settled later {delay ""} {where "the pins"}} {
    if {$delay eq ""} { set delay [dict get $launch delay_max_ps] }
    set starts [dict get $launch cycle_starts_ps]
    set offset [dict get $launch offset]
    foreach pair [concat $settled $later] kind [concat [lrepeat [llength $settled] settled] \
            [lrepeat [llength $later] later]] {
        lassign $pair cycle time
        set index [expr {$cycle + $offset}]
        if {$index < 0 || $index >= [llength $starts]} {
            error "plan: scheduled cycle $cycle was not simulated"
        }
        set start [lindex $starts $index]
        if {$kind eq "settled" && $start + $delay > $time} {
            error [format "plan: the code of cycle %d reached %s at %.1f ps, planned by %.1f ps" \
                $cycle $where [expr {$start + $delay}] $time]
        }
        if {$kind eq "later" && $start < $time} {
            error [format "plan: cycle %d started at %.1f ps, planned after %.1f ps" $cycle $start $time]
        }
    }
}

# Find where each launched code step reaches the clock: the CKD rise that ends the period the
# step lengthened (UP) or shortened (DN) by more than threshold ps against the nominal period.
# Rises are counted from the one nearest the launching clk250 rise, on average over the run,
# because clk250 is divided from CKD and its rise may fall within a few ps of a CKD rise, where
# a count from the clk250 rise itself would jump by one. Every step must show at the same
# count, because the retiming takes the bus at one phase of clk250. A walk of one step per
# cycle repeats its pattern every four CKD rises, so the first and last steps of each run
# decide the count. Raises an error when no count or more than one fits every step, and
# returns the count and each step's delay from its launching rise.
proc lane::code_arrival {table level ckd launch codes {nominal 1000.0} {threshold 7.8125} {most 12}} {
    set times [lane::column $table time]
    set rises [lane::crossings $times [lane::column $table $ckd] $level rise]
    set starts [dict get $launch cycle_starts_ps]
    set offset [dict get $launch offset]
    set pi 3.141592653589793

    # Launching rise and direction of each step
    set steps {}
    for {set k 1} {$k < [llength $codes]} {incr k} {
        set move [expr {([lindex $codes $k] - [lindex $codes [expr {$k - 1}]] + 32) % 32}]
        if {$move == 0} continue
        if {$move != 1 && $move != 31} { error "arrival: the schedule jumps [lindex $codes [expr {$k - 1}]] to [lindex $codes $k]" }
        set index [expr {$k + $offset}]
        if {$index >= [llength $starts]} { error "arrival: the step to [lindex $codes $k] was not launched" }
        lappend steps [list [lindex $starts $index] [expr {$move == 1 ? 1 : -1}] [lindex $codes $k]]
    }
    if {[llength $steps] == 0} { error "arrival: the schedule has no step" }

    # Phase of the CKD rises against the launching rises
    set sum_sin 0.0
    set sum_cos 0.0
    set phases {}
    foreach step $steps {
        set launch_ps [lindex $step 0]
        set first 0
        while {$first < [llength $rises] && [lindex $rises $first] <= $launch_ps} { incr first }
        if {$first == 0 || $first >= [llength $rises]} {
            error [format "arrival: no CKD rise around the launch at %.1f ps" $launch_ps]
        }
        set angle [expr {2 * $pi * ([lindex $rises $first] - $launch_ps) / $nominal}]
        lappend phases $angle
        set sum_sin [expr {$sum_sin + sin($angle)}]
        set sum_cos [expr {$sum_cos + cos($angle)}]
    }
    set mean [expr {atan2($sum_sin, $sum_cos)}]
    foreach angle $phases {
        set apart [expr {abs(atan2(sin($angle - $mean), cos($angle - $mean))) * $nominal / (2 * $pi)}]
        if {$apart > $nominal / 4} {
            error [format "arrival: the CKD rises wander %.1f ps against the clk250 rises" $apart]
        }
    }
    set lead [expr {$nominal / 2 - $mean * $nominal / (2 * $pi)}]

    # Signed period change at each count of CKD rises after each anchor
    set fits {}
    set table_of {}
    for {set count 1} {$count <= $most} {incr count} {
        set weakest 1e9
        set row {}
        foreach step $steps {
            lassign $step launch_ps sign code
            set anchor [expr {$launch_ps - $lead}]
            set first 0
            while {$first < [llength $rises] && [lindex $rises $first] <= $anchor} { incr first }
            set end [expr {$first + $count - 1}]
            if {$first == 0 || $end >= [llength $rises]} {
                error [format "arrival: no CKD rise %d after the launch of code %d at %.1f ps" $count $code $launch_ps]
            }
            set period [expr {[lindex $rises $end] - [lindex $rises [expr {$end - 1}]]}]
            set change [expr {$sign * ($period - $nominal)}]
            if {$change < $weakest} { set weakest $change }
            lappend row [list [expr {[lindex $rises $end] - $launch_ps}] $change]
        }
        if {$weakest > $threshold} { lappend fits $count }
        lappend table_of $row
    }
    if {[llength $fits] == 0} {
        error "arrival: no count of CKD rises after the launch carries every step by more than $threshold ps"
    }
    if {[llength $fits] > 1} {
        error "arrival: CKD rises [join $fits {, }] after the launch all carry every step"
    }

    set count [lindex $fits 0]
    set delays {}
    set changes {}
    foreach entry [lindex $table_of [expr {$count - 1}]] {
        lassign $entry delay change
        lappend delays $delay
        lappend changes $change
    }
    return [dict create rises $count steps [llength $steps] delays_ps $delays \
        delay_min_ps [tcl::mathfunc::min {*}$delays] delay_max_ps [tcl::mathfunc::max {*}$delays] \
        weakest_ps [tcl::mathfunc::min {*}$changes]]
}

# Value of one column at time t (ps), interpolated between the points around it
proc lane::value_at {table name t} {
    set times [lane::column $table time]
    set values [lane::column $table $name]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error [format "value: %.1f ps lies outside the run's %.1f to %.1f ps" $t [lindex $times 0] [lindex $times end]]
    }
    set lo 0
    set hi [expr {[llength $times] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $times $lo]
    set t1 [lindex $times $hi]
    set v0 [lindex $values $lo]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ([lindex $values $hi] - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Accepted and rejected time points and Newton iterations of the transient, from rusage all
proc lane::rusage_counts {text} {
    set counts {}
    foreach {name label} {points_accepted "Accepted timepoints" points_rejected "Rejected timepoints"
                          newton_iterations "Transient iterations"} {
        if {![regexp -line "^$label = (\\d+)\\s*$" $text -> value]} {
            error "rusage: the log holds no '$label = N' line"
        }
        lappend counts $name $value
    }
    return $counts
}

# Print the bench's ngspice counts and its CPU time, its own and its children's
proc lane::print_cost {root {folder ""}} {
    set command [list python3 [file join $root scripts bench_cost.py] --bench [pid]]
    if {$folder ne ""} { lappend command $folder }
    if {[catch {exec {*}$command 2>@stderr} text]} {
        puts stderr "lane: no cost figures: $text"
    } else {
        puts $text
    }
}

# Print the cost lines once on every way out of the bench, a failed run's too
# tclsh calls exit at the end of a script and after an uncaught error, so the hook sees both.
proc lane::cost_on_exit {root {folder ""}} {
    if {[llength [info commands ::lane::exit_without_cost]]} { return }
    rename ::exit ::lane::exit_without_cost
    proc ::exit {{code 0}} [string map [list @ROOT@ [list $root] @FOLDER@ [list $folder]] {
        flush stdout
        lane::print_cost @ROOT@ @FOLDER@
        flush stdout
        ::lane::exit_without_cost $code
    }]
}
