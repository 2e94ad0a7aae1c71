package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches lib twin.tcl]

set vdd 1.2
set project_root $twin::root

# SYNTHETIC TABLES
# A column is a list of {time level} corners joined by straight lines. A ramp
# {centre rise|fall length} runs from rail to rail, so it crosses half the
# supply at its centre and passes 20 to 80% in 0.6 of its length.
proc ramps {edges {start 0.0}} {
    set corners [list [list 0.0 $start]]
    foreach edge $edges {
        lassign $edge centre direction length
        if {$direction eq "rise"} {
            set from 0.0
            set to $::vdd
        } else {
            set from $::vdd
            set to 0.0
        }
        lappend corners [list [expr {$centre - $length / 2}] $from] [list [expr {$centre + $length / 2}] $to]
    }
    return $corners
}

proc level_at {corners time} {
    lassign [lindex $corners 0] previous_time previous
    foreach corner $corners {
        lassign $corner at level
        if {$at == $time} {
            return $level
        }
        if {$at > $time} {
            return [expr {$previous + ($level - $previous) * ($time - $previous_time) / ($at - $previous_time)}]
        }
        set previous_time $at
        set previous $level
    }
    return $previous
}

# Rows fall on every corner and on a grid of the given step, so crossings
# between rows come out exact.
proc row_times {corner_lists end step} {
    set times {}
    if {$step > 0} {
        for {set row 0} {$row * $step <= $end} {incr row} {
            lappend times [expr {$row * $step}]
        }
    }
    foreach corners $corner_lists {
        foreach corner $corners {
            lappend times [lindex $corner 0]
        }
    }
    return [lsort -real -unique $times]
}

proc write_table {name columns end step} {
    set path [makeFile {} $name]
    set stream [open $path w]
    puts $stream [join [concat time [dict keys $columns]]]
    foreach time [row_times [dict values $columns] $end $step] {
        set row [list [format %.15g $time]]
        dict for {column corners} $columns {
            lappend row [format %.15g [level_at $corners $time]]
        }
        puts $stream [join $row]
    }
    close $stream
    return $path
}

# times and values of one column, for the procedures that take lists
proc sampled {corners end step} {
    set times [row_times [list $corners] $end $step]
    return [list $times [lmap time $times {level_at $corners $time}]]
}

# DELAY RUN
# The clock runs at 84 MHz with 100 ps edges and fin_i rises at 30, 60, 90
# and 115 ns. Output number i of twin::outputs rises 300 + 25i ps after its
# reference edge with a 200 + 10i ps ramp and falls 500 + 25i ps after it with
# a 320 + 10i ps ramp. Alternate edges come 15 ps early or late and 20 ps
# shorter or longer, so only the mean over every edge gives these figures.
# rst_n rises 1.5 ns after run with a 300 ps ramp.
proc at {args} {
    lmap clock $args {expr {$clock / 84e6}}
}

proc delay_columns {} {
    set clock {}
    for {set k 1} {$k <= 9} {incr k} {
        lappend clock [list [at $k] rise 100e-12] [list [at [expr {$k + 0.5}]] fall 100e-12]
    }
    set columns [dict create \
        v(clk) [ramps $clock] \
        v(run) [ramps {{10e-9 rise 100e-12}}] \
        v(xdut.fin_i) [ramps {
            {30e-9 rise 200e-12} {45e-9 fall 200e-12} {60e-9 rise 200e-12} {75e-9 fall 200e-12}
            {90e-9 rise 200e-12} {105e-9 fall 200e-12} {115e-9 rise 200e-12} {120e-9 fall 200e-12}}] \
        v(xdut.xsequential.rst_n) [ramps {{11.5e-9 rise 300e-12}}]]

    # reference edges of each output's rises, then falls
    set references [dict create \
        ff_in    [list {30e-9 90e-9} {60e-9 115e-9}] \
        ff_carry [list [at 2 6] [at 4 8]] \
        rise_a   [list [at 2 6] [at 4 8]] \
        hold_a   [list [at 2.5 6.5] [at 4.5 8.5]] \
        rise_b   [list [at 2 6] [at 4 8]] \
        hold_b   [list [at 2.5 6.5] [at 4.5 8.5]] \
        sample   [list [at 2 6] [at 4 8]] \
        gclk     [list [at 3 4 5 6] [at 3.5 4.5 5.5 6.5]] \
        xin      [list {30e-9 90e-9} {60e-9 115e-9}]]

    set index 0
    dict for {node pair} $references {
        set edges {}
        foreach direction {rise fall} times $pair delay {300e-12 500e-12} length {200e-12 320e-12} {
            set count 0
            foreach time $times {
                set sign [expr {$count % 2 ? 1 : -1}]
                lappend edges [list \
                    [expr {$time + $delay + 25e-12 * $index + $sign * 15e-12}] $direction \
                    [expr {$length + 10e-12 * $index + $sign * 20e-12}]]
                incr count
            }
        }
        set name [expr {$node eq "xin" ? "v(xin)" : "v(xdut.$node)"}]
        dict set columns $name [ramps [lsort -real -index 0 $edges]]
        incr index
    }
    return $columns
}

proc delay_table {name columns} {
    table::load [write_table $name $columns 126e-9 0.5e-9]
}

# each output as its delay and edge time in ps, rising then falling
proc delay_summary {delays} {
    set lines {}
    dict for {node directions} $delays {
        set line [list $node]
        dict for {direction figures} $directions {
            lappend line $direction \
                [format %.1f [expr {[dict get $figures delay] * 1e12}]] \
                [format %.1f [expr {[dict get $figures edge] * 1e12}]]
        }
        lappend lines $line
    }
    return $lines
}

set delay_answer [list \
    {ff_in rise 300.0 200.0 fall 500.0 320.0} \
    {ff_carry rise 325.0 210.0 fall 525.0 330.0} \
    {rise_a rise 350.0 220.0 fall 550.0 340.0} \
    {hold_a rise 375.0 230.0 fall 575.0 350.0} \
    {rise_b rise 400.0 240.0 fall 600.0 360.0} \
    {hold_b rise 425.0 250.0 fall 625.0 370.0} \
    {sample rise 450.0 260.0 fall 650.0 380.0} \
    {gclk rise 475.0 270.0 fall 675.0 390.0} \
    {xin rise 500.0 280.0 fall 700.0 400.0} \
    {rst_n rise 1500.0 300.0}]

# DELAYS
test delays-1 {mean delay and edge time of every output, rising and falling} -body {
    delay_summary [twin::delays [delay_table delays.dat [delay_columns]] $vdd 1e-6]
} -result $delay_answer

test delays-2 {edges from the given time on are left out} -body {
    # power-down at 121 ns lowers run and rst_n and resets hold_a, with no
    # reference edge for any of them
    set columns [delay_columns]
    dict set columns v(run) [ramps {{10e-9 rise 100e-12} {122e-9 fall 100e-12}}]
    dict set columns v(xdut.xsequential.rst_n) [ramps {{11.5e-9 rise 300e-12} {122.4e-9 fall 300e-12}}]
    dict set columns v(xdut.hold_a) [concat [dict get $columns v(xdut.hold_a)] \
        [lrange [ramps {{121.5e-9 rise 230e-12} {122.6e-9 fall 350e-12}}] 1 end]]
    delay_summary [twin::delays [delay_table pd.dat $columns] $vdd 121e-9]
} -result $delay_answer

test delays-3 {an output with no edge before the given time fails} -body {
    twin::delays [delay_table delays.dat [delay_columns]] $vdd 20e-9
} -returnCodes error -result {ff_in has no rise edge}

test delays-4 {a missing output column fails} -body {
    set columns [delay_columns]
    dict unset columns v(xdut.hold_b)
    twin::delays [delay_table no_hold_b.dat $columns] $vdd 1e-6
} -returnCodes error -result {table has no column for hold_b}

test delays-5 {a missing reference column fails} -body {
    set columns [delay_columns]
    dict unset columns v(xdut.fin_i)
    twin::delays [delay_table no_fin.dat $columns] $vdd 1e-6
} -returnCodes error -result {table has no column for fin_i}

test delays-6 {an edge more than half a clock after its reference fails} -body {
    set columns [delay_columns]
    dict set columns v(xdut.rise_a) [ramps [list \
        [list [expr {[at 2] + 6.5e-9}] rise 220e-12] \
        [list [expr {[at 4] + 550e-12}] fall 340e-12]]]
    twin::delays [delay_table late.dat $columns] $vdd 1e-6
} -returnCodes error -match glob -result {rise_a rise at * has no clk rise edge within half a clock before it}

test delays-7 {an edge ahead of every reference edge fails} -body {
    set columns [delay_columns]
    dict set columns v(xdut.xsequential.rst_n) [ramps {{9e-9 rise 300e-12}}]
    twin::delays [delay_table early.dat $columns] $vdd 1e-6
} -returnCodes error -match glob -result {rst_n rise at * has no run rise edge within half a clock before it}

test delays-8 {an output that never moves fails} -body {
    set columns [delay_columns]
    dict set columns v(xdut.sample) {{0.0 0.0}}
    twin::delays [delay_table flat.dat $columns] $vdd 1e-6
} -returnCodes error -result {sample has no rise edge}

test delays-9 {an output that rises and never falls fails} -body {
    set columns [delay_columns]
    dict set columns v(xdut.hold_b) [ramps [list [list [expr {[at 2.5] + 425e-12}] rise 250e-12]]]
    twin::delays [delay_table stuck.dat $columns] $vdd 1e-6
} -returnCodes error -result {hold_b has no fall edge}

test delays-10 {an edge too slow to pass 20 and 80% within 2 ns fails} -body {
    set columns [delay_columns]
    dict set columns v(xdut.xsequential.rst_n) [ramps {{11.5e-9 rise 8e-9}}]
    twin::delays [delay_table slow.dat $columns] $vdd 1e-6
} -returnCodes error -match glob -result {the edge at * s does not pass 20 and 80% of the supply within 2 ns}

test columns-1 {a net is found in every form that ngspice writes} -body {
    set path [write_table names.dat [dict create \
        v(clk) {{0.0 0.0}} v(xdut.up) {{0.0 0.0}} v(xdut.xsequential.rst_n) {{0.0 0.0}} strobe {{0.0 0.0}}] 1e-9 0.5e-9]
    set table [table::load $path]
    lmap node {clk up rst_n strobe} {twin::column_name $table $node}
} -result {v(clk) v(xdut.up) v(xdut.xsequential.rst_n) strobe}

test columns-2 {a net in no form fails} -body {
    set path [write_table names.dat [dict create v(xdut.up) {{0.0 0.0}}] 1e-9 0.5e-9]
    twin::column_name [table::load $path] dn_a
} -returnCodes error -result {table has no column for dn_a}

# TWIN MODELS
# The delays of the delay run above, by hand. Each d_buffer delay is the
# measured delay less 10 ps of bridge, 10 ps of d_cosim and half the edge.
proc delay_figures {} {
    set figures [dict create]
    set index 0
    foreach {node rise fall} $twin::outputs {
        dict set figures $node rise delay [expr {300e-12 + 25e-12 * $index}]
        dict set figures $node rise edge [expr {200e-12 + 10e-12 * $index}]
        dict set figures $node fall delay [expr {500e-12 + 25e-12 * $index}]
        dict set figures $node fall edge [expr {320e-12 + 10e-12 * $index}]
        incr index
    }
    dict set figures rst_n rise delay 1.5e-9
    dict set figures rst_n rise edge 300e-12
    return $figures
}

# .model lines as name, then kind and parameters
proc model_lines {text} {
    set models [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\.model\s+(\S+)\s+(\w+)\((.*)\)$} $line -> name kind body]} {
            error "not a model line: $line"
        }
        set parameters [dict create kind $kind]
        foreach pair $body {
            lassign [split $pair =] key value
            dict set parameters $key [string trim $value \"]
        }
        dict set models $name $parameters
    }
    return $models
}

proc ps {value} {
    format %.1f [expr {$value * 1e12}]
}

proc library_folder {name} {
    set folder [makeDirectory $name]
    file mkdir [file join $folder build cosim]
    close [open [file join $folder build cosim gating_twin_cosim.so] w]
    return $folder
}

test models-1 {d_buffer delays take off both bridges and half the edge} -setup {
    set twin::root [library_folder with_library]
} -body {
    set models [model_lines [twin::models [delay_figures] $vdd]]
    set lines {}
    foreach {node rise fall} $twin::outputs {
        set buffer [dict get $models twin_$node]
        lappend lines [list $node [dict get $buffer kind] \
            [ps [dict get $buffer rise_delay]] [ps [dict get $buffer fall_delay]]]
    }
    set run [dict get $models twin_run]
    lappend lines [list run [dict get $run kind] [ps [dict get $run rise_delay]] [ps [dict get $run fall_delay]]]
} -cleanup {
    set twin::root $project_root
} -result {{ff_in d_buffer 180.0 320.0} {ff_carry d_buffer 200.0 340.0} {rise_a d_buffer 220.0 360.0} {hold_a d_buffer 240.0 380.0} {rise_b d_buffer 260.0 400.0} {hold_b d_buffer 280.0 420.0} {sample d_buffer 300.0 440.0} {gclk d_buffer 320.0 460.0} {xin d_buffer 340.0 480.0} {run d_buffer 1490.0 1490.0}}

test models-2 {output bridges take each edge time and the supply} -setup {
    set twin::root [library_folder with_library]
} -body {
    set models [model_lines [twin::models [delay_figures] $vdd]]
    set lines {}
    foreach {node rise fall} $twin::outputs {
        set bridge [dict get $models twin_${node}_out]
        lappend lines [list $node [dict get $bridge kind] \
            [dict get $bridge out_low] [dict get $bridge out_high] [dict get $bridge out_undef] \
            [ps [dict get $bridge t_rise]] [ps [dict get $bridge t_fall]]]
    }
    set lines
} -cleanup {
    set twin::root $project_root
} -result {{ff_in dac_bridge 0 1.2 0.6 200.0 320.0} {ff_carry dac_bridge 0 1.2 0.6 210.0 330.0} {rise_a dac_bridge 0 1.2 0.6 220.0 340.0} {hold_a dac_bridge 0 1.2 0.6 230.0 350.0} {rise_b dac_bridge 0 1.2 0.6 240.0 360.0} {hold_b dac_bridge 0 1.2 0.6 250.0 370.0} {sample dac_bridge 0 1.2 0.6 260.0 380.0} {gclk dac_bridge 0 1.2 0.6 270.0 390.0} {xin dac_bridge 0 1.2 0.6 280.0 400.0}}

test models-3 {the input bridge and d_cosim point at the library} -setup {
    set folder [library_folder with_library]
    set twin::root $folder
} -body {
    set models [model_lines [twin::models [delay_figures] $vdd]]
    set input [dict get $models twin_in]
    set cosim [dict get $models twin_cosim]
    list [dict get $input kind] [dict get $input in_low] [dict get $input in_high] \
        [ps [dict get $input rise_delay]] [ps [dict get $input fall_delay]] \
        [dict get $cosim kind] [ps [dict get $cosim delay]] \
        [expr {[dict get $cosim simulation] eq [file join $folder build cosim gating_twin_cosim.so]}]
} -cleanup {
    set twin::root $project_root
} -result {adc_bridge 0.6 0.6 10.0 10.0 d_cosim 10.0 1}

test models-4 {every twin model that gating_twin.sp names is written} -setup {
    set twin::root [library_folder with_library]
} -body {
    set stream [open [file join $project_root benches include gating_twin.sp]]
    set deck [read $stream]
    close $stream
    set used [lsort -unique [regexp -all -inline {twin_\w+} [regsub -all -line {^\*.*$} $deck {}]]]
    set written [dict keys [model_lines [twin::models [delay_figures] $vdd]]]
    set missing {}
    foreach name $used {
        if {$name ni $written} {
            lappend missing $name
        }
    }
    list [llength $used] $missing
} -cleanup {
    set twin::root $project_root
} -result {21 {}}

test models-5 {a missing cosim library fails} -setup {
    set twin::root [makeDirectory no_library]
} -body {
    twin::models [delay_figures] $vdd
} -cleanup {
    set twin::root $project_root
} -returnCodes error -match glob -result {the twin library */build/cosim/gating_twin_cosim.so is not built (make cosim)}

test models-6 {a falling d_buffer delay under 1 ps fails} -setup {
    set twin::root [library_folder with_library]
} -body {
    # 100 ps less 20 ps of bridges and half of a 200 ps edge
    set figures [delay_figures]
    dict set figures sample fall delay 100e-12
    dict set figures sample fall edge 200e-12
    twin::models $figures $vdd
} -cleanup {
    set twin::root $project_root
} -returnCodes error -result {the twin delay of sample fall comes out at -2e-11 s, under 1 ps}

test models-7 {a rising d_buffer delay under 1 ps fails} -setup {
    set twin::root [library_folder with_library]
} -body {
    set figures [delay_figures]
    dict set figures hold_a rise delay 50e-12
    dict set figures hold_a rise edge 80e-12
    twin::models $figures $vdd
} -cleanup {
    set twin::root $project_root
} -returnCodes error -result {the twin delay of hold_a rise comes out at -1e-11 s, under 1 ps}

test models-8 {a reset release shorter than the input bridge fails} -setup {
    set twin::root [library_folder with_library]
} -body {
    set figures [delay_figures]
    dict set figures rst_n rise delay 5e-12
    twin::models $figures $vdd
} -cleanup {
    set twin::root $project_root
} -returnCodes error -result {the twin delay of rst_n comes out at -5e-12 s, under 1 ps}

test report-1 {log lines give delays and edge times in ps} -body {
    twin::report {ff_in {rise {delay 3.004e-10 edge 2e-10} fall {delay 5e-10 edge 3.2e-10}}}
} -result "twin_ff_in_rise_ps = 300.4\ntwin_ff_in_rise_edge_ps = 200.0\ntwin_ff_in_fall_ps = 500.0\ntwin_ff_in_fall_edge_ps = 320.0"

# EDGE COMPARISON
# Every compared output pulses three times, 8 ns high, from 20 ns on every
# 30 ns and 2 ns later for each output down the list. The transistor table has
# 100 ps ramps and the twin table 300 ps ramps with its edges moved by the
# given shifts in ps, so only the half-supply crossings agree.
set shifts {
    up     {rise {20 -60 10}  fall {30 80 -40}}
    dn_a   {rise {-90 10 20}  fall {5 -5 45}}
    dn_b   {rise {40 -10 0}   fall {-10 -20 -30}}
    strobe {rise {-25 -25 -25} fall {12 -3 6}}
    xin    {rise {150 -20 -40} fall {-200 100 40}}
}

proc compare_columns {shifts length {count 3}} {
    set columns [dict create]
    set index 0
    foreach node $twin::compared {
        set edges {}
        for {set pulse 0} {$pulse < $count} {incr pulse} {
            set start [expr {(20 + 30 * $pulse + 2 * $index) * 1e-9}]
            set rise [expr {[lindex [dict get $shifts $node rise] $pulse] * 1e-12}]
            set fall [expr {[lindex [dict get $shifts $node fall] $pulse] * 1e-12}]
            lappend edges [list [expr {$start + $rise}] rise $length] [list [expr {$start + 8e-9 + $fall}] fall $length]
        }
        set name [expr {$node eq "xin" ? "v(xin)" : "v(xdut.$node)"}]
        dict set columns $name [ramps $edges]
        incr index
    }
    return $columns
}

proc no_shifts {} {
    set shifts [dict create]
    foreach node $twin::compared {
        dict set shifts $node {rise {0 0 0} fall {0 0 0}}
    }
    return $shifts
}

proc compare_table {name columns} {
    table::load [write_table $name $columns 120e-9 0.5e-9]
}

proc comparison_summary {comparison} {
    set lines {}
    dict for {node directions} $comparison {
        dict for {direction figures} $directions {
            lappend lines [list $node $direction \
                [format %.2f [expr {[dict get $figures mean] * 1e12}]] \
                [format %.2f [expr {[dict get $figures largest] * 1e12}]] \
                [dict get $figures count]]
        }
    }
    return $lines
}

test compare-1 {signed mean and largest difference, twin less transistors} -body {
    set cells [compare_table cells.dat [compare_columns [no_shifts] 100e-12]]
    set copy [compare_table copy.dat [compare_columns $shifts 300e-12]]
    comparison_summary [twin::compare $cells $copy $vdd]
} -result {{up rise -10.00 -60.00 3} {up fall 23.33 80.00 3} {dn_a rise -20.00 -90.00 3} {dn_a fall 15.00 45.00 3} {dn_b rise 10.00 40.00 3} {dn_b fall -20.00 -30.00 3} {strobe rise -25.00 -25.00 3} {strobe fall 5.00 12.00 3} {xin rise 30.00 150.00 3} {xin fall -20.00 -200.00 3}}

test compare-2 {the tables swapped give every figure the other sign} -body {
    set cells [compare_table cells.dat [compare_columns [no_shifts] 100e-12]]
    set copy [compare_table copy.dat [compare_columns $shifts 300e-12]]
    set forward [twin::compare $cells $copy $vdd]
    set backward [twin::compare $copy $cells $vdd]
    set mismatches {}
    dict for {node directions} $forward {
        dict for {direction figures} $directions {
            foreach key {mean largest} {
                if {abs([dict get $figures $key] + [dict get $backward $node $direction $key]) > 1e-15} {
                    lappend mismatches ${node}_${direction}_$key
                }
            }
        }
    }
    set mismatches
} -result {}

test compare-3 {unequal edge counts fail} -body {
    set cells [compare_table cells.dat [compare_columns [no_shifts] 100e-12]]
    set columns [compare_columns $shifts 300e-12]
    dict set columns v(xdut.strobe) [ramps {{26e-9 rise 300e-12} {34e-9 fall 300e-12} {56e-9 rise 300e-12} {64e-9 fall 300e-12}}]
    twin::compare $cells [compare_table short.dat $columns] $vdd
} -returnCodes error -result {strobe has 3 rise edges as transistors and 2 as the twin}

test compare-4 {an output with no edges in either table fails} -body {
    set columns [compare_columns [no_shifts] 100e-12]
    dict set columns v(xdut.dn_b) {{0.0 0.0}}
    set table [compare_table quiet.dat $columns]
    twin::compare $table $table $vdd
} -returnCodes error -result {dn_b has no rise edge}

test compare-5 {a twin table without a compared output fails} -body {
    set cells [compare_table cells.dat [compare_columns [no_shifts] 100e-12]]
    set columns [compare_columns $shifts 300e-12]
    dict unset columns v(xin)
    twin::compare $cells [compare_table no_xin.dat $columns] $vdd
} -returnCodes error -result {table has no column for xin}

test compare-6 {edges at or after the given time are left out, in either table} -body {
    set cells [compare_table cells.dat [compare_columns [no_shifts] 100e-12]]
    set columns [compare_columns $shifts 300e-12]
    dict set columns v(xdut.strobe) [ramps {{26e-9 rise 300e-12} {34e-9 fall 300e-12} {56e-9 rise 300e-12} {64e-9 fall 300e-12}}]
    lrange [comparison_summary [twin::compare $cells [compare_table short.dat $columns] $vdd 70e-9]] 0 1
} -result {{up rise -20.00 -60.00 2} {up fall 55.00 80.00 2}}

# TRIM
# Every delay 500 ps and every mean difference a distinct number of ps, so
# that each twin output must take exactly its own kind of edge, with the sign
# turned.
proc trim_inputs {} {
    set delays [dict create]
    foreach {node rise fall} $twin::outputs {
        foreach direction {rise fall} {
            dict set delays $node $direction [dict create delay 500e-12 edge 60e-12]
        }
    }
    set comparison [dict create]
    set shift 1
    foreach node $twin::compared {
        foreach direction {rise fall} {
            dict set comparison $node $direction [dict create mean [expr {$shift * 1e-12}] largest 0.0 count 1]
            incr shift [expr {$shift < 0 ? -2 * $shift + 1 : -2 * $shift - 1}]
        }
    }
    list $delays $comparison
}

test trim-1 {each output takes the mean difference of the edge it makes, sign turned} -body {
    lassign [trim_inputs] delays comparison
    set trimmed [twin::trim $delays $comparison]
    set lines {}
    foreach {node rise fall} $twin::outputs {
        foreach direction {rise fall} {
            lappend lines "$node $direction [format %.1f [expr {[dict get $trimmed $node $direction delay] * 1e12}]]"
        }
    }
    set lines
} -result {{ff_in rise 499.0} {ff_in fall 499.0} {ff_carry rise 502.0} {ff_carry fall 502.0} {rise_a rise 497.0} {rise_a fall 500.0} {hold_a rise 500.0} {hold_a fall 504.0} {rise_b rise 495.0} {rise_b fall 500.0} {hold_b rise 500.0} {hold_b fall 506.0} {sample rise 500.0} {sample fall 500.0} {gclk rise 508.0} {gclk fall 493.0} {xin rise 491.0} {xin fall 510.0}}

test trim-2 {a comparison without an output fails} -body {
    lassign [trim_inputs] delays comparison
    dict unset comparison strobe
    twin::trim $delays $comparison
} -returnCodes error -match glob -result {*strobe*}

# WORST EDGE
proc reversed {comparison} {
    set result [dict create]
    foreach node [lreverse [dict keys $comparison]] {
        foreach direction [lreverse [dict keys [dict get $comparison $node]]] {
            dict set result $node $direction [dict get $comparison $node $direction]
        }
    }
    return $result
}

proc worst_ps {comparison key} {
    lassign [twin::worst $comparison $key] kind value
    list $kind [ps $value]
}

set figures {
    up   {rise {mean -40e-12 largest 5e-12}  fall {mean 10e-12 largest -8e-12}}
    dn_a {rise {mean 30e-12 largest 20e-12}  fall {mean -5e-12 largest -90e-12}}
}

test worst-1 {the worst mean is found first or last} -body {
    list [worst_ps $figures mean] [worst_ps [reversed $figures] mean]
} -result {{up_rise -40.0} {up_rise -40.0}}

test worst-2 {the worst largest difference is found last or first} -body {
    list [worst_ps $figures largest] [worst_ps [reversed $figures] largest]
} -result {{dn_a_fall -90.0} {dn_a_fall -90.0}}

test worst-3 {a positive figure beats a smaller negative one in either order} -body {
    set pair {up {rise {mean 7e-12 largest -6e-12}} xin {fall {mean -6e-12 largest 7e-12}}}
    list [worst_ps $pair mean] [worst_ps [reversed $pair] mean] \
        [worst_ps $pair largest] [worst_ps [reversed $pair] largest]
} -result {{up_rise 7.0} {up_rise 7.0} {xin_fall 7.0} {xin_fall 7.0}}

test worst-4 {worst of a comparison of tables} -body {
    set cells [compare_table cells.dat [compare_columns [no_shifts] 100e-12]]
    set copy [compare_table copy.dat [compare_columns $shifts 300e-12]]
    set comparison [twin::compare $cells $copy $vdd]
    list [worst_ps $comparison mean] [worst_ps $comparison largest]
} -result {{xin_rise 30.0} {xin_fall -200.0}}

test worst-5 {an empty comparison fails} -body {
    twin::worst {} mean
} -returnCodes error -result {the comparison is empty}

# GLITCHES
# Pulses 5 ns high every 10 ns with 200 ps ramps. Rows every 50 ps put three
# or four rows on each ramp, as ngspice does, and rows only at the corners
# put none.
proc train {} {
    set edges {}
    foreach start {10e-9 20e-9 30e-9 40e-9} {
        lappend edges [list $start rise 200e-12] [list [expr {$start + 5e-9}] fall 200e-12]
    }
    return [ramps $edges]
}

test glitches-1 {a clean pulse train with rows along its edges has no glitch} -body {
    lassign [sampled [train] 50e-9 50e-12] times values
    twin::glitches $times $values $vdd 2e-9
} -result 0

test glitches-2 {a single clean edge with rows between the rails is no glitch} -body {
    # rows at 30, 60 and 75% rising, and at 75, 40 and 25% falling
    list [twin::glitches {0 1 2 3 4} {0 0.36 0.72 0.9 1.2} $vdd 0.5] \
        [twin::glitches {0 1 2 3 4} {1.2 0.9 0.48 0.3 0} $vdd 0.5]
} -result {0 0}

test glitches-3 {a clean pulse train with rows only at its corners has no glitch} -body {
    lassign [sampled [train] 50e-9 0] times values
    twin::glitches $times $values $vdd 2e-9
} -result 0

test glitches-4 {a runt up from the low rail counts once} -body {
    # up to 45% of the supply and back
    lassign [sampled {{0.0 0.0} {10e-9 0.0} {10.3e-9 0.54} {10.6e-9 0.0}} 20e-9 50e-12] times values
    twin::glitches $times $values $vdd 2e-9
} -result 1

test glitches-5 {a runt down from the high rail counts once} -body {
    # down to 55% of the supply and back
    lassign [sampled {{0.0 1.2} {10e-9 1.2} {10.3e-9 0.66} {10.6e-9 1.2}} 20e-9 50e-12] times values
    twin::glitches $times $values $vdd 2e-9
} -result 1

test glitches-6 {ripple that stays within 20% of either rail is no glitch} -body {
    lassign [sampled {{0.0 0.0} {10e-9 0.0} {10.3e-9 0.2} {10.6e-9 0.0}} 20e-9 50e-12] low_times low_values
    lassign [sampled {{0.0 1.2} {10e-9 1.2} {10.3e-9 1.0} {10.6e-9 1.2}} 20e-9 50e-12] high_times high_values
    list [twin::glitches $low_times $low_values $vdd 2e-9] [twin::glitches $high_times $high_values $vdd 2e-9]
} -result {0 0}

test glitches-7 {a pulse narrower than the given width counts once} -body {
    # 1.2 ns high between two 5 ns pulses, judged against 2 ns and 1 ns
    set corners [ramps {
        {10e-9 rise 200e-12} {15e-9 fall 200e-12} {20e-9 rise 200e-12} {21.2e-9 fall 200e-12}
        {30e-9 rise 200e-12} {35e-9 fall 200e-12}}]
    lassign [sampled $corners 40e-9 0] times values
    list [twin::glitches $times $values $vdd 2e-9] [twin::glitches $times $values $vdd 1e-9]
} -result {1 0}

# HALF SELECT
# dn_a is on from 20 to 40 ns and 100 to 120 ns, dn_b from 60 to 80 ns and
# 140 to 160 ns. Each half bumps to the given levels while the other is on,
# and dn_b bumps to 0.5 V at 90 ns while neither is.
proc half_table {name a_first a_second b_first b_second} {
    set dn_a [lsort -real -index 0 [concat \
        [ramps {{20e-9 rise 200e-12} {40e-9 fall 200e-12} {100e-9 rise 200e-12} {120e-9 fall 200e-12}}] \
        [list {65e-9 0.0} [list 70e-9 $a_first] {75e-9 0.0} {145e-9 0.0} [list 150e-9 $a_second] {155e-9 0.0}]]]
    set dn_b [lsort -real -index 0 [concat \
        [ramps {{60e-9 rise 200e-12} {80e-9 fall 200e-12} {140e-9 rise 200e-12} {160e-9 fall 200e-12}}] \
        [list {25e-9 0.0} [list 30e-9 $b_first] {35e-9 0.0} {105e-9 0.0} [list 110e-9 $b_second] {115e-9 0.0}] \
        {{88e-9 0.0} {90e-9 0.5} {92e-9 0.0}}]]
    table::load [write_table $name [dict create v(xdut.dn_a) $dn_a v(xdut.dn_b) $dn_b] 170e-9 1e-9]
}

test half-1 {highest level of dn_b while dn_a is on} -body {
    format %.3f [twin::half_select [half_table half_b.dat 0.10 0.20 0.15 0.25] $vdd]
} -result 0.250

test half-2 {highest level of dn_a while dn_b is on} -body {
    format %.3f [twin::half_select [half_table half_a.dat 0.30 0.20 0.15 0.25] $vdd]
} -result 0.300

test half-3 {a half that never turns on fails} -body {
    set path [write_table never.dat [dict create \
        v(xdut.dn_a) {{0.0 0.0}} \
        v(xdut.dn_b) [ramps {{60e-9 rise 200e-12} {80e-9 fall 200e-12}}]] 100e-9 1e-9]
    twin::half_select [table::load $path] $vdd
} -returnCodes error -result {dn_a never turns on}

test half-4 {a half that stays on fails} -body {
    set path [write_table stays.dat [dict create \
        v(xdut.dn_a) [ramps {{20e-9 rise 200e-12} {40e-9 fall 200e-12}}] \
        v(xdut.dn_b) [ramps {{60e-9 rise 200e-12}}]] 100e-9 1e-9]
    twin::half_select [table::load $path] $vdd
} -returnCodes error -match glob -result {dn_b turns on at * s and never off}

# WINDOWS
# Rows at 0, 1, 2, 4, 8 and 10 s. The ramp from 1 to 8 s averages 4.5 over
# time, where the plain mean of its rows is 3.75.
set window_times {0 1 2 4 8 10}

test window-1 {highest level within the window, ends included} -body {
    list [twin::window_max $window_times {9 1 2 3 5 8} 1 8] \
        [twin::window_max $window_times {9 6 2 3 5 8} 1 8] \
        [twin::window_max $window_times {-1 -3 -2 -5 -4 -1} 1 8]
} -result {5 6 -2}

test window-2 {a window with no rows fails} -body {
    twin::window_max $window_times {0 1 2 4 8 10} 2.5 3.5
} -returnCodes error -result {no rows between 2.5 and 3.5 s}

test window-3 {mean over a window weights rows by time} -body {
    list [format %.3f [twin::window_mean $window_times {100 1 2 4 8 100} 1 8]] \
        [format %.3f [twin::window_mean $window_times {-100 -1 -2 -4 -8 -100} 1 8]]
} -result {4.500 -4.500}

test window-4 {a window that rows cover for under half its length fails} -body {
    twin::window_mean $window_times {0 1 2 4 8 10} 0.5 3
} -returnCodes error -result {the rows cover too little of 0.5 to 3 s}

# CARRY PATTERNS
# A PWL source as its level at 0 s, then the start (ns) and new level of every
# step. Its ramps are the lengths of the steps in ps.
proc pwl_points {line} {
    if {![regexp {pwl\((.*)\)$} $line -> body]} {
        error "not a PWL source: $line"
    }
    set points {}
    foreach {time level} $body {
        lappend points [list [expr {$time}] [lindex [split $level *] 0]]
    }
    return $points
}

proc steps {line} {
    set points [pwl_points $line]
    set result [list [lindex $points 0 1]]
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        if {[lindex $first 1] != [lindex $second 1]} {
            lappend result [format %.2f [expr {[lindex $first 0] * 1e9}]] [lindex $second 1]
        }
    }
    return $result
}

proc ramp_lengths {line} {
    set lengths {}
    set points [pwl_points $line]
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        if {[lindex $first 1] != [lindex $second 1]} {
            lappend lengths [format %.1f [expr {([lindex $second 0] - [lindex $first 0]) * 1e12}]]
        }
    }
    return [lsort -unique $lengths]
}

proc source_line {levels name} {
    foreach line [split $levels \n] {
        if {[lindex [split $line] 0] eq $name} {
            return $line
        }
    }
    error "no source $name"
}

# The delay run's pattern. Carry at clock c starts (c - 0.5) clocks plus
# 200 ps in, at 89.49, 137.10, 232.34 and 279.96 ns.
proc delay_pattern {} {
    twin::levels {8 12 20 24} 14e6 [expr {4.7 / 84e6 - 0.5e-9}] 0.34e-6 0.35e-6
}

test pwl-1 {a PWL source steps at each change of level and skips repeats} -body {
    set line [twin::pwl Vx x_src {{0 0} {1e-9 1} {2e-9 1} {3e-9 0} {4e-9 0}} 100e-12]
    list [lrange [split $line] 0 2] [steps $line] [ramp_lengths $line]
} -result {{Vx x_src 0} {0 1.00 1 3.00 0} 100.0}

test pwl-2 {a source may start high} -body {
    steps [twin::pwl Vx x_src {{0 1} {5e-9 0}} 100e-12]
} -result {1 5.00 0}

test pulses-1 {pulses are cut at pd_on and dropped after it} -body {
    set spans {{10e-9 20e-9} {30e-9 40e-9} {50e-9 60e-9}}
    list [steps [twin::pwl Vx x_src [twin::pulses $spans 55e-9] 100e-12]] \
        [steps [twin::pwl Vx x_src [twin::pulses $spans 45e-9] 100e-12]]
} -result {{0 10.00 1 20.00 0 30.00 1 40.00 0 50.00 1 55.00 0} {0 10.00 1 20.00 0 30.00 1 40.00 0}}

test levels-1 {carry_en and sample_en hold for one clock from each Carry} -body {
    set levels [delay_pattern]
    list [steps [source_line $levels Vcarry]] [steps [source_line $levels Vsample]]
} -result [lrepeat 2 {0 89.49 1 101.39 0 137.10 1 149.01 0 232.34 1 244.25 0 279.96 1 291.87 0}]

test levels-2 {dn_en holds for three clocks and half toggles at each Carry} -body {
    set levels [delay_pattern]
    list [steps [source_line $levels Vdn]] [steps [source_line $levels Vhalf]]
} -result {{0 89.49 1 125.20 0 137.10 1 172.82 0 232.34 1 268.06 0 279.96 1 315.68 0} {0 89.49 1 137.10 0 232.34 1 279.96 0}}

test levels-3 {pd, run, the input and the stop time} -body {
    set levels [delay_pattern]
    set fin [lrange [regexp -inline {fin_hz=(\S+) fin_delay=(\S+)} $levels] 1 2]
    set times [lrange [regexp -inline {t_stop=(\S+) t_pd_on=(\S+)} $levels] 1 2]
    list [steps [source_line $levels Vpd]] [steps [source_line $levels Vrun]] \
        [format %.3f [expr {[lindex $fin 0] / 1e6}]] [format %.3f [expr {[lindex $fin 1] * 1e9}]] \
        [lmap value $times {format %.3f [expr {$value * 1e9}]}]
} -result {{1 20.00 0 340.00 1} {0 53.77 1 340.00 0} 14.000 55.452 {350.000 340.000}}

test levels-4 {every source has 100 ps edges in rising time order} -body {
    set levels [delay_pattern]
    set faults {}
    foreach name {Vpd Vrun Vcarry Vsample Vdn Vhalf} {
        set line [source_line $levels $name]
        if {[ramp_lengths $line] ne "100.0"} {
            lappend faults "$name edges [ramp_lengths $line]"
        }
        set times [lmap point [pwl_points $line] {lindex $point 0}]
        if {$times ne [lsort -real $times]} {
            lappend faults "$name out of order"
        }
    }
    set faults
} -result {}

test levels-5 {Carry clocks 3 apart fail} -body {
    twin::levels {8 11} 14e6 1e-9 0.34e-6 0.35e-6
} -returnCodes error -result {Carry clocks must be whole, from 6 on and at least 4 apart: 8 11}

test levels-6 {a Carry before clock 6 fails} -body {
    twin::levels {5 9} 14e6 1e-9 0.34e-6 0.35e-6
} -returnCodes error -result {Carry clocks must be whole, from 6 on and at least 4 apart: 5 9}

test levels-7 {a Carry between clocks fails} -body {
    twin::levels {8 12.5} 14e6 1e-9 0.34e-6 0.35e-6
} -returnCodes error -result {Carry clocks must be whole, from 6 on and at least 4 apart: 8 12.5}

test levels-8 {pd_on within four clocks of the last Carry fails} -body {
    # clock 28 comes at 333.3 ns
    twin::levels {8 12 20 24} 14e6 1e-9 0.33e-6 0.35e-6
} -returnCodes error -result {the last Carry, pd_on and the stop time are out of order}

test levels-9 {a stop time at pd_on fails} -body {
    twin::levels {8 12 20 24} 14e6 1e-9 0.34e-6 0.34e-6
} -returnCodes error -result {the last Carry, pd_on and the stop time are out of order}

test locked-1 {each Carry follows the first clock a quarter clock past its input edge} -body {
    # input edges at 10.12, 18.52, 26.92 and 35.32 clocks, and clock 27 is
    # under a quarter clock past the third
    twin::locked_carries 10e6 20e-9 {0} 0.5e-6
} -result {11 19 28 36}

test locked-2 {offsets cycle, the edge before release is skipped and the pattern ends in time} -body {
    # Input edges come at 4.7 + 6n clocks, the first before release at 5.5.
    # A Carry at clock 44 would end its four clocks at 571 ns, past 560 ns.
    twin::locked_carries 14e6 [expr {4.7 / 84e6 - 0.5e-9}] {2 3} 0.56e-6
} -result {13 20 25 32 37}

test locked-3 {offsets that bring two Carries within 4 clocks fail} -body {
    twin::locked_carries 14e6 [expr {4.7 / 84e6 - 0.5e-9}] {0 -3} 0.5e-6
} -returnCodes error -result {the offsets 0 -3 give a Carry at clock 14 after one at 11}

test locked-4 {the gating bench pattern makes valid levels} -body {
    set carries [twin::locked_carries 10.2e6 2.9e-9 {2 5 1 6 3 4} 0.78e-6]
    twin::levels $carries 10.2e6 2.9e-9 0.8e-6 0.9e-6
    set carries
} -result {11 23 27 40 45 54 61}

cleanupTests
