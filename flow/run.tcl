# Runs the logic through the kit's stock OpenROAD flow to detailed route and
# prints the route violations and the worst slack at the slow and the fast
# corner, each loaded alone.
#
#   tclsh flow/run.tcl
#
# The flow works in $SIGNOFF_DIR, or in build/flow, and starts afresh there.

package require json

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config flow/config.mk
    variable max_cores 2       ;# CI runs the simulations beside the flow on its other cores
    variable slack_bound 1000  ;# ns; a slack beyond it means that nothing was timed
}

# SETTINGS
proc flow::cores {} {
    variable max_cores
    if {[catch {exec nproc} count] || ![string is entier -strict $count] || $count < 1} {
        set count 1
    }
    return [expr {min($count, $max_cores)}]
}

proc flow::make_command {work} {
    variable config
    global env
    return [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
        WORK_HOME=$work NUM_CORES=[cores]]
}

# the values of flow variables, as the flow's own makefiles set them
proc flow::variables {work names} {
    set output [exec {*}[make_command $work] --no-print-directory \
        {*}[lmap name $names {string cat print- $name}] 2>@1]
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+): (.*)$} $line -> name value] && $name in $names} {
            dict set found $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $found $name] || [dict get $found $name] eq ""} {
            error "the flow does not set $name"
        }
    }
    return $found
}

# FIGURES
# One whole, non-negative count from a metrics file that a flow step writes.
proc flow::metric {path key} {
    if {![file readable $path]} {
        error "no metrics at $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {[catch {::json::json2dict $text} metrics]} {
        error "unreadable metrics in $path"
    }
    if {![dict exists $metrics $key]} {
        error "no $key in $path"
    }
    set count [dict get $metrics $key]
    if {![string is entier -strict $count] || $count < 0} {
        error "unreadable $key in $path: $count"
    }
    return $count
}

# Violations after detailed routing, from the metrics of the route step.
proc flow::route_violations {log_dir} {
    return [metric [file join $log_dir 5_2_route.json] detailedroute__route__drc_errors]
}

# The worst of setup and hold slack from the output of flow/slack.tcl. Each
# must agree with the worst path of its kind in the reports above it.
proc flow::worst_slack {output} {
    variable slack_bound
    set paths {max {} min {}}
    set kind ""
    foreach line [split $output \n] {
        if {[regexp {^Path Type: (max|min)$} [string trim $line] -> kind]} {
            continue
        }
        if {$kind ne "" && [regexp {^(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$} [string trim $line] -> value]} {
            dict lappend paths $kind $value
            set kind ""
        }
    }

    set worst {}
    foreach kind {setup hold} side {max min} {
        if {![regexp -line "^worst $kind slack: (\\S+)$" $output -> value]} {
            error "no $kind slack"
        }
        if {![string is double -strict $value] || abs($value) >= $slack_bound} {
            error "unreadable $kind slack: $value"
        }
        set reported [dict get $paths $side]
        if {![llength $reported]} {
            error "no $side path reported"
        }
        set path_worst [tcl::mathfunc::min {*}$reported]
        if {abs($value - $path_worst) > 0.0015} {
            error "worst $kind slack $value differs from the worst $side path, $path_worst"
        }
        lappend worst $value
    }
    return [tcl::mathfunc::min {*}$worst]
}

proc flow::corner_slack {work results sdc corner lib} {
    global env
    set env(GROFT_ODB) [file join $results 6_final.odb]
    set env(GROFT_SPEF) [file join $results 6_final.spef]
    set env(GROFT_LIB) $lib
    set env(GROFT_SDC) $sdc
    set status [catch {exec openroad -no_init -threads 1 -exit flow/slack.tcl 2>@1} output]
    set log [open [file join $work slack_$corner.log] w]
    puts $log $output
    close $log
    if {$status} {
        error "slack at the $corner corner failed:\n[join [lrange [split $output \n] end-10 end] \n]"
    }
    return [worst_slack $output]
}

# RUN
proc flow::main {} {
    variable root
    global env
    cd $root
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work build/flow
    }
    file mkdir $work
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }

    set log [file join $work flow.log]
    set start [clock milliseconds]
    if {[catch {exec {*}[make_command $work] finish >& $log}]} {
        set stream [open $log]
        set lines [split [read $stream] \n]
        close $stream
        error "the flow failed:\n[join [lrange $lines end-20 end] \n]"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000}]

    set paths [variables $work {RESULTS_DIR LOG_DIR SDC_FILE SLOW_LIB_FILES FAST_LIB_FILES}]
    set violations [route_violations [dict get $paths LOG_DIR]]
    set cells [metric [file join [dict get $paths LOG_DIR] 5_1_grt.json] \
        globalroute__design__instance__count__stdcell]
    set slack {}
    foreach corner {slow fast} {
        set libs [dict get $paths [string toupper $corner]_LIB_FILES]
        if {[llength $libs] != 1} {
            error "expected one $corner Liberty file, got: $libs"
        }
        dict set slack $corner [corner_slack $work [dict get $paths RESULTS_DIR] \
            [dict get $paths SDC_FILE] $corner [lindex $libs 0]]
    }

    puts "flow: $cells cells without fill, $seconds s on [cores] cores"
    puts "route_violations = $violations"
    puts "slack_slow_ns = [format %.4f [dict get $slack slow]]"
    puts "slack_fast_ns = [format %.4f [dict get $slack fast]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
