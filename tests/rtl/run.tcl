# Builds and runs the loop logic bench in Icarus, from the project root.
set build build/rtl
set image $build/groft_loop_tb.vvp
set sources {rtl/groft_loop.sv tests/rtl/groft_loop_tb.sv}

proc give_up {passed failed why} {
    puts "error: $why"
    puts "rtl: $passed passed, [expr {$failed + 1}] failed"
    exit 1
}

# BUILD
file mkdir $build
file delete -force $image
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources 2>@1} message]} {
    puts $message
    give_up 0 0 "the bench does not compile"
}
if {$message ne ""} {
    puts $message
}

# RUN
set status 0
if {[catch {exec vvp -n $image 2>@1} output options]} {
    set status 1
}
set lines [split [string trimright $output \n] \n]
set summary [lindex $lines end]
puts [join [lrange $lines 0 end-1] \n]

# VERDICT
if {![regexp {^rtl: (\d+) passed, (\d+) failed$} $summary -> passed failed]} {
    if {$summary ne ""} {puts $summary}
    give_up 0 0 "the bench ended without its summary line"
}
if {$status != 0} {
    give_up $passed $failed "vvp exited with an error"
}
if {$passed == 0} {
    give_up $passed $failed "the bench made no checks"
}
puts $summary
exit [expr {$failed == 0 ? 0 : 1}]
