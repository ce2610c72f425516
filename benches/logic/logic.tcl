#!/usr/bin/env tclsh
# Logic bench

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

proc say {message} {
    puts "logic: $message"
    flush stdout
}

proc die {message} {
    puts stderr "logic: error: $message"
    exit 1
}

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

# Run a program, echoing its output as it comes, and return the output
proc run_echo {args} {
    set pipe [open |[concat $args 2>@1] r]
    set text ""
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        append text $line "\n"
    }
    if {[catch {close $pipe} message]} {
        die "[file tail [lindex $args 0]] failed: $message"
    }
    return $text
}

proc need_figure {text name where} {
    if {![regexp -line "^$name = (-?\[0-9\]+)\$" $text -> value]} {
        die "$where printed no '$name = N' line"
    }
    return $value
}

set dir [file normalize [env_or SIGNOFF_DIR [file join $root build logic run]]]
file mkdir $dir
source [file join $root scripts lanelib.tcl]
lane::cost_on_exit $root $dir
set params [file normalize [env_or LOGIC_PARAMS [file join $root tests cases model_params_good.txt]]]
set python [env_or PYTHON [expr {[file executable [file join $root build venv bin python3]] ?
                                  [file join $root build venv bin python3] : "python3"}]]
foreach tool {make verilator iverilog vvp ngspice} {
    if {[auto_execok $tool] eq ""} { die "$tool is not on the PATH" }
}
if {![file readable $params]} { die "no parameter file $params" }

# Build the Verilator testbench
say "building the testbench (make logic-bench)"
if {[catch {exec make -s logic-bench >@stdout 2>@stderr} message]} {
    die "make logic-bench failed: $message"
}

# Board14 impulse response at the pads for the model's front end
say "board14 impulse response from the ladder's AC run"
set impulse [file join $dir board14_impulse.txt]
if {[catch {exec $python [file join $root scripts model_channel.py] --params $params \
                --run-dir [file join $dir channel] --dt 2e-12 -o $impulse 2>@stderr} message]} {
    die "model_channel.py failed: $message"
}

# Closed-loop cases on the model's front end
say "closed-loop cases with $params"
set text [run_echo [file join $root build logic bench logic_bench] bench $params $impulse]
need_figure $text cases logic_bench
need_figure $text failures logic_bench

# Icarus reset test
say "reset test in Icarus"
set sources [lsort [glob [file join $root rtl *.sv]]]
set vvp [file join $dir reset.vvp]
if {[catch {exec iverilog -g2012 -o $vvp {*}$sources [file join $root benches logic tb_reset.sv] 2>@1} message]} {
    if {![file exists $vvp]} { die "iverilog failed: $message" }
}
set text [run_echo vvp -n $vvp]
need_figure $text reset_unknowns tb_reset

