package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches lib logic_bench.tcl]

# Builds a stand-in bench whose initial block is body and returns its image
proc stand_in {name body} {
    set folder [makeDirectory $name]
    set source [makeFile "module $name;\n    initial begin\n$body\n    end\nendmodule" $name.sv $folder]
    set image [file join $folder $name.vvp]
    exec iverilog -g2012 -o $image $source
    return [list $folder $image]
}

# VERDICT
test verdict-1 {counts from the closing line} {
    logic_bench::verdict "FAIL lock 9.0 MHz\nlogic_bench: 12 passed, 3 failed\n"
} {12 3}

test verdict-2 {no failure} {
    logic_bench::verdict "logic_bench: 7 passed, 0 failed"
} {7 0}

test verdict-3 {closing line missing} -body {
    logic_bench::verdict "logic_bench: 7 passed, 0 failed\nvvp: stopped early"
} -returnCodes error -result "the bench ended without its summary line"

test verdict-4 {garbled closing line} -body {
    logic_bench::verdict "logic_bench: 7 passed, x failed"
} -returnCodes error -result "the bench ended without its summary line"

test verdict-5 {no check made} -body {
    logic_bench::verdict "logic_bench: 0 passed, 0 failed"
} -returnCodes error -result "the bench made no checks"

test verdict-6 {empty output} -body {
    logic_bench::verdict ""
} -returnCodes error -result "the bench ended without its summary line"

# RUN
test run-1 {a failed check is counted and printed} -body {
    lassign [stand_in failing {
        $display("FAIL stand-in check");
        $display("lock 9.0 MHz: mean code 2.344");
        $display("logic_bench: 4 passed, 1 failed");
    }] folder image
    logic_bench::run $folder $image
} -output "FAIL stand-in check\nlogic_bench: 4 passed, 1 failed\n" -result 1

test run-2 {a run that stops before its summary fails} -body {
    lassign [stand_in stopping {
        $display("lock 9.0 MHz: mean code 2.344");
        $fatal(1);
    }] folder image
    logic_bench::run $folder $image
} -returnCodes error -match glob -output * -result "the bench ended without its summary line"

# vvp prints its own lines after a fatal error, so either reason may be given
test run-3 {a run that ends with an error after its summary fails} -body {
    lassign [stand_in erring {
        $display("logic_bench: 4 passed, 0 failed");
        $fatal(1);
    }] folder image
    logic_bench::run $folder $image
} -returnCodes error -match regexp -output .* -result {^(vvp ended with an error|the bench ended without its summary line)$}

# BUILD
test build-1 {a missing source fails} -body {
    set logic_bench::sources [list rtl/groft_loop.sv rtl/no_such_file.sv]
    logic_bench::build [makeDirectory missing]
} -returnCodes error -result "rtl/no_such_file.sv is missing"

test build-2 {a source that does not compile fails} -body {
    set broken [makeFile "module broken (;\nendmodule" broken.sv]
    set logic_bench::sources [list $broken]
    logic_bench::build [makeDirectory broken]
} -returnCodes error -match glob -output * -result "the bench does not compile"

cleanupTests
