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

# PROCEDURE ON NGSPICE

test procedure-planted {the planted offset of the case deck trims to code 45} -body {
    set result [trim::run [file join $root tests cases trim_planted.spice] 1.8 27]
    list [dict get $result code] \
        [expr {abs([dict get $result untrimmed] - 4e-3) < 2e-5}] \
        [expr {abs([dict get $result trimmed] - 0.1e-3) < 2e-5}]
} -result {45 1 1}

test procedure-no-output {a deck without VOUT fails rather than reading zero} -body {
    trim::run [file join $root tests cases trim_no_output.spice] 1.8 27
} -returnCodes error -match glob -result {trim:*}

cleanupTests
