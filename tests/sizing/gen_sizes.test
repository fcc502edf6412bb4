# Size generator tests
package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error skip}

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases sizing]
source [file join $root sizing gen_sizes.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set good [read_text [file join $cases caps_tt.log]]

# Replace one measurement line of the good log
proc with_line {name line} {
    set lines {}
    foreach old [split $::good \n] {
        if {[regexp "^$name\\s*=" $old]} {
            lappend lines $line
        } else {
            lappend lines $old
        }
    }
    return [join $lines \n]
}

# measurement files

test parse-good {the measured log gives every entry} -body {
    set caps [gen_sizes::read_caps [file join $cases caps_tt.log]]
    list [dict size $caps] [dict get $caps c_inv] [dict get $caps s_nand4]
} -result {33 1.50511 8.39102}

test missing-file {a missing measurement file fails} -body {
    gen_sizes::read_caps [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no such measurement file}

test garbled-number {an unparsable number fails} -body {
    gen_sizes::read_caps [file join $cases caps_garbled.log]
} -returnCodes error -match glob -result {*measurement c_rwl is not a number: "5.13318e-0l"}

test missing-entry {a missing entry fails and is named} -body {
    gen_sizes::read_caps [file join $cases caps_missing.log]
} -returnCodes error -match glob -result {*missing measurement: c_wbl}

test failed-measure {a failed ngspice measure fails} -body {
    gen_sizes::read_caps [file join $cases caps_failed.log]
} -returnCodes error -match glob -result {*measurement c_dec_a3 is not a number: "failed"}

test negative-value {a negative capacitance fails} -body {
    gen_sizes::parse_caps [with_line c_wwl "c_wwl = -8.79968e-01"] edited
} -returnCodes error -match glob -result {*c_wwl must be positive*}

test trailing-word {a number followed by a word fails} -body {
    gen_sizes::parse_caps [with_line c_wwl "c_wwl = 8.79968e-01 fF"] edited
} -returnCodes error -match glob -result {*c_wwl is not a number*}

test conflicting-twice {one name with two values fails} -body {
    gen_sizes::parse_caps "$good\nc_inv = 2.0\n" edited
} -returnCodes error -match glob -result {*c_inv appears twice*}

test empty-file {an empty text names every entry as missing} -body {
    gen_sizes::parse_caps "" empty
} -returnCodes error -match glob -result {empty: missing measurements: c_inv, c_inv1, c_inv1_mid,*s_trip}

# block files

# Every fixed size in the case differs, so a swapped device or w and l
# shows. The case's write_drv.spi also holds a commented copy and a longer
# name that must not be taken, and one device in upper case.
test blocks-text {the deck gets each fixed device's w and l} -body {
    set text [gen_sizes::blocks_text [file join $cases blocks]]
    list [lmap {- name} [regexp -all -inline -line {^\.include .*/([a-z_]+\.spi)$} $text] {set name}] \
        [regexp -all -inline -line {^\.param .*$} $text]
} -result {{bit_half.spi bitcell.spi rowdec.spi read_buf.spi} {{.param delay_n1_w=0.15u delay_n1_l=0.13u} {.param delay_n0_w=0.16u delay_n0_l=0.14u} {.param delay_p1_w=0.3u delay_p1_l=0.15u} {.param delay_p0_w=0.31u delay_p0_l=0.16u} {.param comp_n_w=0.17u comp_n_l=0.13u} {.param comp_p_w=0.18u comp_p_l=0.2u} {.param trip_n_w=0.6u trip_n_l=0.13u} {.param trip_p_w=1.2u trip_p_l=0.14u} {.param keep_w=0.15u keep_l=0.5u}}}

test blocks-missing-driver {a missing block file with fixed devices fails} -body {
    gen_sizes::blocks_text [file join $cases blocks_no_drv]
} -returnCodes error -match glob -result {*/blocks_no_drv/write_drv.spi: no such block file}

test blocks-missing-folder {a missing block folder fails on its first file} -body {
    gen_sizes::blocks_text [file join $cases no_such_blocks]
} -returnCodes error -match glob -result {*/no_such_blocks/bit_half.spi: no such block file}

# sizes

# write_word by hand from the log: load 16 * 0.879956 + 16 * 2.40 of drawn
# wire = 52.4793 fF; with s_inv C_inv = 6.16297 * 1.50511 = 9.27595,
# g_nand2 = 4.26248 * 3.12894 / 9.27595 = 1.43781 and, for the driver with
# its 0.2 um PMOS, g = 8.03268 * 1.79948 / 9.27595 = 1.55829;
# F = 1.43781 * 1.55829 * 52.4793 / 3.12894 = 37.5787, f = 6.13014;
# C_in = 1.55829 * 52.4793 / 6.13014 = 13.3403 fF, 7.41344 units of 1.79948 fF;
# wn = 2.22403 um -> 2.225u, wp = 3.33605 um -> 3.335u.
test write-word-by-hand {dec_wwl from the measured log} -body {
    set caps [gen_sizes::parse_caps $good good]
    lassign [gen_sizes::render $caps test] text
    regexp -inline -line {^\.param dec_wwl_.*$} $text
} -result {{.param dec_wwl_wn=2.225u dec_wwl_wp=3.335u}}

# The nand4 (2.17962 fF) drives two branches: dec_sel, whose sel line carries
# 2 * 3.02749 = 6.05498 fF of nand2 pins, and the rwl_b nor2 at unit drive,
# whose sel_n pin (2.23619 fF) is fixed. g_nand4 = 8.39102 * 2.17962 /
# 9.27595 = 1.97168 and g_long = 1.55829, so row_select solves
# 2.17962 f^2 = 1.97168 (1.55829 * 6.05498 + 2.23619 f): f = 4.10307,
# C_sel = 2.29960 fF, 1.27792 units of 1.79948 fF, wn 0.3834 -> 0.385u,
# wp 0.5751 -> 0.575u. The nor2 is the fixed input of read_word_b, with
# g = 6.35730 * 2.23619 / 9.27595 = 1.53258 on its sel_n pin and widths
# 0.300u and 2 x 0.450u; its inverter drives 16 * 1.33151 + 16 * 1.05 of
# drawn wire = 38.1042 fF: F = 1.53258 * 38.1042 / 2.23619 = 26.1148,
# f = 5.11027, C_in = 7.4564 fF, 4.95406 units of 1.50511 fF,
# wn 1.4862 -> 1.485u, wp 2.2293 -> 2.230u.
test row-paths-by-hand {dec_sel, dec_nor and dec_rwlb from the measured log} -body {
    set caps [gen_sizes::parse_caps $good good]
    lassign [gen_sizes::render $caps test] text
    regexp -all -inline -line {^\.param dec_(?:sel|nor|rwlb)_.*$} $text
} -result {{.param dec_sel_wn=0.385u dec_sel_wp=0.575u} {.param dec_nor_wn=0.300u dec_nor_wp=0.900u} {.param dec_rwlb_wn=1.485u dec_rwlb_wp=2.230u}}

test every-name {every size name appears once, in order} -body {
    set caps [gen_sizes::parse_caps $good good]
    lassign [gen_sizes::render $caps test] text
    lmap {- name} [regexp -all -inline -line {^\.param ([a-z_]+)_wn=} $text] {set name}
} -result {abuf_an abuf_a rd_n rd_i wr_n wr_i dec_sel dec_nor dec_rwlb dec_wwl dec_rwl wdrv_data wdrv_wbl wdrv_comp wdrv_wblb col_out}

test skewed-write-strobe {wr_i pull-up is a quarter of the matching PMOS} -body {
    set caps [gen_sizes::parse_caps $good good]
    lassign [gen_sizes::render $caps test] text
    regexp -line {^\.param wr_i_wn=([0-9.]+)u wr_i_wp=([0-9.]+)u$} $text -> wn wp
    expr {abs($wp / ($wn * 1.5) - 0.25) < 0.01}
} -result 1

# The address line takes the heavier of its two nand4 pins, in either order:
# 8 x 2.17867 fF plus 0.15 x 16 x 3.02 um of wire.
test address-pin-order {the heavier nand4 pin sets the address load} -body {
    set caps [gen_sizes::parse_caps $good good]
    set high [dict get $caps c_dec_a3]
    set low [expr {$high * 0.8}]
    set first [dict get [gen_sizes::load_table [dict replace $caps c_dec_a3 $high c_dec_a0 $low] 1.0] a]
    set second [dict get [gen_sizes::load_table [dict replace $caps c_dec_a3 $low c_dec_a0 $high] 1.0] a]
    list [expr {$first == $second}] [format %.4f $first]
} -result {1 24.6774}

# Each row's rd_n pin holds the rwl_b nor2, measured at unit drive; every
# further unit adds one c_nor2 of 2.34924 fF. With 16 read buffers' rd_n pins
# (1.87632 fF), 16 x 1.27 fF of drawn wire and 0.15 x 16 x 3.02 um of bus, at
# drive 1: 30.0211 + 20.32 + 16 x 2.34338 + 7.248 = 95.0832 fF; at drive 3:
# 16 x (2.34338 + 2 x 2.34924) + 57.5891 = 170.2589 fF.
test rd-n-share {the nor2's drive sets its share of rd_n} -body {
    set caps [gen_sizes::parse_caps $good good]
    lmap drive {1.0 3.0} {format %.4f [dict get [gen_sizes::load_table $caps $drive] rd_n]}
} -result {95.0832 170.2589}

test stale-gate-copy {a row decoder pin far from the deck's copy fails} -body {
    set caps [gen_sizes::parse_caps $good good]
    dict set caps c_dec_wr_i [expr {[dict get $caps c_nand2] * 1.1}]
    gen_sizes::render $caps test
} -returnCodes error -match glob -result {c_nand2 * differs from the row decoder's c_dec_wr_i*}

test stale-rd-n-copy {the rd_n pin is held to the nor2 copy} -body {
    set caps [gen_sizes::parse_caps $good good]
    dict set caps c_nor2 [expr {[dict get $caps c_nor2] * 1.2}]
    gen_sizes::render $caps test
} -returnCodes error -match glob -result {c_nor2 * differs from the row decoder's c_dec_rd_n*}

test grid-rounding {widths go to the 5 nm grid, at least 0.15 um} -body {
    lmap width {0.05 0.1516 1.38389 1.1176 2.0} {gen_sizes::format_um [gen_sizes::grid_nm $width]}
} -result {0.150u 0.150u 1.385u 1.120u 2.000u}

test header-lines {the file says what made it and not to edit it} -body {
    set caps [gen_sizes::parse_caps $good good]
    lassign [gen_sizes::render $caps "the capacitances in caps_tt.log"] text
    lrange [split $text \n] 0 1
} -result {{* sram16x16 driver sizes} {* Generated by sizing/gen_sizes.tcl from the capacitances in caps_tt.log. Do not edit; rerun the generator.}}

# The recorded log must be that of the current deck: sized from it, every
# line of ip/sizes.spi but the one naming the source comes out the same.
test committed-sizes {the recorded log gives the committed sizes} -body {
    set caps [gen_sizes::parse_caps $good good]
    lassign [gen_sizes::render $caps test] text
    set committed [split [read_text [file join $root ip sizes.spi]] \n]
    expr {[lreplace [split $text \n] 1 1] eq [lreplace $committed 1 1]}
} -result 1

# script

test script-repeatable {two runs write the same bytes} -body {
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gen_sizes_test_[pid]]
    file mkdir $folder
    set log [file join $cases caps_tt.log]
    foreach name {first second} {
        exec [info nameofexecutable] [file join $root sizing gen_sizes.tcl] \
            -out [file join $folder $name.spi] -caps $log
    }
    set same [expr {[read_text [file join $folder first.spi]] eq [read_text [file join $folder second.spi]]}]
    file delete -force $folder
    set same
} -result 1

test script-exit-missing {the script exits non-zero on a missing file} -body {
    set status [catch {exec [info nameofexecutable] [file join $root sizing gen_sizes.tcl] \
        -out /dev/null -caps [file join $cases no_such.log]} message]
    list $status [string match "*no such measurement file*" $message]
} -result {1 1}

test script-exit-garbled {the script exits non-zero on a garbled file} -body {
    set status [catch {exec [info nameofexecutable] [file join $root sizing gen_sizes.tcl] \
        -out /dev/null -caps [file join $cases caps_garbled.log]} message]
    list $status [string match "*c_rwl is not a number*" $message]
} -result {1 1}

cleanupTests
