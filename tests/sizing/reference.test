# Capacitance deck against known answers
package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error skip}

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root sizing gen_sizes.tcl]

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sizing_reference_[pid]]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# run the deck as the generator does
puts "running sizing/caps.sp"
flush stdout
set caps [gen_sizes::read_caps [gen_sizes::run_deck [file join $folder base]]]

# sg13g2_inv_1 pin A in the kit's typical Liberty (sg13g2_stdcell_typ_1p20V_25C), fF
set liberty_inv1 2.86745

# The full-swing charge carries the Miller charge of the gate-drain overlap,
# which the Liberty figure leaves mostly out (measured 3.74 fF against 2.87).
# It may only lie above the Liberty figure, by at most 45 %.
test inv1-full-swing {sg13g2_inv_1 full-swing charge against Liberty} -body {
    set ratio [expr {[dict get $caps c_inv1] / $liberty_inv1}]
    expr {$ratio >= 1.0 && $ratio <= 1.45 ? "ok" : "ratio $ratio"}
} -result ok

# With the output held at mid-rail there is no Miller charge; the Liberty
# figure must then agree within 12 % (measured 2.63 fF, 8 % low).
test inv1-held-output {sg13g2_inv_1 without Miller charge against Liberty} -body {
    set ratio [expr {[dict get $caps c_inv1_mid] / $liberty_inv1}]
    expr {abs($ratio - 1.0) <= 0.12 ? "ok" : "ratio $ratio"}
} -result ok

# sg13g2_inv_1 (0.74/1.12 um) has 2.48 times the gate width of the unit
# inverter (0.3/0.45 um), so its charge must be 2.48 times larger within 5 %.
test inv1-over-unit {kit inverter over unit inverter follows gate width} -body {
    set ratio [expr {[dict get $caps c_inv1] / [dict get $caps c_inv]}]
    expr {abs($ratio / 2.48 - 1.0) <= 0.05 ? "ok" : "ratio $ratio"}
} -result ok

# Logical efforts against hand estimates from the widths, within 15 %. The
# nand2 (0.9 um stacked, 0.6 um) has twice the unit gate, and its pull-down
# and pull-up resistances are 1/1.5 and 1/1.33 of the unit's, so
# g = 2.0 * (0.667 + 0.75) / 2 = 1.42. The nand4 (0.6 um four high, 0.45 um)
# has 1.4 times the unit gate and half the pull-down, so g = 1.4 * 1.5 = 2.1.
test nand-efforts {slope-based logical efforts near the hand estimates} -body {
    set gates [gen_sizes::gate_table $caps]
    set result {}
    foreach {gate estimate} {nand2 1.42 nand4 2.1} {
        set g [dict get $gates $gate g]
        lappend result [expr {abs($g / $estimate - 1.0) <= 0.15 ? "ok" : "$gate g $g"}]
    }
    set result
} -result {ok ok}

# A known 10 fF capacitor added at the keeper ramp must add exactly 10 fF,
# which catches a sign, a factor of 2 or a swapped window in the charge lines.
test known-capacitor {an added 10 fF reads as 10 fF} -body {
    set text [string map [list "../ip/" "$root/ip/"] [read_text $gen_sizes::deck]]
    set text [string map [list "\n.tran " "\ncknown a_keep 0 10f\n.tran "] $text]
    file mkdir [file join $folder known]
    set deck [file join $folder known caps_known.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    puts "running the deck with a known capacitor"
    flush stdout
    set saved $gen_sizes::deck
    set gen_sizes::deck $deck
    set known [gen_sizes::read_caps [gen_sizes::run_deck [file join $folder known]]]
    set gen_sizes::deck $saved
    format %.2f [expr {[dict get $known c_keep] - [dict get $caps c_keep]}]
} -result 10.00

file delete -force $folder
cleanupTests
