package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim trim.tcl]

# MODELLED OFFSETS

# Offset in volts of a buffer whose offset at mid-scale is offset_mid and
# that moves by step per code, lower for a higher code.
proc linear_buffer {offset_mid step code} {
    expr {$offset_mid - $step * ($code - 32)}
}

test search-positive {4 mV at mid-scale, 0.3 mV a code, trims to 45} -body {
    lindex [trim::search {linear_buffer 4e-3 0.3e-3}] 0
} -result 45

test search-negative {-4 mV at mid-scale trims below mid-scale, to 19} -body {
    lindex [trim::search {linear_buffer -4e-3 0.3e-3}] 0
} -result 19

test search-step-doubled {a step twice as large halves the distance from mid-scale} -body {
    lindex [trim::search {linear_buffer 4e-3 0.6e-3}] 0
} -result 39

test search-zero {no offset stays at mid-scale} -body {
    lindex [trim::search {linear_buffer 0.0 0.3e-3}] 0
} -result 32

test search-top {an offset past the range ends at the top code} -body {
    lindex [trim::search {linear_buffer 30e-3 0.3e-3}] 0
} -result 63

test search-bottom {an offset past the range ends at code 0} -body {
    lindex [trim::search {linear_buffer -30e-3 0.3e-3}] 0
} -result 0

test search-residual {the residual is that of the chosen code} -body {
    lassign [trim::search {linear_buffer 4e-3 0.3e-3}] code offset
    expr {abs($offset - [linear_buffer 4e-3 0.3e-3 $code]) < 1e-12}
} -result 1

test search-nearer-above {of two codes about the zero the nearer one wins when it is above} -body {
    lindex [trim::search {linear_buffer 4.2e-3 0.3e-3}] 0
} -result 46

# VOLTMETER READINGS

test reading-good {one reading in volts} -body {
    trim::parse_reading "tran done\ndvm_reading = 1.230000e-03\n"
} -result 1.230000e-03

test reading-garbled {a garbled reading fails} -body {
    trim::parse_reading "dvm_reading = 1.2.3e-03\n"
} -returnCodes error -match glob -result {*garbled*}

test reading-missing {no reading fails} -body {
    trim::parse_reading "tran done\n"
} -returnCodes error -match glob -result {*no voltmeter reading*}

test reading-twice {two readings fail} -body {
    trim::parse_reading "dvm_reading = 1e-3\ndvm_reading = 2e-3\n"
} -returnCodes error -match glob -result {*2 voltmeter readings*}

test reading-range {a reading of more than 1 V fails} -body {
    trim::parse_reading "dvm_reading = 1.5\n"
} -returnCodes error -match glob -result {*out of range*}

# ACCEPTANCE

test accept-inside {a code inside the range is kept} -body {
    list [trim::check_code 1] [trim::check_code 45] [trim::check_code 62]
} -result {1 45 62}

test accept-top {a search that ends at code 63 rejects the part} -body {
    trim::check_code 63
} -returnCodes error -match glob -result {*rejected*code 63*}

test accept-bottom {a search that ends at code 0 rejects the part} -body {
    trim::check_code 0
} -returnCodes error -match glob -result {*rejected*code 0*}

# STATIC ERROR

test static-worst-last {the largest magnitude wins when it is at 0.75 V} -body {
    trim::static_error {0.25 0.4e-3 0.5 0.1e-3 0.75 1.2e-3}
} -result 0.0012

test static-worst-first {the largest magnitude wins when it is at 0.25 V} -body {
    trim::static_error {0.25 1.2e-3 0.5 0.1e-3 0.75 0.4e-3}
} -result 0.0012

test static-worst-negative {a negative error larger than the positive ones sets the magnitude} -body {
    trim::static_error {0.25 -2.5e-3 0.5 0.1e-3 0.75 1.2e-3}
} -result 0.0025

test static-missing {a level without a reading fails} -body {
    trim::static_error {0.25 0.4e-3 0.75 1.2e-3}
} -returnCodes error -match glob -result {*no static error reading at 0.5 V*}

test static-garbled {a garbled reading fails} -body {
    trim::static_error {0.25 0.4e-3 0.5 0.1e-3 0.75 1.2.3e-3}
} -returnCodes error -match glob -result {*garbled*0.75 V*}

# NGSPICE OUTPUT

test output-warning {a recovered convergence warning is no failure} -body {
    trim::check_output "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\ndvm_reading = 1e-3\n" 32
} -result {}

test output-error {an error line fails} -body {
    trim::check_output "Error: no such vector vout\n" 32
} -returnCodes error -match glob -result {*no such vector*code 32}

test output-failed {a failed step fails} -body {
    trim::check_output "doAnalyses: TRAN:  Timestep too small\nsimulation(s) failed\n" 40
} -returnCodes error -match glob -result {*failed*code 40}

# PROCEDURE ON NGSPICE
# The case decks run through one signoff sim, each as a command bench of
# a configuration written here, so that ngspice starts with sign-off's
# start-up file. A case whose procedure fails exits 1 on purpose, so the
# run exits non-zero; each case's log is read instead.
set folder [file join $root build tests trim]
file delete -force $folder
file mkdir $folder
set config [file join $folder cases.toml]
set channel [open $config w]
puts $channel {kind = "models"
kit = "sky130"
name = "trim_cases"

[models]
no_liberty = "planted buffers for the trim procedure's tests"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[spice]
init = ["set num_threads=1"]}
set cases {planted beyond_top beyond_bottom no_output}
foreach name $cases {
    puts $channel "\n\[\[bench\]\]\nname = \"$name\""
    puts $channel "command = \"tclsh tests/trim_case.tcl tests/cases/trim_$name.spice\""
}
close $channel

set here [pwd]
cd $root
catch {exec signoff sim $config {*}$cases --corner tt --samples 0 \
           --out [file join $folder out] -j 2 2>@1} summary
cd $here

# Lines 'name = value' that the harness printed for one case
proc case_output {name} {
    global folder
    set log [file join $folder out spec $name tt command.log]
    if {![file exists $log]} {
        error "trim test: no log for $name"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set output [dict create]
    foreach {-> key value} [regexp -all -inline -line {^(\w+(?:\.\d+)?) = (.*)$} $text] {
        dict set output $key $value
    }
    return $output
}

test procedure-planted {the planted offset of the case deck trims to code 45} -body {
    set result [case_output planted]
    list [dict get $result code] \
        [expr {abs([dict get $result untrimmed] - 4e-3) < 2e-5}] \
        [expr {abs([dict get $result trimmed] - 0.1e-3) < 2e-5}]
} -result {45 1 1}

test procedure-static {the planted level error reads -0.4, 0.1 and 0.6 mV at 0.25, 0.5 and 0.75 V} -body {
    set result [case_output planted]
    set static [dict create 0.25 [dict get $result static_0.25] 0.5 [dict get $result static_0.5] \
                    0.75 [dict get $result static_0.75]]
    list [expr {abs([dict get $static 0.25] + 0.4e-3) < 2e-5}] \
        [expr {abs([dict get $static 0.5] - 0.1e-3) < 2e-5}] \
        [expr {abs([dict get $static 0.75] - 0.6e-3) < 2e-5}] \
        [expr {abs([trim::static_error $static] - 0.6e-3) < 2e-5}]
} -result {1 1 1 1}

test procedure-beyond-top {15 mV at mid-scale is beyond the range and the part is rejected} -body {
    dict get [case_output beyond_top] error
} -match glob -result {*rejected*code 63*}

test procedure-beyond-bottom {-15 mV at mid-scale ends the search at code 0 and the part is rejected} -body {
    dict get [case_output beyond_bottom] error
} -match glob -result {*rejected*code 0*}

test procedure-no-output {a deck without VOUT fails rather than reading zero} -body {
    dict get [case_output no_output] error
} -match glob -result {trim:*}

# START-UP FILE

test startup-missing {an ngspice session without sign-off's start-up file fails} -body {
    trim::check_startup trim.spice "Circuit: * okaslew trim at the tester\n"
} -returnCodes error -match glob -result {*without sign-off's start-up file*}

test startup-present {the kit's compatibility mode reported by ngspice passes} -body {
    trim::check_startup trim.spice "Note: Compatibility modes selected: hs a\n\nCircuit: * okaslew trim at the tester\n"
} -result {}

cleanupTests
