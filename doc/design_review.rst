Design review
=============

The plan was read against the specification before any design work, and
again later by a second reading. Each finding below is kept with its failing
case, its severity, the fix and the test or run that covers it. "Not built
yet" names the part that will carry the test.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - bit_out stays high for about 1 ns after rd falls, because rwl falls
       four stages after rd and the weak keeper then discharges rbl. A check
       of "bit_out low while rd is low" fails on every read of a one, and a
       read of zeros started in that time begins from a stale one.
     - breaks both function rows as measured
     - Read-off time and least rd-low time defined and printed; bit_out
       checked at the end of each rd-low interval.
     - read bench (read_off_ns, read of zeros one least rd-low time after a
       read of ones); function bench rd-low checks; model X window not
       built yet
   * - 2
     - A word is overwritten when bit_in changes as wr falls, because wbl
       moves before wwl has closed.
     - breaks function
     - write_drv delays bit_in beyond the wr-to-wwl fall at every corner.
     - function bench: addr and bit_in move on wr's falling edge, at every
       corner (function_corners); benches/blocks/periph_timing.sp at nine
       corner and supply pairs (data hold margin 1.60 to 1.73 times)
   * - 3
     - The model stores data from a wr pulse too short to flip the cell,
       and ignores X on wr.
     - a case no row reaches
     - Write time and least wr pulse fitted per corner; X rules.
     - not built yet: the model's self-checking bench in the patterns run
   * - 4
     - Model agreement is never judged at ss and 0.95 V, where the 14 ns row
       is judged.
     - a case no row reaches
     - Locked row model_agreement_slow.
     - not built yet: model_agreement_slow
   * - 5
     - A longer NMOS leaks more in this kit, so lengthening off devices
       raises standby.
     - misses a stretch row, risks a binding one
     - NMOS at minimum length; stacks and longer PMOS for leakage.
     - standby_leakage and standby_leakage_hot; benches/blocks/ioff_length.sp
       (off current at L = 0.13, 0.2 and 0.5 um)
   * - 6
     - The model adds the strobe and decode paths where a read takes only
       the later of them, about 13 % of read access.
     - puts a binding row at its limit
     - access = max(strobe, decode) + rwl + rbl + output, each term fitted.
     - not built yet: model_agreement with strobe-late and address-late
       cases (the read bench already has both)
   * - 7
     - A function bench with a 10 ps step costs 15 to 35 minutes a corner.
     - CI over its time
     - Large tstep, writes with rd high, minutes per bench, faults on
       one-corner rows.
     - CI wall time in the README on each landing
   * - 8
     - Hot standby under 1 uA needs about 13 nA at tt, not the 30 nA
       periphery budget.
     - misses a stretch row
     - Stacked off devices in the periphery too; otherwise printed unmet.
     - standby_leakage_hot
   * - 9
     - Write margin at sf with a 0.15 um access device is about at the
       limit after 3 sigma.
     - binding row at risk
     - Access device about 0.3 um; pull-up from a sweep at sf, -40 C; hold
       SNM rechecked at fs, 105 C.
     - write_margin and hold_snm, 40 samples at five corners
   * - 10
     - The energy split had address lines, strobes and word lines at half
       their cost.
     - budget wrong, harmless
     - Split corrected.
     - cycle_energy
   * - 11
     - rbl had no wire estimate, and lines crossing a drawn column would be
       counted twice.
     - measures the wrong thing
     - Each wire estimate sits in the block whose layout holds it.
     - read and write rows on the schematic now; again on the drawn column
       (not built yet) with its LVS
   * - 12
     - No bench prints column.area_um2.
     - not a fault
     - None: the sign-off takes the area from the drawn column.
     - column_area, not built yet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A decoder that selects one row at two addresses (for example a nand4
       with one address bit twice) passes a checkerboard, because the two
       words it joins always hold equal data.
     - a fault no row catches
     - The function bench writes every word with its own value (its
       address, complemented, twice over) and reads all words back.
     - function_typical and function_corners (third pass); a copy with
       row 6's nand4 taking a2 twice gave 20 wrong bits at tt on the
       schematic, 4 of them from the read-back of word 6 in the third pass
   * - S2
     - A write at zero address setup or hold can corrupt another word, and
       a hold error is hidden when that word is written next.
     - a promise no row checks
     - In the third pass addr moves to an already written word on wr's
       falling edge and to the next target on wr's rising edge; every word
       is read back.
     - function_typical and function_corners (third pass)
   * - S3
     - The model stores bit_in that changes too late for the macro to
       write.
     - a case no row reaches
     - The model's word goes X where bit_in changes inside the measured
       setup or hold window around wr's fall.
     - not built yet: the model's self-checking bench, with a case on each
       side of the setup limit
