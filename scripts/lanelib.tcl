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
