#!/usr/bin/env tclsh
# Tests of the logic bench's inputs and vote harness

set root [file normalize [file join [file dirname [info script]] .. ..]]
set bench [file join $root build logic bench logic_bench]
set cases [file join $root tests cases]
set failures 0

proc expect {condition what} {
    global failures
    puts [format "test_bench_inputs: %-58s %s" $what [expr {$condition ? "ok" : "FAIL"}]]
    if {!$condition} { incr failures }
}

# Run the bench; returns {status output}
proc bench_run {args} {
    global bench
    set status [catch {exec $bench {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list $code $output]
    }
    return [list 0 $output]
}

# Votes worked out by hand from the boundary order
lassign [bench_run vote [file join $cases logic_vote_words.txt]] status output
set expected [list \
    "cycle 0 vote +1 early 7 late 0" \
    "cycle 1 vote +1 early 8 late 0" \
    "cycle 2 vote -1 early 0 late 8" \
    "cycle 3 vote +0 early 0 late 0" \
    "cycle 4 vote -1 early 1 late 2"]
set lines [lrange [split [string trim $output] "\n"] 0 4]
expect [expr {$status == 0 && $lines eq $expected}] "vote harness: each cycle's vote and counts"
expect [expr {[regexp -line {^votes_up = 2$} $output] && [regexp -line {^votes_dn = 2$} $output] &&
              [regexp -line {^votes_hold = 1$} $output] && [regexp -line {^early = 16$} $output] &&
              [regexp -line {^late = 10$} $output]}] "vote harness: totals"

# Garbled and missing inputs must fail
lassign [bench_run vote [file join $cases logic_vote_words_garbled.txt]] status output
expect [expr {$status != 0 && [string match "*garbled line 3*" $output]}] "vote harness: a garbled line fails"
lassign [bench_run vote [file join $cases no_such_file.txt]] status output
expect [expr {$status != 0}] "vote harness: a missing file fails"
lassign [bench_run bench [file join $cases no_such_params.txt]] status output
expect [expr {$status != 0 && [string match "*did not open*" $output]}] "bench: a missing parameter file fails"
lassign [bench_run bench [file join $cases model_params_garbled.txt]] status output
expect [expr {$status != 0}] "bench: a garbled parameter file fails"
lassign [bench_run train [file join $cases model_params_good.txt] "pattern=prbs9" [file join $root build logic trace_bad.txt]] status output
expect [expr {$status != 0 && [string match "*prbs9*" $output]}] "training: a bad option fails"
lassign [bench_run train [file join $cases model_params_good.txt] "pattern=prbs7" [file join $root build logic trace_short.txt] 10] status output
expect [expr {$status != 0}] "training: too few updates fails"

puts "test_bench_inputs: $failures failures"
exit [expr {$failures == 0 ? 0 : 1}]
