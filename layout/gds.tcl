# GDSII stream reader

namespace eval gds {
    # record type: name and the data type it must carry
    variable records {
        0x00 {HEADER 2}     0x01 {BGNLIB 2}     0x02 {LIBNAME 6}    0x03 {UNITS 5}
        0x04 {ENDLIB 0}     0x05 {BGNSTR 2}     0x06 {STRNAME 6}    0x07 {ENDSTR 0}
        0x08 {BOUNDARY 0}   0x09 {PATH 0}       0x0A {SREF 0}       0x0B {AREF 0}
        0x0C {TEXT 0}       0x0D {LAYER 2}      0x0E {DATATYPE 2}   0x0F {WIDTH 3}
        0x10 {XY 3}         0x11 {ENDEL 0}      0x12 {SNAME 6}      0x13 {COLROW 2}
        0x15 {NODE 0}       0x16 {TEXTTYPE 2}   0x17 {PRESENTATION 1}
        0x19 {STRING 6}     0x1A {STRANS 1}     0x1B {MAG 5}        0x1C {ANGLE 5}
        0x1F {REFLIBS 6}    0x20 {FONTS 6}      0x21 {PATHTYPE 2}   0x22 {GENERATIONS 2}
        0x23 {ATTRTABLE 6}  0x26 {ELFLAGS 1}    0x27 {ELKEY 3}      0x2A {NODETYPE 2}
        0x2B {PROPATTR 2}   0x2C {PROPVALUE 6}  0x2D {BOX 0}        0x2E {BOXTYPE 2}
        0x2F {PLEX 3}       0x30 {BGNEXTN 3}    0x31 {ENDEXTN 3}    0x32 {TAPENUM 2}
        0x33 {TAPECODE 2}   0x34 {STRCLASS 1}   0x36 {FORMAT 2}     0x37 {MASK 6}
        0x38 {ENDMASKS 0}   0x39 {LIBDIRSIZE 2} 0x3A {SRFNAME 6}    0x3B {LIBSECUR 2}
    }
    variable kind
    foreach {code entry} $records {
        set kind([expr {$code}]) $entry
    }
    unset code entry
}

# Convert an 8-byte GDSII real (sign, excess-64 base-16 exponent, 56-bit
# mantissa) to a double.
proc gds::real8 {bytes} {
    binary scan $bytes W whole
    set head [expr {($whole >> 56) & 0xFF}]
    set mantissa [expr {$whole & 0x00FFFFFFFFFFFFFF}]
    set value [expr {double($mantissa) / 2.0**56 * 16.0**(($head & 0x7F) - 64)}]
    if {$head & 0x80} {
        set value [expr {-$value}]
    }
    return $value
}

# Split a file into records of {name values offset}. Every record is
# checked for its length and data type before it is decoded.
proc gds::records {path} {
    variable kind
    if {![file isfile $path]} {
        error "gds: no such file: $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {
        error "gds: empty file: $path"
    }

    set result {}
    set offset 0
    while {1} {
        if {$offset + 4 > $size} {
            error "gds: $path is truncated at byte $offset (no ENDLIB)"
        }
        binary scan $data @${offset}Sucucu length type datatype
        if {$length < 4 || $length % 2} {
            error "gds: $path has a record of length $length at byte $offset"
        }
        if {$offset + $length > $size} {
            error "gds: $path is truncated at byte $offset (record needs $length bytes, [expr {$size - $offset}] left)"
        }
        if {![info exists kind($type)]} {
            error [format "gds: %s has an unknown record type 0x%02X at byte %d" $path $type $offset]
        }
        lassign $kind($type) name expected
        if {$datatype != $expected} {
            error "gds: $path has $name with data type $datatype (expected $expected) at byte $offset"
        }

        # decode the payload
        set count [expr {$length - 4}]
        set start [expr {$offset + 4}]
        switch -- $datatype {
            0 {
                if {$count} {
                    error "gds: $path has $name with $count bytes of data at byte $offset"
                }
                set values {}
            }
            1 - 2 {
                if {$count % 2} {
                    error "gds: $path has $name of $count bytes at byte $offset"
                }
                set format [expr {$datatype == 1 ? "Su" : "S"}]
                binary scan $data @${start}${format}[expr {$count / 2}] values
            }
            3 {
                if {$count % 4} {
                    error "gds: $path has $name of $count bytes at byte $offset"
                }
                binary scan $data @${start}I[expr {$count / 4}] values
            }
            5 {
                if {$count % 8} {
                    error "gds: $path has $name of $count bytes at byte $offset"
                }
                set values {}
                for {set i 0} {$i < $count} {incr i 8} {
                    lappend values [real8 [string range $data [expr {$start + $i}] [expr {$start + $i + 7}]]]
                }
            }
            6 {
                set values [string trimright [string range $data $start [expr {$start + $count - 1}]] "\0"]
            }
        }
        lappend result [list $name $values $offset]
        set offset [expr {$offset + $length}]
        if {$name eq "ENDLIB"} {
            break
        }
    }
    return $result
}

# Read a library into a dict: dbu_um (database unit in um) and structures,
# a dict from name to its element list. An element is a dict with its
# record names in lower case as keys (type, layer, xy, sname and so on).
proc gds::read_library {path} {
    set records [records $path]
    set structures {}
    set dbu_um ""
    set structure ""
    set element ""
    set index 0
    set last [llength $records]

    lassign [lindex $records 0] first
    if {$first ne "HEADER"} {
        error "gds: $path does not start with HEADER"
    }
    foreach record $records {
        lassign $record name values offset
        if {$element ne ""} {
            switch -- $name {
                ENDEL {
                    dict lappend structures $structure [check_element $path $element]
                    set element ""
                }
                PROPATTR - PROPVALUE - ELFLAGS - PLEX - ELKEY {}
                LAYER - DATATYPE - TEXTTYPE - BOXTYPE - NODETYPE - PATHTYPE - WIDTH -
                BGNEXTN - ENDEXTN - STRANS - PRESENTATION {
                    dict set element [string tolower $name] [lindex $values 0]
                }
                MAG - ANGLE - SNAME - STRING - XY - COLROW {
                    dict set element [string tolower $name] $values
                }
                default {
                    error "gds: $path has $name inside an element at byte $offset"
                }
            }
            continue
        }
        switch -- $name {
            UNITS {
                lassign $values user meters
                if {!($meters > 0)} {
                    error "gds: $path has a database unit of $meters m"
                }
                set dbu_um [expr {$meters * 1e6}]
            }
            BGNSTR {
                set structure "\0"
            }
            STRNAME {
                if {$structure ne "\0"} {
                    error "gds: $path has STRNAME outside a structure at byte $offset"
                }
                set structure $values
                if {[dict exists $structures $structure]} {
                    error "gds: $path defines structure $structure twice"
                }
                dict set structures $structure {}
            }
            ENDSTR {
                set structure ""
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - BOX - NODE {
                if {$structure eq "" || $structure eq "\0"} {
                    error "gds: $path has $name outside a structure at byte $offset"
                }
                set element [dict create type $name offset $offset]
            }
            ENDLIB {
                if {$structure ne ""} {
                    error "gds: $path ends inside structure $structure"
                }
            }
            HEADER - BGNLIB - LIBNAME - REFLIBS - FONTS - ATTRTABLE - GENERATIONS -
            FORMAT - MASK - ENDMASKS - LIBDIRSIZE - SRFNAME - LIBSECUR - STRCLASS -
            PROPATTR - PROPVALUE {}
            default {
                error "gds: $path has $name out of place at byte $offset"
            }
        }
    }
    if {$dbu_um eq ""} {
        error "gds: $path has no UNITS record"
    }
    return [dict create dbu_um $dbu_um structures $structures]
}

# Check that an element has what its type needs.
proc gds::check_element {path element} {
    set type [dict get $element type]
    set offset [dict get $element offset]
    set needed [dict get {
        BOUNDARY {layer datatype xy} PATH {layer datatype xy} BOX {layer boxtype xy}
        TEXT {layer texttype xy string} SREF {sname xy} AREF {sname xy colrow} NODE {}
    } $type]
    foreach key $needed {
        if {![dict exists $element $key]} {
            error "gds: $path has a $type without [string toupper $key] at byte $offset"
        }
    }
    if {$type eq "NODE"} {
        return $element
    }
    set count [expr {[llength [dict get $element xy]] / 2}]
    set minimum [dict get {BOUNDARY 4 PATH 2 BOX 5 TEXT 1 SREF 1 AREF 3} $type]
    if {$count < $minimum || ($type in {SREF TEXT} && $count != 1) || ($type eq "AREF" && $count != 3)} {
        error "gds: $path has a $type with $count points at byte $offset"
    }
    return $element
}

# Transforms are {a b c d tx ty}: x' = a x + b y + tx, y' = c x + d y + ty.
proc gds::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    list [expr {$a*$p + $b*$r}] [expr {$a*$q + $b*$s}] \
        [expr {$c*$p + $d*$r}] [expr {$c*$q + $d*$s}] \
        [expr {$a*$t + $b*$u + $e}] [expr {$c*$t + $d*$u + $f}]
}

# Build the transform of a reference placed at x y. Reflection about the x
# axis comes first, then rotation, then magnification.
proc gds::placement {path element x y} {
    set strans [expr {[dict exists $element strans] ? [dict get $element strans] : 0}]
    if {$strans & 0x0006} {
        error "gds: $path has a reference to [dict get $element sname] with absolute magnification or angle, which is not supported"
    }
    set mirror [expr {($strans & 0x8000) ? -1 : 1}]
    set mag [expr {[dict exists $element mag] ? [lindex [dict get $element mag] 0] : 1.0}]
    set angle [expr {[dict exists $element angle] ? [lindex [dict get $element angle] 0] : 0.0}]

    # keep quarter turns exact; other angles give shapes that are not rectilinear
    set quarter [expr {$angle / 90.0}]
    if {abs($quarter - round($quarter)) > 1e-9} {
        error "gds: $path rotates [dict get $element sname] by $angle degrees; only multiples of 90 are supported"
    }
    lassign [lindex {{1 0} {0 1} {-1 0} {0 -1}} [expr {round($quarter) & 3}]] cos sin
    list [expr {$mag*$cos}] [expr {-$mag*$sin*$mirror}] \
        [expr {$mag*$sin}] [expr {$mag*$cos*$mirror}] $x $y
}

# Apply a transform to a flat point list, keeping whole numbers as integers.
proc gds::transform_points {transform points} {
    lassign $transform a b c d e f
    set result {}
    foreach {x y} $points {
        foreach value [list [expr {$a*$x + $b*$y + $e}] [expr {$c*$x + $d*$y + $f}]] {
            set whole [expr {round($value)}]
            lappend result [expr {abs($value - $whole) < 1e-6 ? $whole : $value}]
        }
    }
    return $result
}

# Turn a Manhattan path into rectangle outlines in its own coordinates.
proc gds::path_outlines {path element} {
    set points [dict get $element xy]
    set width [expr {[dict exists $element width] ? abs([dict get $element width]) : 0}]
    set type [expr {[dict exists $element pathtype] ? [dict get $element pathtype] : 0}]
    set half [expr {$width / 2.0}]
    switch -- $type {
        0 {set begin 0; set end 0}
        2 {set begin $half; set end $half}
        4 {
            set begin [expr {[dict exists $element bgnextn] ? [dict get $element bgnextn] : 0}]
            set end [expr {[dict exists $element endextn] ? [dict get $element endextn] : 0}]
        }
        default {
            error "gds: $path has a path of type $type on layer [dict get $element layer] at byte [dict get $element offset]; only types 0, 2 and 4 are supported"
        }
    }
    if {$width == 0} {
        return {}
    }

    # drop repeated points, then give each segment its own rectangle
    set clean {}
    foreach {x y} $points {
        if {[llength $clean] && [lindex $clean end-1] == $x && [lindex $clean end] == $y} {
            continue
        }
        lappend clean $x $y
    }
    set count [expr {[llength $clean] / 2}]
    set outlines {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $clean [expr {2*$i}] [expr {2*$i + 3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "gds: $path has a diagonal path segment on layer [dict get $element layer] at byte [dict get $element offset]"
        }

        # inner joints extend by half the width so that corners are filled
        set head [expr {$i == 0 ? $begin : $half}]
        set tail [expr {$i == $count - 2 ? $end : $half}]
        if {$x1 == $x2} {
            set sign [expr {$y2 > $y1 ? 1 : -1}]
            set ya [expr {$y1 - $sign*$head}]
            set yb [expr {$y2 + $sign*$tail}]
            lappend outlines [rectangle [expr {$x1 - $half}] $ya [expr {$x1 + $half}] $yb]
        } else {
            set sign [expr {$x2 > $x1 ? 1 : -1}]
            set xa [expr {$x1 - $sign*$head}]
            set xb [expr {$x2 + $sign*$tail}]
            lappend outlines [rectangle $xa [expr {$y1 - $half}] $xb [expr {$y1 + $half}]]
        }
    }
    return $outlines
}

proc gds::rectangle {x1 y1 x2 y2} {
    list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {min($y1,$y2)}] \
        [expr {max($x1,$x2)}] [expr {max($y1,$y2)}] [expr {min($x1,$x2)}] [expr {max($y1,$y2)}]
}

# Flatten a library from its top cell. The result is a dict: dbu_um, shapes
# (a dict from "layer/datatype" to outlines, each a flat x y list without the
# closing point, in database units) and labels (layer/texttype, text, x, y).
proc gds::flatten {library top {path ""}} {
    set structures [dict get $library structures]
    if {![dict exists $structures $top]} {
        set names [lsort [dict keys $structures]]
        if {[llength $names] > 10} {
            set names "[join [lrange $names 0 9] {, }] and [expr {[llength $names] - 10}] more"
        } else {
            set names [join $names ", "]
        }
        error "gds: no cell $top in $path (cells: $names)"
    }
    set shapes {}
    set labels {}
    walk $structures $top {1 0 0 1 0 0} $path shapes labels [list $top]
    return [dict create dbu_um [dict get $library dbu_um] shapes $shapes labels $labels]
}

proc gds::walk {structures name transform path shapesVar labelsVar stack} {
    upvar 1 $shapesVar shapes $labelsVar labels
    foreach element [dict get $structures $name] {
        switch -- [dict get $element type] {
            BOUNDARY - BOX {
                set points [dict get $element xy]
                if {[lrange $points 0 1] eq [lrange $points end-1 end]} {
                    set points [lrange $points 0 end-2]
                }
                set key [dict get $element layer]/[dict get $element [expr {[dict get $element type] eq "BOX" ? "boxtype" : "datatype"}]]
                dict lappend shapes $key [transform_points $transform $points]
            }
            PATH {
                set key [dict get $element layer]/[dict get $element datatype]
                foreach outline [path_outlines $path $element] {
                    dict lappend shapes $key [transform_points $transform $outline]
                }
            }
            TEXT {
                lassign [transform_points $transform [dict get $element xy]] x y
                lappend labels [list [dict get $element layer]/[dict get $element texttype] \
                    [dict get $element string] $x $y]
            }
            SREF - AREF {
                set child [dict get $element sname]
                if {![dict exists $structures $child]} {
                    error "gds: $path: cell $name refers to missing cell $child"
                }
                if {$child in $stack} {
                    error "gds: $path: cell $child contains itself"
                }
                foreach origin [origins $element] {
                    lassign $origin x y
                    set inner [compose $transform [placement $path $element $x $y]]
                    walk $structures $child $inner $path shapes labels [concat $stack [list $child]]
                }
            }
        }
    }
}

# List the placement points of a reference; an array steps from its origin
# towards its column and row corner points.
proc gds::origins {element} {
    set xy [dict get $element xy]
    if {[dict get $element type] eq "SREF"} {
        return [list $xy]
    }
    lassign [dict get $element colrow] columns rows
    if {$columns < 1 || $rows < 1} {
        error "gds: array of [dict get $element sname] has $columns columns and $rows rows"
    }
    lassign $xy x0 y0 xc yc xr yr
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend result [list \
                [expr {$x0 + ($xc - $x0) * $column / double($columns) + ($xr - $x0) * $row / double($rows)}] \
                [expr {$y0 + ($yc - $y0) * $column / double($columns) + ($yr - $y0) * $row / double($rows)}]]
        }
    }
    return $result
}

# Read and flatten in one step.
proc gds::load_cell {path top} {
    flatten [read_library $path] $top $path
}
