namespace eval trim {
    variable bits 6
    variable mid_code 32

    # A higher code steers more DAC current into X, which lowers VOUT - VIN.
    variable polarity -1

    # Tester voltmeter: 10 MOhm inputs, 1 us integration, 10 uV resolution
    variable settle_time 2e-6
    variable integration 1e-6
    variable resolution 1e-5

    variable search_vdd 1.8
    variable search_temp 27
    variable search_vin 0.5

    # Static error levels
    variable static_levels {0.25 0.5 0.75}
}

# VOLTMETER READING

# The reading is one line 'dvm_reading = VALUE' in volts; anything else
# where it should be is a fault of the tester, never a number.
proc trim::parse_reading {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*dvm_reading\s*=\s*(.*?)\s*$} $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "trim: no voltmeter reading"
    }
    if {[llength $found] > 1} {
        error "trim: [llength $found] voltmeter readings where one was expected"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        error "trim: garbled voltmeter reading '$value'"
    }
    if {abs($value) > 1.0} {
        error "trim: voltmeter reading $value V is out of range"
    }
    return $value
}

# SEARCH

# Successive approximation from the most significant bit: a bit stays
# set while the offset keeps the sign that more code reduces. The two
# codes either side of the sign change are then compared directly.
proc trim::search {measure} {
    variable bits
    variable polarity
    set top [expr {(1 << $bits) - 1}]

    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set offset [{*}$measure $trial]
        if {$offset * $polarity < 0} {
            set code $trial
        }
    }

    set best $code
    set best_offset [{*}$measure $code]
    if {$code < $top} {
        set above [expr {$code + 1}]
        set above_offset [{*}$measure $above]
        if {abs($above_offset) < abs($best_offset)} {
            set best $above
            set best_offset $above_offset
        }
    }
    return [list $best $best_offset]
}

# NGSPICE SESSION

# ngspice resolves the deck's relative paths from the current folder, so
# the session is opened from the deck's own folder.
# ngspice must start the way sign-off starts it: its start-up file sets
# the kit's compatibility mode, which ngspice reports as it reads the deck.
proc trim::open_session {deck} {
    set channel [open [list | ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line
    set session [dict create channel $channel count 0]
    if {[catch {check_startup $deck [send $session {}]} message]} {
        close_session $session
        error $message
    }
    return $session
}

proc trim::check_startup {deck output} {
    if {![string match "*Compatibility modes selected: hs*" $output]} {
        error "trim: ngspice read $deck without sign-off's start-up file\n$output"
    }
}

proc trim::close_session {session} {
    set channel [dict get $session channel]
    catch {puts $channel quit}
    catch {close $channel}
}

# Sends commands and returns what ngspice printed up to the marker.
proc trim::send {session commands} {
    set channel [dict get $session channel]
    set marker "trim_marker_[clock clicks]"
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker"
    flush $channel

    set output {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq $marker} {
            return $output
        }
        append output $line "\n"
    }
    error "trim: ngspice ended before answering\n$output"
}

# A warning that ngspice recovers from (gmin stepping giving way to
# source stepping) is not a failure, an error or a failed step is.
proc trim::check_output {output code} {
    foreach line [split $output "\n"] {
        if {[regexp {^\s*Warning:} $line]} {
            continue
        }
        if {[regexp {Error|error:|failed} $line]} {
            error "trim: ngspice reported '$line' at code $code"
        }
    }
}

# One voltmeter reading of VOUT - VIN at a code, supply, temperature and input level.
proc trim::read_offset {session_name code vdd temp vin} {
    upvar 1 $session_name session
    variable bits
    variable settle_time
    variable integration
    variable resolution

    dict incr session count
    set tag [dict get $session count]
    set commands {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend commands "alterparam b$bit=[expr {($code >> $bit) & 1}]"
    }
    set stop [expr {$settle_time + $integration}]
    lappend commands \
        "alterparam vdd=$vdd" \
        "alterparam vin=$vin" \
        reset \
        "option temp=$temp" \
        "tran 10n $stop 0 50n" \
        "meas tran dvm_out_$tag avg v(vout) from=$settle_time to=$stop" \
        "meas tran dvm_in_$tag avg v(vin) from=$settle_time to=$stop" \
        "let dvm_reading = floor((dvm_out_$tag - dvm_in_$tag) / $resolution + 0.5) * $resolution" \
        "print dvm_reading" \
        "destroy all"
    set output [send $session $commands]
    check_output $output $code
    return [parse_reading $output]
}

# ACCEPTANCE

# A search that ends at either end code may have run out of range, so
# the part is rejected rather than reported as trimmed.
proc trim::check_code {code} {
    variable bits
    set top [expr {(1 << $bits) - 1}]
    if {$code == 0 || $code == $top} {
        error "trim: part rejected, the search ended at code $code, so its offset may lie beyond the trim range"
    }
    return $code
}

# STATIC ERROR

# Largest magnitude of VOUT - VIN over the static levels, from a dict of
# level and reading in volts.
proc trim::static_error {readings} {
    variable static_levels
    set worst {}
    foreach level $static_levels {
        if {![dict exists $readings $level]} {
            error "trim: no static error reading at $level V"
        }
        set value [dict get $readings $level]
        if {![string is double -strict $value]} {
            error "trim: garbled static error reading '$value' at $level V"
        }
        if {$worst eq {} || abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return $worst
}

# PRODUCTION PROCEDURE

proc trim::measure_open {vdd temp vin code} {
    variable active
    return [read_offset active $code $vdd $temp $vin]
}

proc trim::run {deck corner_vdd corner_temp} {
    variable search_vdd
    variable search_temp
    variable search_vin
    variable static_levels
    variable mid_code
    variable active

    set here [pwd]
    cd [file dirname [file normalize $deck]]
    set active [open_session [file tail $deck]]
    try {
        lassign [search [list trim::measure_open $search_vdd $search_temp $search_vin]] code search_offset
        check_code $code
        set untrimmed [measure_open $corner_vdd $corner_temp $search_vin $mid_code]

        # The trimmed offset doubles as the static error at the search level
        set trimmed [measure_open $corner_vdd $corner_temp $search_vin $code]
        set static [dict create $search_vin $trimmed]
        foreach level $static_levels {
            if {![dict exists $static $level]} {
                dict set static $level [measure_open $corner_vdd $corner_temp $level $code]
            }
        }
    } finally {
        cd $here
        close_session $active
        unset active
    }
    return [dict create code $code search_offset $search_offset \
                untrimmed $untrimmed trimmed $trimmed static $static]
}
