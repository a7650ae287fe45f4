package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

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

proc run_figures {directory} {
    set output [exec env SIGNOFF_DIR=$directory tclsh [file join $::root benches wake_step.tcl]]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# One case on a 0.5 ns grid to 1.52 us, tracks in the first 500 ns of
# each microsecond. PD falls at 700 ns, the output wakes from 0 to the
# input's first level with a 20 ns time constant, and at 1 us the input
# steps from its first level to its second, which the output follows
# with time constant tau. Options add detector pulses (start stop pairs),
# an excursion past the final value from 30 to 50 ns after the step, and
# V(X) dips.
proc wake_step_table {path first second args} {
    set options [dict merge {tau 10e-9 up {} dn {} past 0 vx_dip 0.6} $args]
    dict with options {}
    set rows {}
    for {set step 0} {$step <= 3040} {incr step} {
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

        if {$time < 700e-9} {
            set pd 1.8
        } elseif {$time < 701e-9} {
            set pd [expr {1.8 * (701e-9 - $time) / 1e-9}]
        } else {
            set pd 0.0
        }

        set vx 0.6
        if {$time <= 700e-9} {
            set vsrc $first
            set vout 0.0
        } elseif {$time <= 1e-6} {
            set vsrc $first
            set vout [expr {$first * (1 - exp(-($time - 700e-9) / 20e-9))}]
        } else {
            set vsrc [expr {$time < 1.001e-6 ? $first + ($second - $first) * ($time - 1e-6) / 1e-9 : $second}]
            set start [expr {$first * (1 - exp(-300e-9 / 20e-9))}]
            set vout [expr {$second + ($start - $second) * exp(-($time - 1e-6) / $tau)}]
            if {$time > 1.030e-6 && $time < 1.050e-6} {
                set vout [expr {$vout + $past}]
            }
            if {$time > 1.005e-6 && $time < 1.015e-6} {
                set vx $vx_dip
            }
        }

        set up_level 0.0
        foreach {begin end} $up {
            if {$time > $begin && $time < $end} {set up_level 1.8}
        }
        set dn_level 0.0
        foreach {begin end} $dn {
            if {$time > $begin && $time < $end} {set dn_level 1.8}
        }
        lappend rows [list $time $vsrc $vout $clk $pd $up_level $dn_level $vx]
    }
    write_table $path {time vsrc vout clk pd up dn vx} $rows
}

proc wake_step_figures {name rise fall} {
    set directory [makeDirectory $name]
    wake_step_table [file join $directory wake_step_rise.dat] 0.25 0.75 {*}$rise
    wake_step_table [file join $directory wake_step_fall.dat] 0.75 0.25 {*}$fall
    return [run_figures $directory]
}

# KNOWN ANSWERS

test wake-step-known {each case settles at its own time constant from the step} -body {
    set figures [wake_step_figures wake_step_known {tau 20e-9} {tau 10e-9}]
    list [near [dict get $figures wake_step_rise_ns] [expr {20 * log(500.0)}] 0.3] \
        [near [dict get $figures wake_step_fall_ns] [expr {10 * log(500.0)}] 0.3] \
        [near [dict get $figures wake_step_ns] [expr {20 * log(500.0)}] 0.3] \
        [near [dict get $figures wake_step_delay_rise_ns] 299.5 0.1]
} -result {1 1 1 1}

test wake-step-worst-fall {wake_step_ns is the fall when it is slowest} -body {
    set figures [wake_step_figures wake_step_worst_fall {tau 10e-9} {tau 30e-9}]
    near [dict get $figures wake_step_ns] [expr {30 * log(500.0)}] 0.5
} -result 1

test wake-step-overshoot {a rise 10 mV past its final reads 10 mV, a fall that stays above reads 0} -body {
    set figures [wake_step_figures wake_step_overshoot {tau 2e-9 past 0.01} {tau 2e-9 past 0.01}]
    list [near [dict get $figures wake_step_overshoot_rise_mv] 10 0.1] \
        [near [dict get $figures wake_step_overshoot_fall_mv] 0 1e-6] \
        [near [dict get $figures wake_step_overshoot_mv] 10 0.1]
} -result {1 1 1}

test wake-step-vx {the lowest V(X) of each case is its own} -body {
    set figures [wake_step_figures wake_step_vx {vx_dip 0.05} {vx_dip 0.3}]
    list [dict get $figures wake_step_vx_min_rise_v] [dict get $figures wake_step_vx_min_fall_v]
} -result {0.05 0.3}

# FIRINGS

test wake-step-firings {only the other edge's detector counts, and only after the step} -body {
    set figures [wake_step_figures wake_step_firings \
        {up {1.002e-6 1.010e-6} dn {0.80e-6 0.81e-6 1.030e-6 1.035e-6}} \
        {up {1.030e-6 1.035e-6 1.060e-6 1.065e-6} dn {1.002e-6 1.010e-6}}]
    list [dict get $figures wake_step_rise_firings] [dict get $figures wake_step_fall_firings] \
        [dict get $figures wake_step_firings]
} -result {1 2 3}

# BAD INPUT

test wake-step-swapped {a falling step in the rising case's table fails} -body {
    set directory [makeDirectory wake_step_swapped]
    wake_step_table [file join $directory wake_step_rise.dat] 0.75 0.25
    wake_step_table [file join $directory wake_step_fall.dat] 0.25 0.75
    run_figures $directory
} -returnCodes error -match glob -result {*no rise crossing*}

test wake-step-missing {a missing table fails} -body {
    set directory [makeDirectory wake_step_missing]
    wake_step_table [file join $directory wake_step_rise.dat] 0.25 0.75
    run_figures $directory
} -returnCodes error -match glob -result {*no table*}

test wake-step-garbled {a garbled number fails} -body {
    set directory [makeDirectory wake_step_garbled]
    wake_step_table [file join $directory wake_step_rise.dat] 0.25 0.75
    file copy -force [file join $::root tests cases garbled.dat] [file join $directory wake_step_fall.dat]
    run_figures $directory
} -returnCodes error -match glob -result {*not a number*}

test wake-step-no-release {a table in which PD never falls fails} -body {
    set directory [makeDirectory wake_step_no_release]
    wake_step_table [file join $directory wake_step_rise.dat] 0.25 0.75
    wake_step_table [file join $directory wake_step_fall.dat] 0.75 0.25
    set path [file join $directory wake_step_fall.dat]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        lappend rows [lreplace $fields 4 4 1.8]
    }
    write_table $path {time vsrc vout clk pd up dn vx} $rows
    run_figures $directory
} -returnCodes error -match glob -result {*no fall crossing*}

cleanupTests
