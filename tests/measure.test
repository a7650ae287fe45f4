package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches settle.tcl]

# KNOWN-ANSWER SIGNALS

# First-order step from initial to final at start, sampled every step_time.
proc exponential_step {initial final start tau stop step_time} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop + 1e-15} {set time [expr {$time + $step_time}]} {
        lappend times $time
        if {$time <= $start} {
            lappend values $initial
        } else {
            lappend values [expr {$final + ($initial - $final) * exp(-($time - $start) / $tau)}]
        }
    }
    return [list $times $values]
}

proc ramp_step {initial final start duration stop step_time} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop + 1e-15} {set time [expr {$time + $step_time}]} {
        lappend times $time
        set fraction [expr {($time - $start) / $duration}]
        set fraction [expr {$fraction < 0 ? 0.0 : ($fraction > 1 ? 1.0 : $fraction)}]
        lappend values [expr {$initial + ($final - $initial) * $fraction}]
    }
    return [list $times $values]
}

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

# SETTLING

# 10 ns time constant, 0.5 V step, 1 mV band: 10 ns * ln(500)
test settling-rise {exponential rise settles at tau ln(500)} -body {
    lassign [exponential_step 0.25 0.75 100e-9 10e-9 600e-9 0.1e-9] times values
    set result [measure::settling $times $values 100e-9 600e-9 1e-3]
    near [dict get $result settle] [expr {10e-9 * log(500.0)}] 0.2e-9
} -result 1

test settling-fall {falling edge gives the same time} -body {
    lassign [exponential_step 0.75 0.25 100e-9 10e-9 600e-9 0.1e-9] times values
    set result [measure::settling $times $values 100e-9 600e-9 1e-3]
    near [dict get $result settle] [expr {10e-9 * log(500.0)}] 0.2e-9
} -result 1

test settling-tau-doubled {twice the time constant reads twice the time} -body {
    lassign [exponential_step 0.25 0.75 100e-9 20e-9 600e-9 0.1e-9] times values
    set result [measure::settling $times $values 100e-9 600e-9 1e-3]
    near [dict get $result settle] [expr {20e-9 * log(500.0)}] 0.4e-9
} -result 1

test settling-final {final value is the mean before the window end} -body {
    lassign [exponential_step 0.25 0.75 100e-9 10e-9 600e-9 0.1e-9] times values
    set result [measure::settling $times $values 100e-9 600e-9 1e-3]
    near [dict get $result final] 0.75 1e-6
} -result 1

test settling-unsettled {a ramp still moving at the end settles at the end} -body {
    lassign [ramp_step 0.25 0.75 100e-9 1000e-9 600e-9 1e-9] times values
    set result [measure::settling $times $values 100e-9 600e-9 1e-3]
    near [dict get $result settle] 500e-9 1e-12
} -result 1

test settling-late-glitch {a 2 mV glitch late in the window counts} -body {
    lassign [exponential_step 0.25 0.75 100e-9 10e-9 600e-9 0.1e-9] times values
    set glitched {}
    foreach time $times value $values {
        if {$time >= 300e-9 && $time <= 305e-9} {
            set value [expr {$value + 2e-3}]
        }
        lappend glitched $value
    }
    set result [measure::settling $times $glitched 100e-9 600e-9 1e-3]
    expr {[dict get $result settle] > 200e-9 && [dict get $result settle] < 206e-9}
} -result 1

# SLEW

test slew-rise {0.5 V in 50 ns is 10 V/us} -body {
    lassign [ramp_step 0.25 0.75 100e-9 50e-9 400e-9 0.1e-9] times values
    near [measure::slew $times $values 100e-9 0.75] 10e6 0.05e6
} -result 1

test slew-fall {falling ramp reads a positive rate} -body {
    lassign [ramp_step 0.75 0.25 100e-9 50e-9 400e-9 0.1e-9] times values
    near [measure::slew $times $values 100e-9 0.25] 10e6 0.05e6
} -result 1

test slew-no-step {a flat signal is an error} -body {
    lassign [ramp_step 0.5 0.5 100e-9 50e-9 400e-9 1e-9] times values
    measure::slew $times $values 100e-9 0.5
} -returnCodes error -match glob -result {*no step*}

# OVERSHOOT, COUNTS AND WORST

test overshoot-rise {10 mV past a rising final} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    set values {0.25 0.5 0.76 0.75 0.75}
    near [measure::overshoot $times $values 0 4e-9 0.75] 0.01 1e-9
} -result 1

test overshoot-fall {10 mV under a falling final} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    set values {0.75 0.5 0.24 0.25 0.25}
    near [measure::overshoot $times $values 0 4e-9 0.25] 0.01 1e-9
} -result 1

test overshoot-none {an undershooting rise reads zero} -body {
    set times {0 1e-9 2e-9}
    set values {0.25 0.7 0.749}
    measure::overshoot $times $values 0 2e-9 0.75
} -result 0.0

test count-rises {two pulses are two firings} -body {
    set times {0 1 2 3 4 5 6}
    set values {0 1.8 0 0 1.8 1.8 0}
    measure::count_rises $times $values 0.9 0 6
} -result 2

test count-rises-window {a pulse outside the window is not counted} -body {
    set times {0 1 2 3 4 5 6}
    set values {0 1.8 0 0 1.8 1.8 0}
    measure::count_rises $times $values 0.9 2.5 6
} -result 1

test worst-order-a {worst of two, larger last} -body {
    measure::worst {60e-9 80e-9}
} -result 80e-9

test worst-order-b {worst of two, larger first} -body {
    measure::worst {80e-9 60e-9}
} -result 80e-9

test mean-ramp {mean of a ramp is its middle} -body {
    near [measure::mean {0 1 2} {0 1 2} 0 2] 1.0 1e-12
} -result 1

test departure-step {a step leaves its level at its start} -body {
    near [measure::departure {0 1e-9 2e-9 3e-9} {0.25 0.25 0.75 0.75} 0 1e-3] 1.002e-9 1e-12
} -result 1

# TABLES

test table-missing {a missing table fails} -body {
    measure::read_table [file join [temporaryDirectory] no_such.dat]
} -returnCodes error -match glob -result {*no table*}

test table-garbled {a garbled number fails} -body {
    measure::read_table [file join $root tests cases garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test table-short-row {a row with a field missing fails} -body {
    measure::read_table [file join $root tests cases short_row.dat]
} -returnCodes error -match glob -result {*fields*}

test table-column {a missing column fails} -body {
    set table [measure::read_table [file join $root tests cases good.dat]]
    measure::column $table vout
} -returnCodes error -match glob -result {*no column*}

# SETTLE REPORT

# Builds a settle table: steps at 1 us and 2 us, switch opening 500 ns
# after each, a first-order output and a hold kick after each opening.
# bumps puts a bump past final on each edge (rise, fall), 20 to 40 ns in;
# stray fires the falling detector 30 ns into the rise.
proc settle_table {path tau_rise tau_fall {kick 5e-3} {kick_delay 2e-9} {bumps {0 0}} {stray 0}} {
    set rows {}
    for {set step 0} {$step <= 25200} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set vsrc [expr {$time <= 1e-6 ? 0.25 : ($time <= 2e-6 ? 0.75 : 0.25)}]
        if {$time > 1e-6 && $time <= 1.001e-6} {
            set vsrc [expr {0.25 + 0.5 * ($time - 1e-6) / 1e-9}]
        }
        if {$time > 2e-6 && $time <= 2.001e-6} {
            set vsrc [expr {0.75 - 0.5 * ($time - 2e-6) / 1e-9}]
        }
        if {$time < 1e-6} {
            set vout 0.25
        } elseif {$time < 2e-6} {
            set vout [expr {0.75 - 0.5 * exp(-($time - 1e-6) / $tau_rise)}]
        } else {
            set vout [expr {0.25 + 0.5 * exp(-($time - 2e-6) / $tau_fall)}]
        }
        # Clock falls over 1 ns from 0.5 us; the hold kick follows kick_delay later
        set phase [expr {fmod($time, 1e-6)}]
        set clk [expr {$phase < 0.5e-6 ? 1.8 : ($phase < 0.501e-6 ? 1.8 * (0.501e-6 - $phase) / 1e-9 : 0.0)}]
        if {$phase >= 0.5e-6 + $kick_delay && $phase < 0.52e-6} {
            set vout [expr {$vout + $kick}]
        }
        # Each edge's own detector fires 2.05 ns into it and releases 12.05 ns in
        set edge_time [expr {$time < 2e-6 ? $time - 1e-6 : $time - 2e-6}]
        set firing [expr {$time > 1e-6 && $edge_time > 2.05e-9 && $edge_time < 12.05e-9}]
        set up [expr {$firing && $time < 2e-6 ? 1.8 : 0.0}]
        set dn [expr {$firing && $time > 2e-6 ? 1.8 : 0.0}]
        if {$time > 1e-6 && $edge_time > 20e-9 && $edge_time < 40e-9} {
            set vout [expr {$time < 2e-6 ? $vout + [lindex $bumps 0] : $vout - [lindex $bumps 1]}]
        }
        if {$stray && $time > 1e-6 && $time < 2e-6 && $edge_time > 30e-9 && $edge_time < 32e-9} {
            set dn 1.8
        }
        lappend rows [list $time $vsrc $vsrc $vout $clk $up $dn 0.6 1.0 0.9]
    }
    write_table $path {time vsrc vin vout clk up dn vx ptail pload2} $rows
}

proc settle_figures {path} {
    set output [exec env SIGNOFF_DIR=[file dirname $path] tclsh [file join $::root benches settle.tcl]]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test settle-report-hold-kick {the hold kick after the switch opens is outside the window} -body {
    set directory [makeDirectory settle_kick]
    settle_table [file join $directory settle.dat] 10e-9 10e-9
    set figures [settle_figures [file join $directory settle.dat]]
    near [dict get $figures settle_rise_ns] [expr {10 * log(500.0)}] 0.2
} -result 1

test settle-report-kick-inside-edge {a hold kick that starts before the clock's midpoint is outside the window} -body {
    set directory [makeDirectory settle_kick_early]
    settle_table [file join $directory settle.dat] 10e-9 10e-9 5e-3 0.3e-9
    set figures [settle_figures [file join $directory settle.dat]]
    list [near [dict get $figures settle_rise_ns] [expr {10 * log(500.0)}] 0.2] \
        [near [dict get $figures settle_fall_ns] [expr {10 * log(500.0)}] 0.2]
} -result {1 1}

test settle-report-worst-fall {settle_ns is the slower edge when it is the fall} -body {
    set directory [makeDirectory settle_fall_slow]
    settle_table [file join $directory settle.dat] 10e-9 20e-9
    set figures [settle_figures [file join $directory settle.dat]]
    near [dict get $figures settle_ns] [expr {20 * log(500.0)}] 0.4
} -result 1

test settle-report-worst-rise {settle_ns is the slower edge when it is the rise} -body {
    set directory [makeDirectory settle_rise_slow]
    settle_table [file join $directory settle.dat] 20e-9 10e-9
    set figures [settle_figures [file join $directory settle.dat]]
    list [near [dict get $figures settle_ns] [expr {20 * log(500.0)}] 0.4] \
        [near [dict get $figures settle_fall_ns] [expr {10 * log(500.0)}] 0.2]
} -result {1 1}

test settle-report-fire-release {fire and release times and the error left at release, both edges} -body {
    set directory [makeDirectory settle_fire]
    settle_table [file join $directory settle.dat] 10e-9 20e-9
    set figures [settle_figures [file join $directory settle.dat]]
    list [near [dict get $figures fire_rise_ns] 2.05 0.05] \
        [near [dict get $figures release_rise_ns] 12.05 0.05] \
        [near [dict get $figures release_error_rise_mv] [expr {500 * exp(-1.205)}] 1] \
        [near [dict get $figures fire_fall_ns] 2.05 0.05] \
        [near [dict get $figures release_error_fall_mv] [expr {500 * exp(-12.05 / 20.0)}] 1]
} -result {1 1 1 1 1}

test settle-report-overshoot-rise-worse {overshoot_mv is the larger edge when it is the rise} -body {
    set directory [makeDirectory settle_bump_rise]
    settle_table [file join $directory settle.dat] 2e-9 2e-9 5e-3 2e-9 {10e-3 4e-3}
    set figures [settle_figures [file join $directory settle.dat]]
    list [near [dict get $figures overshoot_mv] 10 0.1] [near [dict get $figures overshoot_fall_mv] 4 0.1]
} -result {1 1}

test settle-report-overshoot-fall-worse {overshoot_mv is the larger edge when it is the fall} -body {
    set directory [makeDirectory settle_bump_fall]
    settle_table [file join $directory settle.dat] 2e-9 2e-9 5e-3 2e-9 {4e-3 10e-3}
    set figures [settle_figures [file join $directory settle.dat]]
    list [near [dict get $figures overshoot_mv] 10 0.1] [near [dict get $figures overshoot_rise_mv] 4 0.1]
} -result {1 1}

test settle-report-no-other-firing {each detector firing on its own edge is no other firing} -body {
    set directory [makeDirectory settle_no_stray]
    settle_table [file join $directory settle.dat] 10e-9 10e-9
    dict get [settle_figures [file join $directory settle.dat]] settle_firings
} -result 0

test settle-report-other-firing {the falling detector firing during the rise counts once} -body {
    set directory [makeDirectory settle_stray]
    settle_table [file join $directory settle.dat] 10e-9 10e-9 5e-3 2e-9 {0 0} 1
    set figures [settle_figures [file join $directory settle.dat]]
    list [dict get $figures settle_firings] [dict get $figures dn_firings_rise]
} -result {1 1}

test settle-report-missing {no table makes the report fail} -body {
    set directory [makeDirectory settle_missing]
    settle_figures [file join $directory settle.dat]
} -returnCodes error -match glob -result {*no table*}

# WAKE REPORT

source [file join $root benches wake.tcl]

# PD falls over 1 ns at 100 ns; VOUT starts at delay after that and
# rises to 0.5 V with time constant tau.
proc wake_table {path delay tau} {
    set rows {}
    for {set step 0} {$step <= 26000} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set pd [expr {$time <= 100e-9 ? 1.8 : ($time < 101e-9 ? 1.8 * (101e-9 - $time) / 1e-9 : 0.0)}]
        set begin [expr {100e-9 + $delay}]
        set vout [expr {$time <= $begin ? 0.0 : 0.5 * (1 - exp(-($time - $begin) / $tau))}]
        lappend rows [list $time $pd $vout 0 0]
    }
    write_table $path {time pd vout up dn} $rows
}

proc wake_figures {path} {
    set output [exec env SIGNOFF_DIR=[file dirname $path] tclsh [file join $::root benches wake.tcl]]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test wake-report {100 ns of delay and a 50 ns rise reach 1 mV at 100 + 50 ln(500) ns} -body {
    set directory [makeDirectory wake_known]
    wake_table [file join $directory wake.dat] 100e-9 50e-9
    set figures [wake_figures [file join $directory wake.dat]]
    near [dict get $figures wake_ns] [expr {100 + 50 * log(500.0)}] 1.0
} -result 1

test wake-report-tau-doubled {twice the time constant adds its own share again} -body {
    set directory [makeDirectory wake_slow]
    wake_table [file join $directory wake.dat] 100e-9 100e-9
    set figures [wake_figures [file join $directory wake.dat]]
    near [dict get $figures wake_ns] [expr {100 + 100 * log(500.0)}] 1.0
} -result 1

test wake-report-missing {no table makes the report fail} -body {
    set directory [makeDirectory wake_missing]
    wake_figures [file join $directory wake.dat]
} -returnCodes error -match glob -result {*no table*}

cleanupTests
