# Helpers for the layout tests

set layout_root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $layout_root tests lib gdswrite.tcl]
source [file join $layout_root layout gds.tcl]
source [file join $layout_root layout region.tcl]

set layout_temp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    layout_test_[pid]_[clock clicks]]
file mkdir $layout_temp

# Write a case from tests/cases/layout as GDSII in the temporary folder.
proc case_gds {name} {
    gdswrite::write [file join $::layout_root tests cases layout $name.lay] \
        [file join $::layout_temp $name.gds]
}

# Run a script of layout/ in tclsh; return {status output}, where status is
# its exit status.
proc run_script {name args} {
    set script [file join $::layout_root layout $name]
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "$name did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status $output
}

# Run the rule check on a GDS file; return {status figures output}, where
# figures is a dict of the "name = value" lines.
proc run_rules {gds top} {
    lassign [run_script rules.tcl $gds $top] status output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $status $figures $output
}

# Pick figures from a rule check run.
proc figures {result args} {
    lmap name $args {dict get [lindex $result 1] $name}
}

# Outline bounding boxes of one layer, sorted, in database units.
proc outline_boxes {flat key} {
    set boxes {}
    foreach outline [dict get $flat shapes $key] {
        lappend boxes [region::bbox [region::from_outline $outline]]
    }
    lsort $boxes
}

proc cleanup_layout {} {
    file delete -force $::layout_temp
}
