package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        puts $channel " [join $row {  }]"
    }
    close $channel
}

proc run_figures {script directory} {
    set output [exec env SIGNOFF_DIR=$directory tclsh [file join $::root benches $script]]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# TURN-BACK

test turnback-rise-overshoot {a rise that peaks 30 mV past its final turns back by 30 mV} -body {
    set times {0 1 2 3 4 5}
    set values {0.25 0.5 0.78 0.75 0.75 0.75}
    near [measure::turnback $times $values 0 5 rise] 0.03 1e-12
} -result 1

test turnback-fall-recovery {a fall that dips 20 mV under its final turns back by 20 mV} -body {
    set times {0 1 2 3 4}
    set values {0.75 0.5 0.23 0.25 0.25}
    near [measure::turnback $times $values 0 4 fall] 0.02 1e-12
} -result 1

test turnback-edge-swapped {the same fall read as a rise gives its whole drop} -body {
    set times {0 1 2 3 4}
    set values {0.75 0.5 0.23 0.25 0.25}
    near [measure::turnback $times $values 0 4 rise] 0.52 1e-12
} -result 1

test turnback-fall-after-release {the largest later rise counts, not the last one} -body {
    set times {0 1 2 3 4 5 6}
    set values {0.75 0.40 0.53 0.30 0.34 0.26 0.25}
    near [measure::turnback $times $values 0 6 fall] 0.13 1e-12
} -result 1

test turnback-monotonic {a monotonic rise reads zero} -body {
    measure::turnback {0 1 2 3} {0.25 0.5 0.7 0.75} 0 3 rise
} -result 0.0

test turnback-window {a move before the window is not counted} -body {
    set times {0 1 2 3 4 5}
    set values {0.75 0.80 0.75 0.5 0.25 0.25}
    measure::turnback $times $values 1 5 fall
} -result 0.0

test turnback-bad-edge {an edge other than rise or fall fails} -body {
    measure::turnback {0 1 2} {0 1 2} 0 2 either
} -returnCodes error -match glob -result {*not rise or fall*}

# SETTLE REPORT TURN-BACK

# Rise at 1 us and fall at 2 us, switch opening 500 ns after each; after
# each step the output runs past its final by the given amount at 20 ns,
# then settles back with a 10 ns time constant.
proc settle_turnback_table {path past_rise past_fall} {
    set rows {}
    for {set step 0} {$step <= 25200} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set vsrc [expr {$time <= 1e-6 ? 0.25 : ($time <= 2e-6 ? 0.75 : 0.25)}]
        if {$time < 1e-6} {
            set vout 0.25
        } elseif {$time < 2e-6} {
            set elapsed [expr {$time - 1e-6}]
            set vout [expr {$elapsed < 20e-9 ? 0.25 + (0.5 + $past_rise) * $elapsed / 20e-9
                            : 0.75 + $past_rise * exp(-($elapsed - 20e-9) / 10e-9)}]
        } else {
            set elapsed [expr {$time - 2e-6}]
            set vout [expr {$elapsed < 20e-9 ? 0.75 - (0.5 + $past_fall) * $elapsed / 20e-9
                            : 0.25 - $past_fall * exp(-($elapsed - 20e-9) / 10e-9)}]
        }
        set phase [expr {fmod($time, 1e-6)}]
        set clk [expr {$phase < 0.5e-6 ? 1.8 : ($phase < 0.501e-6 ? 1.8 * (0.501e-6 - $phase) / 1e-9 : 0.0)}]
        # Each edge's own detector fires for the first 10 ns of its ramp
        set up [expr {$time > 1e-6 && $time < 1.01e-6 ? 1.8 : 0.0}]
        set dn [expr {$time > 2e-6 && $time < 2.01e-6 ? 1.8 : 0.0}]
        lappend rows [list $time $vsrc $vsrc $vout $clk $up $dn 0.6 1.0 0.9]
    }
    write_table $path {time vsrc vin vout clk up dn vx ptail pload2} $rows
}

test settle-turnback-per-edge {the settle report gives each edge its own turn-back} -body {
    set directory [makeDirectory settle_turnback]
    settle_turnback_table [file join $directory settle.dat] 0.04 0.13
    set figures [run_figures settle.tcl $directory]
    list [near [dict get $figures turnback_rise_mv] 40 0.5] \
        [near [dict get $figures turnback_fall_mv] 130 0.5]
} -result {1 1}

test settle-turnback-swapped {a larger turn-back on the rise stays on the rise} -body {
    set directory [makeDirectory settle_turnback_swapped]
    settle_turnback_table [file join $directory settle.dat] 0.13 0.04
    set figures [run_figures settle.tcl $directory]
    list [near [dict get $figures turnback_rise_mv] 130 0.5] \
        [near [dict get $figures turnback_fall_mv] 40 0.5]
} -result {1 1}

# STEPS REPORT

# A steps table on a 0.5 ns grid, tracks in the first 500 ns of each
# microsecond. Cases: closed rise 0.25 to 0.75 V at 1 us (tau_a), closed
# fall back at 2 us (tau_b), a rise to 0.6 V in the hold at 2.75 us
# whose output is kicked 0.1 V back when the switch closes at 3 us and
# recovers with tau_c, and a wake: PD from 3.55 to 3.75 us, VIN to
# 0.5 V under PD, the output rising from 0 with tau_w. The wake's final
# value is read 7.4 tau_w after the release, 0.3 mV short of 0.5 V. Options add
# detector pulses (name start stop), an overshoot on the closed rise, V(X)
# dips per case and a dropped column.
proc steps_table {path args} {
    set options [dict merge {tau_a 10e-9 tau_b 10e-9 tau_c 10e-9 tau_w 100e-9
        up {} dn {} past_a 0 vx_a 0.6 vx_b 0.6 short 0 drop {} wake 1} $args]
    dict with options {}
    set names {time vsrc vout clk pd short up dn vx}
    set rows {}
    for {set step 0} {$step <= 9200} {incr step} {
        set time [expr {$step * 0.5e-9}]

        set phase [expr {fmod($time, 1e-6)}]
        if {$phase < 1e-9} {
            set clk [expr {1.8 * $phase / 1e-9}]
        } elseif {$phase < 0.5e-6} {
            set clk 1.8
        } elseif {$phase < 0.501e-6} {
            set clk [expr {1.8 * (0.501e-6 - $phase) / 1e-9}]
        } else {
            set clk 0.0
        }

        set pd [expr {$wake && $time > 3.55e-6 && $time <= 3.75e-6 ? 1.8 : 0.0}]
        set vx 0.6
        if {$time <= 1e-6} {
            set vsrc 0.25
            set vout 0.25
        } elseif {$time <= 2e-6} {
            set vsrc [expr {$time < 1.001e-6 ? 0.25 + 0.5 * ($time - 1e-6) / 1e-9 : 0.75}]
            set vout [expr {0.75 - 0.5 * exp(-($time - 1e-6) / $tau_a)}]
            if {$time > 1.030e-6 && $time < 1.050e-6} {
                set vout [expr {$vout + $past_a}]
            }
            if {$time > 1.005e-6 && $time < 1.015e-6} {
                set vx $vx_a
            }
        } elseif {$time <= 2.75e-6} {
            set vsrc [expr {$time < 2.001e-6 ? 0.75 - 0.5 * ($time - 2e-6) / 1e-9 : 0.25}]
            set vout [expr {0.25 + 0.5 * exp(-($time - 2e-6) / $tau_b)}]
            if {$time > 2.005e-6 && $time < 2.015e-6} {
                set vx $vx_b
            }
        } elseif {$time <= 3e-6} {
            set vsrc [expr {$time < 2.751e-6 ? 0.25 + 0.35 * ($time - 2.75e-6) / 1e-9 : 0.6}]
            set vout [expr {0.6 - 0.35 * exp(-($time - 2.75e-6) / 10e-9)}]
        } elseif {$time <= 3.55e-6} {
            set vsrc 0.6
            set vout [expr {0.6 - 0.1 * exp(-($time - 3e-6) / $tau_c)}]
        } elseif {$time <= 3.75e-6 || !$wake} {
            set vsrc [expr {!$wake || $time < 3.6e-6 ? 0.6 : ($time < 3.601e-6 ? 0.6 - 0.1 * ($time - 3.6e-6) / 1e-9 : 0.5)}]
            set vout [expr {$wake ? 0.6 * exp(-($time - 3.55e-6) / 5e-9) : 0.6}]
        } else {
            set vsrc 0.5
            set vout [expr {0.5 - (0.5 - 0.6 * exp(-40.0)) * exp(-($time - 3.75e-6) / $tau_w)}]
        }

        set up_level 0.0
        foreach {start stop} $up {
            if {$time > $start && $time < $stop} {set up_level 1.8}
        }
        set dn_level 0.0
        foreach {start stop} $dn {
            if {$time > $start && $time < $stop} {set dn_level 1.8}
        }
        set row [list $time $vsrc $vout $clk $pd $short $up_level $dn_level $vx]
        lappend rows $row
    }

    set keep {}
    for {set i 0} {$i < [llength $names]} {incr i} {
        if {[lindex $names $i] ni $drop} {lappend keep $i}
    }
    set kept_names {}
    foreach i $keep {lappend kept_names [lindex $names $i]}
    set kept_rows {}
    foreach row $rows {
        set kept {}
        foreach i $keep {lappend kept [lindex $row $i]}
        lappend kept_rows $kept
    }
    write_table $path $kept_names $kept_rows
}

proc steps_figures {name args} {
    set directory [makeDirectory $name]
    steps_table [file join $directory steps.dat] {*}$args
    return [run_figures steps.tcl $directory]
}

test steps-known-answer {each case settles at its own time constant from its own start} -body {
    set figures [steps_figures steps_known tau_a 10e-9 tau_b 20e-9 tau_c 20e-9]
    list [near [dict get $figures step01_closed_rise_250_750_settle_ns] [expr {10 * log(500.0)}] 0.3] \
        [near [dict get $figures step02_closed_fall_750_250_settle_ns] [expr {20 * log(500.0)}] 0.5] \
        [near [dict get $figures step03_hold_rise_250_600_settle_ns] [expr {20 * log(100.0)}] 0.5] \
        [near [dict get $figures wake_settle_ns] [expr {100 * log(0.5 / (1e-3 + 0.5 * exp(-7.4))) - 250}] 2.0]
} -result {1 1 1 1}

test steps-worst-rise {settle_ns is the closed rise when it is slowest} -body {
    set figures [steps_figures steps_worst_rise tau_a 30e-9 tau_b 10e-9 tau_w 50e-9]
    near [dict get $figures settle_ns] [expr {30 * log(500.0)}] 0.8
} -result 1

test steps-worst-fall {settle_ns is the closed fall when it is slowest} -body {
    set figures [steps_figures steps_worst_fall tau_a 10e-9 tau_b 30e-9 tau_w 50e-9]
    near [dict get $figures settle_ns] [expr {30 * log(500.0)}] 0.8
} -result 1

test steps-other-firing-rise {a DN pulse on the closed rise is another edge's firing} -body {
    set figures [steps_figures steps_other_rise up {1.002e-6 1.010e-6} dn {1.030e-6 1.035e-6 2.002e-6 2.010e-6}]
    list [dict get $figures other_firings] [dict get $figures step01_closed_rise_250_750_dn_firings] \
        [dict get $figures step02_closed_fall_750_250_dn_firings]
} -result {1 1 1}

test steps-other-firing-swapped {an UP pulse on the closed fall counts, a DN pulse there does not} -body {
    set figures [steps_figures steps_other_fall up {2.030e-6 2.035e-6} dn {2.002e-6 2.010e-6}]
    list [dict get $figures other_firings] [dict get $figures step02_closed_fall_750_250_up_firings]
} -result {1 1}

test steps-other-firing-hold {a pulse of the other detector on a step in hold is not counted} -body {
    set figures [steps_figures steps_other_hold dn {2.760e-6 2.765e-6 3.010e-6 3.015e-6}]
    list [dict get $figures other_firings] [dict get $figures step03_hold_rise_250_600_dn_firings]
} -result {0 2}

test steps-overshoot {a rise 10 mV past its final reads 10 mV} -body {
    set figures [steps_figures steps_overshoot past_a 0.01 tau_a 2e-9]
    near [dict get $figures step01_closed_rise_250_750_overshoot_mv] 10 0.1
} -result 1

test steps-overshoot-sign {a dip under the final of a rise is no overshoot} -body {
    set figures [steps_figures steps_overshoot_sign past_a -0.01 tau_a 2e-9]
    near [dict get $figures step01_closed_rise_250_750_overshoot_mv] 0 1e-6
} -result 1

test steps-vx-min-first {the lowest V(X) is picked when it is on the first step} -body {
    set figures [steps_figures steps_vx_first vx_a 0.05 vx_b 0.3]
    dict get $figures vx_min_v
} -result 0.05

test steps-vx-min-second {the lowest V(X) is picked when it is on the second step} -body {
    set figures [steps_figures steps_vx_second vx_a 0.3 vx_b 0.05]
    dict get $figures vx_min_v
} -result 0.05

test steps-short {the short run reports its one step and no firing count} -body {
    set directory [makeDirectory steps_short]
    set rows {}
    for {set step 0} {$step <= 5040} {incr step} {
        set time [expr {$step * 0.5e-9}]
        set phase [expr {fmod($time, 1e-6)}]
        set clk [expr {$phase < 1e-9 ? 1.8 * $phase / 1e-9 : ($phase < 0.5e-6 ? 1.8 : ($phase < 0.501e-6 ? 1.8 * (0.501e-6 - $phase) / 1e-9 : 0.0))}]
        if {$time <= 1.75e-6} {
            set vsrc 0.75
            set vout 0.75
        } else {
            set vsrc [expr {$time < 1.751e-6 ? 0.75 - 0.5 * ($time - 1.75e-6) / 1e-9 : 0.25}]
            set vout [expr {0.25 + 0.5 * exp(-($time - 1.75e-6) / 10e-9)}]
            if {$time > 2e-6} {
                set vout [expr {$vout + 0.1 * exp(-($time - 2e-6) / 20e-9)}]
            }
        }
        lappend rows [list $time $vsrc $vout $clk 0.0 1.0 0.0 0.0 0.6]
    }
    write_table [file join $directory steps.dat] {time vsrc vout clk pd short up dn vx} $rows
    set figures [run_figures steps.tcl $directory]
    list [near [dict get $figures settle_ns] [expr {20 * log(100.0)}] 0.5] \
        [dict exists $figures other_firings] [dict exists $figures step01_hold_fall_750_250_settle_ns]
} -result {1 0 1}

test steps-no-wake {a full run without its wake fails} -body {
    steps_figures steps_no_wake wake 0
} -returnCodes error -match glob -result {*0 wakes*}

test steps-missing {no table makes the report fail} -body {
    set directory [makeDirectory steps_missing]
    run_figures steps.tcl $directory
} -returnCodes error -match glob -result {*no table*}

test steps-garbled {a garbled number makes the report fail} -body {
    set directory [makeDirectory steps_garbled]
    file copy -force [file join $root tests cases garbled.dat] [file join $directory steps.dat]
    run_figures steps.tcl $directory
} -returnCodes error -match glob -result {*not a number*}

test steps-missing-column {a table without V(X) fails} -body {
    steps_figures steps_no_vx drop vx
} -returnCodes error -match glob -result {*no column 'vx'*}

cleanupTests
