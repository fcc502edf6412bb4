# Logical-effort library tests
package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error skip}

source [file join [file dirname [file normalize [info script]]] .. .. sizing logical_effort.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1.0)}
}

# Two inverters from 1C to 100C: F = 100, f = 10, the last input 10C.
test chain-two-stages {two-stage chain from 1C to 100C} -body {
    set path [logical_effort::size_path 1 {{g 1} {g 1}} 100]
    list [near [dict get $path F] 100] [near [dict get $path f] 10] \
        [near [lindex [dict get $path caps] 0] 1] [near [lindex [dict get $path caps] 1] 10]
} -result {1 1 1 1}

test chain-closed-form {F, f and C_in by their own procedures} -body {
    set F [logical_effort::path_effort 1 1 100]
    set f [logical_effort::stage_effort $F 2]
    list [near $F 100] [near $f 10] [near [logical_effort::input_cap 100 1 $f] 10]
} -result {1 1 1}

# A nand2 of 4C (g = 4/3, p = 2) drives two equal inverters (b = 2, p = 1),
# one of them on the path to 54C. By hand: H = 54/4 = 13.5,
# F = 4/3 * 2 * 13.5 = 36, f = 6, inverter input 54 * 1/6 = 9C,
# nand2 input back-sized 4/3 * (2 * 9) / 6 = 4C, D = 2 * 6 + 3 = 15.
test nand-branching {nand2 then inverter with branching 2} -body {
    set nand2 [list g [expr {4.0 / 3.0}] copies 2 p 2]
    set path [logical_effort::size_path 4 [list $nand2 {g 1 p 1}] 54]
    list [near [dict get $path G] [expr {4.0 / 3.0}]] [near [dict get $path B] 2] \
        [near [dict get $path H] 13.5] [near [dict get $path F] 36] \
        [near [dict get $path f] 6] [near [lindex [dict get $path caps] 1] 9] \
        [near [lindex [dict get $path caps] 0] 4] [near [dict get $path delay] 15]
} -result {1 1 1 1 1 1 1 1}

# An inverter of 1C carries a fixed 8C wire and the second inverter, which
# drives 64C. Equal efforts: (C2 + 8) / 1 = 64 / C2, so C2^2 + 8 C2 - 64 = 0,
# C2 = 4 sqrt(5) - 4 = 4.9443C and f = 4 sqrt(5) + 4 = 12.944.
test fixed-side-load {branching from a fixed wire load} -body {
    set path [logical_effort::size_path 1 {{off 8} {}} 64]
    set root5 [expr {sqrt(5.0)}]
    list [near [lindex [dict get $path caps] 1] [expr {4 * $root5 - 4}]] \
        [near [dict get $path f] [expr {4 * $root5 + 4}]] \
        [near [dict get $path B] [expr {(4 * $root5 + 4) / (4 * $root5 - 4)}]]
} -result {1 1 1}

# Three equal stages from 2C to 54C with g = 1: f = 3, inputs 2, 6 and 18.
test three-stages {stage inputs grow by f} -body {
    set path [logical_effort::size_path 2 {{} {} {}} 54]
    list [near [dict get $path f] 3] [lmap cap [dict get $path caps] {format %.6f $cap}]
} -result {1 {2.000000 6.000000 18.000000}}

test back-size-order {back-sizing lists the first stage first} -body {
    lmap cap [logical_effort::back_size {{g 2} {g 1}} 100 5] {format %.3f $cap}
} -result {8.000 20.000}

test delay-estimate {D = N f + P} -body {
    logical_effort::path_delay 3 4.0 5
} -result 17.0

test reject-zero-load {a zero load fails} -body {
    logical_effort::size_path 1 {{}} 0
} -returnCodes error -match glob -result {*c_load must be a positive number*}

test reject-negative-effort {a negative logical effort fails} -body {
    logical_effort::size_path 1 {{g -1}} 10
} -returnCodes error -match glob -result {*g must be a positive number*}

test reject-no-stages {a path without stages fails} -body {
    logical_effort::size_path 1 {} 10
} -returnCodes error -match glob -result {*at least one stage*}

test reject-unknown-key {a misspelt stage key fails} -body {
    logical_effort::size_path 1 {{gain 2}} 10
} -returnCodes error -match glob -result {*unknown stage key "gain"*}

test reject-stage-count {N must be a whole number} -body {
    logical_effort::stage_effort 100 1.5
} -returnCodes error -match glob -result {*whole number of stages*}

cleanupTests
