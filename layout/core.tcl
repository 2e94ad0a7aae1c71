gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# HELPERS
# Shapes are placed in a frame (x, y, dir) in um: u runs along x, mirrored
# when dir is -1, and v along y. Devices and kit cells take absolute um.

proc frame {x y {dir 1}} {
    set ::frame [list $x $y $dir]
}
frame 0 0

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc abs_x {u} {
    lassign $::frame x y dir
    return [snap [expr {$x + $dir * $u}]]
}

proc abs_y {v} {
    return [snap [expr {[lindex $::frame 1] + $v}]]
}

proc rect {layer u1 v1 u2 v2} {
    set x1 [abs_x $u1]
    set x2 [abs_x $u2]
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    set y1 [abs_y [expr {min($v1, $v2)}]]
    set y2 [abs_y [expr {max($v1, $v2)}]]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc unrect {layer u1 v1 u2 v2} {
    set x1 [abs_x $u1]
    set x2 [abs_x $u2]
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    box ${x1}um [abs_y [expr {min($v1, $v2)}]]um ${x2}um [abs_y [expr {max($v1, $v2)}]]um
    erase $layer
}

proc hwire {layer u1 u2 v {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $u1 [expr {$v - $h}] $u2 [expr {$v + $h}]
}

proc vwire {layer u v1 v2 {width 0.22}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$u - $h}] $v1 [expr {$u + $h}] $v2
}

# Via1 of w x h with its Metal1 pad longer in u and its Metal2 pad longer
# in v by extend at each end, which meets the 0.05 um end rule on both.
# extend 0 draws the via area alone.
proc via1 {u v {w 0.22} {h 0.22} {extend 0.05}} {
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    rect via1 [expr {$u - $hw}] [expr {$v - $hh}] [expr {$u + $hw}] [expr {$v + $hh}]
    if {$extend > 0} {
        rect m1 [expr {$u - $hw - $extend}] [expr {$v - $hh}] [expr {$u + $hw + $extend}] [expr {$v + $hh}]
        rect m2 [expr {$u - $hw}] [expr {$v - $hh - $extend}] [expr {$u + $hw}] [expr {$v + $hh + $extend}]
    }
}

# Vertical Metal2 from (u, v1) to (u, v2) with a via1 at each end
proc drop {u v1 v2} {
    vwire m2 $u $v1 $v2
    via1 $u $v1
    via1 $u $v2
}

# Stacked vias from Metal2 up to the layer named, centred on (u, v). size is
# the square via area, and each metal pad is 0.2 larger.
proc via_stack {u v size top} {
    set half [expr {$size / 2.0}]
    set pad [expr {$half + 0.1}]
    set layers {metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6}
    foreach layer [lrange $layers 0 [lsearch $layers $top]] {
        if {[string match via* $layer]} {
            rect $layer [expr {$u - $half}] [expr {$v - $half}] [expr {$u + $half}] [expr {$v + $half}]
        } elseif {$layer eq "metal6"} {
            # TopVia1 needs 0.42 of TopMetal1 around it, and TopMetal1 is 1.64 wide at least
            set wide [expr {max($half + 0.35, 0.82)}]
            rect metal6 [expr {$u - $wide}] [expr {$v - $wide}] [expr {$u + $wide}] [expr {$v + $wide}]
        } else {
            rect $layer [expr {$u - $pad}] [expr {$v - $pad}] [expr {$u + $pad}] [expr {$v + $pad}]
        }
    }
}

# Kit generator device with the lower-left corner of its bounding box at
# (x, y), turned by the Magic commands in turns and flattened into the edit
# cell. Returns its bounding box. The terminal labels that flattening
# brings along would become extra pins, so they are erased.
proc device {name type x y turns args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set corner [lrange [box values] 0 1]
    if {[llength $turns]} {
        foreach turn $turns {{*}$turn}
        select cell $name
        move to {*}[lmap value $corner {format %.3fum $value}]
        select cell $name
    }
    set area [box values]
    flatten -doinplace $name
    box {*}[lmap value $area {format %.3fum $value}]
    erase labels
    select clear
    return $area
}

# Kit standard cell with its origin at (x, y)
proc kit_cell {cell name x y {orient 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    identify $name
    select clear
}

# SOURCES

# SUBSTRATE AND WELL TIES
# Tap strip under a 0.6 um supply rail. An ntap also gets its nwell.
proc tap_rail {kind u1 u2 v {cut {}}} {
    hwire m1 $u1 $u2 $v 0.6
    if {[llength $cut]} {
        if {$kind eq "ntap"} {
            rect nwell [expr {$u1 - 0.2}] [expr {$v - 0.5}] [expr {$u2 + 0.2}] [expr {$v + 0.5}]
        }
        tap_rail $kind $u1 [lindex $cut 0] $v
        if {$u2 - [lindex $cut 1] > 1.0} {
            tap_rail $kind [lindex $cut 1] $u2 $v
        }
        return
    }
    if {$kind eq "ptap"} {
        rect psd [expr {$u1 + 0.1}] [expr {$v - 0.18}] [expr {$u2 - 0.1}] [expr {$v + 0.18}]
        rect psc [expr {$u1 + 0.2}] [expr {$v - 0.08}] [expr {$u2 - 0.2}] [expr {$v + 0.08}]
    } else {
        rect nwell [expr {$u1 - 0.2}] [expr {$v - 0.5}] [expr {$u2 + 0.2}] [expr {$v + 0.5}]
        rect nsd [expr {$u1 + 0.1}] [expr {$v - 0.18}] [expr {$u2 - 0.1}] [expr {$v + 0.18}]
        rect nsc [expr {$u1 + 0.2}] [expr {$v - 0.08}] [expr {$u2 - 0.2}] [expr {$v + 0.08}]
    }
}

# TRANSISTOR
# One generator device at local (u, v), flattened in place. Gates are
# contacted on one side only, joined by a gate bar. Even stripes get via1
# and are joined by an M2 bar across the middle; odd stripes run out on M1
# to a bar on the far side from the gate. flip 1 puts the gate bar below.
# Options: tie {k ..} joins those stripes to the gate bar, nobar leaves out
# the odd bar, all runs every stripe to the odd bar.
# Returns local geometry: u1 u2 v1 v2, stripes, gate, m2 and bar as
# {v1 v2} ranges.
proc fet {name type w l nf u v flip args} {
    set opts [dict merge {tie {} nobar 0 all 0} $args]
    set pitch [expr {$l + 0.38}]
    if {$type eq "nmos"} {
        set edge 0.0
        set db 0.18
        set width [expr {$nf * $pitch + 0.30}]
        set height [expr {$w + 0.55}]
    } else {
        set edge 0.31
        set db 0.31
        set width [expr {$nf * $pitch + 0.92}]
        set height [expr {$w + 0.68}]
    }
    set u2 [expr {$u + $width}]
    set x [expr {min([abs_x $u], [abs_x $u2])}]
    set turns {}
    if {[lindex $::frame 2] < 0} {lappend turns sideways}
    if {$flip} {lappend turns upsidedown}
    device $name sg13_lv_$type $x [abs_y $v] $turns w $w l $l nf $nf \
        topc 1 botc 0 conn_gates [expr {$nf > 1}] viasrc 0 viadrn 100 viagate 0

    # device frame (a along the stripes, b up from the unflipped bottom)
    set map [list $u $v $flip $height]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$u + $edge + 0.15 + $k * $pitch}]
    }
    set first [lindex $stripes 0]
    set last [lindex $stripes end]
    set gate [fet_b $map [expr {$db + $w + 0.12}] [expr {$db + $w + 0.40}]]
    set m2 [fet_b $map [expr {$db + $w / 2.0 - 0.15}] [expr {$db + $w / 2.0 + 0.15}]]
    set bar [fet_b $map [expr {$db - 0.41}] [expr {$db - 0.11}]]
    set stripe_lo [fet_b $map [expr {$db - 0.41}] [expr {$db + 0.10}]]
    set stripe_hi [fet_b $map [expr {$db + $w - 0.10}] [expr {$db + $w + 0.30}]]

    rect m1 $first [lindex $gate 0] $last [lindex $gate 1]
    set evens {}
    set odds {}
    set k 0
    foreach s $stripes {
        if {$k % 2 == 0} {lappend evens $s} else {lappend odds $s}
        incr k
    }
    rect m2 [expr {[lindex $evens 0] - 0.1}] [lindex $m2 0] \
        [expr {[lindex $evens end] + 0.1}] [lindex $m2 1]
    set barred [expr {[dict get $opts all] ? $stripes : $odds}]
    if {![dict get $opts nobar]} {
        rect m1 [expr {[lindex $barred 0] - 0.1}] [lindex $bar 0] \
            [expr {[lindex $barred end] + 0.1}] [lindex $bar 1]
        foreach s $barred {
            rect m1 [expr {$s - 0.1}] [lindex $stripe_lo 0] [expr {$s + 0.1}] [lindex $stripe_lo 1]
        }
    }
    foreach k [dict get $opts tie] {
        set s [lindex $stripes $k]
        rect m1 [expr {$s - 0.1}] [lindex $stripe_hi 0] [expr {$s + 0.1}] [lindex $stripe_hi 1]
    }
    set box [fet_b $map 0 $height]
    return [dict create u1 $u u2 $u2 v1 [lindex $box 0] v2 [lindex $box 1] \
        stripes $stripes evens $evens odds $odds gate $gate m2 $m2 bar $bar]
}

# device b range to a sorted local v range
proc fet_b {map b1 b2} {
    lassign $map u v flip height
    if {$flip} {
        set b1 [expr {$height - $b1}]
        set b2 [expr {$height - $b2}]
    }
    return [lsort -real [list [snap [expr {$v + $b1}]] [snap [expr {$v + $b2}]]]]
}

# candidates at least gap away from every point to avoid
proc clear_of {candidates avoid gap} {
    set out {}
    foreach u $candidates {
        set ok 1
        foreach a $avoid {
            if {abs($u - $a) < $gap} {set ok 0}
        }
        if {$ok} {lappend out $u}
    }
    return $out
}

proc mid {range} {
    return [expr {([lindex $range 0] + [lindex $range 1]) / 2.0}]
}

# STANDARD CELL
# Kit inverter with its input toward +u. upside 1 puts VDD at the bottom.
# Returns the local centres of A and Y at the pin height used for wiring.
proc inverter {name u v upside} {
    set dir [lindex $::frame 2]
    set orient [expr {$dir > 0 ? "h" : "0"}]
    if {$upside} {set orient [expr {$dir > 0 ? "180" : "v"}]}
    kit_cell sg13g2_inv_1 $name [abs_x [expr {$u + 1.44}]] \
        [abs_y [expr {$upside ? $v + 3.78 : $v}]] $orient
    set pin [expr {$upside ? 3.78 - 1.685 : 1.685}]
    return [dict create a [list [expr {$u + 1.44 - 0.4675}] [expr {$v + $pin}]] \
        y [list [expr {$u + 1.44 - 0.97}] [expr {$v + $pin}]]]
}

# SLICE
# One switched source in its local frame, from the bottom: the cascode and
# vsum bar, the main source rows with dummies, the main-supply rail, the
# logic row (gate clamp, lift or drop devices, drivers, then the steering
# switch, the source clamp and the kick device), a routing channel, the
# switch row (cascode
# gate switch, auxiliary cascode and dump switch), the bias stack and the
# bias-supply rail. The corridor at u < 2 carries gate and gate_mid, the
# one beyond the devices the lines to the bus. spec gives device types,
# sizes and net roles. Returns the local u of each line that goes up to the
# bus, the slice's size, and the outer end of the vsum bar.
proc slice {prefix spec} {
    dict with spec {}
    set u0 2.5
    set ugate 1.5
    set ugmid 0.6

    # CASCODE
    set vb 1.2
    set c [fet ${prefix}XM2 $main [expr {double($cas_w) / $cas_nf}] $cas_l $cas_nf $u0 $vb 0]
    set vsum_bar [dict get $c bar]
    foreach s [dict get $c odds] {
        rect m1 [expr {$s - 0.1}] [lindex $vsum_bar 0] [expr {$s + 0.1}] 0.2
    }

    # An I_n half keeps its cascode source off vsum. The source bar runs on
    # Metal3 instead of crossing the vsum stripes on Metal2, and the vsum bar
    # next to the source stripe ends is left out, because the stripes already
    # reach the vsum line below. The source node rises for about 12 ns after
    # turn-off, and 0.57 fF to vsum made that rise a residue of 0.85 %.
    if {$main eq "nmos"} {
        set evens [dict get $c evens]
        set odds [dict get $c odds]
        set bar_m2 [dict get $c m2]
        for {set k 0} {$k + 1 < [llength $evens]} {incr k} {
            unrect m2 [expr {[lindex $evens $k] + 0.25}] [lindex $bar_m2 0] \
                [expr {[lindex $evens $k+1] - 0.25}] [lindex $bar_m2 1]
        }
        foreach s $evens {
            via_stack $s [mid $bar_m2] 0.3 metal3
        }
        hwire metal3 [lindex $evens 0] [lindex $evens end] [mid $bar_m2]
        for {set k 0} {$k + 1 < [llength $odds]} {incr k} {
            unrect m1 [expr {[lindex $odds $k] + 0.1}] [lindex $vsum_bar 0] \
                [expr {[lindex $odds $k+1] - 0.1}] [lindex $vsum_bar 1]
        }
    }
    set gate_v [mid [dict get $c gate]]
    hwire m1 $ugate [lindex [dict get $c stripes] 1] $gate_v 0.28
    via1 $ugate $gate_v

    # MAIN SOURCE ROWS
    # Rows alternate upright and flipped, so that pairs share a gate plate
    # and the pairs between them share a source bar.
    set finger_w [expr {double($main_w) / $main_nf}]
    set nf [expr {$main_nf / $main_rows}]
    set v [expr {[dict get $c v2] + 0.8}]
    set rows {}
    set plate_vs {}
    for {set r 0} {$r < $main_rows} {incr r} {
        set flip [expr {$r % 2}]
        set left [fet ${prefix}XM1_dummy[expr {2 * $r}] $main $finger_w $main_l 1 $u0 $v $flip tie {0 1} nobar 1]
        set u [expr {[dict get $left u2] + 0.3}]
        set m [fet ${prefix}XM1_$r $main $finger_w $main_l $nf $u $v $flip]
        set u [expr {[dict get $m u2] + 0.3}]
        set right [fet ${prefix}XM1_dummy[expr {2 * $r + 1}] $main $finger_w $main_l 1 $u $v $flip tie {0 1} nobar 1]
        set m2 [dict get $m m2]
        rect m2 [expr {[lindex [dict get $left evens] 0] - 0.1}] [lindex $m2 0] \
            [expr {[lindex [dict get $right evens] 0] + 0.1}] [lindex $m2 1]
        lappend rows [list $left $m $right]
        set v [expr {[dict get $m v2] + ($flip ? 0.9 : 0.3)}]
    }
    set main_u2 [dict get $right u2]

    # gate plates, or the single gate bar
    set plates {}
    for {set r 0} {$r < $main_rows} {incr r 2} {
        lassign [lindex $rows $r] left m right
        set plate [dict get $m gate]
        if {$r + 1 < $main_rows} {
            set upper [lindex $rows [expr {$r + 1}] 1]
            set plate [list [lindex $plate 0] [lindex [dict get $upper gate] 1]]
            foreach d [list $left $m $right] {
                rect m1 [lindex [dict get $d stripes] 0] [lindex $plate 0] [lindex [dict get $d stripes] end] [lindex $plate 1]
            }
        }
        lappend plates $plate
    }
    # source bars facing each other
    for {set r 1} {$r + 1 < $main_rows} {incr r 2} {
        set lower [lindex $rows $r 1]
        set upper [lindex $rows [expr {$r + 1}] 1]
        rect m1 [lindex [dict get $lower odds] 0] [lindex [dict get $lower bar] 0] \
            [lindex [dict get $lower odds] end] [lindex [dict get $upper bar] 1]
    }
    set m [lindex $rows 0 1]
    set last_odd [lindex [dict get $m odds] end]

    # SOURCE NODE
    # The drain bars of the main rows are stacked up to a Metal3 column at
    # their last odd stripe, which goes on up to the steering switch. Metal2
    # is taken by the supply bars across the rows.
    set ud $last_odd
    foreach row $rows {
        set v [mid [dict get [lindex $row 1] bar]]
        via1 $ud $v
        via_stack $ud $v 0.3 metal3
    }
    set lower_bar [dict get [lindex $rows 0 1] bar]
    set cascode_m2 [mid [dict get $c m2]]
    if {$main_rows > 1} {
        # cascode source reaches the column on Metal3 from its own Metal2 bar
        set ux [lindex [dict get $c odds] end]
        via_stack $ux $cascode_m2 0.3 metal3
        hwire metal3 $ux $ud $cascode_m2
        set column_bottom $cascode_m2
    } else {
        # cascode right under the row: its source bar meets the drain bar
        rect m1 [expr {[lindex [dict get $c evens] 0] - 0.2}] [lindex $lower_bar 0] \
            [lindex [dict get [lindex $rows 0 1] odds] 0] [lindex $lower_bar 1]
        set lower_evens [concat [dict get [lindex $rows 0 0] evens] [dict get [lindex $rows 0 1] evens]]
        foreach s [clear_of [dict get $c odds] $lower_evens 0.5] {
            vwire m2 $s $cascode_m2 [mid $lower_bar]
            via1 $s [mid $lower_bar]
        }
        set column_bottom [mid $lower_bar]
    }

    # main-supply straps: down from the first row clear of the cascode, up
    # from the last row clear of the gate lines, and through all rows at
    # the inner dummy
    set row_evens [concat [dict get [lindex $rows 0 0] evens] [dict get $m evens] [dict get [lindex $rows 0 2] evens]]
    set down {}
    set up {}
    foreach s $row_evens {
        if {$s > [dict get $c u2] + 0.5} {lappend down $s}
        if {$s < $last_odd - 0.5} {lappend up $s}
    }
    set row_m2 [dict get [lindex $rows 0 1] m2]
    set top_m2 [dict get [lindex $rows end 1] m2]
    if {$main_rows > 1} {
        vwire m2 [lindex $row_evens 0] [mid $row_m2] [mid $top_m2]
    }

    # MAIN RAIL AND LOGIC ROW
    set top_edge [expr {$main_rows % 2 ? [lindex [dict get [lindex $rows end 1] gate] 1] : [lindex [dict get [lindex $rows end 1] bar] 1]}]
    set vrail [expr {$top_edge + 0.6}]
    set vlogic [expr {$vrail + 0.55 + ($main eq "nmos" ? 0.23 : 0.10)}]

    set u $u0
    set m10 [fet ${prefix}XM10 $main $clamp_w $clamp_l 1 $u $vlogic 0 tie {0}]
    set u [expr {[dict get $m10 u2] + 0.3}]
    set m11 [fet ${prefix}XM11 $main 0.5 0.13 1 $u $vlogic 0]
    set u [expr {[dict get $m11 u2] + 0.3}]
    set m12 [fet ${prefix}XM12 $main [expr {double($lift_w) / $lift_nf}] 0.5 $lift_nf $u $vlogic 0 tie {1}]
    set uinv [expr {[dict get $m12 u2] + 1.5}]
    set inv2 [inverter ${prefix}XINV2 $uinv $vrail $upside]
    set inv1 [inverter ${prefix}XINV1 [expr {$uinv + 1.44}] $vrail $upside]
    set logic_u2 [expr {$uinv + 2.88}]

    # clamp drain and switch drain on the gate line
    set s11 [lindex [dict get $m11 stripes] 0]
    set vlink [expr {$vlogic + ($main eq "nmos" ? 0.18 : 0.31) + 0.25}]
    hwire m2 [expr {$ugate - 0.15}] [expr {$s11 + 0.1}] $vlink 0.3
    # clamp source into the rail
    set s [lindex [dict get $m10 stripes] 1]
    rect m1 [expr {$s - 0.1}] [expr {$vrail + 0.3}] [expr {$s + 0.1}] [lindex [dict get $m10 bar] 1]
    # drop or lift node: switch source bar to the wide device's bar
    rect m1 [lindex [dict get $m11 stripes] 1] [lindex [dict get $m12 bar] 0] \
        [lindex [dict get $m12 odds] 0] [lindex [dict get $m12 bar] 1]
    foreach s [lrange [dict get $m12 evens] 1 end-1] {
        drop $s [mid [dict get $m12 m2]] $vrail
    }
    set logic_top [expr {max([dict get $m12 v2], $vrail + 4.0)}]

    # STEERING SWITCH AND CLAMP
    # XM7 and XM5 sit beside the inverters, just above the main rail,
    # flipped so that the clamp's gate bar lands on the rail.
    set vother [expr {$vrail + 3.78}]
    set vi [expr {$vrail + 0.75}]
    set m7 [fet ${prefix}XM7 $bias 0.5 0.5 1 [expr {$logic_u2 + 0.85}] $vi 1 tie {1} nobar 1]
    set m5 [fet ${prefix}XM5 $bias 1 0.13 1 [expr {[dict get $m7 u2] + 0.3}] $vi 1]
    set island_u2 [dict get $m5 u2]
    lassign [dict get $m7 stripes] s70 s71
    lassign [dict get $m5 stripes] s50 s51
    set source_v [lsort -real [concat [dict get $m7 m2] [dict get $m5 m2]]]
    rect m2 [expr {$s70 - 0.1}] [lindex $source_v 0] [expr {$s50 + 0.1}] [lindex $source_v end]
    set src_u [expr {($s71 + $s50) / 2.0}]
    set src_v [mid [list [lindex $source_v 0] [lindex $source_v end]]]
    via_stack $src_u $src_v 0.3 metal3
    vwire metal3 $ud $column_bottom $src_v 0.3
    hwire metal3 $ud $src_u $src_v
    rect m1 [expr {$s70 - 0.1}] $vrail [expr {$s71 + 0.1}] [lindex [dict get $m7 gate] 1]
    set steer_u [expr {$s51 + 0.7}]

    # KICK COMPENSATION
    # XM13 sits past the island, so that its gate reaches the vm line on
    # Metal1 under the channel and vm needs no channel track.
    set m13 [fet ${prefix}XM13 $main $kick_w 0.13 1 [expr {$island_u2 + 0.65}] $vlogic 0 all 1]
    hwire m1 $s51 [expr {[lindex [dict get $m13 stripes] 0] + 0.1}] [mid [dict get $m5 gate]] 0.28
    set s [lindex [dict get $m13 stripes] 0]
    rect m1 [expr {$s - 0.15}] [lindex [dict get $m13 bar] 0] [expr {$s + 0.15}] \
        [expr {max([mid [dict get $m5 gate]] + 0.14, [dict get $m13 v1] + ($main eq "nmos" ? 0.30 : 0.43))}]
    set btap [expr {$bias eq "nmos" ? "ptap" : "ntap"}]
    tap_rail $btap [expr {$logic_u2 + 0.2}] [expr {$island_u2 + 0.5}] $vother
    if {$bias eq "pmos"} {
        rect nwell $logic_u2 [expr {$vrail + 1.75}] [expr {$island_u2 + 0.31}] [expr {$vother + 0.5}]
        rect nwell [expr {[dict get $m7 u1] - 0.31}] $vi [expr {$island_u2 + 0.31}] [expr {$vother + 0.5}]
    }

    # supply rails and wells of the main devices
    set tap [expr {$main eq "nmos" ? "ptap" : "ntap"}]
    set uend [expr {max($main_u2, $logic_u2, [dict get $m13 u2]) + 0.8}]
    tap_rail $tap $u0 $uend $vrail [list [expr {$uinv - 0.5}] [expr {$logic_u2 + 0.5}]]
    set vbottom [mid $vsum_bar]
    tap_rail $tap [expr {[dict get $c u2] + 1.0}] $uend $vbottom
    # stub_clear keeps them off the vsum stub, which sits under the middle
    # of isrc_p
    foreach s [clear_of $down $stub_clear 1.0] {drop $s [mid $row_m2] $vbottom}
    foreach s $up {drop $s [mid $top_m2] $vrail}
    if {$main eq "pmos"} {
        rect nwell [expr {$u0 - 0.3}] [expr {$vbottom - 0.5}] [expr {$main_u2 + 0.3}] [expr {$vrail + 0.5}]
        rect nwell [expr {$u0 - 0.3}] $vrail [expr {[dict get $m12 u2] + 0.3}] [expr {[dict get $m12 v2]}]
        rect nwell [dict get $m13 u1] $vrail [dict get $m13 u2] [dict get $m13 v2]
    }

    # CHANNEL
    # vm has no track here, and vbc runs between two supply tracks.
    set track_v {}
    set v [expr {$logic_top + 0.5}]
    foreach net {steer dump on sm vbc sm_top} {
        dict set track_v $net $v
        set v [expr {$v + 0.6}]
    }
    set channel_top [expr {$v - 0.6 + 0.15}]

    # logic row up to the channel
    set s [lindex [dict get $m11 stripes] 1]
    drop $s [mid [dict get $m11 gate]] [dict get $track_v dump]
    lassign [dict get $inv1 y] u v
    set dv [expr {$upside ? -1.0 : 1.0}]
    drop $u [expr {$v + $dv}] [dict get $track_v $inv1_out]
    lassign [dict get $inv2 y] u v
    drop $u [expr {$v + $dv}] [dict get $track_v $inv2_out]
    lassign [dict get $inv2 a] ua va
    hwire m1 [expr {$ua - 0.15}] [expr {[lindex [dict get $inv1 y] 0] + 0.1}] $va 0.3
    lassign [dict get $inv1 a] ua va
    drop $ua $va [dict get $track_v on]
    drop $steer_u [mid [dict get $m5 gate]] [dict get $track_v steer]

    # SWITCH ROW
    set vsw [expr {$channel_top + 0.45}]
    # XM4 and XM6 are pushed right so that XM6 ends just short of the aux
    # riser coming up from XM5.
    set m9 [fet ${prefix}XM9 $bias [expr {double($cgate_w) / $cgate_nf}] 0.5 $cgate_nf $u0 $vsw 1]
    set aux_pitch [expr {$aux_nf * 0.88 + ($bias eq "nmos" ? 0.30 : 0.92)}]
    set switch_width [expr {$bias eq "nmos" ? 0.81 : 1.43}]
    set u [expr {$s51 - 0.3 - $switch_width - 0.3 - $aux_pitch}]
    if {$u < [dict get $m9 u2] + 0.3} {
        error "switch row: XM4 at $u runs into XM9"
    }
    set m4 [fet ${prefix}XM4 $bias [expr {double($aux_w) / $aux_nf}] 0.5 $aux_nf $u $vsw 1]
    set u [expr {[dict get $m4 u2] + 0.3}]
    set m6 [fet ${prefix}XM6 $bias 1 0.13 1 $u $vsw 1]
    set sw_u2 [dict get $m6 u2]

    # cascode-gate switch: gate on the gate line, gate_mid out to its column
    hwire m2 [expr {$ugate - 0.15}] [lindex [dict get $m9 evens] end] [mid [dict get $m9 m2]] 0.3
    hwire m1 $ugmid [lindex [dict get $m9 odds] end] [mid [dict get $m9 bar]] 0.3
    via1 $ugmid [mid [dict get $m9 bar]]
    vwire m2 $ugate $gate_v [mid [dict get $m9 m2]] 0.3
    # both cascodes share the vbc gate bar
    rect m1 [lindex [dict get $m9 stripes] end] [lindex [dict get $m9 gate] 0] [lindex [dict get $m4 stripes] 0] [lindex [dict get $m9 gate] 1]
    set uvbc [lindex [dict get $m4 odds] end]
    drop $uvbc [mid [dict get $m4 gate]] [dict get $track_v vbc]
    # aux bar from XM4 past XM6 to the riser, at the height of the wider
    set bar [dict get $m4 bar]
    rect m1 [lindex [dict get $m4 odds] end] [lindex $bar 0] [expr {$s51 + 0.1}] [lindex $bar 1]
    set s [lindex [dict get $m6 odds] 0]
    rect m1 [expr {$s - 0.1}] [lindex [dict get $m6 bar] 0] [expr {$s + 0.1}] [lindex $bar 1]
    drop $s51 [mid [dict get $m5 bar]] [mid $bar]
    set s [lindex [dict get $m6 stripes] 0]
    drop $s [mid [dict get $m6 m2]] [dict get $track_v sm_top]
    drop [lindex [dict get $m6 stripes] 1] [mid [dict get $m6 gate]] [dict get $track_v dump]
    set sw_top 0
    foreach d [list $m9 $m4 $m6] {
        set sw_top [expr {max($sw_top, [lindex [dict get $d bar] 1])}]
    }

    # BIAS STACK
    set v [expr {$sw_top + 0.5 + ($bias eq "nmos" ? 0.23 : 0.10)}]
    set stack {}
    set vb_vias {}
    set gmid_vias {}
    set r 0
    foreach row $stack_rows {
        lassign $row name nf drain
        set flip [expr {$r % 2}]
        set d [fet ${prefix}$name $bias [expr {$stack_w}] $stack_l $nf $u0 $v $flip]
        dict set d drain $drain
        lappend stack $d
        set v [expr {[dict get $d v2] + ($flip ? 0.9 : 0.3)}]
        incr r
    }
    set stack_u2 0
    foreach d $stack {set stack_u2 [expr {max($stack_u2, [dict get $d u2])}]}
    set ucol_aux [expr {$stack_u2 + 0.6}]
    set ucol_vb [expr {$stack_u2 + 1.3}]

    # pairs facing gate to gate share a plate, pairs facing drain to drain
    # of the same net share a bar
    for {set r 0} {$r < [llength $stack] - 1} {incr r} {
        set lower [lindex $stack $r]
        set upper [lindex $stack [expr {$r + 1}]]
        set ushared [expr {min([lindex [dict get $lower stripes] end], [lindex [dict get $upper stripes] end])}]
        if {$r % 2 == 0} {
            rect m1 [lindex [dict get $lower stripes] 0] [lindex [dict get $lower gate] 0] $ushared [lindex [dict get $upper gate] 1]
            set v [mid [list [lindex [dict get $lower gate] 0] [lindex [dict get $upper gate] 1]]]
            hwire m1 [lindex [dict get $lower stripes] 0] $ucol_vb $v 0.5
            via1 $ucol_vb $v
            lappend vb_vias $v
        } elseif {[dict get $lower drain] eq [dict get $upper drain]} {
            rect m1 [lindex [dict get $lower odds] 0] [lindex [dict get $lower bar] 0] \
                [expr {min([lindex [dict get $lower odds] end], [lindex [dict get $upper odds] end])}] [lindex [dict get $upper bar] 1]
        }
    }
    set last [lindex $stack end]
    if {[llength $stack] % 2} {
        set v [mid [dict get $last gate]]
        hwire m1 [lindex [dict get $last stripes] 0] $ucol_vb $v 0.28
        via1 $ucol_vb $v
        lappend vb_vias $v
    }

    # drains out to their columns
    set aux_vias {}
    set r 0
    foreach d $stack {
        set bar_v [mid [dict get $d bar]]
        if {[dict get $d drain] eq "gate_mid"} {
            hwire m1 $ugmid [lindex [dict get $d odds] 0] $bar_v 0.3
            via1 $ugmid $bar_v
            lappend gmid_vias $bar_v
        } elseif {$r > 0} {
            hwire m1 [lindex [dict get $d odds] end] $ucol_aux $bar_v 0.3
            via1 $ucol_aux $bar_v
            lappend aux_vias $bar_v
        }
        incr r
    }
    set first [lindex $stack 0]
    if {[llength $aux_vias]} {
        set bar_v [mid [dict get $first bar]]
        hwire m1 [lindex [dict get $first odds] end] $ucol_aux $bar_v 0.3
        via1 $ucol_aux $bar_v
        vwire m2 $ucol_aux $bar_v [lindex $aux_vias end]
    }
    lappend gmid_vias [mid [dict get $m9 bar]]
    vwire m2 $ugmid [tcl::mathfunc::min {*}$gmid_vias] [tcl::mathfunc::max {*}$gmid_vias]
    # aux_mid from the switch row up to the first stack row
    set bar [dict get $first bar]
    rect m1 [expr {[lindex [dict get $m4 stripes] 0] - 0.2}] [lindex $bar 0] [lindex [dict get $first odds] 0] [lindex $bar 1]
    set candidates [dict get $m4 odds]
    if {[llength $candidates] == 1} {
        lappend candidates [expr {[lindex [dict get $m4 evens] end] + 0.0}]
    }
    foreach s [clear_of $candidates [dict get $first evens] 0.5] {
        vwire m2 $s [mid [dict get $m4 m2]] [mid $bar]
        via1 $s [mid $bar]
    }

    # bias-supply straps and rail
    set last [lindex $stack end]
    set top_edge [expr {[llength $stack] % 2 ? [lindex [dict get $last gate] 1] : [lindex [dict get $last bar] 1]}]
    set vtop_rail [expr {$top_edge + 0.6}]
    set narrow [tcl::mathfunc::min {*}[lmap d $stack {lindex [dict get $d evens] end}]]
    set straps [list [lindex [dict get $first evens] 0] [expr {([lindex [dict get $first evens] 0] + $narrow) / 2.0}] $narrow]
    foreach s $straps {
        vwire m2 $s [mid [dict get $first m2]] $vtop_rail
        via1 $s $vtop_rail
    }
    set btap [expr {$bias eq "nmos" ? "ptap" : "ntap"}]
    tap_rail $btap $u0 [expr {$ucol_vb + 0.5}] $vtop_rail
    if {$bias eq "pmos"} {
        rect nwell [expr {$u0 - 0.3}] [expr {$vsw - 0.3}] [expr {$stack_u2 + 0.3}] $vtop_rail
    }

    # OUTER CORRIDOR
    # on has a supply line on each side, and se keeps the next slice's gate
    # lines off vm.
    set ucor [expr {max($main_u2, $logic_u2, [dict get $m13 u2], $sw_u2, $ucol_vb) + 1.2}]
    set lines {}
    foreach net {vbc sb on sm vm se} {
        dict set lines $net $ucor
        set ucor [expr {$ucor + 0.7}]
    }
    set width [expr {$ucor + 0.3}]
    set vtop [expr {$vtop_rail + 1.0}]

    # main gate: plates at their outer end, clear of the source column, and
    # XM13. A single row ends in the column, so there the via stays under it.
    set u [dict get $lines vm]
    set uplate [expr {$main_rows > 1 ? [lindex [dict get $m stripes] end] : $last_odd}]
    foreach plate $plates {
        set via_v [mid $plate]
        set v [expr {$main_rows > 1 ? $via_v : [lindex $plate 1] + 0.1}]
        hwire m2 [expr {$uplate - 0.11}] [expr {$u + 0.11}] $v 0.3
        via1 $uplate $via_v
        lappend plate_vs $v
    }
    vwire m2 $u [tcl::mathfunc::min {*}$plate_vs] $vtop
    set v [mid [dict get $m13 gate]]
    hwire m1 [lindex [dict get $m13 stripes] 1] [expr {$u + 0.1}] $v 0.28
    via1 $u $v
    # The source column crosses the shared gate plates on Metal3, so a
    # main-supply patch on Metal2 is put between them at each crossing.
    for {set r 0} {$r + 1 < $main_rows} {incr r 2} {
        set v1 [mid [dict get [lindex $rows $r 1] m2]]
        set v2 [mid [dict get [lindex $rows [expr {$r + 1}] 1] m2]]
        rect m2 [expr {$ud - 0.3}] $v1 [expr {$ud + 0.3}] $v2
    }
    # main supply: rails, tracks and the edge shield
    set u [dict get $lines sm]
    set ue [dict get $lines se]
    vwire m2 $u [dict get $track_v sm] $vtop
    vwire m2 $ue $vbottom $vtop
    hwire m1 $uend $ue $vbottom 0.6
    hwire m1 $uend $ue $vrail 0.6
    foreach v [list $vbottom $vrail] {via1 $ue $v}
    # driver input
    set u [dict get $lines on]
    set v [dict get $track_v on]
    vwire m2 $u $v $vtop
    hwire m1 [expr {[lindex [dict get $inv1 a] 0] - 0.2}] $u $v
    via1 $u $v
    # bias supply: inverter rail away from the main rail, and the top rail
    set u [dict get $lines sb]
    set vother [expr {$vrail + 3.78}]
    hwire m1 $logic_u2 $u $vother 0.44
    hwire m1 [expr {$ucol_vb + 0.5}] $u $vtop_rail 0.6
    vwire m2 $u $vother $vtop
    via1 $u $vother
    via1 $u $vtop_rail
    # tracks out to their lines
    foreach net {sm sm_top} {
        set v [dict get $track_v $net]
        hwire m1 [expr {$u0 - 0.5}] [dict get $lines sm] $v
        via1 [dict get $lines sm] $v
    }
    set v [dict get $track_v vbc]
    hwire m1 [expr {$uvbc - 0.2}] [dict get $lines vbc] $v
    via1 [dict get $lines vbc] $v
    hwire m1 [expr {$u0 - 0.5}] [expr {[lindex [dict get $m6 stripes] 1] + 0.2}] [dict get $track_v dump]
    hwire m1 [expr {$uinv + 0.2}] [expr {$steer_u + 0.2}] [dict get $track_v steer]
    vwire m2 [dict get $lines vbc] [dict get $track_v vbc] $vtop
    # vb column up to the bus
    vwire m2 $ucol_vb [tcl::mathfunc::min {*}$vb_vias] $vtop

    dict set lines vb $ucol_vb
    return [dict create width $width height $vtop lines $lines \
        vsum_u [lindex [dict get $c odds] end]]
}

# PART
set half_spec {
    main nmos bias pmos upside 0
    cas_w 4 cas_l 1 cas_nf 8
    main_w 8 main_l 8 main_nf 8 main_rows 4
    clamp_w 0.5 clamp_l 0.7 lift_w 40 lift_nf 20 kick_w 1.3
    cgate_w 4 cgate_nf 2 aux_w 12 aux_nf 12
    stack_w 1 stack_l 2 stack_rows {{XM3 12 aux_mid} {XM8_0 10 gate_mid} {XM8_1 10 gate_mid}}
    inv1_out dump inv2_out steer stub_clear {}
    nets {vm vbn vbc vbpc vb vbp sm vss se vss sb vdd}
}
set p_spec {
    main pmos bias nmos upside 1
    cas_w 7 cas_l 0.5 cas_nf 7
    main_w 7 main_l 2 main_nf 7 main_rows 1
    clamp_w 1.5 clamp_l 0.5 lift_w 80 lift_nf 20 kick_w 0.85
    cgate_w 4 cgate_nf 2 aux_w 4 aux_nf 2
    stack_w 1 stack_l 8
    stack_rows {{XM3_0 4 aux_mid} {XM3_1 4 aux_mid} {XM3_2 4 aux_mid}
                {XM8_0 4 gate_mid} {XM8_1 4 gate_mid} {XM8_2 4 gate_mid}
                {XM8_3 4 gate_mid} {XM8_4 4 gate_mid}}
    inv1_out steer inv2_out dump
    nets {vm vbp vbc vbnc vb vbn sm vdd se vdd sb vss}
    stub_clear {21.66}
}

# Slice widths, checked once drawn, so that isrc_p sits centred on the
# trunk and the bounding box starts at (x, y)
set p_width 43.32
set half_width 43.22

# Draws the sources with the lower-left corner of the bounding box at
# (x, y) and returns the bounding box and the centre of each port stub.
proc sources {x y {prefix ""}} {
    set gap 1.0
    set ybase $y
    set xc [expr {$x + $::half_width + $gap + $::p_width / 2.0}]
    set slices {}

    # isrc_p, then the halves as mirror images
    frame [expr {$xc - $::p_width / 2.0}] $ybase 1
    set p [slice ${prefix}XIP_ $::p_spec]
    if {abs([dict get $p width] - $::p_width) > 0.001} {
        error "isrc_p slice is [dict get $p width] um wide, p_width says $::p_width"
    }
    if {abs([dict get $::p_spec stub_clear] - $::p_width / 2.0) > 0.001} {
        error "isrc_p stub_clear is not under the vsum stub at [expr {$::p_width / 2.0}]"
    }
    lappend slices [list $::frame $p $::p_spec up]
    set xin [expr {$xc + $::p_width / 2.0 + $gap}]
    frame $xin $ybase 1
    lappend slices [list $::frame [slice ${prefix}XIN_XB_ $::half_spec] $::half_spec dn_b]
    set xin [expr {$xc - $::p_width / 2.0 - $gap}]
    frame $xin $ybase -1
    lappend slices [list $::frame [slice ${prefix}XIN_XA_ $::half_spec] $::half_spec dn_a]

    frame 0 0 1
    set half_w [dict get [lindex $slices 1 1] width]
    if {abs($half_w - $::half_width) > 0.001} {
        error "half slice is $half_w um wide, half_width says $::half_width"
    }
    set x1 [expr {$xc - $::p_width / 2.0 - $gap - $half_w}]
    set x2 [expr {$xc + $::p_width / 2.0 + $gap + $half_w}]
    set ports {}

    # VSUM
    set vsum_v [expr {$ybase + 0.35}]
    set ends {}
    foreach s $slices {
        lassign $s fr info
        lappend ends [expr {[lindex $fr 0] + [lindex $fr 2] * [dict get $info vsum_u]}]
    }
    hwire m1 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $vsum_v
    via1 $xc $vsum_v
    rect m2 [expr {$xc - 0.5}] $ybase [expr {$xc + 0.5}] [expr {$ybase + 1.0}]
    dict set ports vsum [list $xc [expr {$ybase + 0.5}]]

    # BUS
    set top 0
    foreach s $slices {set top [expr {max($top, [dict get [lindex $s 1] height])}]}
    set v [expr {$ybase + $top + 0.6}]
    set bus {}
    foreach net {vdd vss vbp vbpc vbn vbnc} {
        dict set bus $net $v
        hwire m1 $x1 $x2 $v
        set v [expr {$v + 0.6}]
    }
    set ytop [expr {$v + 0.8}]
    foreach s $slices {
        lassign $s fr info spec on
        set roles [dict get $spec nets]
        set vstart [expr {$ybase + [dict get $info height]}]
        dict for {role u} [dict get $info lines] {
            set xl [expr {[lindex $fr 0] + [lindex $fr 2] * $u}]
            if {$role eq "on"} {
                vwire m2 $xl $vstart $ytop
                rect m2 [expr {$xl - 0.5}] [expr {$ytop - 1.0}] [expr {$xl + 0.5}] $ytop
                dict set ports $on [list $xl [expr {$ytop - 0.5}]]
            } elseif {[dict exists $roles $role]} {
                set yb [dict get $bus [dict get $roles $role]]
                vwire m2 $xl $vstart $yb
                via1 $xl $yb
            }
        }
    }

    # port stubs on the top edge
    set xs [expr {$xc - 5.0}]
    foreach net {vdd vss vbp vbpc vbn vbnc} {
        set yb [dict get $bus $net]
        vwire m2 $xs $yb $ytop
        via1 $xs $yb
        rect m2 [expr {$xs - 0.5}] [expr {$ytop - 1.0}] [expr {$xs + 0.5}] $ytop
        dict set ports $net [list $xs [expr {$ytop - 0.5}]]
        set xs [expr {$xs + 2.0}]
    }
    set result [dict create bbox [lmap value [list $x1 $y $x2 $ytop] {snap $value}]]
    dict for {net point} $ports {
        dict set result $net [lmap value $point {snap $value}]
    }
    return $result
}

# PRESET SWITCH
# One tap's switch: NMOS pair in series, PMOS beside it, and the inverter for
# the PMOS gate. Local x runs away from the vsum drop at x0 (dir is +1 to the
# right, -1 to the left), local y from the vss rail at y0. Returns the centres
# of the tap and preset stubs, which sit on the part's bottom edge at bottom.
proc preset_switch {name x0 y0 dir bottom} {
    # Device corners, local; the devices are symmetric, so a mirrored one
    # is placed by its other corner
    set nmos_a 0.8
    set nmos_b 1.82
    set nmos_y 0.52
    set pmos_x 1.34
    set pmos_y 1.67
    set inverter 2.65
    set nmos_width 0.81
    set pmos_width 1.6
    set nmos {w 0.5 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
    set pmos {w 1 l 0.3 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
    set flip [expr {$dir < 0}]
    device ${name}_sna sg13_lv_nmos \
        [expr {$x0 + $dir * ($nmos_a + $flip * $nmos_width)}] [expr {$y0 + $nmos_y}] {} {*}$nmos
    device ${name}_snb sg13_lv_nmos \
        [expr {$x0 + $dir * ($nmos_b + $flip * $nmos_width)}] [expr {$y0 + $nmos_y}] {} {*}$nmos
    device ${name}_sp sg13_lv_pmos \
        [expr {$x0 + $dir * ($pmos_x + $flip * $pmos_width)}] [expr {$y0 + $pmos_y}] {} {*}$pmos

    # Kit inverter, its abutment box from the rail up. Its pSD overlaps the
    # PMOS's, which leaves no notch between them.
    kit_cell sg13g2_inv_1 ${name}_pi [expr {$x0 + $dir * $inverter}] $y0 [expr {$flip ? "h" : "0"}]
    frame $x0 $y0 $dir

    # Substrate and well ties under the rails, clear of the inverter's own
    rect psd 0.3 -0.15 [expr {$inverter + 0.2}] 0.15
    rect psc 0.37 -0.08 [expr {$inverter - 0.1}] 0.08
    rect nsd 0.3 3.63 [expr {$inverter + 0.2}] 3.93
    rect nsc 0.37 3.70 [expr {$inverter - 0.1}] 3.86

    # vsum drop to both drains
    rect metal2 -0.2 0.8 0.2 5.25
    via1 0 0.95 0.3 0.3 0
    via1 0 2.48 0.3 0.3 0
    rect metal1 -0.15 0.80 1.08 1.10
    rect metal1 -0.15 2.33 1.93 2.63

    # NMOS pair middle node
    rect metal1 1.33 0.77 2.10 1.13

    # preset to both NMOS gates and the inverter input, then down to its stub
    set input [expr {$inverter + 0.47}]
    rect metal1 1.075 1.39 [expr {$inverter + 0.625}] 1.60
    via1 $input 1.685 0.3 0.3 0
    rect metal2 [expr {$input - 0.15}] [expr {$bottom - $y0}] [expr {$input + 0.15}] 1.835
    rect metal2 [expr {$input - 0.15}] [expr {$bottom - $y0}] [expr {$input + 0.85}] [expr {$bottom - $y0 + 1.0}]

    # tap to both sources, then down to its stub
    via1 2.48 0.95 0.3 0.3 0
    via1 2.48 2.48 0.3 0.3 0
    rect metal2 2.33 [expr {$bottom - $y0}] 2.63 2.63
    rect metal2 1.63 [expr {$bottom - $y0}] 2.63 [expr {$bottom - $y0 + 1.0}]

    # inverter output over to the PMOS gate on Metal2; the gate's Metal1 is
    # widened to the minimum area
    set output [expr {$inverter + 0.97}]
    via1 2.14 3.21 0.3 0.22 0
    rect metal1 1.84 3.10 2.44 3.32
    via1 $output 2.98 0.3 0.3 0
    rect metal2 1.99 3.06 [expr {$output + 0.15}] 3.36
    rect metal2 [expr {$output - 0.15}] 2.83 [expr {$output + 0.15}] 3.36

    return [dict create \
        tap [list [expr {$x0 + $dir * 2.13}] [expr {$bottom + 0.5}]] \
        preset [list [expr {$x0 + $dir * ($input + 0.35)}] [expr {$bottom + 0.5}]]]
}

# SUMMING CAPACITOR AND SWITCHES
proc capacitor {x y {prefix cap}} {
    set plate 9.7
    set unit [expr {$plate + 1.2}]    ;# generator's Metal5 frame around the plate
    set width 42.0
    set height [expr {2 * $unit + 12.6}]
    set centre [expr {$x + $width / 2.0}]
    set left $x
    set right [expr {$x + $width}]
    set top [expr {$y + $height}]
    set rail [expr {$y + 1.6}]
    set cap_bottom [expr {$y + 9.0}]
    frame 0 0

    # Capacitor units, two on each side of the trunk, plates 1 um apart
    set column 0
    foreach side {-1 1} {
        set near [expr {$centre + $side * 0.5}]
        set far [expr {$centre + $side * (0.5 + $unit)}]
        foreach row {0 1} {
            incr column
            device ${prefix}_cs$column cap_cmim [expr {min($near, $far)}] \
                [expr {$cap_bottom + $row * ($unit + 1.0)}] {} w $plate l $plate
        }
        rect metal5 $near [expr {$cap_bottom + $unit}] $far [expr {$cap_bottom + $unit + 1.0}]

        # bottom plates out and down to the vss rail, clear of the switch row
        set drop [expr {$centre + $side * 18.65}]
        via_stack $drop [expr {$y + 7.9}] 1.6 metal5
        rect metal5 [expr {$drop - 0.95}] [expr {$y + 7.9}] [expr {$drop + 0.95}] $cap_bottom
        rect metal5 [expr {$centre + $side * 3.0}] [expr {$cap_bottom - 1.9}] \
            [expr {$drop + $side * 0.95}] [expr {$cap_bottom + 0.6}]
        rect metal2 [expr {$drop - 0.5}] [expr {$rail - 0.2}] [expr {$drop + 0.5}] [expr {$y + 7.9}]
        via1 $drop $rail 0.3 0.3 0
    }

    # vsum trunk on TopMetal1, joining the four top plates
    rect metal6 [expr {$centre - 1.3}] [expr {$y + 6.2}] [expr {$centre + 1.3}] $top
    via_stack $centre [expr {$y + 7.3}] 1.5 metal6
    via_stack $centre [expr {$top - 1.1}] 1.5 metal6
    rect metal2 [expr {$centre - 0.85}] [expr {$top - 1.1}] [expr {$centre + 0.85}] $top

    # trunk continues on Metal2 through the switches to the bottom edge,
    # with a branch over to the far switch's drop
    set far_drop [expr {$centre - 5.0}]
    rect metal2 [expr {$centre - 0.5}] $y [expr {$centre + 0.5}] [expr {$y + 7.3}]
    rect metal2 [expr {$far_drop - 0.2}] [expr {$y + 6.45}] $centre [expr {$y + 6.85}]

    # Switch row, rails across the whole part
    rect metal1 $left [expr {$rail - 0.22}] $right [expr {$rail + 0.22}]
    rect metal1 $left [expr {$rail + 3.56}] $right [expr {$rail + 4.0}]
    # one NWell across the row, so that no narrow gaps are left between wells
    rect nwell [expr {$centre - 9.8}] [expr {$rail + 1.75}] [expr {$centre + 4.8}] [expr {$rail + 4.17}]
    set lo [preset_switch ${prefix}_s0 $far_drop $rail -1 $y]
    set mid [preset_switch ${prefix}_s1 $centre $rail -1 $y]
    set hi [preset_switch ${prefix}_s2 $centre $rail 1 $y]
    frame 0 0

    # Supply stubs on the sides
    via1 [expr {$left + 0.5}] $rail 0.3 0.3 0
    rect metal2 $left [expr {$rail - 0.5}] [expr {$left + 1.0}] [expr {$rail + 0.5}]
    via1 [expr {$right - 0.5}] [expr {$rail + 3.78}] 0.3 0.3 0
    rect metal2 [expr {$right - 1.0}] [expr {$rail + 3.28}] $right [expr {$rail + 4.28}]

    set ports [dict create \
        bbox [list $x $y $right $top] \
        vdd [list [expr {$right - 0.5}] [expr {$rail + 3.78}]] \
        vss [list [expr {$left + 0.5}] $rail] \
        vsum_top [list $centre [expr {$top - 0.5}]] \
        vsum_bottom [list $centre [expr {$y + 0.5}]] \
        vlo [dict get $lo tap] \
        vmid [dict get $mid tap] \
        vhi [dict get $hi tap] \
        preset_lo [dict get $lo preset] \
        preset_mid [dict get $mid preset] \
        preset_hi [dict get $hi preset]]
    return [dict map {port place} $ports {
        lmap value $place {expr {round($value * 1000) / 1000.0}}
    }]
}

# COMPARATOR
# The part is 41.4 x 30 um. The filter resistors lie along the top, the filter capacitors
# over the lower half. Metal4 appears only in the four via stacks to the capacitor
# plates, and Metal3 there and in the line that joins the sources of XM9 and XM10.

proc mos {name type w l u v pad} {
    set pads [expr {$pad eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    device $name $type [abs_x $u] [abs_y $v] {} w $w l $l nf 1 {*}$pads viasrc 0 viadrn 0 viagate 0
}

# rppd laid horizontally with its lower-left corner at (u, v); R2 ends up on the left.
# Magic writes no EXTBlock for it, so its area grown by 0.18 um is kept for a mask hint.
proc resistor {name u v} {
    lassign [device $name rppd [abs_x $u] [abs_y $v] {{clockwise 90}} w 1 l 38.5 bar 0 guard 0] x1 y1 x2 y2
    lappend ::extblock [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
}

proc comparator {prefix x y} {
    set p $prefix

    # FILTER RESISTORS
    # An anti-parallel pair, offset by 0.96 um so that each outer end can leave freely.
    # gaten passes the end of XRF1 on Metal2. inn runs on down to the height of XRF1
    # and gatep on up to that of XRF2, so that the left side has the wires of the right.
    frame $x $y
    resistor ${p}XRF1 1.5 25.2
    resistor ${p}XRF2 0.54 27.2
    foreach {outer inner} {0.73 1.69 40.67 39.71} {
        vwire metal2 $outer 25.55 29.65 0.3
        vwire metal2 $inner 6.95 27.85 0.3
    }
    rect metal2 0.23 29.0 1.23 30.0
    rect metal2 40.17 29.0 41.17 30.0
    hwire metal2 1.54 5.15 7.1
    hwire metal2 36.25 39.86 7.1

    # Everything else is drawn 2.7 um in from the left side.
    frame [expr {$x + 2.7}] $y

    # FILTER CAPACITORS
    device ${p}XCF1 cap_cmim [abs_x 2.4] [abs_y 1.0] {} w 14.1 l 14.1
    device ${p}XCF2 cap_cmim [abs_x 18.3] [abs_y 1.0] {} w 14.1 l 14.1

    # top plates out to a Metal5 island each, then down to Metal2
    foreach {tab island stack} {{0.85 3.4} {0.9 2.0} 1.5 {32.6 35.15} {34.0 35.1} 34.5} {
        rect metal6 [lindex $tab 0] 1.8 [lindex $tab 1] 3.8
        rect metal5 [lindex $island 0] 1.8 [lindex $island 1] 3.8
        rect via5 [expr {$stack - 0.31}] 2.49 [expr {$stack + 0.31}] 3.11
        via_stack $stack 2.8 0.3 metal5
    }

    # bottom plates down to the vss rail
    foreach stack {8.0 28.0} {
        via_stack $stack 1.3 0.3 metal5
        via1 $stack 1.3 0.3 0.3 0
    }

    # STANDARD CELLS
    kit_cell sg13g2_buf_1 ${p}XB1 [abs_x 14.16] [abs_y 2.0]
    kit_cell sg13g2_nand2_1 ${p}XS1 [abs_x 18.0] [abs_y 2.0] h
    kit_cell sg13g2_nand2_1 ${p}XS2 [abs_x 18.0] [abs_y 2.0]
    kit_cell sg13g2_buf_1 ${p}XB2 [abs_x 21.84] [abs_y 2.0] h

    # setn and resetn
    rect metal1 15.57 3.5 16.73 3.85
    rect metal1 19.27 3.5 20.43 3.85

    # q to XS2.B and down to the stub
    via1 17.04 4.93 0.26 0.36 0
    via1 18.475 3.685 0.3 0.3 0
    rect metal2 16.91 4.78 18.625 5.08
    rect metal2 18.325 3.535 18.625 5.08
    via1 16.53 2.93 0.26 0.36 0
    rect metal2 16.38 0.5 16.68 3.11
    rect metal2 16.03 0.0 17.03 1.0

    # qb to XS1.B
    via1 19.47 2.80 0.26 0.36 0
    via1 17.525 3.685 0.3 0.3 0
    rect metal2 17.375 2.65 19.6 2.95
    rect metal2 17.375 2.65 17.675 3.835

    # INPUT QUAD
    # Fingers A B B A (A is XM1, B is XM2) with all gate pads below and a tied-off
    # dummy at each end. The tail is the outer strip of each A and both middle strips,
    # so each half of the quad holds one fallp and one falln drain.
    mos ${p}XDUM1 sg13_lv_nmos 5 0.5 13.41 8.39 top
    mos ${p}XM1A sg13_lv_nmos 5 0.5 15.01 8.2 bottom
    mos ${p}XM2A sg13_lv_nmos 5 0.5 16.61 8.2 bottom
    mos ${p}XM2B sg13_lv_nmos 5 0.5 18.21 8.2 bottom
    mos ${p}XM1B sg13_lv_nmos 5 0.5 19.81 8.2 bottom
    mos ${p}XDUM2 sg13_lv_nmos 5 0.5 21.41 8.39 top

    # dummies tied to the tap above
    rect metal1 13.43 13.3 14.57 14.3
    rect metal1 21.43 13.3 22.57 14.3

    # gatep joins the outer pads under gaten and steps up to leave on the track of gaten
    foreach pad {15.6 20.4} {
        rect metal1 [expr {$pad - 0.15}] 6.35 [expr {$pad + 0.15}] 8.43
        via1 $pad 6.5 0.3 0.3 0
    }
    hwire metal2 15.45 20.55 6.5
    vwire metal2 15.6 6.35 7.25 0.3
    hwire metal2 1.75 15.75 7.1
    vwire metal2 1.9 2.65 7.25 0.3
    hwire metal2 1.35 2.05 2.8

    # gaten joins the inner pads and leaves to the right
    foreach pad {17.2 18.8} {
        rect metal1 [expr {$pad - 0.15}] 7.55 [expr {$pad + 0.15}] 8.43
        via1 $pad 7.7 0.3 0.3 0
    }
    hwire metal2 17.05 18.95 7.7
    vwire metal2 18.0 6.95 7.85 0.3
    hwire metal2 17.85 34.25 7.1
    vwire metal2 34.1 2.65 7.25 0.3
    hwire metal2 33.95 34.65 2.8

    # drain and tail buses
    # Tail takes the middle track, so fallp and falln lie beside it over the same
    # length. Both leave the quad on the height of the tail track.
    foreach strip {16.04 19.96} { via1 $strip 9.2 0.26 0.36 0 }
    hwire metal2 14.4 20.11 9.2
    foreach strip {15.16 17.64 18.36 20.84} { via1 $strip 10.5 0.26 0.36 0 }
    hwire metal2 15.01 20.99 10.5
    foreach strip {16.76 19.24} { via1 $strip 11.8 0.26 0.36 0 }
    hwire metal2 15.89 21.6 11.8
    vwire metal2 14.5 9.05 10.65
    vwire metal2 21.5 10.35 11.95
    foreach strip {6.06 10.66 25.34 29.94} { via1 $strip 10.5 0.26 0.36 0 }
    hwire metal2 5.91 14.6 10.5
    hwire metal2 21.4 30.09 10.5

    # vss shields, below fallp against the gate pads and buses, above falln against the tap
    # The upper one leaves a gap for the tail riser and ties to the outer strips of the dummies.
    # It stays 0.75 um from falln, as the lower one does from fallp, or falln would carry
    # 0.3 fF less than fallp.
    hwire metal2 13.41 22.59 8.45 0.2
    foreach strip {13.56 22.44} {
        vwire metal2 $strip 8.35 9.25 0.26
        via1 $strip 9.1 0.26 0.36 0
    }
    foreach {left right tie} {13.41 17.6 13.56 18.4 22.59 22.44} {
        hwire metal2 $left $right 12.55 0.2
        via1 $tie 12.55 0.3 0.3 0
    }

    # tail from the middle strips up to XM0
    rect metal1 17.51 13.3 18.49 13.95
    via1 18.0 13.75 0.26 0.36 0
    vwire metal2 18.0 13.6 15.75 0.3
    via1 18.0 15.6 0.26 0.36 0

    # substrate tap between the quad and the latch
    # The Metal2 to the vss column has a twin on the right, open at its end, so
    # that fallp and outn cross no more vss than falln and outp.
    rect metal1 12.9 14.2 23.1 14.6
    rect psd 12.9 14.2 23.1 14.6
    rect psc 12.97 14.27 23.03 14.53
    foreach column {13.2 3.2 22.8} { via1 $column 14.4 0.3 0.3 0 }
    hwire metal2 3.05 13.35 14.4
    hwire metal2 22.65 31.5 14.4

    # LATCH AND TAIL
    # XM0 has two fingers about the centre line, the tail strip between them.
    mos ${p}XM3 sg13_lv_nmos 2 0.13 10.0 15.0 top
    device ${p}XM0 sg13_lv_nmos [abs_x 17.34] [abs_y 15.0] {} w 2 l 0.13 nf 2 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    mos ${p}XM4 sg13_lv_nmos 2 0.13 25.19 15.0 top
    mos ${p}XM9 sg13_lv_pmos 1 0.13 5.6 20.26 top
    mos ${p}XM7 sg13_lv_pmos 1 0.13 7.43 20.26 top
    mos ${p}XM5 sg13_lv_pmos 2 0.13 9.69 20.2 bottom
    mos ${p}XM6 sg13_lv_pmos 2 0.13 24.88 20.2 bottom
    mos ${p}XM8 sg13_lv_pmos 1 0.13 27.14 20.26 top
    mos ${p}XM10 sg13_lv_pmos 1 0.13 28.97 20.26 top

    # sources of XM3, XM4 down to fallp and falln, XM0 sources down to the tap
    # The falln drops run on past their bus to match the fallp ones.
    rect metal1 10.53 9.02 10.79 15.3
    rect metal1 25.21 9.02 25.47 15.3
    rect metal1 17.36 14.4 17.62 15.3
    rect metal1 18.38 14.4 18.64 15.3

    # drains of XM9, XM10 down to fallp and falln
    rect metal1 5.93 9.02 6.19 20.7
    rect metal1 29.81 9.02 30.07 20.7

    # outn and outp columns, from the latch down to the buffers
    foreach {column drain3 drain5 drain7 buffer} {
        9.2 10.15 10.15 8.40 14.64
        26.8 25.85 25.85 27.60 21.36
    } {
        vwire metal1 $column 6.25 21.72 0.3
        foreach {drain v} [list $drain3 16.18 $drain5 21.57 $drain7 21.07] {
            hwire metal1 [expr {min($column, $drain) - 0.15}] [expr {max($column, $drain) + 0.15}] $v
        }
        via1 $column 6.4 0.3 0.3 0
        vwire metal2 $column 3.945 6.55 0.3
        hwire metal2 [expr {min($column, $buffer) - 0.15}] [expr {max($column, $buffer) + 0.15}] 4.095
        via1 $buffer 4.095 0.3 0.3 0
    }

    # cross-coupled gates: each NMOS pad joins its PMOS pad
    # The two lines run 1.6 um apart. At 0.6 um their 2.7 fF of coupling cost 0.2 ns at ss, -40 C.
    foreach gate {10.405 25.595} {
        rect metal1 [expr {$gate - 0.13}] 17.32 [expr {$gate + 0.13}] 20.43
    }
    via1 10.405 17.8 0.26 0.36 0
    via1 26.8 17.8 0.3 0.3 0
    hwire metal2 10.255 26.95 17.8
    via1 9.2 19.4 0.3 0.3 0
    via1 25.595 19.4 0.26 0.36 0
    hwire metal2 9.05 25.745 19.4

    # vss shields on either side of the pair, so that both lines see the same neighbours
    foreach v {16.9 20.3} {
        via1 3.2 $v 0.3 0.3 0
        hwire metal2 3.05 31.5 $v 0.2
    }

    # strobe to the reset gates, the tail gate and the stub
    # The vias sit on the upper half of the PMOS pads to keep clear of the drain strips.
    foreach pad {6.315 8.145 27.855 29.685} { via1 $pad 21.89 0.26 0.36 0 }
    rect metal1 17.615 17.32 18.385 17.48
    rect metal1 17.85 17.32 18.15 21.89
    via1 18.0 21.89 0.26 0.36 0
    hwire metal2 6.165 29.835 21.89
    vwire metal2 18.0 21.74 29.65 0.3
    rect metal2 17.5 29.0 18.5 30.0

    # XM7 and XM8 sources to the ntap through short Metal2 tracks
    foreach {source column} {7.89 7.2 28.11 28.8} {
        via1 $source 21.07 0.26 0.36 0
        hwire metal2 [expr {min($source, $column) - 0.15}] [expr {max($source, $column) + 0.15}] 21.07
        via1 $column 21.07 0.3 0.3 0
        vwire metal1 $column 20.92 23.55 0.3
    }

    # XM9 and XM10 sources joined on Metal3, the only Metal3 above the quad
    foreach source {6.57 29.43} {
        via1 $source 21.07 0.26 0.36 0
        via_stack $source 21.07 0.3 metal3
    }
    hwire metal3 6.57 29.43 21.07

    rect metal1 10.53 22.4 10.79 23.4
    rect metal1 25.21 22.4 25.47 23.4

    # well and ntap
    rect nwell 4.7 19.9 31.3 24.4
    rect metal1 5.0 23.1 31.0 24.1
    rect nsd 5.0 23.1 31.0 24.1
    rect nsc 5.07 23.17 30.93 24.03

    # SUPPLIES
    rect metal1 3.0 1.1 33.0 2.22
    rect metal1 3.0 1.1 3.4 29.3
    rect metal1 3.6 5.56 33.0 6.0
    rect metal1 31.0 23.1 33.0 24.1
    rect metal1 32.6 5.56 33.0 29.3
    foreach column {3.2 32.8} {
        via1 $column 29.15 0.3 0.3 0
        rect metal2 [expr {$column - 0.5}] 29.0 [expr {$column + 0.5}] 30.0
    }

    frame $x $y
    set ports [dict create bbox [list $x $y [abs_x 41.4] [abs_y 30.0]]]
    foreach {port u v} {vdd 35.5 29.5 vss 5.9 29.5 inp 40.67 29.5 inn 0.73 29.5 strobe 20.7 29.5 q 19.23 0.5} {
        dict set ports $port [list [abs_x $u] [abs_y $v]]
    }
    frame 0 0
    return $ports
}

# CORE
# vsum runs down x = 0: the sources on top, the capacitor part below them and
# the three comparators at the bottom. Between the parts, Metal3 runs across
# and Metal4 up and down.

proc via3 {x y} {
    rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# A part's Metal2 stub at (x, y) up to Metal4, then straight up or down to the
# Metal3 track at y2
proc stub {x y y2} {
    via_stack $x $y 0.3 metal4
    vwire metal4 $x $y $y2 0.5
    via3 $x $y2
}

# The same for a supply stub, 1 um wide with a 2 x 2 via array at each end
proc supply_stub {x y y2} {
    via_stack $x $y 0.7 metal4
    vwire metal4 $x $y $y2 1.0
    rect via3 [expr {$x - 0.35}] [expr {$y2 - 0.35}] [expr {$x + 0.35}] [expr {$y2 + 0.35}]
}

proc core {} {
    set edge 71.0

    # PARTS
    set gap 1.0
    foreach index {0 1 2} tap {vlo vmid vhi} {
        set x [expr {-20.7 + ($index - 1) * (41.4 + $gap)}]
        dict set cmp $tap [comparator XCMP${index}_ $x 0]
    }
    set cap [capacitor -21.0 46.5 XC]
    set sources_y [expr {[lindex [dict get $cap bbox] 3] + 2.0}]
    set src [sources -65.88 $sources_y]
    set top [expr {$sources_y + 48.1}]

    # STROBE
    # One feed point at (0, 34.5). Each outer branch runs 42.4 um on Metal3 and
    # 4 um on Metal4, and the middle one is folded to the same lengths.
    lassign {30.5 31.5 32.5 33.5 34.5} fold_low fold_mid fold_high branch feed
    foreach tap {vlo vhi} {
        lassign [dict get $cmp $tap strobe] x y
        stub $x $y $branch
    }
    hwire metal3 [lindex [dict get $cmp vlo strobe] 0] [lindex [dict get $cmp vhi strobe] 0] $branch 0.5
    set fold [expr {(41.4 + $gap) / 4.0}]
    lassign [dict get $cmp vmid strobe] x y
    stub $x $y $fold_low
    foreach {x1 x2 v} [list 0 $fold $fold_low $fold [expr {-$fold}] $fold_mid [expr {-$fold}] 0 $fold_high] {
        hwire metal3 $x1 $x2 $v 0.5
        via3 $x1 $v
        via3 $x2 $v
    }
    vwire metal4 $fold $fold_low $fold_mid 0.5
    vwire metal4 [expr {-$fold}] $fold_mid $fold_high 0.5
    vwire metal4 0 $fold_high $feed 0.5
    via3 0 $branch
    via3 0 $feed
    hwire metal3 [expr {-$edge}] 0 $feed 0.5

    # SUPPLIES
    # Two tracks under the capacitor part, two rails over the sources, and a
    # vss and a vdd strap up each side
    set vss_track 36.5
    set vdd_track 39.5
    set vss_rail [expr {$top - 4.5}]
    set vdd_rail [expr {$top - 2.0}]
    foreach v [list $vss_track $vdd_track $vss_rail $vdd_rail] {
        hwire metal3 [expr {-$edge}] $edge $v 2.0
    }
    foreach {x net} {-67.0 vss -69.5 vdd 67.0 vdd 69.5 vss} {
        vwire metal4 $x [expr {$vss_track - 1.0}] $top 2.0
        foreach v [list [set ${net}_track] [set ${net}_rail]] {
            rect via3 [expr {$x - 0.8}] [expr {$v - 0.8}] [expr {$x + 0.8}] [expr {$v + 0.8}]
        }
    }
    foreach tap {vlo vmid vhi} {
        foreach net {vss vdd} {
            lassign [dict get $cmp $tap $net] x y
            supply_stub $x $y [set ${net}_track]
        }
    }
    foreach {net strap} {vss -67.0 vdd 67.0} {
        lassign [dict get $cap $net] x y
        via_stack $x $y 0.7 metal3
        hwire metal3 $x $strap $y 1.0
        rect via3 [expr {$strap - 0.8}] [expr {$y - 0.35}] [expr {$strap + 0.8}] [expr {$y + 0.35}]
    }
    foreach net {vss vdd} {
        lassign [dict get $src $net] x y
        supply_stub $x $y [set ${net}_rail]
    }

    # VSUM
    set vsum_track 41.5
    lassign [dict get $cap vsum_bottom] x y
    stub $x $y $vsum_track
    foreach tap {vlo vmid vhi} {
        lassign [dict get $cmp $tap inp] x y
        stub $x $y $vsum_track
    }
    hwire metal3 [lindex [dict get $cmp vlo inp] 0] [lindex [dict get $cmp vhi inp] 0] $vsum_track 0.5
    lassign [dict get $cap vsum_top] x y1
    lassign [dict get $src vsum] x y2
    via_stack $x $y1 0.3 metal4
    via_stack $x $y2 0.3 metal4
    vwire metal4 $x $y1 $y2 1.0
    dict set pins vsum [list metal4 $x [expr {($y1 + $y2) / 2.0}]]

    # TAPS AND PRESETS
    # Each runs on its own track out to the left or right side of the core.
    foreach {net v side} {
        vlo 42.5 -1 vhi 42.5 1 vmid 43.5 -1 preset_hi 43.5 1
        preset_lo 44.5 -1 preset_mid 45.5 -1
    } {
        lassign [dict get $cap $net] x y
        stub $x $y $v
        hwire metal3 $x [expr {$side * $edge}] $v 0.5
        if {[dict exists $cmp $net]} {
            lassign [dict get $cmp $net inn] x y
            stub $x $y $v
        }
        dict set pins $net [list metal3 [expr {$side * ($edge - 0.25)}] $v]
    }

    # TOP STUBS
    foreach net {vbp vbpc vbn vbnc up dn_a dn_b} {
        lassign [dict get $src $net] x y
        via_stack $x $y 0.3 metal4
        vwire metal4 $x $y $top 0.5
        dict set pins $net [list metal4 $x [expr {$top - 0.25}]]
    }

    # PORTS
    dict set pins vdd [list metal3 0 $vdd_rail]
    dict set pins vss [list metal3 0 $vss_rail]
    dict set pins strobe [list metal3 [expr {0.25 - $edge}] $feed]
    foreach tap {vlo vmid vhi} q {q0 q1 q2} {
        dict set pins $q [concat metal2 [dict get $cmp $tap q]]
    }
    set index 1
    foreach net {vdd vss vsum vlo vmid vhi up dn_a dn_b strobe preset_lo preset_mid preset_hi q0 q1 q2 vbp vbpc vbn vbnc} {
        lassign [dict get $pins $net] layer x y
        box [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
        label $net c $layer
        port make $index
        incr index
    }
    return [list [expr {-$edge}] 0 $edge $top]
}

# DRAWING
set ::extblock {}
cellname create core
load core
puts "core bbox: [core]"

# Magic's GDS output has no EXTBlock over an rppd unless the cell carries a
# mask hint for it, so the hints kept by resistor are set on the cell.
property MASKHINTS_EXTBLOCK [join $::extblock]

set gds_out build/layout/core.gds
if {[info exists env(CORE_GDS)]} {set gds_out $env(CORE_GDS)}
file mkdir [file dirname $gds_out]
select top cell
gds write $gds_out
quit -noprompt
