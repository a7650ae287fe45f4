# Runs the loop bench at the crossings outside the locked corners and
# prints its headroom margins and phase margin for each.
# Usage: tclsh benches/crossings.tcl ?OUTDIR?

set root [file dirname [file dirname [file normalize [info script]]]]
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set out [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : [file join $root build crossings]}]

# name process vdd temp res/cap
set crossings {
    fs_hot_low        fs 1.62  85 high
    fs_hot_high       fs 1.98  85 high
    sf_hot_low        sf 1.62  85 low
    fs_cold_low       fs 1.62 -40 high
    sf_cold_low       sf 1.62 -40 high
    ff_hot_low        ff 1.62  85 low
    ff_cold_high      ff 1.98 -40 low
    ff_hot_rc_high    ff 1.98  85 high
    ss_cold_rc_low    ss 1.62 -40 low
    ss_hot_rc_low     ss 1.62  85 low
}

proc header {kit process vdd temp rescap} {
    set lines [list "* loop bench at $process, $vdd V, $temp C" \
                   ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach file [list continuous/parameters_fet_$process.spice \
                      continuous/parameters_res_$rescap.spice \
                      continuous/parameters_cap_$rescap.spice \
                      continuous/models_global.spice continuous/models_fet.spice \
                      continuous/models_bjt.spice continuous/models_diodes.spice \
                      continuous/models_resistors.spice continuous/models_capacitors.spice \
                      corners/$process.spice corners/$process/specialized_cells.spice \
                      rescap/res_${rescap}__cap_${rescap}.spice \
                      rescap/res_${rescap}__cap_${rescap}__lin.spice] {
        lappend lines ".include [file join $kit $file]"
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"
    return [join $lines "\n"]
}

set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set figures {pair_vsd_cm025_mv tail_vsd_cm025_mv pair_vsd_cm075_mv tail_vsd_cm075_mv pm_deg ugf_mhz}
puts [format "%-14s %s" crossing [join $figures "  "]]
set status 0
foreach {name process vdd temp rescap} $crossings {
    set directory [file join $out $name]
    file mkdir $directory
    set deck [file join $directory loop.spice]
    set channel [open $deck w]
    puts $channel [header $kit $process $vdd $temp $rescap]
    puts $channel ".include $cells"
    foreach leaf {ota slew_detector slew_boost bias trimdac} {
        puts $channel ".include [file join $root build xschem $leaf.spice]"
    }
    set source [open [file join $root benches loop.spice] r]
    set body [read $source]
    close $source
    # The bench's own includes are relative to benches/
    set benches [file join $root benches]
    regsub -all -line {^\.include (\S+)$} $body ".include $benches/\\1" body
    puts $channel [join [lrange [split $body "\n"] 1 end] "\n"]
    close $channel

    if {[catch {exec ngspice -b $deck 2>@1} log]} {
        set log $log
    }
    set row {}
    foreach figure $figures {
        if {[regexp -line "^$figure = (\\S+)" $log -> value] && [string is double -strict $value]} {
            lappend row [format %.1f $value]
        } else {
            lappend row missing
            set status 1
        }
    }
    puts [format "%-14s %s" $name [join $row "  "]]
}
exit $status
