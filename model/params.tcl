#!/usr/bin/env tclsh
# timed model parameter sets

set project_root [file dirname [file dirname [file normalize [info script]]]]
cd $project_root
source benches/model_lib.tcl

# supply range, process corner and its supply; every set at three temperatures
set points {
    full ss 1.08
    full tt 1.2
    full ff 1.32
    low ss 0.95
    low tt 1.0
    low ff 1.05
}
set temperatures {-40 25 105}
set out_dir [expr {$argc > 0 ? [lindex $argv 0] : "model/params"}]
file mkdir $out_dir build/model


# fit every point, one signoff run per range and corner
set runs {}
foreach {range corner vdd} $points {
    set folder build/model/${range}_$corner
    set command [list signoff sim signoff/sram16x16.toml fit --corner $corner --at vdd=$vdd \
        --at temp=[join $temperatures ,] -j [llength $temperatures] --out $folder]
    puts "fitting $range range at $corner, $vdd V"
    flush stdout
    lappend runs [open "|$command 2>@1" r] $folder
}
set failed 0
foreach {channel folder} $runs {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        puts "$folder: signoff failed: $message"
        set failed 1
    }
    puts -nonewline $output
}

# collect the parameter files by the temperature in their title line
foreach {range corner vdd} $points {
    set found {}
    foreach source [glob -nocomplain build/model/${range}_$corner/spec/fit/*/params.svh] {
        set channel [open $source r]
        set title [gets $channel]
        close $channel
        if {![regexp {, (-?[0-9.]+) C$} $title -> temp]} {
            puts "$source: no temperature in \"$title\""
            set failed 1
            continue
        }
        set target [file join $out_dir [model::set_name $corner $vdd $temp].svh]
        file copy -force $source $target
        lappend found [expr {round($temp)}]
        puts "wrote $target"
    }
    if {[lsort -integer $found] ne [lsort -integer $temperatures]} {
        puts "$range range at $corner: parameter sets for [lsort -integer $found], expected $temperatures"
        set failed 1
    }
}
exit $failed
