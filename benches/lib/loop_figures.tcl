# Figures of a whole-loop run, from the wrdata table that the loop deck writes.
#
#   tclsh benches/lib/loop_figures.tcl TABLE FIN_HZ ?RELEASE?
#
# RELEASE counts the rises of run (1 by default). A run that restarts takes
# its codes and first packet from the later release.
# Columns used: time, valid, code1, code0, up, fin, run.

source [file join [file dirname [info script]] table.tcl]

namespace eval loop_figures {
    variable clock_hz 84e6
    variable first_event 9
    variable last_event 40
    variable threshold 0.6
}

# CODES
# The n-th valid pulse carries the code of the n-th Carry event. The code is
# read in the middle of the pulse, where both code bits have settled.
proc loop_figures::codes {table {after 0.0}} {
    variable clock_hz
    variable threshold
    set times [table::column $table time]
    set valid [table::column $table valid]
    set high [table::column $table code1]
    set low [table::column $table code0]
    set codes {}
    foreach rise [table::crossings $times $valid $threshold rise] {
        if {$rise <= $after} {
            continue
        }
        set when [expr {$rise + 0.5 / $clock_hz}]
        set code 0
        if {[table::value_at $times $high $when] >= $threshold} {
            incr code 2
        }
        if {[table::value_at $times $low $when] >= $threshold} {
            incr code 1
        }
        lappend codes $code
    }
    return $codes
}

proc loop_figures::mean_code {codes} {
    variable first_event
    variable last_event
    if {[llength $codes] < $last_event} {
        error "only [llength $codes] Carry events, $last_event needed"
    }
    set window [lrange $codes [expr {$first_event - 1}] [expr {$last_event - 1}]]
    return [expr {[tcl::mathop::+ {*}$window] / double([llength $window])}]
}

# the number of leading Carry events on which two code streams agree
proc loop_figures::shared_events {codes other} {
    if {[llength $codes] == 0 || [llength $other] == 0} {
        error "no Carry events to compare"
    }
    set shared 0
    foreach code $codes code_other $other {
        if {$code eq "" || $code_other eq "" || $code != $code_other} break
        incr shared
    }
    return $shared
}

proc loop_figures::expected_code {fin_hz} {
    variable clock_hz
    if {![string is double -strict $fin_hz] || $fin_hz <= 0} {
        error "input frequency '$fin_hz' is not a positive number"
    }
    return [expr {$clock_hz / $fin_hz - 7.0}]
}

# FIRST PACKET
# After release the first input edge must turn I_p on and the first Carry must
# turn it off, so up rises within a clock of that edge and stays high 2 to 5 clocks.
# Returns 1 for that polarity and -1 otherwise, and the pulse length in clocks.
proc loop_figures::first_packet {table {release_count 1}} {
    variable clock_hz
    set release [release_time $table $release_count]
    set edge [first_crossing $table fin rise $release "no input edge after release"]
    set on [first_crossing $table up rise $release "up never rises after release"]
    set off [first_crossing $table up fall $on "up never falls after release"]
    set clocks [expr {($off - $on) * $clock_hz}]
    set lag [expr {($on - $edge) * $clock_hz}]
    set polarity [expr {($lag > -0.1 && $lag < 1.0 && $clocks >= 2.0 && $clocks <= 5.0) ? 1 : -1}]
    return [list $polarity $clocks]
}

# the time of the given rise of run, counted from 1
proc loop_figures::release_time {table count} {
    variable threshold
    if {![string is integer -strict $count] || $count < 1} {
        error "release '$count' is not a count from 1"
    }
    set rises [table::crossings [table::column $table time] [table::column $table run] $threshold rise]
    if {[llength $rises] < $count} {
        error "run rises [llength $rises] times, not $count"
    }
    return [lindex $rises [expr {$count - 1}]]
}

# the first crossing of a column after a time, or the given error
proc loop_figures::first_crossing {table name direction after message} {
    variable threshold
    set times [table::column $table time]
    foreach time [table::crossings $times [table::column $table $name] $threshold $direction] {
        if {$time > $after} {
            return $time
        }
    }
    error $message
}

proc loop_figures::main {path fin_hz {release_count 1}} {
    set table [table::load $path]
    set codes [codes $table [release_time $table $release_count]]
    set mean [mean_code $codes]
    set error [expr {abs($mean - [expected_code $fin_hz])}]
    lassign [first_packet $table $release_count] polarity clocks
    puts "carry_events = [llength $codes]"
    puts "mean_code = [format %.4f $mean]"
    puts "code_error = [format %.4f $error]"
    puts "first_packet_polarity = $polarity"
    puts "first_packet_clocks = [format %.3f $clocks]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh loop_figures.tcl TABLE FIN_HZ ?RELEASE?"
        exit 2
    }
    if {[catch {loop_figures::main {*}$argv} message]} {
        puts stderr "loop_figures: $message"
        exit 1
    }
}
