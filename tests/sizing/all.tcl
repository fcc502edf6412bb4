#!/usr/bin/env tclsh
# Sizing test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    puts "running [file tail $file]"
    flush stdout

    # run each file in its own interpreter and keep its words
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    flush stdout

    # A file that stops before its summary, or skips a case, counts as failed.
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed [expr {$fail + $skip}]
    } else {
        puts "[file tail $file]: no summary, counted as one failure"
        incr failed
    }
}

if {$passed + $failed == 0} {
    puts "no sizing tests found"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
