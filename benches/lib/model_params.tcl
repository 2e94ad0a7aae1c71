# Parameters of the real-number model, from block simulations at the bench's
# corner, and runs of the model in Icarus.

source [file join [file dirname [info script]] twin.tcl]

namespace eval model_params {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable clock_hz 84e6
    variable levels {0.30 030 0.78 078}
    variable cause_window 1.5e-9   ;# an edge follows its cause within this
    variable strobe_settle 20e-9   ;# the filters settle this long after a strobe
    variable ramp_from 300e-9      ;# the known current starts here in the ramp run
    variable ramp_to 480e-9        ;# and stops here
    variable trip_bracket 0.2e-3   ;# widest gap of a trip point between opposite decisions
    variable trip_lead 0.2e-9      ;# inputs are read this long before a strobe, ahead of its kick
    variable preset_open 3e-9      ;# the preset switch is open this long after its select falls
    variable preset_after 1e-6     ;# and the preset run goes on this long after that
}

# the strobe intervals of the ramp, each as the time that the filters have
# settled after its strobe and the time just before its next strobe
proc model_params::ramp_intervals {strobes} {
    variable strobe_settle
    variable ramp_from
    variable ramp_to
    set intervals {}
    foreach strobe $strobes next [lrange $strobes 1 end] {
        if {$next eq "" || $strobe < $ramp_from || $next > $ramp_to} continue
        lappend intervals [list [expr {$strobe + $strobe_settle}] [expr {$next - 1e-9}]]
    }
    return $intervals
}

# BLOCK RUNS
# Runs one of the decks under benches/model in the folder and returns its log.
proc model_params::simulate {folder name table stop} {
    variable root
    set body [twin::expand [file join $root benches model $name.sp]]
    return [twin::simulate $folder $name "GROFT model block run, $name" $body $table $stop]
}

# SOURCES
# The charge of each packet beyond the leakage before it, in fC, from the
# select's mid-supply crossing before the pulse until a tail of 40 ns after
# its end. The table's current is positive into vsum.
proc model_params::packet {times current select vdd from to {sign 1}} {
    set on [table::first_after [table::crossings $times $select [expr {$vdd / 2}] rise] $from]
    if {$on eq ""} {
        error "no select pulse between [format %.3g $from] and [format %.3g $to] s"
    }
    set off [table::first_after [table::crossings $times $select [expr {$vdd / 2}] fall] $on]
    if {$off eq "" || $off > $to} {
        error "no select pulse between [format %.3g $from] and [format %.3g $to] s"
    }
    set leak [integral $times $current [expr {$on - 6e-9}] [expr {$on - 1e-9}]]
    set leak [expr {$leak / 5e-9}]
    set charge [expr {$sign * ([integral $times $current [expr {$on - 1e-9}] [expr {$off + 40e-9}]] \
        - $leak * ($off + 41e-9 - $on))}]
    return [dict create on $on off $off charge [expr {$charge * 1e15}] leak $leak]
}

# trapezoidal integral of a column between two times
proc model_params::integral {times values from to} {
    if {$to < $from} {
        error "integral from [format %.4g $from] s back to [format %.4g $to] s"
    }
    set area 0.0
    set previous_time $from
    set previous [table::value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} continue
        if {$time >= $to} break
        set area [expr {$area + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    set last [table::value_at $times $values $to]
    return [expr {$area + 0.5 * ($last + $previous) * ($to - $previous_time)}]
}

# I_p: the on-value from the difference of the 2- and 6-clock packets, the
# switching charge from what is left of the longer one. I_n: each half's
# on-value is its mean from 1.5 to 3 clocks after turn-on; the charge by
# the strobe (half a clock) and the rest, each beyond the on-value.
proc model_params::sources {table vdd suffix} {
    variable clock_hz
    set period [expr {1.0 / $clock_hz}]
    set times [table::column $table time]
    set current [table::column $table isum]
    set result [dict create]

    set short [packet $times $current [table::column $table v(up)] $vdd 0 [expr {7 * $period}]]
    set long [packet $times $current [table::column $table v(up)] $vdd [expr {7 * $period}] [expr {20 * $period}]]
    set short_ns [expr {([dict get $short off] - [dict get $short on]) * 1e9}]
    set long_ns [expr {([dict get $long off] - [dict get $long on]) * 1e9}]
    set on_ua [expr {([dict get $long charge] - [dict get $short charge]) / ($long_ns - $short_ns)}]
    dict set result ip_${suffix}_ua $on_ua
    dict set result ip_q_${suffix}_fc [expr {[dict get $long charge] - $on_ua * $long_ns}]

    foreach half {a b} from {20 29} {
        set select [table::column $table v(dn_$half)]
        set pulse [packet $times $current $select $vdd [expr {$from * $period}] [expr {($from + 9) * $period}] -1]
        set on [dict get $pulse on]
        set off [dict get $pulse off]
        set leak [dict get $pulse leak]
        set flat [expr {-([integral $times $current [expr {$on + 1.5 * $period}] [expr {$on + 3 * $period}]] \
            - $leak * 1.5 * $period) / (1.5 * $period) * 1e6}]
        set early [expr {-([integral $times $current [expr {$on - 1e-9}] [expr {$on + 0.5 * $period}]] \
            - $leak * ($on + 0.5 * $period - $on + 1e-9)) * 1e15}]
        set width_ns [expr {($off - $on) * 1e9}]
        set half_clock_ns [expr {0.5 * $period * 1e9}]
        set qon [expr {$early - $flat * $half_clock_ns}]
        dict set result in_${half}_${suffix}_ua $flat
        dict set result in_${half}_qon_${suffix}_fc $qon
        dict set result in_${half}_qoff_${suffix}_fc [expr {[dict get $pulse charge] - $flat * $width_ns - $qon}]
    }
    return $result
}

# RAMP
# Taps: their mean just before each strobe over the last 100 ns of the
# preset, which is what the comparators compare with. Each strobe's kick
# dips a tap by about 10 mV for a few ns, so the plain mean lies 1 to 2 mV
# lower. Capacitance: the known current over the slope of vsum between
# strobes of the ramp, each slope from 20 ns after a strobe to its next one.
# Comparator delay: the mean time from a strobe's rise to each q that
# changes after it.
proc model_params::ramp {table vdd} {
    variable clock_hz
    variable ramp_to
    variable trip_lead
    set times [table::column $table time]
    set vsum [table::column $table v(vsum)]
    set strobes [table::crossings $times [table::column $table v(strobe)] [expr {$vdd / 2}] rise]
    set result [dict create]
    set held [lmap strobe $strobes {expr {$strobe >= 50e-9 && $strobe <= 150e-9 ? $strobe - $trip_lead : [continue]}}]
    if {[llength $held] < 2} {
        error "the preset of the ramp holds [llength $held] strobes, 2 needed"
    }
    foreach name {lo mid hi} column {v(vlo) v(vmid) v(vhi)} {
        set values [table::column $table $column]
        dict set result tap_${name}_v [twin::mean [lmap time $held {table::value_at $times $values $time}]]
    }

    set slopes {}
    foreach interval [ramp_intervals $strobes] {
        lassign $interval from to
        lappend slopes [expr {([table::value_at $times $vsum $to] - [table::value_at $times $vsum $from]) / ($to - $from)}]
    }
    if {[llength $slopes] < 2} {
        error "the ramp holds [llength $slopes] strobe intervals, 2 needed"
    }
    set slope [twin::mean $slopes]
    if {$slope <= 0} {
        error "vsum does not rise under the known current"
    }
    dict set result c_pf [expr {2e-6 / $slope * 1e12}]

    set delays {}
    foreach column {v(q0) v(q1) v(q2)} {
        set values [table::column $table $column]
        foreach direction {rise fall} {
            foreach edge [table::crossings $times $values [expr {$vdd / 2}] $direction] {
                if {$edge > $ramp_to} break
                set strobe [twin::latest $strobes $edge]
                if {$strobe ne "" && $edge - $strobe < 0.5 / $clock_hz} {
                    lappend delays [expr {$edge - $strobe}]
                }
            }
        }
    }
    if {[llength $delays] == 0} {
        error "no comparator decision changed in the ramp run"
    }
    dict set result compare_ns [expr {[twin::mean $delays] * 1e9}]
    return $result
}

# TRIP POINTS
# In each comparator's segment of the ramp run, every strobe gives the
# filter node less the tap just before the strobe rises, and the decision
# as q stands a clock later. The trip point lies between the highest input
# decided low and the lowest decided high, and is their mean, in mV. The
# model compares its filtered vsum with the tap plus this offset.
proc model_params::trips {table vdd} {
    variable clock_hz
    variable trip_bracket
    variable trip_lead
    set times [table::column $table time]
    set strobes [table::crossings $times [table::column $table v(strobe)] [expr {$vdd / 2}] rise]
    set result [dict create]
    foreach index {0 1 2} name {lo mid hi} tap {v(vlo) v(vmid) v(vhi)} {
        set segment [table::column $table v(seg$index)]
        set node [table::column $table v(xdut.xcmp${index}_gatep)]
        set taps [table::column $table $tap]
        set decisions [table::column $table v(q$index)]
        set low {}
        set high {}
        foreach strobe $strobes {
            if {[table::value_at $times $segment $strobe] < 0.5} continue
            set read [expr {$strobe - $trip_lead}]
            set input [expr {[table::value_at $times $node $read] - [table::value_at $times $taps $read]}]
            set answer [table::value_at $times $decisions [expr {$strobe + 1.0 / $clock_hz}]]
            if {$answer > $vdd / 2} {
                lappend high $input
            } else {
                lappend low $input
            }
        }
        if {[llength $low] == 0 || [llength $high] == 0} {
            error "the $name comparator decided [llength $low] strobes low and [llength $high] high in its trip search"
        }
        set below [tcl::mathfunc::max {*}$low]
        set above [tcl::mathfunc::min {*}$high]
        if {abs($above - $below) > $trip_bracket} {
            error [format "the %s comparator's trip point lies between %.3f and %.3f mV" $name [expr {$below * 1e3}] [expr {$above * 1e3}]]
        }
        dict set result offset_${name}_mv [expr {($below + $above) / 2 * 1e3}]
    }
    return $result
}

# FILTER
# One filter's time constant (its resistor times its node's capacitance,
# gate and wiring included) is the lag of the filter nodes behind vsum over
# the slope, at the end of each strobe interval of the ramp. With the
# resistor, it gives the filter capacitance of the three comparators.
proc model_params::filter {table vdd resistance_ohm} {
    set times [table::column $table time]
    set vsum [table::column $table v(vsum)]
    set strobes [table::crossings $times [table::column $table v(strobe)] [expr {$vdd / 2}] rise]
    set constants {}
    foreach index {0 1 2} {
        set node [table::column $table v(xdut.xcmp${index}_gatep)]
        foreach interval [ramp_intervals $strobes] {
            lassign $interval from to
            set slope [expr {([table::value_at $times $vsum $to] - [table::value_at $times $vsum $from]) / ($to - $from)}]
            if {$slope <= 0} {
                error "vsum does not rise under the known current"
            }
            set lag [expr {[table::value_at $times $vsum $to] - [table::value_at $times $node $to]}]
            lappend constants [expr {$lag / $slope}]
        }
    }
    if {[llength $constants] < 6} {
        error "the ramp holds [expr {[llength $constants] / 3}] strobe intervals, 2 needed"
    }
    if {!($resistance_ohm > 0)} {
        error "filter resistance '$resistance_ohm' is not positive"
    }
    set constant [twin::mean $constants]
    if {$constant <= 0} {
        error "the filter nodes do not lag vsum"
    }
    return [dict create filter_ns [expr {$constant * 1e9}] filter_pf [expr {3 * $constant / $resistance_ohm * 1e12}]]
}

# the filter resistance from the log of the resistor run
proc model_params::resistance {log} {
    if {![regexp -line {^filter_resistance_ohm = (\S+)$} $log -> value] || ![string is double -strict $value]
        || !($value > 0 && $value < 1e9)} {
        error "the resistor run printed no filter resistance"
    }
    return $value
}

# GATING DELAYS
# From the transistor delay run of twin.tcl: each edge of up, xin, dn_a,
# dn_b and strobe before the given time, from the pin edge that causes it.
# An up edge counts for the input or the clock only where the other has no
# edge within the cause window before it. up rises from the input and falls
# from the clock in operation, and the delay run has only those edges, so
# each cause of up has one delay for both directions.
proc model_params::gating {table vdd until} {
    variable cause_window
    set times [table::column $table time]
    set half [expr {$vdd / 2}]
    set reference [dict create]
    foreach {name column direction} {fin v(fin) rise clk_rise v(clk) rise clk_fall v(clk) fall} {
        dict set reference $name [table::crossings $times [table::column $table $column] $half $direction]
    }
    set found [dict create]
    foreach {node causes} {up {fin clk_rise} xin fin dn_a {clk_rise clk_fall} dn_b {clk_rise clk_fall} strobe {clk_fall clk_rise}} {
        set values [table::column $table v($node)]
        foreach direction {rise fall} {
            foreach edge [table::crossings $times $values $half $direction] {
                if {$edge >= $until} break
                set near {}
                foreach cause $causes {
                    set before [twin::latest [dict get $reference $cause] $edge]
                    if {$before ne "" && $edge - $before < $cause_window} {
                        lappend near $cause [expr {$edge - $before}]
                    }
                }
                if {[llength $near] == 0} {
                    error "$node $direction at $edge s has no [join $causes { or }] edge within [format %.3g $cause_window] s before it"
                }
                if {[llength $near] == 2} {
                    if {$node eq "up"} {
                        dict lappend found [list up [lindex $near 0]] [lindex $near 1]
                    } else {
                        dict lappend found [list $node [lindex $near 0] $direction] [lindex $near 1]
                    }
                }
            }
        }
    }

    set names {
        fin_up_ns {up fin} clk_up_ns {up clk_rise}
        fin_xin_rise_ns {xin fin rise} fin_xin_fall_ns {xin fin fall}
        clk_dn_a_rise_ns {dn_a clk_rise rise} clk_dn_a_fall_ns {dn_a clk_fall fall}
        clk_dn_b_rise_ns {dn_b clk_rise rise} clk_dn_b_fall_ns {dn_b clk_fall fall}
        clk_strobe_rise_ns {strobe clk_fall rise} clk_strobe_fall_ns {strobe clk_rise fall}
    }
    set result [dict create]
    foreach {name key} $names {
        if {![dict exists $found $key]} {
            error "the delay run has no $key edge"
        }
        dict set result $name [expr {[twin::mean [dict get $found $key]] * 1e9}]
    }
    return $result
}

# ALL BLOCKS
# The source, ramp and filter runs in the folder, with the gating delays
# from a delay run table there. Returns every model parameter but the wake
# time, the noise and the preset tap at release.
proc model_params::blocks {folder vdd delays_table until} {
    variable root
    variable clock_hz
    variable levels
    variable ramp_to
    set result [gating [table::load $delays_table] $vdd $until]

    simulate $folder sources sources_078.dat [expr {40.0 / $clock_hz}]
    foreach {level suffix} $levels {
        set table [table::load [file join $folder sources_$suffix.dat]]
        set result [dict merge $result [sources $table $vdd [expr {$suffix eq "030" ? "lo" : "hi"}]]]
    }
    dict set result v_lo_level 0.30
    dict set result v_hi_level 0.78

    simulate $folder ramp ramp.dat $ramp_to
    set table [table::load [file join $folder ramp.dat]]
    set result [dict merge $result [ramp $table $vdd] [trips $table $vdd]]

    set body [twin::expand [file join $root benches model filter.sp]]
    set resistance [resistance [twin::run_deck $folder filter "GROFT model block run, filter" $body]]
    set result [dict merge $result [filter $table $vdd $resistance]]
    return $result
}

# PRESET TAP AT RELEASE
# vsum and the tap that the preset let go, each just after release less
# the tap's value at the end of the run, in mV, and the time constant of
# the tap's return: the area of its difference after release over that
# difference. vsum and the tap part at release, because the opening switch
# kicks the tap. A tap shift under a microvolt counts as none.
proc model_params::preset {table vdd name} {
    variable preset_after
    variable preset_open
    set times [table::column $table time]
    set tap [table::column $table v(v$name)]
    set releases [table::crossings $times [table::column $table v(preset_$name)] [expr {$vdd / 2}] fall]
    if {[llength $releases] != 1} {
        error "the preset run lets vsum go from v$name [llength $releases] times"
    }
    set open [expr {[lindex $releases 0] + $preset_open}]
    set end [lindex $times end]
    if {$end - $open < $preset_after} {
        error [format "the preset run ends %.0f ns after release, %.0f ns needed" \
            [expr {($end - $open) * 1e9}] [expr {$preset_after * 1e9}]]
    }
    set settled [expr {[integral $times $tap [expr {$end - 50e-9}] $end] / 50e-9}]
    set result [dict create release_mv [expr {([table::value_at $times [table::column $table v(vsum)] $open] - $settled) * 1e3}]]
    set shift [expr {[table::value_at $times $tap $open] - $settled}]
    dict set result recover_mv [expr {$shift * 1e3}]
    if {abs($shift) < 1e-6} {
        dict set result recover_ns 0.0
        return $result
    }
    set area [expr {[integral $times $tap $open $end] - $settled * ($end - $open)}]
    set constant [expr {$area / $shift}]
    if {!($constant > 0 && $constant < ($end - $open) / 5)} {
        error [format "v%s does not return after release (time constant %.3g ns)" $name [expr {$constant * 1e9}]]
    }
    dict set result recover_ns [expr {$constant * 1e9}]
    return $result
}

# The preset tap of a model run, when it moved onto it and when it let go,
# from a short model run with the same settings.
proc model_params::release_timing {folder params settings} {
    set dry [dict merge $settings [dict create codes 1 out [file join $folder codes_timing.txt]]]
    set figures [run $folder [dict merge $params {release_tap 1 release_mv 0 recover_mv 0 recover_ns 1}] $dry]
    foreach name {model_preset_tap model_preset_move_ns model_preset_release_ns} {
        if {![dict exists $figures $name]} {
            error "the timing run printed no $name"
        }
    }
    list [dict get $figures model_preset_tap] [dict get $figures model_preset_move_ns] \
        [dict get $figures model_preset_release_ns]
}

# The release figures for a model run: the preset move at the run's own
# timing on the extracted core. At vmid there is no move, because the preset
# holds vsum there from power-down, and the shift is zero.
proc model_params::release {folder vdd params settings} {
    variable root
    variable preset_open
    variable preset_after
    lassign [release_timing $folder $params $settings] tap move_ns release_ns
    if {$tap == 1} {
        return [dict create release_tap 1 release_mv 0.0 recover_mv 0.0 recover_ns 1.0]
    }
    set name [lindex {lo mid hi} $tap]
    set hold [expr {($release_ns - $move_ns) * 1e-9}]
    if {!($hold > 0)} {
        error "the model let the preset go at $release_ns ns, before it moved at $move_ns ns"
    }
    set body [twin::expand [file join $root benches model preset.sp]]
    set line [format ".param t_move=20n t_hold=%.6gn t_after=%.6gn to_lo=%d to_hi=%d" \
        [expr {$hold * 1e9}] [expr {($preset_open + $preset_after + 10e-9) * 1e9}] [expr {$tap == 0}] [expr {$tap == 2}]]
    if {![regsub -line {^\.param t_move=.*$} $body $line body]} {
        error "preset.sp has no .param line for the move"
    }
    twin::simulate $folder preset "GROFT model block run, preset" $body preset.dat \
        [expr {20e-9 + $hold + $preset_open + $preset_after}]
    set result [preset [table::load [file join $folder preset.dat]] $vdd $name]
    return [dict merge [dict create release_tap $tap] $result]
}

# Lines for a log: vsum and the preset tap just after release, in mV, as
# the model takes them
proc model_params::release_report {params} {
    set name [lindex {lo mid hi} [dict get $params release_tap]]
    set tap [expr {[dict get $params tap_${name}_v] * 1e3}]
    format "model_vsum_release_mv = %.4f\nmodel_v%s_release_mv = %.4f" \
        [expr {$tap + [dict get $params release_mv]}] $name [expr {$tap + [dict get $params recover_mv]}]
}

# LOOP GAIN
# k over its nominal value, (I_p / 2 uA) (2 pF / C) (0.1 V / Delta), with
# I_p at vmid between its two measured levels and Delta half the span of
# the outer taps.
proc model_params::loop_gain {params} {
    foreach name {ip_lo_ua ip_hi_ua v_lo_level v_hi_level tap_lo_v tap_mid_v tap_hi_v c_pf} {
        if {![dict exists $params $name]} {
            error "loop gain: no $name"
        }
        set value [dict get $params $name]
        if {![string is double -strict $value]} {
            error "loop gain: $name is '$value'"
        }
        set $name $value
    }
    if {$v_hi_level == $v_lo_level || !($c_pf > 0) || !($tap_hi_v > $tap_lo_v)} {
        error "loop gain: levels $v_lo_level and $v_hi_level V, C $c_pf pF, taps $tap_lo_v to $tap_hi_v V"
    }
    set ip_ua [expr {$ip_lo_ua + ($ip_hi_ua - $ip_lo_ua) * ($tap_mid_v - $v_lo_level) / ($v_hi_level - $v_lo_level)}]
    set delta_v [expr {($tap_hi_v - $tap_lo_v) / 2.0}]
    expr {($ip_ua / 2.0) * (2.0 / $c_pf) * (0.1 / $delta_v)}
}

# Lines "model_NAME = value" for a log, in the order given
proc model_params::report {params} {
    set lines {}
    dict for {name value} $params {
        lappend lines [format "model_%s = %.6g" $name $value]
    }
    return [join $lines \n]
}

# MODEL RUNS
# Builds the model with the loop logic in Icarus, once per folder.
proc model_params::build {folder} {
    variable root
    set image [file join $folder model_run.vvp]
    if {![file exists $image]} {
        set sources {}
        foreach path {model/groft_model_run.sv model/groft_model.sv model/gating_twin.sv rtl/groft_loop.sv} {
            lappend sources [file join $root $path]
        }
        exec iverilog -g2012 -Wno-timescale -o $image {*}$sources 2>@1
    }
    return $image
}

# Runs the model with every parameter given and the settings of the run
# (plusarg names of groft_model_run.sv), and returns its figures as a dict.
proc model_params::run {folder params settings} {
    set image [build $folder]
    set arguments {+model_strict}
    dict for {name value} [dict merge $params $settings] {
        lappend arguments "+$name=$value"
    }
    set output [exec vvp -n $image {*}$arguments 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(model_\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {model_releases model_carry_events} {
        if {![dict exists $figures $name]} {
            error "the model run printed no $name:\n$output"
        }
    }
    return $figures
}
