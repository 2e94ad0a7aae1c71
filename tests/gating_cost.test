package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches lib gating_cost.tcl]

# LOGS
# A window of 1 us is 84 clocks. 8400 timepoints and 2.5 s of analysis in it
# give 100 timepoints per clock and 2.5 s per microsecond.
proc cost_log {open_time close_time open_points close_points open_seconds close_seconds} {
    return [join [list \
        "Initial Transient Solution" \
        "cost: at $open_time s" \
        "Transient analysis time = $open_seconds" \
        "Accepted timepoints = $open_points" \
        "tran simulation interrupted" \
        "cost: at $close_time s" \
        "Transient analysis time = $close_seconds" \
        "Accepted timepoints = $close_points" \
        "ip_off_delay_ns = 0.2"] \n]
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# KNOWN ANSWERS
test known-window {timepoints per clock and CPU per microsecond} -body {
    set figures [gating_cost::figures [cost_log 2.6e-06 3.6e-06 20000 28400 4.0 6.5]]
    list [near [dict get $figures timepoints_per_clock] 100.0] [near [dict get $figures cpu_s_per_us] 2.5]
} -result {1 1}

test half-window {a window of 0.5 us halves the clock count} -body {
    set figures [gating_cost::figures [cost_log 3.0e-06 3.5e-06 1000 3100 1.0 1.6]]
    list [near [dict get $figures timepoints_per_clock] 50.0] [near [dict get $figures cpu_s_per_us] 1.2]
} -result {1 1}

test rusage-order {rusage lines in either order within a mark} -body {
    set text [join [list \
        "cost: at 1e-06 s" "Accepted timepoints = 0" "Transient analysis time = 0" \
        "cost: at 2e-06 s" "Accepted timepoints = 168" "Transient analysis time = 3"] \n]
    set figures [gating_cost::figures $text]
    list [near [dict get $figures timepoints_per_clock] 2.0] [near [dict get $figures cpu_s_per_us] 3.0]
} -result {1 1}

# BAD LOGS
test marks-swapped {a window that runs backwards fails} -body {
    gating_cost::figures [cost_log 3.6e-06 2.6e-06 28400 20000 6.5 4.0]
} -returnCodes error -match glob -result {the window does not move forward*}

test no-marks {a log without marks fails} -body {
    gating_cost::figures "Transient analysis time = 1.0\nAccepted timepoints = 100"
} -returnCodes error -result {expected 2 cost marks, found 0}

test one-mark {a run that ended early fails} -body {
    gating_cost::figures [join [list "cost: at 2.6e-06 s" "Transient analysis time = 4.0" "Accepted timepoints = 20000"] \n]
} -returnCodes error -result {expected 2 cost marks, found 1}

test missing-count {a mark without its timepoint count fails} -body {
    gating_cost::figures [join [list \
        "cost: at 2.6e-06 s" "Transient analysis time = 4.0" \
        "cost: at 3.6e-06 s" "Transient analysis time = 6.5" "Accepted timepoints = 28400"] \n]
} -returnCodes error -result {the mark at 2.6e-06 s has no points}

test garbled-number {a garbled value fails} -body {
    gating_cost::figures [cost_log 2.6e-06 3.6e-06 20000 28400 4.0 6.5x]
} -returnCodes error -result {analysis time '6.5x' is not a number}

test empty-log {an empty log fails} -body {
    gating_cost::figures ""
} -returnCodes error -result {expected 2 cost marks, found 0}

# SCRIPT
test script-missing-log {the script fails on a missing log} -body {
    set status [catch {exec tclsh [file join [file dirname [info script]] .. benches lib gating_cost.tcl] /nonexistent/run.log} output]
    list $status [string match "*gating_cost:*" $output]
} -result {1 1}

test script-prints-figures {the script prints both figures from a log} -body {
    set path [makeFile [cost_log 2.6e-06 3.6e-06 20000 28400 4.0 6.5] cost.log]
    exec tclsh [file join [file dirname [info script]] .. benches lib gating_cost.tcl] $path
} -result "timepoints_per_clock = 100.0\ncpu_s_per_us = 2.5"

cleanupTests
