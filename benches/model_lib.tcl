# timed model fit and comparison

source [file join [file dirname [file dirname [file normalize [info script]]]] lib netlist.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] layout floorplan.tcl]

namespace eval model {
    # parameter order in the parameter files, with the figure that sets each
    variable parameters {
        T_RD_STROBE      "rd to rd_i, strobe buffer"
        T_RD_GATE        "rd_i to rwl, read gate and word line"
        T_ADDR_BUF       "addr to the rising a or a_n line, address buffer"
        T_READ_DECODE    "a line to rwl, nand4, select, read gate and word line"
        T_RBL_RISE       "rwl to rbl at mid-rail, reading a one"
        T_RBL_FALL       "rwl to rbl at mid-rail, reading a zero"
        T_OUT_RISE       "rbl to bit_out at mid-rail, rising"
        T_OUT_FALL       "rbl to bit_out at mid-rail, falling"
        T_READ_OFF       "rd fall to bit_out below 10 % of vdd"
        T_RD_LOW_MIN     "least rd-low time between reads"
        T_WR_STROBE      "wr to wr_i, strobe buffer"
        T_WR_GATE        "wr_i to wwl, write gate and word line"
        T_WRITE_DECODE   "a line to wwl, nand4, select, write gate and word line"
        T_FLIP           "wwl at mid-rail to the cell nodes crossing"
        T_WWL_OFF        "wr fall to wwl at mid-rail"
        T_WR_MIN         "least wr pulse, address set ahead"
        T_WR_MIN_ADDR    "least wr pulse from the address, address moving with wr"
        T_SETUP          "bit_in setup before the wr fall"
        T_HOLD           "bit_in hold after the wr fall"
    }

    # the read bench checks reads after a 1 ns rd-low gap at every corner
    variable rd_low_least 1.0
}

# Names of every .meas line of a deck
proc model::meas_names {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^\.meas(?:ure)?\s+tran\s+(\w+)\s} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# Return the "name = number" figures of an ngspice log as a dict; names
# listed in wanted must all be there once, as plain numbers.
proc model::figures {text wanted source} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {[dict exists $found $name] && $name in $wanted} {
                error "$source: $name is printed twice"
            }
            dict set found $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "$source: no value for $name"
        }
        if {![string is double -strict [dict get $found $name]]} {
            error "$source: $name is not a number (\"[dict get $found $name]\")"
        }
    }
    return $found
}

# largest of a list of named values in a dict
proc model::worst {values names} {
    if {[llength $names] == 0} {
        error "no values to take the worst of"
    }
    set worst {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no value for $name"
        }
        set value [dict get $values $name]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# ---------------------------------------------------------------- fit
# The slice deck prints crossing times in seconds. Each term is a difference
# of two crossings along one path, so the terms of a path add up to its delay.
# A term measured on several events keeps its largest value.
proc model::fit {times read_events write_events} {
    set ns 1e9
    set terms {}
    foreach event $read_events {
        lassign $event name kind direction
        set t_rwl [dict get $times ${name}_rwl]
        set t_rbl [dict get $times ${name}_rbl]
        set t_out [dict get $times ${name}_out]
        if {$kind eq "strobe"} {
            set t_rd [dict get $times ${name}_rd]
            set t_rd_i [dict get $times ${name}_rd_i]
            dict lappend terms T_RD_STROBE [expr {($t_rd_i - $t_rd) * $ns}]
            dict lappend terms T_RD_GATE [expr {($t_rwl - $t_rd_i) * $ns}]
        } else {
            set t_addr [dict get $times ${name}_addr]
            set t_a [dict get $times ${name}_a]
            dict lappend terms T_ADDR_BUF [expr {($t_a - $t_addr) * $ns}]
            dict lappend terms T_READ_DECODE [expr {($t_rwl - $t_a) * $ns}]
        }
        set edge [expr {$direction eq "rise" ? "RISE" : "FALL"}]
        dict lappend terms T_RBL_$edge [expr {($t_rbl - $t_rwl) * $ns}]
        dict lappend terms T_OUT_$edge [expr {($t_out - $t_rbl) * $ns}]
    }
    dict lappend terms T_READ_OFF [expr {([dict get $times off_out] - [dict get $times off_rd]) * $ns}]

    foreach event $write_events {
        lassign $event name kind
        set t_wwl [dict get $times ${name}_wwl]
        if {$kind eq "strobe"} {
            set t_wr [dict get $times ${name}_wr]
            set t_wr_i [dict get $times ${name}_wr_i]
            dict lappend terms T_WR_STROBE [expr {($t_wr_i - $t_wr) * $ns}]
            dict lappend terms T_WR_GATE [expr {($t_wwl - $t_wr_i) * $ns}]
        } else {
            set t_addr [dict get $times ${name}_addr]
            set t_a [dict get $times ${name}_a]
            dict lappend terms T_ADDR_BUF [expr {($t_a - $t_addr) * $ns}]
            dict lappend terms T_WRITE_DECODE [expr {($t_wwl - $t_a) * $ns}]
        }
        dict lappend terms T_FLIP [expr {([dict get $times ${name}_flip] - $t_wwl) * $ns}]
        dict lappend terms T_WWL_OFF [expr {([dict get $times ${name}_wwl_off] - [dict get $times ${name}_wr_off]) * $ns}]
        dict lappend terms wwl_closed [expr {([dict get $times ${name}_wwl_closed] - [dict get $times ${name}_wr_off]) * $ns}]
        dict lappend terms data [expr {([dict get $times ${name}_wbl] - [dict get $times ${name}_bit_in]) * $ns}]
        dict lappend terms data [expr {([dict get $times ${name}_wbl_b] - [dict get $times ${name}_bit_in]) * $ns}]
    }

    set fitted {}
    foreach name {T_RD_STROBE T_RD_GATE T_ADDR_BUF T_READ_DECODE T_RBL_RISE T_RBL_FALL
                  T_OUT_RISE T_OUT_FALL T_READ_OFF T_WR_STROBE T_WR_GATE T_WRITE_DECODE
                  T_FLIP T_WWL_OFF} {
        if {![dict exists $terms $name]} {
            error "fit: no event measures $name"
        }
        set value [tcl::mathfunc::max {*}[dict get $terms $name]]
        if {!($value > 0)} {
            error "fit: $name is [format %.4f $value] ns, not a positive delay"
        }
        dict set fitted $name $value
    }
    dict set fitted T_RD_LOW_MIN $model::rd_low_least

    # New data must flip the cell before the word line closes, and must not
    # reach the bit lines before the word line is off.
    set data_slow [tcl::mathfunc::max {*}[dict get $terms data]]
    set data_fast [tcl::mathfunc::min {*}[dict get $terms data]]
    set closed [tcl::mathfunc::max {*}[dict get $terms wwl_closed]]
    dict set fitted T_SETUP [expr {max(0.0, $data_slow + [dict get $fitted T_FLIP] - [dict get $fitted T_WWL_OFF])}]
    dict set fitted T_HOLD [expr {max(0.0, $closed - $data_fast)}]
    return $fitted
}

# Read access and write time that the model's equations give with both paths
# starting together
proc model::read_access {fitted direction} {
    set edge [expr {$direction eq "rise" ? "RISE" : "FALL"}]
    set strobe [expr {[dict get $fitted T_RD_STROBE] + [dict get $fitted T_RD_GATE]}]
    set address [expr {[dict get $fitted T_ADDR_BUF] + [dict get $fitted T_READ_DECODE]}]
    return [expr {max($strobe, $address) + [dict get $fitted T_RBL_$edge] + [dict get $fitted T_OUT_$edge]}]
}

proc model::write_time {fitted} {
    set strobe [expr {[dict get $fitted T_WR_STROBE] + [dict get $fitted T_WR_GATE]}]
    set address [expr {[dict get $fitted T_ADDR_BUF] + [dict get $fitted T_WRITE_DECODE]}]
    return [expr {max($strobe, $address) + [dict get $fitted T_FLIP]}]
}

# Least wr pulses of a parameter set in ns, with the address set ahead of
# wr and with the address moving with wr
proc model::least_pulse_figures {fitted} {
    return [dict create ahead [dict get $fitted T_WR_MIN] with [dict get $fitted T_WR_MIN_ADDR]]
}

# Text of a parameter file
proc model::parameter_file {fitted title generator} {
    variable parameters
    set lines [list "// sram16x16 timing, $title" \
        "// Generated by $generator from block simulations with the extracted column." \
        "// make model collects one set per supply range, corner and temperature in model/params." \
        "// All values in ns."]
    foreach {name meaning} $parameters {
        if {![dict exists $fitted $name]} {
            error "parameter file: no value for $name"
        }
        lappend lines [format "`define SRAM16X16_%-15s %8.4f  // %s" $name [dict get $fitted $name] $meaning]
    }
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------- read case
# Stimulus, stored words and events of the generated read bench
proc model::read_case {text} {
    set inputs {}
    set stored {}
    set events {}
    set access {}
    set stop_ns ""
    foreach line [split $text \n] {
        if {[regexp {^v_(\w+) in_\w+ 0 pwl\((.*)\)$} $line -> name points]} {
            # levels at time zero and at the middle of each ramp
            set edges {}
            set previous ""
            set previous_time 0.0
            foreach {time level} $points {
                set bit [expr {$level eq "vdd" ? 1 : ($level eq "0" ? 0 : "")}]
                if {$bit eq ""} {
                    error "read bench: level $level of $name is neither 0 nor {vdd}"
                }
                set seconds [netlist::value $time]
                if {$previous eq ""} {
                    lappend edges [list 0.0 $bit]
                } elseif {$bit != $previous} {
                    lappend edges [list [expr {($previous_time + $seconds) / 2}] $bit]
                }
                set previous $bit
                set previous_time $seconds
            }
            dict set inputs $name $edges
        } elseif {[regexp {^\.ic v\(xdut\.xcol(\d+)\.xc(\d+)_q\)=([0-9.]+) } $line -> column row level]} {
            dict set stored $row $column [expr {$level > 0.45 ? 1 : 0}]
        } elseif {[regexp {^\* event (\d+) at ([0-9.]+) ns: (\w+), word (\d+)$} $line -> index time action word]} {
            lappend events [list $index $time $action $word]
        } elseif {[regexp {^\.meas tran a(e(\d+)_(\d+)) param=} $line -> name event bit]} {
            dict lappend access $event ae${event}_$bit
        } elseif {[regexp {^\.tran \S+ ([0-9.]+)n$} $line -> stop]} {
            set stop_ns $stop
        }
    }
    foreach name {rd wr addr0 addr1 addr2 addr3} {
        if {![dict exists $inputs $name]} {
            error "read bench: no source for $name"
        }
    }
    if {[llength $events] == 0} {
        error "read bench: no events"
    }
    set words {}
    foreach row [lsort -integer [dict keys $stored]] {
        set word 0
        dict for {column bit} [dict get $stored $row] {
            set word [expr {$word | ($bit << $column)}]
        }
        if {[dict size [dict get $stored $row]] != 16} {
            error "read bench: word $row has [dict size [dict get $stored $row]] stored bits"
        }
        dict set words $row $word
    }
    if {[dict size $words] != 16} {
        error "read bench: [dict size $words] stored words"
    }
    if {$stop_ns eq ""} {
        error "read bench: no .tran line"
    }
    return [dict create inputs $inputs words $words events $events access $access stop $stop_ns]
}

# Worst access per kind of start (strobe: an rd rise; address: an address
# change under rd) from per-event access values
proc model::access_by_kind {events values} {
    set result {}
    foreach event $events {
        lassign $event index time action word
        if {$action eq "rd_rise"} {
            set kind strobe
        } elseif {$action eq "addr"} {
            set kind address
        } else {
            continue
        }
        if {![dict exists $values $index]} { continue }
        set value [dict get $values $index]
        if {![dict exists $result $kind] || $value > [dict get $result $kind]} {
            dict set result $kind $value
        }
    }
    foreach kind {strobe address} {
        if {![dict exists $result $kind]} {
            error "no $kind access in the read case"
        }
    }
    return $result
}

# Largest relative difference over the kinds, in percent
proc model::error_pct {model macro} {
    set worst 0.0
    foreach kind {strobe address} {
        set reference [dict get $macro $kind]
        if {!($reference > 0)} {
            error "transistor access for $kind is not positive: $reference"
        }
        set error [expr {abs([dict get $model $kind] - $reference) / $reference * 100.0}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# ---------------------------------------------------------------- slice deck
# One extracted column with its write driver, the decoder and the strobe
# buffers, and for the rows that the slice uses the gates and wires of the
# other fifteen columns. Stored rows: 5, 2 and 7 hold a one, 10, 3 and 8 a
# zero. The reads alternate bit_out between levels, so every address change
# and the rd rise move it; the two writes flip rows 8 and 7.
namespace eval model {
    variable slot 8.0
    variable read_rows {5 10 5 3 2 3 2}
    variable ones {5 2 7}
    variable copies 15
}

proc model::bit_of {row} {
    variable ones
    return [expr {$row in $ones ? 1 : ($row in {10 3 8} ? 0 : ($row & 1))}]
}

# Crossing time of a node at a fraction of vdd after a time in ns
proc model::when {name node edge after {level vdd/2}} {
    return [format ".meas tran %s when %s='%s' %s=1 td=%.3fn" $name $node $level $edge $after]
}

# The decoder line that rises to select row for a moving address bit
proc model::select_line {bit row} {
    return [expr {(($row >> $bit) & 1) ? "xdec.a$bit" : "xdec.a_n$bit"}]
}

# Lines measuring the start of an address change and its latest rising
# decoder line
proc model::address_start {name from to time} {
    set lines {}
    set starts {}
    set selects {}
    for {set bit 0} {$bit < 4} {incr bit} {
        if {((($from ^ $to) >> $bit) & 1) == 0} { continue }
        set edge [expr {(($to >> $bit) & 1) ? "rise" : "fall"}]
        lappend lines [model::when ${name}_addr$bit v(addr$bit) $edge [expr {$time - 0.5}]]
        lappend lines [model::when ${name}_a$bit v([model::select_line $bit $to]) rise [expr {$time - 0.5}]]
        lappend starts ${name}_addr$bit
        lappend selects ${name}_a$bit
    }
    if {[llength $starts] == 0} {
        error "address change $from to $to moves no bit"
    }
    lappend lines ".meas tran ${name}_addr param='[model::nested_max $starts]'"
    lappend lines ".meas tran ${name}_a param='[model::nested_max $selects]'"
    return $lines
}

proc model::nested_max {names} {
    set expression [lindex $names 0]
    foreach name [lrange $names 1 end] {
        set expression "max($expression, $name)"
    }
    return $expression
}

# PWL source through the kit's buffer, like the whole-macro benches
proc model::source {name edges} {
    set points [list 0 [expr {[lindex $edges 0 1] ? "\{vdd\}" : 0}]]
    set level [lindex $edges 0 1]
    foreach edge [lrange $edges 1 end] {
        lassign $edge time next
        lappend points [format %.3fn $time] [expr {$level ? "\{vdd\}" : 0}]
        lappend points [format %.3fn [expr {$time + 0.05}]] [expr {$next ? "\{vdd\}" : 0}]
        set level $next
    }
    return [list "v_$name in_$name 0 pwl([join $points { }])" "xbuf_$name $name in_$name vdd_tb vss sg13g2_buf_2"]
}

# Crossings of a write into row: the word line, the flip, and at the wr
# fall the word line's close and bit_in moving with edge onto both bit lines
proc model::write_measures {name row time pulse edge} {
    set after [expr {$time - 0.5}]
    set lines [list [model::when ${name}_wwl v(wwl$row) rise $after]]
    lappend lines ".meas tran ${name}_flip when v(xcol.xc${row}_q)=v(xcol.xc${row}_q_b) cross=1 td=[format %.3fn $after]"
    set off [expr {$time + $pulse - 0.5}]
    set other [expr {$edge eq "rise" ? "fall" : "rise"}]
    lappend lines [model::when ${name}_wr_off v(wr) fall $off]
    lappend lines [model::when ${name}_wwl_off v(wwl$row) fall $off]
    lappend lines [model::when ${name}_wwl_closed v(wwl$row) fall $off 0.1*vdd]
    lappend lines [model::when ${name}_bit_in v(bit_in) $edge $off]
    lappend lines [model::when ${name}_wbl v(wbl) $edge $off]
    lappend lines [model::when ${name}_wbl_b v(wbl_b) $other $off]
    return $lines
}

# PWL sources of the four address pins from {time row} edges
proc model::address_sources {addr_edges} {
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set edges [lmap edge $addr_edges {list [lindex $edge 0] [expr {([lindex $edge 1] >> $bit) & 1}]}]
        set kept [list [lindex $edges 0]]
        foreach edge [lrange $edges 1 end] {
            if {[lindex $edge 1] != [lindex $kept end 1]} { lappend kept $edge }
        }
        lappend lines {*}[model::source addr$bit $kept]
    }
    return $lines
}

# Strobe buffers, decoder, write driver and the extracted column, with the
# top level's wires and the gates of the other columns on rd_n and on the
# rows in use
proc model::slice_blocks {subcircuits top_lines used_rows} {
    variable copies
    set rows {}
    for {set row 0} {$row < 16} {incr row} {
        lappend rows wwl$row
    }
    set row_ports "[join $rows { }] [join [lmap r $rows {string map {wwl rwl} $r}] { }] [join [lmap r $rows {string map {wwl rwl_b} $r}] { }]"
    set lines [list "* strobe buffers of the top level" {*}$top_lines]
    lappend lines "" "* decoder"
    lappend lines "xdec addr0 addr1 addr2 addr3 wr_i rd_i rd_n $row_ports vdd vss decoder"
    lappend lines "" "* write driver and the drawn column, loaded as in the macro"
    lappend lines "xwd bit_in wbl wbl_b vdd vss write_drv"
    lappend lines "xcol wbl wbl_b $row_ports rd_n bit_out vdd vss column"
    lappend lines "cout bit_out vss 10f"
    lappend lines "" {*}[floorplan::wire_lines "" xdec. vss]
    lappend lines "xw_bit wbl wbl_b bit_out vss bit_wires"
    lappend lines "* the next column's wbl, held still by its write driver while reading"
    lappend lines "xw_next xcol.rbl vss column_neighbour"
    lappend lines "" {*}[model::column_loads $subcircuits $used_rows $copies]
    return $lines
}

# Gates of copies of the other columns on rd_n and on the rows in use
proc model::column_loads {subcircuits used_rows copies} {
    set lines [list "* the other $copies columns on rd_n and on the rows in use"]
    lappend lines {*}[netlist::port_load $subcircuits column rd_n rd_n $copies rd_n]
    foreach row [lsort -integer -unique $used_rows] {
        foreach line {wwl rwl rwl_b} {
            lappend lines {*}[netlist::port_load $subcircuits column $line$row $line$row $copies $line$row]
        }
    }
    return $lines
}

# .ic lines of a column's cells from one stored bit per row
proc model::stored_lines {bits {column xcol}} {
    set lines {}
    set row 0
    foreach bit $bits {
        lappend lines [format ".ic v(%s.xc%d_q)=%s v(%s.xc%d_q_b)=%s" $column $row [expr {$bit ? 0.9 : 0}] $column $row [expr {$bit ? 0 : 0.9}]]
        incr row
    }
    return $lines
}

# Deck text and the events that model::fit reads
proc model::slice_deck {includes subcircuits top_lines} {
    variable slot
    variable read_rows

    set lines [list "sram16x16 model slice" ""]
    foreach file $includes { lappend lines ".include $file" }
    lappend lines "" "* supplies" "vdd vdd 0 {vdd}" "vdd_tb vdd_tb 0 {vdd}" "vvss vss 0 0" ""

    # events
    set read_events {}
    set time 2.0
    set address [lindex $read_rows 0]
    set addr_edges [list [list 0 $address]]
    set rd_edges [list {0 0} [list $time 1]]
    set measures {}
    lappend measures "* strobe-late read of row $address"
    lappend measures [model::when e0_rd v(rd) rise [expr {$time - 0.5}]]
    lappend measures [model::when e0_rd_i v(rd_i) rise [expr {$time - 0.5}]]
    set events [list [list e0 strobe $time $address]]
    set index 1
    foreach row [lrange $read_rows 1 end] {
        set time [expr {$time + $slot}]
        lappend measures "* address-late read, row $address to $row"
        lappend measures {*}[model::address_start e$index $address $row $time]
        lappend addr_edges [list $time $row]
        lappend events [list e$index address $time $row]
        set address $row
        incr index
    }
    set shown 0
    foreach event $events {
        lassign $event name kind start row
        set bit [model::bit_of $row]
        if {$bit == $shown} {
            error "slice: read $name of row $row does not move bit_out"
        }
        set edge [expr {$bit ? "rise" : "fall"}]
        lappend measures [model::when ${name}_rwl v(rwl$row) rise [expr {$start - 0.5}]]
        lappend measures [model::when ${name}_rbl v(xcol.rbl) $edge [expr {$start - 0.5}]]
        lappend measures [model::when ${name}_out v(bit_out) $edge [expr {$start - 0.5}]]
        lappend read_events [list $name $kind $edge]
        set shown $bit
    }
    if {!$shown} {
        error "slice: the last read must leave a one for the read-off"
    }

    # read-off
    set time [expr {$time + $slot}]
    lappend rd_edges [list $time 0]
    lappend measures "* read-off"
    lappend measures [model::when off_rd v(rd) fall [expr {$time - 0.5}]]
    lappend measures [model::when off_out v(bit_out) fall [expr {$time - 0.5}] 0.1*vdd]

    # strobe-late write of a one into row 8, then data falls with wr
    set write_events {}
    set wr_edges {{0 0}}
    set bit_in_edges {{0 1}}
    set pulse 5.0
    set time [expr {$time + $slot}]
    lappend addr_edges [list $time 8]
    set time [expr {$time + 2.0}]
    lappend measures "* strobe-late write of a one into row 8"
    lappend wr_edges [list $time 1] [list [expr {$time + $pulse}] 0]
    lappend bit_in_edges [list [expr {$time + $pulse}] 0]
    lappend measures [model::when w0_wr v(wr) rise [expr {$time - 0.5}]]
    lappend measures [model::when w0_wr_i v(wr_i) rise [expr {$time - 0.5}]]
    lappend measures {*}[model::write_measures w0 8 $time $pulse fall]
    lappend write_events [list w0 strobe]

    # address-late write of a zero into row 7, addr and wr together
    set time [expr {$time + $pulse + 5.0}]
    lappend measures "* address-late write of a zero into row 7"
    lappend addr_edges [list $time 7]
    lappend wr_edges [list $time 1] [list [expr {$time + $pulse}] 0]
    lappend bit_in_edges [list [expr {$time + $pulse}] 1]
    lappend measures {*}[model::address_start w1 8 7 $time]
    lappend measures {*}[model::write_measures w1 7 $time $pulse rise]
    lappend write_events [list w1 address]
    set stop [expr {$time + $pulse + 5.0}]

    # inputs
    lappend lines "* inputs through the kit's buffer"
    lappend lines {*}[model::address_sources $addr_edges]
    lappend lines {*}[model::source rd $rd_edges]
    lappend lines {*}[model::source wr $wr_edges]
    lappend lines {*}[model::source bit_in $bit_in_edges]
    lappend lines ""

    # blocks
    lappend lines {*}[model::slice_blocks $subcircuits $top_lines [concat $read_rows 8 7]]

    # stored data
    set stored {}
    for {set row 0} {$row < 16} {incr row} {
        lappend stored [model::bit_of $row]
    }
    lappend lines "" "* stored data" {*}[model::stored_lines $stored]

    # ngspice can stop on its last step when the stop time is a whole number of steps
    lappend lines "" ".options reltol=1e-4" [format ".tran 20p %.4fn" [expr {$stop + 0.0037}]]
    lappend lines ".save v(addr0) v(addr1) v(addr2) v(addr3) v(rd) v(wr) v(bit_in) v(rd_i) v(wr_i) v(bit_out) v(xcol.rbl) v(wbl) v(wbl_b)"
    lappend lines "" {*}$measures ".end"
    return [dict create text "[join $lines \n]\n" read_events $read_events write_events $write_events]
}

# Names that model::fit reads for the slice's events
proc model::slice_names {read_events write_events} {
    set names {off_rd off_out}
    foreach event $read_events {
        lassign $event name kind
        lappend names ${name}_rwl ${name}_rbl ${name}_out
        if {$kind eq "strobe"} {
            lappend names ${name}_rd ${name}_rd_i
        } else {
            lappend names ${name}_addr ${name}_a
        }
    }
    foreach event $write_events {
        lassign $event name kind
        lappend names ${name}_wwl ${name}_flip ${name}_wr_off ${name}_wwl_off ${name}_wwl_closed \
            ${name}_bit_in ${name}_wbl ${name}_wbl_b
        if {$kind eq "strobe"} {
            lappend names ${name}_wr ${name}_wr_i
        } else {
            lappend names ${name}_addr ${name}_a
        }
    }
    return $names
}

# ---------------------------------------------------------------- least wr pulse
# A short wr pulse is cut off before wr_i and the write gate bring wwl to
# mid-rail, so the least pulse is searched on the slice rather than summed
# from delays taken with long pulses. A search deck writes one trial pulse
# of each case still open: with the address set 1 ns ahead of wr, and with
# the address moving with wr. It carries two extracted columns, which write
# opposite bits, so every write flips a cell each way.
namespace eval model {
    # case, row addressed before, row written, bit written in the first column
    variable pulse_writes {
        ahead 7 8 1
        with 8 7 0
    }
    variable pulse_lead 1.0
    variable pulse_settle 2.0
    variable pulse_resolution 0.004

    # The search brackets each case from the pulse that a sum of the
    # long-pulse delays gives: over the 18 committed sets the least pulse
    # that writes was 1.33 to 1.41 times that sum with the address set
    # ahead, and 1.22 to 1.28 times with the address moving with wr. The
    # whole extracted macro needed up to 8 % more than the slice with the
    # address moving with wr, since its address lines couple to each other,
    # so the figures are the least pulses found plus 15 %.
    variable pulse_bracket {ahead {1.30 1.45} with {1.20 1.32}}
    variable pulse_guard 1.15
}

# Source widths in ns that bracket each case's least pulse, from the fitted
# delays: the wr or the address path to wwl, the flip, less the word line's
# close after wr falls
proc model::pulse_brackets {fitted} {
    variable pulse_bracket
    set flip_less_off [expr {[dict get $fitted T_FLIP] - [dict get $fitted T_WWL_OFF]}]
    set brackets {}
    foreach case {ahead with} path [list \
        [expr {[dict get $fitted T_WR_STROBE] + [dict get $fitted T_WR_GATE]}] \
        [expr {max([dict get $fitted T_WR_STROBE] + [dict get $fitted T_WR_GATE],
                   [dict get $fitted T_ADDR_BUF] + [dict get $fitted T_WRITE_DECODE])}]] {
        set sum [expr {$path + $flip_less_off}]
        lassign [dict get $pulse_bracket $case] low high
        if {!($sum > 0)} {
            error "pulse brackets: the $case path sums to [format %.4f $sum] ns"
        }
        # ends on a 10 ps grid, so that a delay that moves by a fraction of
        # a ps between fits leaves every trial the same
        dict set brackets $case [list [expr {round($low * $sum * 100.0) / 100.0}] \
            [expr {round($high * $sum * 100.0) / 100.0}]]
    }
    return $brackets
}

# T_WR_MIN and T_WR_MIN_ADDR from the least pin pulses that least_pulses found
proc model::least_pulse_values {found} {
    variable pulse_guard
    set values {}
    foreach case {ahead with} name {T_WR_MIN T_WR_MIN_ADDR} {
        if {![dict exists $found $case]} {
            error "least pulse values: nothing found for $case"
        }
        set pin [lindex [dict get $found $case] 0]
        if {![string is double -strict $pin] || !($pin > 0)} {
            error "least pulse values: $case has no writing pulse ('$pin')"
        }
        dict set values $name [expr {$pulse_guard * $pin}]
    }
    return $values
}

# Deck text of one search run, from source widths in ns by case, and the
# writes that it holds as {case row bit}
proc model::pulse_deck {includes subcircuits top_lines widths} {
    variable pulse_writes
    variable pulse_lead
    variable pulse_settle

    foreach case [dict keys $widths] {
        if {$case ni {ahead with}} {
            error "pulse deck: unknown case $case"
        }
    }
    set lines [list "sram16x16 least wr pulse" ""]
    foreach file $includes { lappend lines ".include $file" }
    lappend lines "" "* supplies" "vdd vdd 0 {vdd}" "vdd_tb vdd_tb 0 {vdd}" "vvss vss 0 0" ""

    # stored data: the opposite of each written bit, a checkerboard elsewhere
    set stored {}
    for {set row 0} {$row < 16} {incr row} {
        lappend stored [expr {$row & 1}]
    }
    foreach {case from row bit} $pulse_writes {
        lset stored $row [expr {!$bit}]
    }

    # writes of the open cases, one after another
    set writes {}
    set measures {}
    set time 1.0
    set addr_edges {}
    set wr_edges {{0 0}}
    set bit_in_edges {}
    foreach {case from row bit} $pulse_writes {
        if {![dict exists $widths $case]} { continue }
        set width [dict get $widths $case]
        if {![string is double -strict $width] || !($width > 0.0)} {
            error "pulse deck: width $width of $case is not a positive time"
        }

        # The first open write sets the address and data at time zero, and
        # each write after it starts from the one before.
        if {[llength $writes] == 0} {
            lappend addr_edges [list 0 $from]
            lappend bit_in_edges [list 0 [expr {!$bit}]]
        }
        set rise [expr {$time + $pulse_lead}]
        set fall [expr {$rise + $width}]
        lappend addr_edges [list [expr {$case eq "ahead" ? $time : $rise}] $row]
        lappend bit_in_edges [list $time $bit]
        lappend wr_edges [list $rise 1] [list $fall 0]
        set index [llength $writes]
        set judged [format %.3fn [expr {$fall + $pulse_settle - 0.1}]]
        lappend measures "* $case: row $row, [format %.4f $width] ns at the source"
        lappend measures ".meas tran pin$index trig v(wr) val='vdd/2' rise=[expr {$index + 1}] targ v(wr) val='vdd/2' fall=[expr {$index + 1}]"
        set terms {}
        foreach c {0 1} written [list $bit [expr {!$bit}]] {
            lappend measures ".meas tran q${index}_$c find v(xcol$c.xc${row}_q) at=$judged"
            lappend measures ".meas tran qb${index}_$c find v(xcol$c.xc${row}_q_b) at=$judged"
            if {$written} {
                lappend terms "(q${index}_$c > 0.8*vdd) * (qb${index}_$c < 0.2*vdd)"
            } else {
                lappend terms "(q${index}_$c < 0.2*vdd) * (qb${index}_$c > 0.8*vdd)"
            }
        }
        lappend measures ".meas tran ok$index param='[join $terms { * }]'"
        lappend writes [list $case $row $bit]
        set time [expr {$fall + $pulse_settle}]
    }
    if {[llength $writes] == 0} {
        error "pulse deck: no case to write"
    }

    # inputs, blocks and stored data, with rd low
    lappend lines "* inputs through the kit's buffer"
    lappend lines {*}[model::address_sources $addr_edges]
    lappend lines {*}[model::source rd {{0 0}}]
    lappend lines {*}[model::source wr $wr_edges]
    lappend lines {*}[model::source bit_in0 $bit_in_edges]
    lappend lines {*}[model::source bit_in1 [lmap edge $bit_in_edges {list [lindex $edge 0] [expr {![lindex $edge 1]}]}]]
    set used [lsort -integer -unique [lmap edge $addr_edges {lindex $edge 1}]]
    lappend lines "" {*}[model::pulse_blocks $subcircuits $top_lines $used]
    lappend lines "" "* stored data"
    lappend lines {*}[model::stored_lines $stored xcol0]
    lappend lines {*}[model::stored_lines [lmap bit $stored {expr {!$bit}}] xcol1]
    lappend lines "" ".options reltol=1e-4" [format ".tran 50p %.4fn" [expr {$time + 0.0037}]]
    lappend lines ".save v(wr) v(wr_i) v(bit_in0) v(bit_in1)"
    lappend lines "" {*}$measures ".end"
    return [dict create text "[join $lines \n]\n" writes $writes]
}

# Blocks of a search deck: the slice's strobe buffers, address buffers,
# write drivers and two extracted columns, with row decoders for the used
# rows only. The other rows' decoders are gate loads on the address lines
# and strobes, and their word lines rest at their idle levels, which halves
# the devices of each run.
proc model::pulse_blocks {subcircuits top_lines used_rows} {
    set lines [list "* strobe buffers of the top level" {*}$top_lines]
    lappend lines "" "* address buffers, and row decoders of the rows in use"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "xab$bit addr$bit a$bit a_n$bit vdd vss addr_buf"
    }
    set row_ports {}
    foreach line {wwl rwl rwl_b} idle {vss vss vdd} {
        for {set row 0} {$row < 16} {incr row} {
            lappend row_ports [expr {$row in $used_rows ? "$line$row" : $idle}]
        }
    }
    foreach row $used_rows {
        set inputs [lmap bit {0 1 2 3} {expr {($row >> $bit) & 1 ? "a$bit" : "a_n$bit"}}]
        lappend lines "xrd$row [join $inputs { }] wr_i rd_i rd_n wwl$row rwl$row rwl_b$row vdd vss rowdec"
    }
    lappend lines "* the other rows' decoders"
    set others [expr {16 - [llength $used_rows]}]
    for {set bit 0} {$bit < 4} {incr bit} {
        foreach polarity {1 0} {
            set count 0
            for {set row 0} {$row < 16} {incr row} {
                if {$row ni $used_rows && (($row >> $bit) & 1) == $polarity} { incr count }
            }
            set node [expr {$polarity ? "a$bit" : "a_n$bit"}]
            if {$count > 0} {
                lappend lines {*}[netlist::port_load $subcircuits rowdec a$bit $node $count dec_$node]
            }
        }
    }
    foreach strobe {wr_i rd_i rd_n} {
        lappend lines {*}[netlist::port_load $subcircuits rowdec $strobe $strobe $others dec_$strobe]
    }
    lappend lines "" "* write drivers and the drawn columns, loaded as in the macro"
    foreach c {0 1} {
        lappend lines "xwd$c bit_in$c wbl$c wbl_b$c vdd vss write_drv"
        lappend lines "xcol$c wbl$c wbl_b$c [join $row_ports { }] rd_n bit_out$c vdd vss column"
        lappend lines "cout$c bit_out$c vss 10f"
    }
    lappend lines "" {*}[floorplan::wire_lines "" "" vss {bit_out0 bit_out1} $used_rows]
    lappend lines "xw_next1 xcol1.rbl vss column_neighbour"
    lappend lines "" {*}[model::column_loads $subcircuits $used_rows 14]
    return $lines
}

# Names that a search deck's log must print
proc model::pulse_names {writes} {
    set names {}
    for {set index 0} {$index < [llength $writes]} {incr index} {
        lappend names pin$index ok$index
    }
    return $names
}

# Pin width in ns and whether every write of each case took, from a search
# run's figures. The widest pin pulse of a case stands for it.
proc model::pulse_results {values writes} {
    set results {}
    set index 0
    foreach write $writes {
        set case [lindex $write 0]
        foreach name [list pin$index ok$index] {
            if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
                error "search run: no number for $name"
            }
        }
        set pin [expr {[dict get $values pin$index] * 1e9}]
        set ok [dict get $values ok$index]
        if {!($pin > 0)} {
            error "search run: pin pulse $index is [format %.4f $pin] ns"
        }
        if {$ok != 0 && $ok != 1} {
            error "search run: ok$index is $ok, neither 0 nor 1"
        }
        if {[dict exists $results $case]} {
            lassign [dict get $results $case] widest written
            dict set results $case [list [expr {max($widest, $pin)}] [expr {$written && $ok == 1}]]
        } else {
            dict set results $case [list $pin [expr {$ok == 1}]]
        }
        incr index
    }
    return $results
}

# Least pin pulse of each case that writes every bit, by bisection of the
# source width. brackets gives a low and a high source width in ns by case;
# simulate is a command that takes source widths by case and returns
# {pin_ns written} by case. An end of the bracket that no trial has tried
# is tried last, and the bracket is widened while its low end writes or its
# high end fails. Returns, by case, {pin_ns width_ns failing_pin_ns trials}.
proc model::least_pulses {simulate brackets {report {}}} {
    variable pulse_resolution
    set state {}
    dict for {case bracket} $brackets {
        lassign $bracket low high
        if {[llength $bracket] != 2 || ![string is double -strict $low] || ![string is double -strict $high]
            || !($low > 0) || !($high > $low)} {
            error "least pulse: bracket \"$bracket\" of $case is not two rising positive times"
        }
        dict set state $case [dict create low $low high $high low_known 0 high_known 0 \
            pin "" failing "" trials 0]
    }
    while 1 {
        # the next trial of each open case
        set widths {}
        dict for {case entry} $state {
            dict with entry {
                if {$high - $low > $pulse_resolution} {
                    dict set widths $case [expr {($low + $high) / 2.0}]
                } elseif {!$high_known} {
                    dict set widths $case $high
                } elseif {!$low_known} {
                    dict set widths $case $low
                }
            }
        }
        if {[dict size $widths] == 0} { break }

        set results [{*}$simulate $widths]
        dict for {case width} $widths {
            if {![dict exists $results $case]} {
                error "least pulse: the run gave nothing for $case"
            }
            set result [dict get $results $case]
            lassign $result pin written
            if {[llength $result] != 2 || ![string is double -strict $pin] || !($pin > 0) || $written ni {0 1}} {
                error "least pulse: garbled result for $case: $result"
            }
            if {$report ne ""} {
                {*}$report $case $width $pin $written
            }
            set entry [dict get $state $case]
            dict incr entry trials
            if {$written} {
                # a writing low end moves the bracket down
                if {$width <= [dict get $entry low]} {
                    if {$width < 0.02} {
                        error "least pulse: $case writes with a [format %.4f $width] ns pulse"
                    }
                    dict set entry low [expr {$width / 1.5}]
                    dict set entry low_known 0
                }
                dict set entry high $width
                dict set entry high_known 1
                dict set entry pin $pin
            } else {
                # a failing high end moves it up
                if {$width >= [dict get $entry high]} {
                    if {$width > 20.0} {
                        error "least pulse: $case does not write with a [format %.4f $width] ns pulse"
                    }
                    dict set entry high [expr {$width * 1.5}]
                    dict set entry high_known 0
                }
                dict set entry low $width
                dict set entry low_known 1
                dict set entry failing $pin
            }
            dict set state $case $entry
        }
    }
    set result {}
    dict for {case entry} $state {
        dict set result $case [list [dict get $entry pin] [dict get $entry high] [dict get $entry failing] [dict get $entry trials]]
    }
    return $result
}

# Source widths in ns that give each target pulse at the pin, from the
# source and pin widths of a run
proc model::source_widths {targets sources pins} {
    if {[llength $sources] != [llength $targets] || [llength $pins] != [llength $targets]} {
        error "source widths: [llength $targets] targets, [llength $sources] sources and [llength $pins] pin pulses"
    }
    set widths {}
    foreach target $targets source $sources pin $pins {
        foreach value [list $target $source $pin] {
            if {![string is double -strict $value] || !($value > 0)} {
                error "source widths: '$value' is not a positive time"
            }
        }
        if {abs($pin - $source) > 0.5 * $source} {
            error [format "source widths: a pin pulse of %.4f ns is far from its source's %.4f ns" $pin $source]
        }
        lappend widths [expr {$target - ($pin - $source)}]
    }
    return $widths
}

# Fails unless every pin pulse lies within a fraction of its target
proc model::check_pins {targets pins fraction} {
    if {[llength $targets] != [llength $pins]} {
        error "pin check: [llength $pins] pin pulses for [llength $targets] targets"
    }
    foreach target $targets pin $pins {
        if {![string is double -strict $pin]} {
            error "pin check: pin pulse '$pin' is not a number"
        }
        if {abs($pin - $target) > $fraction * $target} {
            error [format "pin check: a pin pulse of %.4f ns misses its %.4f ns target by more than %.1f %%" \
                $pin $target [expr {$fraction * 100.0}]]
        }
    }
}

# ---------------------------------------------------------------- read case runs
# Testbench that drives the model with the read bench's input edges and
# reports, for each event, the last change of bit_out after its start
proc model::read_testbench {case} {
    set inputs [dict get $case inputs]

    # input changes grouped by time, in ns
    set changes {}
    dict for {name edges} $inputs {
        foreach edge [lrange $edges 1 end] {
            lassign $edge seconds bit
            dict lappend changes [format %.4f [expr {$seconds * 1e9}]] [list $name $bit]
        }
    }
    set levels {}
    dict for {name edges} $inputs {
        dict set levels $name [lindex $edges 0 1]
    }

    set lines {
        "`timescale 1ns/1ps"
        ""
        "module read_case;"
        "    reg [3:0] addr;"
        "    reg [15:0] bit_in;"
        "    reg wr;"
        "    reg rd;"
        "    wire [15:0] bit_out;"
        "    real last_change [0:15];"
        ""
        "    sram16x16 dut (.addr(addr), .bit_in(bit_in), .wr(wr), .rd(rd), .bit_out(bit_out));"
        ""
        "    genvar b;"
        "    generate"
        "        for (b = 0; b < 16; b = b + 1) begin : watch"
        "            initial last_change[b] = 0.0;"
        "            always @(bit_out[b]) last_change[b] = $realtime;"
        "        end"
        "    endgenerate"
        ""
        "    task report(input integer index, input real start);"
        "        real latest;"
        "        integer i;"
        "        begin"
        "            latest = start;"
        "            for (i = 0; i < 16; i = i + 1)"
        "                if (last_change[i] > latest) latest = last_change[i];"
        "            $display(\"event %0d access %.4f\", index, latest - start);"
        "        end"
        "    endtask"
        ""
        "    // read bench stimulus"
        "    initial begin"
    }
    lappend lines {*}[model::bus_lines $levels "        "]
    lappend lines "        wr = 1'b[dict get $levels wr];" "        rd = 1'b[dict get $levels rd];"
    lappend lines "        #0.001;"
    dict for {row word} [dict get $case words] {
        lappend lines [format "        dut.mem\[%d\] = 16'h%04X;" $row $word]
    }
    set now 0.001
    foreach time [lsort -real [dict keys $changes]] {
        lappend lines [format "        #%.4f;" [expr {$time - $now}]]
        foreach change [dict get $changes $time] {
            dict set levels {*}$change
        }
        lappend lines {*}[model::bus_lines $levels "        "]
        lappend lines "        wr = 1'b[dict get $levels wr];" "        rd = 1'b[dict get $levels rd];"
        set now $time
    }
    lappend lines "    end" "" "    // access of each event, read just before the next"
    lappend lines "    initial begin"
    set now 0.0
    set events [dict get $case events]
    for {set i 0} {$i < [llength $events]} {incr i} {
        lassign [lindex $events $i] index time
        set start [model::event_start $inputs $time]
        set end [expr {$i + 1 < [llength $events] ? [lindex $events [expr {$i + 1}] 1] : [dict get $case stop]}]
        set at [expr {$end - 0.01}]
        lappend lines [format "        #%.4f report(%d, %.4f);" [expr {$at - $now}] $index $start]
        set now $at
    }
    lappend lines "        \$finish;" "    end" "endmodule"
    return "[join $lines \n]\n"
}

proc model::bus_lines {levels indent} {
    set addr 0
    for {set bit 0} {$bit < 4} {incr bit} {
        set addr [expr {$addr | ([dict get $levels addr$bit] << $bit)}]
    }
    set data 0
    for {set bit 0} {$bit < 16} {incr bit} {
        set data [expr {$data | ([dict get $levels bit_in$bit] << $bit)}]
    }
    return [list [format "%saddr = 4'd%d;" $indent $addr] [format "%sbit_in = 16'h%04X;" $indent $data]]
}

# Latest input edge of an event that the read bench marks at time ns
proc model::event_start {inputs time} {
    set start ""
    dict for {name edges} $inputs {
        foreach edge [lrange $edges 1 end] {
            set at [expr {[lindex $edge 0] * 1e9}]
            if {$at >= $time && $at <= $time + 0.1 && ($start eq "" || $at > $start)} {
                set start $at
            }
        }
    }
    if {$start eq ""} {
        error "no input edge at the event at $time ns"
    }
    return $start
}

# Per-event access that the model's testbench printed, in ns
proc model::event_access {text events} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^event (\S+) access (\S+)$} $line -> index value]} {
            if {![string is integer -strict $index] || ![string is double -strict $value]} {
                error "garbled line: $line"
            }
            dict set values $index $value
        }
    }
    foreach event $events {
        if {![dict exists $values [lindex $event 0]]} {
            error "no access for event [lindex $event 0]"
        }
    }
    return $values
}

# The read bench with the run's header, netlist and kit cells in place of
# its own models, and absolute paths to the blocks that are not listed cells
proc model::macro_read {text includes ip listed} {
    set lines {}
    set first 1
    foreach line [split $text \n] {
        if {$first} {
            lappend lines $line
            foreach file $includes { lappend lines ".include $file" }
            set first 0
            continue
        }
        if {[regexp {^\.lib } $line] || $line eq ".include sg13g2_stdcell.spice"} {
            continue
        }
        if {[regexp {^\.include \.\./ip/(\w+)\.spi$} $line -> block]} {
            if {$block ni $listed} {
                lappend lines ".include [file join $ip $block.spi]"
            }
            continue
        }
        if {[regexp {^\.include } $line]} {
            error "unexpected include in the read bench: $line"
        }
        lappend lines $line
    }
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------- committed sets
# Name of the committed parameter set for a corner's supply and temperature
proc model::set_name {corner vdd temp} {
    set range [expr {$vdd >= 1.08 - 1e-6 ? "full" : "low"}]
    set rounded [expr {round($temp)}]
    return ${range}_${corner}_[expr {$rounded < 0 ? "m[expr {-$rounded}]" : $rounded}]
}

# Corner, supply and temperature of a parameter file, from its title line
proc model::set_point {text source} {
    set title [lindex [split $text \n] 0]
    if {![regexp {^// sram16x16 timing, (\w+), ([0-9.]+) V, (-?[0-9.]+) C$} $title -> corner vdd temp]} {
        error "$source: no corner, supply and temperature in \"$title\""
    }
    return [list $corner $vdd $temp]
}

proc model::same_point {first second} {
    lassign $first corner_a vdd_a temp_a
    lassign $second corner_b vdd_b temp_b
    return [expr {$corner_a eq $corner_b && abs($vdd_a - $vdd_b) < 0.005 && abs($temp_a - $temp_b) < 0.5}]
}

# Values of a parameter file
proc model::read_parameter_file {text source} {
    variable parameters
    set values {}
    foreach line [split $text \n] {
        if {[string match "`define*" $line]} {
            if {![regexp {^`define SRAM16X16_(T_\w+)\s+([-0-9.]+)\s} "$line " -> name value] ||
                ![string is double -strict $value]} {
                error "$source: garbled line: $line"
            }
            dict set values $name $value
        }
    }
    foreach {name meaning} $parameters {
        if {![dict exists $values $name]} {
            error "$source: no value for $name"
        }
    }
    return $values
}

# Largest difference between two parameter sets, in ps
proc model::drift_ps {fitted committed} {
    variable parameters
    set worst 0.0
    foreach {name meaning} $parameters {
        set worst [expr {max($worst, abs([dict get $fitted $name] - [dict get $committed $name]) * 1000.0)}]
    }
    return $worst
}

# Per-event access of the whole macro's read, in ns, from the read bench's
# measures. A bit whose output crossing failed, or came after its event
# ended, did not read within the event, so its access is taken as the
# event's length, a lower bound, and counted as incomplete. Returns {event {access incomplete}}.
proc model::macro_access {values case} {
    set events [dict get $case events]
    set result {}
    for {set i 0} {$i < [llength $events]} {incr i} {
        set index [lindex $events $i 0]
        if {![dict exists $case access $index]} { continue }
        set end [expr {$i + 1 < [llength $events] ? [lindex $events [expr {$i + 1}] 1] : [dict get $case stop]}]
        if {![dict exists $values t$index] || ![string is double -strict [dict get $values t$index]]} {
            error "no start time t$index for event $index"
        }
        set start [expr {[dict get $values t$index] * 1e9}]
        set worst 0.0
        set incomplete 0
        foreach item [dict get $case access $index] {
            set crossing o[string range $item 1 end]
            if {[dict exists $values $crossing] && [string is double -strict [dict get $values $crossing]]
                && [dict exists $values $item] && [string is double -strict [dict get $values $item]]} {
                set access [expr {[dict get $values $item] * 1e9}]
            } else {
                set access Inf
            }
            if {$access > $end - $start} {
                set access [expr {$end - $start}]
                incr incomplete
            }
            set worst [expr {max($worst, $access)}]
        }
        dict set result $index [list $worst $incomplete]
    }
    return $result
}
