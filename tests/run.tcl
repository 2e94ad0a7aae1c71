# Runs every tcltest file under tests/ and the logic test, and sums them up.
# A suite that prints no count of its own counts as one failure.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set passed 0
set failed 0

proc tally {name output status} {
    global passed failed
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        # a skipped case is neither passed nor allowed
        incr passed $pass
        incr failed [expr {$fail + $skip}]
    } elseif {[regexp -line {^\S+:\s+(\d+) passed, (\d+) failed$} $output -> pass fail]} {
        incr passed $pass
        incr failed $fail
    } else {
        puts "$name: no count found"
        incr failed
        return
    }
    if {$status != 0 && ![regexp {Failed\s+[1-9]|[1-9]\d* failed} $output]} {
        puts "$name: exit status $status"
        incr failed
    }
}

# TCL SUITES
foreach file [lsort [glob -nocomplain -directory tests *.test]] {
    set status [catch {exec tclsh $file 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    puts $output
    tally [file tail $file] $output $status
}

# LOGIC
set status [catch {exec make -s test-rtl 2>@1} output options]
puts $output
tally test-rtl $output $status

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
