# Tables written by ngspice's wrdata with wr_vecnames and wr_singlescale: a
# header line of vector names, then one row a timepoint, time first.

namespace eval table {}

# READING
# A relative path is taken in the run folder that signoff names.
proc table::load {path} {
    if {[file pathtype $path] ne "absolute" && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    if {![file readable $path]} {
        error "no table at $path"
    }
    set stream [open $path]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream
    if {[llength $lines] < 3} {
        error "table $path has fewer than two rows"
    }
    set names [string tolower [string trim [lindex $lines 0]]]
    if {[lindex $names 0] ne "time"} {
        error "table $path does not start with a time column"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    set last -1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [string trim $line]
        if {[llength $values] != [llength $names]} {
            error "line $number of $path has [llength $values] values, not [llength $names]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "line $number of $path holds '$value', not a number"
            }
            dict lappend columns $name $value
        }
        set time [lindex $values 0]
        if {$time < $last} {
            error "line $number of $path goes back in time"
        }
        set last $time
    }
    return $columns
}

proc table::column {table name} {
    if {![dict exists $table $name]} {
        error "table has no column '$name'"
    }
    return [dict get $table $name]
}

# EDGES
# times where a signal crosses the threshold upwards (rise) or downwards
# (fall), interpolated between rows
proc table::crossings {times values threshold direction} {
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $threshold && $value >= $threshold}]
        set down [expr {$previous >= $threshold && $value < $threshold}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set share [expr {($threshold - $previous) / double($value - $previous)}]
            lappend result [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

proc table::value_at {times values when} {
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    if {$when < $previous_time} {
        error "no sample at [format %.4g $when] s"
    }
    foreach time $times value $values {
        if {$time >= $when} {
            if {$time == $previous_time} {
                return $value
            }
            set share [expr {($when - $previous_time) / double($time - $previous_time)}]
            return [expr {$previous + $share * ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    error "no sample at [format %.4g $when] s"
}

# the first of the sorted times after the given one, or "" where none is
proc table::first_after {times after} {
    foreach time $times {
        if {$time > $after} {
            return $time
        }
    }
    return ""
}
