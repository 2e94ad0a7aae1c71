# The gating bench: the delay run, then gating as transistors and as its twin
# on a locked Carry pattern, their edges compared, and the transistor cells'
# glitches, half select and power-down figures.
#
#   tclsh benches/lib/gating_bench.tcl     (in a signoff command bench)

source [file join [file dirname [info script]] twin.tcl]

namespace eval gating_bench {
    variable fin_hz 10.2e6
    variable fin_delay 2.9e-9
    variable offsets {2 5 1 6 3 4}
    variable pd_on 0.80e-6
    variable settle 50e-9
    variable shortest 2e-9
}

proc gating_bench::main {} {
    variable fin_hz
    variable fin_delay
    variable offsets
    variable pd_on
    variable settle
    variable shortest
    set folder $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)

    # DELAYS
    set delays [twin::calibrate $folder $vdd]
    puts [twin::report $delays]

    # BOTH FORMS
    # The power-down window is one input period long, so that the charge that
    # the running input couples into the supply averages out.
    set from [expr {$pd_on + $settle}]
    set stop [expr {$from + 1.0 / $fin_hz}]
    set carries [twin::locked_carries $fin_hz $fin_delay $offsets [expr {$pd_on - 20e-9}]]
    puts "carry_clocks: $carries"
    set levels [twin::levels $carries $fin_hz $fin_delay $pd_on $stop]
    twin::gating_run $folder cells transistors $levels [concat [twin::output_saves] i(Vdd)]
    twin::gating_run $folder copy twin $levels [twin::output_saves]
    set cells [table::load [file join $folder cells.dat]]
    set copy [table::load [file join $folder copy.dat]]

    # EDGES
    set comparison [twin::compare $cells $copy $vdd $pd_on]
    dict for {node directions} $comparison {
        dict for {direction figures} $directions {
            puts [format "%s_%s_edges = %d" $node $direction [dict get $figures count]]
            puts [format "%s_%s_mean_ps = %.2f" $node $direction [expr {[dict get $figures mean] * 1e12}]]
            puts [format "%s_%s_largest_ps = %.2f" $node $direction [expr {[dict get $figures largest] * 1e12}]]
        }
    }
    lassign [twin::worst $comparison mean] kind value
    puts "edge_mean_worst: $kind"
    puts [format "edge_mean_ps = %.2f" [expr {$value * 1e12}]]
    lassign [twin::worst $comparison largest] kind value
    puts "edge_largest_worst: $kind"
    puts [format "edge_largest_ps = %.2f" [expr {$value * 1e12}]]

    # TRANSISTOR CELLS
    set times [table::column $cells time]
    set count 0
    foreach node $twin::compared {
        incr count [twin::glitches $times [table::column $cells [twin::column_name $cells $node]] $vdd $shortest]
    }
    puts "glitches = $count"
    puts [format "in_other_max_v = %.5f" [twin::half_select $cells $vdd]]
    foreach node {up strobe xin} {
        set highest [twin::window_max $times [table::column $cells [twin::column_name $cells $node]] $from $stop]
        puts [format "%s_pd_max_v = %.6f" $node $highest]
    }
    set current [twin::window_mean $times [table::column $cells i(vdd)] $from $stop]
    puts [format "ipd_gating_na = %.1f" [expr {-$current * 1e9}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gating_bench::main} message]} {
        puts stderr "gating_bench: $message"
        exit 1
    }
}
