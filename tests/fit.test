package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fit.tcl]

set ut 0.02569

proc near {value wanted tolerance} {
    return [expr {abs($value - $wanted) <= $tolerance * abs($wanted)}]
}

# three points of a known device
proc points {vt slope spec drop voltages} {
    global ut
    set result {}
    foreach v $voltages {
        lappend result [list $v [ekv $v $vt $slope $spec $ut $drop]]
    }
    return $result
}

test fit-saturated {a device in saturation comes back} -body {
    lassign [fit_ekv [points 0.58 1.34 2.1e-4 1e3 {0.55 0.68 0.92}] $ut] vt slope spec
    list [near $vt 0.58 0.002] [near $slope 1.34 0.002] [near $spec 2.1e-4 0.01]
} -result {1 1 1}

test fit-low-drop {a pass device at 0.3 V drop comes back with the reverse term} -body {
    lassign [fit_ekv [points 0.62 1.4 1.5e-4 0.3 {0.6 0.75 1.0}] $ut 0.3] vt slope spec
    list [near $vt 0.62 0.002] [near $slope 1.4 0.002] [near $spec 1.5e-4 0.01]
} -result {1 1 1}

test fit-steep {a curve steeper than weak inversion with a slope of one still fits} -body {
    lassign [fit_ekv [points 0.65 0.73 2.9e-7 1e3 {0.68 0.74 0.80}] $ut] vt slope spec
    list [near $vt 0.65 0.005] [near $slope 0.73 0.005]
} -result {1 1}

test where-rising {the first crossing of a rising curve is interpolated} -body {
    where {0 1 2 3} {0 10 20 30} 15
} -result 1.5

test where-never {a level the curve never reaches is an error} -body {
    where {0 1 2} {0 1 2} 5
} -returnCodes error -match glob -result {the curve never reaches 5}

test value-at-outside {a point outside the sweep is an error} -body {
    value_at {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*outside the sweep}

cleanupTests
