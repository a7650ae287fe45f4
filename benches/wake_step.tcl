source [file join [file dirname [info script]] measure.tcl]

# Settling of the step that follows a wake, in the direction edge (rise
# or fall). Firings are counted on the other edge's detector from the
# step to the switch opening.
proc wake_step_case {table edge} {
    if {$edge ni {rise fall}} {
        error "wake_step: edge '$edge' is not rise or fall"
    }
    set time [measure::column $table time]
    set vsrc [measure::column $table vsrc]
    set vout [measure::column $table vout]
    set clk [measure::column $table clk]
    set pd [measure::column $table pd]
    set vx [measure::column $table vx]
    set other [measure::column $table [expr {$edge eq "rise" ? "dn" : "up"}]]
    set end_time [lindex $time end]

    lassign [measure::extremes $time $clk 0 $end_time] clk_low clk_high
    set half [expr {0.5 * ($clk_low + $clk_high)}]
    lassign [measure::extremes $time $pd 0 $end_time] pd_low pd_high
    set release [measure::first_crossing $time $pd [expr {0.5 * ($pd_low + $pd_high)}] fall 0]

    # The step starts where the input leaves its level, found back from
    # the midpoint of its edge.
    lassign [measure::extremes $time $vsrc 0 $end_time] low high
    set middle [measure::first_crossing $time $vsrc [expr {0.5 * ($low + $high)}] $edge $release]
    set start [measure::departure $time $vsrc [expr {$middle - 10e-9}] 1e-3]

    set end [measure::window_end $time $clk $clk_low $clk_high $start]
    set result [measure::settling $time $vout $start $end 1e-3]
    set final [dict get $result final]
    dict set result overshoot [measure::overshoot $time $vout $start $end $final]
    dict set result firings [measure::count_rises $time $other $half $start $end]
    dict set result delay [expr {$start - $release}]
    dict set result vx [measure::extremes $time $vx $start $end]
    return $result
}

proc wake_step_report {directory} {
    set rise [wake_step_case [measure::read_table [file join $directory wake_step_rise.dat]] rise]
    set fall [wake_step_case [measure::read_table [file join $directory wake_step_fall.dat]] fall]

    set settle [measure::worst [list [dict get $rise settle] [dict get $fall settle]]]
    measure::report wake_step_ns [expr {$settle * 1e9}]
    measure::report wake_step_firings [expr {[dict get $rise firings] + [dict get $fall firings]}] %d
    set overshoot [measure::worst [list [dict get $rise overshoot] [dict get $fall overshoot]]]
    measure::report wake_step_overshoot_mv [expr {$overshoot * 1e3}]

    foreach name {rise fall} {
        set result [set $name]
        measure::report wake_step_${name}_ns [expr {[dict get $result settle] * 1e9}]
        measure::report wake_step_${name}_firings [dict get $result firings] %d
        measure::report wake_step_overshoot_${name}_mv [expr {[dict get $result overshoot] * 1e3}]
        measure::report wake_step_delay_${name}_ns [expr {[dict get $result delay] * 1e9}]
        lassign [dict get $result vx] vx_min vx_max
        measure::report wake_step_vx_min_${name}_v $vx_min
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {wake_step_report $directory} message]} {
        puts stderr $message
        exit 1
    }
}
