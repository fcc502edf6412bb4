# GDSII writer for test layouts

# A case file holds one cell after another, in um:
#   units 0.001                        database unit (optional, default 0.001 um)
#   cell NAME
#   box LAYER x1 y1 x2 y2
#   polygon LAYER x y x y ...
#   path LAYER TYPE WIDTH x y x y ... [extend BEGIN END]
#   text LAYER STRING x y
#   sref CELL x y [angle A] [mirror] [mag M]
#   aref CELL COLUMNS ROWS x y column_x column_y row_x row_y [angle A] [mirror]
# LAYER is a name below or layer/datatype.
namespace eval gdswrite {
    variable layers {
        Activ 1/0  GatPoly 5/0  Cont 6/0  nSD 7/0  Metal1 8/0  Metal2 10/0
        pSD 14/0  Via1 19/0  Metal3 30/0  NWell 31/0  Metal4 50/0  Metal5 67/0
        TopMetal1 126/0  TopMetal2 134/0
    }
}

proc gdswrite::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {round($value * 2.0**56)}]
    if {$mantissa >= 2**56} {
        set mantissa [expr {$mantissa / 16}]
        incr exponent
    }
    return "[binary format cu [expr {$sign | $exponent}]][string range [binary format W $mantissa] 1 end]"
}

proc gdswrite::record {type datatype {payload ""}} {
    if {[string length $payload] % 2} {
        append payload "\0"
    }
    return "[binary format Sucucu [expr {4 + [string length $payload]}] $type $datatype]$payload"
}

proc gdswrite::int16 {type args} {
    record $type 2 [binary format S* $args]
}

proc gdswrite::int32 {type args} {
    record $type 3 [binary format I* $args]
}

proc gdswrite::text {type string} {
    record $type 6 $string
}

proc gdswrite::layer {name} {
    variable layers
    if {[dict exists $layers $name]} {
        set name [dict get $layers $name]
    }
    if {![regexp {^(\d+)/(\d+)$} $name -> number datatype]} {
        error "unknown layer $name"
    }
    list $number $datatype
}

# Turn a case file into GDSII bytes.
proc gdswrite::from_case {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set dbu 0.001
    set dates [lrepeat 12 0]
    set body ""
    set open 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set rest [lrange $words 1 end]
        switch -- [lindex $words 0] {
            units {
                set dbu [lindex $rest 0]
            }
            cell {
                if {$open} {
                    append body [record 0x07 0]
                }
                append body [int16 0x05 {*}$dates] [text 0x06 [lindex $rest 0]]
                set open 1
            }
            box {
                lassign [layer [lindex $rest 0]] layer_number datatype
                lassign [lmap value [lrange $rest 1 4] {db $value $dbu}] x1 y1 x2 y2
                append body [record 0x08 0] [int16 0x0D $layer_number] [int16 0x0E $datatype] \
                    [int32 0x10 $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] [record 0x11 0]
            }
            polygon {
                lassign [layer [lindex $rest 0]] layer_number datatype
                set points [lmap value [lrange $rest 1 end] {db $value $dbu}]
                lappend points {*}[lrange $points 0 1]
                append body [record 0x08 0] [int16 0x0D $layer_number] [int16 0x0E $datatype] \
                    [int32 0x10 {*}$points] [record 0x11 0]
            }
            path {
                lassign [layer [lindex $rest 0]] layer_number datatype
                set type [lindex $rest 1]
                set width [db [lindex $rest 2] $dbu]
                set coordinates [lrange $rest 3 end]
                set extension {}
                set at [lsearch $coordinates extend]
                if {$at >= 0} {
                    set extension [lmap value [lrange $coordinates [expr {$at + 1}] end] {db $value $dbu}]
                    set coordinates [lrange $coordinates 0 [expr {$at - 1}]]
                }
                append body [record 0x09 0] [int16 0x0D $layer_number] [int16 0x0E $datatype] \
                    [int16 0x21 $type] [int32 0x0F $width]
                if {[llength $extension]} {
                    append body [int32 0x30 [lindex $extension 0]] [int32 0x31 [lindex $extension 1]]
                }
                append body [int32 0x10 {*}[lmap value $coordinates {db $value $dbu}]] [record 0x11 0]
            }
            text {
                lassign [layer [lindex $rest 0]] layer_number datatype
                append body [record 0x0C 0] [int16 0x0D $layer_number] [int16 0x16 $datatype] \
                    [int32 0x10 [db [lindex $rest 2] $dbu] [db [lindex $rest 3] $dbu]] \
                    [text 0x19 [lindex $rest 1]] [record 0x11 0]
            }
            sref - aref {
                set kind [lindex $words 0]
                set name [lindex $rest 0]
                if {$kind eq "sref"} {
                    set points [lmap value [lrange $rest 1 2] {db $value $dbu}]
                    set options [lrange $rest 3 end]
                } else {
                    set colrow [lrange $rest 1 2]
                    lassign [lrange $rest 3 8] x y cx cy rx ry
                    set points [lmap value [list $x $y \
                        [expr {$x + [lindex $colrow 0] * $cx}] [expr {$y + [lindex $colrow 0] * $cy}] \
                        [expr {$x + [lindex $colrow 1] * $rx}] [expr {$y + [lindex $colrow 1] * $ry}]] {db $value $dbu}]
                    set options [lrange $rest 9 end]
                }
                set angle 0
                set mirror 0
                set mag 1
                for {set i 0} {$i < [llength $options]} {incr i} {
                    switch -- [lindex $options $i] {
                        angle {set angle [lindex $options [incr i]]}
                        mag {set mag [lindex $options [incr i]]}
                        mirror {set mirror 1}
                        default {error "$path:$number: unknown option [lindex $options $i]"}
                    }
                }
                append body [record [expr {$kind eq "sref" ? 0x0A : 0x0B}] 0] [text 0x12 $name]
                if {$angle != 0 || $mirror || $mag != 1} {
                    append body [record 0x1A 1 [binary format Su [expr {$mirror ? 0x8000 : 0}]]]
                    if {$mag != 1} {
                        append body [record 0x1B 5 [real8 $mag]]
                    }
                    if {$angle != 0} {
                        append body [record 0x1C 5 [real8 $angle]]
                    }
                }
                if {$kind eq "aref"} {
                    append body [int16 0x13 {*}$colrow]
                }
                append body [int32 0x10 {*}$points] [record 0x11 0]
            }
            default {
                error "$path:$number: unknown statement [lindex $words 0]"
            }
        }
    }
    if {$open} {
        append body [record 0x07 0]
    }
    set head "[int16 0x00 600][int16 0x01 {*}$dates][text 0x02 cases]"
    append head [record 0x03 5 "[real8 0.001][real8 [expr {$dbu * 1e-6}]]"]
    return "$head$body[record 0x04 0]"
}

proc gdswrite::db {value dbu} {
    expr {round($value / $dbu)}
}

# Write a case file as GDSII.
proc gdswrite::write {case path} {
    set channel [open $path wb]
    puts -nonewline $channel [from_case $case]
    close $channel
    return $path
}
