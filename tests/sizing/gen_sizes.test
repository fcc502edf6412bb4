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
} -result {29 1.50511 8.39102}

test missing-file {a missing measurement file fails} -body {
    gen_sizes::read_caps [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no such measurement file}

test garbled-number {an unparsable number fails} -body {
    gen_sizes::read_caps [file join $cases caps_garbled.log]
} -returnCodes error -match glob -result {*measurement c_rwl is not a number: "5.13311e-0l"}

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

# sizes

# write_word by hand from the log: load 16 * 0.879958 + 0.15 * 16 * 4.0
# = 23.6793 fF; with s_inv C_inv = 6.16297 * 1.50511 = 9.27595,
# g_nand2 = 4.26248 * 3.12894 / 9.27595 = 1.43781 and, for the driver with
# its 0.2 um PMOS, g = 8.03268 * 1.79948 / 9.27595 = 1.55829;
# F = 1.43781 * 1.55829 * 23.6793 / 3.12894 = 16.9559, f = 4.11776;
# C_in = 1.55829 * 23.6793 / 4.11776 = 8.96100 fF, 4.97977 units of 1.79948 fF;
# wn = 1.49393 um -> 1.495u, wp = 2.24090 um -> 2.240u.
test write-word-by-hand {dec_wwl from the measured log} -body {
    set caps [gen_sizes::parse_caps $good good]
    lassign [gen_sizes::render $caps test] text
    regexp -inline -line {^\.param dec_wwl_.*$} $text
} -result {{.param dec_wwl_wn=1.495u dec_wwl_wp=2.240u}}

# row_select by hand: load 2 * 3.02749 = 6.05498 fF; F = 8.39102 * 6.05498
# / 9.27595 = 5.47733, f = 2.34037; C_in = 2.58719 fF, 1.71894 units of
# 1.50511 fF; wn = 0.51568 -> 0.515u, wp = 0.77352 -> 0.775u.
test row-select-by-hand {dec_sel from the measured log} -body {
    set caps [gen_sizes::parse_caps $good good]
    lassign [gen_sizes::render $caps test] text
    regexp -inline -line {^\.param dec_sel_.*$} $text
} -result {{.param dec_sel_wn=0.515u dec_sel_wp=0.775u}}

test every-name {every size name appears once, in order} -body {
    set caps [gen_sizes::parse_caps $good good]
    lassign [gen_sizes::render $caps test] text
    lmap {- name} [regexp -all -inline -line {^\.param ([a-z_]+)_wn=} $text] {set name}
} -result {abuf_an abuf_a rd_n rd_i wr_n wr_i dec_sel dec_wwl dec_rwl dec_rwlb wdrv_wbl wdrv_wblb col_out}

test skewed-write-strobe {wr_i pull-up is a quarter of the matching PMOS} -body {
    set caps [gen_sizes::parse_caps $good good]
    lassign [gen_sizes::render $caps test] text
    regexp -line {^\.param wr_i_wn=([0-9.]+)u wr_i_wp=([0-9.]+)u$} $text -> wn wp
    expr {abs($wp / ($wn * 1.5) - 0.25) < 0.01}
} -result 1

# The address line takes the heavier of its two nand4 pins, in either order:
# 8 x 2.17656 fF plus 0.15 x 16 x 2.4 um of wire.
test address-pin-order {the heavier nand4 pin sets the address load} -body {
    set caps [gen_sizes::parse_caps $good good]
    set high [dict get $caps c_dec_a3]
    set low [expr {$high * 0.8}]
    set first [dict get [gen_sizes::load_table [dict replace $caps c_dec_a3 $high c_dec_a0 $low]] a]
    set second [dict get [gen_sizes::load_table [dict replace $caps c_dec_a3 $low c_dec_a0 $high]] a]
    list [expr {$first == $second}] [format %.4f $first]
} -result {1 23.1725}

test stale-gate-copy {a row decoder pin far from the deck's copy fails} -body {
    set caps [gen_sizes::parse_caps $good good]
    dict set caps c_dec_wr_i [expr {[dict get $caps c_nand2] * 1.1}]
    gen_sizes::render $caps test
} -returnCodes error -match glob -result {c_nand2 * differs from the row decoder's c_dec_wr_i*}

test grid-rounding {widths go to the 5 nm grid, at least 0.15 um} -body {
    lmap width {0.05 0.1516 1.38389 1.1176 2.0} {gen_sizes::format_um [gen_sizes::grid_nm $width]}
} -result {0.150u 0.150u 1.385u 1.120u 2.000u}

test header-lines {the file says what made it and not to edit it} -body {
    set caps [gen_sizes::parse_caps $good good]
    lassign [gen_sizes::render $caps "the capacitances in caps_tt.log"] text
    lrange [split $text \n] 0 1
} -result {{* sram16x16 driver sizes} {* Generated by sizing/gen_sizes.tcl from the capacitances in caps_tt.log. Do not edit; rerun the generator.}}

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
