#!/usr/bin/env tclsh
# Driver size generator

set sizing_dir [file dirname [file normalize [info script]]]
set project_root [file dirname $sizing_dir]
source [file join $sizing_dir logical_effort.tcl]
source [file join $project_root lib netlist.tcl]

namespace eval gen_sizes {
    variable deck [file join $::sizing_dir caps.sp]

    # Measurements the sizing needs, in fF or, for s_*, ps/fF
    variable required {
        c_inv c_inv1 c_inv1_mid c_long c_skew4 c_nand2 c_nand2_b c_nand4
        c_nor2 c_nor2_b c_delay c_comp c_trip c_keep c_wwl c_rwl c_rwl_b
        c_wbl c_rbl c_dec_a3 c_dec_a0 c_dec_wr_i c_dec_rd_i c_dec_rd_n c_rd_n
        s_inv s_long s_nand2 s_nand4 s_nor2 s_delay s_comp s_trip
    }

    # Fixed devices that the deck copies, as {deck name, block file, device}.
    # The deck gets each one's w and l as NAME_w and NAME_l.
    variable fixed_devices {
        delay_n1 write_drv.spi xdelay4_n1
        delay_n0 write_drv.spi xdelay4_n0
        delay_p1 write_drv.spi xdelay4_p1
        delay_p0 write_drv.spi xdelay4_p0
        comp_n   write_drv.spi xcomp_n_n
        comp_p   write_drv.spi xcomp_n_p
        trip_n   read_buf.spi  xtrn
        trip_p   read_buf.spi  xtrp
        keep     read_buf.spi  xkpa
    }

    # blocks that the deck instantiates
    variable deck_blocks {bit_half.spi bitcell.spi rowdec.spi read_buf.spi}

    # wire estimates, fF/um and um
    variable wire_cap 0.15
    variable rows 16
    variable columns 16
    variable cell_height 3.02

    # Wire capacitance of the drawn column, fF: all capacitors on each net of
    # build/extracted/column.spice (signoff extract signoff/column.toml
    # column), per column for the row lines and whole for the bit lines. The
    # heavier of wwl0 and wwl7 and of wbl and wbl_b is taken.
    variable drawn_wire {wwl 2.40 rwl 1.99 rwl_b 1.05 rd_n 1.27 wbl 17.97}
    variable bit_out_load 10.0

    # unit inverter, um
    variable unit_wn 0.3
    variable unit_wp 0.45

    # wr_i pull-up as a fraction of the matching PMOS
    variable skew 0.25

    # width grid and floor, nm
    variable grid 5
    variable min_width 150

    # gate copies in the deck against the row decoder's own pins
    variable copy_tolerance 0.05
}

# Read "name = value" lines; every required name must appear with one
# positive number. Anything else in the text is ignored.
proc gen_sizes::parse_caps {text source} {
    variable required
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        set value [string trim $value]
        if {$name ni $required} {
            continue
        }
        if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
            error "$source: measurement $name is not a number: \"$value\""
        }
        set number [expr {double($value)}]
        if {!($number > 0) || $number == Inf} {
            error "$source: measurement $name must be positive and finite, got $value"
        }
        if {[dict exists $found $name] && [dict get $found $name] != $number} {
            error "$source: measurement $name appears twice with different values"
        }
        dict set found $name $number
    }
    set missing {}
    foreach name $required {
        if {![dict exists $found $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "$source: missing measurement[expr {[llength $missing] > 1 ? {s} : {}}]: [join $missing {, }]"
    }
    return $found
}

proc gen_sizes::read_caps {path} {
    if {![file isfile $path]} {
        error "$path: no such measurement file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parse_caps $text $path]
}

# Text of blocks.spi: the block includes and the fixed device sizes
proc gen_sizes::blocks_text {ip_folder} {
    variable fixed_devices
    variable deck_blocks
    set lines {}
    foreach file $deck_blocks {
        set path [file join $ip_folder $file]
        if {![file isfile $path]} {
            error "$path: no such block file"
        }
        lappend lines ".include [file normalize $path]"
    }
    set texts {}
    foreach {name file device} $fixed_devices {
        set path [file join $ip_folder $file]
        if {![dict exists $texts $file]} {
            if {![file isfile $path]} {
                error "$path: no such block file"
            }
            set channel [open $path r]
            dict set texts $file [read $channel]
            close $channel
        }
        lassign [netlist::device_size [dict get $texts $file] $device $path] w l
        lappend lines [format ".param %s_w=%gu %s_l=%gu" $name $w $name $l]
    }
    return [join $lines \n]\n
}

# Run the deck in its own folder and return the log's text
proc gen_sizes::run_deck {folder {ip_folder ""}} {
    variable deck
    if {$ip_folder eq ""} {
        set ip_folder [file join $::project_root ip]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's models cannot be found"
    }
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "$init: the kit's .spiceinit is missing"
    }

    # write the block includes and fixed sizes beside the run
    set blocks [blocks_text $ip_folder]
    file mkdir $folder
    set channel [open [file join $folder blocks.spi] w]
    puts -nonewline $channel $blocks
    close $channel

    # copy the kit's init beside the run, single-threaded
    file copy -force $init [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel

    # run ngspice from the folder
    set ::env(PDK) ihp-sg13g2
    set log [file join $folder caps.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& caps.log} message]
    cd $here
    if {$status} {
        error "ngspice failed on $deck ($message); see $log"
    }
    return $log
}

# Logical efforts and gate capacitances from the measurements
proc gen_sizes::gate_table {caps} {
    variable copy_tolerance
    dict with caps {}

    # Compare each gate copy with the decoder's own pin, so a resized
    # row decoder cannot leave the deck's copies behind unnoticed. The rd_n
    # pin's nor2 stands in at unit drive.
    foreach {copy pin} {c_nand2 c_dec_wr_i c_nand2 c_dec_rd_i c_nand4 c_dec_a3 c_nor2 c_dec_rd_n} {
        set ratio [expr {[set $pin] / [set $copy]}]
        if {abs($ratio - 1.0) > $copy_tolerance} {
            error "$copy ([format %.3f [set $copy]] fF) differs from the row decoder's\
                $pin ([format %.3f [set $pin]] fF); update the gate copies in sizing/caps.sp"
        }
    }

    # g = (s C) / (s_inv C_inv), by delay slope against load
    # Macro pins are taken as driven by the kit's sg13g2_buf_2, as in every
    # testbench. Its output stage is two sg13g2_inv_1, so pin paths start there.
    # The rwl_b nor2 stays at unit drive; its effort and capacitance are
    # those of its sel_n pin, the one that loads the nand4.
    set reference [expr {$s_inv * $c_inv}]
    return [dict create \
        inv    [dict create g 1.0 c $c_inv] \
        long   [dict create g [expr {$s_long * $c_long / $reference}] c $c_long] \
        nand2  [dict create g [expr {$s_nand2 * $c_nand2 / $reference}] c $c_nand2] \
        nand4  [dict create g [expr {$s_nand4 * $c_nand4 / $reference}] c $c_nand4] \
        nor2   [dict create g [expr {$s_nor2 * $c_nor2_b / $reference}] c $c_nor2_b] \
        delay  [dict create g [expr {$s_delay * $c_delay / $reference}] c $c_delay] \
        comp   [dict create g [expr {$s_comp * $c_comp / $reference}] c $c_comp] \
        trip   [dict create g [expr {$s_trip * $c_trip / $reference}] c $c_trip] \
        skew   [dict create g [expr {$c_skew4 / (4.0 * $c_inv)}] c [expr {$c_skew4 / 4.0}]] \
        kit    [dict create g 1.0 c [expr {2.0 * $c_inv1}]] \
    ]
}

# Wire and gate loads of every line, fF. nor_drive is the rwl_b nor2's
# drive in units of the nor2 form, which sets its share of rd_n.
proc gen_sizes::load_table {caps nor_drive} {
    variable wire_cap
    variable rows
    variable columns
    variable cell_height
    variable bit_out_load
    variable drawn_wire
    dict with caps {}

    # row lines and bit lines from the drawn column, decoder lines estimated
    foreach line {wwl rwl rwl_b rd_n} {
        set row_wire($line) [expr {$columns * [dict get $drawn_wire $line]}]
    }
    set column_wire [expr {$wire_cap * $rows * $cell_height}]

    # address lines take the heavier nand4 pin
    set address_pin [expr {max($c_dec_a3, $c_dec_a0)}]

    # the decoder's rd_n pin with the stand-in nor2 swapped for the sized one
    set rd_n_pin [expr {$c_dec_rd_n - $c_nor2 + $nor_drive * $c_nor2}]

    return [dict create \
        a      [expr {$rows / 2 * $address_pin + $column_wire}] \
        rd_n   [expr {$columns * $c_rd_n + $row_wire(rd_n) + $rows * $rd_n_pin + $column_wire}] \
        rd_i   [expr {$rows * $c_dec_rd_i + $column_wire}] \
        wr_i   [expr {$rows * $c_dec_wr_i + $column_wire}] \
        sel    [expr {2 * $c_nand2_b}] \
        wwl    [expr {$columns * $c_wwl + $row_wire(wwl)}] \
        rwl    [expr {$columns * $c_rwl + $row_wire(rwl)}] \
        rwl_b  [expr {$columns * $c_rwl_b + $row_wire(rwl_b)}] \
        wbl    [expr {$rows * $c_wbl + [dict get $drawn_wire wbl]}] \
        tb     $c_keep \
        comp_n $c_comp \
        bit_out $bit_out_load \
    ]
}

# Paths as {name input {stage ...} load {driver ...}}: the input gate is
# fixed, each stage is {form off}, and driver names the stages that set a
# width pair, with "-" for fixed ones. Form long follows the netlists, which
# draw the PMOS of dec_wwl, dec_rwl, rd_i, wr_i and both bit-line drivers
# 0.2 um long for leakage. The nand4's sel_n output drives the sel inverter
# and the rwl_b nor2. The nor2 stays at unit drive: rwl_b leads rwl by more
# than its own delay, and every unit more on sel_n slows rwl (doc/failures.md),
# so it is the off-path load of row_select and the fixed input of
# read_word_b.
proc gen_sizes::path_table {loads nor_in} {
    dict with loads {}
    return [list \
        [list address kit [list {kit 0} [list inv $a] {inv 0}] $a {- abuf_an abuf_a}] \
        [list read_strobe kit [list {kit 0} [list inv $rd_n] {long 0}] $rd_i {- rd_n rd_i}] \
        [list write_strobe kit [list {kit 0} {inv 0} {skew 0}] $wr_i {- wr_n wr_i}] \
        [list row_select nand4 [list [list nand4 $nor_in] {long 0}] $sel {- dec_sel}] \
        [list read_word_b nor2 [list {nor2 0} {inv 0}] $rwl_b {dec_nor dec_rwlb}] \
        [list write_word nand2 [list {nand2 0} {long 0}] $wwl {- dec_wwl}] \
        [list read_word nand2 [list {nand2 0} {long 0}] $rwl {- dec_rwl}] \
        [list bit_line delay [list [list delay $comp_n] {long 0} {long 0}] $wbl {- wdrv_data wdrv_wbl}] \
        [list bit_line_b comp [list {comp 0} {long 0} {long 0}] $wbl {- wdrv_comp wdrv_wblb}] \
        [list output trip [list [list trip $tb] {inv 0}] $bit_out {- col_out}] \
    ]
}

# Round to the grid in nm, at least the floor
proc gen_sizes::grid_nm {width_um} {
    variable grid
    variable min_width
    set nm [expr {$grid * round($width_um * 1000.0 / $grid)}]
    return [expr {max($nm, $min_width)}]
}

proc gen_sizes::format_um {nm} {
    return [format "%d.%03du" [expr {$nm / 1000}] [expr {$nm % 1000}]]
}

# Width pair for a form with input capacitance cap
proc gen_sizes::widths {form cap gates} {
    variable unit_wn
    variable unit_wp
    variable skew
    set drive [expr {$cap / [dict get $gates $form c]}]
    switch -- $form {
        inv - long {
            set wn [expr {$drive * $unit_wn}]
            set wp [expr {$drive * $unit_wp}]
        }
        nor2 {
            set wn [expr {$drive * $unit_wn}]
            set wp [expr {$drive * 2.0 * $unit_wp}]
        }
        skew {
            set wn [expr {$drive * $unit_wn}]
            set wp [expr {$drive * $unit_wp * $skew}]
        }
        default {
            error "no width rule for form $form"
        }
    }
    return [list [grid_nm $wn] [grid_nm $wp]]
}

# Size one path; returns the result of logical_effort::size_path
proc gen_sizes::size_one {path gates} {
    lassign $path name input stages load
    set le_stages {}
    foreach stage $stages {
        lassign $stage form off
        lappend le_stages [dict create g [dict get $gates $form g] off $off]
    }
    return [logical_effort::size_path [dict get $gates $input c] $le_stages $load]
}

# Size every path; returns {lines report}
proc gen_sizes::size_all {caps} {
    set gates [gate_table $caps]

    # the rwl_b nor2 at unit drive: its sel_n pin loads the nand4, and its
    # rd_n pin is one unit of the rd_n line
    set nor_in [dict get $gates nor2 c]
    set loads [load_table $caps 1.0]

    set lines {}
    set report {}
    foreach path [path_table $loads $nor_in] {
        lassign $path name input stages load drivers
        set result [size_one $path $gates]
        lappend lines [format "* %s: load %.2f fF, F %.2f, f %.2f" \
            [string map {_ " "} $name] $load [dict get $result F] [dict get $result f]]
        lappend report [format "%-12s load %6.2f fF  F %6.2f  B %5.2f  f %5.2f" \
            $name $load [dict get $result F] [dict get $result B] [dict get $result f]]
        foreach driver $drivers stage $stages cap [dict get $result caps] {
            if {$driver eq "-"} {
                continue
            }
            lassign [widths [lindex $stage 0] $cap $gates] wn wp
            lappend lines ".param ${driver}_wn=[format_um $wn] ${driver}_wp=[format_um $wp]"
        }
    }
    return [list $lines $report]
}

# The whole file as text
proc gen_sizes::render {caps origin} {
    variable wire_cap
    variable skew
    lassign [size_all $caps] lines report
    set head [list \
        "* sram16x16 driver sizes" \
        "* Generated by sizing/gen_sizes.tcl from $origin. Do not edit; rerun the generator." \
        [format "* Row lines and bit lines carry the drawn column's extracted wires; decoder wires are taken at %.2f fF/um. The wr_i driver falls fast and rises slowly:" $wire_cap] \
        [format "* its NMOS has the logical-effort width and its PMOS %.2f of the matching one." $skew] \
    ]
    set measured {}
    foreach name {c_inv c_nand2 c_nand4 c_wwl c_rwl c_rwl_b c_wbl c_rd_n c_keep} {
        lappend measured [format "%s %.3f" $name [dict get $caps $name]]
    }
    lappend head "* measured, fF: [join $measured {, }]"
    return [list [join [concat $head $lines] \n]\n $report]
}

proc gen_sizes::usage {} {
    return "usage: tclsh sizing/gen_sizes.tcl -out FILE ?-caps MEASURED_LOG? ?-run FOLDER?"
}

proc gen_sizes::main {arguments} {
    set out ""
    set caps_file ""
    set run_folder [file join $::project_root build sizes caps]
    foreach {option value} $arguments {
        switch -- $option {
            -out { set out $value }
            -caps { set caps_file $value }
            -run { set run_folder $value }
            default { error [usage] }
        }
    }
    if {[llength $arguments] % 2 != 0 || $out eq ""} {
        error [usage]
    }

    # measure or read
    set started [clock milliseconds]
    if {$caps_file eq ""} {
        puts "running sizing/caps.sp in $run_folder"
        flush stdout
        set log [run_deck $run_folder]
        set caps [read_caps $log]
        set origin "the capacitances that sizing/caps.sp measures at tt, 1.20 V, 25 C"
    } else {
        puts "reading $caps_file"
        set caps [read_caps $caps_file]
        set origin "the capacitances in $caps_file"
    }
    puts "read [dict size $caps] measurements"

    # size and write
    lassign [render $caps $origin] text report
    foreach line $report {
        puts $line
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    puts "wrote $out in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gen_sizes::main $argv} message]} {
        puts stderr "gen_sizes: $message"
        exit 1
    }
}
