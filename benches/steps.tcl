source [file join [file dirname [info script]] measure.tcl]

namespace eval steps {}

# CLOCK EDGES

# Start of each track phase: where the clock at the buffers' input leaves
# its hold level on the way up.
proc steps::track_starts {time clk low high} {
    set half [expr {0.5 * ($low + $high)}]
    set threshold [expr {0.02 * ($high - $low)}]
    set starts {}
    foreach middle [measure::crossings $time $clk $half rise] {
        lappend starts [measure::departure $time $clk [expr {$middle - 10e-9}] $threshold]
    }
    return $starts
}

proc steps::next_after {times after} {
    foreach time $times {
        if {$time > $after} {
            return $time
        }
    }
    error "steps: no track phase after $after"
}

# INPUT EDGES

# Every departure of the source by more than 1 mV, with the level before
# and 5 ns after it (the edges take 1 ns).
proc steps::input_edges {time vsrc} {
    set edges {}
    set from [lindex $time 0]
    set stop [expr {[lindex $time end] - 5e-9}]
    while {$from < $stop} {
        if {[catch {measure::departure $time $vsrc $from 1e-3} start]} {
            break
        }
        if {$start >= $stop} {
            break
        }
        set before [measure::value_at $time $vsrc $from]
        set after [measure::value_at $time $vsrc [expr {$start + 5e-9}]]
        lappend edges [list $start $before $after]
        set from [expr {$start + 5e-9}]
    }
    return $edges
}

# ONE CASE

# Reports one step or wake and returns its figures as a dict. start is
# the step's start, reference is where settling is counted from.
proc steps::measure_case {table name start reference end edge} {
    set time [measure::column $table time]
    set vout [measure::column $table vout]
    set up [measure::column $table up]
    set dn [measure::column $table dn]
    set vx [measure::column $table vx]
    set clk [measure::column $table clk]
    lassign [measure::extremes $time $clk 0 [lindex $time end]] low high
    set half [expr {0.5 * ($low + $high)}]

    set result [measure::settling $time $vout $reference $end 1e-3]
    set final [dict get $result final]
    set initial [measure::value_at $time $vout $start]
    if {($edge eq "rise") != ($final > $initial)} {
        error "steps: $name ends at $final from $initial, not a $edge"
    }
    set overshoot [measure::overshoot $time $vout $start $end $final]
    set up_firings [measure::count_rises $time $up $half $start $end]
    set dn_firings [measure::count_rises $time $dn $half $start $end]
    lassign [measure::extremes $time $vx $start $end] vx_min vx_max

    measure::report ${name}_settle_ns [expr {[dict get $result settle] * 1e9}]
    measure::report ${name}_overshoot_mv [expr {$overshoot * 1e3}]
    measure::report ${name}_up_firings $up_firings %d
    measure::report ${name}_dn_firings $dn_firings %d
    measure::report ${name}_vx_min_v $vx_min
    measure::report ${name}_vx_max_v $vx_max

    return [dict create settle [dict get $result settle] overshoot $overshoot \
                up $up_firings dn $dn_firings vx_min $vx_min]
}

# REPORT

proc steps::report {path} {
    set table [measure::read_table $path]
    set time [measure::column $table time]
    set vsrc [measure::column $table vsrc]
    set clk [measure::column $table clk]
    set pd [measure::column $table pd]
    set short [expr {[lindex [measure::column $table short] 0] > 0.5}]

    lassign [measure::extremes $time $clk 0 [lindex $time end]] low high
    set half [expr {0.5 * ($low + $high)}]
    set tracks [steps::track_starts $time $clk $low $high]

    # PD windows: an input edge while PD is high sets up the wake and is
    # no step of its own.
    lassign [measure::extremes $time $pd 0 [lindex $time end]] pd_low pd_high
    set pd_half [expr {0.5 * ($pd_low + $pd_high)}]
    set pd_used [expr {$pd_high - $pd_low >= 0.5 * ($high - $low)}]
    set pd_falls [expr {$pd_used ? [measure::crossings $time $pd $pd_half fall] : {}}]

    set cases {}
    set closed_rises 0
    set closed_falls 0
    set held 0
    set index 0
    foreach edge_data [steps::input_edges $time $vsrc] {
        lassign $edge_data start before after
        if {$pd_used && [measure::value_at $time $pd $start] > $pd_half} {
            continue
        }
        incr index
        set edge [expr {$after > $before ? "rise" : "fall"}]
        # A step at the start of a track phase meets the clock's own edge.
        if {[measure::value_at $time $clk [expr {$start + 5e-9}]] > $half} {
            set phase closed
            set reference $start
            if {$edge eq "rise"} {incr closed_rises} else {incr closed_falls}
        } else {
            set phase hold
            set reference [steps::next_after $tracks $start]
            incr held
        }
        set end [measure::window_end $time $clk $low $high $reference]
        set name [format "step%02d_%s_%s_%d_%d" $index $phase $edge \
                      [expr {round($before * 1e3)}] [expr {round($after * 1e3)}]]
        set figures [steps::measure_case $table $name $start $reference $end $edge]
        dict set figures phase $phase
        dict set figures edge $edge
        lappend cases $figures
    }

    # WAKE
    set wakes 0
    foreach release $pd_falls {
        incr wakes
        if {[measure::value_at $time $clk [expr {$release + 5e-9}]] > $half} {
            set reference $release
        } else {
            set reference [steps::next_after $tracks $release]
        }
        set end [measure::window_end $time $clk $low $high $reference]
        set figures [steps::measure_case $table wake $release $reference $end rise]
        dict set figures phase wake
        dict set figures edge rise
        lappend cases $figures
    }

    # The full run must hold both edges with the switch closed, steps in
    # hold and one wake; the short run exactly one step.
    if {$short} {
        if {[llength $cases] != 1 || $wakes != 0} {
            error "steps: the short run holds [llength $cases] cases, expected one step"
        }
    } else {
        if {$closed_rises == 0 || $closed_falls == 0 || $held == 0 || $wakes != 1} {
            error "steps: $closed_rises closed rises, $closed_falls closed falls, $held steps in hold and $wakes wakes"
        }
    }

    set settles {}
    set overshoots {}
    set vx_lows {}
    set other 0
    foreach figures $cases {
        lappend settles [dict get $figures settle]
        lappend overshoots [dict get $figures overshoot]
        lappend vx_lows [expr {-[dict get $figures vx_min]}]
        if {[dict get $figures phase] eq "closed"} {
            incr other [dict get $figures [expr {[dict get $figures edge] eq "rise" ? "dn" : "up"}]]
        }
    }
    measure::report settle_ns [expr {[measure::worst $settles] * 1e9}]
    if {!$short} {
        measure::report other_firings $other %d
    }
    measure::report vx_min_v [expr {-[measure::worst $vx_lows]}]
    measure::report overshoot_mv [expr {[measure::worst $overshoots] * 1e3}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {steps::report [file join $directory steps.dat]} message]} {
        puts stderr $message
        exit 1
    }
}
