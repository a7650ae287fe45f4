source [file join [file dirname [info script]] measure.tcl]

# From the PD release to the last time VOUT is more than 1 mV from its
# final value.
proc wake_time {table} {
    set time [measure::column $table time]
    set pd [measure::column $table pd]
    set vout [measure::column $table vout]

    set end [lindex $time end]
    lassign [measure::extremes $time $pd 0 $end] pd_low pd_high
    set half [expr {0.5 * ($pd_low + $pd_high)}]
    set release [measure::first_crossing $time $pd $half fall 0]
    set result [measure::settling $time $vout $release $end 1e-3]
    dict set result release $release
    dict set result half $half
    return $result
}

proc wake_report {path} {
    set table [measure::read_table $path]
    set time [measure::column $table time]
    set up [measure::column $table up]
    set dn [measure::column $table dn]

    set result [wake_time $table]
    set release [dict get $result release]
    set half [dict get $result half]
    set end [lindex $time end]
    measure::report wake_ns [expr {[dict get $result settle] * 1e9}]
    measure::report wake_final_v [dict get $result final]
    measure::report wake_up_firings [measure::count_rises $time $up $half $release $end] %d
    measure::report wake_dn_firings [measure::count_rises $time $dn $half $release $end] %d
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {wake_report [file join $directory wake.dat]} message]} {
        puts stderr $message
        exit 1
    }
}
