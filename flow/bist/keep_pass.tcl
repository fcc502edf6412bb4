# pass-through cells kept

# Timing repair upsizes the mux of a test-mode path where it is critical,
# which would leave the user's paths into the macro on different cells.
# The 22 muxes and the 16 bit_out buffers of the RTL are kept from here on.
# They are marked only once the placement's own repair has buffered the
# test and test_data nets, because repair_design stops with RSZ-3006 on a
# net whose loads it would split around a kept pin.
set kept {}
foreach inst [[ord::get_db_block] getInsts] {
    # odb keeps the escapes of the flattened names (pass_bit\[3\].mux)
    set name [string map {\\ {}} [$inst getName]]
    if {[regexp {^pass_(addr\[[0-9]+\]\.mux|bit\[[0-9]+\]\.(mux|out)|wr|rd)$} $name]} {
        $inst setDoNotTouch 1
        dict incr kept [[$inst getMaster] getName]
    }
}
puts "pass-through cells kept: $kept"
if {$kept ne {sg13g2_mux2_1 22 sg13g2_buf_1 16} && $kept ne {sg13g2_buf_1 16 sg13g2_mux2_1 22}} {
    error "expected 22 sg13g2_mux2_1 and 16 sg13g2_buf_1 on the pass-through paths, found $kept"
}
