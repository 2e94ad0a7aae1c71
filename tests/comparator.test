package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk [file join $::env(PDK_ROOT) ihp-sg13g2]
set work [file join $root build tests comparator]

# STUB COMPARATOR
# The searches and checks of both comparator benches run here against a comparator of
# known behaviour: q takes the sign of inp - inn - offset at the strobe's rising half
# supply, after rise or fall. A slope makes the offset follow the tap, so that the
# three comparators on the ladder get three offsets 0.1 V x slope apart. The bridges get explicit delays, else they add 1 ns.
# The delay bench takes three of them in a core of the same ports with its 2 pF, or with
# a capacitor of the given side.
proc stub {offset rise fall {slope 0} {side 36.5u}} {
    return [string map [list @offset $offset @rise $rise @fall $fall @slope $slope @side $side] {
.subckt comparator vdd vss inp inn strobe q
Bdecide decide vss V = v(inp)-v(inn) > @offset+@slope*(v(inn)-0.55) ? 1.2 : 0
Aadc [decide strobe] [decided clocked] bridgein
Aflop decided clocked null null held unused flop
Adac [held] [q] bridgeout
.model bridgein adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=@rise fall_delay=@fall)
.model bridgeout dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends comparator
.subckt core vdd vss vsum vlo vmid vhi up dn_a dn_b strobe preset_lo preset_mid preset_hi q0 q1 q2 vbp vbpc vbn vbnc
XCS vsum vss cap_cmim w=@side l=@side
Xlo vdd vss vsum vlo strobe q0 comparator
Xmid vdd vss vsum vmid strobe q1 comparator
Xhi vdd vss vsum vhi strobe q2 comparator
.ends core
}]
}

# DECK AND RUN
# The bench body follows a typical-corner header, the kit's cells, the real ladder
# and the given comparator text. Returns everything ngspice printed.
proc simulate {name bench comparator} {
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

    set source [open [file join $root benches $bench]]
    set body [read $source]
    close $source
    set body [join [lrange [split $body \n] 1 end] \n]

    set deck [open [file join $folder run.sp] w]
    puts $deck "* $name"
    foreach {library section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
                               cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
        puts $deck ".lib [file join $models $library] $section"
    }
    puts $deck ".option seed=1 method=gear reltol=1e-4"
    puts $deck ".temp 27"
    puts $deck ".param vdd=1.2"
    puts $deck ".include [file join $pdk libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    puts $deck ".include [file join $root cells ladder.spice]"
    puts $deck $comparator
    puts $deck $body
    close $deck

    catch {exec sh -c "cd '$folder' && ngspice -b run.sp 2>&1"} output
    return $output
}

# The last value printed as "name = number", or an empty string.
proc figure {output name} {
    set value ""
    foreach {line number} [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $output] {
        set value $number
    }
    return $value
}

proc near {value expected tolerance} {
    expr {$value ne "" && abs($value - $expected) <= $tolerance}
}

# DELAY BENCH
# The stub adds about 12 ps of bridge edges to its flop delays.
test delay-worst-fall {the slower falling decision is reported} -body {
    set output [simulate delay_fall comparator.sp [stub 0 0.8n 1.3n]]
    list [near [figure $output delay_ns] 1.312 0.02] [near [figure $output delay_vhi_ns] 1.312 0.02]
} -result {1 1}

test delay-worst-rise {the slower rising decision is reported} -body {
    set output [simulate delay_rise comparator.sp [stub 0 1.7n 0.6n]]
    near [figure $output delay_ns] 1.712 0.02
} -result 1

test delay-overdrive {the overdrive at every strobe converges to 1 mV} -body {
    set output [simulate delay_overdrive comparator.sp [stub 0 0.8n 0.8n]]
    set error [figure $output overdrive_error_uv]
    expr {$error ne "" && $error < 20}
} -result 1

test delay-wrong-decision {a comparator that misses 1 mV gives no delay} -body {
    set output [simulate delay_offset comparator.sp [stub 2m 0.8n 0.8n]]
    figure $output delay_ns
} -result {}

test delay-settled {vsum settles before each float} -body {
    set output [simulate delay_settled comparator.sp [stub 0 0.8n 0.8n]]
    set error [figure $output settle_error_uv]
    expr {$error ne "" && $error < 20}
} -result 1

test delay-unsettled {a summing node too slow to settle is reported} -body {
    set output [simulate delay_unsettled comparator.sp [stub 0 0.8n 0.8n 0 250u]]
    expr {[figure $output settle_error_uv] > 20}
} -result 1

test delay-no-comparator {a deck without the comparator gives no delay} -body {
    set output [simulate delay_missing comparator.sp ""]
    figure $output delay_ns
} -result {}

# OFFSET BENCH
test offset-positive {a known positive offset is found} -body {
    set output [simulate offset_positive comparator_offset.sp [stub 3.2m 0.8n 0.8n]]
    near [figure $output offset_mv] 3.2 0.02
} -result 1

test offset-negative {a known negative offset keeps its sign} -body {
    set output [simulate offset_negative comparator_offset.sp [stub -4.7m 0.8n 0.8n]]
    near [figure $output offset_mv] -4.7 0.02
} -result 1

test offset-three {each comparator's offset is reported under its own name} -body {
    set output [simulate offset_three comparator_offset.sp [stub 1m 0.8n 0.8n 0.02]]
    list [near [figure $output offset_lo_mv] -1.0 0.05] [near [figure $output offset_mid_mv] 1.0 0.05] \
        [near [figure $output offset_mv] 3.0 0.05]
} -result {1 1 1}

test offset-outside {an offset beyond the bracket gives no figure} -body {
    set output [simulate offset_outside comparator_offset.sp [stub 40m 0.8n 0.8n]]
    figure $output offset_mv
} -result {}

test offset-one-outside {one comparator beyond the bracket gives no figure for any} -body {
    set output [simulate offset_one_outside comparator_offset.sp [stub 20m 0.8n 0.8n -0.1]]
    list [figure $output offset_mv] [figure $output offset_mid_mv] [figure $output offset_lo_mv]
} -result {{} {} {}}

test offset-no-comparator {a deck without the comparator gives no figure} -body {
    set output [simulate offset_missing comparator_offset.sp ""]
    figure $output offset_mv
} -result {}

cleanupTests
