# SPICE netlist reader

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval netlist {
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# A number with an optional SPICE scale letter, in SI units
proc netlist::value {text} {
    variable scale
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $text -> number unit]
        || ![string is double -strict $number]} {
        error "not a SPICE value: $text"
    }
    set factor [expr {$unit eq "" ? 1.0 : [dict get $scale [string tolower $unit]]}]
    return [expr {$number * $factor}]
}

# Element and control lines, with continuations joined and comments dropped
proc netlist::lines {text} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim [regsub {(^|\s)\$(\s.*)?$} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "continuation line with nothing to continue: $raw"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Name, nodes, model and parameters of an instance line. The model is the
# last word that is not a parameter.
proc netlist::element {line} {
    set words [regexp -all -inline {\S+} $line]
    set positional {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } else {
            lappend positional $word
        }
    }
    return [dict create name [lindex $words 0] nodes [lrange $positional 0 end-1] \
        model [lindex $positional end] parameters $parameters line $line]
}

# Subcircuits as NAME -> {ports {...} elements {line ...}}
proc netlist::subcircuits {text} {
    set result {}
    set current ""
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            set ports [lsearch -all -inline -not -regexp [lrange $words 2 end] {=}]
            dict set result $current [dict create ports $ports elements {}]
        } elseif {[string match .ends* $first]} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] ne "."} {
            dict with result $current { lappend elements $line }
        }
    }
    return $result
}

# .param values of a netlist, such as ip/sizes.spi
proc netlist::parameters {text} {
    set values {}
    foreach line [lines $text] {
        if {[string tolower [lindex $line 0]] ne ".param"} {
            continue
        }
        foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set values $name $value
        }
    }
    return $values
}

# w and l in um of one device of a block. A size in braces takes its value
# from parameters; anything else must be a plain number in um.
proc netlist::device_size {text device source {parameters {}}} {
    foreach line [lines $text] {
        set element [element $line]
        if {[string tolower [dict get $element name]] ne [string tolower $device]} {
            continue
        }
        set size {}
        foreach key {w l} {
            set value [expr {[dict exists $element parameters $key] ? [dict get $element parameters $key] : ""}]
            if {[regexp {^\{(\w+)\}$} $value -> name] && [dict exists $parameters $name]} {
                set value [dict get $parameters $name]
            }
            if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)u$} $value -> number] || !($number > 0)} {
                error "$source: device $device has no fixed $key in um (\"$value\")"
            }
            lappend size [expr {double($number)}]
        }
        return $size
    }
    error "$source: no device $device"
}

# Sizes of devices in the block files of an ip folder, with the parameters
# of its sizes.spi: a list of {w l} in um, one for each {file device} pair
proc netlist::block_sizes {ip_dir pairs} {
    set parameters [parameters [files::read_text [file join $ip_dir sizes.spi]]]
    set texts {}
    set sizes {}
    foreach {file device} $pairs {
        if {![dict exists $texts $file]} {
            dict set texts $file [files::read_text [file join $ip_dir $file]]
        }
        lappend sizes [device_size [dict get $texts $file] $device ip/$file $parameters]
    }
    return $sizes
}

# Gates on a net of a subcircuit, as {model w l} in um, following its own
# subcircuits down
proc netlist::gate_widths {subcircuits block net} {
    variable devices
    set found {}
    foreach line [dict get $subcircuits $block elements] {
        if {[string tolower [string index $line 0]] ne "x"} {
            continue
        }
        set element [element $line]
        set model [dict get $element model]
        set nodes [dict get $element nodes]
        if {$model in $devices} {
            if {[lindex $nodes 1] ne $net} {
                continue
            }
            if {![dict exists $element parameters w] || ![dict exists $element parameters l]} {
                error "no w or l on the device line: $line"
            }
            lappend found [list $model \
                [expr {[value [dict get $element parameters w]] * 1e6}] \
                [expr {[value [dict get $element parameters l]] * 1e6}]]
        } elseif {[dict exists $subcircuits $model]} {
            foreach port [dict get $subcircuits $model ports] node $nodes {
                if {$node eq $net} {
                    lappend found {*}[gate_widths $subcircuits $model $port]
                }
            }
        }
    }
    return $found
}

# Capacitance in F of the capacitors of a subcircuit on a net
proc netlist::net_capacitance {subcircuits block net} {
    set farads 0.0
    foreach line [dict get $subcircuits $block elements] {
        if {[string tolower [string index $line 0]] ne "c"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "short capacitor line: $line"
        }
        if {$net in [lrange $fields 1 2]} {
            set farads [expr {$farads + [value [lindex $fields 3]]}]
        }
    }
    return $farads
}

# Stand-in for copies of a block on one of its ports: kit devices of the
# summed gate width for each model and length, with source, drain and bulk
# on the rail that keeps them off, and the port's capacitors. Returns SPICE
# lines that load node.
proc netlist::port_load {subcircuits block port node copies prefix {ground vss}} {
    set gates {}
    foreach gate [gate_widths $subcircuits $block $port] {
        lassign $gate model w l
        dict set gates [list $model $l] [expr {$w + ([dict exists $gates [list $model $l]] ? [dict get $gates [list $model $l]] : 0.0)}]
    }
    set farads [net_capacitance $subcircuits $block $port]
    if {[dict size $gates] == 0 && $farads == 0.0} {
        error "port $port of $block loads nothing"
    }
    set lines {}
    set index 0
    foreach key [lsort -index 0 [lsort -index 1 -real [dict keys $gates]]] {
        lassign $key model length
        set rail [expr {$model eq "sg13_lv_pmos" ? "vdd" : $ground}]
        lappend lines [format "x%s_g%d %s %s %s %s %s w=%.4fu l=%.4fu" \
            $prefix $index $rail $node $rail $rail $model [expr {[dict get $gates $key] * $copies}] $length]
        incr index
    }
    if {$farads > 0} {
        lappend lines [format "c%s_wire %s %s %.4ff" $prefix $node $ground [expr {$farads * $copies * 1e15}]]
    }
    return $lines
}
