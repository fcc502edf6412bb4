# port buffers of the macro's inputs kept

# Timing repair sizes the port buffers of the test-mode paths one by one,
# which would leave the user's paths into the macro on different cells.
# Every port buffer between a user pin and a macro pin is kept as placed.
set block [ord::get_db_block]
set kept 0
foreach pattern {addr* bit_in* wr rd mem_addr* mem_bit_in* mem_wr mem_rd} {
    foreach bterm [$block getBTerms] {
        if {![string match $pattern [$bterm getName]]} {
            continue
        }
        foreach iterm [[$bterm getNet] getITerms] {
            set inst [$iterm getInst]
            if {[string match sg13g2_buf_* [[$inst getMaster] getName]]} {
                $inst setDoNotTouch 1
                incr kept
            }
        }
    }
}
puts "port buffers kept: $kept"
if {$kept != 44} {
    error "expected 44 port buffers on the user's paths into the macro, found $kept"
}
