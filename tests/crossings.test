package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches crossings.tcl]

set folder [file join $root build tests crossings]
file delete -force $folder
file mkdir $folder

# CROSSING CORNERS

test corners-config {the configuration lists the nine crossings} -body {
    set names [crossings::corners [file join $root benches crossings.toml]]
    list [llength $names] [lindex $names 0] [expr {"fs_hot_rc_low" in $names}]
} -result {9 ff_hot_1v62 1}

test corners-none {a configuration without corners fails} -body {
    set path [file join $folder empty.toml]
    set channel [open $path w]
    puts $channel "include = \"signoff/okaslew.toml\""
    close $channel
    crossings::corners $path
} -returnCodes error -match glob -result {*no*corner*}

# BENCHES

test benches-required {every bench of the run has its required figures} -body {
    expr {[lsort $crossings::benches] eq [lsort [dict keys $crossings::required]]}
} -result 1

# FIGURES OF ONE RUN

test figures-line {figures of a run, a range kept as printed} -body {
    crossings::figures "x\nloop hot: pm_deg=73.6, ugf=1.2e+07..1.4e+07\nrow phase_margin\n" loop hot
} -result {pm_deg 73.6 ugf 1.2e+07..1.4e+07}

test figures-other-corner {the line of another crossing is not taken} -body {
    crossings::figures "loop hot_low: pm_deg=73.6\n" loop hot
} -returnCodes error -match glob -result {*no line for loop at hot}

test figures-failed-run {a run that printed an error in place of figures fails} -body {
    crossings::figures "loop cold: ngspice: Timestep too small; see x\n" loop cold
} -returnCodes error -match glob -result {*is not a figure}

test figures-garbled {a value that is not a number fails} -body {
    crossings::figures "loop hot: pm_deg=7.5.2\n" loop hot
} -returnCodes error -match glob -result {*pm_deg is '7.5.2'}

test figures-cut {a line that signoff cut short fails} -body {
    crossings::figures "loop hot: pm_deg=73.6 and 2 more\n" loop hot
} -returnCodes error -match glob -result {*is not a figure}

# TABLE

test table-complete {every figure at every crossing, no fault} -body {
    set log "loop hot: pm_deg=73.6\nloop cold: pm_deg=85.7\n"
    lassign [crossings::table $log loop {hot cold}] text faults
    list $faults [lindex [split [string trim $text] "\n"] end]
} -result [list {} [string trimright [format %-30s%-16s%-16s pm_deg 73.6 85.7]]]

test table-missing-figure {a figure absent at one crossing shows as missing, a required one fails} -body {
    set log "loop hot: pm_deg=73.6, gain_db=50\nloop cold: gain_db=49\n"
    lassign [crossings::table $log loop {hot cold}] text faults
    list $faults [lindex [split [string trim $text] "\n"] 1]
} -result [list {{crossings: loop at cold gives no pm_deg}} [format %-30s%-16s%-16s pm_deg 73.6 missing]]

test table-wake-step-firings {a wake_step run without its firings fails} -body {
    set log "wake_step hot: wake_step_ns=86.2, wake_step_firings=0\nwake_step cold: wake_step_ns=112.5, wake_step_overshoot_mv=4.1\n"
    lassign [crossings::table $log wake_step {hot cold}] text faults
    list $faults [lindex [split [string trim $text] "\n"] end]
} -result [list {{crossings: wake_step at cold gives no wake_step_firings}} \
               [string trimright [format %-30s%-16s%-16s wake_step_overshoot_mv missing 4.1]]]

test table-wide-cells {a range wider than a column widens its block} -body {
    set log "loop hot: ugf=1.205e+07..1.2837e+07\nloop cold: ugf=1.6737e+07..1.741e+07\n"
    lassign [crossings::table $log loop {hot cold}] text faults
    lindex [split [string trim $text] "\n"] end
} -result [string trimright [format %-30s%-23s%-23s ugf 1.205e+07..1.2837e+07 1.6737e+07..1.741e+07]]

test table-missing-run {a crossing without a line is a fault} -body {
    lassign [crossings::table "wake hot: wake_ns=310\n" wake {hot cold}] text faults
    set faults
} -result {{crossings: no line for wake at cold}}

cleanupTests
