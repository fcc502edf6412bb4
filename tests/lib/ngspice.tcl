# ngspice runs for tests

namespace eval ngspice {}

# Run a deck in a fresh folder and return the named measures as a dict. A
# missing, failed or unparsable measure raises an error naming it.
proc ngspice::measures {deck wanted} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        ngspice_test_[pid]_[clock clicks]]
    file mkdir $folder
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$status} {
        # ngspice returns non-zero on a netlist error; keep its words
        set failed 1
    } else {
        set failed 0
    }
    file delete -force $folder
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set result {}
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "measure $name missing (ngspice [expr {$failed ? {failed} : {ran}}]): [string range $output end-400 end]"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value]} {
            error "measure $name not a number: $value"
        }
        dict set result $name $value
    }
    return $result
}
