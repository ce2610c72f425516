# Transistor lane bench
source [file join [file dirname [info script]] .. scripts lanelib.tcl]

set root [pwd]
set dir [lane::env SIGNOFF_DIR]
set header [lane::env SIGNOFF_HEADER]
set netlist [lane::env SIGNOFF_NETLIST]
set corner [lane::env SIGNOFF_CORNER]
set lane::vdd [lane::env SIGNOFF_VDD]
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
file mkdir $dir
lane::spiceinit $dir

# Bit budget: settling, then at least 254 compared bits
set ui $lane::ui
set compare_bits 256
set tx_start 1e-9
# Reset is held 30 ns, as long as the clock drivers' correctors need in their fast mode
set reset_end 30e-9
set walk_start 33e-9
set walk_phase 0.37e-9

proc include_lines {root header netlist} {
    set text ".include $header\n.include $netlist\n"
    foreach block {ctle interpolator front_end} {
        append text ".include [file join $root blocks $block.spice]\n"
    }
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

# Find the eye centre at the slicer input: analog path alone, slicers clocked by bench clocks
puts "lane: eye pass at $corner"
set eye_bits 300
set bits [prbs_bits $python $root $eye_bits [file join $dir eye_sent.txt]]
set eye_stop [expr {$tx_start + $eye_bits * $ui}]
set deck "* lane eye pass\n"
append deck [include_lines $root $header $netlist]
append deck "Vvdda vdda 0 $lane::vdd\nVvddd vddd 0 $lane::vdd\n"
append deck [lane::transmitter $bits $tx_start txp txn]
append deck "xch txp txn rxp rxn board14\n"
append deck "xterm rxp rxn vcm vdda 0 rx_term\nxbias vbn vcm vdda 0 rx_bias\n"
append deck "xctle rxp rxn sp sn vbn vdda 0 ctle\nCw_sp sp 0 20f\nCw_sn sn 0 20f\n"
foreach {name delay} {de 0 ee 250e-12 do 500e-12 eo 750e-12} {
    append deck "Vck$name cks$name 0 PULSE(0 $lane::vdd [format %.4e [expr {1e-9 + $delay}]] 40p 40p 460p 1n)\n"
    append deck "Rck$name cks$name ck$name 50\n"
    append deck "xs$name sp sn ck$name q$name qb$name vddd 0 strongarm\n"
}
append deck ".options klu\n.tran 5p [format %.4e $eye_stop] 0 10p\n"
append deck ".control\nrun\nwrdata eye_slicer.txt v(sp)-v(sn)\n.endc\n.end\n"
lane::write_file [file join $dir eye.sp] $deck
lane::ngspice $dir eye.sp eye.log
set eye_text [exec $python [file join $root scripts lane_measure.py] --eye-only --max-delay 20e-9 \
    --slicer [file join $dir eye_slicer.txt] --sent [file join $dir eye_sent.txt] \
    --t0 $tx_start --ui $ui --start [expr {$tx_start + 40e-9}] --stop [expr {$eye_stop - 1e-9}]]
# Print the pass under its own names, so that only the lane's eye is judged
set eye [lane::figures $eye_text]
dict for {name value} $eye { puts "pass_$name = $value" }
foreach name {eye_delay_ps eye_phase_ps} {
    if {![dict exists $eye $name]} { lane::die "eye pass printed no $name" }
}
set centre_ps [expr {$tx_start * 1e12 + [dict get $eye eye_delay_ps] + [dict get $eye eye_phase_ps]}]

# Absolute delay from P0 to the slicer clock for every code, same corner
puts "lane: interpolator delay table at $corner"
set pidir [file join $dir pi]
file mkdir $pidir
set saved $::env(SIGNOFF_DIR)
set ::env(SIGNOFF_DIR) $pidir
if {[catch {exec tclsh [file join $root benches pi_walk.tcl] inl 2>@1} pi_text]} {
    lane::die "pi_walk.tcl inl failed: $pi_text"
}
set ::env(SIGNOFF_DIR) $saved
set pi [lane::figures $pi_text]

# P0 crosses mid-supply half an edge after its start
set p0_mid_ps [expr {1000.0 + 0.5 * $lane::phase_edge * 1e12}]

# Choose the code whose data clock lands on the eye centre (both edges, half rate).
# A code and the code sixteen on sample the same eye on opposite edges, so take
# the shorter walk among the codes within half a step of the best.
set errors {}
for {set code 0} {$code < 32} {incr code} {
    set name [format delay_c%02d_ps $code]
    if {![dict exists $pi $name]} { lane::die "pi_walk.tcl printed no $name" }
    set sample_ps [expr {$p0_mid_ps + [dict get $pi $name]}]
    set error [expr {fmod($sample_ps - $centre_ps + 1e6, 500.0)}]
    if {$error > 250.0} { set error [expr {500.0 - $error}] }
    lappend errors $error
}
set least [tcl::mathfunc::min {*}$errors]
set best_code -1
for {set code 0} {$code < 32} {incr code} {
    set error [lindex $errors $code]
    if {$error > $least + 16.0} { continue }
    set walk [expr {min($code, 32 - $code)}]
    if {$best_code < 0 || $walk < min($best_code, 32 - $best_code)} {
        set best_code $code
        set best_error $error
    }
}
puts "lane: code $best_code, data clock [format %.1f $best_error] ps from the eye centre"

# Lane deck: every block transistors, code reached by a walk of one code per update
set codes [lane::walk 0 $best_code]
set walk_end [expr {$walk_start + [llength $codes] * $lane::update}]
set settle [expr {$walk_end + 15e-9}]
set total_bits [expr {int(ceil(($settle - $tx_start) / $ui)) + $compare_bits + 8}]
set stop [expr {$tx_start + $total_bits * $ui}]
set bits [prbs_bits $python $root $total_bits [file join $dir sent.txt]]
puts "lane: $total_bits bits, walk of [expr {[llength $codes] - 1}] codes, window from [format %.1f [expr {$settle * 1e9}]] ns"

set deck "* jerphi lane\n"
append deck [include_lines $root $header $netlist]
# Power up from zero, because the latches make the operating point hard to find
foreach net {vdda vddc vddd vbench} { append deck [lane::supply v$net $net] }
append deck [lane::transmitter $bits $tx_start txp txn]
append deck "xch txp txn rxp rxn board14\n"
append deck [lane::phases ph]

# Code bus and reset through bench inverters
set steps [expr {int(ceil($stop / $lane::update)) + 2}]
set bus_levels {}
for {set line 0} {$line < 8} {incr line} { lappend bus_levels {} }
for {set step 0} {$step < $steps} {incr step} {
    set index [expr {min($step, [llength $codes] - 1)}]
    set code_bits [lane::bus_bits [lindex $codes $index]]
    for {set line 0} {$line < 8} {incr line} {
        lset bus_levels $line [concat [lindex $bus_levels $line] [lindex $code_bits $line]]
    }
}
set bus_start [expr {$walk_start + $walk_phase}]
foreach prefix {d e} {
    for {set line 0} {$line < 8} {incr line} {
        set net [expr {$line < 4 ? "${prefix}g$line" : "${prefix}m[expr {$line - 4}]"}]
        append deck [lane::bus_driver $net $net [lindex $bus_levels $line] $bus_start $lane::update]
    }
}
append deck [lane::bus_driver rst rst_n {0 1} $reset_end 1]

append deck "xfe rxp rxn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7\n"
append deck "+ dg0 dg1 dg2 dg3 dm0 dm1 dm2 dm3 eg0 eg1 eg2 eg3 em0 em1 em2 em3 rst_n\n"
append deck "+ den0 den1 den2 den3 don0 don1 don2 don3 een0 een1 een2 een3 eon0 eon1 eon2 eon3\n"
append deck "+ clk250 vdda vddc vddd 0 front_end\n"
# Load the outputs like the logic and probes
foreach group {den don een eon} {
    for {set i 0} {$i < 4} {incr i} { append deck "Cl_$group$i $group$i 0 5f\n" }
}
append deck "Cl_clk250 clk250 0 20f\n"

set digital "v(clk250)"
foreach group {den don een eon} {
    for {set i 0} {$i < 4} {incr i} { append digital " v($group$i)" }
}
# Factor with KLU and keep only the vectors written out. Keep trtol at 7: at 10 the
# divider's dynamic nodes came out wrong at ff and clk250 lost edges.
append deck ".options klu\n"
append deck ".save v(xfe.sp) v(xfe.sn) $digital i(vvdda) i(vvddc) i(vvddd)\n"
append deck ".tran 5p [format %.4e $stop] 0 40p uic\n"
append deck ".control\nrun\n"
append deck "wrdata lane_slicer.txt v(xfe.sp)-v(xfe.sn)\n"
append deck "wrdata lane_digital.txt $digital\n"
append deck "wrdata lane_supply.txt i(vvdda) i(vvddc) i(vvddd)\nrusage all\n"
append deck ".endc\n.end\n"
lane::write_file [file join $dir lane.sp] $deck
lane::write_file [file join $dir window.txt] "t0 = $tx_start\nui = $ui\nstart = $settle\nstop = [expr {$stop - 1e-9}]\ncode = $best_code\n"
puts "lane: running the transistor lane at $corner"
lane::ngspice $dir lane.sp lane.log

# Compare bits, eye, energy and CPU time over the window
set measured [exec $python [file join $root scripts lane_measure.py] \
    --slicer [file join $dir lane_slicer.txt] --digital [file join $dir lane_digital.txt] \
    --supply [file join $dir lane_supply.txt] --sent [file join $dir sent.txt] \
    --log [file join $dir lane.log] \
    --vdd $lane::vdd --t0 $tx_start --ui $ui --start $settle --stop [expr {$stop - 1e-9}]]
puts $measured
puts "code = $best_code"
puts "code_error_ps = [format %.1f $best_error]"
puts "lane_bits_simulated = $total_bits"
