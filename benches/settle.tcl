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
    set ptail [measure::column $table ptail]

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

    set ptail_rest [measure::value_at $time $ptail $start]
    lassign [measure::extremes $time $ptail $start $end] ptail_min ptail_max
    set kick [expr {max($ptail_max - $ptail_rest, $ptail_rest - $ptail_min)}]
    measure::report ptail_kick_${name}_mv [expr {$kick * 1e3}]

    return [dict get $result settle]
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
    measure::report settle_ns [expr {[measure::worst [list $rise $fall]] * 1e9}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {settle_report [file join $directory settle.dat]} message]} {
        puts stderr $message
        exit 1
    }
}
