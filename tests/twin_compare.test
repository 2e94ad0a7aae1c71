package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches lib twin_compare.tcl]

# SYNTHETIC LOOP TABLE
# One row every 0.1 ns. vsum ramps at 1 mV/ns from 0.5 V, and strobe steps
# high between the rows at 19.9 and 20 ns and stays high for 5 ns, every
# 40 ns, so the n-th strobe crosses half the supply at 19.95 + 40 (n - 1) ns
# with vsum at 519.95 + 40 (n - 1) mV.
proc loop_table {name strobes} {
    set path [makeFile {} $name]
    set stream [open $path w]
    puts $stream "time strobe vsum"
    set end [expr {(40 * $strobes + 10) * 1e-9}]
    for {set step 0} {$step * 0.1e-9 <= $end} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set phase [expr {fmod($time * 1e9, 40.0)}]
        set strobe [expr {($time > 15e-9 && $phase >= 20.0 && $phase < 25.0) ? 1.2 : 0.0}]
        puts $stream [format "%.6e %g %.9f" $time $strobe [expr {0.5 + $time * 1e6}]]
    }
    close $stream
    return $path
}

proc millivolts {values} {
    lmap value $values {format %.2f [expr {$value * 1e3}]}
}

# KNOWN ANSWERS
test strobe-1 {vsum at each rising strobe} -body {
    millivolts [twin_compare::strobe_values [table::load [loop_table strobes.dat 3]] 1.2]
} -result {519.95 559.95 599.95}

test difference-1 {first differing Carry event, counted from 1} -body {
    list [twin_compare::first_difference {1 2 1 2 1} {1 2 1 2 1} 5] \
        [twin_compare::first_difference {1 2 1 2 1} {1 2 1 3 1} 5] \
        [twin_compare::first_difference {0 2 1 2 1} {1 2 1 2 1} 5]
} -result {0 4 1}

test difference-2 {a difference after the window is not counted} -body {
    twin_compare::first_difference {1 2 1 2 1 3} {1 2 1 2 1 0} 5
} -result 0

test differences-1 {twin less transistors, in order, either sign} -body {
    millivolts [twin_compare::differences {0.50 0.55 0.60} {0.51 0.54 0.60} 3]
} -result {10.00 -10.00 0.00}

# BAD INPUT
test bad-1 {too few Carry events in either run fail} -body {
    twin_compare::first_difference {1 2 1} {1 2 1 2 1} 5
} -returnCodes error -result {only 3 Carry events, 5 needed}

test bad-2 {too few strobes fail} -body {
    twin_compare::differences {0.5 0.5} {0.5 0.5 0.5} 3
} -returnCodes error -result {fewer than 3 strobes}

test bad-3 {a table without vsum fails} -body {
    set path [makeFile "time strobe\n0 0\n1e-9 1.2\n2e-9 0" novsum.dat]
    twin_compare::strobe_values [table::load $path] 1.2
} -returnCodes error -result {table has no column 'vsum'}

cleanupTests
