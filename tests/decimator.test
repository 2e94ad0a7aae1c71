set root [file normalize [file join [file dirname [info script]] ..]]
set status [catch {exec python3 [file join $root tests decimator run.py] 2>@1} output]
puts $output
if {$status && ![regexp -line {^decimator: \d+ passed, \d+ failed$} $output]} {
    puts "decimator: 0 passed, 1 failed"
}
exit $status
