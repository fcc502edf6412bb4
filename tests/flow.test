# flow bench measurement
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches flow_lib.tcl]
set cases [file join $root tests cases flow]
puts "reading cases in $cases"

proc case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Route reports

test route-four {each violation of a DRC report counts once} -body {
    flow::route_violations [case route_drc_four.rpt] four
} -result 4

test route-clean {an empty DRC report is clean} -body {
    flow::route_violations [case route_drc_clean.rpt] clean
} -result 0

test route-garbled {a report that is not empty and lists no violation fails} -body {
    flow::route_violations [case route_drc_garbled.rpt] garbled
} -returnCodes error -result {garbled: no 'violation type' entry in a report that is not empty}

test route-no-box {a violation without its box fails} -body {
    flow::route_violations [case route_drc_no_box.rpt] no_box
} -returnCodes error -result {no_box: 4 violations but 3 boxes}

test route-log-last {the router's last count is taken, falling or rising} -body {
    list [flow::route_log_violations [case route.log] route] [flow::route_log_violations [case route_rising.log] rising]
} -result {0 3}

test route-log-cut {a route log without a count fails} -body {
    flow::route_log_violations [case route_cut.log] cut
} -returnCodes error -result {cut: no DRT-0199 count of violations}

test antenna-last {the last antenna check is taken, nets then pins} -body {
    list [flow::antenna_violations [case route.log] route] [flow::antenna_violations [case route_rising.log] rising]
} -result {{2 3} {0 0}}

test antenna-missing {a log without an antenna check fails} -body {
    flow::antenna_violations [case route_cut.log] cut
} -returnCodes error -result {cut: no antenna check (ANT-0001 and ANT-0002)}

# Timing sessions

set sections [flow::sections [case session.log]]

test sections-names {each marker opens its own section} -body {
    dict keys $sections
} -result {slack {max addr[0] mem_addr[0]} {min addr[0] mem_addr[0]} cells}

test sections-twice {a marker printed twice fails} -body {
    flow::sections "=== slack\nworst slack max 1\n=== slack\n"
} -returnCodes error -result {section 'slack' printed twice}

test sections-none {output without markers fails} -body {
    flow::sections "Error: read_db failed\n"
} -returnCodes error -result {no section marker in the session's output}

test slack-sides {setup and hold slack are told apart} -body {
    set slack [dict get $sections slack]
    list [flow::worst_slack $slack max s] [flow::worst_slack $slack min s]
} -result {0.0244 0.3431}

test slack-negative {a negative slack keeps its sign} -body {
    flow::worst_slack "worst slack max -0.0432\nworst slack min 0.1\n" max s
} -result -0.0432

test slack-missing {a session without hold slack fails} -body {
    flow::worst_slack "worst slack max 0.0244\n" min s
} -returnCodes error -result {s: expected one 'worst slack min', found 0}

test slack-garbled {a slack that is not a number fails} -body {
    flow::worst_slack "worst slack max INF\n" max s
} -returnCodes error -result {s: worst slack max is 'INF', not a number}

test path-max {the late path's arrival, ends and cells are read} -body {
    flow::parse_path [dict get $sections {max addr[0] mem_addr[0]}] max
} -result {start {addr[0]} end {mem_addr[0]} arrival 0.4348 cells {{input1 sg13g2_buf_1} {{pass_addr[0].mux} sg13g2_mux2_1} {output68 sg13g2_buf_1}}}

test path-min {an unconstrained early path is read} -body {
    dict get [flow::parse_path [dict get $sections {min addr[0] mem_addr[0]}] min] arrival
} -result 0.3618

test path-cut {a path without its arrival fails} -body {
    set text [dict get $sections {max addr[0] mem_addr[0]}]
    flow::parse_path [string range $text 0 [string first "data arrival" $text]-20] cut
} -returnCodes error -result {cut: no data arrival time}

test path-none {a report without a path fails} -body {
    flow::parse_path "No paths found.\n" none
} -returnCodes error -result {none: no Startpoint}

test cells-counts {cell counts are read by type} -body {
    flow::cell_counts [dict get $sections cells]
} -result {sg13g2_mux2_1 24 sg13g2_fill_1 95 sg13g2_dfrbpq_1 32}

test cells-none {a session without cell counts fails} -body {
    flow::cell_counts "core 99.84 94.5\n"
} -returnCodes error -result {no cell count}

test core-size {the core's width and height are read} -body {
    flow::core_size [dict get $sections cells]
} -result {99.84 94.5}

test core-missing {a session without the core fails} -body {
    flow::core_size "cell sg13g2_mux2_1 24\n"
} -returnCodes error -result {no core size}

# Pass-through paths

proc path {start end args} {
    set cells {}
    set index 0
    foreach cell $args {
        lappend cells [list cell[incr index] $cell]
    }
    return [dict create start $start end $end arrival 0.4 cells $cells]
}

test pass-uniform {port buffers alike on every path leave only the mux} -body {
    set cells [flow::pass_cells [list [path {addr[0]} {mem_addr[0]} sg13g2_buf_1 sg13g2_mux2_1 sg13g2_buf_1] \
        [path wr mem_wr sg13g2_buf_1 sg13g2_mux2_1 sg13g2_buf_1]]]
    list [dict get $cells kinds] [dict get $cells input_buffer] [dict get $cells output_buffer]
} -result {sg13g2_mux2_1 sg13g2_buf_1 sg13g2_buf_1}

test pass-resized-port {an output buffer resized on one path counts, first or last} -body {
    list [dict get [flow::pass_cells [list [path a x sg13g2_buf_1 sg13g2_mux2_1 sg13g2_buf_2] \
        [path b y sg13g2_buf_1 sg13g2_mux2_1 sg13g2_buf_1]]] kinds] \
        [dict get [flow::pass_cells [list [path b y sg13g2_buf_1 sg13g2_mux2_1 sg13g2_buf_1] \
        [path a x sg13g2_buf_1 sg13g2_mux2_1 sg13g2_buf_2]]] kinds]
} -result {{sg13g2_buf_1 sg13g2_buf_2 sg13g2_mux2_1} {sg13g2_buf_1 sg13g2_buf_2 sg13g2_mux2_1}}

test pass-hold-buffer {a delay cell on one path counts} -body {
    dict get [flow::pass_cells [list [path a x sg13g2_buf_1 sg13g2_dlygate4sd3_1 sg13g2_mux2_1 sg13g2_buf_1] \
        [path b y sg13g2_buf_1 sg13g2_mux2_1 sg13g2_buf_1]]] kinds
} -result {sg13g2_dlygate4sd3_1 sg13g2_mux2_1}

test pass-chains {each chain of cell types is counted} -body {
    dict get [flow::pass_cells [list [path a x sg13g2_buf_1 sg13g2_mux2_1 sg13g2_buf_1] \
        [path b y sg13g2_buf_1 sg13g2_mux2_1 sg13g2_buf_1] [path c z sg13g2_buf_1 sg13g2_mux2_2 sg13g2_buf_1]]] chains
} -result {{sg13g2_buf_1 > sg13g2_mux2_1 > sg13g2_buf_1} 2 {sg13g2_buf_1 > sg13g2_mux2_2 > sg13g2_buf_1} 1}

test pass-empty {a path that passes no cell fails} -body {
    flow::pass_cells [list [path a x]]
} -returnCodes error -result {a to x passes no cell}

test pass-delays {least early and largest late arrival, in either order} -body {
    lmap delays [list [flow::pass_delays {0.40 0.36} {0.46 0.41}] [flow::pass_delays {0.36 0.40} {0.41 0.46}]] {
        lmap value $delays {format %.3f $value}
    }
} -result {{0.360 0.460 0.100} {0.360 0.460 0.100}}

test pass-delays-short {early and late lists of other lengths fail} -body {
    flow::pass_delays {0.40 0.36} {0.46}
} -returnCodes error -result {pass-through delays: 2 early and 1 late paths}

# Liberty and functions

set library [flow::liberty_cells [case cells.lib] cells.lib]

test liberty-cells {every cell of the file is read, comments aside} -body {
    dict keys $library
} -result {sg13g2_nand2_1 sg13g2_mux2_1 sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_tiehi}

test liberty-pins {pins keep their order, direction and function} -body {
    dict get $library sg13g2_nand2_1 pins
} -result {Y {direction output function !(A*B)} A {direction input function {}} B {direction input function {}}}

test liberty-ff {the ff group is read with its states} -body {
    dict get $library sg13g2_dfrbp_1 ff
} -result {states {IQ IQN} clear !RESET_B clocked_on CLK next_state D}

test liberty-unbalanced {a file whose groups do not close fails} -body {
    flow::liberty_cells [case unbalanced.lib] unbalanced.lib
} -returnCodes error -result {unbalanced.lib: 1 groups left open at the end}

test liberty-empty {a file without cells fails} -body {
    flow::liberty_cells "library (empty) {\n}\n" empty.lib
} -returnCodes error -result {empty.lib: no cell}

proc truth {function names} {
    set expression [flow::parse_function $function]
    set table {}
    for {set index 0} {$index < (1 << [llength $names])} {incr index} {
        lappend table [flow::evaluate $expression [flow::assignment $names $index]]
    }
    return [join $table ""]
}

test function-aoi {an and-or-invert has its truth table, A1 the lowest bit} -body {
    truth {!((A1*A2)+B1)} {A1 A2 B1}
} -result 11100000

test function-precedence {+ binds below *, and * below ^} -body {
    list [truth {A+B*C} {A B C}] [truth {A*B^C} {A B C}]
} -result {01010111 00010100}

test function-forms {a space is an AND, ' a complement, & and | the other forms} -body {
    list [truth {A B} {A B}] [truth {A'} {A}] [truth {A&B|!A} {A B}]
} -result {0001 10 1011}

test function-mux {the kit's mux2 passes A0 with S low} -body {
    truth {(!S*A0)+(S*A1)} {A0 A1 S}
} -result 01010011

test function-open {a missing ')' fails} -body {
    flow::parse_function {!(A*B}
} -returnCodes error -result {function '!(A*B': missing ')'}

test function-garbled {an unknown operator fails} -body {
    flow::parse_function {A#B}
} -returnCodes error -result {function 'A#B': unexpected '#'}

test function-unbound {a variable without a value fails} -body {
    flow::evaluate [flow::parse_function {A*B}] {A 1}
} -returnCodes error -result {no value for B}

# Arcs

proc arcs_of {cell} {
    global library
    lmap arc [flow::cell_arcs $cell [dict get $library $cell]] {
        if {[dict get $arc kind] eq "flop"} {
            list [dict get $arc output] [dict get $arc clock] [dict get $arc edge] [dict get $arc data] \
                [dict get $arc sense] [dict get $arc invert] [dict get $arc side]
        } else {
            list [dict get $arc output] [dict get $arc input] [dict get $arc sense] [dict get $arc side]
        }
    }
}

test arcs-nand {each nand input is negative with the other input high} -body {
    arcs_of sg13g2_nand2_1
} -result {{Y A negative {B 1}} {Y B negative {A 1}}}

test arcs-mux {the select moves the output both ways, each data input one way} -body {
    arcs_of sg13g2_mux2_1
} -result {{X S negative {A0 1 A1 0}} {X S positive {A0 0 A1 1}} {X A0 positive {A1 0 S 0}} {X A1 positive {A0 0 S 1}}}

test arcs-flop {both outputs of a flip-flop follow D on the rising clock, reset high} -body {
    arcs_of sg13g2_dfrbp_1
} -result {{Q CLK rise D positive 0 {RESET_B 1}} {Q_N CLK rise D positive 1 {RESET_B 1}}}

test arcs-latch {a latch fails} -body {
    arcs_of sg13g2_dlhq_1
} -returnCodes error -result {sg13g2_dlhq_1: a latch, for which no arc is set up}

test arcs-tie {a tie cell has no arc} -body {
    arcs_of sg13g2_tiehi
} -result {}

# Decks

set ports [flow::subcircuit_ports [case cells.spice]]
set point {corner ss vdd 0.95 temp -40}

test ports-order {port order is read, in either case of .subckt} -body {
    list [dict get $ports sg13g2_nand2_1] [dict get $ports sg13g2_mux2_1]
} -result {{Y A B VDD VSS} {X A0 A1 S VDD VSS}}

test load-drive {four inverter loads for each unit of drive} -body {
    list [flow::load_count sg13g2_nand2_1] [flow::load_count sg13g2_buf_16]
} -result {4 64}

test load-no-drive {a cell without a drive strength fails} -body {
    flow::load_count sg13g2_antennanp
} -returnCodes error -result {sg13g2_antennanp: no drive strength in its name}

test deck-nand {a falling output is measured from the rising input, at mid-rail} -body {
    lassign [flow::cell_deck sg13g2_nand2_1 [flow::cell_arcs sg13g2_nand2_1 [dict get $library sg13g2_nand2_1]] \
        $ports $point stdcell.spice] deck measures
    list $measures [lsearch -all -inline -regexp [split $deck \n] {^(\.lib|\.temp|\.param|xcell1|\.meas tran m1)}] \
        [llength [lsearch -all [split $deck \n] {xload1_*}]]
} -result {{m1_rise m1_fall m2_rise m2_fall} {{.lib cornerMOSlv.lib mos_ss} {.temp -40} {.param supply=0.95} {xcell1 out1 in1 vdd vdd 0 sg13g2_nand2_1} {.meas tran m1_fall trig v(in1) val=0.475 rise=1 targ v(out1) val=0.475 fall=1} {.meas tran m1_rise trig v(in1) val=0.475 fall=1 targ v(out1) val=0.475 rise=1}} 4}

test deck-flop {Q rises at the second clock edge, Q_N with the inverted data} -body {
    lassign [flow::cell_deck sg13g2_dfrbp_1 [flow::cell_arcs sg13g2_dfrbp_1 [dict get $library sg13g2_dfrbp_1]] \
        $ports {corner ss vdd 1.08 temp 125} stdcell.spice] deck measures
    lsearch -all -inline -regexp [split $deck \n] {^(xdrive|xcell|\.meas tran m1_rise)}
} -result {{xdrive1_CLK clock1 clock vdd 0 sg13g2_buf_4} {xdrive1_D data1 data vdd 0 sg13g2_buf_4} {xcell1 out1 open1_Q_N clock1 data1 vdd vdd 0 sg13g2_dfrbp_1} {.meas tran m1_rise trig v(clock1) val=0.54 td=2.5n rise=1 targ v(out1) val=0.54 td=2.5n rise=1} {xdrive2_CLK clock2 clock vdd 0 sg13g2_buf_4} {xdrive2_D data2 data_n vdd 0 sg13g2_buf_4} {xcell2 open2_Q out2 clock2 data2 vdd vdd 0 sg13g2_dfrbp_1}}

test deck-no-subcircuit {a cell without a SPICE view fails} -body {
    flow::cell_deck sg13g2_tiehi {} $ports $point stdcell.spice
} -returnCodes error -result {sg13g2_tiehi: no subcircuit in the kit's SPICE view}

# ngspice results

test measures-known {every named delay is read} -body {
    flow::parse_measures [case measures.log] {m1_rise m1_fall m2_rise m2_fall} log
} -result {m1_rise 1.077082e-10 m1_fall 1.688767e-10 m2_rise 1.142801e-10 m2_fall 1.825432e-10}

test measures-failed {a failed measure fails} -body {
    flow::parse_measures [case measures_failed.log] {m1_rise m1_fall m2_rise m2_fall} log
} -returnCodes error -result {log: expected one result of m2_rise, found 0}

test measures-negative {a negative delay fails} -body {
    flow::parse_measures "m1_rise = -1.2e-11 targ= 1e-09 trig= 1.01e-09\n" m1_rise log
} -returnCodes error -result {log: m1_rise is '-1.2e-11', not a positive delay}

test measures-twice {a delay printed twice fails} -body {
    flow::parse_measures "m1_rise = 1.2e-11 targ= 1e-09\nm1_rise = 1.3e-11 targ= 1e-09\n" m1_rise log
} -returnCodes error -result {log: expected one result of m1_rise, found 2}

# Ratios

test ratios-known {each ratio is the second delay over the first, worst ones found either way round} -body {
    set forward [flow::ratios {a 100.0 b 200.0} {a 150.0 b 260.0}]
    set backward [flow::ratios {b 200.0 a 100.0} {b 260.0 a 150.0}]
    list [dict get $forward largest] [dict get $forward least] [dict get $backward largest] [dict get $backward least]
} -result {{a 1.5} {b 1.3} {a 1.5} {b 1.3}}

test ratios-missing {a delay without its second fails} -body {
    flow::ratios {a 100.0 b 200.0} {a 150.0}
} -returnCodes error -result {no second delay for b}

test ratios-extra {a second delay without a first fails} -body {
    flow::ratios {a 100.0} {a 150.0 b 260.0}
} -returnCodes error -result {2 delays against 1}

cleanupTests
