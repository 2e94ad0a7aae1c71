package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk [file join $::env(PDK_ROOT) ihp-sg13g2]
set work [file join $root build tests comparator_phases]

# STUB CORE
# Each internal node of the extracted comparators is vdd less an RC-delayed copy of the
# strobe, so it crosses half supply RC ln 2 after the strobe does. q is the delayed
# strobe itself. The lags hang on an ideal copy of the strobe, because five of them
# on the strobe net would slow the kit's AND gate that drives it. The time constants
# are in ns, one per node, the same for all three.
proc stub {fallp falln outp outn q} {
    set text ".subckt core vdd vss vsum vlo vmid vhi up dn_a dn_b strobe preset_lo preset_mid preset_hi q0 q1 q2 vbp vbpc vbn vbnc\n"
    append text "Bstrobe copy vss V = v(strobe)\n"
    foreach node {fallp falln outp outn q} tau [list $fallp $falln $outp $outn $q] {
        append text "R$node copy lag_$node 1k\nC$node lag_$node vss [expr {$tau * 1e-12}]\n"
    }
    foreach n {0 1 2} {
        foreach node {fallp falln outp outn} {
            append text "B${node}$n xcmp${n}_$node vss V = v(vdd)-v(lag_$node)\n"
        }
        append text "Bq$n q$n vss V = v(lag_q)\n"
    }
    append text ".ends core\n"
    return $text
}

proc simulate {name core} {
    global root pdk work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    set models [file join $pdk libs.tech ngspice models]
    set osdi [file join $pdk libs.tech ngspice osdi]

    set init [open [file join $folder .spiceinit] w]
    foreach model {psp103 psp103_nqs r3_cmc} {
        puts $init "osdi [file join $osdi $model.osdi]"
    }
    puts $init "set num_threads=1"
    close $init

    set source [open [file join $root benches dev comparator_phases.sp]]
    set body [join [lrange [split [read $source] \n] 1 end] \n]
    close $source

    set deck [open [file join $folder run.sp] w]
    puts $deck "* $name"
    puts $deck ".lib [file join $models cornerMOSlv.lib] mos_tt"
    puts $deck ".temp 27"
    puts $deck ".param vdd=1.2 common=0.45 overdrive=1m"
    puts $deck ".include [file join $pdk libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    puts $deck $core
    puts $deck $body
    close $deck

    catch {exec sh -c "cd '$folder' && ngspice -b run.sp 2>&1"} output
    return $output
}

# Phase times of one comparator at one strobe, as a list, or an empty list.
proc phases {output comparator strobe} {
    set pattern "^comparator $comparator strobe $strobe fall (\\S+) split (\\S+) latch (\\S+) q (\\S+)\$"
    if {[regexp -line $pattern $output -> fall split latch q]} {
        return [list $fall $latch $q]
    }
    return {}
}

proc near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} { return 0 }
    foreach value $values want $expected {
        if {abs($value - $want) > $tolerance} { return 0 }
    }
    return 1
}

# KNOWN TIMES
# RC ln 2 less about half the strobe's 0.1 ns edge through its 1 kOhm and 1 pF.
test phases-known {fall, latch and q follow their time constants} -body {
    set output [simulate known [stub 1 1 2 2 3]]
    list [near [phases $output 0 2] {0.69 1.39 2.08} 0.12] [near [phases $output 2 4] {0.69 1.39 2.08} 0.12]
} -result {1 1}

test phases-earlier-drain {the earlier of the two drains is timed, either way round} -body {
    set first [simulate drain_p [stub 1 2.5 2 2 3]]
    set second [simulate drain_n [stub 2.5 1 2 2 3]]
    list [near [lindex [phases $first 1 2] 0] 0.69 0.12] [near [lindex [phases $second 1 2] 0] 0.69 0.12]
} -result {1 1}

test phases-earlier-output {the earlier of the two outputs is timed, either way round} -body {
    set first [simulate out_p [stub 1 1 1.5 3 3]]
    set second [simulate out_n [stub 1 1 3 1.5 3]]
    list [near [lindex [phases $first 0 2] 1] 1.04 0.12] [near [lindex [phases $second 0 2] 1] 1.04 0.12]
} -result {1 1}

test phases-no-core {a deck without the core gives no phases} -body {
    phases [simulate missing ""] 0 2
} -result {}

cleanupTests
