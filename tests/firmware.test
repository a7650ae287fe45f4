package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches firmware.tcl]

test channels-fixed {the channel sequence is the same on every run and stays in range} -body {
    set first [firmware::channels 100 20261225]
    set again [firmware::channels 100 20261225]
    set inside 1
    foreach level $first {
        if {$level < 0.25 || $level > 0.75} {
            set inside 0
        }
    }
    list [expr {$first eq $again}] $inside [expr {[llength [lsort -unique $first]] > 90}]
} -result {1 1 1}

test channels-seed {another seed gives other channels} -body {
    expr {[firmware::channels 10 1] ne [firmware::channels 10 2]}
} -result 1

test deck-timing {each conversion releases PD, samples 1.7 us later and sleeps} -body {
    set deck [firmware::deck {/h.spice} /card.spice [firmware::channels 100 1] 1.8]
    list [regexp {meas tran out_0 find v\(vout\) at=5\.698000e-06} $deck] \
        [regexp {meas tran held_99 find v\(sample\) at=4\.018000e-04} $deck] \
        [regexp {tran 0\.1n 4\.040000e-04 0 0\.5n} $deck] \
        [llength [regexp -all -inline {meas tran out_} $deck]]
} -result {1 1 1 100}

test deck-channel-moves-asleep {the input moves while PD is high} -body {
    set deck [firmware::deck {/h.spice} /card.spice {0.3 0.6} 1.8]
    # conversion 0 starts at 4 us and sleeps at 6.2 us; the move is at 7 us
    list [regexp {\+ 7\.000000000e-06 0\.3\n\+ 7\.001000000e-06 0\.6} $deck] \
        [regexp {\+ 6\.201000000e-06 1\.8} $deck]
} -result {1 1}

test deck-channel-moves-awake {one conversion's input moves 300 ns after its PD edge} -body {
    set levels [firmware::channels 100 20261225]
    set deck [firmware::deck {/h.spice} /card.spice $levels 1.8]
    # conversion 26 starts at 108 us
    list [regexp {\+ 1\.083000000e-04 0\.2516\n\+ 1\.083010000e-04 0\.6440} $deck] \
        [regexp {\+ 1\.070000000e-04 0\.2516} $deck]
} -result {1 0}
cleanupTests
