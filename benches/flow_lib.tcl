# flow bench measurement

namespace eval flow {}

# A plain decimal number, which INF, NaN and hex are not
proc flow::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Route and antenna reports

# Count the entries of a detailed-route DRC report; an empty report is clean
proc flow::route_violations {text source} {
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "$source: no 'violation type' entry in a report that is not empty"
    }
    set boxes [regexp -all -line {^\s*bbox = \(} $text]
    if {$boxes != $count} {
        error "$source: $count violations but $boxes boxes"
    }
    return $count
}

# The router's last count of violations in its log
proc flow::route_log_violations {text source} {
    set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\d+)\.} $text]
    if {![llength $counts]} {
        error "$source: no DRT-0199 count of violations"
    }
    return [lindex $counts end]
}

# Net and pin antenna violations of the last check in a log
proc flow::antenna_violations {text source} {
    set nets [regexp -all -inline -line {ANT-0002\] Found (\d+) net violations\.} $text]
    set pins [regexp -all -inline -line {ANT-0001\] Found (\d+) pin violations\.} $text]
    if {![llength $nets] || ![llength $pins]} {
        error "$source: no antenna check (ANT-0001 and ANT-0002)"
    }
    return [list [lindex $nets end] [lindex $pins end]]
}

# Timing reports

# Split a session's output at its "=== NAME" marker lines into a dict of
# NAME and the text that follows it
proc flow::sections {text} {
    set sections {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^=== (.+)$} $line -> next]} {
            set name $next
            if {[dict exists $sections $name]} {
                error "section '$name' printed twice"
            }
            dict set sections $name ""
        } elseif {$name ne ""} {
            dict append sections $name "$line\n"
        }
    }
    if {![dict size $sections]} {
        error "no section marker in the session's output"
    }
    return $sections
}

# Instances of each cell type, from lines "cell NAME COUNT"
proc flow::cell_counts {text} {
    set counts {}
    foreach {- name count} [regexp -all -inline -line {^cell (\S+) (\d+)$} $text] {
        dict set counts $name $count
    }
    if {![dict size $counts]} {
        error "no cell count"
    }
    return $counts
}

# Core width and height in um, from the line "core WIDTH HEIGHT"
proc flow::core_size {text} {
    if {![regexp -line {^core (\S+) (\S+)$} $text -> width height]
            || ![flow::is_number $width] || ![flow::is_number $height]
            || $width <= 0 || $height <= 0} {
        error "no core size"
    }
    return [list $width $height]
}

# The value of "worst slack max X" or "worst slack min X", printed once
proc flow::worst_slack {text side source} {
    set found [regexp -all -inline -line "^worst slack $side (\\S+)\$" $text]
    if {[llength $found] != 2} {
        error "$source: expected one 'worst slack $side', found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![flow::is_number $value]} {
        error "$source: worst slack $side is '$value', not a number"
    }
    return $value
}

# Read one path of report_checks: start, end, arrival and the cells that it
# passes, in order, as {instance cell} pairs
proc flow::parse_path {text source} {
    if {![regexp -line {^Startpoint: (\S+)} $text -> start]} {
        error "$source: no Startpoint"
    }
    if {![regexp -line {^Endpoint: (\S+)} $text -> end]} {
        error "$source: no Endpoint"
    }
    set arrivals [regexp -all -inline -line {^\s*(-?[0-9.]+)\s+data arrival time$} $text]
    if {![llength $arrivals]} {
        error "$source: no data arrival time"
    }
    set arrival [lindex $arrivals 1]
    set data [string range $text 0 [string first "data arrival time" $text]]
    set cells {}
    foreach line [split $data \n] {
        if {[regexp {^\s*-?[0-9.]+\s+-?[0-9.]+\s+[v^]\s+(\S+)/\S+\s+\(([^)]+)\)\s*$} $line -> instance cell]} {
            lappend cells [list $instance $cell]
        }
    }
    return [dict create start $start end $end arrival $arrival cells $cells]
}

# Sort the pass-through paths into their port buffers and the cells
# between. Each path is a dict from parse_path. Port buffers are the first
# and last cell where every path has a buffer there of one same type; the
# kinds are the distinct types of all other cells on the paths.
proc flow::pass_cells {paths} {
    if {![llength $paths]} {
        error "no pass-through paths"
    }
    set firsts {}
    set lasts {}
    foreach path $paths {
        set cells [dict get $path cells]
        if {![llength $cells]} {
            error "[dict get $path start] to [dict get $path end] passes no cell"
        }
        dict incr firsts [lindex $cells 0 1]
        dict incr lasts [lindex $cells end 1]
    }
    set trim_first [expr {[dict size $firsts] == 1 && [string match *_buf_* [lindex [dict keys $firsts] 0]]}]
    set trim_last [expr {[dict size $lasts] == 1 && [string match *_buf_* [lindex [dict keys $lasts] 0]]}]
    set kinds {}
    set chains {}
    foreach path $paths {
        set cells [dict get $path cells]
        set inner [lrange $cells $trim_first end-$trim_last]
        foreach pair $inner {
            dict incr kinds [lindex $pair 1]
        }
        dict incr chains [join [lmap pair $cells {lindex $pair 1}] " > "]
    }
    return [dict create input_buffer [expr {$trim_first ? [lindex [dict keys $firsts] 0] : ""}] \
        output_buffer [expr {$trim_last ? [lindex [dict keys $lasts] 0] : ""}] \
        kinds [lsort [dict keys $kinds]] chains $chains]
}

# Least early and largest late arrival over the paths, and their spread
proc flow::pass_delays {early late} {
    if {![llength $early] || [llength $early] != [llength $late]} {
        error "pass-through delays: [llength $early] early and [llength $late] late paths"
    }
    set least [tcl::mathfunc::min {*}$early]
    set largest [tcl::mathfunc::max {*}$late]
    return [list $least $largest [expr {$largest - $least}]]
}

# Liberty

# Cells of a Liberty file: for each, its pins in order with direction and
# function, and its ff or latch group if it has one
proc flow::liberty_cells {text source} {
    set cells {}
    set stack {}
    set number 0
    # strip comments
    set text [regsub -all {/\*.*?\*/} $text {}]
    foreach line [split $text \n] {
        incr number
        set bare [regsub -all {"[^"]*"} $line {""}]
        if {[regexp {^\s*(\w+)\s*\(([^)]*)\)\s*\{} $bare -> group name]} {
            set name [string trim [string map {\" {}} $name]]
            lappend stack [list $group $name]
            if {[llength $stack] == 2 && $group eq "cell"} {
                set cell $name
                dict set cells $cell pins {}
            } elseif {[llength $stack] == 3 && [lindex $stack 0 0] eq "library" && [lindex $stack 1 0] eq "cell"} {
                if {$group eq "pin"} {
                    dict set cells $cell pins $name {direction "" function ""}
                } elseif {$group in {ff latch}} {
                    dict set cells $cell $group [dict create states [split $name ,]]
                }
            }
        } elseif {[regexp {^\s*(\w+)\s*:\s*"?([^";]*)"?\s*;} $line -> attribute value]} {
            if {[llength $stack] == 3 && [lindex $stack 1 0] eq "cell"} {
                lassign [lindex $stack 2] group name
                if {$group eq "pin" && $attribute in {direction function}} {
                    dict set cells $cell pins $name $attribute $value
                } elseif {$group in {ff latch}} {
                    dict set cells $cell $group $attribute $value
                }
            }
        }
        set opens [regexp -all {\{} $bare]
        set closes [regexp -all {\}} $bare]
        if {$opens > 1 || ($opens == 1 && ![regexp {\{\s*$} $bare])} {
            error "$source: line $number past the comments: more than a group opens on one line"
        }
        for {set close 0} {$close < $closes} {incr close} {
            if {![llength $stack]} {
                error "$source: line $number past the comments: '\}' without a group"
            }
            set stack [lrange $stack 0 end-1]
        }
    }
    if {[llength $stack]} {
        error "$source: [llength $stack] groups left open at the end"
    }
    if {![dict size $cells]} {
        error "$source: no cell"
    }
    return $cells
}

# Boolean functions

# Turn a Liberty function into a Tcl expression over variables of the pin
# names. Precedence, highest first: ' and !, ^, then * & and a space, then
# + and |.
proc flow::parse_function {function} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'*&+|^()]|\S} $function]
    if {![llength $tokens]} {
        error "empty function"
    }
    set position 0
    set result [flow::parse_or $tokens position $function]
    if {$position != [llength $tokens]} {
        error "function '$function': unexpected '[lindex $tokens $position]'"
    }
    return $result
}

proc flow::parse_or {tokens positionName function} {
    upvar 1 $positionName position
    set terms [list [flow::parse_and $tokens position $function]]
    while {[lindex $tokens $position] in {+ |}} {
        incr position
        lappend terms [flow::parse_and $tokens position $function]
    }
    return [expr {[llength $terms] == 1 ? [lindex $terms 0] : "([join $terms { || }])"}]
}

proc flow::parse_and {tokens positionName function} {
    upvar 1 $positionName position
    set terms [list [flow::parse_xor $tokens position $function]]
    while {1} {
        set token [lindex $tokens $position]
        if {$token in {* &}} {
            incr position
        } elseif {$token eq "" || $token in {+ | )}} {
            break
        }
        # adjacent operands are an AND
        lappend terms [flow::parse_xor $tokens position $function]
    }
    return [expr {[llength $terms] == 1 ? [lindex $terms 0] : "([join $terms { && }])"}]
}

proc flow::parse_xor {tokens positionName function} {
    upvar 1 $positionName position
    set terms [list [flow::parse_unary $tokens position $function]]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        lappend terms [flow::parse_unary $tokens position $function]
    }
    return [expr {[llength $terms] == 1 ? [lindex $terms 0] : "([join $terms { ^ }])"}]
}

proc flow::parse_unary {tokens positionName function} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    if {$token eq "!"} {
        incr position
        return "(!([flow::parse_unary $tokens position $function]))"
    }
    if {$token eq "("} {
        incr position
        set inner [flow::parse_or $tokens position $function]
        if {[lindex $tokens $position] ne ")"} {
            error "function '$function': missing ')'"
        }
        incr position
    } elseif {$token in {0 1}} {
        incr position
        set inner $token
    } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} {
        incr position
        set inner "\$$token"
    } else {
        error "function '$function': unexpected '$token'"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set inner "(!($inner))"
    }
    return $inner
}

# Variables of a parsed function, in order of first use
proc flow::function_variables {expression} {
    set names {}
    foreach {- name} [regexp -all -inline {\$([A-Za-z_][A-Za-z0-9_]*)} $expression] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# Value, 0 or 1, of a parsed function for a dict of variable values
proc flow::evaluate {expression values} {
    foreach name [flow::function_variables $expression] {
        if {![dict exists $values $name]} {
            error "no value for $name"
        }
        set value($name) [dict get $values $name]
    }
    # the expression is data built by parse_function, so it is not braced
    set bound [regsub -all {\$([A-Za-z_][A-Za-z0-9_]*)} $expression {$value(\1)}]
    return [expr {[expr $bound] ? 1 : 0}]
}

# Assignment number index of the given names, the first name the lowest bit
proc flow::assignment {names index} {
    set values {}
    set bit 0
    foreach name $names {
        dict set values $name [expr {($index >> $bit) & 1}]
        incr bit
    }
    return $values
}

# Arcs

# Sensitised arcs of one cell. A combinational output gets, for each input
# in its function and each sense in which it can move the output, the first
# assignment of the other inputs that lets it. A flip-flop output gets one
# arc from its clock, with clear and preset inactive and the other inputs
# set so that the data input reaches the state.
proc flow::cell_arcs {cell info} {
    set pins [dict get $info pins]
    set inputs {}
    dict for {pin attributes} $pins {
        if {[dict get $attributes direction] eq "input"} {
            lappend inputs $pin
        }
    }
    if {[dict exists $info latch]} {
        error "$cell: a latch, for which no arc is set up"
    }
    set arcs {}
    dict for {pin attributes} $pins {
        if {[dict get $attributes direction] ne "output"} {
            continue
        }
        set function [dict get $attributes function]
        if {$function eq ""} {
            error "$cell: output $pin has no function"
        }
        set expression [flow::parse_function $function]
        set variables [flow::function_variables $expression]
        set stateful 0
        if {[dict exists $info ff]} {
            foreach name $variables {
                if {$name in [dict get $info ff states]} {
                    set stateful 1
                }
            }
        }
        if {$stateful} {
            lappend arcs [flow::flop_arc $cell $pin $expression $inputs [dict get $info ff]]
            continue
        }
        foreach variable $variables {
            if {$variable ni $inputs} {
                error "$cell: $pin's function names $variable, which is no input"
            }
        }
        foreach input $variables {
            set others {}
            foreach name $inputs {
                if {$name ne $input && $name in $variables} {
                    lappend others $name
                }
            }
            set senses {}
            for {set index 0} {$index < (1 << [llength $others])} {incr index} {
                set side [flow::assignment $others $index]
                set low [flow::evaluate $expression [dict replace $side $input 0]]
                set high [flow::evaluate $expression [dict replace $side $input 1]]
                if {$low == $high} {
                    continue
                }
                set sense [expr {$high ? "positive" : "negative"}]
                if {[dict exists $senses $sense]} {
                    continue
                }
                # inputs outside the function are held low
                foreach name $inputs {
                    if {$name ne $input && ![dict exists $side $name]} {
                        dict set side $name 0
                    }
                }
                dict set senses $sense 1
                lappend arcs [dict create kind combinational cell $cell output $pin input $input sense $sense side $side]
            }
        }
    }
    return $arcs
}

proc flow::flop_arc {cell output expression inputs ff} {
    lassign [dict get $ff states] state state_n
    set true [flow::evaluate $expression [dict create $state 1 $state_n 0]]
    set false [flow::evaluate $expression [dict create $state 0 $state_n 1]]
    if {$true == $false} {
        error "$cell: $output does not follow the state"
    }
    set invert [expr {!$true}]
    foreach key {clocked_on next_state} {
        if {![dict exists $ff $key]} {
            error "$cell: ff group without $key"
        }
    }
    set clock_expression [flow::parse_function [dict get $ff clocked_on]]
    set clocks [flow::function_variables $clock_expression]
    if {[llength $clocks] != 1} {
        error "$cell: clocked_on '[dict get $ff clocked_on]' is not one clock pin"
    }
    set clock [lindex $clocks 0]
    set edge [expr {[flow::evaluate $clock_expression [dict create $clock 1]] ? "rise" : "fall"}]
    set next [flow::parse_function [dict get $ff next_state]]
    set controls {}
    foreach key {clear preset} {
        if {[dict exists $ff $key]} {
            lappend controls [flow::parse_function [dict get $ff $key]]
        }
    }
    foreach data [flow::function_variables $next] {
        set others {}
        foreach name $inputs {
            if {$name ne $data && $name ne $clock} {
                lappend others $name
            }
        }
        for {set index 0} {$index < (1 << [llength $others])} {incr index} {
            set side [flow::assignment $others $index]
            set values [dict replace $side $clock 0]
            set active 0
            foreach control $controls {
                foreach level {0 1} {
                    if {[flow::evaluate $control [dict replace $values $data $level]]} {
                        set active 1
                    }
                }
            }
            if {$active} {
                continue
            }
            set low [flow::evaluate $next [dict replace $values $data 0]]
            set high [flow::evaluate $next [dict replace $values $data 1]]
            if {$low == $high} {
                continue
            }
            return [dict create kind flop cell $cell output $output clock $clock edge $edge \
                data $data sense [expr {$high ? "positive" : "negative"}] invert $invert side $side]
        }
    }
    error "$cell: no input reaches the state with clear and preset inactive"
}

# Name of an arc for the report
proc flow::arc_label {arc} {
    if {[dict get $arc kind] eq "flop"} {
        return "[dict get $arc cell] [dict get $arc clock] to [dict get $arc output]"
    }
    return "[dict get $arc cell] [dict get $arc input] to [dict get $arc output] ([dict get $arc sense])"
}

# Decks

# Port order of each subcircuit in a SPICE file
proc flow::subcircuit_ports {text} {
    set ports {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set ports $name [regexp -all -inline {\S+} $rest]
        }
    }
    return $ports
}

# Load of a cell: four sg13g2_inv_1 inputs for each unit of its drive
proc flow::load_count {cell} {
    if {![regexp {_([0-9]+)$} $cell -> drive]} {
        error "$cell: no drive strength in its name"
    }
    return [expr {4 * $drive}]
}

# One deck for all arcs of one cell at one point. The point is a dict of
# corner, vdd and temp. Each input moves through its own sg13g2_buf_4 from
# a 20 ps ramp, and each output drives load_count sg13g2_inv_1. An input
# rises at 1 ns and falls at 4 ns. A flip-flop is clocked at 1, 3 and 5 ns
# with its data input moving at 2 and 4 ns, so that its output rises at the
# second edge and falls at the third.
proc flow::cell_deck {cell arcs ports point stdcell} {
    set vdd [dict get $point vdd]
    set half [expr {$vdd / 2.0}]
    set lines [list "* $cell arcs at [dict get $point corner], $vdd V, [dict get $point temp] C" \
        ".lib cornerMOSlv.lib mos_[dict get $point corner]" \
        ".include $stdcell" \
        ".temp [dict get $point temp]" \
        ".param supply=$vdd" \
        ".options method=gear reltol=1e-4" \
        "vdd vdd 0 {supply}" \
        "vstep step 0 pwl(0 0 1n 0 1.02n {supply} 4n {supply} 4.02n 0)" \
        "vclock clock 0 pwl(0 0 1n 0 1.02n {supply} 2n {supply} 2.02n 0 3n 0 3.02n {supply} 4n {supply} 4.02n 0 5n 0 5.02n {supply} 6n {supply} 6.02n 0)" \
        "vclock_n clock_n 0 pwl(0 {supply} 1n {supply} 1.02n 0 2n 0 2.02n {supply} 3n {supply} 3.02n 0 4n 0 4.02n {supply} 5n {supply} 5.02n 0 6n 0 6.02n {supply})" \
        "vdata data 0 pwl(0 0 2n 0 2.02n {supply} 4n {supply} 4.02n 0)" \
        "vdata_n data_n 0 pwl(0 {supply} 2n {supply} 2.02n 0 4n 0 4.02n {supply})"]
    if {![dict exists $ports $cell]} {
        error "$cell: no subcircuit in the kit's SPICE view"
    }
    set order [dict get $ports $cell]
    set loads [flow::load_count $cell]
    set measures {}
    set index 0
    foreach arc $arcs {
        incr index
        set nodes {}
        set output [dict get $arc output]
        set driven {}
        if {[dict get $arc kind] eq "flop"} {
            # The clock's far edge is the one that clocks the flip-flop.
            set source [expr {[dict get $arc edge] eq "rise" ? "clock" : "clock_n"}]
            dict set driven [dict get $arc clock] [list clock$index $source]
            # data that sets the output at the second edge
            set positive [expr {([dict get $arc sense] eq "positive") != [dict get $arc invert]}]
            dict set driven [dict get $arc data] [list data$index [expr {$positive ? "data" : "data_n"}]]
            set trigger clock$index
        } else {
            dict set driven [dict get $arc input] [list in$index step]
            set trigger in$index
        }
        lappend lines "* [flow::arc_label $arc]"
        dict for {pin pair} $driven {
            lassign $pair node source
            lappend lines "xdrive${index}_$pin $node $source vdd 0 sg13g2_buf_4"
        }
        foreach port $order {
            if {$port eq "VDD"} {
                lappend nodes vdd
            } elseif {$port eq "VSS"} {
                lappend nodes 0
            } elseif {$port eq $output} {
                lappend nodes out$index
            } elseif {[dict exists $driven $port]} {
                lappend nodes [lindex [dict get $driven $port] 0]
            } elseif {[dict exists $arc side $port]} {
                lappend nodes [expr {[dict get $arc side $port] ? "vdd" : "0"}]
            } else {
                # another output, left open
                lappend nodes open${index}_$port
            }
        }
        lappend lines "xcell$index [join $nodes] $cell"
        for {set load 1} {$load <= $loads} {incr load} {
            lappend lines "xload${index}_$load load${index}_$load out$index vdd 0 sg13g2_inv_1"
        }
        if {[dict get $arc kind] eq "flop"} {
            set edge [dict get $arc edge]
            lappend lines ".meas tran m${index}_rise trig v($trigger) val=$half td=2.5n $edge=1 targ v(out$index) val=$half td=2.5n rise=1" \
                ".meas tran m${index}_fall trig v($trigger) val=$half td=4.5n $edge=1 targ v(out$index) val=$half td=4.5n fall=1"
        } elseif {[dict get $arc sense] eq "positive"} {
            lappend lines ".meas tran m${index}_rise trig v($trigger) val=$half rise=1 targ v(out$index) val=$half rise=1" \
                ".meas tran m${index}_fall trig v($trigger) val=$half fall=1 targ v(out$index) val=$half fall=1"
        } else {
            lappend lines ".meas tran m${index}_fall trig v($trigger) val=$half rise=1 targ v(out$index) val=$half fall=1" \
                ".meas tran m${index}_rise trig v($trigger) val=$half fall=1 targ v(out$index) val=$half rise=1"
        }
        lappend measures m${index}_rise m${index}_fall
    }
    lappend lines ".tran 5p 7n" ".end"
    return [list [join $lines \n] $measures]
}

# Values of the named measures in an ngspice log, each printed once as a
# positive delay
proc flow::parse_measures {text names source} {
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s+targ=" $text]
        if {[llength $found] != 2} {
            error "$source: expected one result of $name, found [expr {[llength $found] / 2}]"
        }
        set value [lindex $found 1]
        if {![flow::is_number $value] || $value <= 0} {
            error "$source: $name is '$value', not a positive delay"
        }
        dict set values $name $value
    }
    return $values
}

# Ratios

# Ratio of each delay at the second point to the same delay at the first,
# keyed alike, and the largest and least with their keys
proc flow::ratios {reference scaled} {
    if {![dict size $reference]} {
        error "no delays to compare"
    }
    set ratios {}
    dict for {key delay} $reference {
        if {![dict exists $scaled $key]} {
            error "no second delay for $key"
        }
        dict set ratios $key [expr {[dict get $scaled $key] / $delay}]
    }
    if {[dict size $scaled] != [dict size $reference]} {
        error "[dict size $scaled] delays against [dict size $reference]"
    }
    set largest {}
    set least {}
    dict for {key ratio} $ratios {
        if {$largest eq "" || $ratio > [lindex $largest 1]} {
            set largest [list $key $ratio]
        }
        if {$least eq "" || $ratio < [lindex $least 1]} {
            set least [list $key $ratio]
        }
    }
    return [dict create ratios $ratios largest $largest least $least]
}
