source [file join [file dirname [file normalize [info script]]] trim.tcl]

proc required {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "trim: $name is not set"
    }
    return $env($name)
}

proc write_deck {path root header netlist} {
    set channel [open $path w]
    puts $channel "* okaslew trim at the tester"
    # The netlist signoff hands over holds the leaves only. The levels
    # above are the project's SPICE, and the ADC load's clock inverters
    # are the kit's standard cells.
    global env
    if {![info exists env(PDK_ROOT)]} {
        close $channel
        error "trim: PDK_ROOT is not set"
    }
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    foreach file [list $header $netlist $cells \
                      [file join $root spice okaslew_buffer.spice] \
                      [file join $root benches adc_load.spice] \
                      [file join $root trim tester.spice]] {
        if {![file exists $file]} {
            close $channel
            error "trim: no file $file"
        }
        puts $channel ".include $file"
    }
    puts $channel ".end"
    close $channel
}

proc main {} {
    set root [pwd]
    set directory [required SIGNOFF_DIR]
    set deck [file join $directory trim.spice]
    write_deck $deck $root [required SIGNOFF_HEADER] [required SIGNOFF_NETLIST]

    set result [trim::run $deck [required SIGNOFF_VDD] [required SIGNOFF_TEMP]]
    set trimmed [expr {[dict get $result trimmed] * 1e3}]
    puts "vos_mv = [format %.4f [expr {abs($trimmed)}]]"
    puts "vos_signed_mv = [format %.4f $trimmed]"
    puts "vos_untrimmed_mv = [format %.4f [expr {[dict get $result untrimmed] * 1e3}]]"
    puts "vos_search_mv = [format %.4f [expr {[dict get $result search_offset] * 1e3}]]"
    puts "code = [dict get $result code]"

    set static [dict get $result static]
    puts "static_error_mv = [format %.4f [expr {[trim::static_error $static] * 1e3}]]"
    foreach level $trim::static_levels {
        set name static_error_[format %03d [expr {round($level * 100)}]]_mv
        puts "$name = [format %.4f [expr {[dict get $static $level] * 1e3}]]"
    }
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
