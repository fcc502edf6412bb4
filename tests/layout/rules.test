# LU.b and wide-metal spacing check
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. lib layout.tcl]

# Run the check on a case and pick its exit status and figures.
proc check_case {name args} {
    puts "checking $name"
    set result [run_rules [case_gds $name] top]
    concat [lindex $result 0] [figures $result {*}$args]
}

puts "writing test layouts in $layout_temp"

# LU.b
test lu-b-axis-at-limit {an N+ end exactly 20 um from the tie passes} -body {
    check_case lu_b_axis_at_limit lu_b.violations lu_b.worst_um
} -result {0 0 20.000}

test lu-b-axis-past {an N+ end 20.005 um from the tie fails} -body {
    check_case lu_b_axis_past lu_b.violations lu_b.worst_um
} -result {1 1 20.005}

test lu-b-diagonal-at-limit {the distance is Euclidean: 12 by 16 um is 20 um and passes} -body {
    check_case lu_b_diagonal_at_limit lu_b.violations lu_b.worst_um
} -result {0 0 20.000}

test lu-b-diagonal-past {12.005 by 16 um is 20.003 um and fails} -body {
    check_case lu_b_diagonal_past lu_b.violations lu_b.worst_um
} -result {1 1 20.003}

test lu-b-between-ties {the farthest point lies inside the N+ area, midway between two ties} -body {
    check_case lu_b_between_ties lu_b.violations lu_b.worst_um
} -result {0 0 19.500}

test lu-b-ridge-at-limit {a ridge midway between two ties exactly at 20 um passes} -body {
    check_case lu_b_ridge_at_limit lu_b.violations lu_b.worst_um
} -result {0 0 20.000}

test lu-b-oblique {the farthest point lies on an edge where two tie corners are equally far} -body {
    check_case lu_b_oblique lu_b.violations lu_b.worst_um
} -result {1 1 22.242}

test lu-b-wells {N+ in NWell is skipped and P+ in NWell is no tie} -body {
    check_case lu_b_wells lu_b.violations lu_b.worst_um
} -result {1 1 24.000}

test lu-b-worst-first {the farther N+ area first} -body {
    check_case lu_b_worst_first lu_b.violations lu_b.worst_um
} -result {1 2 23.000}

test lu-b-worst-last {the farther N+ area last} -body {
    check_case lu_b_worst_last lu_b.violations lu_b.worst_um
} -result {1 2 23.000}

test lu-b-no-tie {N+ with no tie fails} -body {
    check_case lu_b_no_tie lu_b.violations lu_b.worst_um
} -result {1 1 inf}

test lu-b-placed-tie {a tie in a mirrored and turned subcell lands where the reference puts it} -body {
    check_case lu_b_placed_tie lu_b.violations lu_b.worst_um
} -result {0 0 18.000}

# wide-metal spacing on Metal1
test m1-e-at-limit {0.22 um beside a 0.31 um line passes} -body {
    check_case m1_e_at_limit m1_e.violations m1_e.worst_space_um
} -result {0 0 0.220}

test m1-e-past {0.215 um beside a 0.31 um line fails} -body {
    check_case m1_e_past m1_e.violations m1_e.worst_space_um
} -result {1 1 0.215}

test m1-e-narrow {a line exactly 0.30 um wide is not wide} -body {
    check_case m1_e_narrow m1_e.violations m1_e.worst_space_um
} -result {0 0 none}

test m1-e-short-run {a run of exactly 1.00 um is not counted} -body {
    check_case m1_e_short_run m1_e.violations m1_e.worst_space_um
} -result {0 0 none}

test m1-e-turned {the same pair turned by 90 degrees fails in y} -body {
    check_case m1_e_turned m1_e.violations m1_e.worst_space_um
} -result {1 1 0.215}

test m1-e-merged {two overlapping boxes make one wide line} -body {
    check_case m1_e_merged m1_e.violations m1_e.worst_space_um
} -result {1 1 0.215}

test m1-e-notch {a notch within one region is not a neighbour} -body {
    check_case m1_e_notch m1_e.violations m1_e.worst_space_um
} -result {0 0 none}

test m1-e-worst-first {the smaller of two spaces is the worst, smaller first} -body {
    check_case m1_e_worst_first m1_e.violations m1_e.worst_space_um
} -result {1 2 0.200}

test m1-e-worst-last {the smaller of two spaces is the worst, smaller last} -body {
    check_case m1_e_worst_last m1_e.violations m1_e.worst_space_um
} -result {1 2 0.200}

test m1-f-at-limit {0.60 um beside a 10.01 um line over 10.01 um passes} -body {
    check_case m1_f_at_limit m1_f.violations m1_f.worst_space_um m1_e.violations
} -result {0 0 0.600 0}

test m1-f-past {0.595 um beside a 10.01 um line over 10.01 um fails} -body {
    check_case m1_f_past m1_f.violations m1_f.worst_space_um m1_e.violations
} -result {1 1 0.595 0}

# Metal2 to Metal5
test m2-e-at-limit {0.24 um beside a 0.40 um Metal2 line passes} -body {
    check_case m2_e_at_limit m2_e.violations m2_e.worst_space_um
} -result {0 0 0.240}

test m2-e-past {0.235 um beside a 0.40 um Metal2 line fails} -body {
    check_case m2_e_past m2_e.violations m2_e.worst_space_um m1_e.violations
} -result {1 1 0.235 0}

test m2-e-narrow {a Metal2 line exactly 0.39 um wide is not wide} -body {
    check_case m2_e_narrow m2_e.violations m2_e.worst_space_um
} -result {0 0 none}

test m2-f-past {0.595 um beside a 10.01 um Metal2 line fails} -body {
    check_case m2_f_past m2_f.violations m2_f.worst_space_um
} -result {1 1 0.595}

test mn-e-layers {Metal3, Metal4 and Metal5 are each checked on their own layer} -body {
    check_case mn_e_layers m2_e.violations m3_e.violations m4_e.violations m5_e.violations m5_e.worst_space_um
} -result {1 0 1 1 1 0.235}

# TopMetal2
test tm2-br-at-limit {5.0 um beside a 5.01 um line over 50.01 um passes} -body {
    check_case tm2_br_at_limit tm2_br.violations tm2_br.worst_space_um
} -result {0 0 5.000}

test tm2-br-past {4.995 um beside a 5.01 um line over 50.01 um fails} -body {
    check_case tm2_br_past tm2_br.violations tm2_br.worst_space_um
} -result {1 1 4.995}

# whole runs
test clean-layout {a clean layout exits 0 with every figure printed} -body {
    set result [run_rules [case_gds clean] top]
    list [lindex $result 0] [dict size [lindex $result 1]] [figures $result lu_b.worst_um m1_e.worst_space_um m2_e.worst_space_um]
} -result {0 24 {3.000 0.220 0.240}}

test missing-gds {a missing GDS exits 2} -body {
    lindex [run_rules [file join $layout_temp absent.gds] top] 0
} -result 2

test missing-top {a missing top cell exits 2} -body {
    lindex [run_rules [case_gds clean] column] 0
} -result 2

test truncated-gds {a truncated GDS exits 2} -body {
    set data [gdswrite::from_case [file join $layout_root tests cases layout m1_e_past.lay]]
    set path [file join $layout_temp truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-40]
    close $channel
    set result [run_rules $path top]
    list [lindex $result 0] [dict size [lindex $result 1]]
} -result {2 0}

test garbled-gds {random bytes after the header exit 2} -body {
    set data [gdswrite::from_case [file join $layout_root tests cases layout m1_e_past.lay]]
    expr {srand(7)}
    set noise [binary format c* [lmap i [lrepeat 64 0] {expr {int(rand() * 256) - 128}}]]
    set path [file join $layout_temp garbled.gds]
    set channel [open $path wb]
    puts -nonewline $channel "[string range $data 0 5]$noise"
    close $channel
    set result [run_rules $path top]
    list [lindex $result 0] [dict size [lindex $result 1]]
} -result {2 0}

test diagonal-metal {a shape that is not rectilinear exits 2} -body {
    set result [run_rules [case_gds diagonal] slant]
    list [lindex $result 0] [regexp {Metal1 \(8/0\): region: outline is not rectilinear} [lindex $result 2]]
} -result {2 1}

test usage {a wrong argument count exits 2} -body {
    catch {exec [info nameofexecutable] [file join $layout_root layout rules.tcl] only.gds 2>@1} output options
    lindex [dict get $options -errorcode] 2
} -result 2

cleanup_layout
cleanupTests
