# GDSII reader
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. lib layout.tcl]

# Convert um boxes to sorted database-unit boxes.
proc dbu_boxes {boxes} {
    lsort [lmap box $boxes {lmap value $box {expr {round($value * 1000)}}}]
}

puts "writing test layouts in $layout_temp"

testConstraint kit [expr {[info exists ::env(PDK_ROOT)] && [file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]}]

test reference-transforms {reflection before rotation, magnification and arrays} -body {
    set flat [gds::load_cell [case_gds transforms] top]
    set found [outline_boxes $flat 8/0]
    set expected [dbu_boxes {
        {10 20 12 21} {29 20 30 22} {50 19 52 20} {70 20 71 22} {90 18 91 20}
        {110 20 114 22}
        {130 20 132 21} {135 20 137 21} {130 24 132 25} {135 24 137 25} {130 28 132 29} {135 28 137 29}
        {200 18 201 20} {159 20 160 22} {159 25 160 27}
    }]
    expr {$found eq $expected ? "match" : "found $found"}
} -result match

test reference-labels {labels follow their cell's placement} -body {
    set flat [gds::load_cell [case_gds transforms] top]
    set found [lsort [lmap label [dict get $flat labels] {lrange $label 2 3}]]
    set expected [dbu_boxes {
        {12 21} {29 22} {52 19} {71 22} {91 18} {114 22}
        {132 21} {137 21} {132 25} {137 25} {132 29} {137 29} {200 18}
        {159 22} {159 27}
    }]
    list [lsort -unique [lmap label [dict get $flat labels] {lrange $label 0 1}]] \
        [expr {$found eq $expected ? "match" : "found $found"}]
} -result {{{8/25 tip}} match}

test path-ends {flush, square and custom path ends, and a bent path} -body {
    set flat [gds::load_cell [case_gds paths] paths]
    set metal2 [region::components [region::normalize [concat {*}[lmap outline [dict get $flat shapes 10/0] {region::from_outline $outline}]]]]
    set found [lsort [lmap group $metal2 {list [region::bbox $group] [region::area $group]}]]
} -result {{{0 -100 2100 3000} 1000000} {{19950 -100 22300 100} 470000} {{9900 -100 12100 100} 440000}}

test polygon-rectangles {an L-shaped outline becomes rectangles of its own area} -body {
    set flat [gds::load_cell [case_gds paths] paths]
    set rects [region::from_outline [lindex [dict get $flat shapes 30/0] 0]]
    list [region::area $rects] [region::bbox $rects]
} -result {5000000 {0 0 3000 3000}}

test database-unit {units are read from the library} -body {
    set flat [gds::load_cell [case_gds fine_units] fine]
    list [dict get $flat dbu_um] [outline_boxes $flat 8/0]
} -result {0.0005 {{0 0 2000 1000}}}

test round-path {a round-ended path is refused} -body {
    gds::load_cell [case_gds round_path] paths
} -returnCodes error -match glob -result {*path of type 1*}

test missing-file {a missing file is an error} -body {
    gds::load_cell [file join $layout_temp absent.gds] top
} -returnCodes error -match glob -result {*no such file*}

test missing-cell {a missing top cell is an error} -body {
    gds::load_cell [case_gds transforms] column
} -returnCodes error -match glob -result {*no cell column*cells: arm, pair, top*}

test truncated-record {a file cut inside a record is an error} -body {
    set data [gdswrite::from_case [file join $layout_root tests cases layout transforms.lay]]
    set path [file join $layout_temp cut.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2 + 1}]]
    close $channel
    gds::load_cell $path top
} -returnCodes error -match glob -result {*truncated*}

test truncated-end {a file without ENDLIB is an error} -body {
    set data [gdswrite::from_case [file join $layout_root tests cases layout transforms.lay]]
    set path [file join $layout_temp noend.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-4]
    close $channel
    gds::load_cell $path top
} -returnCodes error -match glob -result {*truncated*no ENDLIB*}

test garbled-type {an unknown record type is an error} -body {
    set data [gdswrite::from_case [file join $layout_root tests cases layout transforms.lay]]
    # the fourth record follows HEADER (6), BGNLIB (28) and LIBNAME (10)
    set path [file join $layout_temp garbled.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string replace $data 46 46 [binary format cu 0x77]]
    close $channel
    gds::load_cell $path top
} -returnCodes error -match glob -result {*unknown record type 0x77 at byte 44*}

test garbled-text {a text file is not read as GDSII} -body {
    set path [file join $layout_temp text.gds]
    set channel [open $path w]
    puts $channel "column layout"
    close $channel
    gds::load_cell $path top
} -returnCodes error -match glob -result {gds: *}

test empty-file {an empty file is an error} -body {
    set path [file join $layout_temp empty.gds]
    close [open $path w]
    gds::load_cell $path top
} -returnCodes error -match glob -result {*empty file*}

test kit-cell {a kit standard cell has the size given in its LEF (1.44 by 3.78 um)} -constraints kit -body {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    set flat [gds::load_cell $path sg13g2_inv_1]
    outline_boxes $flat 189/4
} -result {{0 0 1440 3780}}

cleanup_layout
cleanupTests
