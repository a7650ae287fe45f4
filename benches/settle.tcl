source [file join [file dirname [info script]] measure.tcl]

# Settling of one edge from start, on VOUT and the ADC clock alone.
proc settle_edge_time {table start} {
    set time [measure::column $table time]
    set vout [measure::column $table vout]
    set clk [measure::column $table clk]

    lassign [measure::extremes $time $clk 0 [lindex $time end]] clk_low clk_high
    set end [measure::window_end $time $clk $clk_low $clk_high $start]
    set result [measure::settling $time $vout $start $end 1e-3]
    dict set result end $end
    dict set result slew [measure::slew $time $vout $start [dict get $result final]]
    return $result
}

proc settle_edge {table name start} {
    set time [measure::column $table time]
    set vout [measure::column $table vout]
    set clk [measure::column $table clk]
    set up [measure::column $table up]
    set dn [measure::column $table dn]
    set vx [measure::column $table vx]

    lassign [measure::extremes $time $clk 0 [lindex $time end]] clk_low clk_high
    set half [expr {0.5 * ($clk_low + $clk_high)}]

    set result [settle_edge_time $table $start]
    set end [dict get $result end]
    set final [dict get $result final]
    measure::report settle_${name}_ns [expr {[dict get $result settle] * 1e9}]
    measure::report slew_${name}_vus [expr {[dict get $result slew] * 1e-6}]
    measure::report overshoot_${name}_mv [expr {[measure::overshoot $time $vout $start $end $final] * 1e3}]
    measure::report turnback_${name}_mv [expr {[measure::turnback $time $vout $start $end $name] * 1e3}]

    measure::report up_firings_${name} [measure::count_rises $time $up $half $start $end] %d
    measure::report dn_firings_${name} [measure::count_rises $time $dn $half $start $end] %d

    lassign [measure::extremes $time $vx $start $end] vx_min vx_max
    measure::report vx_min_${name}_v $vx_min
    measure::report vx_max_${name}_v $vx_max

    foreach line {ptail pload2} {
        measure::report ${line}_kick_${name}_mv [expr {[line_kick $table $line $start $end] * 1e3}]
    }

    # Own detector: fire and release, and the error left at release
    # (negative once the output has run past the input)
    set own [expr {$name eq "rise" ? $up : $dn}]
    set fire [measure::first_crossing $time $own $half rise $start $end]
    set release [measure::first_crossing $time $own $half fall $fire $end]
    set vin [measure::column $table vin]
    set sign [expr {$name eq "rise" ? 1.0 : -1.0}]
    set error [expr {$sign * ([measure::value_at $time $vin $release] - [measure::value_at $time $vout $release])}]
    measure::report fire_${name}_ns [expr {($fire - $start) * 1e9}]
    measure::report release_${name}_ns [expr {($release - $start) * 1e9}]
    measure::report release_error_${name}_mv [expr {$error * 1e3}]

    set other [expr {$name eq "rise" ? $dn : $up}]
    dict set result overshoot [measure::overshoot $time $vout $start $end $final]
    dict set result other_firings [measure::count_rises $time $other $half $start $end]
    return $result
}

# Largest move of a bias line away from its level at the edge's start
proc line_kick {table name start end} {
    set time [measure::column $table time]
    set values [measure::column $table $name]
    set rest [measure::value_at $time $values $start]
    lassign [measure::extremes $time $values $start $end] low high
    return [expr {max($high - $rest, $rest - $low)}]
}

# Each edge starts where the input leaves its level, found back from the
# midpoint of its step.
proc settle_starts {table} {
    set time [measure::column $table time]
    set vsrc [measure::column $table vsrc]

    lassign [measure::extremes $time $vsrc 0 [lindex $time end]] low high
    set middle [expr {0.5 * ($low + $high)}]
    set rise_middle [measure::first_crossing $time $vsrc $middle rise 0]
    set fall_middle [measure::first_crossing $time $vsrc $middle fall $rise_middle]
    set rise_start [measure::departure $time $vsrc [expr {$rise_middle - 10e-9}] 1e-3]
    set fall_start [measure::departure $time $vsrc [expr {$fall_middle - 10e-9}] 1e-3]
    return [list $rise_start $fall_start]
}

proc settle_times {table} {
    lassign [settle_starts $table] rise_start fall_start
    return [dict create rise [settle_edge_time $table $rise_start] \
                fall [settle_edge_time $table $fall_start]]
}

proc settle_report {path} {
    set table [measure::read_table $path]
    lassign [settle_starts $table] rise_start fall_start
    set rise [settle_edge $table rise $rise_start]
    set fall [settle_edge $table fall $fall_start]
    measure::report settle_ns [expr {[measure::worst [list [dict get $rise settle] [dict get $fall settle]]] * 1e9}]
    measure::report overshoot_mv [expr {[measure::worst [list [dict get $rise overshoot] [dict get $fall overshoot]]] * 1e3}]
    measure::report settle_firings [expr {[dict get $rise other_firings] + [dict get $fall other_firings]}] %d
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {settle_report [file join $directory settle.dat]} message]} {
        puts stderr $message
        exit 1
    }
}
