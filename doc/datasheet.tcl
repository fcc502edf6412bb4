#!/usr/bin/env tclsh
# sram16x16 datasheets

set project_root [file dirname [file dirname [file normalize [info script]]]]

proc usage {} {
    puts stderr "usage: tclsh doc/datasheet.tcl OUTDIR ?-results DIR?"
    exit 2
}

if {$argc != 1 && $argc != 3} {
    usage
}
set out_dir [file normalize [lindex $argv 0]]
set results_dir [file join $project_root doc results]
if {$argc == 3} {
    if {[lindex $argv 1] ne "-results"} {
        usage
    }
    set results_dir [file normalize [lindex $argv 2]]
}

cd $project_root
source benches/model_lib.tcl
source doc/datasheet_lib.tcl

# supply ranges and the points of their parameter sets
set ranges {full low}
set corners {ss tt ff}
set temperatures {-40 25 105}
set columns 16

# sign-off rows of each range; "range" keeps the points inside the range's supply
set binding {
    full {
        macro read_access_full all
        macro write_time all
        macro hold_snm all
        macro write_margin all
        macro standby_leakage all
        macro standby_leakage_hot all
        macro cycle_energy all
        macro model_agreement range
        macro model_agreement_slow range
        macro model_patterns all
        macro model_params_current range
        macro model_params_current_slow range
        bist bist_verdicts all
        bist bist_reset all
        bist bist_user all
        bist flow_routing all
        bist flow_slack_slow_setup all
        bist flow_slack_slow_hold all
        bist flow_slack_fast_setup all
        bist flow_slack_fast_hold all
    }
    low {
        macro read_access_low all
        column column_read_delay all
        macro hold_snm all
        macro write_margin all
        macro standby_leakage all
        macro standby_leakage_hot all
        macro model_agreement range
        macro model_agreement_slow range
        macro model_patterns all
        macro model_params_current_slow range
        bist bist_verdicts all
        bist bist_reset all
        bist bist_user all
        bist flow_routing all
        bist flow_slack_low_setup all
        bist flow_slack_low_hold all
    }
}

# self-test clock period of each range (ns), as flow/bist/constraint.sdc names it
set bist_periods {full 5.0 low 10.0}

# blocks of the periphery, as named in the netlists
set periphery {
    addr_buf "address buffer"
    rowdec "row decoder"
    strobe_rd "read strobe buffer"
    strobe_wr "write strobe buffer"
    write_drv "write driver"
}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc ns {value} {
    return [format %.2f $value]
}

# worst figure of one row, inside a supply range if given
proc figure {source row {low ""} {high ""}} {
    global sources
    return [datasheet::binding [dict get $sources $source values] [dict get $sources $source tables] \
        $row [dict get $sources $source path] $low $high]
}

if {[catch {
    # read the sign-off results and configurations
    puts "reading $results_dir"
    flush stdout
    set macro_tables [datasheet::merge_tables \
        [datasheet::read_tables [files::read_text signoff/sram16x16.limits.toml] signoff/sram16x16.limits.toml] \
        [datasheet::read_tables [files::read_text signoff/sram16x16.toml] signoff/sram16x16.toml]]
    set column_tables [datasheet::read_tables [files::read_text signoff/column.toml] signoff/column.toml]
    set bist_tables [datasheet::read_tables [files::read_text signoff/bist.toml] signoff/bist.toml]
    set sources [dict create \
        macro [dict create tables $macro_tables path [file join $results_dir sram16x16_values.csv]] \
        column [dict create tables $column_tables path [file join $results_dir column_values.csv]] \
        bist [dict create tables $bist_tables path [file join $results_dir bist_values.csv]]]
    dict for {source content} $sources {
        dict set sources $source values [values::read [dict get $content path]]
    }
    set run [datasheet::results_run [files::read_text [file join $results_dir README.md]] \
        [file join $results_dir README.md]]

    set pending {}
    foreach line [split [files::read_text signoff/pending] \n] {
        if {[regexp {^(\w+)\s} $line -> key]} {
            lappend pending $key
        }
    }

    # device counts of the macro and its blocks
    puts "counting devices in ip/"
    set texts {}
    foreach path [lsort [glob -nocomplain ip/*.spi]] {
        lappend texts [files::read_text $path] $path
    }
    set subcircuits [datasheet::read_subcircuits $texts]
    set copies [datasheet::copies $subcircuits sram16x16]
    set macro_devices [datasheet::device_count $subcircuits sram16x16]
    set column_devices [datasheet::device_count $subcircuits column]
    if {![dict exists $copies column] || [dict get $copies column] != $columns} {
        error "sram16x16 does not hold $columns columns"
    }
    set area_rows [list [list column $columns $column_devices [expr {$columns * $column_devices}]]]
    set periphery_devices 0
    foreach {block words} $periphery {
        set each [datasheet::device_count $subcircuits $block]
        set number [dict get $copies $block]
        lappend area_rows [list $words $number $each [expr {$number * $each}]]
        incr periphery_devices [expr {$number * $each}]
    }
    if {$columns * $column_devices + $periphery_devices != $macro_devices} {
        error "the macro's $macro_devices devices are not its columns' and periphery's"
    }
    lappend area_rows [list "whole macro" "" "" $macro_devices]

    # the column's bounding box has no corner
    set column_area [datasheet::worst [values::row [dict get $sources macro values] column_area \
        [dict get $sources macro path]] none]
    set per_device [expr {[dict get $column_area value] / $column_devices}]
    set periphery_area [expr {$periphery_devices * $per_device}]
    set columns_area [expr {$columns * [dict get $column_area value]}]

    # parameter sets of both ranges
    puts "reading model/params"
    set sets {}
    foreach range $ranges {
        foreach corner $corners {
            foreach temp $temperatures {
                dict set sets $range $corner $temp [datasheet::parameter_set model/params $range $corner $temp]
            }
        }
    }
    set supplies {}
    foreach range $ranges {
        set volts {}
        foreach corner $corners {
            foreach temp $temperatures {
                lappend volts [dict get $sets $range $corner $temp vdd]
            }
        }
        dict set supplies $range [list [datasheet::least $volts] [datasheet::largest $volts]]
    }

    # shared values
    set shared [dict create \
        run_commit [dict get $run commit] \
        run_date [dict get $run date] \
        run_wall [dict get $run wall] \
        column_area [datasheet::shown [dict get $column_area value]] \
        column_devices $column_devices \
        periphery_devices $periphery_devices \
        device_area [format %.3f $per_device] \
        periphery_area [format %.0f $periphery_area] \
        columns_area [format %.0f $columns_area] \
        macro_area [format %.0f [expr {$columns_area + $periphery_area}]] \
        area_table [datasheet::table {Block Copies "Devices each" Devices} $area_rows]]

    set template [files::read_text doc/datasheet.md.in]
    file mkdir $out_dir

    foreach range $ranges {
        lassign [dict get $supplies $range] low high
        set other [lindex $ranges [expr {1 - [lsearch $ranges $range]}]]
        set values $shared
        dict set values range $range
        dict set values supply "[datasheet::volts $low] to [datasheet::volts $high] V"
        dict set values other_supply "[datasheet::volts [lindex [dict get $supplies $other] 0]] to [datasheet::volts [lindex [dict get $supplies $other] 1]] V"
        dict set values read_limit [datasheet::limit_words [datasheet::spec $macro_tables read_access_$range]]

        # timing table from the parameter sets
        set header {Figure From}
        set supply_words {}
        set figures {}
        set range_sets {}
        foreach corner $corners {
            lappend supply_words "$corner at [datasheet::volts [dict get $sets $range $corner -40 vdd]] V"
            foreach temp $temperatures {
                lappend header "$corner [datasheet::number $temp] C"
                set parameters [dict get $sets $range $corner $temp]
                dict for {name value} [datasheet::timing $parameters] {
                    dict lappend figures $name $value
                }
                lappend range_sets $parameters
            }
        }
        lappend header Largest
        set rows {}
        foreach {name words from} {
            read_access "read access" "read path, slower of a one and a zero"
            write_time "write time" "write path"
            write_through "write-through time" "write time plus read access"
            read_off "read-off time" T_READ_OFF
            rd_low "least rd-low time" T_RD_LOW_MIN
            wr_pulse "least wr pulse, address set ahead" T_WR_MIN
            wr_with_address "least wr pulse from the address, address with wr" T_WR_MIN_ADDR
            address_setup "address setup to wr rising" "by design"
            address_hold "address hold after wr falling" "by design"
            setup "bit_in setup to wr falling" T_SETUP
            hold "bit_in hold after wr falling" T_HOLD
        } {
            if {$name in {address_setup address_hold}} {
                set numbers [lrepeat [expr {[llength $header] - 3}] 0.0]
            } else {
                set numbers [dict get $figures $name]
            }
            lappend rows [list $words $from {*}[lmap value $numbers {ns $value}] [ns [datasheet::largest $numbers]]]
        }
        dict set values corner_supplies "[join [lrange $supply_words 0 end-1] {, }] and [lindex $supply_words end]"
        dict set values timing_table [datasheet::table $header $rows]
        dict set values read_access_largest [ns [datasheet::largest [dict get $figures read_access]]]
        dict set values address_margin [ns [datasheet::address_hold_margin $range_sets]]
        if {[datasheet::largest [dict get $figures hold]] == 0} {
            dict set values hold_sentence "It may change at the instant wr falls, because the write driver delays the data until the word line has closed."
        } else {
            dict set values hold_sentence "It must stay stable for the bit_in hold time after wr falls."
        }

        # sign-off rows
        set rows {}
        foreach {source row filter} [dict get $binding $range] {
            set entry [expr {$filter eq "range" ? [figure $source $row $low $high] : [figure $source $row]}]
            lappend rows [list $row [dict get $entry spec about] [dict get $entry limit] [datasheet::figure_words $entry] \
                [datasheet::point_words [dict get $entry point]] [dict get $entry netlist]]
        }
        dict set values signoff_table [datasheet::table {Row Measures Limit Figure Where Netlist} $rows]

        # hot standby, missed and pending
        set hot [figure macro standby_leakage_hot]
        if {"standby_leakage_hot" ni $pending} {
            error "signoff/pending no longer lists standby_leakage_hot, so the datasheet's text on it is stale"
        }
        dict set values hot_figure [datasheet::figure_words $hot]
        dict set values hot_where [datasheet::point_words [dict get $hot point]]
        dict set values hot_limit [datasheet::limit_words [dict get $hot spec]]

        set energy [figure macro cycle_energy]
        dict set values energy_figure [datasheet::figure_words $energy]
        dict set values energy_where [datasheet::point_words [dict get $energy point]]

        # committed parameter sets of this range that the sign-off compares
        set drifts [list [figure macro model_params_current_slow $low $high]]
        if {$range eq "full"} {
            lappend drifts [figure macro model_params_current $low $high]
        }
        dict set values drift_figure [datasheet::figure_words [datasheet::worst $drifts max]]

        # self-test, from the flow's and its bench's figures
        set period [dict get $bist_periods $range]
        set cycles [dict get [figure bist bist_cycles] value]
        dict set values bist_period "[datasheet::number $period] ns"
        dict set values bist_cycles [format %.0f $cycles]
        dict set values bist_time [format "%.2f us" [expr {$cycles * $period / 1000.0}]]
        set added [expr {[dict get [figure bist flow_pass_largest_slow] value] + [dict get [figure bist flow_bit_out_largest_slow] value]}]
        if {$range eq "full"} {
            set spread [datasheet::worst [list [figure bist flow_pass_spread_slow] [figure bist flow_pass_spread_fast]] max]
            dict set values bist_user_where "the larger of the slow and fast corners, 5 % derate"
        } else {
            set derate [dict get [figure bist flow_low_derate] value]
            set spread [figure bist flow_pass_spread_low]
            set added [expr {$added * $derate}]
            dict set values bist_derate [format %.2f [expr {1.05 * $derate}]]
            dict set values bist_user_where "slow corner with the cell derate above"
        }
        dict set values bist_user_setup [format "%.2f ns" [dict get $spread value]]
        dict set values bist_user_added [format "%.2f ns" $added]

        # fill and write
        set text [datasheet::reflow [datasheet::fill $template $values $range doc/datasheet.md.in] 76]
        set path [file join $out_dir datasheet_$range.md]
        set channel [open $path w]
        puts $channel "<!-- Generated by doc/datasheet.tcl from doc/datasheet.md.in, model/params and doc/results/. Edit those, not this file. -->"
        puts -nonewline $channel "[string trimright $text \n]\n"
        close $channel
        puts "wrote $path"
    }
} message]} {
    fail $message
}
