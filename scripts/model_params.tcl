#!/usr/bin/env tclsh
# Model parameters from block runs

set root [file normalize [file join [file dirname [info script]] ..]]

# Latencies in clk250 cycles. A word leaves the deserialisers on the clk250 edge after
# its last sample, and each word cycle begins at the CKD rise nearest a clk250 rise. In the
# lane at ss a code launched on a clk250 rise reaches CKD 4.9 to 5.1 ns later, five CKD periods
# after that nearest rise, so two cycles place it one period early and three three periods late.
set deser_latency 1
set retime_latency 2

proc say {message} {
    puts stderr "model_params: $message"
}

proc die {message} {
    say "error: $message"
    exit 1
}

proc env_value {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default ne ""} { return $default }
    die "environment variable $name is not set"
}

proc read_text {path} {
    if {![file exists $path]} { die "missing file $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Parse "name = number" lines, the last value of a name wins
proc figures {text} {
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} continue
            dict set result $name $value
        }
    }
    return $result
}

proc need {table name where} {
    if {![dict exists $table $name]} { die "$where printed no $name" }
    return [dict get $table $name]
}

# Fill a deck template and run it in the run folder
proc run_deck {dir template name substitutions} {
    global root
    set text [string map $substitutions [read_text [file join $root benches $template]]]
    write_text [file join $dir $name.sp] $text
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set log [read_text [file join $dir $name.log]]
    if {$status} { die "ngspice failed on $name.sp, see [file join $dir $name.log]" }
    foreach pattern {{[Ee]rror[ :]} {simulation interrupted} {Timestep too small} {doAnalyses: }} {
        if {[regexp -line $pattern $log line]} { die "ngspice reported '$line' on $name.sp" }
    }
    return $log
}

# Copy the slicer's tail and input pair out of the netlist for the noise run
proc write_pair {netlist path} {
    set inside 0
    set devices {}
    foreach line [split [read_text $netlist] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} { set inside [expr {[string tolower [lindex $fields 1]] eq "strongarm"}] }
        if {$first eq ".ends"} { set inside 0 }
        if {$inside && $first in {xmn0 xmn1 xmn2}} {
            regsub {\s+\$.*$} $line "" line
            lappend devices $line
        }
    }
    if {[llength $devices] != 3} { die "the strongarm cell in $netlist has no tail XMN0 and pair XMN1, XMN2" }
    write_text $path ".subckt slicer_pair xp xn inp inn clk vss\n[join $devices \n]\n.ends slicer_pair\n"
}

# Interpolator delay tables and half-rate phase errors, as name = value lines
proc pi_table {pi_text} {
    set pi [figures $pi_text]
    set table ""
    foreach name {half_phase_ckd_ps half_phase_cke_ps} { append table "$name = [need $pi $name pi_walk.tcl]\n" }
    foreach prefix {delay edge_delay} {
        for {set code 0} {$code < 32} {incr code} {
            set name [format ${prefix}_c%02d_ps $code]
            append table "$name = [need $pi $name pi_walk.tcl]\n"
        }
    }
    return [list $pi $table]
}

# Arguments
set pi_file ""
set dir ""
set out ""
foreach {option value} $argv {
    switch -- $option {
        -pi { set pi_file $value }
        -dir { set dir $value }
        -out { set out $value }
        default { die "usage: model_params.tcl ?-dir DIR? ?-out FILE? ?-pi FIGURES?" }
    }
}
if {[llength $argv] % 2} { die "usage: model_params.tcl ?-dir DIR? ?-out FILE? ?-pi FIGURES?" }
if {$dir eq ""} { set dir [env_value SIGNOFF_DIR] }
set dir [file normalize $dir]
if {$out eq ""} { set out [file join $dir model_params.txt] }
set header [file normalize [env_value SIGNOFF_HEADER]]
set netlist [file normalize [env_value SIGNOFF_NETLIST]]
set corner [env_value SIGNOFF_CORNER]
set python [env_value PYTHON python3]
set kit [file join [env_value PDK_ROOT /opt/pdk] ihp-sg13g2 libs.tech ngspice osdi]
file mkdir $dir

# Write the run folder's ngspice start-up file
set init "set num_threads=1\n"
foreach model {psp103 psp103_nqs r3_cmc mosvar} { append init "osdi '[file join $kit $model.osdi]'\n" }
write_text [file join $dir .spiceinit] $init
set map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @PAIR@ [file join $dir slicer_pair.spice]]

# Check given interpolator figures before the block runs
if {$pi_file ne ""} {
    say "interpolator tables from $pi_file"
    lassign [pi_table [read_text $pi_file]] pi table
}

# CTLE from pad to slicer input, and its fit
say "CTLE AC and noise at $corner"
set ctle [figures [run_deck $dir model_ctle.sp ctle $map]]
set ctle_noise [need $ctle ctle_noise_mv ctle.sp]
if {[catch {exec $python [file join $root scripts model_fit.py] [file join $dir ctle_ac.txt] 2>@stderr} fit_text]} {
    die "model_fit.py failed: $fit_text"
}
set fit [figures $fit_text]
foreach line [split $fit_text "\n"] {
    if {[regexp {^(ctle_zero_hz|ctle_pole_hz)\s*=\s*(.+)$} $line -> name value]} { set lists($name) [string trim $value] }
}
foreach name {ctle_zero_hz ctle_pole_hz} {
    if {![info exists lists($name)]} { die "model_fit.py printed no $name" }
}

# Slicer offset, sampling instant and integration time
say "slicer offset and sampling instant at $corner"
set slicer [figures [run_deck $dir model_slicer.sp slicer $map]]
set offset [need $slicer slicer_offset_mv slicer.sp]
set aperture [need $slicer slicer_aperture_ps slicer.sp]
set integration [need $slicer slicer_integration_ps slicer.sp]
if {$integration <= 0} { die "slicer integration time $integration ps is not positive" }

# Input pair noise, integrated over the slicer's integration window
say "slicer input pair noise at $corner"
write_pair $netlist [file join $dir slicer_pair.spice]
set noise [figures [run_deck $dir model_noise.sp noise $map]]
set density [need $noise pair_noise_nv_rthz noise.sp]
set slicer_noise [expr {$density * 1e-9 * sqrt(1.0 / (2.0 * $integration * 1e-12)) * 1e3}]

# Walk the interpolator unless its figures were given
if {$pi_file eq ""} {
    say "interpolator walk at $corner"
    set pidir [file join $dir pi]
    file mkdir $pidir
    set saved [env_value SIGNOFF_DIR $dir]
    set ::env(SIGNOFF_DIR) $pidir
    set status [catch {exec tclsh [file join $root benches pi_walk.tcl] table 2>@stderr} pi_text]
    set ::env(SIGNOFF_DIR) $saved
    if {$status} { die "pi_walk.tcl table failed: $pi_text" }
    lassign [pi_table $pi_text] pi table
}

# Write the parameter file
set text "# jerphi model parameters at $corner\n"
append text "# Written by tclsh scripts/model_params.tcl from block runs in $dir, do not edit\n"
append text "corner = $corner\n"
append text "ctle_dc_gain = [need $fit ctle_dc_gain model_fit.py]\n"
append text "ctle_zero_hz = $lists(ctle_zero_hz)\n"
append text "ctle_pole_hz = $lists(ctle_pole_hz)\n"
append text "ctle_fit_error_db = [need $fit ctle_fit_error_db model_fit.py]\n"
append text "ctle_fit_error_deg = [need $fit ctle_fit_error_deg model_fit.py]\n"
append text "ctle_noise_mv = [format %.4f $ctle_noise]\n"
append text "pad_r_diff_ohm = [need $fit pad_r_diff_ohm model_fit.py]\n"
append text "pad_c_side_ff = [need $fit pad_c_side_ff model_fit.py]\n"
append text "slicer_offset_mv = [format %.4f $offset]\n"
append text "slicer_noise_mv = [format %.4f $slicer_noise]\n"
append text "slicer_aperture_ps = [format %.2f $aperture]\n"
append text "slicer_integration_ps = [format %.2f $integration]\n"
append text "deser_latency_cycles = $deser_latency\n"
append text "retime_latency_cycles = $retime_latency\n"
append text $table
write_text $out $text
say "wrote $out"

# Print the scalar figures
puts "ctle_fit_error_db = [need $fit ctle_fit_error_db model_fit.py]"
puts "ctle_fit_error_deg = [need $fit ctle_fit_error_deg model_fit.py]"
puts "ctle_dc_gain = [need $fit ctle_dc_gain model_fit.py]"
puts "ctle_model_peaking_db = [need $fit ctle_peaking_db model_fit.py]"
puts "ctle_noise_mv = [format %.4f $ctle_noise]"
puts "pad_r_diff_ohm = [need $fit pad_r_diff_ohm model_fit.py]"
puts "pad_c_side_ff = [need $fit pad_c_side_ff model_fit.py]"
puts "slicer_offset_mv = [format %.4f $offset]"
puts "slicer_noise_mv = [format %.4f $slicer_noise]"
puts "slicer_aperture_ps = [format %.2f $aperture]"
puts "slicer_integration_ps = [format %.2f $integration]"
puts "half_phase_ckd_ps = [need $pi half_phase_ckd_ps pi_walk.tcl]"
puts "half_phase_cke_ps = [need $pi half_phase_cke_ps pi_walk.tcl]"
