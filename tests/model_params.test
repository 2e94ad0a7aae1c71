package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches lib model_bench.tcl]

# The tables are written to a folder of this run, removed at the end.
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_params_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set vdd 1.2
set period [expr {1.0 / 84e6}]

# SYNTHETIC TABLES
# Every column is piecewise linear, given as time and value pairs and held
# beyond its ends. The rows are the union of every column's corners and a
# 1 ns grid, so the trapezoidal integrals and interpolated crossings of the
# procs are exact on them.
proc pwl_at {points time} {
    lassign $points previous_time previous
    if {$time <= $previous_time} {
        return $previous
    }
    foreach {corner value} [lrange $points 2 end] {
        if {$corner >= $time} {
            return [expr {$previous + ($value - $previous) * ($time - $previous_time) / ($corner - $previous_time)}]
        }
        set previous_time $corner
        set previous $value
    }
    return $previous
}

# columns is a list of name and points; times are kept to the femtosecond
proc write_table {name columns stop} {
    set femtoseconds {}
    for {set step 0} {$step * 1e-9 <= $stop} {incr step} {
        lappend femtoseconds [expr {$step * 1000000}]
    }
    foreach {column points} $columns {
        foreach {time value} $points {
            lappend femtoseconds [expr {round($time * 1e15)}]
        }
    }
    set path [makeFile {} $name]
    set stream [open $path w]
    puts $stream [join [concat time [dict keys $columns]]]
    foreach femtosecond [lsort -integer -unique $femtoseconds] {
        set time [expr {$femtosecond * 1e-15}]
        set row [list [format %.15g $time]]
        foreach {column points} $columns {
            lappend row [format %.15g [pwl_at $points $time]]
        }
        puts $stream [join $row]
    }
    close $stream
    return $path
}

# a logic level that toggles at each crossing time, with 50 ps edges
proc logic {crossings {initial 0}} {
    global vdd
    set level [expr {$initial ? $vdd : 0.0}]
    set points [list 0.0 $level]
    foreach crossing $crossings {
        set next [expr {$vdd - $level}]
        lappend points [expr {$crossing - 25e-12}] $level [expr {$crossing + 25e-12}] $next
        set level $next
    }
    return $points
}

# the sum of several piecewise linear waveforms, on the union of their corners
proc pwl_sum {args} {
    set times {}
    foreach points $args {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set result {}
    foreach time [lsort -real -unique $times] {
        set value 0.0
        foreach points $args {
            set value [expr {$value + [pwl_at $points $time]}]
        }
        lappend result $time $value
    }
    return $result
}

# A rectangle of height from one time to another with 100 ps edges centred
# on them, and a triangle of a given charge that starts at a time and lasts
# a width, both in amperes and seconds.
proc rectangle {from to height} {
    list [expr {$from - 50e-12}] 0.0 [expr {$from + 50e-12}] $height \
        [expr {$to - 50e-12}] $height [expr {$to + 50e-12}] 0.0
}

proc triangle {start width charge} {
    list $start 0.0 [expr {$start + 0.5 * $width}] [expr {2.0 * $charge / $width}] [expr {$start + $width}] 0.0
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# PACKETS
# A select pulse from 20 to 50 ns on a leakage of 0.5 uA, with 2 uA more
# while it is high. The charge beyond the leakage is 60 fC.
proc packet_table {name height {from 20e-9} {to 50e-9}} {
    write_table $name [list \
        isum [pwl_sum {0.0 0.5e-6 200e-9 0.5e-6} [rectangle $from $to $height]] \
        v(up) [logic [list $from $to]]] 200e-9
}

test packet-1 {a rectangular pulse on a leakage gives its own charge} -body {
    set table [table::load [packet_table packet.dat 2e-6]]
    set packet [model_params::packet [table::column $table time] [table::column $table isum] \
        [table::column $table v(up)] $vdd 0 100e-9]
    list [near [dict get $packet charge] 60.0 1e-6] [near [dict get $packet leak] 0.5e-6 1e-15] \
        [near [dict get $packet on] 20e-9 1e-15] [near [dict get $packet off] 50e-9 1e-15]
} -result {1 1 1 1}

test packet-2 {a current out of vsum is a positive charge with the sign reversed} -body {
    set table [table::load [packet_table packet_out.dat -2e-6]]
    set times [table::column $table time]
    set current [table::column $table isum]
    set select [table::column $table v(up)]
    list [format %.4f [dict get [model_params::packet $times $current $select $vdd 0 100e-9 -1] charge]] \
        [format %.4f [dict get [model_params::packet $times $current $select $vdd 0 100e-9] charge]]
} -result {60.0000 -60.0000}

test packet-3 {the leakage is taken from before the pulse, whatever its level} -body {
    set path [write_table packet_leak.dat [list \
        isum [pwl_sum {0.0 -0.8e-6 200e-9 -0.8e-6} [rectangle 30e-9 40e-9 3e-6]] \
        v(up) [logic {30e-9 40e-9}]] 200e-9]
    set table [table::load $path]
    set packet [model_params::packet [table::column $table time] [table::column $table isum] \
        [table::column $table v(up)] $vdd 0 100e-9]
    list [format %.4f [dict get $packet charge]] [format %.3g [dict get $packet leak]]
} -result {30.0000 -8e-07}

test packet-4 {a pulse after the window fails} -body {
    set table [table::load [packet_table packet_late.dat 2e-6 120e-9 150e-9]]
    model_params::packet [table::column $table time] [table::column $table isum] \
        [table::column $table v(up)] $vdd 0 100e-9
} -returnCodes error -match glob -result {no select pulse between *}

test packet-5 {a pulse that ends after the window fails} -body {
    set table [table::load [packet_table packet_long.dat 2e-6 20e-9 110e-9]]
    model_params::packet [table::column $table time] [table::column $table isum] \
        [table::column $table v(up)] $vdd 0 100e-9
} -returnCodes error -match glob -result {no select pulse between *}

test packet-6 {a pulse with no leakage run before it fails} -body {
    set table [table::load [packet_table packet_early.dat 2e-6 3e-9 10e-9]]
    model_params::packet [table::column $table time] [table::column $table isum] \
        [table::column $table v(up)] $vdd 0 100e-9
} -returnCodes error -match glob -result {no sample at *}

# INTEGRAL
test integral-1 {a trapezoid, whole and cut inside its rows} -body {
    set times {0 1 2 3}
    set values {0 2 2 0}
    list [model_params::integral $times $values 0 3] [model_params::integral $times $values 0.5 2.5] \
        [model_params::integral $times {0 -2 -2 0} 0 3]
} -result {4.0 3.5 -4.0}

test integral-2 {a window beyond the table fails} -body {
    list [catch {model_params::integral {0 1 2 3} {0 2 2 0} -1 2}] \
        [catch {model_params::integral {0 1 2 3} {0 2 2 0} 1 4}]
} -result {1 1}

# SOURCES
# The deck's selects, to the clock: up from 3 to 5 and from 10 to 16, dn_a
# from 22 to 25.5 and dn_b from 31 to 34.5. I_p turns on with a deficit
# and off with a tail, each a triangle, as do the I_n halves, whose current
# is negative in the table. The leakage runs under all of them.
proc sources_table {name leak ip ip_on ip_off halves} {
    global period
    set parts [list [list 0.0 $leak [expr {40 * $period}] $leak]]
    foreach {from to} {3 5 10 16} {
        set on [expr {$from * $period}]
        set off [expr {$to * $period}]
        lappend parts [rectangle $on $off $ip] [triangle $on 4e-9 $ip_on] [triangle $off 3e-9 $ip_off]
    }
    set selects {}
    foreach {half from} {a 22 b 31} {
        lassign [dict get $halves $half] in qon qoff
        set on [expr {$from * $period}]
        set off [expr {($from + 3.5) * $period}]
        lappend parts [rectangle $on $off [expr {-$in}]] [triangle $on 2e-9 [expr {-$qon}]] \
            [triangle $off 6e-9 [expr {-$qoff}]]
        lappend selects v(dn_$half) [logic [list $on $off]]
    }
    write_table $name [concat [list isum [pwl_sum {*}$parts] v(up) \
        [logic [lmap edge {3 5 10 16} {expr {$edge * $period}}]]] $selects] [expr {40 * $period}]
}

# the figures rounded to 1e-4 of a uA or fC, in a fixed order
proc rounded {figures suffix} {
    set names [list ip_${suffix}_ua ip_q_${suffix}_fc]
    foreach half {a b} {
        lappend names in_${half}_${suffix}_ua in_${half}_qon_${suffix}_fc in_${half}_qoff_${suffix}_fc
    }
    lmap name $names {regsub {^-(0\.0+)$} [format %.4f [dict get $figures $name]] {\1}}
}

test sources-1 {I_p on-value and switching charge, I_n halves with their own figures} -body {
    set path [sources_table sources_ab.dat 0.35e-6 3e-6 -5e-15 1.5e-15 \
        {a {4e-6 2e-15 3e-15} b {5e-6 -1e-15 0.5e-15}}]
    rounded [model_params::sources [table::load $path] $vdd lo] lo
} -result {3.0000 -3.5000 4.0000 2.0000 3.0000 5.0000 -1.0000 0.5000}

test sources-2 {the halves in the other order keep their own names} -body {
    set path [sources_table sources_ba.dat 0.35e-6 3e-6 -5e-15 1.5e-15 \
        {a {5e-6 -1e-15 0.5e-15} b {4e-6 2e-15 3e-15}}]
    rounded [model_params::sources [table::load $path] $vdd hi] hi
} -result {3.0000 -3.5000 5.0000 -1.0000 0.5000 4.0000 2.0000 3.0000}

test sources-3 {a negative leakage and I_p twice as large} -body {
    set path [sources_table sources_leak.dat -0.6e-6 6e-6 2e-15 0 \
        {a {4e-6 0 0} b {4e-6 0 1e-15}}]
    rounded [model_params::sources [table::load $path] $vdd lo] lo
} -result {6.0000 2.0000 4.0000 0.0000 0.0000 4.0000 0.0000 1.0000}

test sources-4 {the figures are named by the level's suffix} -body {
    set path [sources_table sources_names.dat 0 3e-6 0 0 {a {4e-6 0 0} b {4e-6 0 0}}]
    lsort [dict keys [model_params::sources [table::load $path] $vdd hi]]
} -result {in_a_hi_ua in_a_qoff_hi_fc in_a_qon_hi_fc in_b_hi_ua in_b_qoff_hi_fc in_b_qon_hi_fc ip_hi_ua ip_q_hi_fc}

test sources-5 {a run with one up pulse fails} -body {
    set path [write_table sources_one.dat [list isum {0.0 0.0} v(up) [logic [list [expr {3 * $period}] [expr {5 * $period}]]] \
        v(dn_a) [logic {}] v(dn_b) [logic {}]] [expr {40 * $period}]]
    model_params::sources [table::load $path] $vdd lo
} -returnCodes error -match glob -result {no select pulse between *}

test sources-6 {a run without dn_b fails} -body {
    set path [sources_table sources_full.dat 0 3e-6 0 0 {a {4e-6 0 0} b {4e-6 0 0}}]
    set table [table::load $path]
    dict unset table v(dn_b)
    model_params::sources $table $vdd lo
} -returnCodes error -result {table has no column 'v(dn_b)'}

# RAMP
# Taps settle by 40 ns and hold from 50 to 150 ns (vmid drifts from 0.54
# to 0.56 there, so it reads 0.5502 just before the strobes at 77.4 and
# 125 ns), then move. With dip, each strobe kicks vlo 10 mV down for 5 ns. The strobe is high in the second half of every
# fourth clock, from 2.5 clocks. vsum rises from 300 ns at the given slope
# and each strobe kicks it by a triangle that is gone in 10 ns. The q
# columns change at the given delays after the strobe of the given number.
proc ramp_table {name slope {q0 {}} {q1 {}} {q2 {}} {strobes 10} {dip 0}} {
    global period
    set crossings {}
    for {set strobe 0} {$strobe < $strobes} {incr strobe} {
        set rise [expr {(2.5 + 4 * $strobe) * $period}]
        lappend crossings $rise [expr {$rise + 0.5 * $period - 100e-12}]
    }
    set parts [list [list 0.0 0.55 300e-9 0.55 480e-9 [expr {0.55 + $slope * 180e-9}]]]
    foreach {rise fall} $crossings {
        if {$rise > 300e-9} {
            lappend parts [list $rise 0.0 [expr {$rise + 0.2e-9}] 3e-3 [expr {$rise + 10e-9}] 0.0]
        }
    }
    set dips [list {0.0 0.0 40e-9 0.30 150e-9 0.30 160e-9 0.33}]
    if {$dip} {
        foreach {rise fall} $crossings {
            lappend dips [triangle $rise 5e-9 -50e-12]
        }
    }
    set columns [list v(vsum) [pwl_sum {*}$parts] \
        v(vlo) [pwl_sum {*}$dips] \
        v(vmid) {0.0 0.0 40e-9 0.54 50e-9 0.54 150e-9 0.56 160e-9 0.50} \
        v(vhi) {0.0 0.0 40e-9 0.78 150e-9 0.78 160e-9 0.90} \
        v(strobe) [logic $crossings]]
    foreach column {v(q0) v(q1) v(q2)} changes [list $q0 $q1 $q2] {
        set initial [expr {[llength $changes] ? [lindex $changes 0] : 0}]
        set edges {}
        foreach {strobe delay} [lrange $changes 1 end] {
            lappend edges [expr {[lindex $crossings [expr {2 * $strobe}]] + $delay}]
        }
        lappend columns $column [logic $edges $initial]
    }
    write_table $name $columns 480e-9
}

test ramp-1 {taps, capacitance and comparator delay from known edges} -body {
    # q2's late change is 8 ns after its strobe, beyond half a clock
    set path [ramp_table ramp.dat 1e6 {0 2 0.3e-9 7 0.9e-9} {0 4 0.6e-9} {0 5 8e-9}]
    set figures [model_params::ramp [table::load $path] $vdd]
    lmap name {tap_lo_v tap_mid_v tap_hi_v c_pf compare_ns} {format %.5f [dict get $figures $name]}
} -result {0.30000 0.55020 0.78000 2.00000 0.60000}

test ramp-10 {a tap's dips at the strobes are left out} -body {
    set path [ramp_table ramp_dip.dat 1e6 {0 2 0.3e-9} {} {} 10 1]
    set table [table::load $path]
    list [format %.5f [dict get [model_params::ramp $table $vdd] tap_lo_v]] \
        [format %.4f [expr {[model_params::integral [table::column $table time] [table::column $table v(vlo)] 50e-9 150e-9] / 100e-9}]]
} -result {0.30000 0.2990}

test ramp-11 {a preset that holds a single strobe fails} -body {
    model_params::ramp [table::load [ramp_table ramp_early.dat 1e6 {} {} {} 2]] $vdd
} -returnCodes error -result {the preset of the ramp holds 1 strobes, 2 needed}

test ramp-2 {twice the slope is half the capacitance} -body {
    set path [ramp_table ramp_steep.dat 2e6 {0 2 0.3e-9} {} {}]
    format %.5f [dict get [model_params::ramp [table::load $path] $vdd] c_pf]
} -result 1.00000

test ramp-3 {a falling q before a rising one gives the same delay} -body {
    set path [ramp_table ramp_fall.dat 1e6 {1 2 0.9e-9 7 0.3e-9} {1 4 0.6e-9} {}]
    format %.5f [dict get [model_params::ramp [table::load $path] $vdd] compare_ns]
} -result 0.60000

test ramp-4 {falling q alone and rising q alone} -body {
    set falling [ramp_table ramp_down.dat 1e6 {1 3 0.9e-9} {} {}]
    set rising [ramp_table ramp_up.dat 1e6 {} {0 3 0.3e-9} {}]
    list [format %.5f [dict get [model_params::ramp [table::load $falling] $vdd] compare_ns]] \
        [format %.5f [dict get [model_params::ramp [table::load $rising] $vdd] compare_ns]]
} -result {0.90000 0.30000}

test ramp-5 {no strobe interval in the ramp fails} -body {
    # the last strobe rises at 26.5 clocks, 315 ns, so there is none after it
    set path [ramp_table ramp_short.dat 1e6 {0 2 0.3e-9} {} {} 7]
    model_params::ramp [table::load $path] $vdd
} -returnCodes error -result {the ramp holds 0 strobe intervals, 2 needed}

test ramp-6 {a single strobe interval in the ramp fails} -body {
    set path [ramp_table ramp_one.dat 1e6 {0 2 0.3e-9} {} {} 8]
    model_params::ramp [table::load $path] $vdd
} -returnCodes error -result {the ramp holds 1 strobe intervals, 2 needed}

test ramp-7 {a falling vsum fails} -body {
    set path [ramp_table ramp_falling.dat -1e6 {0 2 0.3e-9} {} {}]
    model_params::ramp [table::load $path] $vdd
} -returnCodes error -result {vsum does not rise under the known current}

test ramp-8 {a run where no decision changes fails} -body {
    set path [ramp_table ramp_still.dat 1e6 {} {0 5 8e-9} {}]
    model_params::ramp [table::load $path] $vdd
} -returnCodes error -result {no comparator decision changed in the ramp run}

test ramp-9 {a run without a tap fails} -body {
    set table [table::load [ramp_table ramp_notap.dat 1e6 {0 2 0.3e-9} {} {}]]
    dict unset table v(vhi)
    model_params::ramp $table $vdd
} -returnCodes error -result {table has no column 'v(vhi)'}

# FILTER
# The ramp table with the three filter nodes, each lagging vsum by the
# slope times its own time constant once the ramp has started.
proc filter_table {name slope constants} {
    set path [ramp_table $name $slope {0 2 0.3e-9} {} {}]
    set table [table::load $path]
    set stream [open $path w]
    set names [concat time [lsearch -all -inline -not [dict keys $table] time]]
    foreach index {0 1 2} {
        lappend names v(xdut.xcmp${index}_gatep)
    }
    puts $stream [join $names]
    set columns [lmap name [lrange $names 1 end-3] {dict get $table $name}]
    set times [dict get $table time]
    for {set row 0} {$row < [llength $times]} {incr row} {
        set time [lindex $times $row]
        set line [list $time]
        foreach column $columns {
            lappend line [lindex $column $row]
        }
        foreach constant $constants {
            set since [expr {max(0.0, $time - 300e-9 - $constant)}]
            lappend line [format %.15g [expr {0.55 + $slope * $since}]]
        }
        puts $stream [join $line]
    }
    close $stream
    return $path
}

test filter-1 {equal and unequal time constants, at two slopes} -body {
    set equal [model_params::filter [table::load [filter_table filter_equal.dat 1e6 {3e-9 3e-9 3e-9}]] $vdd 1e4]
    set unequal [model_params::filter [table::load [filter_table filter_unequal.dat 1e6 {4e-9 2e-9 3e-9}]] $vdd 1e4]
    set steep [model_params::filter [table::load [filter_table filter_steep.dat 2e6 {3e-9 3e-9 3e-9}]] $vdd 1e4]
    lmap figures [list $equal $unequal $steep] {
        list [format %.4f [dict get $figures filter_ns]] [format %.4f [dict get $figures filter_pf]]
    }
} -result {{3.0000 0.9000} {3.0000 0.9000} {3.0000 0.9000}}

test filter-2 {twice the resistance is half the capacitance} -body {
    format %.4f [dict get [model_params::filter [table::load [filter_table filter_r.dat 1e6 {3e-9 3e-9 3e-9}]] $vdd 2e4] filter_pf]
} -result 0.4500

test filter-3 {nodes ahead of vsum, a missing node and no resistance fail} -body {
    set ahead [catch {model_params::filter [table::load [filter_table filter_ahead.dat 1e6 {-3e-9 -3e-9 -3e-9}]] $vdd 1e4}]
    set table [table::load [filter_table filter_gone.dat 1e6 {3e-9 3e-9 3e-9}]]
    dict unset table v(xdut.xcmp2_gatep)
    set gone [catch {model_params::filter $table $vdd 1e4}]
    set open [catch {model_params::filter [table::load [filter_table filter_open.dat 1e6 {3e-9 3e-9 3e-9}]] $vdd 0}]
    list $ahead $gone $open
} -result {1 1 1}

test resistance-1 {the resistor run's line, and a garbled one} -body {
    list [model_params::resistance "x\nfilter_resistance_ohm = 1.00258E+04\n"] \
        [catch {model_params::resistance "filter_resistance_ohm = -5\n"}] \
        [catch {model_params::resistance "filter_resistance_ohm = 1e4ohm\n"}]
} -result {1.00258E+04 1 1}

# GATING DELAYS
# A delay run in brief: the clock rises at 2 ns plus whole clocks and the
# input rises 3 ns after the clock in clocks 1, 9 and 17, and 0.2 ns before
# it in clock 12, where the up edge that follows has both causes. Each
# output edge follows its cause by the delay of its kind in ns, given in a
# dict; up's second input edge takes fin_up_late where that is given, and a
# fall of dn_b that is "" is left out. Clock 17 is after the 200 ns window.
proc clock_rise {clock} {
    global period
    expr {2e-9 + $clock * $period}
}

proc clock_fall {clock} {
    global period
    expr {2e-9 + ($clock + 0.5) * $period}
}

proc gating_table {name delays} {
    set clock_edges {}
    for {set clock 0} {$clock < 19} {incr clock} {
        lappend clock_edges [clock_rise $clock] [clock_fall $clock]
    }
    set ns [dict map {kind delay} $delays {expr {$delay eq "" ? "" : $delay * 1e-9}}]

    set fin [list [expr {[clock_rise 1] + 3e-9}] [expr {[clock_rise 9] + 3e-9}] [expr {[clock_rise 12] - 0.2e-9}] [expr {[clock_rise 17] + 3e-9}]]
    set late [expr {[dict exists $ns fin_up_late] ? [dict get $ns fin_up_late] : [dict get $ns fin_up]}]
    set up [list [expr {[lindex $fin 0] + [dict get $ns fin_up]}] [expr {[clock_rise 2] + [dict get $ns clk_up]}] \
        [expr {[lindex $fin 1] + $late}] [expr {[clock_rise 10] + [dict get $ns clk_up]}] \
        [expr {[clock_rise 12] + 0.3e-9}] [expr {[clock_rise 13] + [dict get $ns clk_up]}] \
        [expr {[lindex $fin 3] + 1e-9}]]
    set xin [list [expr {[lindex $fin 0] + [dict get $ns xin_rise]}] [expr {[lindex $fin 1] + [dict get $ns xin_fall]}] \
        [expr {[lindex $fin 2] + [dict get $ns xin_rise]}] [expr {[lindex $fin 3] + 1.2e-9}]]
    set dn_a [list [expr {[clock_rise 3] + [dict get $ns dn_a_rise]}] [expr {[clock_fall 5] + [dict get $ns dn_a_fall]}]]
    set dn_b [list [expr {[clock_rise 6] + [dict get $ns dn_b_rise]}]]
    if {[dict get $ns dn_b_fall] ne ""} {
        lappend dn_b [expr {[clock_fall 8] + [dict get $ns dn_b_fall]}]
    }
    set strobe {}
    foreach clock {3 7} {
        lappend strobe [expr {[clock_fall $clock] + [dict get $ns strobe_rise]}] [expr {[clock_rise [expr {$clock + 1}]] + [dict get $ns strobe_fall]}]
    }
    set fin_levels {}
    foreach edge $fin {
        lappend fin_levels $edge [expr {$edge + 15e-9}]
    }
    write_table $name [list v(fin) [logic $fin_levels] v(clk) [logic $clock_edges] v(up) [logic $up] \
        v(xin) [logic $xin] v(dn_a) [logic $dn_a] v(dn_b) [logic $dn_b] v(strobe) [logic $strobe]] 220e-9
}

set gating_names {fin_up_ns clk_up_ns fin_xin_rise_ns fin_xin_fall_ns clk_dn_a_rise_ns clk_dn_a_fall_ns
    clk_dn_b_rise_ns clk_dn_b_fall_ns clk_strobe_rise_ns clk_strobe_fall_ns}

proc gating_figures {path} {
    global vdd gating_names
    set figures [model_params::gating [table::load $path] $vdd 200e-9]
    lmap name $gating_names {format %.3f [dict get $figures $name]}
}

test gating-1 {each delay from its own cause, the doubtful up edge left out} -body {
    gating_figures [gating_table gating.dat {fin_up 0.40 fin_up_late 0.50 clk_up 0.25 xin_rise 0.55
        xin_fall 0.65 dn_a_rise 0.70 dn_a_fall 0.80 dn_b_rise 0.90 dn_b_fall 1.00 strobe_rise 0.20 strobe_fall 0.30}]
} -result {0.450 0.250 0.550 0.650 0.700 0.800 0.900 1.000 0.200 0.300}

test gating-2 {the same delays swapped between kinds} -body {
    gating_figures [gating_table gating_swapped.dat {fin_up 0.25 clk_up 0.40 xin_rise 0.65
        xin_fall 0.55 dn_a_rise 1.00 dn_a_fall 0.90 dn_b_rise 0.80 dn_b_fall 0.70 strobe_rise 0.30 strobe_fall 0.20}]
} -result {0.250 0.400 0.650 0.550 1.000 0.900 0.800 0.700 0.300 0.200}

test gating-3 {a missing dn_b fall fails} -body {
    model_params::gating [table::load [gating_table gating_nofall.dat {fin_up 0.40 clk_up 0.25 xin_rise 0.55
        xin_fall 0.65 dn_a_rise 0.70 dn_a_fall 0.80 dn_b_rise 0.90 dn_b_fall {} strobe_rise 0.20 strobe_fall 0.30}]] \
        $vdd 200e-9
} -returnCodes error -result {the delay run has no dn_b clk_fall fall edge}

test gating-4 {an edge later than the cause window has no cause and fails} -body {
    model_params::gating [table::load [gating_table gating_slow.dat {fin_up 0.40 clk_up 0.25 xin_rise 0.55
        xin_fall 0.65 dn_a_rise 1.60 dn_a_fall 0.80 dn_b_rise 0.90 dn_b_fall 1.00 strobe_rise 0.20 strobe_fall 0.30}]] \
        $vdd 200e-9
} -returnCodes error -match glob -result {dn_a rise at * has no clk_rise or clk_fall edge within*}

test gating-5 {a run without the strobe fails} -body {
    set table [table::load [gating_table gating_full.dat {fin_up 0.40 clk_up 0.25 xin_rise 0.55
        xin_fall 0.65 dn_a_rise 0.70 dn_a_fall 0.80 dn_b_rise 0.90 dn_b_fall 1.00 strobe_rise 0.20 strobe_fall 0.30}]]
    dict unset table v(strobe)
    model_params::gating $table $vdd 200e-9
} -returnCodes error -result {table has no column 'v(strobe)'}

# REPORT
test report-1 {every name with the model_ prefix, in the order given} -body {
    model_params::report {c_pf 2.25 ip_lo_ua -3.5 in_a_qon_hi_fc 1.234567891 filter_ns 3e-3}
} -result "model_c_pf = 2.25\nmodel_ip_lo_ua = -3.5\nmodel_in_a_qon_hi_fc = 1.23457\nmodel_filter_ns = 0.003"

test report-2 {a value that is not a number fails} -body {
    model_params::report {c_pf 2.25 tap_lo_v n/a}
} -returnCodes error -match glob -result {expected floating-point number*}

# NOISE
# ngspice can't run here, so the deck run is replaced by a log of the form
# that its echo prints.
proc noise_with_log {log compare_ns} {
    rename twin::run_deck saved_run_deck
    proc twin::run_deck {folder name title body} [list return $log]
    try {
        model_bench::noise [temporaryDirectory] $compare_ns
    } finally {
        rename twin::run_deck {}
        rename saved_run_deck twin::run_deck
    }
}

test noise-1 {density over the bandwidth of the decision} -body {
    # 1 / (2 x 0.5 ns) is 1 GHz, and 2e-8 V/rtHz over it is 0.632 mV
    set log "noise_frequency_hz = 1.00000E+07\ninoise_density_v = 2.00000E-08\n"
    list [format %.4f [dict get [noise_with_log $log 0.5] noise_mv]] \
        [format %.4f [dict get [noise_with_log $log 1.0] noise_mv]]
} -result {0.6325 0.4472}

test noise-2 {a log without the density fails} -body {
    noise_with_log "noise_frequency_hz = 1.00000E+07\n" 0.5
} -returnCodes error -result {the noise run printed no input noise density}

test noise-3 {a garbled density fails} -body {
    noise_with_log "inoise_density_v = 2.0E-08V\n" 0.5
} -returnCodes error -result {the noise run printed no input noise density}

# TRIP POINTS
# Three segments of 8 strobes, one for each comparator, in a run of strobes
# every fourth clock. Before each strobe the filter node sits the given
# input above its tap, and from the strobe it is kicked 40 mV down. q moves
# 2 ns after the strobe to the decision of a comparator that trips at the
# given point.
proc trip_table {name inputs trips {drop {}}} {
    global period vdd
    set crossings {}
    for {set strobe 0} {$strobe < 26} {incr strobe} {
        set rise [expr {(2.5 + 4 * $strobe) * $period}]
        lappend crossings $rise [expr {$rise + 0.5 * $period}]
    }
    set stop [expr {106 * $period}]
    set columns [list v(strobe) [logic $crossings] v(vlo) {0.0 0.45} v(vmid) {0.0 0.55} v(vhi) {0.0 0.65}]
    foreach index {0 1 2} tap {0.45 0.55 0.65} {
        set first [expr {1 + 8 * $index}]
        set from [expr {(2.5 + 4 * $first - 2) * $period}]
        set to [expr {(2.5 + 4 * ($first + 7) + 1) * $period}]
        lappend columns v(seg$index) [list 0.0 0.0 [expr {$from - 0.5e-9}] 0.0 $from 1.0 $to 1.0 [expr {$to + 0.5e-9}] 0.0]
        set node [list 0.0 $tap]
        set edges {}
        set state 0
        foreach input [lindex $inputs $index] step {0 1 2 3 4 5 6 7} {
            set rise [lindex $crossings [expr {2 * ($first + $step)}]]
            set level [expr {$tap + $input * 1e-3}]
            lappend node [expr {$rise - 5e-9}] $level [expr {$rise - 0.05e-9}] $level \
                [expr {$rise + 0.3e-9}] [expr {$level - 0.04}] [expr {$rise + 20e-9}] $level
            set decision [expr {$input > [lindex $trips $index]}]
            if {$decision != $state} {
                lappend edges [expr {$rise + 2e-9}]
                set state $decision
            }
        }
        lappend columns v(xdut.xcmp${index}_gatep) $node v(q$index) [logic $edges]
    }
    foreach column $drop {
        set position [lsearch -exact $columns $column]
        set columns [lreplace $columns $position [expr {$position + 1}]]
    }
    write_table $name $columns $stop
}

proc trip_figures {path} {
    global vdd
    set figures [model_params::trips [table::load $path] $vdd]
    lmap name {offset_lo_mv offset_mid_mv offset_hi_mv} {format %.4f [dict get $figures $name]}
}

set trip_inputs {
    {0 2 1 0.5 0.25 0.35 0.28 0.32}
    {0 -1 -0.5 -0.3 -0.4 -0.48 -0.42 -0.46}
    {0 1.5 1.1 1.3 1.25 1.15 1.22 1.18}
}

test trips-1 {each comparator's trip point between its closest opposite decisions} -body {
    trip_figures [trip_table trip.dat $trip_inputs {0.30 -0.44 1.20}]
} -result {0.3000 -0.4400 1.2000}

test trips-2 {the same inputs in reverse order give the same points} -body {
    trip_figures [trip_table trip_reverse.dat [lmap inputs $trip_inputs {lreverse $inputs}] {0.30 -0.44 1.20}]
} -result {0.3000 -0.4400 1.2000}

test trips-3 {a comparator that never decides high fails} -body {
    trip_figures [trip_table trip_stuck.dat $trip_inputs {0.30 -0.44 2.0}]
} -returnCodes error -result {the hi comparator decided 8 strobes low and 0 high in its trip search}

test trips-4 {inputs too far apart around the trip point fail} -body {
    trip_figures [trip_table trip_coarse.dat {{0 2 1 0.5 0.25 0.35 0.28 0.32} {0 -1 -0.5 -0.3 -0.4 -0.48 -0.42 -0.46}
        {0 1.5 1.0 1.3 1.35 1.05 0.9 1.4}} {0.30 -0.44 1.20}]
} -returnCodes error -result {the hi comparator's trip point lies between 1.050 and 1.300 mV}

test trips-5 {a run without a segment or a filter node fails} -body {
    list [catch {trip_figures [trip_table trip_noseg.dat $trip_inputs {0.30 -0.44 1.20} v(seg1)]} message] $message \
        [catch {trip_figures [trip_table trip_nonode.dat $trip_inputs {0.30 -0.44 1.20} v(xdut.xcmp2_gatep)]}]
} -result {1 {table has no column 'v(seg1)'} 1}

# PRESET TAP AT RELEASE
# The preset select falls at 1 us. From 3 ns after it vsum holds and the
# tap returns exponentially to its settled value.
proc preset_table {name tap settled vsum_mv shift_mv constant {after 1020e-9}} {
    global vdd
    set release 1e-6
    set open [expr {$release + 3e-9}]
    set points [list 0.0 [expr {$settled + 5e-3}] $open [expr {$settled + $shift_mv * 1e-3}]]
    for {set ns 1} {$ns * 1e-9 <= $after} {incr ns} {
        lappend points [expr {$open + $ns * 1e-9}] [expr {$settled + $shift_mv * 1e-3 * exp(-$ns * 1e-9 / $constant)}]
    }
    set other [expr {$tap eq "lo" ? "hi" : "lo"}]
    write_table $name [list v(vsum) [list 0.0 [expr {$settled + 5e-3}] $open [expr {$settled + $vsum_mv * 1e-3}]] \
        v(v$tap) $points v(v$other) {0.0 0.5} \
        v(preset_$tap) [logic [list 20e-9 $release]] v(preset_$other) [logic {}]] [expr {$open + $after}]
}

proc preset_figures {path name} {
    global vdd
    set figures [model_params::preset [table::load $path] $vdd $name]
    lmap figure {release_mv recover_mv recover_ns} {format %.3f [dict get $figures $figure]}
}

test preset-1 {vsum and the tap just after release, and the tap's time constant} -body {
    preset_figures [preset_table preset_lo.dat lo 0.45 1.0 -1.2 20e-9] lo
} -result {1.000 -1.200 20.004}

test preset-2 {the signs follow the shifts, and the time constant its own} -body {
    preset_figures [preset_table preset_hi.dat hi 0.65 -0.5 0.8 40e-9] hi
} -result {-0.500 0.800 40.002}

test preset-3 {a run that ends too soon after release fails} -body {
    preset_figures [preset_table preset_short.dat lo 0.45 1.0 -1.2 20e-9 300e-9] lo
} -returnCodes error -result {the preset run ends 300 ns after release, 1000 ns needed}

test preset-4 {a tap that is never let go fails} -body {
    preset_figures [preset_table preset_other.dat lo 0.45 1.0 -1.2 20e-9] hi
} -returnCodes error -result {the preset run lets vsum go from vhi 0 times}

test preset-5 {a tap that does not return within the run fails} -body {
    preset_figures [preset_table preset_slow.dat lo 0.45 1.0 -1.2 400e-9] lo
} -returnCodes error -match glob -result {vlo does not return after release*}

# LOOP GAIN
set gain_params {ip_lo_ua 2.0 ip_hi_ua 2.0 v_lo_level 0.30 v_hi_level 0.78 tap_lo_v 0.45 tap_mid_v 0.55 tap_hi_v 0.65 c_pf 2.0}

test gain-1 {the nominal values give one, and each factor moves it} -body {
    set moved [dict merge $gain_params {ip_lo_ua 1.8 ip_hi_ua 2.28 tap_lo_v 0.44 tap_hi_v 0.66 c_pf 1.6}]
    list [format %.5f [model_params::loop_gain $gain_params]] [format %.5f [model_params::loop_gain $moved]] \
        [format %.5f [model_params::loop_gain [dict merge $gain_params {c_pf 4.0}]]]
} -result {1.00000 1.16477 0.50000}

test gain-2 {I_p's levels swapped give I_p at vmid from the other end} -body {
    format %.5f [model_params::loop_gain [dict merge $gain_params {ip_lo_ua 2.28 ip_hi_ua 1.8 tap_lo_v 0.44 tap_hi_v 0.66 c_pf 1.6}]]
} -result 1.15341

test gain-3 {a garbled, missing or impossible figure fails} -body {
    list [catch {model_params::loop_gain [dict merge $gain_params {c_pf n/a}]} message] $message \
        [catch {model_params::loop_gain [dict remove $gain_params tap_hi_v]} message] $message \
        [catch {model_params::loop_gain [dict merge $gain_params {c_pf 0}]}] \
        [catch {model_params::loop_gain [dict merge $gain_params {tap_hi_v 0.40}]}]
} -result {1 {loop gain: c_pf is 'n/a'} 1 {loop gain: no tap_hi_v} 1 1}

# INPUT PHASES
# each first edge as a multiple of an eighth of a clock, modulo the clock
proc clock_eighths {edges} {
    set clock_ns [expr {1e9 / 84e6}]
    lmap edge $edges {
        set eighths [expr {fmod($edge - [lindex $edges 0], $clock_ns) / $clock_ns * 8}]
        format %.3f $eighths
    }
}

test phases-1 {the 8 first edges fall on every eighth of the clock} -body {
    set edges [lmap phase {0 1 2 3 4 5 6 7} {model_bench::first_edge_ns $phase $model_bench::phases}]
    list $model_bench::phases [format %.3f [lindex $edges 0]] [clock_eighths $edges]
} -result {8 3.600 {0.000 1.000 2.000 3.000 4.000 5.000 6.000 7.000}}

test phases-2 {eighths of the 10 MHz carrier period do not} -body {
    clock_eighths [lmap phase {0 1 2 3 4 5 6 7} {expr {3.6 + $phase * 100.0 / 8}}]
} -result {0.000 0.400 0.800 1.200 1.600 2.000 2.400 2.800}

test phases-3 {the carriers' phases are even eighths of the clock} -body {
    clock_eighths [lmap phase $model_bench::carrier_phases {model_bench::first_edge_ns $phase $model_bench::phases}]
} -result {0.000 2.000 4.000 6.000}

test phases-4 {a wrong phase count or a phase outside it fails} -body {
    list [catch {model_bench::first_edge_ns 0 0}] [catch {model_bench::first_edge_ns 0 eight}] \
        [catch {model_bench::first_edge_ns 8 8}] [catch {model_bench::first_edge_ns -1 8}] \
        [catch {model_bench::first_edge_ns 0.5 8}]
} -result {1 1 1 1 1}

# FAILURES ONCE FOUND
# Each of these inputs was once taken without an error.
test fault-1 {a select already high when the window opens takes the next whole pulse} -body {
    set path [write_table packet_straddle.dat [list \
        isum [pwl_sum [rectangle 10e-9 30e-9 2e-6] [rectangle 60e-9 80e-9 2e-6]] \
        v(up) [logic {10e-9 30e-9 60e-9 80e-9}]] 200e-9]
    set table [table::load $path]
    set packet [model_params::packet [table::column $table time] [table::column $table isum] \
        [table::column $table v(up)] $vdd 20e-9 150e-9]
    list [expr {[dict get $packet off] > [dict get $packet on]}] [format %.4f [dict get $packet charge]]
} -result {1 40.0000}

test fault-2 {an integral with its bounds reversed fails} -body {
    model_params::integral {0 1 2 3} {0 2 2 0} 2.5 0.5
} -returnCodes error -match glob -result {integral from*}

test fault-3 {an infinite or negative noise density fails} -body {
    list [catch {noise_with_log "inoise_density_v = inf\n" 0.5}] \
        [catch {noise_with_log "inoise_density_v = -2e-8\n" 0.5}]
} -result {1 1}

test fault-4 {an up edge beyond the cause window fails} -body {
    gating_figures [gating_table gating_dropped.dat {fin_up 0.40 fin_up_late 1.60 clk_up 0.25
        xin_rise 0.55 xin_fall 0.65 dn_a_rise 0.70 dn_a_fall 0.80 dn_b_rise 0.90 dn_b_fall 1.00
        strobe_rise 0.20 strobe_fall 0.30}]
} -returnCodes error -match glob -result {up rise at * has no fin or clk_rise edge within*}

# MISMATCH DRAWS
test mismatch-1 {the draws of a seed repeat, and have zero mean and unit sigma} -body {
    set draws [model_bench::normal_draws 7 4000]
    set mean [expr {[tcl::mathop::+ {*}$draws] / 4000.0}]
    set square 0.0
    foreach draw $draws {
        set square [expr {$square + ($draw - $mean) ** 2}]
    }
    set sigma [expr {sqrt($square / 3999.0)}]
    list [expr {$draws eq [model_bench::normal_draws 7 4000]}] [expr {$draws ne [model_bench::normal_draws 8 4000]}] \
        [expr {abs($mean) < 0.05}] [expr {abs($sigma - 1.0) < 0.05}]
} -result {1 1 1 1}

test mismatch-2 {each offset is its trip point plus its own sigma times its own draw} -body {
    set params [dict create offset_lo_mv 0.2 offset_mid_mv -0.3 offset_hi_mv 0.4]
    set draws [model_bench::normal_draws 2 3]
    set offsets [model_bench::drawn_offsets $params {1.0 2.0 4.0} 2]
    set swapped [model_bench::drawn_offsets $params {4.0 2.0 1.0} 2]
    list [expr {abs([dict get $offsets offset_lo_mv] - (0.2 + 1.0 * [lindex $draws 0])) < 1e-9}] \
        [expr {abs([dict get $offsets offset_mid_mv] - (-0.3 + 2.0 * [lindex $draws 1])) < 1e-9}] \
        [expr {abs([dict get $offsets offset_hi_mv] - (0.4 + 4.0 * [lindex $draws 2])) < 1e-9}] \
        [expr {abs([dict get $swapped offset_lo_mv] - (0.2 + 4.0 * [lindex $draws 0])) < 1e-9}] \
        [expr {[dict get [model_bench::drawn_offsets $params {0 0 0} 2] offset_mid_mv] == -0.3}]
} -result {1 1 1 1 1}

test mismatch-3 {a garbled or negative sigma, a missing one or a bad seed fails} -body {
    set params [dict create offset_lo_mv 0 offset_mid_mv 0 offset_hi_mv 0]
    list [catch {model_bench::drawn_offsets $params {1 2 x} 1}] [catch {model_bench::drawn_offsets $params {1 -2 3} 1}] \
        [catch {model_bench::drawn_offsets $params {1 2} 1}] [catch {model_bench::normal_draws 0 3}] \
        [catch {model_bench::normal_draws one 3}]
} -result {1 1 1 1 1}

cleanupTests
file delete -force $scratch
