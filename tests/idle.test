package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# PLANTED DETECTORS

# The idle bench's own text runs on an amplifier whose two detectors are
# ramps that cross half the supply exactly at the planted thresholds.
# A threshold beyond the sweep never fires.
set planted {
.subckt planted_detector vdd vss inp inn fire fire_b threshold=0.15
bfire fire vss v = {vdd} * min(max((v(inp) - v(inn) - threshold + 0.01) / 0.02, 0), 1)
bfire_b fire_b vss v = {vdd} - v(fire)
.ends planted_detector

.subckt planted_core vdd vss inp inn
xrise vdd vss inp inn up up_b planted_detector threshold=RISE
xfall vdd vss inn inp dn dn_b planted_detector threshold=FALL
.ends planted_core

.subckt okaslew_amp vdd vss ibias pd trim5 trim4 trim3 trim2 trim1 trim0 inp inn out x
xcore vdd vss inp inn planted_core
rout out vss 1meg
.ends okaslew_amp

.subckt adc_load vdd vss out clk sample
rload out vss 1meg
.ends adc_load
}

# name rise fall, in volts
set cases {
    rise_higher 0.15 0.12
    fall_higher 0.12 0.15
    no_fall     0.15 0.6
    no_rise     0.6  0.15
}

proc planted_deck {path rise fall} {
    global root planted
    set channel [open [file join $root benches idle.spice]]
    set lines [split [read $channel] "\n"]
    close $channel

    set deck [list "* idle bench, planted detectors at $rise and $fall V"]
    lappend deck [string map [list RISE $rise FALL $fall] $planted]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            if {[string match *okaslew_amp* $file] || [string match *okaslew_core* $file] || [string match *adc_load* $file]} {
                continue
            }
            set line ".include [file join $root benches $file]"
        }
        lappend deck $line
    }
    set channel [open $path w]
    puts $channel [join $deck "\n"]
    close $channel
}

# One sign-off run covers every case. It exits non-zero, because the
# cases without a threshold fail on purpose.
set folder [file join $root build tests idle]
file delete -force $folder
file mkdir $folder
set config [file join $folder planted.toml]
set channel [open $config w]
puts $channel {kind = "models"
kit = "sky130"
name = "idle_planted"

[models]
no_liberty = "planted detectors for the idle bench's tests"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[spice]
init = ["set num_threads=1"]}
set benches {}
foreach {name rise fall} $cases {
    lappend benches $name
    planted_deck [file join $folder $name.spice] $rise $fall
    puts $channel "\n\[\[bench\]\]\nname = \"$name\"\ndeck = \"build/tests/idle/$name.spice\""
}
close $channel

set here [pwd]
cd $root
catch {exec signoff sim $config {*}$benches --corner tt --samples 0 \
           --out [file join $folder out] -j 2 2>@1} summary
cd $here

# Figures 'name = value' that the bench printed in one case
proc printed {name} {
    global folder
    set log [file join $folder out spec $name tt run.log]
    if {![file exists $log]} {
        error "idle test: no log for $name"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set figures {}
    foreach {-> figure value} [regexp -all -inline -line {^(vsw_\w+_mv) = (\S+)$} $text] {
        dict set figures $figure $value
    }
    return $figures
}

proc near {value expected} {
    expr {abs($value - $expected) < 0.5}
}

# THRESHOLDS

test thresholds-rise-higher {150 and 120 mV read as planted, the lower from the falling side} -body {
    set figures [printed rise_higher]
    list [near [dict get $figures vsw_rise_mv] 150] [near [dict get $figures vsw_fall_mv] 120] \
        [near [dict get $figures vsw_min_mv] 120]
} -result {1 1 1}

test thresholds-fall-higher {120 and 150 mV read as planted, the lower from the rising side} -body {
    set figures [printed fall_higher]
    list [near [dict get $figures vsw_rise_mv] 120] [near [dict get $figures vsw_fall_mv] 150] \
        [near [dict get $figures vsw_min_mv] 120]
} -result {1 1 1}

test thresholds-no-fall {a falling detector that never fires leaves no fall or lowest threshold} -body {
    lsort [dict keys [printed no_fall]]
} -result {vsw_rise_mv}

test thresholds-no-rise {a rising detector that never fires leaves no rise or lowest threshold} -body {
    lsort [dict keys [printed no_rise]]
} -result {vsw_fall_mv}

test thresholds-signoff-fails {sign-off fails the cases with a missing threshold} -body {
    list [regexp -line {^no_fall tt: .*found nothing} $summary] \
        [regexp -line {^no_rise tt: .*found nothing} $summary]
} -result {1 1}

cleanupTests
