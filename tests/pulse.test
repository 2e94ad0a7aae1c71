package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches lib pulse.tcl]

# SYNTHETIC PULSE RUNS
# One row every 50 ps. Select "on" is held high for 1.2 us, then gives three
# pulses of 40 ns every 110 ns. While on, the current is 2 uA plus a step of
# height kick that decays with 2 ns; after turn-off it falls from 2 uA with
# 1 ns. Known answers, at 8 ns after an edge:
#   on error  = kick * exp(-4) / 2 uA
#   residue   = exp(-8)               (0.0335 %)
#   overshoot = kick * 2 ns * (1 - exp(-20)) for a positive kick
# A second select "on_b", when asked for, turns on 30 ns after each "on"
# pulse ends, for 20 ns, with 1 uA of its own. A spike, when asked for, adds
# its height for 1 ns after each turn-off, so its charge above the on value
# is spike * 1 ns - 2 uA * exp(-1) * 1 ns.
proc pulse_table {name kick {with_b 0} {hold 1.2e-6} {spike 0.0}} {
    set path [makeFile {} $name]
    set stream [open $path w]
    set header "time isource v(on)"
    if {$with_b} {
        append header " v(on_b)"
    }
    puts $stream $header
    set starts {}
    for {set pulse 0} {$pulse < 3} {incr pulse} {
        lappend starts [expr {$hold + 100e-9 + $pulse * 110e-9}]
    }
    set end [expr {[lindex $starts end] + 110e-9}]
    for {set step 0} {$step * 50e-12 <= $end} {incr step} {
        set time [expr {$step * 50e-12}]
        set on [expr {$time < $hold ? 1.2 : 0.0}]
        set on_b 0.0
        set current [expr {$time < $hold ? 2e-6 : 2e-6 * exp(-($time - $hold) / 1e-9)}]
        foreach start $starts {
            set stop [expr {$start + 40e-9}]
            if {$time >= $start && $time < $stop} {
                set on 1.2
                set current [expr {2e-6 + $kick * exp(-($time - $start) / 2e-9)}]
            } elseif {$time >= $stop && $time < $start + 110e-9} {
                set current [expr {2e-6 * exp(-($time - $stop) / 1e-9)}]
                if {$time < $stop + 1e-9} {
                    set current [expr {$current + $spike}]
                }
                if {$with_b && $time >= $stop + 30e-9 && $time < $stop + 50e-9} {
                    set on_b 1.2
                    set current [expr {$current + 1e-6}]
                }
            }
        }
        set row [format "%.6e %.10e %g" $time $current $on]
        if {$with_b} {
            append row [format " %g" $on_b]
        }
        puts $stream $row
    }
    close $stream
    return $path
}

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# KNOWN ANSWERS
test pulse-1 {a positive kick gives its error, residue and overshoot} -body {
    set figures [pulse::judge [table::load [pulse_table up.dat 0.2e-6]] v(on)]
    list [near [dict get $figures on_value] 2e-6 1e-6] \
        [near [dict get $figures on_error_pct] [expr {100 * 0.1 * exp(-4)}] 0.02] \
        [near [dict get $figures off_residue_pct] [expr {100 * exp(-8)}] 0.05] \
        [near [dict get $figures overshoot_fc] 0.4 0.03]
} -result {1 1 1 1}

test pulse-2 {a negative kick is an error but no overshoot} -body {
    set figures [pulse::judge [table::load [pulse_table down.dat -0.2e-6]] v(on)]
    list [near [dict get $figures on_error_pct] [expr {100 * 0.1 * exp(-4)}] 0.02] \
        [expr {[dict get $figures overshoot_fc] < 1e-6}]
} -result {1 1}

test pulse-3 {area above a reference counts only the part above} -body {
    # a ramp from -1 to +2 over 3 s crosses zero at 1 s, leaving a triangle
    # of 2 s by 2 above it, and the same ramp falling leaves the same
    list [pulse::area_above {0 -1 3 2} 0.0] [pulse::area_above {0 2 3 -1} 0.0] \
        [pulse::area_above {0 1 3 4} 2.0]
} -result {2.0 2.0 2.0}

test pulse-4 {the other select's turn-on ends the residue window} -body {
    set alone [pulse::judge [table::load [pulse_table alone.dat 0.0]] v(on)]
    set paired [pulse::judge [table::load [pulse_table paired.dat 0.0 1]] v(on)]
    near [dict get $paired off_residue_pct] [dict get $alone off_residue_pct] 1e-6
} -result 1

test pulse-5 {the other select gets its own on value from its first pulse} -body {
    # on_b is never held for 1 us, so it can't be judged
    pulse::judge [table::load [pulse_table paired.dat 0.0 1]] v(on_b)
} -returnCodes error -match glob -result {*less than 1 us*}

test spike-1 {a spike at turn-off gives its height and its charge above the on value} -body {
    set figures [pulse::judge [table::load [pulse_table spike.dat 0.0 0 1.2e-6 10e-6]] v(on)]
    list [near [dict get $figures spike_ua] 10.0 0.02] \
        [near [dict get $figures spike_fc] [expr {10.0 - 2.0 * exp(-1)}] 0.08] \
        [near [dict get $figures off_residue_pct] [expr {100 * exp(-8)}] 0.05]
} -result {1 1 1}

test spike-2 {a plain turn-off has no spike} -body {
    set figures [pulse::judge [table::load [pulse_table plain.dat 0.0]] v(on)]
    list [expr {abs([dict get $figures spike_ua]) < 1e-3}] [expr {[dict get $figures spike_fc] < 1e-3}]
} -result {1 1}

# WORST OF SEVERAL TABLES
test worst-3 {the larger spike is reported whichever table comes first} -body {
    set small [pulse_table small_spike.dat 0.0 0 1.2e-6 4e-6]
    set large [pulse_table large_spike.dat 0.0 0 1.2e-6 12e-6]
    set first [pulse::pulse_figures [list $small $large]]
    set second [pulse::pulse_figures [list $large $small]]
    list [near [dict get $first spike_ua] 12.0 0.02] [near [dict get $second spike_ua] 12.0 0.02] \
        [near [dict get $first spike_fc] [expr {12.0 - 2.0 * exp(-1)}] 0.08] \
        [near [dict get $second spike_fc] [expr {12.0 - 2.0 * exp(-1)}] 0.08]
} -match glob -result {1 1 1 1} -output *

test worst-1 {the larger kick is reported whichever table comes first} -body {
    set small [pulse_table small.dat 0.1e-6]
    set large [pulse_table large.dat 0.3e-6]
    set first [pulse::pulse_figures [list $small $large]]
    set second [pulse::pulse_figures [list $large $small]]
    list [near [dict get $first on_error_pct] [expr {100 * 0.15 * exp(-4)}] 0.02] \
        [near [dict get $second on_error_pct] [expr {100 * 0.15 * exp(-4)}] 0.02] \
        [near [dict get $first overshoot_fc] 0.6 0.03] \
        [near [dict get $second overshoot_fc] 0.6 0.03]
} -match glob -result {1 1 1 1} -output *

test worst-2 {pulse figures print one line per table and select} -body {
    pulse::pulse_figures [list [pulse_table small.dat 0.1e-6]]
} -match glob -output {small.dat v(on): on 2e-06 A*} -result *

# BAD INPUT
test bad-1 {a missing table fails} -body {
    table::load [file join [temporaryDirectory] nothing.dat]
} -returnCodes error -match glob -result {no table at *}

test bad-2 {a garbled row fails} -body {
    set path [makeFile "time isource v(on)\n0 1e-6 1.2\n1e-9 abc 1.2\n2e-9 1e-6 0" garbled.dat]
    table::load $path
} -returnCodes error -match glob -result {*holds 'abc', not a number}

test bad-3 {a short row fails} -body {
    set path [makeFile "time isource v(on)\n0 1e-6 1.2\n1e-9 1e-6\n2e-9 1e-6 0" short.dat]
    table::load $path
} -returnCodes error -match glob -result {*has 2 values, not 3}

test bad-4 {a table without a select column fails} -body {
    set path [makeFile "time isource\n0 1e-6\n1e-9 1e-6\n2e-9 1e-6" noselect.dat]
    pulse::pulse_figures [list $path]
} -returnCodes error -match glob -result {*has no select column}

test bad-5 {a hold shorter than 1 us fails} -body {
    pulse::judge [table::load [pulse_table brief.dat 0.0 0 0.5e-6]] v(on)
} -returnCodes error -match glob -result {*less than 1 us}

test bad-6 {a table without the current column fails} -body {
    set path [makeFile "time v(on)\n0 1.2\n1e-9 0\n2e-9 1.2" nocurrent.dat]
    pulse::judge [table::load $path] v(on)
} -returnCodes error -match glob -result {table has no column 'isource'}

test bad-7 {main fails on an unknown mode} -body {
    pulse::main settle x.dat
} -returnCodes error -result {unknown mode 'settle'}

# SYNTHETIC WAKE RUNS
# One row every 1 ns to 6 us. pd falls at 1 us. Each current rises from 0 as
# 1 - exp(-(t - 1 us - delay) / tau), so it enters the 0.5 % band for good
# at delay + tau * ln(200) after release. A drift adds a slope to ip.
proc wake_table {name delay_p tau_p delay_n tau_n {drift 0.0}} {
    set path [makeFile {} $name]
    set stream [open $path w]
    puts $stream "time v(pd) ip in"
    for {set step 0} {$step <= 6000} {incr step} {
        set time [expr {$step * 1e-9}]
        set pd [expr {$time < 1e-6 ? 1.2 : 0.0}]
        set currents {}
        foreach delay [list $delay_p $delay_n] tau [list $tau_p $tau_n] top {2e-6 2.286e-6} {
            set since [expr {$time - 1e-6 - $delay}]
            lappend currents [expr {$since <= 0 ? 0.0 : $top * (1 - exp(-$since / $tau))}]
        }
        set ip [expr {[lindex $currents 0] + $drift * $time}]
        puts $stream [format "%.6e %g %.10e %.10e" $time $pd $ip [lindex $currents 1]]
    }
    close $stream
    return $path
}

test wake-1 {wake-up is the later of the two settling times} -body {
    set slow_p [pulse::wake_figures [wake_table p_slow.dat 0.2e-6 0.1e-6 0.1e-6 0.05e-6]]
    set slow_n [pulse::wake_figures [wake_table n_slow.dat 0.1e-6 0.05e-6 0.2e-6 0.1e-6]]
    set expected [expr {0.2 + 0.1 * log(200)}]
    list [near $slow_p $expected 0.01] [near $slow_n $expected 0.01]
} -result {1 1}

test wake-2 {a current still drifting at the end fails} -body {
    pulse::wake_figures [wake_table drift.dat 0.1e-6 0.05e-6 0.1e-6 0.05e-6 20.0]
} -returnCodes error -match glob -result {current still drifts at the end*}

test wake-3 {pd that never falls fails} -body {
    set path [makeFile "time v(pd) ip in\n0 1.2 0 0\n1e-6 1.2 0 0\n2e-6 1.2 0 0" stuck.dat]
    pulse::wake_figures $path
} -returnCodes error -result {pd never falls}

test wake-4 {a run too short after release fails} -body {
    set path [makeFile "time v(pd) ip in\n0 1.2 0 0\n1.2e-6 1.2 0 0\n1.21e-6 0 1e-6 1e-6\n1.8e-6 0 1e-6 1e-6" brief.dat]
    pulse::wake_figures $path
} -returnCodes error -result {the run ends too soon after release}

# VSUM-DEPENDENT CHARGE
# Two selects, each held for 1.2 us and then pulsed twice for 40 ns, with an
# ideal step on and a 1 ns tail off. The tail adds on x 1 ns at turn-off, so a
# packet of 4 clocks carries on x (4 / 84 MHz + 1 ns).
proc source_table {name on_a on_b} {
    set path [makeFile {} $name]
    set stream [open $path w]
    puts $stream "time isource v(on_a) v(on_b)"
    set spans [list a 0.0 1.2e-6 b 1.25e-6 2.45e-6 a 2.5e-6 2.54e-6 b 2.6e-6 2.64e-6 \
        a 2.7e-6 2.74e-6 b 2.8e-6 2.84e-6]
    for {set step 0} {$step * 50e-12 <= 2.9e-6} {incr step} {
        set time [expr {$step * 50e-12}]
        set select [dict create a 0.0 b 0.0]
        set current 0.0
        foreach {which start stop} $spans {
            set on [expr {$which eq "a" ? $on_a : $on_b}]
            if {$time >= $start && $time < $stop} {
                dict set select $which 1.2
                set current [expr {$current + $on}]
            } elseif {$time >= $stop} {
                set current [expr {$current + $on * exp(-($time - $stop) / 1e-9)}]
            }
        }
        puts $stream [format "%.6e %.10e %g %g" $time $current [dict get $select a] [dict get $select b]]
    }
    close $stream
    return $path
}

proc expected_slope {low high} {
    expr {1e15 * ($high - $low) * (4.0 / 84e6 + 1e-9) / 0.48}
}

test slope-1 {a source that drains vsum restores with a current that rises with vsum} -body {
    set low [source_table low.dat 2.0e-6 2.0e-6]
    set high [source_table high.dat 2.02e-6 2.0e-6]
    set out [pulse::slope_figures out 4 0.30 $low 0.78 $high]
    set into [pulse::slope_figures into 4 0.30 $low 0.78 $high]
    list [near [dict get $out slope_fc_per_v] [expected_slope 2.0e-6 2.02e-6] 0.02] \
        [near [dict get $into slope_fc_per_v] [expr {-[expected_slope 2.0e-6 2.02e-6]}] 0.02] \
        [near [dict get $out slope_on_fc_per_v] [expr {1e15 * 0.02e-6 * 4.0 / 84e6 / 0.48}] 0.02]
} -match glob -result {1 1 1} -output *

test slope-2 {the select with the larger slope is reported in either column order} -body {
    set low [source_table low.dat 2.0e-6 2.0e-6]
    set first [pulse::slope_figures out 4 0.30 $low 0.78 [source_table high_a.dat 2.03e-6 2.01e-6]]
    set second [pulse::slope_figures out 4 0.30 $low 0.78 [source_table high_b.dat 2.01e-6 2.03e-6]]
    list [near [dict get $first slope_fc_per_v] [expected_slope 2.0e-6 2.03e-6] 0.02] \
        [near [dict get $second slope_fc_per_v] [expected_slope 2.0e-6 2.03e-6] 0.02]
} -match glob -result {1 1} -output *

test slope-3 {an unknown direction fails} -body {
    set low [source_table low.dat 2.0e-6 2.0e-6]
    pulse::slope_figures sideways 4 0.30 $low 0.78 $low
} -returnCodes error -result {direction 'sideways' is neither into nor out}

test slope-4 {levels in the wrong order fail} -body {
    set low [source_table low.dat 2.0e-6 2.0e-6]
    pulse::slope_figures out 4 0.78 $low 0.30 $low
} -returnCodes error -match glob -result {needs a positive on-time*}

test slope-5 {a garbled level fails} -body {
    set low [source_table low.dat 2.0e-6 2.0e-6]
    pulse::slope_figures out 4 0.3O $low 0.78 $low
} -returnCodes error -result {'0.3O' is not a number}

test slope-6 {main prints the pulse and slope figures} -body {
    set low [source_table low.dat 2.0e-6 2.0e-6]
    set high [source_table high.dat 2.02e-6 2.0e-6]
    pulse::main source out 4 0.30 $low 0.78 $high
} -match glob -output {*on_error_pct = *slope_fc_per_v = *slope_switching_fc_per_v = *}

cleanupTests
