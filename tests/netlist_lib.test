# SPICE netlist reader
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib netlist.tcl]
set cases [file join $root tests cases netlist]
puts "reading cases in $cases"

set stub [files::read_text [file join $cases column_stub.spice]]
set blocks [netlist::subcircuits [files::read_text [file join $cases blocks.spi]]]

# values

test value-scales {each scale letter gives its power of ten} -body {
    lmap text {0.3u 2e-15 1.5f 22n 4.7p 3m 7} {format %.3g [netlist::value $text]}
} -result {3e-07 2e-15 1.5e-15 2.2e-08 4.7e-12 0.003 7}

test value-garbled {a value with an unknown unit fails} -body {
    netlist::value 1.5x
} -returnCodes error -result {not a SPICE value: 1.5x}

# device sizes

test device-size {a device line gives its w and l in um, in either order} -body {
    set text "xtrn2 tb rbl vss vss sg13_lv_nmos w=0.3u l=0.2u\nxtrn tb rbl vss vss sg13_lv_nmos w=0.60u l=0.13u \$ trip\n"
    append text "xkpa kh tb vdd vdd sg13_lv_pmos l=0.50u w=0.15u\n"
    list [netlist::device_size $text xtrn text] [netlist::device_size $text xkpa text]
} -result {{0.6 0.13} {0.15 0.5}}

test device-size-parameter {a device sized by a parameter that is not given fails} -body {
    netlist::device_size "xtrn tb rbl vss vss sg13_lv_nmos w={trip_wn} l=0.13u" xtrn text
} -returnCodes error -result {text: device xtrn has no fixed w in um ("{trip_wn}")}

test device-size-given {a parameter in braces takes its given value} -body {
    netlist::device_size "xtrn tb rbl vss vss sg13_lv_nmos w={trip_wn} l=0.13u" xtrn text {trip_wn 0.45u}
} -result {0.45 0.13}

test device-size-missing {a device that is not in the file fails} -body {
    netlist::device_size "xtrn tb rbl vss vss sg13_lv_nmos w=0.6u l=0.13u" xtrp text
} -returnCodes error -result {text: no device xtrp}

test device-size-comment {a size after $ is not read} -body {
    netlist::device_size "xkpa kh tb vdd vdd sg13_lv_pmos w=0.15u \$ l=0.50u" xkpa text
} -returnCodes error -result {text: device xkpa has no fixed l in um ("")}

# The driver's widths differ from each other and from the lengths, so a
# swapped device, parameter or w and l shows; xp's l is on a continuation.
test block-sizes {sizes in braces come from the folder's sizes.spi} -body {
    netlist::block_sizes [file join $cases ip] {driver.spi xp driver.spi xn}
} -result {{1.875 0.2} {1.25 0.13}}

test block-sizes-unknown {a parameter that sizes.spi lacks fails} -body {
    netlist::block_sizes [file join $cases ip] {driver.spi xk}
} -returnCodes error -result {ip/driver.spi: device xk has no fixed w in um ("{drv_wk}")}

test block-sizes-no-file {a missing block file fails} -body {
    netlist::block_sizes [file join $cases ip] {absent.spi xn}
} -returnCodes error -match glob -result {*absent.spi is missing}

# gates

test gate-widths-nested {gates are found through the own subcircuits below} -body {
    lsort [netlist::gate_widths $blocks cell wwl]
} -result {{sg13_lv_nmos 0.31 0.13} {sg13_lv_nmos 0.31 0.13}}

test gate-widths-ports {a port that is a drain elsewhere gives no gate} -body {
    netlist::gate_widths $blocks cell wbl
} -result {}

test port-load-known {gate widths and wires on a port, times the copies} -body {
    netlist::port_load [netlist::subcircuits $stub] column rwl1 rwl1 15 r
} -result {{xr_g0 vss rwl1 vss vss sg13_lv_nmos w=4.5000u l=0.1300u} {xr_g1 vdd rwl1 vdd vdd sg13_lv_pmos w=6.7500u l=0.3000u} {cr_wire rwl1 vss 45.0000f}}

test port-load-lengths {devices of another length stay apart} -body {
    netlist::port_load [netlist::subcircuits $stub] column rd_n rd_n 2 k
} -result {{xk_g0 vss rd_n vss vss sg13_lv_nmos w=0.6000u l=0.1300u} {xk_g1 vss rd_n vss vss sg13_lv_nmos w=0.3000u l=1.0000u} {ck_wire rd_n vss 2.0000f}}

test port-load-ground {the NMOS and the wire go to the given ground} -body {
    netlist::port_load $blocks cell wwl wwl 2 w 0
} -result {{xw_g0 0 wwl 0 0 sg13_lv_nmos w=1.2400u l=0.1300u}}

test port-load-nothing {a port that loads nothing fails} -body {
    netlist::port_load [netlist::subcircuits $stub] column vdd vdd 15 n
} -returnCodes error -result {port vdd of column loads nothing}

test port-load-garbled {a capacitor with no value fails} -body {
    netlist::port_load {column {ports rwl1 elements {{C1 rwl1 vss 1.5x}}}} column rwl1 rwl1 15 g
} -returnCodes error -result {not a SPICE value: 1.5x}

test port-load-no-size {a device without w fails} -body {
    netlist::port_load {column {ports rwl1 elements {{X1 a rwl1 vss vss sg13_lv_nmos l=0.13u}}}} column rwl1 rwl1 1 g
} -returnCodes error -result {no w or l on the device line: X1 a rwl1 vss vss sg13_lv_nmos l=0.13u}

cleanupTests
