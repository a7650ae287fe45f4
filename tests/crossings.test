package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches crossings.tcl]

set folder [file join $root build tests crossings]
file delete -force $folder

proc plant {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# CROSSING CORNERS

test corners-config {the configuration lists the nine crossings} -body {
    set names [crossings::corners [file join $root benches crossings.toml]]
    list [llength $names] [lindex $names 0] [expr {"fs_hot_rc_low" in $names}]
} -result {9 ff_hot_1v62 1}

test corners-none {a configuration without corners fails} -body {
    plant [file join $folder empty.toml] "include = \"signoff/okaslew.toml\"\n"
    crossings::corners [file join $folder empty.toml]
} -returnCodes error -match glob -result {*no*corner*}

# FIGURES OF ONE RUN

test figures-log {figures from the run and the post script, a repeated one with every value} -body {
    plant [file join $folder one run.log] \
        "Doing analysis at TEMP = 27\npm_deg = 75.29\nugf                 =  1.2e+07\nugf = 1.4e+07\nNo. of Data Rows : 501\n"
    plant [file join $folder one post.log] "wake_ns = 310.3\n"
    crossings::read_figures [file join $folder one]
} -result {pm_deg 75.29 ugf {1.2e+07 1.4e+07} wake_ns 310.3}

test figures-failed-measure {a measure that failed once is missing, even if printed later} -body {
    plant [file join $folder failed run.log] \
        " meas ac f180 when loop_deg=-180 fall=1 failed!\nf180 = 3e8\nError: measure  tout  when(WHEN) : out of interval\npm_deg = 75\n"
    crossings::read_figures [file join $folder failed]
} -result {f180 failed tout failed pm_deg 75}

test figures-garbled {a value that is not a number is missing} -body {
    plant [file join $folder garbled run.log] "pm_deg = 7.5.2\n"
    crossings::read_figures [file join $folder garbled]
} -result {pm_deg failed}

test show-values {one value, a range in either order, and a failed measure} -body {
    list [crossings::show 75.29] [crossings::show {1.4e7 1.2e7}] [crossings::show {1.2e7 1.4e7}] \
        [crossings::show failed]
} -result {75.29 1.2e+07..1.4e+07 1.2e+07..1.4e+07 missing}

# FIGURES OF EVERY RUN

test collect-runs {a counted run gives its figures, a failed or absent one a fault} -body {
    plant [file join $folder out spec loop hot run.log] "pm_deg = 73.6\nugf_mhz = 14.3\n"
    plant [file join $folder out spec loop cold run.log] "pm_deg = 85.7\n"
    set log "loop hot: pm_deg=73.6, ugf_mhz=14.3\nloop cold: ngspice: Timestep too small; see x\n"
    lassign [crossings::collect $log [file join $folder out] {loop wake} {hot cold}] figures faults
    list $figures $faults
} -result {{loop {pm_deg {hot 73.6} ugf_mhz {hot 14.3}}} {{loop at cold: ngspice: Timestep too small; see x} {wake at hot: sign-off printed no line for this run} {wake at cold: sign-off printed no line for this run}}}

test collect-unlike {a figure that sign-off shows and the logs lack is a fault} -body {
    plant [file join $folder out spec loop warm run.log] "pm_deg = 80\n"
    lassign [crossings::collect "loop warm: pm_deg=80, gain_db=50\n" [file join $folder out] loop warm] figures faults
    set faults
} -result {{loop at warm: sign-off shows gain_db, which the logs lack}}

# TABLE

test table-complete {every figure at every crossing, nothing missing} -body {
    set figures {loop {pm_deg {hot 73.6 cold 85.7}}}
    lassign [crossings::table $figures loop {hot cold}] text missing
    list $missing [string trim $text]
} -result [list 0 "loop       hot  cold\npm_deg    73.6  85.7"]

test table-missing {a figure absent at one crossing is printed as missing} -body {
    set figures {loop {pm_deg {hot 73.6 cold 85.7} gain_db {cold 50}}}
    lassign [crossings::table $figures loop {hot cold}] text missing
    list $missing [lindex [split [string trim $text] "\n"] end]
} -result {1 {gain_db    missing       50}}

test table-required {a required figure that no crossing gives is a line of missing} -body {
    set figures {loop {ugf_mhz {hot 14.3}}}
    lassign [crossings::table $figures loop hot] text missing
    list $missing [lindex [split [string trim $text] "\n"] 1]
} -result {1 {pm_deg     missing}}

test table-empty {a bench without any figure fails} -body {
    crossings::table {} steps_short {hot cold}
} -result [list "\nsteps_short: no figure at any crossing" 1]

cleanupTests
