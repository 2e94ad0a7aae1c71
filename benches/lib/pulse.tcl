# Settling, residue, overshoot and wake-up figures of the switched sources,
# from the wrdata tables that the pulse and wake decks write.
#
#   tclsh benches/lib/pulse.tcl pulse TABLE...
#   tclsh benches/lib/pulse.tcl source into|out ON_CLOCKS LEVEL TABLE LEVEL TABLE
#   tclsh benches/lib/pulse.tcl wake TABLE
#
# A pulse table has a header line of vector names (wr_vecnames) and one time
# column (wr_singlescale), the source current as "isource" (positive while the
# source is on, whichever its direction) and one logic column per select input,
# named v(on...). A wake table has the columns time, v(pd), ip and in.

# A window that ends at a switching edge stops 0.2 ns before the select
# crosses mid-supply, because the cell starts to switch while its input is
# still ramping. That charge belongs to the next edge, not to the settling.
source [file join [file dirname [info script]] table.tcl]

namespace eval pulse {
    variable settle 8e-9        ;# judging starts this long after an edge
    variable edge 0.2e-9        ;# guard before the next edge
    variable hold_least 1e-6    ;# the on value needs a hold at least this long
    variable on_window 90e-9    ;# the on value is the mean over this much
    variable on_gap 10e-9       ;# ending this long before the hold ends
    variable band 0.005         ;# wake-up band around the final current
    variable flat_window 0.5e-6 ;# final value and flatness windows
    variable flat_limit 0.0005  ;# largest drift between the last two windows
    variable clock_hz 84e6
}

# TABLE READING


# WAVEFORM HELPERS


# The waveform between two times as {time value} pairs, with both ends
# interpolated, so that every figure sees exactly its window.
proc pulse::window {times values from to} {
    if {$to <= $from} {
        error "empty window from [format %.4g $from] to [format %.4g $to] s"
    }
    set points [list $from [table::value_at $times $values $from]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend points $time $value
        }
    }
    lappend points $to [table::value_at $times $values $to]
    return $points
}

proc pulse::mean {points} {
    set area 0.0
    foreach {time value} $points {
        if {[info exists previous_time]} {
            set area [expr {$area + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return [expr {$area / ($time - [lindex $points 0])}]
}

proc pulse::largest_deviation {points reference} {
    set worst 0.0
    foreach {time value} $points {
        set worst [expr {max($worst, abs($value - $reference))}]
    }
    return $worst
}

# Area above the reference only, piecewise linear, so that a segment that
# crosses the reference counts its upper part alone.
proc pulse::area_above {points reference} {
    set area 0.0
    foreach {time value} $points {
        set excess [expr {$value - $reference}]
        if {[info exists previous_time]} {
            set span [expr {$time - $previous_time}]
            if {$excess >= 0 && $previous_excess >= 0} {
                set area [expr {$area + 0.5 * ($excess + $previous_excess) * $span}]
            } elseif {$excess > 0 || $previous_excess > 0} {
                set high [expr {max($excess, $previous_excess)}]
                set part [expr {$span * $high / ($high + abs(min($excess, $previous_excess)))}]
                set area [expr {$area + 0.5 * $high * $part}]
            }
        }
        set previous_time $time
        set previous_excess $excess
    }
    return $area
}

# PULSES
# Returns the on intervals of one select column as {rise fall} pairs. A
# column that is high at the start has its first rise at the table's start.
proc pulse::intervals {times select} {
    set top 0.0
    foreach value $select {
        set top [expr {max($top, $value)}]
    }
    if {$top <= 0.0} {
        error "select input never rises"
    }
    set threshold [expr {0.5 * $top}]
    set rises [table::crossings $times $select $threshold rise]
    set falls [table::crossings $times $select $threshold fall]
    if {[lindex $select 0] >= $threshold} {
        set rises [linsert $rises 0 [lindex $times 0]]
    }
    set result {}
    foreach rise $rises {
        set fall [table::first_after $falls $rise]
        if {$fall ne ""} {
            lappend result [list $rise $fall]
        }
    }
    return $result
}

# Figures of one select column: the on value from its first hold, then the
# error, residue and overshoot of its last pulse, and the spike at its
# turn-off (peak and charge above the on value until judging starts). The next turn-on is the
# first rise of any select after that pulse, or else the end of the table.
proc pulse::judge {table name} {
    variable settle
    variable edge
    variable hold_least
    variable on_window
    variable on_gap
    set times [table::column $table time]
    set current [table::column $table isource]
    set own [intervals $times [table::column $table $name]]
    if {[llength $own] < 2} {
        error "$name has no pulse after its hold"
    }
    lassign [lindex $own 0] hold_start hold_end
    if {$hold_end - $hold_start < $hold_least} {
        error "$name is held on for [format %.3g [expr {$hold_end - $hold_start}]] s, less than 1 us"
    }
    set on_value [mean [window $times $current [expr {$hold_end - $on_gap - $on_window}] [expr {$hold_end - $on_gap}]]]
    if {$on_value <= 0} {
        error "$name has no on current ([format %.4g $on_value] A)"
    }

    lassign [lindex $own end] on off
    set next [lindex $times end]
    foreach select [dict keys $table v(on*)] {
        foreach interval [intervals $times [table::column $table $select]] {
            set rise [lindex $interval 0]
            if {$rise > $off && $rise < $next} {
                set next $rise
            }
        }
    }

    set on_points [window $times $current [expr {$on + $settle}] [expr {$off - $edge}]]
    set off_points [window $times $current [expr {$off + $settle}] [expr {$next - $edge}]]
    set edge_points [window $times $current $on [expr {$off - $edge}]]
    set spike_points [window $times $current [expr {$off - $edge}] [expr {$off + $settle}]]
    set peak $on_value
    foreach {time value} $spike_points {
        set peak [expr {max($peak, $value)}]
    }
    set middle [expr {0.5 * ($on + $off)}]
    set rise_points [window $times $current [expr {$on - $edge}] $middle]
    set fall_points [window $times $current $middle [expr {$next - $edge}]]
    set turn_on [expr {[mean $rise_points] * ($middle - $on + $edge) - $on_value * ($middle - $on)}]
    set turn_off [expr {[mean $fall_points] * ($next - $edge - $middle) - $on_value * ($off - $middle)}]
    return [dict create \
        on_value $on_value \
        on_error_pct [expr {100.0 * [largest_deviation $on_points $on_value] / $on_value}] \
        off_residue_pct [expr {100.0 * [largest_deviation $off_points 0.0] / $on_value}] \
        overshoot_fc [expr {1e15 * [area_above $edge_points $on_value]}] \
        turn_on_fc [expr {1e15 * $turn_on}] \
        turn_off_fc [expr {1e15 * $turn_off}] \
        spike_ua [expr {1e6 * ($peak - $on_value)}] \
        spike_fc [expr {1e15 * [area_above $spike_points $on_value]}]]
}

# Figures of every select of one table, as a dict by select name
proc pulse::table_figures {path} {
    set table [table::load $path]
    set selects [dict keys $table v(on*)]
    if {[llength $selects] == 0} {
        error "table $path has no select column"
    }
    set result [dict create]
    foreach name $selects {
        dict set result $name [judge $table $name]
    }
    return $result
}

# Prints a line for each table and select and returns the worst figures.
# judged holds a path and its table_figures for each table.
proc pulse::report_worst {judged} {
    set worst [dict create on_error_pct 0.0 off_residue_pct 0.0 overshoot_fc 0.0 spike_ua 0.0 spike_fc 0.0]
    foreach {path selects} $judged {
        dict for {name figures} $selects {
            puts [format "%s %s: on %.5g A, error %.4f %%, residue %.4f %%, overshoot %.4f fC, charge error at turn-on %+.4f fC and turn-off %+.4f fC, spike at turn-off %.3f uA and %.4f fC" \
                [file tail $path] $name [dict get $figures on_value] [dict get $figures on_error_pct] \
                [dict get $figures off_residue_pct] [dict get $figures overshoot_fc] \
                [dict get $figures turn_on_fc] [dict get $figures turn_off_fc] \
                [dict get $figures spike_ua] [dict get $figures spike_fc]]
            foreach key [dict keys $worst] {
                dict set worst $key [expr {max([dict get $worst $key], [dict get $figures $key])}]
            }
        }
    }
    return $worst
}

proc pulse::pulse_figures {paths} {
    if {[llength $paths] == 0} {
        error "no tables given"
    }
    set judged {}
    foreach path $paths {
        lappend judged $path [table_figures $path]
    }
    return [report_worst $judged]
}

# VSUM-DEPENDENT CHARGE
# The charge of one packet in the source's own direction, on value over the
# on-time plus the charge errors at turn-on and turn-off, is taken at two
# levels of vsum. The slope is printed with the restoring sense positive: a
# source that feeds vsum must give less as vsum rises, one that drains it more.
proc pulse::packet_fc {figures on_time} {
    expr {1e15 * [dict get $figures on_value] * $on_time + [dict get $figures turn_on_fc] \
        + [dict get $figures turn_off_fc]}
}

# The sense of a source's direction, after the arguments are checked
proc pulse::slope_sense {direction on_clocks low_level high_level} {
    switch -- $direction {
        into {set sense -1.0}
        out {set sense 1.0}
        default {error "direction '$direction' is neither into nor out"}
    }
    foreach value [list $on_clocks $low_level $high_level] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$on_clocks <= 0 || $high_level <= $low_level} {
        error "needs a positive on-time and a high level above the low level"
    }
    return $sense
}

# low and high are the table_figures of the two levels
proc pulse::slope_of {sense on_clocks low_level low high_level high} {
    variable clock_hz
    set on_time [expr {$on_clocks / $clock_hz}]
    set span [expr {$high_level - $low_level}]
    set worst ""
    dict for {name low_figures} $low {
        if {![dict exists $high $name]} {
            error "the high level's table has no select $name"
        }
        set high_figures [dict get $high $name]
        set on_part [expr {$sense * 1e15 * ([dict get $high_figures on_value] - [dict get $low_figures on_value]) * $on_time / $span}]
        set total [expr {$sense * ([packet_fc $high_figures $on_time] - [packet_fc $low_figures $on_time]) / $span}]
        puts [format "%s: %+.3f fC/V, of which %+.3f from the on value over %.2f clocks" \
            $name $total $on_part $on_clocks]
        if {$worst eq "" || abs($total) > abs([dict get $worst slope_fc_per_v])} {
            set worst [dict create slope_fc_per_v $total slope_on_fc_per_v $on_part \
                slope_switching_fc_per_v [expr {$total - $on_part}]]
        }
    }
    return $worst
}

proc pulse::slope_figures {direction on_clocks low_level low_path high_level high_path} {
    set sense [slope_sense $direction $on_clocks $low_level $high_level]
    return [slope_of $sense $on_clocks $low_level [table_figures $low_path] $high_level [table_figures $high_path]]
}

# WAKE-UP
# Time from the pd release until both currents stay within the band around
# their final values. The final value is the mean of the last window, and it
# must agree with the window before it, or the run was too short.
proc pulse::settled_after {times values from} {
    variable band
    variable flat_window
    variable flat_limit
    set end [lindex $times end]
    if {$end - 2 * $flat_window <= $from} {
        error "the run ends too soon after release"
    }
    set final [mean [window $times $values [expr {$end - $flat_window}] $end]]
    set before [mean [window $times $values [expr {$end - 2 * $flat_window}] [expr {$end - $flat_window}]]]
    if {$final <= 0} {
        error "final current is [format %.4g $final] A"
    }
    if {abs($before - $final) > $flat_limit * $final} {
        error "current still drifts at the end ([format %.3g [expr {100.0 * ($before - $final) / $final}]] % in [format %.3g $flat_window] s)"
    }
    set limit [expr {$band * $final}]
    set last_out -1
    set index 0
    foreach time $times value $values {
        if {$time >= $from && abs($value - $final) > $limit} {
            set last_out $index
        }
        incr index
    }
    if {$last_out < 0} {
        return $from
    }
    if {$last_out == [llength $times] - 1} {
        error "current is outside the band at the end"
    }
    set time [lindex $times $last_out]
    set value [lindex $values $last_out]
    set next_time [lindex $times $last_out+1]
    set next_value [lindex $values $last_out+1]
    set boundary [expr {$value > $final ? $final + $limit : $final - $limit}]
    set share [expr {($boundary - $value) / double($next_value - $value)}]
    return [expr {$time + $share * ($next_time - $time)}]
}

proc pulse::wake_figures {path} {
    set table [table::load $path]
    set times [table::column $table time]
    set pd [table::column $table v(pd)]
    set top 0.0
    foreach value $pd {
        set top [expr {max($top, $value)}]
    }
    set release [lindex [table::crossings $times $pd [expr {0.5 * $top}] fall] 0]
    if {$release eq ""} {
        error "pd never falls"
    }
    set ip [settled_after $times [table::column $table ip] $release]
    set in [settled_after $times [table::column $table in] $release]
    return [expr {1e6 * (max($ip, $in) - $release)}]
}

proc pulse::print_figures {figures} {
    dict for {key value} $figures {
        puts "$key = [format %.4f $value]"
    }
}

proc pulse::main {mode args} {
    switch -- $mode {
        pulse {
            print_figures [pulse_figures $args]
        }
        source {
            if {[llength $args] != 6} {
                error "source takes a direction, the on-time in clocks and two levels with their tables"
            }
            lassign $args direction on_clocks low_level low_path high_level high_path
            set sense [slope_sense $direction $on_clocks $low_level $high_level]
            set low [table_figures $low_path]
            set high [table_figures $high_path]
            print_figures [report_worst [list $low_path $low $high_path $high]]
            print_figures [slope_of $sense $on_clocks $low_level $low $high_level $high]
        }
        wake {
            if {[llength $args] != 1} {
                error "wake takes one table"
            }
            puts "wake_us = [format %.4f [wake_figures [lindex $args 0]]]"
        }
        default {
            error "unknown mode '$mode'"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh pulse.tcl pulse TABLE... | source into|out ON_CLOCKS LEVEL TABLE LEVEL TABLE | wake TABLE"
        exit 2
    }
    if {[catch {pulse::main {*}$argv} message]} {
        puts stderr "pulse: $message"
        exit 1
    }
}
