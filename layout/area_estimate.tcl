# Estimates the macro's area before bias and trim DAC are drawn. Every
# schematic device of theirs is generated as the core's devices are (one
# kit cell with its own guard ring, a bank as one device of all its
# fingers), and the sum of their cells is scaled by the drawn core's
# ratio of area to the sum of its own cells, which covers its routing.
snap internal
drc off
set unit 0.005                                   ;# um per internal unit

# NETLIST DEVICES
proc netlist_devices {path} {
    set channel [open $path r]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set devices {}
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^x\S*\s.*sky130_fd_pr__(\w+)\s} $line -> kind]} {
            continue
        }
        if {![string match *fet* $kind]} {
            error "area: $path has a device of kind $kind that the estimate does not generate"
        }
        foreach name {W L nf mult} {
            if {![regexp "\\m$name=(\[0-9.e+-\]+)" $line -> value($name)]} {
                set value($name) 1
            }
        }
        lappend devices [list $kind [expr {double($value(W)) / $value(nf)}] $value(L) \
                             [expr {int($value(nf) * $value(mult))}]]
    }
    if {[llength $devices] == 0} {
        error "area: no devices in $path"
    }
    return $devices
}

# CORE
path search [concat ../layout [path search]]
load okaslew_core
select top cell
lassign [box values] x1 y1 x2 y2
set core_width [expr {($x2 - $x1) * $unit}]
set core_height [expr {($y2 - $y1) * $unit}]
set core_area [expr {$core_width * $core_height}]

set channel [open ../layout/okaslew_core.mag r]
set core_cells 0.0
set uses 0
foreach line [split [read $channel] "\n"] {
    if {[string match "use *" $line]} {
        set in_use 1
        incr uses
    } elseif {[info exists in_use] && [regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
        set core_cells [expr {$core_cells + ($x2 - $x1) * ($y2 - $y1) * $unit * $unit}]
        unset in_use
    }
}
close $channel
if {$uses == 0} {
    error "area: okaslew_core.mag has no cells"
}
set factor [expr {$core_area / $core_cells}]

# BIAS AND TRIM DAC
cellname rename (UNNAMED) area_estimate
load area_estimate
set count 0
foreach block {bias trimdac} {
    set cells($block) 0.0
    foreach device [netlist_devices ../xschem/$block.spice] {
        lassign $device kind w l nf
        set name estimate_[incr count]
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf guard 1 viagb 100
        select cell $name
        if {[lindex [what -list] 2] eq ""} {
            error "area: no cell was generated for $device"
        }
        lassign [box values] x1 y1 x2 y2
        set cells($block) [expr {$cells($block) + ($x2 - $x1) * ($y2 - $y1) * $unit * $unit}]

        # Identical cells can't share a place, so each one goes once measured
        delete
    }
}

set estimate [expr {$core_area + $factor * ($cells(bias) + $cells(trimdac))}]
puts "core_area_um2 = [format %.0f $core_area] ([format %.1f $core_width] um by [format %.1f $core_height] um)"
puts "core_cells_um2 = [format %.0f $core_cells] ($uses cells)"
puts "routing_factor = [format %.2f $factor]"
puts "bias_cells_um2 = [format %.0f $cells(bias)]"
puts "trimdac_cells_um2 = [format %.0f $cells(trimdac)]"
puts "macro_area_estimate_um2 = [format %.0f $estimate]"
quit -noprompt
