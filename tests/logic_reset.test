package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches lib logic_reset.tcl]

proc bench_output {args} {
    set counts [dict merge {edges 40038 unknown_before_reset 94 valid_pulses 2356 samples 23 unknown_outputs 0} $args]
    set lines {"unknown at 89.280 ns: 1 outputs"}
    dict for {name value} $counts {
        lappend lines "$name = $value"
    }
    lappend lines done
    return [join $lines \n]
}

# KNOWN ANSWERS
test parse-1 {counts of a clean run} -body {
    dict get [logic_reset::parse [bench_output]] unknown_outputs
} -result 0

test parse-2 {unknown outputs are counted as printed} -body {
    dict get [logic_reset::parse [bench_output unknown_outputs 37852]] unknown_outputs
} -result 37852

# A RUN THAT PROVES NOTHING
test parse-3 {a run cut short fails} -body {
    logic_reset::parse [string map {done {}} [bench_output]]
} -returnCodes error -result {the bench did not finish}

test parse-4 {a missing count fails} -body {
    logic_reset::parse "edges = 10\nunknown_before_reset = 3\nvalid_pulses = 1\nsamples = 1\ndone"
} -returnCodes error -result {the bench printed no unknown_outputs}

test parse-5 {a garbled count fails} -body {
    logic_reset::parse [bench_output unknown_outputs x1]
} -returnCodes error -result {unreadable count: unknown_outputs = x1}

test parse-6 {no edge checked fails} -body {
    logic_reset::parse [bench_output edges 0]
} -returnCodes error -result {the bench checked no clock edge}

test parse-7 {outputs known before reset fail} -body {
    logic_reset::parse [bench_output unknown_before_reset 0]
} -returnCodes error -match glob -result {no output was unknown before pd rose*}

test parse-8 {no sample from the filter fails} -body {
    logic_reset::parse [bench_output samples 0]
} -returnCodes error -match glob -result {the logic produced no code or no sample*}

# BUILD
test run-1 {a missing source fails before compiling} -body {
    logic_reset::run [temporaryDirectory] rtl/absent.sv
} -returnCodes error -match glob -result {missing source */rtl/absent.sv}

cleanupTests
