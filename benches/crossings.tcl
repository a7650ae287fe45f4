# Usage: tclsh benches/crossings.tcl ?-j CORES?

namespace eval crossings {
    variable config benches/crossings.toml
    variable out build/crossings
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}

    # Figures every run of a bench must give, besides all others it prints
    variable required {loop {pm_deg} detector {vsw_mv delay_ns release_ns} wake {wake_ns} steps_short {}}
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

# FIGURES OF ONE RUN
# Read from the run's logs as sign-off reads them: every 'name = number'
# counts, and a name whose measure failed even once is missing.
proc crossings::read_figures {folder} {
    variable number
    set values [dict create]
    foreach file {run.log post.log} {
        set path [file join $folder $file]
        if {![file exists $path]} {
            continue
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach line [split $text "\n"] {
            if {[regexp -nocase {^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)} $line -> first second]} {
                dict set values [string tolower "$first$second"] failed
                continue
            }
            if {![regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name value rest]
                || [string trim $rest] eq "bytes."} {
                continue
            }
            set name [string tolower $name]
            if {![regexp "^($number)(,-?0\\.0*e\\+00)?$" $value -> value]} {
                dict set values $name failed
            } elseif {![dict exists $values $name] || [dict get $values $name] ne "failed"} {
                dict lappend values $name $value
            }
        }
    }
    return $values
}

# A run that printed one name several times shows the range
proc crossings::show {values} {
    if {$values eq "failed"} {
        return missing
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low == $high} {
        return [format %.5g $low]
    }
    return [format %.5g..%.5g $low $high]
}

# FIGURES OF EVERY RUN
# spec/values.csv holds only the values of rows, and sign-off's line for
# a run shows at most 30 figures. So that line only says whether the run
# counted, and its figures come from the run's folder under out.
proc crossings::collect {log out benches crossings} {
    set figures [dict create]
    set faults {}
    foreach bench $benches {
        foreach crossing $crossings {
            if {![regexp -line "^$bench $crossing: (.*)\$" $log -> text]} {
                lappend faults "$bench at $crossing: sign-off printed no line for this run"
                continue
            }
            if {![regexp {^\w+=} $text]} {
                lappend faults "$bench at $crossing: $text"
                continue
            }
            set values [read_figures [file join $out spec $bench $crossing]]
            foreach {-> name} [regexp -all -inline {(?:^|, )(\w+)=} $text] {
                if {![dict exists $values $name]} {
                    lappend faults "$bench at $crossing: sign-off shows $name, which the logs lack"
                }
            }
            dict for {name value} $values {
                dict set figures $bench $name $crossing [show $value]
            }
        }
    }
    return [list $figures $faults]
}

# TABLE
# One block a bench, a line a figure and a column a crossing. Returns the
# text and whether any figure is missing.
proc crossings::table {figures benches crossings} {
    variable required
    set lines {}
    set missing 0
    foreach bench $benches {
        set names {}
        if {[dict exists $required $bench]} {
            set names [dict get $required $bench]
        }
        if {[dict exists $figures $bench]} {
            foreach name [dict keys [dict get $figures $bench]] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
        lappend lines ""
        if {[llength $names] == 0} {
            lappend lines "$bench: no figure at any crossing"
            set missing 1
            continue
        }

        set first [expr {[tcl::mathfunc::max {*}[lmap name [list $bench {*}$names] {string length $name}]] + 2}]
        set width [expr {[tcl::mathfunc::max {*}[lmap crossing $crossings {string length $crossing}]] + 2}]
        set cells {}
        foreach name $names {
            foreach crossing $crossings {
                set value missing
                if {[dict exists $figures $bench $name $crossing]} {
                    set value [dict get $figures $bench $name $crossing]
                }
                if {$value eq "missing"} {
                    set missing 1
                }
                dict set cells $name $crossing $value
                set width [expr {max($width, [string length $value] + 2)}]
            }
        }
        lappend lines [format "%-${first}s" $bench][join [lmap crossing $crossings {format "%${width}s" $crossing}] ""]
        foreach name $names {
            lappend lines [format "%-${first}s" $name][join [lmap crossing $crossings {format "%${width}s" [dict get $cells $name $crossing]}] ""]
        }
    }
    return [list [join $lines "\n"] $missing]
}

proc crossings::main {arguments} {
    variable config
    variable out

    set cores 2
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-j" && [string is integer -strict [lindex $arguments 1]]} {
        set cores [lindex $arguments 1]
    } elseif {[llength $arguments] != 0} {
        error "usage: tclsh benches/crossings.tcl ?-j CORES?"
    }
    set crossings [corners $config]
    set benches {loop detector wake}
    if {[file exists benches/steps.spice]} {
        lappend benches steps_short
    } else {
        puts "note: benches/steps.spice is not there yet, so steps_short is left out"
    }

    # signoff exits non-zero when a run fails or a row is not met, so the
    # table, not its exit code, says what is missing.
    puts "signoff sim $config [join $benches] at [join $crossings {, }]"
    catch {exec signoff sim $config {*}$benches --corner [join $crossings ,] --samples 0 \
               --out $out -j $cores 2>@1} log
    file mkdir build
    set channel [open build/crossings.log w]
    puts $channel $log
    close $channel

    lassign [collect $log $out $benches $crossings] figures faults
    lassign [table $figures $benches $crossings] text missing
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
    return [expr {$missing || [llength $faults] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {crossings::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
