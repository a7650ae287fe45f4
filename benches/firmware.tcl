source [file join [file dirname [file normalize [info script]]] model_bench.tcl]

namespace eval firmware {
    # One conversion: PD falls, the ADC tracks, samples as its switch
    # opens, and PD rises again; the multiplexer moves to the next channel
    # while the buffer sleeps.
    variable conversions 100
    variable period 4e-6
    variable track_end 1.7e-6       ;# after the PD edge: wake 1.5 us and settling
    variable sleep_at 2.2e-6
    variable channel_at 3.0e-6
    variable seed 20261225
    # In one conversion, the sequence's largest step (0.25 to 0.64 V), the
    # multiplexer moves 300 ns after the PD edge while the ADC already
    # tracks, instead of during the sleep.
    variable woken_move 26
    variable woken_move_at 300e-9
}

# A fixed linear congruential sequence of channel voltages from 0.25 to
# 0.75 V, so that every run drives the same inputs.
proc firmware::channels {count seed} {
    set state $seed
    set levels {}
    for {set i 0} {$i < $count} {incr i} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        lappend levels [format %.4f [expr {0.25 + 0.5 * $state / 2147483648.0}]]
    }
    return $levels
}

proc firmware::pwl {points} {
    set text "pwl("
    foreach {time value} $points {
        append text "\n+ [format %.9e $time] $value"
    }
    return "$text)"
}

proc firmware::deck {heads card levels vdd} {
    variable period
    variable track_end
    variable sleep_at
    variable channel_at
    variable woken_move
    variable woken_move_at
    set edge 1e-9
    set conversions [llength $levels]

    # PD high before each conversion, released at its start
    set pd [list 0 $vdd]
    set input [list 0 [lindex $levels 0]]
    set clock [list 0 0]
    for {set k 0} {$k < $conversions} {incr k} {
        set start [expr {($k + 1) * $period}]
        lappend pd $start $vdd [expr {$start + $edge}] 0 \
            [expr {$start + $sleep_at}] 0 [expr {$start + $sleep_at + $edge}] $vdd
        # The ADC starts tracking 10 ns after the PD edge.
        lappend clock [expr {$start + 10e-9}] 0 [expr {$start + 10e-9 + $edge}] $vdd \
            [expr {$start + $track_end}] $vdd [expr {$start + $track_end + $edge}] 0
        if {$k + 1 < $conversions} {
            set move [expr {$start + $channel_at}]
            if {$k + 1 == $woken_move} {
                set move [expr {$start + $period + $woken_move_at}]
            }
            lappend input $move [lindex $levels $k] [expr {$move + $edge}] [lindex $levels [expr {$k + 1}]]
        }
    }
    set stop [expr {($conversions + 1) * $period}]

    set lines [list "* okaslew firmware duty cycle on the model"]
    foreach head $heads {
        lappend lines ".include $head"
    }
    lappend lines ".include $card" ".include [file join $bench::root benches adc_load.spice]" \
        ".include [file join $bench::root benches trim_mid.spice]" \
        "vdd vdd 0 $vdd" "vddd vddd 0 $vdd" "iref vdd ibias 10u" \
        "vpdsrc pd_src 0 [pwl $pd]" "rpd pd_src pd 1k" \
        "vsrc vsrc 0 [pwl $input]" "rsrc vsrc vin 1k" \
        "xdut vdd 0 ibias pd trim5 trim4 trim3 trim2 trim1 trim0 vin vout okaslew_buffer" \
        "vclk clk_src 0 [pwl $clock]" "rclk clk_src clk_in 1k" \
        "xload vddd 0 vout clk_in sample adc_load" \
        ".control" "save v(vout) v(sample)" "tran 0.1n [format %.6e $stop] 0 0.5n"

    # VOUT just before the switch opens, and the held sample after it
    for {set k 0} {$k < $conversions} {incr k} {
        set start [expr {($k + 1) * $period}]
        set at [format %.6e [expr {$start + $track_end - 2e-9}]]
        set held [format %.6e [expr {$start + $track_end + 100e-9}]]
        lappend lines "meas tran out_$k find v(vout) at=$at" "meas tran held_$k find v(sample) at=$held"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc firmware::main {} {
    variable conversions
    variable seed
    variable woken_move
    set directory [file normalize [bench::required SIGNOFF_DIR]]
    set header [bench::required SIGNOFF_HEADER]
    set netlist [bench::required SIGNOFF_NETLIST]
    set vdd [bench::required SIGNOFF_VDD]
    set cells [file join [bench::required PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set heads [list $header $netlist $cells]

    # The model's parameters come from this run's own block simulations.
    set card [dict get [bench::fit_model $directory $heads {}] card]

    set levels [channels $conversions $seed]
    set output [bench::ngspice $directory firmware.spice \
                    [deck [list $header $cells] $card $levels $vdd]]
    set names {}
    for {set k 0} {$k < $conversions} {incr k} {
        lappend names out_$k held_$k
    }
    set values [bench::printed $output $names]

    set worst_out 0.0
    set worst_held 0.0
    set worst_at 0
    for {set k 0} {$k < $conversions} {incr k} {
        set level [lindex $levels $k]
        set out_error [expr {abs([dict get $values out_$k] - $level)}]
        set held_error [expr {abs([dict get $values held_$k] - $level)}]
        if {$out_error > $worst_out} {
            set worst_out $out_error
            set worst_at $k
        }
        set worst_held [expr {max($worst_held, $held_error)}]
    }
    measure::report conversions $conversions %d
    measure::report worst_out_error_mv [expr {$worst_out * 1e3}]
    measure::report worst_conversion $worst_at %d
    measure::report worst_held_error_mv [expr {$worst_held * 1e3}]
    set level [lindex $levels $woken_move]
    measure::report woken_move_step_mv [expr {($level - [lindex $levels [expr {$woken_move - 1}]]) * 1e3}]
    measure::report woken_move_out_error_mv [expr {abs([dict get $values out_$woken_move] - $level) * 1e3}]
    measure::report woken_move_held_error_mv [expr {abs([dict get $values held_$woken_move] - $level) * 1e3}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch firmware::main message]} {
        puts stderr $message
        exit 1
    }
}
