package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. flow run.tcl]

# Reports of two setup paths and one hold path, as report_checks prints
# them, each ending in its slack with three digits, then the worst slacks.
proc slack_output {setup hold {other_setup 2.255}} {
    set lines {}
    foreach {kind slack} [list max $setup max $other_setup min $hold] {
        set state [expr {$slack < 0 ? "VIOLATED" : "MET"}]
        lappend lines "Startpoint: a" "Path Type: $kind" "" "  Delay    Time   Description" \
            "           1.810   data required time" [format "           %.3f   slack (%s)" $slack $state] ""
    }
    lappend lines "worst setup slack: $setup" "worst hold slack: $hold"
    return [join $lines \n]
}

proc route_metrics {text} {
    set folder [makeDirectory logs]
    makeFile $text 5_2_route.json $folder
    return $folder
}

# ROUTE VIOLATIONS
test violations-1 {count from the route metrics} -body {
    flow::route_violations [route_metrics {{"detailedroute__route__wirelength": 224618, "detailedroute__route__drc_errors": 17}}]
} -result 17

test violations-2 {zero is a count} -body {
    flow::route_violations [route_metrics {{"detailedroute__route__drc_errors": 0}}]
} -result 0

test violations-3 {missing metrics fail} -body {
    flow::route_violations [makeDirectory empty]
} -returnCodes error -match glob -result {no metrics at */empty/5_2_route.json}

test violations-4 {metrics without the count fail} -body {
    flow::route_violations [route_metrics {{"detailedroute__route__wirelength": 224618}}]
} -returnCodes error -match glob -result {no detailedroute__route__drc_errors in *}

test violations-5 {garbled metrics fail} -body {
    flow::route_violations [route_metrics "\{\"detailedroute__route__drc_errors\": "]
} -returnCodes error -match glob -result {unreadable metrics in *}

test violations-6 {a count that is not whole fails} -body {
    flow::route_violations [route_metrics {{"detailedroute__route__drc_errors": "many"}}]
} -returnCodes error -match glob -result {unreadable detailedroute__route__drc_errors in *}

# WORST SLACK
test slack-1 {hold below setup} -body {
    flow::worst_slack [slack_output 1.7200 0.3210]
} -result 0.3210

test slack-2 {setup below hold} -body {
    flow::worst_slack [slack_output 0.3210 1.7200]
} -result 0.3210

test slack-3 {a negative slack is kept with its sign} -body {
    flow::worst_slack [slack_output 2.5000 -0.0400 3.0]
} -result -0.0400

test slack-4 {missing hold slack fails} -body {
    flow::worst_slack [string map {"worst hold slack: 0.3210" ""} [slack_output 1.7200 0.3210]]
} -returnCodes error -result {no hold slack}

test slack-5 {garbled setup slack fails} -body {
    flow::worst_slack [string map {"setup slack: 1.7200" "setup slack: 1.7x"} [slack_output 1.7200 0.3210]]
} -returnCodes error -result {unreadable setup slack: 1.7x}

test slack-6 {an untimed design gives no slack} -body {
    flow::worst_slack "Path Type: max\n 1.000 slack (MET)\nPath Type: min\n 1.000 slack (MET)\nworst setup slack: 1.0000\nworst hold slack: 1e+30"
} -returnCodes error -result {unreadable hold slack: 1e+30}

test slack-7 {a slack printed inside another line is not taken} -body {
    flow::worst_slack [string map {"worst setup" "note: worst setup"} [slack_output 1.7200 0.3210]]
} -returnCodes error -result {no setup slack}

test slack-8 {a worst slack that no reported path bears out fails} -body {
    flow::worst_slack [string map {"setup slack: 1.7200" "setup slack: 0.0000"} [slack_output 1.7200 0.3210]]
} -returnCodes error -result {worst setup slack 0.0000 differs from the worst max path, 1.720}

test slack-9 {the worst of several setup paths is taken} -body {
    flow::worst_slack [slack_output 1.7200 2.3210 3.5]
} -result 1.7200

test slack-10 {no hold path reported fails} -body {
    flow::worst_slack "Path Type: max\n 1.720 slack (MET)\nworst setup slack: 1.7200\nworst hold slack: 0.3210"
} -returnCodes error -result {no min path reported}

# SETTINGS
test cores-1 {at most two cores} -body {
    expr {[flow::cores] >= 1 && [flow::cores] <= 2}
} -result 1

cleanupTests
