#!/usr/bin/env tclsh
# self-test bench

set project_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $project_root benches model_lib.tcl]
source [file join $project_root benches bist_lib.tcl]
source [file join $project_root benches command_lib.tcl]
namespace import command::*
set command::name bist

set benches [file join $project_root benches bist]
set model [file join $project_root model sram16x16.sv]
set rtl [file join $project_root rtl sram16x16_bist.sv]

# Each case is a copy of the model, with a planted fault or none, and the
# first failing read that March C- gives for it, worked out by hand.
set cases {
    clean {
        patch {}
        expect pass
        analysis "no fault, so every read matches"
    }
    stuck_one {
        patch stuck_one.patch
        expect {found 9 4}
        analysis "up w0 leaves word 9 at 0x0010, and in up r0 w1 words 0 to 8 pass before the r0 of word 9 reads bit 4 as one"
    }
    stuck_zero {
        patch stuck_zero.patch
        expect {found 6 15}
        analysis "word 6 reads zero in up r0 w1 and keeps 0x7fff after its w1, and in up r1 w0 words 0 to 5 pass before the r1 of word 6 fails on bit 15 alone"
    }
    write_flips_bit {
        patch write_flips_bit.patch
        expect {found 12 7}
        analysis "up w0 clears word 12 after the write of word 3, then in up r0 w1 the w1 of word 3 sets bit 7 of word 12 and words 4 to 11 pass before the r0 of word 12 reads 0x0080"
    }
    two_words {
        patch two_words.patch
        expect {found 2 0}
        analysis "in the up elements the writes of word 13 give word 2 the value it already holds, but in down r0 w1 the w1 of word 13 sets word 2 to 0xffff ahead of its r0, which fails on every bit with bit 0 the lowest"
    }
}

# Faults that March C- misses stay on this list with the reason, and their
# runs are printed and not counted.
set misses {}

set clocks {5000 "full-speed" 10000 "low-power"}

# tools and inputs
need_tools {iverilog vvp patch}
set folder [environment SIGNOFF_DIR]
set pdk_root [environment PDK_ROOT]
set kit [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set cells [list [file join $kit sg13g2_udp.v] [file join $kit sg13g2_stdcell.v]]
foreach path [list $model $rtl {*}$cells] {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
}
foreach name [dict keys $misses] {
    if {![dict exists $cases $name]} {
        fail "listed miss $name is not a case"
    }
}

# slowest committed parameter set
if {[catch {
    set sets [bist::parameter_sets [file join $project_root model params]]
    bist::slowest_set $sets
} slowest]} {
    fail $slowest
}
lassign $slowest set_name set_access
set params [file join $project_root model params $set_name.svh]
puts [format "slowest of %d parameter sets: %s, read access %.4f ns" [dict size $sets] $set_name $set_access]

# self-test runs
set wrong_verdicts 0
set sample_errors 0
set sequence_errors 0
set cycles {}
dict for {name case} $cases {
    set case_folder [file join $folder $name]
    file delete -force $case_folder
    file mkdir [file join $case_folder model]
    file copy $model [file join $case_folder model sram16x16.sv]
    set patch [dict get $case patch]
    if {$patch ne ""} {
        run_in $case_folder patch.log patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch \
            -i [file join $benches faults $patch]
    }
    run_in $case_folder compile.log iverilog -g2012 -o march.vvp -s march_tb $params \
        [file join $case_folder model sram16x16.sv] {*}$cells $rtl [file join $benches march_tb.sv]

    set expect [expr {[dict exists $misses $name] ? "missed" : [dict get $case expect]}]
    switch [lindex $expect 0] {
        pass { set wanted "a pass" }
        found { set wanted "first failure at address/bit [lindex $expect 1]/[lindex $expect 2]" }
        missed { set wanted "a miss" }
    }
    puts "$name, expected $wanted: [dict get $case analysis]"
    if {[dict exists $misses $name]} {
        puts "  listed as a miss: [dict get $misses $name]"
    }
    foreach {period clock} $clocks {
        set log march_$period.log
        set output [run_in $case_folder $log vvp -n march.vvp +period_ps=$period]
        if {[catch {bist::march_result $output [file join $case_folder $log]} result]} {
            fail $result
        }
        lassign [bist::judge $expect $result] verdict reason
        puts [format "  %-10s clock %5.1f ns: done %s fail %s fail_addr %s fail_bit %s, %d periods: %s (%s)" \
            $clock [expr {$period / 1000.0}] [dict get $result done] [dict get $result fail] \
            [dict get $result fail_addr] [dict get $result fail_bit] [dict get $result cycles] $verdict $reason]
        if {$verdict eq "wrong"} {
            incr wrong_verdicts
        }
        if {$name eq "clean"} {
            set violations [bist::violations $output]
            puts "    monitor: [dict get $result operations] operations, [dict get $result samples] samples,\
                [dict get $result sample_errors] wrong samples, [dict get $result sequence_errors] sequence errors,\
                $violations model violations (counted with the sequence errors)"
            incr sample_errors [dict get $result sample_errors]
            incr sequence_errors [expr {[dict get $result sequence_errors] + $violations}]
            dict set cycles $clock [dict get $result cycles]
        }
        flush stdout
    }
}
if {[dict size $misses] == 0} {
    puts "listed misses: none"
}

# reset of the block alone
set reset_folder [file join $folder reset]
file delete -force $reset_folder
file mkdir $reset_folder
run_in $reset_folder compile.log iverilog -g2012 -o reset.vvp -s reset_tb {*}$cells $rtl [file join $benches reset_tb.sv]
set output [run_in $reset_folder reset.log vvp -n reset.vvp]
if {[catch {bist::reset_unknowns $output [file join $reset_folder reset.log]} reset]} {
    fail $reset
}
lassign $reset reset_unknowns low high
puts "reset: $low unknown output bits with test low, $high with test high"

# user mode through the pass-through
set user_folder [file join $folder user]
file delete -force $user_folder
file mkdir $user_folder
run_in $user_folder compile.log iverilog -g2012 -o user.vvp -s user_tb $params $model {*}$cells $rtl \
    [file join $benches user_tb.sv]
set output [run_in $user_folder user.log vvp -n user.vvp]
if {[catch {bist::user_result $output [file join $user_folder user.log]} user]} {
    fail $user
}
lassign $user writes reads wrong_reads violations
puts "user mode, $set_name: $writes writes, $reads reads, $wrong_reads wrong reads, $violations model violations"

dict for {clock count} $cycles {
    puts "start to done at the $clock clock: $count periods"
}
puts "wrong_verdicts = $wrong_verdicts"
puts "sample_errors = $sample_errors"
puts "sequence_errors = $sequence_errors"
puts "cycles = [dict get $cycles full-speed]"
puts "reset_unknowns = $reset_unknowns"
puts "user_errors = [expr {$wrong_reads + $violations}]"
