# Model and transistor lane benches
source [file join [file dirname [info script]] .. scripts lanelib.tcl]
lane::cost_on_exit [pwd]

set mode [lindex $argv 0]
if {[llength $argv] != 1 || $mode ni {model lane}} {
    lane::die "usage: tclsh benches/lane.tcl model|lane"
}
set root [pwd]
set dir [file normalize [lane::env SIGNOFF_DIR]]
set header [lane::env SIGNOFF_HEADER]
set netlist [lane::env SIGNOFF_NETLIST]
set corner [lane::env SIGNOFF_CORNER]
set lane::vdd [lane::env SIGNOFF_VDD]
# Use the project's Python environment, and pass it on to the parameter script
if {[info exists ::env(PYTHON)] && $::env(PYTHON) ne ""} {
    set python $::env(PYTHON)
} elseif {[file executable [file join $root build venv bin python3]]} {
    set python [file join $root build venv bin python3]
} else {
    set python python3
}
set ::env(PYTHON) $python
file mkdir $dir
lane::spiceinit $dir

proc say {message} {
    puts "$::mode: $message"
    flush stdout
}

# Run a helper, keep its standard error in the run log, fail on a non-zero exit
proc run_step {name args} {
    if {[catch {exec {*}$args 2>@stderr} text]} {
        lane::die "$name failed: $text"
    }
    return $text
}

proc need {table name where} {
    if {![dict exists $table $name]} { lane::die "$where printed no $name" }
    return [dict get $table $name]
}

# Interpolator tables, duty cycles, half-rate phase errors and corrector nodes at this corner.
# LANE_PI_FIGURES names a file of pi_walk.tcl table figures instead, for work on the
# bench itself; its figures are not this corner's result.
set pi_file [file join $dir pi_figures.txt]
if {[info exists ::env(LANE_PI_FIGURES)] && $::env(LANE_PI_FIGURES) ne ""} {
    puts stderr "$mode: interpolator figures taken from $::env(LANE_PI_FIGURES), not run at $corner"
    file copy -force $::env(LANE_PI_FIGURES) $pi_file
} else {
    say "interpolator tables at $corner (pi_walk.tcl table)"
    set pidir [file join $dir pi]
    file mkdir $pidir
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $pidir
    set status [catch {exec tclsh [file join $root benches pi_walk.tcl] table 2>@stderr} pi_text]
    set ::env(SIGNOFF_DIR) $saved
    if {$status} { lane::die "pi_walk.tcl table failed: $pi_text" }
    lane::write_file $pi_file "$pi_text\n"
}
set pi [lane::figures [lane::read_file $pi_file]]

# Model parameters from the block runs
say "model parameters at $corner"
set params [file join $dir model_params.txt]
run_step model_params.tcl tclsh [file join $root scripts model_params.tcl] \
    -dir [file join $dir blocks] -out $params -pi $pi_file

# Board14 impulse response at the pads
say "board14 impulse response"
set impulse [file join $dir board14_impulse.txt]
run_step model_channel.py $python [file join $root scripts model_channel.py] --params $params \
    --run-dir [file join $dir channel] -o $impulse

# Statistical eye with the loop at 300 ppm; the lock time comes from the logic below
say "statistical eye on the model"
set eye [lane::figures [run_step stateye.py $python [file join $root scripts stateye.py] \
    --params $params --channel [file join $dir channel board14.s4p] --dir [file join $dir eye] \
    --lock-starts 0]]

# Training of the RTL on the model, in the lane's timing
say "training of the logic on the model"
set train [lane::figures [run_step model_train.py $python [file join $root scripts model_train.py] \
    --params $params --impulse $impulse --dir [file join $dir train]]]

# Model figures, under the model's names on the model bench
set prefix [expr {$mode eq "model" ? "" : "model_"}]
foreach name {opening_ui data_margin_ui static_opening_ui ber_at_clock_log10 loop_bit_errors loop_bits_sent
              assumed_noise_mv assumed_offset_mv assumed_rj_ps assumed_sj_uipp assumed_ppm} {
    puts "$prefix$name = [need $eye $name stateye.py]"
}
foreach name {lock_ui lock_ui_from_0 lock_ui_from_8 lock_ui_from_16 lock_ui_from_24 settled_code lane_code
              centre_code} {
    puts "$prefix$name = [need $train $name model_train.py]"
}
puts "${prefix}duty_ckd_pct = [need $pi duty_ckd_pct pi_walk.tcl]"
puts "${prefix}duty_cke_pct = [need $pi duty_cke_pct pi_walk.tcl]"
puts "${prefix}half_phase_ckd_ps = [need $pi half_phase_ckd_ps pi_walk.tcl]"
puts "${prefix}half_phase_cke_ps = [need $pi half_phase_cke_ps pi_walk.tcl]"
if {$mode eq "model"} {
    puts "model_cpu_s = [format %.1f [lane::child_cpu_seconds]]"
    exit 0
}

# Set the lane timing
# The reset is short when the correctors start from their preset, and as long as the
# interpolator benches' when they don't. After it the bus steps from code 0 to four codes
# early of the lane's code, then on to the lane's code, one code per clk250 cycle as the
# logic does.
set ui $lane::ui
set compare_bits 256
set tx_start 1e-9
set early_codes 4
# Bound on a code's arrival at CKD after the clk250 rise that launched it, checked against the
# run: the retiming takes the bus about 3 ns after that rise, and rank B and the select latches
# add about 2 ns.
set reach_max 6e-9
# Bound on a sample's passage through the slicers and deserialisers into a word taken by the
# logic: at ss a word taken on a clk250 rise holds samples from up to 8.0 ns before it.
set deser_max 9e-9
# period change of one clk250 cycle that takes a step
set step_time 31.25e-12

proc include_lines {root header netlist} {
    set text ".include $header\n.include $netlist\n"
    foreach block {ctle interpolator clock_load front_end} {
        append text ".include [file join $root blocks $block.spice]\n"
    }
    append text ".include [file join [lane::env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
    append text ".include [file join $root channel board14.spice]\n"
    return $text
}

proc prbs_bits {python root count path} {
    if {[catch {exec $python [file join $root scripts prbs.py] $count -o $path} message]} {
        lane::die "prbs.py failed: $message"
    }
    set bits {}
    foreach line [split [string trim [lane::read_file $path]] "\n"] {
        lappend bits [string trim $line]
    }
    if {[llength $bits] != $count} { lane::die "prbs.py wrote [llength $bits] bits, not $count" }
    return $bits
}

# Walk to the nearer of the two codes that sample the trained eye, from four codes early
set code [expr {int([need $train lane_code model_train.py])}]
set start_code [expr {($code - $early_codes + 32) % 32}]
set prewalk [lane::walk 0 $start_code]
set codes [lane::walk $start_code $code]
set walk_length [expr {[llength $codes] - 1}]
# Direction of the walk, or none when no code on it lies more than two from the end
set toward 0
if {$walk_length > 2} {
    set toward [expr {([lindex $codes 1] - [lindex $codes 0] + 32) % 32 == 1 ? 1 : -1}]
}

# Front-end bus pins in launch order, and the launch flops' inputs
set lane_buses {{dg0 dg1 dg2 dg3 dm0 dm1 dm2 dm3} {eg0 eg1 eg2 eg3 em0 em1 em2 em3}}
set launch_nodes {}
for {set i 0} {$i < 8} {incr i} { lappend launch_nodes v(launch_d$i) }

# Plan the schedule for one reset length
# Cycle k of the schedule starts at the k-th clk250 rise after the reset, or one later when
# the release comes too close to that rise, and each step moves the rises by one code's time.
# Times that the bench must wait for take the latest bound and times that it must not pass
# take the earliest.
proc lane_plan {reset_end} {
    global prewalk walk_length tx_start ui compare_bits reach_max deser_max step_time
    set period $lane::update
    set steps [expr {[llength $prewalk] - 1}]
    set drift [expr {($steps + $walk_length) * $step_time}]
    # Vote on words whose samples all came after the start code reached CKD
    set prewalk_end [expr {$reset_end + ($steps + 2) * $period + $drift + $reach_max}]
    set vote_from [expr {$prewalk_end + $deser_max}]
    # Hold the start code until the first walk step comes at least two updates after that
    set walk_cycle [expr {$steps + 1}]
    while {$reset_end + $walk_cycle * $period - $drift < $vote_from + 2 * $period} { incr walk_cycle }
    set codes_cycle [expr {$walk_cycle + $walk_length - 1}]
    set vote_until [expr {$reset_end + ($walk_cycle + $walk_length - 3) * $period - $drift}]
    set settle [expr {$reset_end + ($codes_cycle + 2) * $period + $drift + $reach_max + $deser_max}]
    set total_bits [expr {int(ceil(($settle - $tx_start) / $ui)) + $compare_bits + 8}]
    return [dict create reset_end $reset_end vote_from $vote_from vote_until $vote_until \
        walk_cycle $walk_cycle settle $settle total_bits $total_bits \
        stop [expr {$tx_start + $total_bits * $ui}] \
        settled [list [list $steps [expr {$prewalk_end * 1e12}]] \
                      [list $codes_cycle [expr {($settle - $deser_max) * 1e12}]]] \
        later [list [list $walk_cycle [expr {($vote_from + 2 * $period) * 1e12}]] \
                    [list [expr {$walk_cycle + $walk_length - 3}] [expr {$vote_until * 1e12}]]]]
}

# Code of each clk250 cycle after the reset
proc lane_schedule {plan} {
    global prewalk codes start_code
    set schedule [lrange $prewalk 0 end]
    while {[llength $schedule] < [dict get $plan walk_cycle]} { lappend schedule $start_code }
    return [concat $schedule [lrange $codes 1 end]]
}

# Write the lane deck for a plan, without its options and analysis
proc lane_deck {plan bits} {
    global root header netlist tx_start dir lane_buses
    dict with plan {}
    set deck "* jerphi lane\n"
    append deck [include_lines $root $header $netlist]
    foreach net {vdda vddc vddd vbench} { append deck [lane::supply_on v$net $net] }
    append deck [lane::transmitter $bits $tx_start txp txn]
    append deck "xch txp txn rxp rxn board14\n"
    append deck [lane::phases ph]

    # Launch the code bus from clk250 through bench flops, and drive the reset
    set states [file join $dir launch_states.txt]
    lane::launch_states $states [lane_schedule $plan]
    append deck [lane::launch_bus $states clk250 rst_n vbench $lane_buses]
    append deck [lane::bus_driver_at rst rst_n [list {0 0} [list $reset_end 1]]]

    append deck "xfe rxp rxn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7\n"
    append deck "+ dg0 dg1 dg2 dg3 dm0 dm1 dm2 dm3 eg0 eg1 eg2 eg3 em0 em1 em2 em3 rst_n\n"
    append deck "+ den0 den1 den2 den3 don0 don1 don2 don3 een0 een1 een2 een3 eon0 eon1 eon2 eon3\n"
    append deck "+ clk250 vdda vddc vddd 0 front_end\n"
    # Load the outputs like the logic and probes
    foreach group {den don een eon} {
        for {set i 0} {$i < 4} {incr i} { append deck "Cl_$group$i $group$i 0 5f\n" }
    }
    append deck "Cl_clk250 clk250 0 20f\n"
    return $deck
}

# Find the operating point with the correctors preset, on the short reset's deck
# Under uic the PSP devices take no initial charge from .ic, so the gate capacitance on trim
# would share away about half of the preset at the first step. The preset therefore holds
# only when ngspice finds the operating point without its transient fallback, which drops
# every .ic: first on the plain deck, then with a 1 Tohm shunt on every node and a
# discharged reset filter.
set plan [lane_plan 3e-9]
set deck [lane_deck $plan [prbs_bits $python $root [dict get $plan total_bits] [file join $dir sent.txt]]]
set probe ".tran 5p 10p 0 40p\n.control\nrun\nrusage all\n.endc\n.end\n"
set plain "[lane::preset $pi 0].options klu\n"
set shunted "[lane::preset $pi 1].options klu rshunt=1e12\n"
lane::write_file [file join $dir lane_op.sp] "$deck$plain$probe"
set preset_held 1
if {[lane::op_holds $dir lane_op.sp lane_op.log]} {
    say "operating point found with the preset held"
    set shunt 0
    set options $plain
} else {
    set shunt 1
    set options $shunted
    lane::write_file [file join $dir lane_op_shunt.sp] "$deck$shunted$probe"
    if {[lane::op_holds $dir lane_op_shunt.sp lane_op_shunt.log]} {
        say "operating point found with the node shunt and the preset held"
    } elseif {[lane::op_runs $dir lane_op_shunt.sp lane_op_shunt.log]} {
        say "operating point found only by the transient fallback, so the preset is lost"
        set preset_held 0
    } else {
        say "no operating point with the node shunt either, so the lane starts from zero"
        set preset_held 0
        set shunt 2
    }
}

# Hold the reset as long as the interpolator benches do when the preset is lost
if {!$preset_held} {
    set plan [lane_plan 30e-9]
    set deck [lane_deck $plan [prbs_bits $python $root [dict get $plan total_bits] [file join $dir sent.txt]]]
}
dict with plan {}
say "code $code, $total_bits bits, reset until [format %.0f [expr {$reset_end * 1e9}]] ns, walk of $walk_length codes from $start_code in cycle $walk_cycle, window from [format %.1f [expr {$settle * 1e9}]] ns"

set digital "v(clk250)"
foreach group {den don een eon} {
    for {set i 0} {$i < 4} {incr i} { append digital " v($group$i)" }
}
set clocks "v(xfe.ckd) v(xfe.cke) v(xfe.xpid.xd.trim) v(xfe.xpie.xd.trim)"
# Factor with KLU and keep only the vectors written out. Keep trtol at 7: at 10 the
# divider's dynamic nodes came out wrong at ff and clk250 lost edges.
set bus_vectors "v(clk250) v(rst_n) $launch_nodes v(xfe.ckd) v(xfe.xpid.xd.trim) v(xfe.xpie.xd.trim)"
foreach pins $lane_buses {
    foreach pin $pins { append bus_vectors " v($pin)" }
}
set control ".save v(xfe.sp) v(xfe.sn) $digital $clocks i(vvdda) i(vvddc) i(vvddd)\n"
append control ".save $bus_vectors\n"
append control ".tran 5p [format %.4e $stop] 0 40p\n"
append control ".control\nrun\n"
append control "wrdata lane_slicer.txt v(xfe.sp)-v(xfe.sn)\n"
append control "wrdata lane_digital.txt $digital\n"
append control "wrdata lane_clocks.txt $clocks\n"
append control "wrdata lane_supply.txt i(vvdda) i(vvddc) i(vvddd)\n"
append control "set wr_vecnames\nset wr_singlescale\nwrdata lane_bus.txt $bus_vectors\nrusage all\n"
append control ".endc\n.end\n"

# Start from zero, with the supplies ramped in 0.5 ns, when no deck finds an operating point
if {$shunt == 2} {
    foreach net {vdda vddc vddd vbench} {
        set deck [string map [list "v$net $net 0 $lane::vdd\n" "v$net $net 0 PWL(0 0 0.5n $lane::vdd)\n"] $deck]
    }
    set options ".options klu\n"
    set control [string map {" 0 40p\n" " 0 40p uic\n"} $control]
}
lane::write_file [file join $dir lane.sp] "$deck$options$control"
lane::write_file [file join $dir window.txt] "t0 = $tx_start\nui = $ui\nstart = $settle\nstop = [expr {$stop - 1e-9}]\ncode = $code\nvote_from = $vote_from\nvote_until = $vote_until\n"
say "running the transistor lane at $corner"
lane::ngspice $dir lane.sp lane.log

# Check the launch of the code bus against the schedule, and each code's arrival at CKD
say "checking the code bus launch"
set pins {}
foreach bus $lane_buses { lappend pins [lmap pin $bus {string cat v( $pin )}] }
if {[catch {lane::read_table [file join $dir lane_bus.txt]} bus_table]} { lane::die $bus_table }
set level [expr {$lane::vdd / 2.0}]
if {[catch {lane::check_launch $bus_table $level [lane_schedule $plan] v(clk250) v(rst_n) \
        $launch_nodes $pins} launch]} {
    lane::die $launch
}
if {[catch {lane::code_arrival $bus_table $level v(xfe.ckd) $launch [lane_schedule $plan]} arrival]} {
    lane::die $arrival
}
if {[catch {lane::check_plan $launch [dict get $plan settled] [dict get $plan later] \
        [dict get $arrival delay_max_ps] CKD} message]} {
    lane::die $message
}

# Both duty trims at the start and end of the compared window
set trims {}
foreach {name node} {d v(xfe.xpid.xd.trim) e v(xfe.xpie.xd.trim)} {
    foreach {edge t} [list start $settle end [expr {$stop - 1e-9}]] {
        if {[catch {lane::value_at $bus_table $node [expr {$t * 1e12}]} value]} { lane::die $value }
        lappend trims "trim_${name}_${edge}_v" $value
    }
}
if {[catch {lane::rusage_counts [lane::read_file [file join $dir lane.log]]} counts]} { lane::die $counts }

# The model's slicer input for the same bits
say "model waveform for the lane's bits"
run_step model_wave.py $python [file join $root scripts model_wave.py] --params $params --impulse $impulse \
    --sent [file join $dir sent.txt] --t0 $tx_start --ui $ui --start $settle --stop [expr {$stop - 1e-9}] \
    -o [file join $dir model_slicer.txt]

# Compare bits, eyes, energy, CPU time and the vote of the walk's early words
say "measuring"
set measured [run_step lane_measure.py $python [file join $root scripts lane_measure.py] \
    --slicer [file join $dir lane_slicer.txt] --digital [file join $dir lane_digital.txt] \
    --supply [file join $dir lane_supply.txt] --sent [file join $dir sent.txt] \
    --log [file join $dir lane.log] --model-slicer [file join $dir model_slicer.txt] \
    --vote-bench [file join $root build logic bench logic_bench] --vote-from $vote_from \
    --vote-until $vote_until --vote-toward $toward --vote-words [file join $dir vote_words.txt] \
    --vdd $lane::vdd --t0 $tx_start --ui $ui --start $settle --stop [expr {$stop - 1e-9}]]
puts $measured
puts "code = $code"
puts "walk_codes = $walk_length"
puts "start_code = $start_code"
puts "node_shunt = $shunt"
puts "preset_held = $preset_held"
puts [format "reset_ns = %.0f" [expr {$reset_end * 1e9}]]
puts "lane_bits_simulated = $total_bits"
puts "launch_cycles = [dict get $launch cycles]"
puts "launch_steps = [dict get $launch steps]"
puts [format "launch_d_margin_ps = %.1f" [dict get $launch d_margin_ps]]
puts [format "launch_delay_min_ps = %.1f" [dict get $launch delay_min_ps]]
puts [format "launch_delay_max_ps = %.1f" [dict get $launch delay_max_ps]]
puts "code_reach_rises = [dict get $arrival rises]"
puts [format "code_reach_min_ps = %.1f" [dict get $arrival delay_min_ps]]
puts [format "code_reach_max_ps = %.1f" [dict get $arrival delay_max_ps]]
puts [format "code_reach_weakest_step_ps = %.1f" [dict get $arrival weakest_ps]]
foreach {name value} $trims { puts [format "%s = %.4f" $name $value] }
foreach {name value} $counts { puts "lane_$name = $value" }
