# One whole-loop deck run with gating as transistors and as its twin, and
# the two compared at every strobe: vsum, and the first Carry event whose
# code differs.
#
#   tclsh benches/lib/twin_compare.tcl DECK FIN_HZ

source [file join [file dirname [info script]] loop_bench.tcl]

namespace eval twin_compare {
    variable events 40
}

# vsum at each rising strobe
proc twin_compare::strobe_values {table vdd} {
    set times [table::column $table time]
    set vsum [table::column $table vsum]
    set values {}
    foreach edge [table::crossings $times [table::column $table strobe] [expr {$vdd / 2}] rise] {
        lappend values [table::value_at $times $vsum $edge]
    }
    return $values
}

# The first Carry event, counted from 1, whose code differs, or 0. The shorter
# list must hold the given number of events.
proc twin_compare::first_difference {cells copy events} {
    foreach list [list $cells $copy] {
        if {[llength $list] < $events} {
            error "only [llength $list] Carry events, $events needed"
        }
    }
    for {set event 0} {$event < $events} {incr event} {
        if {[lindex $cells $event] != [lindex $copy $event]} {
            return [expr {$event + 1}]
        }
    }
    return 0
}

# Differences (copy less cells) of the values at the first strobes, up to the
# given count.
proc twin_compare::differences {cells copy count} {
    if {[llength $cells] < $count || [llength $copy] < $count} {
        error "fewer than $count strobes"
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {[lindex $copy $index] - [lindex $cells $index]}]
    }
    return $result
}

proc twin_compare::main {deck fin_hz} {
    variable events
    set folder $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    foreach form {transistors twin} {
        puts "== gating as $form"
        loop_bench::run [file join $folder $form] $deck $fin_hz $form
        set table($form) [table::load [file join $folder $form loop.dat]]
    }

    set codes_cells [loop_figures::codes $table(transistors)]
    set codes_copy [loop_figures::codes $table(twin)]
    set first [first_difference $codes_cells $codes_copy $events]
    puts "first_code_difference = $first"

    # Strobes after a differing code no longer pair up.
    set count [expr {$first == 0 ? $events : $first}]
    set differences [differences [strobe_values $table(transistors) $vdd] [strobe_values $table(twin) $vdd] $count]
    set index 0
    foreach difference $differences {
        incr index
        puts [format "strobe %2d: code %d %d, vsum difference %+.3f mV" $index \
            [lindex $codes_cells [expr {$index - 1}]] [lindex $codes_copy [expr {$index - 1}]] [expr {$difference * 1e3}]]
    }
    puts [format "vsum_difference_largest_mv = %.3f" [expr {[twin::farthest $differences] * 1e3}]]
    puts [format "vsum_difference_last_mv = %.3f" [expr {[lindex $differences end] * 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh twin_compare.tcl DECK FIN_HZ"
        exit 2
    }
    if {[catch {twin_compare::main {*}$argv} message]} {
        puts stderr "twin_compare: $message"
        exit 1
    }
}
