# Runs of gating as transistors and as its twin, the delays that the twin
# takes from the transistor cells, and the comparison of their edges.

source [file join [file dirname [info script]] table.tcl]

namespace eval twin {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable clock_hz 84e6
    variable bridge_in 10e-12    ;# adc_bridge delay into the twin
    variable cosim_out 10e-12    ;# d_cosim output delay
    variable delay_pd_on 0.20e-6 ;# end of the delay run's window

    # Each twin output with the reference edge of its rising and falling edge.
    variable outputs {
        ff_in    {fin_i rise} {fin_i rise}
        ff_carry {clk rise}   {clk rise}
        rise_a   {clk rise}   {clk rise}
        hold_a   {clk fall}   {clk fall}
        rise_b   {clk rise}   {clk rise}
        hold_b   {clk fall}   {clk fall}
        sample   {clk rise}   {clk rise}
        gclk     {clk rise}   {clk fall}
        xin      {fin_i rise} {fin_i rise}
    }

    # The gating outputs whose edges the comparison pairs.
    variable compared {up dn_a dn_b strobe xin}
}

# LEVELS
# The loop logic's levels for a list of Carry clocks, as PWL sources that the
# gating edges deck drives through 500 ohm, with the input's frequency and
# delay for its source. The logic changes its levels at the falling edge half
# a clock before Carry and its bridges add 200 ps. Each Carry holds carry_en
# and sample_en for one clock and dn_en for three, and toggles half. pd falls
# at 20 ns and rises at pd_on, when the logic drops every level.
proc twin::levels {carries fin_hz fin_delay pd_on stop} {
    variable clock_hz
    set period [expr {1.0 / $clock_hz}]
    set edge 100e-12
    set late 200e-12
    set previous -1
    foreach clock $carries {
        if {![string is entier -strict $clock] || $clock < 6 || $clock - $previous < 4} {
            error "Carry clocks must be whole, from 6 on and at least 4 apart: $carries"
        }
        set previous $clock
    }
    if {[expr {($previous + 4) * $period}] >= $pd_on || $pd_on >= $stop} {
        error "the last Carry, pd_on and the stop time are out of order"
    }

    set run_on [expr {4.5 * $period + $late}]
    set carry {}
    set dn {}
    set half {}
    set level 0
    foreach clock $carries {
        set start [expr {($clock - 0.5) * $period + $late}]
        lappend carry [list $start [expr {$start + $period}]]
        lappend dn [list $start [expr {$start + 3 * $period}]]
        set level [expr {!$level}]
        lappend half [list $start $level]
    }

    set lines {}
    lappend lines ".param t_stop=$stop t_pd_on=$pd_on"
    lappend lines ".param fin_hz=$fin_hz fin_delay=$fin_delay"
    lappend lines [pwl Vpd pd_src [list {0 1} {20e-9 0} [list $pd_on 1]] $edge]
    lappend lines [pwl Vrun run_src [list {0 0} [list $run_on 1] [list $pd_on 0]] $edge]
    foreach {name node} {Vcarry carry_src Vsample sample_src} {
        lappend lines [pwl $name $node [pulses $carry $pd_on] $edge]
    }
    lappend lines [pwl Vdn dn_src [pulses $dn $pd_on] $edge]
    lappend lines [pwl Vhalf half_src [concat {{0 0}} $half [list [list $pd_on 0]]] $edge]
    return [join $lines \n]
}

# steps of a level as {time level} pairs, from pulses cut off at pd_on
proc twin::pulses {spans pd_on} {
    set steps {{0 0}}
    foreach span $spans {
        lassign $span on off
        if {$on >= $pd_on} break
        lappend steps [list $on 1] [list [expr {min($off, $pd_on)}] 0]
    }
    lappend steps [list $pd_on 0]
    return $steps
}

# a PWL source of {time level} steps, each with the given edge, in units of vdd
proc twin::pwl {name node steps edge} {
    set points {}
    set level 0
    foreach step $steps {
        lassign $step time next
        if {$next == $level && $time > 0} continue
        if {$time == 0} {
            lappend points 0 "{[expr {$next}]*vdd}"
        } else {
            lappend points [format %.6e $time] "{$level*vdd}" \
                [format %.6e [expr {$time + $edge}]] "{$next*vdd}"
        }
        set level $next
    }
    return "$name $node 0 pwl([join $points { }])"
}

# DECKS
# A deck's text with every '.include $ROOT/...' line replaced by the file,
# and $ROOT elsewhere by the project's root.
proc twin::expand {path} {
    variable root
    set stream [open $path]
    set text [read $stream]
    close $stream
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> name]} {
            lappend lines "* from $name" [expand [file join $root $name]]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines \n]
}

# Writes NAME.sp in the folder, runs ngspice on it and returns its log. A run
# fails on a non-zero exit, on any error line in the log, and on a table that
# ends before the stop time.
proc twin::simulate {folder name title body table stop} {
    set text [run_deck $folder $name $title $body]
    set deck [file join $folder $name.sp]
    set data [table::load [file join $folder $table]]
    set last [lindex [table::column $data time] end]
    if {$last < 0.999 * $stop} {
        error "ngspice on $deck stopped at $last s, before $stop s"
    }
    return $text
}

# the run of twin::simulate without its table, for an analysis other than .tran
proc twin::run_deck {folder name title body} {
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set stream [open $deck w]
    puts $stream $title
    puts $stream ".include $::env(SIGNOFF_HEADER)"
    puts $stream ".include $::env(SIGNOFF_NETLIST)"
    puts $stream $body
    puts $stream ".end"
    close $stream

    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set stream [open $log]
    set text [read $stream]
    close $stream
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    foreach pattern {{^\s*Error} {[Tt]imestep too small} {simulation\(s\) aborted} {doAnalyses:}} {
        if {[regexp -line -- $pattern $text line]} {
            error "ngspice on $deck: [string trim $line]"
        }
    }
    return $text
}

# The gating edges deck with gating as transistors or as its twin. The twin
# form needs the twin models of twin::models in the folder.
proc twin::gating_run {folder name form levels saves} {
    variable root
    set stream [open [file join $folder levels_$name.sp] w]
    puts $stream $levels
    close $stream
    set stop [lindex [regexp -inline {t_stop=(\S+)} $levels] 1]
    set body [list \
        [gating_form $folder $form] \
        ".include levels_$name.sp" \
        [expand [file join $root benches include gating_edges.sp]] \
        ".tran 0.1n $stop" \
        ".control" \
        "save [join $saves { }]" \
        "run" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $name.dat [join $saves { }]" \
        ".endc"]
    set title "GROFT gating edges, $form"
    return [simulate $folder $name $title [join $body \n] $name.dat $stop]
}

# the lines that define gating in one form or the other
proc twin::gating_form {folder form} {
    variable root
    switch -- $form {
        transistors {
            return [expand [file join $root cells gating.spice]]
        }
        twin {
            if {![file exists [file join $folder twin_models.sp]]} {
                error "no twin models in $folder"
            }
            return "[expand [file join $root benches include gating_twin.sp]]\n.include twin_models.sp"
        }
        default {
            error "gating form '$form' is neither transistors nor twin"
        }
    }
}

# DELAYS
# The Carry pattern of the delay run: two Carry events 4 clocks apart, so
# that the I_n halves hand over back to back, and a 14 MHz input.
proc twin::delay_levels {} {
    variable clock_hz
    variable delay_pd_on
    return [levels {8 12} 14e6 [expr {4.7 / $clock_hz - 0.5e-9}] $delay_pd_on [expr {$delay_pd_on + 10e-9}]]
}

# the nodes that the delay run saves, and those that its twin pass saves
proc twin::delay_saves {} {
    variable outputs
    set saves [concat {v(run) v(fin) v(xdut.fin_i) v(xdut.xsequential.rst_n)} [output_saves]]
    foreach {node rise fall} $outputs {
        if {$node ne "xin"} {
            lappend saves v(xdut.$node)
        }
    }
    return $saves
}

proc twin::output_saves {} {
    return {v(clk) v(up) v(dn_a) v(dn_b) v(strobe) v(xin)}
}

# Mean delay and edge time of every twin output, rising and falling, from a
# table of the delay run, with the reset release (run to rst_n rising). The
# delay runs from the reference crossing half the supply to the output
# crossing it; the edge time is the 20 to 80% time over 0.6, the length of a
# straight ramp from rail to rail. Every output edge before the given time
# must follow its reference edge within half a clock. The delay run never
# lowers run before that time, so rst_n has a rising delay only.
proc twin::delays {table vdd until} {
    variable outputs
    variable clock_hz
    set times [table::column $table time]
    set result [dict create]
    foreach {node rise fall} [concat $outputs {rst_n {run rise} {}}] {
        set values [table::column $table [column_name $table $node]]
        foreach direction {rise fall} reference [list $rise $fall] {
            if {$reference eq ""} continue
            lassign $reference from way
            set references [table::crossings $times [table::column $table [column_name $table $from]] [expr {$vdd / 2}] $way]
            set delays {}
            set edges {}
            foreach edge [table::crossings $times $values [expr {$vdd / 2}] $direction] {
                if {$edge >= $until} break
                set before [latest $references $edge]
                if {$before eq "" || $edge - $before > 0.5 / $clock_hz} {
                    error "$node $direction at $edge s has no $from $way edge within half a clock before it"
                }
                lappend delays [expr {$edge - $before}]
                lappend edges [edge_time $times $values $edge $direction $vdd]
            }
            if {[llength $delays] == 0} {
                error "$node has no $direction edge"
            }
            dict set result $node $direction delay [mean $delays]
            dict set result $node $direction edge [mean $edges]
        }
    }
    return $result
}

# a column by net name, in either form that ngspice writes it
proc twin::column_name {table node} {
    foreach name [list v($node) v(xdut.$node) v(xdut.xsequential.$node) $node] {
        if {[dict exists $table $name]} {
            return $name
        }
    }
    error "table has no column for $node"
}

proc twin::latest {times before} {
    set found ""
    foreach time $times {
        if {$time > $before} break
        set found $time
    }
    return $found
}

# 20 to 80% time of the edge around a half-supply crossing, over 0.6
proc twin::edge_time {times values at direction vdd} {
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set start [expr {$at - 2e-9}]
    set stop [expr {$at + 2e-9}]
    set window_times {}
    set window_values {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    set first [table::crossings $window_times $window_values [expr {$direction eq "rise" ? $low : $high}] $direction]
    set last [table::crossings $window_times $window_values [expr {$direction eq "rise" ? $high : $low}] $direction]
    set from [latest $first $at]
    set to [table::first_after $last $at]
    if {$from eq "" || $to eq ""} {
        error "the edge at $at s does not pass 20 and 80% of the supply within 2 ns"
    }
    return [expr {($to - $from) / 0.6}]
}

proc twin::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# TWIN MODELS
# The twin_* models of gating_twin.sp. Each output's d_buffer delay is the
# measured delay less the input bridge, the d_cosim delay and half the
# dac_bridge ramp, which crosses half the supply halfway.
proc twin::models {delays vdd} {
    variable root
    variable outputs
    variable bridge_in
    variable cosim_out
    set library [file join $root build cosim gating_twin_cosim.so]
    if {![file exists $library]} {
        error "the twin library $library is not built (make cosim)"
    }
    set lines {}
    lappend lines [format ".model twin_in adc_bridge(in_low=%g in_high=%g rise_delay=%g fall_delay=%g)" \
        [expr {$vdd / 2}] [expr {$vdd / 2}] $bridge_in $bridge_in]
    set release [expr {[dict get $delays rst_n rise delay] - $bridge_in}]
    positive rst_n $release
    lappend lines [format ".model twin_run d_buffer(rise_delay=%g fall_delay=%g)" $release $release]
    # Each d_cosim instance of a run needs an irreversible value of its own,
    # or ngspice crashes at the first step. The loop logic keeps the default 1.
    lappend lines ".model twin_cosim d_cosim(simulation=\"$library\" delay=$cosim_out irreversible=2)"
    foreach {node rise fall} $outputs {
        set edge_rise [dict get $delays $node rise edge]
        set edge_fall [dict get $delays $node fall edge]
        set delay_rise [expr {[dict get $delays $node rise delay] - $bridge_in - $cosim_out - $edge_rise / 2}]
        set delay_fall [expr {[dict get $delays $node fall delay] - $bridge_in - $cosim_out - $edge_fall / 2}]
        positive "$node rise" $delay_rise
        positive "$node fall" $delay_fall
        lappend lines [format ".model twin_$node d_buffer(rise_delay=%g fall_delay=%g)" $delay_rise $delay_fall]
        lappend lines [format ".model twin_${node}_out dac_bridge(out_low=0 out_high=%g out_undef=%g t_rise=%g t_fall=%g)" \
            $vdd [expr {$vdd / 2}] $edge_rise $edge_fall]
    }
    return [join $lines \n]
}

proc twin::positive {name value} {
    if {$value < 1e-12} {
        error "the twin delay of $name comes out at [format %.3g $value] s, under 1 ps"
    }
}

# Lines "twin_NODE_DIRECTION_ps = delay", "..._edge_ps = edge time" and, where
# trimmed, "..._trim_ps = trim" for a log. The delay is the trimmed one.
proc twin::report {delays} {
    set lines {}
    dict for {node directions} $delays {
        dict for {direction values} $directions {
            lappend lines [format "twin_%s_%s_ps = %.1f" $node $direction [expr {[dict get $values delay] * 1e12}]]
            lappend lines [format "twin_%s_%s_edge_ps = %.1f" $node $direction [expr {[dict get $values edge] * 1e12}]]
            if {[dict exists $values trim]} {
                lappend lines [format "twin_%s_%s_trim_ps = %.1f" $node $direction [expr {[dict get $values trim] * 1e12}]]
            }
        }
    }
    return [join $lines \n]
}

# Runs gating as transistors on the delay pattern in the folder, then the
# twin on the same pattern, writes the trimmed twin models there and returns
# the trimmed delays.
proc twin::calibrate {folder vdd} {
    variable delay_pd_on
    gating_run $folder delays transistors [delay_levels] [delay_saves]
    set cells [table::load [file join $folder delays.dat]]
    set delays [delays $cells $vdd $delay_pd_on]
    write_models $folder [models $delays $vdd]

    gating_run $folder delays_twin twin [delay_levels] [output_saves]
    set comparison [compare $cells [table::load [file join $folder delays_twin.dat]] $vdd $delay_pd_on]
    set delays [trim $delays $comparison]
    write_models $folder [models $delays $vdd]
    return $delays
}

proc twin::write_models {folder text} {
    set stream [open [file join $folder twin_models.sp] w]
    puts $stream $text
    close $stream
}

# TRIM
# A dac_bridge ramp crosses half the supply when the cell's output does, but a
# kept gate switches at its own threshold, where the two waveforms differ: at
# slow_cold the twin's clock edges came out 10 to 20 ps early at the kept
# gates' outputs. The trim takes the mean difference of each kind of output
# edge on the delay pattern off the twin output that makes it. Edges that the
# kept gates mask (rise_a falling under hold_a, say) keep their delay.
namespace eval twin {
    variable trims {
        up     {rise {ff_in rise ff_in fall} fall {ff_carry rise ff_carry fall}}
        dn_a   {rise {rise_a rise}           fall {hold_a fall}}
        dn_b   {rise {rise_b rise}           fall {hold_b fall}}
        strobe {rise {gclk fall}             fall {gclk rise}}
        xin    {rise {xin rise}              fall {xin fall}}
    }
}

proc twin::trim {delays comparison} {
    variable trims
    dict for {node directions} $trims {
        dict for {direction targets} $directions {
            set shift [dict get $comparison $node $direction mean]
            foreach {target way} $targets {
                dict set delays $target $way delay [expr {[dict get $delays $target $way delay] - $shift}]
                dict set delays $target $way trim [expr {-$shift}]
            }
        }
    }
    return $delays
}

# EDGE COMPARISON
# Pairs the edges of each compared output in a transistor table and a twin
# table and returns, for each output and direction, the mean signed difference
# (twin less transistors) and the largest difference, in seconds. Both tables
# must hold the same number of edges of each kind before the given time.
# Edges after it are left out: the twin does not time the clearing of its
# flip-flops when pd rises or run falls, which sets no packet in lock.
proc twin::compare {cells copy vdd {until Inf}} {
    variable compared
    set result [dict create]
    foreach node $compared {
        foreach direction {rise fall} {
            set cell_edges [edges $cells $node $vdd $direction $until]
            set twin_edges [edges $copy $node $vdd $direction $until]
            if {[llength $cell_edges] != [llength $twin_edges]} {
                error "$node has [llength $cell_edges] $direction edges as transistors and [llength $twin_edges] as the twin"
            }
            if {[llength $cell_edges] == 0} {
                error "$node has no $direction edge"
            }
            set differences {}
            foreach cell $cell_edges copy_edge $twin_edges {
                lappend differences [expr {$copy_edge - $cell}]
            }
            dict set result $node $direction mean [mean $differences]
            dict set result $node $direction largest [farthest $differences]
            dict set result $node $direction count [llength $differences]
        }
    }
    return $result
}

# half-supply crossings of a net in one direction, before the given time
proc twin::edges {table node vdd direction until} {
    set times [table::crossings [table::column $table time] \
        [table::column $table [column_name $table $node]] [expr {$vdd / 2}] $direction]
    lmap time $times {expr {$time < $until ? $time : [continue]}}
}

# the value farthest from zero, the first of equals
proc twin::farthest {values} {
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# The kind of edge whose figure lies farthest from zero, and that figure,
# over a comparison's means or largest differences.
proc twin::worst {comparison key} {
    set worst ""
    set value 0.0
    dict for {node directions} $comparison {
        dict for {direction figures} $directions {
            set figure [dict get $figures $key]
            if {$worst eq "" || abs($figure) > abs($value)} {
                set worst "${node}_$direction"
                set value $figure
            }
        }
    }
    if {$worst eq ""} {
        error "the comparison is empty"
    }
    return [list $worst $value]
}

# COMPARISON PATTERN
# Carry clocks that follow input edges as in lock: from the first rising
# input edge after release (clock 5.5, a clock after run rises), the n-th
# Carry comes the n-th offset (in clocks, cycling through the list) after the
# first clock edge a quarter clock or more past the n-th edge. Stops before
# the given time and keeps every N from 4 on.
proc twin::locked_carries {fin_hz fin_delay offsets before} {
    variable clock_hz
    set carries {}
    set previous 0
    set first [expr {int(ceil((5.5 / $clock_hz - $fin_delay - 0.5e-9) * $fin_hz))}]
    for {set edge [expr {max($first, 0)}]} {1} {incr edge} {
        set at [expr {$fin_delay + 0.5e-9 + $edge / $fin_hz}]
        set clock [expr {int(ceil($at * $clock_hz + 0.25)) + [lindex $offsets [expr {[llength $carries] % [llength $offsets]}]]}]
        if {($clock + 4) / $clock_hz >= $before} break
        if {$previous > 0 && $clock - $previous < 4} {
            error "the offsets $offsets give a Carry at clock $clock after one at $previous"
        }
        lappend carries $clock
        set previous $clock
    }
    return $carries
}

# TRANSISTOR FIGURES
# The highest level that one I_n half reaches while the other is on.
proc twin::half_select {table vdd} {
    set times [table::column $table time]
    set highest 0.0
    foreach {on off} {dn_a dn_b dn_b dn_a} {
        set values [table::column $table [column_name $table $on]]
        set other [table::column $table [column_name $table $off]]
        set rises [table::crossings $times $values [expr {$vdd / 2}] rise]
        set falls [table::crossings $times $values [expr {$vdd / 2}] fall]
        if {[llength $rises] == 0} {
            error "$on never turns on"
        }
        foreach rise $rises {
            set fall [table::first_after $falls $rise]
            if {$fall eq ""} {
                error "$on turns on at $rise s and never off"
            }
            foreach time $times value $other {
                if {$time >= $rise && $time <= $fall && $value > $highest} {
                    set highest $value
                }
            }
        }
    }
    return $highest
}

# Glitches of a column: excursions past 20% of the supply from either rail
# that turn back before half the supply, and pulses under the given width
# between half-supply crossings. An excursion counts only once the column has
# settled on its rail, within 20% of it, since the last crossing.
proc twin::glitches {times values vdd shortest} {
    set low [expr {0.2 * $vdd}]
    set middle [expr {0.5 * $vdd}]
    set count 0
    set state [expr {[lindex $values 0] >= $middle}]
    set settled 0
    set left_rail 0
    foreach value $values {
        # distance from the rail that the column sits on
        set level [expr {$state ? $vdd - $value : $value}]
        if {($state == 0 && $value >= $middle) || ($state == 1 && $value < $middle)} {
            set state [expr {!$state}]
            set settled 0
            set left_rail 0
        } elseif {$level < $low} {
            if {$left_rail} {
                incr count
            }
            set settled 1
            set left_rail 0
        } elseif {$settled} {
            set left_rail 1
        }
    }
    set edges [lsort -real [concat \
        [table::crossings $times $values $middle rise] [table::crossings $times $values $middle fall]]]
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        if {$second - $first < $shortest} {
            incr count
        }
    }
    return $count
}

# Highest level of a column and mean of another over a window, by the
# trapezoidal rule over the table's uneven rows.
proc twin::window_max {times values from to} {
    set highest ""
    foreach time $times value $values {
        if {$time >= $from && $time <= $to && ($highest eq "" || $value > $highest)} {
            set highest $value
        }
    }
    if {$highest eq ""} {
        error "no rows between $from and $to s"
    }
    return $highest
}

proc twin::window_mean {times values from to} {
    set area 0.0
    set span 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t0 >= $from && $t1 <= $to && $t1 > $t0} {
            set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
            set span [expr {$span + $t1 - $t0}]
        }
    }
    if {$span < 0.5 * ($to - $from)} {
        error "the rows cover too little of $from to $to s"
    }
    return [expr {$area / $span}]
}
