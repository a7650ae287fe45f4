# Usage: tclsh benches/crossings.tcl ?-j CORES?

namespace eval crossings {
    variable config benches/crossings.toml
    variable out build/crossings
    variable benches {loop detector wake wake_step steps_short}

    # Figures that every run of a bench must give
    variable required {
        loop pm_deg
        detector {vsw_mv delay_ns release_ns}
        wake wake_ns
        wake_step {wake_step_ns wake_step_firings}
        steps_short settle_ns
    }
}

# CROSSING CORNERS
proc crossings::corners {config} {
    set channel [open $config]
    set text [read $channel]
    close $channel
    set names [dict values [regexp -all -inline {\[\[corner\]\]\s*\nname = "(\w+)"} $text]]
    if {[llength $names] == 0} {
        error "crossings: no \[\[corner\]\] in $config"
    }
    return $names
}

# FIGURES
# signoff sim prints each run's figures on one line, 'BENCH CORNER:
# name=value, ...', with a range where a name was printed more than once.
proc crossings::figures {log bench crossing} {
    if {![regexp -line "^$bench $crossing: (.*)\$" $log -> text]} {
        error "crossings: no line for $bench at $crossing"
    }
    set values [dict create]
    foreach item [split $text ","] {
        set item [string trim $item]
        if {[regexp {^and \d+ more$} $item]} {
            error "crossings: $bench at $crossing prints more figures than signoff shows"
        }
        if {![regexp {^(\w+)=(\S+)$} $item -> name value]} {
            error "crossings: $bench at $crossing: '$item' is not a figure"
        }
        foreach part [split [string map {.. " "} $value]] {
            if {![string is double -strict $part]} {
                error "crossings: $bench at $crossing: $name is '$value'"
            }
        }
        dict set values $name $value
    }
    return $values
}

# TABLE
# One block a bench, a line a figure and a column a crossing. A run with
# no figures shows as missing, and the table's caller fails.
proc crossings::table {log benches crossings} {
    variable required
    set lines {}
    set faults {}
    foreach bench $benches {
        set figures [dict create]
        set names {}
        foreach crossing $crossings {
            if {[catch {figures $log $bench $crossing} values]} {
                lappend faults $values
                continue
            }
            foreach name [dict get $required $bench] {
                if {![dict exists $values $name]} {
                    lappend faults "crossings: $bench at $crossing gives no $name"
                }
            }
            dict for {name value} $values {
                if {$name ni $names} {
                    lappend names $name
                }
                dict set figures $name $crossing $value
            }
        }
        set rows [list [list $bench {*}$crossings]]
        foreach name $names {
            lappend rows [list $name {*}[lmap crossing $crossings {
                expr {[dict exists $figures $name $crossing] ? [dict get $figures $name $crossing] : "missing"}
            }]]
        }

        # Ranges and the steps deck's case names run past the usual
        # columns, so a block widens to its longest entry.
        set name_width 30
        set cell_width 16
        foreach row $rows {
            set name_width [expr {max($name_width, [string length [lindex $row 0]] + 2)}]
            foreach cell [lrange $row 1 end] {
                set cell_width [expr {max($cell_width, [string length $cell] + 2)}]
            }
        }
        lappend lines ""
        foreach row $rows {
            lappend lines [format %-*s $name_width [lindex $row 0]][join [lmap cell [lrange $row 1 end] {
                format %-*s $cell_width $cell
            }] ""]
        }
    }
    return [list [join $lines "\n"] $faults]
}

proc crossings::main {arguments} {
    variable config
    variable out
    variable benches

    set cores 2
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-j"} {
        set cores [lindex $arguments 1]
    } elseif {[llength $arguments] != 0} {
        error "usage: tclsh benches/crossings.tcl ?-j CORES?"
    }
    set crossings [corners $config]

    # signoff exits non-zero when a row is not met there, so the table,
    # not its exit code, says what is missing.
    puts "signoff sim $config [join $benches] at [join $crossings {, }]"
    catch {exec signoff sim $config {*}$benches --corner [join $crossings ,] --samples 0 \
               --out $out -j $cores 2>@1} log
    file mkdir build
    set channel [open build/crossings.log w]
    puts $channel $log
    close $channel

    lassign [table $log $benches $crossings] text faults
    puts $text
    puts ""
    foreach line [split $log "\n"] {
        if {[string match "row *" $line]} {
            puts $line
        }
    }
    foreach fault $faults {
        puts "failed: $fault"
    }
    return [expr {[llength $faults] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {crossings::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
