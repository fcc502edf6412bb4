# command bench helpers

namespace eval command {
    namespace export fail read_text write_text environment transistor_point kit_models run_in need_tools
    variable name bench
}

proc command::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

proc command::read_text {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc command::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc command::environment {variable} {
    if {![info exists ::env($variable)]} {
        fail "$variable is not set; run this bench through signoff"
    }
    return $::env($variable)
}

# Run folder, netlists, kit and point that signoff gives a bench that
# simulates transistors
proc command::transistor_point {} {
    set point {}
    foreach {name variable} {folder SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST
                             pdk_root PDK_ROOT corner SIGNOFF_CORNER vdd SIGNOFF_VDD temp SIGNOFF_TEMP} {
        dict set point $name [environment $variable]
    }
    return $point
}

# Load the kit's models in a run folder as signoff does, on one thread
proc command::kit_models {folder pdk_root} {
    file copy -force [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
    set ::env(PDK) ihp-sg13g2
}

# Run a program in a folder with its output in a log; any failure stops
# the bench
proc command::run_in {folder log args} {
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$args >& $log} message]
    cd $here
    if {$status} {
        fail "[lindex $args 0] failed ($message); see [file join $folder $log]"
    }
    return [read_text [file join $folder $log]]
}

proc command::need_tools {tools} {
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
}
