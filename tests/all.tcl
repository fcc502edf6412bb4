#!/usr/bin/env tclsh
# project test runner

set root [file dirname [file normalize [info script]]]

# find test files
proc test_files {folder} {
    set found [lsort [glob -nocomplain -directory $folder *.test]]
    foreach sub [lsort [glob -nocomplain -directory $folder -type d *]] {
        lappend found {*}[test_files $sub]
    }
    return $found
}

set passed 0
set failed 0
foreach file [test_files $root] {
    set name [string range $file [expr {[string length $root] + 1}] end]
    puts "running $name"
    flush stdout
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            # a skipped case is not a pass
            puts "$name: $skip skipped, counted as failed"
            incr failed $skip
        }
    } else {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
    }
}
if {$passed + $failed == 0} {
    puts "no tests found"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
