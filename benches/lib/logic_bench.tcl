# The logic bench: the loop logic and the decimation filter around the
# real-number model in Icarus, with the model's nominal parameters. Prints the
# failed checks and their number.
#
#   tclsh benches/lib/logic_bench.tcl     (from the project root)
#
# It works in $SIGNOFF_DIR, or in build/logic_bench when run by hand.

namespace eval logic_bench {
    variable sources {
        rtl/groft_loop.sv
        rtl/groft_decimator.sv
        rtl/groft_logic.sv
        model/gating_twin.sv
        model/groft_model.sv
        tests/rtl/groft_logic_bench.sv
    }
    variable includes rtl
}

# The closing line of the bench's output gives the count of its checks and of
# those that failed.
proc logic_bench::verdict {output} {
    set lines [split [string trimright $output \n] \n]
    if {![regexp {^logic_bench: (\d+) passed, (\d+) failed$} [lindex $lines end] -> passed failed]} {
        error "the bench ended without its summary line"
    }
    if {$passed + $failed == 0} {
        error "the bench made no checks"
    }
    return [list $passed $failed]
}

proc logic_bench::build {folder} {
    variable sources
    variable includes
    foreach file $sources {
        if {![file exists $file]} {
            error "$file is missing"
        }
    }
    file mkdir $folder
    set image [file join $folder groft_logic_bench.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -I$includes -o $image {*}$sources 2>@1} message]} {
        puts $message
        error "the bench does not compile"
    }
    if {$message ne ""} {
        puts $message
    }
    return $image
}

# Runs the image, keeps its whole output in the folder and prints the failed
# checks and the closing line. Returns the number of failed checks.
proc logic_bench::run {folder image} {
    set status [catch {exec vvp -n $image 2>@1} output]
    set log [open [file join $folder logic_bench.log] w]
    puts $log $output
    close $log
    foreach line [split [string trimright $output \n] \n] {
        if {[string match "FAIL *" $line] || [string match "logic_bench:*" $line]} {
            puts $line
        }
    }
    lassign [verdict $output] passed failed
    if {$status != 0} {
        error "vvp ended with an error"
    }
    return $failed
}

proc logic_bench::main {} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder build/logic_bench
    }
    set failed [run $folder [build $folder]]
    puts "failures = $failed"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic_bench::main} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
}
