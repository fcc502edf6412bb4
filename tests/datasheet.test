# datasheet inputs and tables
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_lib.tcl]
source [file join $root doc datasheet_lib.tcl]
set cases [file join $root tests cases datasheet]

set values [values::read [file join $cases results sram16x16_values.csv]]
set tables [datasheet::read_tables [files::read_text [file join $cases limits.toml]] limits.toml]
set corners {tt {vdd 1.20 temp 25} ss {vdd 1.08 temp -40} ff {vdd 1.32 temp 105} sf {vdd 0.95 temp -40} fs {vdd 1.05 temp 105}}

proc entry {row where value} {
    return [dict create row $row where $where value $value unit ns netlist extracted]
}

# worst of a row
test worst-max-orders {the largest binds under a max, first or last} -body {
    list [dict get [datasheet::worst [list [entry r a 1.5] [entry r b 2.5]] max] where] \
        [dict get [datasheet::worst [list [entry r a 2.5] [entry r b 1.5]] max] where]
} -result {b a}

test worst-min-orders {the least binds under a min, first or last} -body {
    list [dict get [datasheet::worst [list [entry r a 400] [entry r b 300]] min] where] \
        [dict get [datasheet::worst [list [entry r a 300] [entry r b 400]] min] where]
} -result {b a}

test worst-no-limit {two values of a row without a limit fail} -body {
    datasheet::worst [list [entry r a 1] [entry r b 2]] none
} -returnCodes error -result {2 values of r and no limit to pick one}

# binding rows from the csv
test binding-known {read access binds at its slower end, hold margin at its lower} -body {
    set read [datasheet::binding $values $tables read_access_full csv]
    set hold [datasheet::binding $values $tables hold_snm csv]
    list [dict get $read value] [datasheet::point_words [dict get $read point]] [dict get $read limit] \
        [dict get $hold value] [datasheet::point_words [dict get $hold point]] [dict get $hold limit]
} -result {2.5 {ss, 1.08 V, 105 C} {at most 4.0 ns} 300.0 {ff, 0.95 V, 105 C, 3sigma of 40 samples} {at least 120 mV}}

test binding-range {a supply range keeps its own points} -body {
    set merged [dict merge $tables [dict create spec [dict create model_agreement {name model_agreement max 15 unit %}]]]
    dict set merged corner $corners
    list [dict get [datasheet::binding $values $merged model_agreement csv 1.08 1.32] value] \
        [dict get [datasheet::binding $values $merged model_agreement csv 0.95 1.05] value]
} -result {4.0 5.0}

test binding-empty-range {a range with no point of the row fails} -body {
    datasheet::binding $values $tables read_access_full csv 0.95 1.05
} -returnCodes error -result {csv: no point of read_access_full between 0.95 and 1.05 V}

test binding-stretch {a stretch row says so in its limit} -body {
    set merged $tables
    dict set merged spec hot {name hot max 1000 unit nA stretch true}
    dict get [datasheet::binding {{row hot where ff value 2000.0 unit nA netlist schematic}} $merged hot csv] limit
} -result {at most 1000 nA (stretch)}

test binding-samples {the slowest mismatch sample binds and is named} -body {
    set column [values::read [file join $cases results column_values.csv]]
    set merged $tables
    dict set merged spec column_read_delay {name column_read_delay max 2.25 unit ns}
    set entry [datasheet::binding $column $merged column_read_delay csv]
    list [dict get $entry value] [datasheet::point_words [dict get $entry point]] [dict get $entry netlist]
} -result {2.0 {ss, 0.95 V, -40 C, sample 2} layout}

test binding-no-corner {a where without a corner fails} -body {
    datasheet::binding $values $tables column_area csv
} -returnCodes error -result {unknown corner in "the bounding box of column"}

# points
test point-given {supply and temperature of the where override the corner's} -body {
    datasheet::point "ss temp=105.0 vdd=0.95" $corners
} -result {corner ss vdd 0.95 temp 105.0 note {}}

test point-default {a bare corner takes its own supply and temperature} -body {
    datasheet::point_words [datasheet::point tt $corners]
} -result {tt, 1.2 V, 25 C}

test point-garbled {a word that is neither a setting nor a sample fails} -body {
    datasheet::point "ss vdd=0.95 temp" $corners
} -returnCodes error -result {garbled point "ss vdd=0.95 temp"}

test point-unknown {an unknown corner fails} -body {
    datasheet::point "nokit vdd=1.0" $corners
} -returnCodes error -result {unknown corner in "nokit vdd=1.0"}

# configuration tables
test tables-known {about, limits and corners are read} -body {
    list [dict get $tables spec hold_snm about] [dict get $tables spec read_access_full max] \
        [dict get $tables corner ss temp] [lsort [dict keys [dict get $tables spec]]]
} -result {{hold margin, "schematic"} 4.0 -40 {column_area hold_snm read_access_full}}

test tables-garbled {a line that is not a key and a value fails} -body {
    datasheet::read_tables [files::read_text [file join $cases garbled.toml]] garbled.toml
} -returnCodes error -result {garbled.toml: garbled line: max 4.0}

test tables-missing-spec {a row that the configuration lacks fails} -body {
    datasheet::spec $tables read_dip
} -returnCodes error -result {no [[spec]] row read_dip}

# parameter sets
test parameter-set {a set is found by range, corner and temperature} -body {
    set set [datasheet::parameter_set [file join $cases params] full tt 25]
    list [dict get $set vdd] [dict get $set T_RBL_RISE] [dict get $set T_WR_MIN]
} -result {1.20 0.5000 0.3000}

test timing-rise-slower {read access takes a one's read when it is the slower} -body {
    set timing [datasheet::timing [datasheet::parameter_set [file join $cases params] full tt 25]]
    lmap name {read_access write_time write_through wr_pulse wr_with_address setup} {format %.3f [dict get $timing $name]}
} -result {1.600 1.000 2.600 0.300 0.345 0.600}

test timing-fall-slower {read access takes a zero's read when it is the slower} -body {
    set timing [datasheet::timing [datasheet::parameter_set [file join $cases params] low tt 25]]
    lmap name {read_access write_through wr_pulse wr_with_address} {format %.3f [dict get $timing $name]}
} -result {1.800 2.800 0.700 0.805}

test parameter-set-missing {a missing set fails} -body {
    datasheet::parameter_set [file join $cases params] low ff 105
} -returnCodes error -match glob -result {*low_ff_105.svh is missing}

test parameter-set-garbled {a set with a garbled title line fails} -body {
    datasheet::parameter_set [file join $cases params] full ss 25
} -returnCodes error -match glob -result {*full_ss_25.svh: garbled title line: *}

test parameter-set-wrong {a set whose title names another corner fails} -body {
    datasheet::parameter_set [file join $cases params] full ff 25
} -returnCodes error -match glob -result {*full_ff_25.svh: title line names tt, 25.0 C}

test address-margin-orders {the least margin over the sets binds, first or last} -body {
    set wide {T_ADDR_BUF 0.1 T_WRITE_DECODE 0.7 T_WWL_OFF 0.4}
    set narrow {T_ADDR_BUF 0.1 T_WRITE_DECODE 0.4 T_WWL_OFF 0.3}
    list [format %.2f [datasheet::address_hold_margin [list $wide $narrow]]] \
        [format %.2f [datasheet::address_hold_margin [list $narrow $wide]]]
} -result {0.20 0.20}

test address-margin-none {a word line that opens before the old one closes fails} -body {
    datasheet::address_hold_margin {{T_ADDR_BUF 0.1 T_WRITE_DECODE 0.2 T_WWL_OFF 0.4}}
} -returnCodes error -match glob -result {*so address hold is not 0 ns}

# device counts
set netlist [list [files::read_text [file join $cases netlist.spi]] netlist.spi]

test devices-known {devices are counted through every level, continuation lines too} -body {
    set subcircuits [datasheet::read_subcircuits $netlist]
    list [datasheet::device_count $subcircuits leaf] [datasheet::device_count $subcircuits pair] \
        [datasheet::device_count $subcircuits top] [datasheet::copies $subcircuits top]
} -result {2 5 12 {pair 2 leaf 5}}

test devices-missing {an instance of an unknown subcircuit fails} -body {
    datasheet::device_count [datasheet::read_subcircuits $netlist] broken
} -returnCodes error -result {no subcircuit missing}

test devices-open {a subcircuit without .ends fails} -body {
    datasheet::read_subcircuits [list ".subckt open a\nxn a a a a sg13_lv_nmos w=1u l=1u\n" open.spi]
} -returnCodes error -result {open.spi: .subckt open has no .ends}

# results run
test run-known {commit, date and wall time are read} -body {
    datasheet::results_run [files::read_text [file join $cases results README.md]] README.md
} -result {commit 0123abc date 2026-01-02 wall {10 min 5 s}}

test run-missing {a text without a commit fails} -body {
    datasheet::results_run "a CI run on 2026-01-02, 600 s of wall time" README.md
} -returnCodes error -result {README.md: no commit of the CI run}

# template
test fill-known {placeholders are filled and other ranges' blocks dropped} -body {
    datasheet::fill "a {{x}} b\n@range full\nfull {{y}}\n@end\n@range low\nlow\n@end\nend" {x 1 y 2} full t
} -result "a 1 b\nfull 2\nend"

test fill-unknown {a placeholder without a value fails} -body {
    datasheet::fill "a {{z}}" {x 1} full t
} -returnCodes error -result {t:1: no value for {{z}}}

test fill-open {a block without @end fails} -body {
    datasheet::fill "@range full\na" {} full t
} -returnCodes error -result {t: @range full has no @end}

test reflow-known {paragraphs wrap, and a number keeps its unit and tables stay} -body {
    datasheet::reflow "one two three\n4.5 ns five\n\n| a | b |\n```\nsix seven\n```" 12
} -result "one two\nthree 4.5 ns\nfive\n\n| a | b |\n```\nsix seven\n```"

test shown-digits {figures keep three digits and every digit ahead of the point} -body {
    lmap value {1908.3 16.34 1.9367 0.0033 0} {datasheet::shown $value}
} -result {1908 16.3 1.94 0.0033 0}

cleanupTests
