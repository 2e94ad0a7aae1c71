namespace eval gating_cost {
    variable clock_hz 84e6
}

# LOG READING
# The gating deck stops at both ends of its window and prints "cost: at TIME s",
# then ngspice's rusage lines for the analysis time and the accepted timepoints,
# both counted from the start of the run.
proc gating_cost::marks {text} {
    set marks {}
    set mark {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^cost: at (\S+) s$} $line -> time]} {
            if {[dict size $mark] > 0} {
                lappend marks [finish_mark $mark]
            }
            if {![string is double -strict $time]} {
                error "mark time '$time' is not a number"
            }
            set mark [dict create time $time]
        } elseif {[dict size $mark] > 0 && [regexp {^Transient analysis time = (\S+)$} $line -> seconds]} {
            dict set mark seconds $seconds
        } elseif {[dict size $mark] > 0 && [regexp {^Accepted timepoints = (\S+)$} $line -> points]} {
            dict set mark points $points
        }
    }
    if {[dict size $mark] > 0} {
        lappend marks [finish_mark $mark]
    }
    return $marks
}

proc gating_cost::finish_mark {mark} {
    foreach key {seconds points} {
        if {![dict exists $mark $key]} {
            error "the mark at [dict get $mark time] s has no $key"
        }
    }
    if {![string is double -strict [dict get $mark seconds]]} {
        error "analysis time '[dict get $mark seconds]' is not a number"
    }
    if {![string is entier -strict [dict get $mark points]]} {
        error "timepoint count '[dict get $mark points]' is not a whole number"
    }
    return $mark
}

# FIGURES
proc gating_cost::figures {text} {
    variable clock_hz
    set marks [marks $text]
    if {[llength $marks] != 2} {
        error "expected 2 cost marks, found [llength $marks]"
    }
    lassign $marks open close
    set span [expr {[dict get $close time] - [dict get $open time]}]
    set points [expr {[dict get $close points] - [dict get $open points]}]
    set seconds [expr {[dict get $close seconds] - [dict get $open seconds]}]
    if {$span <= 0 || $points <= 0 || $seconds < 0} {
        error "the window does not move forward (span $span s, $points timepoints, $seconds s)"
    }
    return [dict create \
        timepoints_per_clock [expr {$points / ($span * $clock_hz)}] \
        cpu_s_per_us [expr {$seconds / ($span * 1e6)}]]
}

# MAIN
# tclsh benches/lib/gating_cost.tcl [LOG], by default run.log in $SIGNOFF_DIR
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "gating_cost: no log given and SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        set stream [open $path]
        set text [read $stream]
        close $stream
        set figures [gating_cost::figures $text]
    } message]} {
        puts stderr "gating_cost: $message"
        exit 1
    }
    puts [format "timepoints_per_clock = %.1f" [dict get $figures timepoints_per_clock]]
    puts [format "cpu_s_per_us = %.3g" [dict get $figures cpu_s_per_us]]
}
