# A whole-loop bench with gating as transistors or with its sequential logic
# as the twin. The twin form first runs the delay run of gating at the same
# corner and prints the delays that it takes from it.
#
#   tclsh benches/lib/loop_bench.tcl DECK FIN_HZ transistors|twin ?RELEASE?
#
# RELEASE, the count of run's rise that the loop figures start from, serves
# a run that loses lock and restarts.

source [file join [file dirname [info script]] twin.tcl]
source [file join [file dirname [info script]] loop_figures.tcl]

namespace eval loop_bench {}

# Runs the deck in the folder and prints the figures that its log echoes and
# those of loop_figures.tcl.
proc loop_bench::run {folder deck fin_hz form {release 1}} {
    set vdd $::env(SIGNOFF_VDD)
    file mkdir $folder
    if {$form eq "twin"} {
        puts [twin::report [twin::calibrate $folder $vdd]]
    }

    set lines [split [twin::expand $deck] \n]
    set title [lindex $lines 0]
    set body [join [lsearch -all -inline -not -exact [lrange $lines 1 end] .end] \n]
    if {![regexp -line {^\.tran\s+\S+\s+(\S+)} $body -> stop]} {
        error "$deck has no .tran line"
    }
    set stop [string map {u e-6 n e-9} $stop]
    set log [twin::simulate $folder loop "$title, gating as $form" \
        "[twin::gating_form $folder $form]\n$body" loop.dat $stop]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
            puts "$name = $value"
        }
    }
    loop_figures::main [file join $folder loop.dat] $fin_hz $release
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        puts stderr "usage: tclsh loop_bench.tcl DECK FIN_HZ transistors|twin ?RELEASE?"
        exit 2
    }
    if {[catch {loop_bench::run $::env(SIGNOFF_DIR) {*}$argv} message]} {
        puts stderr "loop_bench: $message"
        exit 1
    }
}
