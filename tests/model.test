package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_bench.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc sweep {from to step} {
    set values {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [expr {$from + $i * $step}]
    }
    return $values
}

proc table {columns} {
    set table [dict create]
    foreach {name values} $columns {
        dict set table $name $values
    }
    return $table
}

# FIRST STAGE

# 150 uS, 16 uA sinking, 8 uA sourcing, zero at -0.4 mV
set stage1_fit [dict create gm1 150e-6 vd0 -0.4e-3 itail_sink 16e-6 itail_source 8e-6]
set vd [sweep -0.1 0.1 1e-3]
set current {}
foreach v $vd {
    lappend current [model::stage1_current $stage1_fit $v]
}

test stage1-known {tanh stage recovers its gm, zero and both limits} -body {
    set fit [model::fit_stage1 $vd $current]
    list [near [dict get $fit gm1] 150e-6 0.01] [near [dict get $fit vd0] -0.4e-3 0.05] \
        [near [dict get $fit itail_sink] 16e-6 0.01] [near [dict get $fit itail_source] 8e-6 0.01]
} -result {1 1 1 1}

test stage1-reversed {a downward sweep gives the same fit} -body {
    set fit [model::fit_stage1 [lreverse $vd] [lreverse $current]]
    list [near [dict get $fit itail_sink] 16e-6 0.01] [near [dict get $fit itail_source] 8e-6 0.01]
} -result {1 1}

test stage1-limits-swapped {a stage that sources more than it sinks is read so} -body {
    set swapped [dict create gm1 150e-6 vd0 0 itail_sink 8e-6 itail_source 16e-6]
    set values {}
    foreach v $vd {
        lappend values [model::stage1_current $swapped $v]
    }
    set fit [model::fit_stage1 $vd $values]
    list [near [dict get $fit itail_sink] 8e-6 0.01] [near [dict get $fit itail_source] 16e-6 0.01]
} -result {1 1}

test stage1-no-zero {a current that never changes sign fails} -body {
    set shifted {}
    foreach i $current {
        lappend shifted [expr {$i + 20e-6}]
    }
    model::fit_stage1 $vd $shifted
} -returnCodes error -match glob -result {*never crosses*}

test stage1-pole {the phase of gm gives the stage's time constant} -body {
    # 2 ns at 10 MHz: phase -atan(0.1257)
    set omega_tau [expr {2.0 * acos(-1.0) * 10e6 * 2e-9}]
    set re [expr {150e-6 / (1.0 + $omega_tau * $omega_tau)}]
    set im [expr {-$re * $omega_tau}]
    near [model::fit_stage_pole [list $re $im] 10e6] 2e-9 0.001
} -result 1

test stage1-pole-leading {a leading phase fails} -body {
    model::fit_stage_pole {150e-6 1e-6} 10e6
} -returnCodes error -match glob -result {*transconductance reads*}

test tail-known {the tail's capacitance comes back from the two sides' admittances} -body {
    # 120 fF of tail, a 2 ns stage pole and a common 40 uS + j 60 uS path
    set omega [expr {2.0 * acos(-1.0) * 10e6}]
    set a [expr {$omega * 2e-9}]
    set readings {}
    foreach side {0.12 -0.12} gm {40e-6 35e-6} {
        set share [model::tail_share $stage1_fit $side]
        set re [expr {$gm / (1.0 + $a * $a) + 40e-6}]
        set im [expr {-$gm * $a / (1.0 + $a * $a) + 60e-6 - $omega * 120e-15 * $share}]
        lappend readings [list $re $im]
    }
    lassign $readings conducting idle
    near [model::fit_tail $conducting $idle 0.12 $stage1_fit 2e-9 10e6] 120e-15 0.001
} -result 1

test tail-pole-only {a stage pole alone reads no tail} -body {
    set omega [expr {2.0 * acos(-1.0) * 10e6}]
    set a [expr {$omega * 2e-9}]
    set conducting [list [expr {40e-6 / (1.0 + $a * $a)}] [expr {-40e-6 * $a / (1.0 + $a * $a)}]]
    set idle [list [expr {35e-6 / (1.0 + $a * $a)}] [expr {-35e-6 * $a / (1.0 + $a * $a)}]]
    expr {abs([model::fit_tail $conducting $idle 0.12 $stage1_fit 2e-9 10e6]) < 1e-18}
} -result 1

# SECOND STAGE

proc stage2_curves {softness vt vx0 source} {
    set vx [sweep 0.0 0.7 5e-3]
    set iout {}
    set isink {}
    foreach v $vx {
        lappend iout [expr {$source - [model::m2_current $softness $vt $vx0 $source $v]}]
        lappend isink [expr {($v - $vx0) / 4e6}]
    }
    return [list $vx $iout $isink]
}

test stage2-known {M2's softness, threshold and load current come back} -body {
    lassign [stage2_curves 0.075 0.62 0.575 36e-6] vx iout isink
    set fit [model::fit_stage2 $vx $iout $isink 0.575]
    list [near [dict get $fit m2_softness] 0.075 0.03] [near [dict get $fit vt2] 0.62 0.02] \
        [near [dict get $fit isrc] 36e-6 0.01] [near [dict get $fit ro1] 4e6 0.01]
} -result {1 1 1 1}

test stage2-square-law {a softer M2 is told apart} -body {
    lassign [stage2_curves 0.04 0.45 0.575 36e-6] vx iout isink
    set fit [model::fit_stage2 $vx $iout $isink 0.575]
    list [near [dict get $fit m2_softness] 0.04 0.05] [near [dict get $fit vt2] 0.45 0.02]
} -result {1 1}

test stage2-no-load {a load current that is not positive fails} -body {
    lassign [stage2_curves 0.075 0.62 0.575 36e-6] vx iout isink
    set negative {}
    foreach i $iout {
        lappend negative [expr {-$i}]
    }
    model::fit_stage2 $vx $negative $isink 0.575
} -returnCodes error -match glob -result {*not positive*}

# DETECTORS AND BOOST

test detector-known {threshold and OUT-side step of a planted detector} -body {
    set vd [sweep -0.05 0.45 2e-3]
    set fire {}
    set iout {}
    foreach v $vd {
        set on [expr {$v > 0.173 ? 1 : 0}]
        lappend fire [expr {1.8 * $on}]
        lappend iout [expr {15e-6 + 215e-6 * $on}]
    }
    set fit [model::fit_detector $vd $fire $iout 0.9 1]
    list [near [dict get $fit vsw] 0.173 0.02] [near [dict get $fit out] 215e-6 0.001]
} -result {1 1}

test detector-falling {the falling detector reads a magnitude, not a sign} -body {
    set vd [sweep 0.05 -0.45 -2e-3]
    set fire {}
    set iout {}
    foreach v $vd {
        set on [expr {$v < -0.15 ? 1 : 0}]
        lappend fire [expr {1.8 * $on}]
        lappend iout [expr {-244e-6 * $on}]
    }
    set fit [model::fit_detector $vd $fire $iout 0.9 -1]
    list [near [dict get $fit vsw] 0.15 0.02] [near [dict get $fit out] 244e-6 0.001]
} -result {1 1}

test detector-never-fires {a detector that never fires fails} -body {
    set vd [sweep -0.05 0.45 2e-3]
    set zeros [lrepeat [llength $vd] 0.0]
    model::fit_detector $vd $zeros $zeros 0.9 1
} -returnCodes error -match glob -result {*never crosses*}

test boost-x-at-rest {X-side current is read where MILLER sits at vx0} -body {
    # MILLER = X - 80 uA x 5 kOhm; the first stage adds its 16 uA
    set vx [sweep 0.4 1.2 5e-3]
    set miller {}
    set isink {}
    foreach v $vx {
        set current [expr {80e-6 * (1.0 + 0.5 * ($v - 0.975))}]
        lappend miller [expr {$v - $current * 5e3}]
        lappend isink [expr {$current + 16e-6 * tanh(150e-6 * 0.3 / 16e-6)}]
    }
    set fit [dict create gm1 150e-6 vd0 0 itail_sink 16e-6 itail_source 8e-6]
    near [model::fit_boost_x $vx $miller $isink 0.575 $fit 1e12 1] 80e-6 0.02
} -result 1

test boost-slope-known {the boost line is given at the reference level with its relative slope} -body {
    set levels [sweep 0.2 0.8 0.05]
    set currents {}
    foreach level $levels {
        lappend currents [expr {-246e-6 * (1.0 + 0.2 * ($level - 0.5))}]
    }
    set fit [model::fit_boost_slope $levels $currents 0.5]
    list [near [dict get $fit current] 246e-6 1e-6] [near [dict get $fit slope] 0.2 1e-6]
} -result {1 1}

test boost-slope-one-level {a single level of OUT fails} -body {
    model::fit_boost_slope {0.5} {225e-6} 0.5
} -returnCodes error -match glob -result {*fewer than two levels*}

# Held current of a boost that fires at 105 ns, 5 ns after its step, and
# stays at dc (1 + kick) over an OUT of 0.75 V.
proc kick_table {dc kick sign} {
    set time [sweep 0 200e-9 0.1e-9]
    set fire {}
    set iout {}
    set out {}
    foreach t $time {
        set on [expr {$t > 105e-9 ? 1 : 0}]
        lappend fire [expr {1.8 * $on}]
        lappend iout [expr {$sign * (2e-6 + $on * $dc * (1.0 + $kick))}]
        lappend out 0.75
    }
    return [table [list time $time dn $fire iout $iout out $out]]
}

test boost-kick-known {the held step over its DC line at the same level gives the kick} -body {
    set line [dict create current 240e-6 slope 0.2]
    set dc [expr {240e-6 * (1.0 + 0.2 * 0.25)}]
    set fit [model::fit_boost_kick [kick_table $dc 0.18 -1] iout dn 0.9 100e-9 7.5e-9 $line 0.5 -1]
    list [near [dict get $fit kick] 0.18 0.05] [near [dict get $fit out] 0.75 1e-6]
} -result {1 1}

test boost-kick-none {a held step at its DC value has no kick} -body {
    set line [dict create current 225e-6 slope 0.0]
    set fit [model::fit_boost_kick [kick_table 225e-6 0.0 1] iout dn 0.9 100e-9 7.5e-9 $line 0.5]
    expr {abs([dict get $fit kick]) < 0.01}
} -result 1

test boost-kick-delayed {a kick read one window after the firing skips its build-up} -body {
    set line [dict create current 240e-6 slope 0.0]
    set table [kick_table 240e-6 0.2 -1]
    set early {}
    foreach t [dict get $table time] value [dict get $table iout] {
        lappend early [expr {$t > 105e-9 && $t < 110e-9 ? 0.5 * $value : $value}]
    }
    dict set table iout $early
    set direct [model::fit_boost_kick $table iout dn 0.9 100e-9 5e-9 $line 0.5 -1]
    set delayed [model::fit_boost_kick $table iout dn 0.9 100e-9 5e-9 $line 0.5 -1 5e-9]
    list [expr {[dict get $direct kick] < 0.0}] [near [dict get $delayed kick] 0.2 0.05]
} -result {1 1}

# A falling sink held at 280 uA, then OUT ramped from 0.75 to 0.2 V
# from 100 ns at 60 V/us while the sink falls by slope per volt. OUT's
# fast capacitance and Cc, whose current X gives up, add their own
# currents to OUT's.
proc edge_table {slope} {
    set time [sweep 0 112e-9 0.1e-9]
    set out {}
    set iout {}
    set isink_x {}
    foreach t $time {
        set level [expr {max(0.75 - max($t - 100e-9, 0.0) * 60e6, 0.2)}]
        set ramp [expr {$t > 100e-9 && $level > 0.2 ? 1.0 : 0.0}]
        set cc [expr {$ramp * 96e-6 * (1.0 - exp(-max($t - 100e-9, 0.0) / 5e-9))}]
        lappend out $level
        lappend iout [expr {-(280e-6 + $slope * ($level - 0.75)) + $ramp * 30e-6 + $cc}]
        lappend isink_x [expr {-100e-6 + $cc}]
    }
    return [table [list time $time out $out iout $iout isink_x $isink_x]]
}

test edge-slope-known {the sink's slope on the ramp comes back relative to its level} -body {
    set relative [model::fit_edge_slope [edge_table 200e-6] 100e-9 0.3 0.65 0.5 -1]
    near $relative [expr {200e-6 / (280e-6 - 0.25 * 200e-6)}] 1e-3
} -result 1

test edge-slope-flat {a sink that holds its current on the ramp has no slope} -body {
    expr {abs([model::fit_edge_slope [edge_table 0.0] 100e-9 0.3 0.65 0.5 -1]) < 1e-3}
} -result 1

test sink-kick-known {a planted kick and line slope come back from the held level and edge slope} -body {
    set held [model::sink_current 240e-6 0.75 0.5 0.9 0.1]
    set fit [model::fit_sink_kick 240e-6 0.75 0.5 0.9 $held]
    list [near [dict get $fit kick] 0.1 1e-6] [near [dict get $fit slope] [expr {0.9 - 0.1 / 1.05}] 1e-6]
} -result {1 1}

test sink-kick-none {a held level the edge slope alone reaches gives no kick} -body {
    set fit [model::fit_sink_kick 240e-6 0.75 0.5 0.9 [expr {240e-6 * 1.2}]]
    list [dict get $fit kick] [near [dict get $fit slope] 0.8 1e-6]
} -result {0.0 1}

# X's held current after a step at 100 ns: the first stage's 15 uA at
# once, then a boost of dc (1 + kick) from its firing at 105 ns, seen
# through Rz Cc of 5 ns.
proc x_kick_table {dc kick} {
    set time [sweep 0 200e-9 0.05e-9]
    set fire {}
    set isink {}
    foreach t $time {
        set stage [expr {$t > 100e-9 ? 15e-6 : 0.0}]
        set boost [expr {$t > 105e-9 ? $dc * (1.0 + $kick) * (1.0 - exp(-($t - 105e-9) / 5e-9)) : 0.0}]
        lappend fire [expr {$t > 105e-9 ? 1.8 : 0.0}]
        lappend isink [expr {$stage + $boost}]
    }
    return [table [list time $time up $fire isink_x $isink]]
}

test boost-x-kick-known {the lag through Rz and Cc is taken out before the kick is read} -body {
    set kick [model::fit_boost_x_kick [x_kick_table 73e-6 -0.08] up 0.9 100e-9 7.5e-9 5e-9 15e-6 73e-6]
    expr {abs($kick + 0.08) < 0.02}
} -result 1

test boost-x-kick-lag-kept {read without taking out the lag, the boost looks weaker} -body {
    set kick [model::fit_boost_x_kick [x_kick_table 73e-6 0.0] up 0.9 100e-9 7.5e-9 0.0 15e-6 73e-6]
    expr {$kick < -0.3}
} -result 1

test undo-lag-known {a first-order lag is taken out of a step response} -body {
    set time [sweep 0 50e-9 0.01e-9]
    set seen {}
    foreach t $time {
        lappend seen [expr {1.0 - exp(-$t / 5e-9)}]
    }
    set source [model::undo_lag $time $seen 5e-9]
    list [near [lindex $source 1000] 1.0 1e-3] [near [lindex $source 4000] 1.0 1e-3]
} -result {1 1}

# OUT taken from 0.2 to 0.05 V over 30 ns from 100 ns with VIN at
# 0.25 V, and a detector that fires at fired.
proc knee_table {fired} {
    set time [sweep 0 300e-9 0.1e-9]
    set vin {}
    set out {}
    set up {}
    foreach t $time {
        lappend vin 0.25
        lappend out [expr {0.2 - 0.15 * min(max(($t - 100e-9) / 30e-9, 0.0), 1.0)}]
        lappend up [expr {$t > $fired ? 1.8 : 0.0}]
    }
    return [table [list time $time vin $vin out $out up $up]]
}

set knee_fit [dict create knee 0.134 width 0.015 drop 0.465]

test knee-lag-known {a planted lag on the collapse comes back} -body {
    set table [knee_table 0]
    set crossing [model::knee_crossing [dict get $table time] [dict get $table vin] \
                      [dict get $table out] $knee_fit 0.165 40e-9 100e-9 300e-9]
    set table [knee_table [expr {$crossing + 3e-9}]]
    near [model::fit_knee_lag $table 0.9 $knee_fit 0.165 3e-9 100e-9 300e-9] 40e-9 0.05
} -result 1

test knee-lag-full-threshold {a detector firing on its full threshold gives no lag} -body {
    # the collapse is out of reach, so the crossing is at 0.165 V
    set far [dict create knee -0.1 width 0.05 drop 0.465]
    set table [knee_table 0]
    set crossing [model::knee_crossing [dict get $table time] [dict get $table vin] \
                      [dict get $table out] $far 0.165 1e-12 100e-9 300e-9]
    set table [knee_table [expr {$crossing + 3e-9}]]
    expr {[model::fit_knee_lag $table 0.9 $far 0.165 3e-9 100e-9 300e-9] < 1e-9}
} -result 1

# COMPENSATION

# Admittances at 10 MHz of Rz 5 kOhm with Cc 1.6 pF, Cgd 56 fF and Cx 1 pF
proc compensation_readings {rz cc cgd cx} {
    set omega [expr {2.0 * acos(-1.0) * 10e6}]
    # vm = Zc / (Rz + Zc) = 1 / (1 + j omega Rz Cc)
    set a [expr {$omega * $rz * $cc}]
    set vm_re [expr {1.0 / (1.0 + $a * $a)}]
    set vm_im [expr {-$a / (1.0 + $a * $a)}]
    # branch current = (1 - vm) / Rz + j omega Cgd
    set branch_re [expr {(1.0 - $vm_re) / $rz}]
    set branch_im [expr {-$vm_im / $rz + $omega * $cgd}]
    set driven_im [expr {$omega * $cx}]
    return [list [list [expr {$branch_re + 1e-6}] [expr {$branch_im + $driven_im}]] \
                [list $vm_re $vm_im] [list 1e-6 $driven_im] [list 5e-4 [expr {$omega * 0.2e-12}]]]
}

test compensation-known {Rz, Cc, Cgd, Cx and Cout come back} -body {
    lassign [compensation_readings 5e3 1.6e-12 56e-15 1e-12] held vm driven out
    set fit [model::fit_compensation $held $vm $driven $out 10e6]
    list [near [dict get $fit rz] 5e3 0.001] [near [dict get $fit cc] 1.6e-12 0.001] \
        [near [dict get $fit cgd] 56e-15 0.01] [near [dict get $fit cx] 1e-12 0.001] \
        [near [dict get $fit cout] 0.2e-12 0.001]
} -result {1 1 1 1 1}

test compensation-doubled {twice the resistor is read as twice} -body {
    lassign [compensation_readings 10e3 1.6e-12 56e-15 1e-12] held vm driven out
    near [dict get [model::fit_compensation $held $vm $driven $out 10e6] rz] 10e3 0.001
} -result 1

test compensation-no-branch {no current in the branch fails} -body {
    model::fit_compensation {1e-6 6e-5} {1.0 0.0} {1e-6 6e-5} {5e-4 1e-5} 10e6
} -returnCodes error -match glob -result {*Rz and Cc branch*}

# DELAYS

proc delay_table {armed_at fired_at disarmed_at released_at} {
    set time [sweep 0 200e-9 0.1e-9]
    set vin {}
    set out {}
    set fire {}
    foreach t $time {
        # a 0.2 ns edge that crosses 0.17 V of difference at armed_at
        set fraction [expr {min(max(($t - $armed_at) / 0.2e-9 + 0.34, 0.0), 1.0)}]
        lappend vin [expr {0.25 + 0.5 * $fraction}]
        # OUT ramps from 0.25 at 100 V/us from 100 ns
        set level [expr {$t < 100e-9 ? 0.25 : min(0.25 + 1e8 * ($t - 100e-9), 0.8)}]
        lappend out $level
        lappend fire [expr {($t > $fired_at && $t < $released_at) ? 1.8 : 0.0}]
    }
    return [table [list time $time vin $vin out $out up $fire]]
}

test delays-known {detection and release delays of a planted detector} -body {
    # the difference crosses 0.17 V at 20 ns and again at 103.3 ns
    set table [delay_table 20e-9 28e-9 103.3e-9 111.3e-9]
    set fit [model::fit_delays $table up 0.9 0.17 1 0]
    list [near [dict get $fit on] 8e-9 0.03] [near [dict get $fit off] 8e-9 0.03] \
        [near [dict get $fit tau_off] [expr {8e-9 / log(2.0)}] 0.03]
} -result {1 1 1}

test delays-unequal {a slower release is told from the detection} -body {
    set fit [model::fit_delays [delay_table 20e-9 25e-9 103.3e-9 115.3e-9] up 0.9 0.17 1 0]
    list [near [dict get $fit on] 5e-9 0.05] [near [dict get $fit off] 12e-9 0.03]
} -result {1 1}

test delays-never-fires {a detector that never fires fails} -body {
    set table [delay_table 20e-9 300e-9 300e-9 300e-9]
    model::fit_delays $table up 0.9 0.17 1 0
} -returnCodes error -match glob -result {*no rise crossing*}

proc bar_table {fired closed released opened} {
    set time [sweep 0 200e-9 0.05e-9]
    set fire {}
    set bar {}
    foreach t $time {
        lappend fire [expr {($t > $fired && $t < $released) ? 1.8 : 0.0}]
        lappend bar [expr {($t > $closed && $t < $opened) ? 0.0 : 1.8}]
    }
    return [table [list time $time dn $fire dn_b $bar]]
}

test switch-lags-known {FIRE_B's lags behind FIRE at firing and at release} -body {
    set fit [model::fit_switch_lags [bar_table 50.02e-9 50.22e-9 120.02e-9 120.37e-9] dn dn_b 0.9 10e-9]
    list [near [dict get $fit on] 0.2e-9 0.2] [near [dict get $fit off] 0.35e-9 0.2]
} -result {1 1}

test switch-lags-never-fires {a detector that never fires fails} -body {
    model::fit_switch_lags [bar_table 300e-9 300e-9 300e-9 300e-9] dn dn_b 0.9 10e-9
} -returnCodes error -match glob -result {*no rise crossing*}

# The load's gate line: 0.6 V in power-down, lifted to 0.70 V by PD's
# edge at 300 ns and back to 0.74 V over 100 ns, then 12 mV per volt of
# OUT over a ramp from 0.25 to 0.8 V between 5.0 and 5.008 us.
proc load_line_table {} {
    set time [sweep 0 5.1e-6 1e-9]
    set line {}
    set out {}
    foreach t $time {
        set level [expr {$t < 300e-9 ? 0.6 : 0.74 - 0.04 * exp(-($t - 300e-9) / 100e-9)}]
        set fraction [expr {min(max(($t - 5.0e-6) / 8e-9, 0.0), 1.0)}]
        lappend out [expr {0.25 + 0.55 * $fraction}]
        lappend line [expr {$level + 0.012 * 0.55 * $fraction}]
    }
    return [table [list time $time pload2 $line out $out]]
}

test load-pd-known {the line after power-down is read in volts of OUT} -body {
    # -0.04 exp(-0.1) / 0.012 at 10 ns after the edge
    set level [model::fit_load_pd [load_line_table] 300e-9 5.0e-6 5.008e-6]
    near $level [expr {-0.04 * exp(-0.1) / 0.012}] 0.01
} -result 1

test load-pd-no-coupling {a line that does not follow OUT fails} -body {
    set table [load_line_table]
    set flat {}
    foreach t [dict get $table time] {
        lappend flat [expr {0.74 - 0.04 * exp(-max($t - 300e-9, 0.0) / 100e-9)}]
    }
    dict set table pload2 $flat
    model::fit_load_pd $table 300e-9 5.0e-6 5.008e-6
} -returnCodes error -match glob -result {*does not follow OUT*}

# WAKE

# Bias ramps at rate from the PD edge at 100 ns; currents start at on.
proc wake_table {rate on final} {
    set time [sweep 0 1e-6 0.5e-9]
    set pd {}
    set current {}
    foreach t $time {
        lappend pd [expr {$t < 100e-9 ? 1.8 : 0.0}]
        set level [expr {$t < 100e-9 ? 0.0 : min($rate * ($t - 100e-9), 1.0)}]
        lappend current [expr {$final * max($level - $on, 0.0) / (1.0 - $on)}]
    }
    return [table [list time $time pd $pd iout $current]]
}

test wake-known {ramp rate and threshold of a planted wake} -body {
    set fit [model::fit_wake [wake_table 4e6 0.6 36e-6] iout 0 1e-6]
    list [near [dict get $fit rate] 4e6 0.01] [near [dict get $fit on] 0.6 0.01] \
        [near [dict get $fit t50] 200e-9 0.01]
} -result {1 1 1}

test wake-advance {a lag that the model adds later is taken off the times} -body {
    set fit [model::fit_wake [wake_table 4e6 0.6 36e-6] iout 0 1e-6 1 20e-9]
    # the same 100 ns rise, reaching half 20 ns sooner
    set rise [expr {(1.0 - [dict get $fit on]) / [dict get $fit rate]}]
    list [near [dict get $fit t50] 180e-9 0.01] [near $rise 100e-9 0.02]
} -result {1 1}

test wake-falling {a current that falls on wake is read with sign -1} -body {
    set table [wake_table 2e6 0.2 36e-6]
    set negative {}
    foreach i [dict get $table iout] {
        lappend negative [expr {-$i}]
    }
    dict set table iout $negative
    set fit [model::fit_wake $table iout 0 1e-6 -1]
    list [near [dict get $fit rate] 2e6 0.01] [near [dict get $fit on] 0.2 0.02]
} -result {1 1}

# A current that rises from the PD edge like 1 - exp(-t / tau): its 10 to
# 90% time against its half-way time would put the threshold below zero.
proc wake_exponential_table {tau final} {
    set time [sweep 0 1e-6 0.5e-9]
    set pd {}
    set current {}
    foreach t $time {
        lappend pd [expr {$t < 100e-9 ? 1.8 : 0.0}]
        lappend current [expr {$t < 100e-9 ? 0.0 : $final * (1.0 - exp(-($t - 100e-9) / $tau))}]
    }
    return [table [list time $time pd $pd iout $current]]
}

test wake-from-edge {a current rising from the PD edge gets a zero threshold and keeps its half-way time} -body {
    set fit [model::fit_wake [wake_exponential_table 100e-9 36e-6] iout 0 1e-6]
    set t50 [expr {100e-9 * log(2.0)}]
    list [dict get $fit on] [near [dict get $fit t50] $t50 0.02] \
        [near [expr {0.5 / [dict get $fit rate]}] $t50 0.02]
} -result {0.0 1 1}

proc wake_kicked_table {rate on final kick} {
    set table [wake_table $rate $on $final]
    set current {}
    foreach t [dict get $table time] i [dict get $table iout] {
        lappend current [expr {$t >= 99e-9 && $t < 103e-9 ? $i + $kick : $i}]
    }
    dict set table iout $current
    return $table
}

test wake-edge-kick {a kick at the PD edge does not move the asleep level} -body {
    set fit [model::fit_wake [wake_kicked_table 4e6 0.6 36e-6 -10e-6] iout 0 1e-6]
    list [near [dict get $fit rate] 4e6 0.01] [near [dict get $fit on] 0.6 0.01]
} -result {1 1}

proc wake_step_table {final} {
    set time [sweep 0 1e-6 0.5e-9]
    set pd {}
    set current {}
    foreach t $time {
        # PD falls over 1 ns from 100 ns; the current is there 0.3 ns in
        lappend pd [expr {$t < 100e-9 ? 1.8 : ($t < 101e-9 ? 1.8 * (101e-9 - $t) / 1e-9 : 0.0)}]
        lappend current [expr {$t < 100.3e-9 ? 0.0 : $final}]
    }
    return [table [list time $time pd $pd iout $current]]
}

test wake-at-edge {a current that is awake before the PD edge's midpoint wakes at once} -body {
    set fit [model::fit_wake [wake_step_table 36e-6] iout 0 1e-6]
    list [dict get $fit rate] [dict get $fit on]
} -result {5e8 0.0}

test wake-never {a current that never rises fails} -body {
    model::fit_wake [wake_table 4e6 0.6 -36e-6] iout 0 1e-6
} -returnCodes error -match glob -result {*does not rise*}

# LOAD LINE

proc kick_table {gain tau step} {
    set time [sweep 0 400e-9 0.5e-9]
    set current {}
    foreach t $time {
        set kick [expr {$t < 50e-9 ? 0.0 : -36e-6 * $gain * $step * exp(-($t - 50e-9) / $tau)}]
        lappend current [expr {5e-6 + $kick}]
    }
    return [table [list time $time iout $current]]
}

test load-kick-known {gain and time constant of a planted load kick} -body {
    set fit [model::fit_load_kick [kick_table 0.4 45e-9 0.55] 50e-9 0.55 90e-9 390e-9 36e-6]
    list [near [dict get $fit gain] 0.4 0.01] [near [dict get $fit tau] 45e-9 0.01]
} -result {1 1}

test load-kick-falling {a falling step gives the same positive gain} -body {
    set fit [model::fit_load_kick [kick_table 0.4 45e-9 -0.55] 50e-9 -0.55 90e-9 390e-9 36e-6]
    near [dict get $fit gain] 0.4 0.01
} -result 1

test load-kick-none {a current with no decay fails} -body {
    model::fit_load_kick [kick_table 0.0 45e-9 0.55] 50e-9 0.55 90e-9 390e-9 36e-6
} -returnCodes error -match glob -result {*does not decay*}

# DECKS AND OUTPUT

set deck_text {* settle
.include ../spice/okaslew_core.spice
.include ../spice/okaslew_buffer.spice
.include adc_load.spice
vsrc vsrc 0 0.5
.control
save v(vout) v(xdut.x)
tran 0.1n 2u 0 0.5n
wrdata settle.dat vout
.endc
.end
}

test deck-parts {includes are replaced or dropped and the tran line is kept} -body {
    lassign [bench::deck_parts $deck_text {okaslew_core.spice "" okaslew_buffer.spice /m.spice adc_load.spice /a.spice}] netlist tran
    list [string trim $netlist] $tran
} -result [list ".include /m.spice\n.include /a.spice\nvsrc vsrc 0 0.5" "tran 0.1n 2u 0 0.5n"]

test deck-unknown-include {an include with no replacement fails} -body {
    bench::deck_parts $deck_text {okaslew_core.spice "" adc_load.spice /a.spice}
} -returnCodes error -match glob -result {*no replacement*}

test deck-no-tran {a deck without a tran line fails} -body {
    bench::deck_parts [string map {{tran 0.1n 2u 0 0.5n} {op}} $deck_text] \
        {okaslew_core.spice "" okaslew_buffer.spice /m.spice adc_load.spice /a.spice}
} -returnCodes error -match glob -result {*no tran line*}

test output-error {an ngspice error line fails the run} -body {
    bench::check_output rest.spice "Note: Compatibility modes selected: hs a\nError: no such vector vx\n"
} -returnCodes error -match glob -result {*no such vector*}

test output-no-startup {a run without sign-off's start-up file fails} -body {
    bench::check_output rest.spice "Circuit: rest\nvx0_v = 0.57\n"
} -returnCodes error -match glob -result {*start-up file*}

test output-clean {a clean run passes} -body {
    bench::check_output rest.spice "Note: Compatibility modes selected: hs a\nvx0_v = 0.57\n"
} -result {}

test printed-values {printed figures are read, several numbers to a name} -body {
    set values [bench::printed "vx0_v = 0.574835\nac_held_yx = 4.1E-05 0.000147\nnote = text\n" {vx0_v ac_held_yx}]
    list [dict get $values vx0_v] [dict get $values ac_held_yx] [dict exists $values note]
} -result {0.574835 {4.1E-05 0.000147} 0}

test printed-missing {a figure that was not printed fails} -body {
    bench::printed "vx0_v = 0.57\n" {vx0_v vos_mv}
} -returnCodes error -match glob -result {*printed no vos_mv*}

test percent-error-both-orders {the error is the same whichever side is slower} -body {
    list [bench::percent_error 115.0 100.0] [bench::percent_error 85.0 100.0]
} -result {15.0 15.0}

test percent-error-no-time {a transistor time that is not positive fails} -body {
    bench::percent_error 100.0 0.0
} -returnCodes error -match glob -result {*transistors' time*}

cleanupTests
