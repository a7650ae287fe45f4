namespace eval measure {
    namespace export *
}

# TABLE READING

# Reads a table written by ngspice's wrdata with wr_singlescale and
# wr_vecnames set: one header line of names, then rows of numbers.
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "measure: no table at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: $path has no header line"
        }
    }
    set columns [llength $names]
    foreach name $names {
        set data($name) {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "measure: $path line $row has [llength $fields] fields, expected $columns"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "measure: $path line $row has '$field', not a number"
            }
            lappend data($name) $field
        }
    }

    set table [dict create]
    foreach name $names {
        dict set table $name $data($name)
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column '$name' (have: [dict keys $table])"
    }
    return [dict get $table $name]
}

# WAVEFORM PRIMITIVES

proc measure::value_at {times values time} {
    set count [llength $times]
    if {$time <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# Times where the waveform crosses level, linearly interpolated.
# edge is rise, fall or either.
proc measure::crossings {times values level {edge either} {from -Inf} {to Inf}} {
    set result {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 < $from || $t0 > $to} {
            continue
        }
        set v0 [expr {[lindex $values [expr {$i - 1}]] - $level}]
        set v1 [expr {[lindex $values $i] - $level}]
        set rising [expr {$v0 < 0 && $v1 >= 0}]
        set falling [expr {$v0 > 0 && $v1 <= 0}]
        if {!($rising && $edge ne "fall") && !($falling && $edge ne "rise")} {
            continue
        }
        set time [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
        if {$time >= $from && $time <= $to} {
            lappend result $time
        }
    }
    return $result
}

proc measure::first_crossing {times values level edge from {to Inf}} {
    set found [crossings $times $values $level $edge $from $to]
    if {[llength $found] == 0} {
        error "measure: no $edge crossing of $level between $from and $to"
    }
    return [lindex $found 0]
}

# Time-weighted mean by the trapezoid rule.
proc measure::mean {times values from to} {
    if {$to <= $from} {
        error "measure: empty window $from to $to"
    }
    set area 0.0
    set previous_time $from
    set previous_value [value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set last [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($last + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

proc measure::extremes {times values from to} {
    set low [value_at $times $values $from]
    set high $low
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$value < $low} {set low $value}
        if {$value > $high} {set high $value}
    }
    set last [value_at $times $values $to]
    if {$last < $low} {set low $last}
    if {$last > $high} {set high $last}
    return [list $low $high]
}

# First time after from that the waveform leaves its value at from by
# more than threshold.
proc measure::departure {times values from threshold} {
    set start [value_at $times $values $from]
    set previous_time $from
    set previous_value $start
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {abs($value - $start) > $threshold} {
            set target [expr {$value > $start ? $start + $threshold : $start - $threshold}]
            return [expr {$previous_time + ($time - $previous_time)
                          * ($target - $previous_value) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "measure: no departure of $threshold after $from"
}

proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: nothing to pick a worst from"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}

# SETTLING

# A settling window ends where the switch-opening edge starts after
# from: the first departure of the clock at the buffers' input from its
# track level by 2% of its swing. The inverters and the switch follow
# that edge, so the hold kick starts after it, not at the midpoint.
proc measure::window_end {times clk low high from} {
    set half [expr {0.5 * ($low + $high)}]
    set middle [first_crossing $times $clk $half fall $from]
    return [departure $times $clk [expr {$middle - 10e-9}] [expr {0.02 * ($high - $low)}]]
}

# The final value is the mean over the last window_final seconds before
# end. Settling runs from start to the last time the waveform is more
# than band from that final value; a waveform still outside the band at
# end settles at end.
proc measure::settling {times values start end band {window_final 20e-9}} {
    if {$end - $start <= $window_final} {
        error "measure: window $start to $end is shorter than the final-value average"
    }
    set final [mean $times $values [expr {$end - $window_final}] $end]

    set last_out ""
    set previous_time ""
    set previous_error ""
    set start_error [expr {abs([value_at $times $values $start] - $final)}]
    if {$start_error > $band} {
        set last_out $start
    }
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time > $end} {
            break
        }
        set error_now [expr {abs($value - $final)}]
        if {$error_now > $band} {
            set last_out $time
        } elseif {$previous_error ne "" && $previous_error > $band} {
            set last_out [expr {$previous_time + ($time - $previous_time)
                                * ($previous_error - $band) / ($previous_error - $error_now)}]
        }
        set previous_time $time
        set previous_error $error_now
    }
    if {abs([value_at $times $values $end] - $final) > $band} {
        set last_out $end
    }
    if {$last_out eq ""} {
        set last_out $start
    }
    return [dict create final $final settle [expr {$last_out - $start}]]
}

# 20 to 80% slew rate of a step from the value at start to final.
proc measure::slew {times values start final} {
    set initial [value_at $times $values $start]
    set step [expr {$final - $initial}]
    if {$step == 0} {
        error "measure: no step after $start"
    }
    set edge [expr {$step > 0 ? "rise" : "fall"}]
    set low_time [first_crossing $times $values [expr {$initial + 0.2 * $step}] $edge $start]
    set high_time [first_crossing $times $values [expr {$initial + 0.8 * $step}] $edge $low_time]
    return [expr {0.6 * abs($step) / ($high_time - $low_time)}]
}

# Excursion past final in the direction of the step, never negative.
proc measure::overshoot {times values start end final} {
    set initial [value_at $times $values $start]
    lassign [extremes $times $values $start $end] low high
    if {$final >= $initial} {
        set excess [expr {$high - $final}]
    } else {
        set excess [expr {$final - $low}]
    }
    return [expr {$excess > 0 ? $excess : 0.0}]
}

# Largest move against the direction of a step (edge rise or fall)
# between from and to, never negative: for a fall, the largest
# v(t2) - v(t1) with t2 after t1.
proc measure::turnback {times values from to edge} {
    if {$edge ni {rise fall}} {
        error "measure: edge '$edge' is not rise or fall"
    }
    if {$to <= $from} {
        error "measure: empty window $from to $to"
    }
    set sign [expr {$edge eq "rise" ? -1.0 : 1.0}]
    set lowest [expr {$sign * [value_at $times $values $from]}]
    set largest 0.0
    set samples {}
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend samples $value
        }
    }
    lappend samples [value_at $times $values $to]
    foreach value $samples {
        set signed [expr {$sign * $value}]
        if {$signed - $lowest > $largest} {
            set largest [expr {$signed - $lowest}]
        }
        if {$signed < $lowest} {
            set lowest $signed
        }
    }
    return $largest
}

proc measure::count_rises {times values level from to} {
    return [llength [crossings $times $values $level rise $from $to]]
}

# REPORTING

proc measure::report {name value {format %.4g}} {
    if {![string is double -strict $value]} {
        error "measure: $name is '$value', not a number"
    }
    puts "$name = [format $format $value]"
}
