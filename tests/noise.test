package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches noise.tcl]

proc case {name} {
    global root
    return [file join $root tests cases $name]
}

# KNOWN TOTALS

# Body 4 uV and head 3 uV give 5 uV, their sub-generators are not counted again
test noise-poly-sum {body and head of the poly resistor add in quadrature} -body {
    lassign [noise::poly_contribution [noise::read_totals [case noise_good.txt]]] poly segments
    list [expr {abs($poly - 5e-6) < 1e-12}] $segments
} -result {1 2}

test noise-report {the report prints the total and the poly share in uV} -body {
    noise::report [case noise_good.txt]
} -output "noise_uv = 10\npoly_noise_uv = 5\npoly_segments = 2\npoly_noise_present = 1\n"

test noise-no-poly {a run with no poly resistor reads absent} -body {
    noise::report [case noise_no_poly.txt]
} -output "noise_uv = 10\npoly_noise_uv = 0\npoly_segments = 0\npoly_noise_present = 0\n"

# BAD TOTALS

test noise-nan {a contribution that reads nan fails} -body {
    noise::read_totals [case noise_nan.txt]
} -returnCodes error -match glob -result {*not a finite number}

test noise-negative {a negative contribution fails} -body {
    noise::read_totals [case noise_negative.txt]
} -returnCodes error -match glob -result {*negative noise}

test noise-garbled {a line without its equals sign fails} -body {
    noise::read_totals [case noise_garbled.txt]
} -returnCodes error -match glob -result {*line 10 is not*}

test noise-missing {a missing file fails} -body {
    noise::read_totals [case noise_absent.txt]
} -returnCodes error -match glob -result {noise: no totals at *}

cleanupTests
