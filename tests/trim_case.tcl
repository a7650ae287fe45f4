# Runs the trim procedure on one case deck of tests/cases, as a command
# bench of the configuration that tests/trim.test writes, so that ngspice
# starts with sign-off's start-up file.
# Usage: tclsh tests/trim_case.tcl DECK
# Prints the code, the offsets and the static errors in volts, or the
# procedure's error and exits 1.
source [file join [file dirname [file dirname [file normalize [info script]]]] trim trim.tcl]

proc main {deck} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "trim case: SIGNOFF_DIR is not set; run through signoff sim"
    }
    # The deck is copied into the run's folder, where the trim bench's own
    # deck lies, and read from there.
    set copy [file join $env(SIGNOFF_DIR) [file tail $deck]]
    file copy -force $deck $copy
    set result [trim::run $copy 1.8 27]
    puts "code = [dict get $result code]"
    puts "untrimmed = [dict get $result untrimmed]"
    puts "trimmed = [dict get $result trimmed]"
    dict for {level error} [dict get $result static] {
        puts "static_$level = $error"
    }
}

if {[catch {main [lindex $argv 0]} message]} {
    puts "error = $message"
    exit 1
}
