# Reset test of the logic in Icarus: builds and runs the bench, and prints the
# count of outputs found unknown after pd.
#
#   tclsh benches/lib/logic_reset.tcl ?SOURCE ...?
#
# The sources default to the logic's RTL. The bench works in $SIGNOFF_DIR, or
# in build/logic_reset.

namespace eval logic_reset {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable sources {rtl/groft_loop.sv rtl/groft_decimator.sv rtl/groft_logic.sv}
    variable bench tests/rtl/groft_logic_reset_tb.sv
    variable includes rtl
    variable limit_seconds 600  ;# the bench stops itself by clock count; this only ends a hung run
}

# FIGURES
# The bench's summary as a dict. Every count must be present and whole, the
# run must have ended, pd must have left outputs unknown before it rose (so
# the bench can see a missing reset), and the loop must have run codes and
# samples through the filter.
proc logic_reset::parse {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is entier -strict $value] || $value < 0} {
                error "unreadable count: $line"
            }
            dict set found $name $value
        }
    }
    if {![regexp -line {^done$} $output]} {
        error "the bench did not finish"
    }
    foreach name {edges unknown_before_reset valid_pulses samples unknown_outputs} {
        if {![dict exists $found $name]} {
            error "the bench printed no $name"
        }
    }
    if {[dict get $found edges] == 0} {
        error "the bench checked no clock edge"
    }
    if {[dict get $found unknown_before_reset] == 0} {
        error "no output was unknown before pd rose, so a missing reset would go unseen"
    }
    if {[dict get $found valid_pulses] == 0 || [dict get $found samples] == 0} {
        error "the logic produced no code or no sample, so the run covered too little"
    }
    return $found
}

# RUN
proc logic_reset::run {folder args} {
    variable root
    variable sources
    variable bench
    variable includes
    variable limit_seconds
    set design {}
    foreach source [concat [expr {[llength $args] ? $args : $sources}] [list $bench]] {
        if {[file pathtype $source] ne "absolute"} {
            set source [file join $root $source]
        }
        if {![file readable $source]} {
            error "missing source $source"
        }
        lappend design $source
    }

    file mkdir $folder
    set image [file join $folder groft_logic_reset.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -I [file join $root $includes] -o $image {*}$design 2>@1} message]} {
        error "the bench does not compile:\n$message"
    }
    if {$message ne ""} {
        puts $message
    }

    set status [catch {exec timeout $limit_seconds vvp -n $image 2>@1} output]
    set log [open [file join $folder logic_reset.log] w]
    puts $log $output
    close $log
    if {$status} {
        error "vvp failed:\n$output"
    }
    return [parse $output]
}

proc logic_reset::main {args} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic_reset]
    }
    set found [run $folder {*}$args]
    puts "edges checked: [dict get $found edges], codes: [dict get $found valid_pulses], samples: [dict get $found samples]"
    puts "unknown_outputs = [dict get $found unknown_outputs]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic_reset::main {*}$argv} message]} {
        puts stderr "logic_reset: $message"
        exit 1
    }
}
