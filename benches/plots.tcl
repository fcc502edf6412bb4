#!/usr/bin/env tclsh
# Bench plots through gnuplot

source [file join [file dirname [file dirname [file normalize [info script]]]] lib values.tcl]

namespace eval plots {
    variable corner_colours {ss "#c0392b" tt "#1b1b1b" ff "#2166ac"}
}

proc plots::progress {text} {
    puts "plots: $text"
    flush stdout
}

# One curve of a temperature sweep from one values.csv: its corner, its vdd
# and the {temp value} points in rising temperature.
proc plots::temperature_curve {path row unit} {
    set corner ""
    set vdd ""
    set points {}
    foreach entry [values::row [values::read $path] $row $path] {
        set where [dict get $entry where]
        set value [dict get $entry value]
        if {[dict get $entry unit] ne $unit} {
            error "$path: $row is in [dict get $entry unit], expected $unit"
        }
        set place [values::place $where]
        foreach key {temp vdd} {
            if {![dict exists $place $key]} {
                error "$path: $row at \"$where\" has no $key"
            }
        }
        if {$corner eq ""} {
            set corner [dict get $place corner]
            set vdd [dict get $place vdd]
        } elseif {[dict get $place corner] ne $corner || [dict get $place vdd] != $vdd} {
            error "$path: $row holds more than one corner or vdd"
        }
        lappend points [list [dict get $place temp] $value]
    }
    set points [lsort -real -index 0 $points]
    set temps [lmap point $points {lindex $point 0}]
    if {[llength [lsort -unique -real $temps]] != [llength $temps]} {
        error "$path: $row has a temperature twice"
    }
    return [list $corner $vdd $points]
}

# Read a wrdata file written with wr_singlescale and wr_vecnames into a dict
# of columns, keyed by vector name.
proc plots::read_wrdata {path} {
    set lines [split [string trim [files::read_text $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "$path: no vector names in the first line"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path:$line_number: expected [llength $names] values, found [llength $values]"
        }
        foreach name $names value $values {
            if {![values::number $value]} {
                error "$path:$line_number: $name is not a number: $value"
            }
            dict lappend columns $name $value
        }
    }
    if {$line_number < 3} {
        error "$path: fewer than two points"
    }
    return $columns
}

# Both wings of a butterfly.data as rows "xa ya xb yb". Half A maps xa to
# ya and half B maps yb to xb, so with half A taken as the one that drives
# q_b, each pair is a point (V(q), V(q_b)).
proc plots::wings {path} {
    set columns [read_wrdata $path]
    foreach name {v(xa) v(ya) v(xb) v(yb)} {
        if {![dict exists $columns $name]} {
            error "$path: no column $name"
        }
    }
    set rows {}
    foreach xa [dict get $columns v(xa)] ya [dict get $columns v(ya)] \
            xb [dict get $columns v(xb)] yb [dict get $columns v(yb)] {
        lappend rows "$xa $ya $xb $yb"
    }
    return $rows
}

# The value printed as "name = number" in an ngspice log.
proc plots::printed {path name} {
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" [files::read_text $path]]
    if {[llength $values] != 2} {
        error "$path: expected one $name, found [expr {[llength $values] / 2}]"
    }
    set value [lindex $values 1]
    if {![values::number $value]} {
        error "$path: $name is not a number: $value"
    }
    return $value
}

# Corner, vdd and temperature of a run, from the title line that signoff
# gives its run.sp ("* run at tt, 0.95 V, 25 C").
proc plots::run_place {path} {
    set title [lindex [split [files::read_text $path] \n] 0]
    if {![regexp {^\* run at ([a-z]+), (\S+) V, (\S+) C} $title -> corner vdd temp]
            || ![values::number $vdd] || ![values::number $temp]} {
        error "$path: cannot read the corner from \"$title\""
    }
    list $corner $vdd $temp
}

# Run folders of a bench under a signoff output folder, ordered by sample
# number; a run without samples comes alone.
proc plots::run_folders {out bench} {
    set folders [glob -nocomplain -type d -directory [file join $out spec $bench] *]
    if {![llength $folders]} {
        error "$out: no run of $bench"
    }
    set keyed {}
    foreach folder $folders {
        if {[regexp {_sample_(\d+)$} $folder -> sample]} {
            lappend keyed [list [scan $sample %d] $folder]
        } else {
            lappend keyed [list 0 $folder]
        }
    }
    set keyed [lsort -integer -index 0 $keyed]
    set samples [lmap item $keyed {lindex $item 0}]
    if {[llength [lsort -unique -integer $samples]] != [llength $samples]} {
        error "$out: runs of $bench mix nominal and samples"
    }
    return [lmap item $keyed {lindex $item 1}]
}

# The least and the greatest of a list.
proc plots::span {values} {
    if {![llength $values]} {
        error "no values"
    }
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# Run a gnuplot script in a scratch folder and check that it left a PNG.
proc plots::gnuplot {script data output} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot not found (apt package gnuplot-nox)"
    }
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        plots_[pid]_[clock clicks]]
    file mkdir $folder
    dict for {name text} $data {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set channel [open [file join $folder plot.gp] w]
    puts $channel "set output '[file normalize $output]'"
    puts $channel $script
    close $channel
    file delete $output
    set here [pwd]
    cd $folder
    set status [catch {exec gnuplot plot.gp 2>@1} message]
    cd $here
    file delete -force $folder
    # gnuplot ends well after a warning such as an empty data file, so any
    # message fails the plot
    if {$status || $message ne ""} {
        file delete $output
        error "gnuplot failed: $message"
    }
    if {![file isfile $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
    progress "wrote $output ([file size $output] bytes)"
}

# Read access against temperature, one panel for each supply range. The
# ranges are {title {folder ...}} pairs of signoff output folders.
proc plots::access {output ranges} {
    variable corner_colours
    set data {}
    set panels {}
    set least Inf
    set greatest -Inf
    set index 0
    foreach {title folders} $ranges {
        set lines {}
        foreach folder $folders {
            set path [file join $folder spec values.csv]
            progress "reading $path"

            # Every read.access_ns row is judged at the --at points of the
            # run, so read_access_full carries the figure in both ranges.
            lassign [temperature_curve $path read_access_full ns] corner vdd points
            set name curve[incr index].dat
            dict set data $name [join [lmap point $points {join $point " "}] \n]\n
            foreach point $points {
                set least [expr {min($least, [lindex $point 1])}]
                set greatest [expr {max($greatest, [lindex $point 1])}]
            }
            set colour [expr {[dict exists $corner_colours $corner] ? [dict get $corner_colours $corner] : "#7f7f7f"}]
            lappend lines "'$name' using 1:2 with linespoints lw 2 pt 7 ps 0.8 lc rgb '$colour' title '$corner, $vdd V'"
        }
        lappend panels $title $lines
    }

    # one y scale for both panels, from zero
    set top [expr {ceil($greatest * 1.15 * 2) / 2.0}]
    set script [list \
        "set terminal pngcairo size 760,400 font 'sans,9'" \
        "set multiplot layout 1,[expr {[llength $panels] / 2}] title 'Read access against temperature (read bench, extracted column)'" \
        "set xlabel 'Temperature (C)'" \
        "set ylabel 'Read access (ns)'" \
        "set xrange \[-55:120\]" \
        "set xtics (-40, 25, 105)" \
        "set yrange \[0:$top\]" \
        "set grid" \
        "set key bottom right"]
    foreach {title lines} $panels {
        lappend script "set title '$title'" "plot [join $lines {, }]"
    }
    lappend script "unset multiplot"
    gnuplot [join $script \n] $data $output
    progress [format "read access from %.3f to %.3f ns" $least $greatest]
}

# Hold butterfly of the nominal cell over its mismatch samples. Each run
# folder holds butterfly.data and the run's butterfly_snm_mv in run.log.
proc plots::butterfly {output nominal samples count} {
    set nominal_folders [run_folders $nominal butterfly]
    if {[llength $nominal_folders] != 1} {
        error "$nominal: expected one nominal run, found [llength $nominal_folders]"
    }
    set sample_folders [run_folders $samples butterfly]
    if {[llength $sample_folders] != $count} {
        error "$samples: expected $count samples, found [llength $sample_folders]"
    }

    # one gnuplot block for each run, nominal last, so that it is drawn on top
    set place [run_place [file join [lindex $nominal_folders 0] run.sp]]
    lassign $place corner vdd temp
    set blocks {}
    set margins {}
    foreach folder [list {*}$sample_folders [lindex $nominal_folders 0]] {
        if {[run_place [file join $folder run.sp]] ne $place} {
            error "$folder: not run at $corner, $vdd V, $temp C as the nominal cell"
        }
        lappend blocks [join [wings [file join $folder butterfly.data]] \n]
        lappend margins [printed [file join $folder run.log] butterfly_snm_mv]
    }
    progress "read [llength $blocks] runs"
    set nominal_margin [lindex $margins end]
    lassign [span [lrange $margins 0 end-1]] least greatest
    set last [expr {[llength $blocks] - 1}]

    set script [list \
        "set terminal pngcairo size 480,520 font 'sans,9'" \
        "set title 'Hold butterfly at $corner, $vdd V, $temp C (butterfly bench, schematic cell)'" \
        "set xlabel 'V(q) (V)'" \
        "set ylabel 'V(q\\_b) (V)'" \
        "set xrange \[0:$vdd\]" \
        "set yrange \[0:$vdd\]" \
        "set size ratio -1" \
        "set grid" \
        "set key below" \
        [format "plot for \[run=0:%d\] 'butterfly.dat' index run using 1:2 with lines lw 1 lc rgb '#9ab5d6' notitle, \\" [expr {$last - 1}]] \
        [format "  for \[run=0:%d\] 'butterfly.dat' index run using 3:4 with lines lw 1 lc rgb '#9ab5d6' notitle, \\" [expr {$last - 1}]] \
        [format "  NaN with lines lw 1 lc rgb '#9ab5d6' title '%d samples, hold SNM %.0f to %.0f mV', \\" $count $least $greatest] \
        "  'butterfly.dat' index $last using 1:2 with lines lw 3 lc rgb '#000000' title '[format {nominal, hold SNM %.0f mV} $nominal_margin]', \\" \
        "  'butterfly.dat' index $last using 3:4 with lines lw 3 lc rgb '#000000' notitle"]
    gnuplot [join $script \n] [dict create butterfly.dat [join $blocks \n\n\n]\n] $output
    progress [format "hold SNM nominal %.1f mV, samples %.1f to %.1f mV" $nominal_margin $least $greatest]
}

proc plots::usage {} {
    puts stderr "usage: plots.tcl access PNG -range TITLE OUT... ?-range TITLE OUT...?"
    puts stderr "       plots.tcl butterfly PNG NOMINAL_OUT SAMPLES_OUT COUNT"
    exit 2
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments [lassign $argv kind output]
    switch -- $kind {
        access {
            set ranges {}
            foreach argument $arguments {
                if {$argument eq "-range"} {
                    lappend ranges {} {}
                } elseif {![llength $ranges]} {
                    plots::usage
                } elseif {[lindex $ranges end-1] eq ""} {
                    lset ranges end-1 $argument
                } else {
                    lset ranges end [list {*}[lindex $ranges end] $argument]
                }
            }
            if {![llength $ranges] || "" in $ranges} {
                plots::usage
            }
            set command [list plots::access $output $ranges]
        }
        butterfly {
            if {[llength $arguments] != 3} {
                plots::usage
            }
            set command [list plots::butterfly $output {*}$arguments]
        }
        default {
            plots::usage
        }
    }
    if {[catch $command message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
