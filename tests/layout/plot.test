# Layout plot
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. lib layout.tcl]
source [file join $layout_root layout plot.tcl]

# Colour of one pixel of a P6 image.
proc pixel {data column row} {
    regexp {^P6\n(\d+) (\d+)\n255\n} $data header width height
    set offset [expr {[string length $header] + 3 * ($row * $width + $column)}]
    binary scan $data @${offset}cu3 colour
    return $colour
}

puts "writing test layouts in $layout_temp"

# 216 pixels across 4 um with a margin of 8 gives 50 pixels per um; the
# point (x, y) in um is at column 8 + 50 x and row 8 + 50 (4 - y)
test plot-colours {layers blend in their order, y points up and edges are outlined} -body {
    set flat [gds::load_cell [case_gds plot_layers] top]
    lassign [plot::ppm $flat 216] data width height
    list $width $height \
        [pixel $data 33 33] [pixel $data 183 33] [pixel $data 108 183] \
        [pixel $data 33 183] [pixel $data 108 108] [pixel $data 183 108] [pixel $data 8 33] [pixel $data 33 8]
} -result {216 216 {173 189 243} {225 190 236} {184 99 78} {137 208 148} {226 115 115} {255 255 255} {30 54 135} {30 54 135}}

test plot-turned {a quarter turn clockwise moves the top left to the top right} -body {
    set flat [gds::load_cell [case_gds plot_layers] top]
    lassign [plot::ppm $flat 216 1] data width height
    list $width $height [pixel $data 183 33] [pixel $data 33 33] [pixel $data 183 183]
} -result {216 216 {173 189 243} {137 208 148} {225 190 236}}

test plot-png {the script writes a PNG} -body {
    set output [file join $layout_temp plot.png]
    exec [info nameofexecutable] [file join $layout_root layout plot.tcl] [case_gds plot_layers] top $output -size 100
    set channel [open $output rb]
    set head [read $channel 8]
    close $channel
    expr {$head eq "\x89PNG\r\n\x1a\n"}
} -result 1

test plot-missing {a missing GDS exits 2} -body {
    catch {exec [info nameofexecutable] [file join $layout_root layout plot.tcl] \
        [file join $layout_temp absent.gds] top [file join $layout_temp absent.png] 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [file exists [file join $layout_temp absent.png]]
} -result {2 0}

test plot-empty {a cell with nothing on the plotted layers is an error} -body {
    set flat [gds::load_cell [case_gds lu_b_no_tie] top]
    dict set flat shapes {}
    plot::ppm $flat 100
} -returnCodes error -result {plot: no shapes on the plotted layers}

cleanup_layout
cleanupTests
