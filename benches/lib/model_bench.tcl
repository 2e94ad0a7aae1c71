# The model bench: the model's parameters from block simulations at the
# corner, then the model on the test signal at 8 input phases, and the SNR
# of its code stream and of the decimation filter's output.
#
#   tclsh benches/lib/model_bench.tcl ?blocks|carriers?   (in a signoff command bench)
#   tclsh benches/lib/model_bench.tcl mismatch SIGMA_LO SIGMA_MID SIGMA_HI
#
# "blocks" stops after the parameters. "carriers" runs the test signal at
# other carriers in place of the 8 phases at 10 MHz, for the datasheet.
# "mismatch" adds to each comparator's trip point an offset drawn from its
# mismatch sigma in mV, for three fixed seeds, for the datasheet.

source [file join [file dirname [info script]] model_params.tcl]
source [file join [file dirname [info script]] pulse.tcl]

namespace eval model_bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable phases 8
    variable codes 131072
    variable carrier_hz 10e6
    variable deviation_hz 500e3
    variable message_hz 12e3
    variable carriers {9.2e6 9.6e6 10.0e6 10.4e6 10.8e6}
    variable carrier_phases {0 2 4 6}
    variable first_ns 3.6
    variable mismatch_seeds {1 2 3}
}

# INPUT PHASES
# The first input edge of phase j is moved by j / count of a clock period.
# Carrier-period steps would not do, because at 10 MHz they fall 1.05
# clocks apart and so cover only a third of the clock.
proc model_bench::first_edge_ns {phase count} {
    variable first_ns
    if {![string is integer -strict $count] || $count < 1} {
        error "phase count '$count' is not a positive whole number"
    }
    if {![string is integer -strict $phase] || $phase < 0 || $phase >= $count} {
        error "phase '$phase' is not a whole number from 0 to [expr {$count - 1}]"
    }
    expr {$first_ns + $phase * 1e9 / ($count * $model_params::clock_hz)}
}

# WAKE
# The wake deck of the wake_up row, run here again, since benches share no
# results.
proc model_bench::wake {folder} {
    variable root
    set lines [split [twin::expand [file join $root benches wake.sp]] \n]
    set body [join [lsearch -all -inline -not -exact [lrange $lines 1 end] .end] \n]
    twin::simulate $folder wake "GROFT model block run, wake" $body wake.dat 6.2e-6
    return [dict create wake_ns [expr {[pulse::wake_figures [file join $folder wake.dat]] * 1e3}]]
}

# NOISE
# The comparator's input noise from .noise, an estimate: the white density
# of the input pair and filters referred to the input while the comparator
# integrates, over the noise bandwidth of an integration as long as its
# decision, 1 / (2 compare_ns).
proc model_bench::noise {folder compare_ns} {
    variable root
    set body [twin::expand [file join $root benches model noise.sp]]
    set log [twin::run_deck $folder noise "GROFT model block run, noise" $body]
    if {![regexp -line {^inoise_density_v = (\S+)$} $log -> density] || ![string is double -strict $density]} {
        error "the noise run printed no input noise density"
    }
    if {!($density > 0 && $density < 1e-3)} {
        error "the noise run printed an input noise density of $density V per root hertz"
    }
    set bandwidth [expr {0.5 / ($compare_ns * 1e-9)}]
    return [dict create noise_mv [expr {$density * sqrt($bandwidth) * 1e3}]]
}

proc model_bench::main {{stop ""}} {
    variable root
    set folder $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    file mkdir $folder

    # PARAMETERS
    twin::gating_run $folder delays transistors [twin::delay_levels] [twin::delay_saves]
    set params [model_params::blocks $folder $vdd [file join $folder delays.dat] $twin::delay_pd_on]
    set params [dict merge $params [wake $folder]]
    set params [dict merge $params [noise $folder [dict get $params compare_ns]]]
    puts [model_params::report $params]
    puts [format "loop_gain = %.4f" [model_params::loop_gain $params]]
    if {$stop eq "blocks"} {
        return
    }
    if {$stop eq "carriers"} {
        carriers $folder $vdd $params
        return
    }
    if {[lindex $stop 0] eq "mismatch"} {
        mismatch $folder $vdd $params {*}[lrange $stop 1 end]
        return
    }

    # TEST SIGNAL
    set streams [test_signal $folder $vdd $params codes 1]

    # SPECTRA
    # the code stream, and the output of the decimation filter's reference,
    # which the filter in logic matches bit for bit
    puts [exec python3 [file join $root benches lib spectrum.py] codes {*}$streams 2>@1]
    set outputs {}
    foreach stream $streams {
        set output [file rootname $stream].decimated.txt
        exec python3 [file join $root model decimator.py] decimate $stream > $output 2>@1
        lappend outputs $output
    }
    puts [exec python3 [file join $root benches lib spectrum.py] decimated {*}$outputs 2>@1]
}

# The 8 phases of the test signal at 10 MHz, each written as NAME_PHASE.txt
# in the folder. Returns the streams' paths.
proc model_bench::test_signal {folder vdd params name report} {
    variable phases
    variable codes
    variable carrier_hz
    variable deviation_hz
    variable message_hz
    set streams {}
    for {set phase 0} {$phase < $phases} {incr phase} {
        set stream [file join $folder ${name}_$phase.txt]
        set settings [dict create fin_hz $carrier_hz deviation_hz $deviation_hz message_hz $message_hz \
            phase 0 first_ns [first_edge_ns $phase $phases] codes $codes out $stream seed [expr {$phase + 1}]]
        set run_params [dict merge $params [model_params::release $folder $vdd $params $settings]]
        if {$phase == 0 && $report} {
            puts [model_params::release_report $run_params]
        }
        set figures [model_params::run $folder $run_params $settings]
        if {[dict get $figures model_releases] != 1 || [dict get $figures model_carry_events] != $codes} {
            error "phase $phase: [dict get $figures model_releases] releases and [dict get $figures model_carry_events] Carry events"
        }
        if {[dict get $figures model_preset_tap] != [dict get $run_params release_tap]} {
            error "phase $phase: the model let go tap [dict get $figures model_preset_tap], not [dict get $run_params release_tap]"
        }
        lappend streams $stream
    }
    return $streams
}

# MISMATCH
# Standard normal draws from a fixed seed, by Box-Muller on Tcl's own
# generator, so a seed gives the same draws on every machine.
proc model_bench::normal_draws {seed count} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed '$seed' is not a positive whole number"
    }
    expr {srand($seed)}
    set draws {}
    while {[llength $draws] < $count} {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {2.0 * acos(-1.0) * rand()}]
        lappend draws [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $draws 0 $count-1]
}

# The trip points with an offset of each comparator's sigma times one draw
proc model_bench::drawn_offsets {params sigmas seed} {
    if {[llength $sigmas] != 3} {
        error "three sigmas needed, for vlo, vmid and vhi"
    }
    foreach sigma $sigmas {
        if {![string is double -strict $sigma] || $sigma < 0} {
            error "sigma '$sigma' is not a number of mV at least 0"
        }
    }
    set result [dict create]
    foreach name {lo mid hi} sigma $sigmas draw [normal_draws $seed 3] {
        dict set result offset_${name}_mv [expr {[dict get $params offset_${name}_mv] + $sigma * $draw}]
    }
    return $result
}

# Lines "mismatch seed S: ..." with the offsets taken and the worst and
# median SNR of the 8 phases.
proc model_bench::mismatch {folder vdd params args} {
    variable root
    variable mismatch_seeds
    foreach seed $mismatch_seeds {
        set offsets [drawn_offsets $params $args $seed]
        set streams [test_signal $folder $vdd [dict merge $params $offsets] mismatch_$seed 0]
        set output [exec python3 [file join $root benches lib spectrum.py] codes {*}$streams 2>@1]
        if {![regexp -line {^snr_db = (\S+)$} $output -> worst] || ![regexp -line {^snr_median_db = (\S+)$} $output -> median]} {
            error "no SNR for seed $seed: $output"
        }
        puts [format "mismatch seed %d: offsets %.3f %.3f %.3f mV, snr %s dB, median %s dB" $seed \
            [dict get $offsets offset_lo_mv] [dict get $offsets offset_mid_mv] [dict get $offsets offset_hi_mv] $worst $median]
    }
}

# SNR AGAINST CARRIER
# Lines "carrier HZ phase K: SNR" for the datasheet's curve.
proc model_bench::carriers {folder vdd params} {
    variable root
    variable phases
    variable codes
    variable carriers
    variable carrier_phases
    variable deviation_hz
    variable message_hz
    foreach carrier $carriers {
        foreach phase $carrier_phases {
            set stream [file join $folder codes_${carrier}_$phase.txt]
            set settings [dict create fin_hz $carrier deviation_hz $deviation_hz message_hz $message_hz \
                phase 0 first_ns [first_edge_ns $phase $phases] codes $codes out $stream seed [expr {$phase + 1}]]
            set run_params [dict merge $params [model_params::release $folder $vdd $params $settings]]
            set figures [model_params::run $folder $run_params $settings]
            if {[dict get $figures model_releases] != 1} {
                puts "carrier $carrier phase $phase: restarted"
                continue
            }
            set output [exec python3 [file join $root benches lib spectrum.py] codes $stream 2>@1]
            if {![regexp -line {^snr_db = (\S+)$} $output -> snr]} {
                error "no SNR for carrier $carrier phase $phase: $output"
            }
            puts "carrier $carrier phase $phase: $snr"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {!([llength $argv] == 0 || ([llength $argv] == 1 && [lindex $argv 0] in {blocks carriers})
            || ([llength $argv] == 4 && [lindex $argv 0] eq "mismatch"))} {
        puts stderr "usage: tclsh model_bench.tcl ?blocks|carriers|mismatch SIGMA_LO SIGMA_MID SIGMA_HI?"
        exit 2
    }
    if {[catch {model_bench::main $argv} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
