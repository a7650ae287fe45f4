namespace eval noise {
    namespace export *
}

# INTEGRATED TOTALS

# Reads the lines 'name = value' that ngspice prints for the integrated
# noise plot. A value that is not a finite number, or is negative, fails
# the read, because the kit has devices whose thermal noise comes out
# negative and would then lower the total without a trace.
proc noise::read_totals {path} {
    if {![file exists $path]} {
        error "noise: no totals at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set totals [dict create]
    set row 0
    foreach line [split [string trim $text] "\n"] {
        incr row
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "noise: $path line $row is not 'name = value'"
        }
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "noise: $name reads '$value', not a finite number"
        }
        if {$value < 0} {
            error "noise: $name reads $value, a negative noise"
        }
        dict set totals $name $value
    }
    if {![dict exists $totals onoise_total]} {
        error "noise: $path has no onoise_total"
    }
    return $totals
}

# Root-sum-square of the kit's poly resistor segments (body and head of
# every res_high_po) in the output noise.
proc noise::poly_contribution {totals} {
    set sum 0.0
    set segments 0
    dict for {name value} $totals {
        if {[regexp {^onoise_total_r\..*\.(rbody|rhead)$} $name]} {
            set sum [expr {$sum + $value * $value}]
            incr segments
        }
    }
    return [list [expr {sqrt($sum)}] $segments]
}

proc noise::report {path} {
    set totals [read_totals $path]
    set total [dict get $totals onoise_total]
    lassign [poly_contribution $totals] poly segments
    if {$poly > $total} {
        error "noise: poly resistors give $poly V, more than the total $total V"
    }
    puts "noise_uv = [format %.4g [expr {$total * 1e6}]]"
    puts "poly_noise_uv = [format %.4g [expr {$poly * 1e6}]]"
    puts "poly_segments = $segments"
    puts "poly_noise_present = [expr {$segments > 0 && $poly > 0 ? 1 : 0}]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {noise::report [file join $directory noise_totals.txt]} message]} {
        puts stderr $message
        exit 1
    }
}
