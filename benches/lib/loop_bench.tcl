# A whole-loop bench with gating as transistors or with its sequential logic
# as the twin. The twin form first runs the delay run of gating at the same
# corner and prints the delays that it takes from it.
#
#   tclsh benches/lib/loop_bench.tcl DECK FIN_HZ transistors|twin ?RELEASE? ?model?
#
# RELEASE, the count of run's rise that the loop figures start from, serves
# a run that loses lock and restarts. "model" also runs the model with the
# same input and the parameters of block simulations at the same corner, and
# prints model_error.

source [file join [file dirname [info script]] model_params.tcl]
source [file join [file dirname [info script]] loop_figures.tcl]

namespace eval loop_bench {}

# Runs the deck in the folder and prints the figures that its log echoes and
# those of loop_figures.tcl.
proc loop_bench::run {folder deck fin_hz form args} {
    set release 1
    set model 0
    foreach argument $args {
        if {$argument eq "model"} {
            set model 1
        } else {
            set release $argument
        }
    }
    if {$model && $form ne "twin"} {
        error "the model needs the delay run of the twin form"
    }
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
    if {$model} {
        agreement $folder $deck $fin_hz $release
    }
}

# MODEL AGREEMENT
# The model takes the delays of this run's delay run and the other
# parameters from block simulations here. It starts awake and without
# noise, as the deck starts from its operating point and its devices are
# silent, and its first input edge crosses mid-supply where the deck's does,
# half way up its 1 ns edge.
proc loop_bench::agreement {folder deck fin_hz release} {
    set vdd $::env(SIGNOFF_VDD)
    set params [model_params::blocks $folder $vdd [file join $folder delays.dat] $twin::delay_pd_on]
    foreach name {noise_mv wake_ns} {
        dict set params $name 0.0
    }
    dict set params seed 1

    if {![regexp -line {fin_delay=(\S+)n} [twin::expand $deck] -> delay_ns]} {
        error "$deck gives no fin_delay in ns"
    }
    set stream [file join $folder codes_model.txt]
    set settings [dict create fin_hz $fin_hz deviation_hz 0 message_hz 12e3 phase 0 \
        first_ns [expr {$delay_ns + 0.5}] codes $loop_figures::last_event out $stream]
    set params [dict merge $params [model_params::release $folder $vdd $params $settings]]
    puts [model_params::report $params]
    puts [model_params::release_report $params]

    set figures [model_params::run $folder $params $settings]
    if {[dict get $figures model_releases] != 1} {
        error "the model released [dict get $figures model_releases] times"
    }
    if {[dict get $figures model_preset_tap] != [dict get $params release_tap]} {
        error "the model let go tap [dict get $figures model_preset_tap], not tap [dict get $params release_tap]"
    }
    set model_codes [split [string trim [read_file $stream]] \n]
    set table [table::load [file join $folder loop.dat]]
    set codes [loop_figures::codes $table [loop_figures::release_time $table $release]]
    set model_mean [loop_figures::mean_code $model_codes]
    set mean [loop_figures::mean_code $codes]
    puts "model_shared_events = [loop_figures::shared_events $codes $model_codes]"
    puts "model_mean_code = [format %.4f $model_mean]"
    puts "model_error = [format %.4f [expr {abs($mean - $model_mean)}]]"
}

proc loop_bench::read_file {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] > 5} {
        puts stderr "usage: tclsh loop_bench.tcl DECK FIN_HZ transistors|twin ?RELEASE? ?model?"
        exit 2
    }
    if {[catch {loop_bench::run $::env(SIGNOFF_DIR) {*}$argv} message]} {
        puts stderr "loop_bench: $message"
        exit 1
    }
}
