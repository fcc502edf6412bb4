# sign-off values reader
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib values.tcl]
set cases [file join $root tests cases values]
puts "reading cases in $cases"

set values [values::read [file join $root tests cases datasheet results sram16x16_values.csv]]

# csv rows

test csv-known {every row is read, and a quoted where keeps its comma} -body {
    set first [lindex $values 6]
    list [llength $values] [dict get $first row] [dict get $first where] [dict get $first value] [dict get $first netlist]
} -result {26 hold_snm {ff vdd=0.95, 3sigma of 40 samples} 300.0 schematic}

test csv-row {the entries of one row come back in file order} -body {
    lmap entry [values::row $values read_access_full csv] {dict get $entry value}
} -result {1.5 2.5}

test csv-missing-row {a row that the csv lacks fails} -body {
    values::row $values read_dip csv
} -returnCodes error -result {csv: no row read_dip}

test csv-other-row {a file that holds only other rows fails} -body {
    values::row [values::read [file join $cases access_other_row.csv]] read_access_full other
} -returnCodes error -result {other: no row read_access_full}

test csv-missing-file {a missing csv fails} -body {
    values::read [file join $cases nothing.csv]
} -returnCodes error -match glob -result {*nothing.csv is missing}

test csv-garbled-value {a value that is not a number fails with its line} -body {
    values::read [file join $cases garbled_value.csv]
} -returnCodes error -match glob -result {*garbled_value.csv:2: garbled line: read_access_full,*}

test csv-garbled-later {a garbled value after good lines names its own line} -body {
    values::read [file join $cases access_garbled.csv]
} -returnCodes error -match glob -result {*access_garbled.csv:3: garbled line: read_access_full,ss temp=25.0 vdd=1.08,failed,ns,schematic}

test csv-not-a-number {nan and inf are not figures} -body {
    list [catch {values::parse "row,where,value,unit,netlist\na,tt,nan,ns,schematic" csv}] \
        [catch {values::parse "row,where,value,unit,netlist\na,tt,-inf,ns,schematic" csv}] \
        [llength [values::parse "row,where,value,unit,netlist\na,tt,-1.5e-3,ns,schematic" csv]]
} -result {1 1 1}

test csv-garbled-fields {a line with a field short fails} -body {
    values::read [file join $cases garbled_fields.csv]
} -returnCodes error -match glob -result {*garbled_fields.csv:2: garbled line: *}

test csv-short {a line with three fields missing fails with its line} -body {
    values::read [file join $cases access_short.csv]
} -returnCodes error -match glob -result {*access_short.csv:3: garbled line: read_access_full,ss temp=25.0 vdd=1.08}

test csv-garbled-quote {an unclosed quote fails} -body {
    values::read [file join $cases garbled_quote.csv]
} -returnCodes error -match glob -result {*garbled_quote.csv:2: garbled line: *}

test csv-header {a csv without the values.csv header fails} -body {
    values::read [file join $cases wrong_header.csv]
} -returnCodes error -match glob -result {*wrong_header.csv: the first line is not "row,where,value,unit,netlist"}

test csv-not-csv {a log in place of a csv fails on its first line} -body {
    values::read [file join $root tests cases plots snm.log]
} -returnCodes error -match glob -result {*snm.log: the first line is not *}

# places

test place-settings {settings, a sample and a note are kept apart} -body {
    values::place "ss temp=-40.0 vdd=0.95 sample 3, 3sigma of 40 samples"
} -result {corner ss note {3sigma of 40 samples} temp -40.0 vdd 0.95 sample 3}

test place-bare {a bare corner has no settings} -body {
    values::place tt
} -result {corner tt note {}}

test place-garbled {a setting without a number fails} -body {
    values::place "ss temp=cold vdd=1.08"
} -returnCodes error -result {garbled place "ss temp=cold vdd=1.08"}

cleanupTests
