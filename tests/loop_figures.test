package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches lib loop_figures.tcl]

# SYNTHETIC RUNS
# One row every 1 ns. Carry events are 10 clocks apart, each with a valid pulse
# of one clock and the code on code1/code0 during it. The first packet is an up
# pulse from an input edge 2 clocks after release to a Carry 3.5 clocks later.
proc synthetic_table {codes {inverted 0}} {
    set clock 11.904762e-9
    set path [makeFile {} synthetic.dat]
    set stream [open $path w]
    puts $stream "time valid code1 code0 up fin run"
    set release [expr {5 * $clock}]
    set edge [expr {7 * $clock}]
    set carry [expr {10.5 * $clock}]
    set end [expr {(20 + 10 * [llength $codes]) * $clock}]
    for {set step 0} {$step * 1e-9 < $end} {incr step} {
        set time [expr {$step * 1e-9}]
        set run [expr {$time >= $release ? 1.2 : 0.0}]
        set fin [expr {($time >= $edge && $time < $edge + 6 * $clock) ? 1.2 : 0.0}]
        if {$inverted} {
            set up [expr {($time >= $carry && $time < $carry + 4 * $clock) ? 1.2 : 0.0}]
        } else {
            set up [expr {($time >= $edge && $time < $carry) ? 1.2 : 0.0}]
        }
        set valid 0.0
        set code1 0.0
        set code0 0.0
        set slot [expr {int(($time - 12 * $clock) / (10 * $clock))}]
        set phase [expr {($time - 12 * $clock) / $clock - 10 * $slot}]
        if {$time >= 12 * $clock && $slot < [llength $codes] && $phase < 1.0} {
            set valid 1.2
            set code [lindex $codes $slot]
            set code1 [expr {$code & 2 ? 1.2 : 0.0}]
            set code0 [expr {$code & 1 ? 1.2 : 0.0}]
        }
        puts $stream [format "%.6e %g %g %g %g %g %g" $time $valid $code1 $code0 $up $fin $run]
    }
    close $stream
    return $path
}

# events 1 to 8 and 41 on are 3; from 9 to 40 even events are 2, odd ones 0, and event 9 is 1
proc window_codes {} {
    set codes [lrepeat 8 3]
    for {set event 9} {$event <= 40} {incr event} {
        lappend codes [expr {$event == 9 ? 1 : ($event % 2 ? 0 : 2)}]
    }
    lappend codes 3 3 3
    return $codes
}

# KNOWN ANSWERS
test codes-1 {codes are read from the valid pulses, high bit on code1} -body {
    set table [table::load [synthetic_table {0 1 2 3 2 1}]]
    loop_figures::codes $table
} -result {0 1 2 3 2 1}

test mean-1 {mean over Carry events 9 to 40 only} -body {
    set table [table::load [synthetic_table [window_codes]]]
    format %.5f [loop_figures::mean_code [loop_figures::codes $table]]
} -result [format %.5f [expr {(16 * 2 + 1) / 32.0}]]

test shared-1 {leading Carry events in common, in either order, and a stream that ends first} -body {
    list [loop_figures::shared_events {2 2 3 2 3} {2 2 3 3 3}] [loop_figures::shared_events {2 2 3 3 3} {2 2 3 2 3}] \
        [loop_figures::shared_events {1 0 1} {1 0 1 1}] [loop_figures::shared_events {0 1} {1 1}]
} -result {3 3 3 0}

test shared-2 {an empty stream fails} -body {
    loop_figures::shared_events {} {1 2}
} -returnCodes error -result {no Carry events to compare}

test expected-1 {expected code at 9, 10 and 11 MHz} -body {
    lmap fin {9e6 10e6 11e6} {format %.4f [loop_figures::expected_code $fin]}
} -result {2.3333 1.4000 0.6364}

test main-1 {code_error is the distance from 84 MHz / f_in - 7, either side} -body {
    set path [synthetic_table [window_codes]]
    set low [exec tclsh benches/lib/loop_figures.tcl $path 10e6]
    set high [exec tclsh benches/lib/loop_figures.tcl $path 12e6]
    list [lindex [regexp -inline {code_error = [0-9.]+} $low] 0] [lindex [regexp -inline {code_error = [0-9.]+} $high] 0]
} -result {{code_error = 0.3688} {code_error = 1.0312}}

test packet-1 {first packet from the input edge to Carry has the right polarity} -body {
    set table [table::load [synthetic_table [window_codes]]]
    lassign [loop_figures::first_packet $table] polarity clocks
    list $polarity [format %.1f $clocks]
} -result {1 3.5}

test packet-2 {a packet from Carry to the next edge is inverted} -body {
    set table [table::load [synthetic_table [window_codes] 1]]
    lindex [loop_figures::first_packet $table] 0
} -result -1

# RESTART
# The synthetic run above, with run low from 2 clocks before the last code of
# a first lock of ten code-3 events, and released again 15 clocks later.
proc restart_table {} {
    set first [viewFile [synthetic_table [lrepeat 10 3]]]
    set second [viewFile [synthetic_table [window_codes]]]
    set clock 11.904762e-9
    set shift [expr {(30 + 10 * 10) * $clock}]
    set stop [expr {(20 + 10 * 10) * $clock}]
    set path [makeFile {} restart.dat]
    set stream [open $path w]
    puts $stream "time valid code1 code0 up fin run"
    foreach line [lrange [split [string trim $first] \n] 1 end] {
        lassign $line time valid code1 code0 up fin run
        if {$time >= $stop - 2 * $clock} {
            set run 0.0
        }
        if {$time < $stop} {
            puts $stream [join [list $time $valid $code1 $code0 $up $fin $run]]
        }
    }
    foreach line [lrange [split [string trim $second] \n] 1 end] {
        lassign $line time valid code1 code0 up fin run
        puts $stream [join [list [format %.6e [expr {$time + $shift}]] $valid $code1 $code0 $up $fin $run]]
    }
    close $stream
    return $path
}

test restart-1 {the second release gives the codes and packet of the restart} -body {
    set table [table::load [restart_table]]
    set codes [loop_figures::codes $table [loop_figures::release_time $table 2]]
    lassign [loop_figures::first_packet $table 2] polarity clocks
    list [llength $codes] [format %.5f [loop_figures::mean_code $codes]] $polarity [format %.1f $clocks]
} -result [list 43 [format %.5f [expr {(16 * 2 + 1) / 32.0}]] 1 3.5]

test restart-2 {the first release still counts the codes before the stop} -body {
    set table [table::load [restart_table]]
    llength [loop_figures::codes $table [loop_figures::release_time $table 1]]
} -result 53

test restart-3 {a release that never came fails} -body {
    set table [table::load [restart_table]]
    loop_figures::release_time $table 3
} -returnCodes error -result {run rises 2 times, not 3}

test restart-4 {a garbled release count fails} -body {
    exec tclsh benches/lib/loop_figures.tcl [restart_table] 10e6 second
} -returnCodes error -match glob -result {*release 'second' is not a count from 1*}

# BAD INPUT
test bad-1 {a missing table fails} -body {
    table::load /nonexistent/loop.dat
} -returnCodes error -match glob -result {no table at*}

test bad-2 {a garbled line fails} -body {
    set path [makeFile "time valid code1 code0 up fin run\n0 0 0 0 0 0 0\n1e-9 0 x 0 0 0 0\n2e-9 0 0 0 0 0 0" garbled.dat]
    table::load $path
} -returnCodes error -match glob -result {*not a number}

test bad-3 {a short line fails} -body {
    set path [makeFile "time valid code1 code0 up fin run\n0 0 0 0 0 0 0\n1e-9 0 0 0 0 0" short.dat]
    table::load $path
} -returnCodes error -match glob -result {*values, not 7}

test bad-4 {fewer than 40 Carry events fail} -body {
    set table [table::load [synthetic_table [lrepeat 39 1]]]
    loop_figures::mean_code [loop_figures::codes $table]
} -returnCodes error -result {only 39 Carry events, 40 needed}

test bad-5 {a missing column fails} -body {
    set path [makeFile "time valid code0\n0 0 0\n1e-9 0 0\n2e-9 0 0" nocolumn.dat]
    loop_figures::codes [table::load $path]
} -returnCodes error -result {table has no column 'code1'}

test bad-6 {the command exits non-zero on a missing table} -body {
    exec tclsh benches/lib/loop_figures.tcl /nonexistent/loop.dat 10e6
} -returnCodes error -match glob -result {*no table at*}

cleanupTests
