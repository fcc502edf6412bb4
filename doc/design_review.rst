Design review
=============

The plan was read against the specification before any design work, and
again later by a second reading. Each finding below is kept with its failing
case, its severity, the fix and the test or run that covers it.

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
       read of ones); function bench rd-low checks; the model drives X until
       the read-off time, checked by the patterns bench (1 ns rd-low gaps)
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
     - patterns bench (model_patterns): X test with a short wr pulse and X
       on wr; write-through on every word
   * - 4
     - Model agreement is never judged at ss and 0.95 V, where the 14 ns row
       is judged.
     - a case no row reaches
     - Locked row model_agreement_slow.
     - model_agreement_slow, ss at 1.08 and 0.95 V, -40 and 105 C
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
     - model_agreement and model_agreement_slow, judged on the worse of the
       strobe-late and the address-late access of the read bench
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
     - read and write rows on the drawn column's extraction, with its LVS
       (signoff/column.toml)
   * - 12
     - No bench prints column.area_um2.
     - not a fault
     - None: the sign-off takes the area from the drawn column.
     - column_area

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
     - patterns bench (model_patterns): bit_in moved inside the setup time
       and exactly at the setup limit and at wr's fall

Review of the first landing
---------------------------

A clean clone of the first landing was run through ``.ci/run``, its
netlists were read, and waveforms of the read bench at ss, 0.95 V, -40 C
were examined.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - CI ended ``SIGNOFF FAIL`` after 1,549 s because the function bench
       (861 ns, 795 s alone at tt) overran its 20 minute time-out at every
       corner while the rest of CI shared the cores.
     - breaks CI
     - The one-hot check moved to a bench of the decoder alone, the
       function bench was cut to the checkerboard and its inverse (64
       operations, 575 ns) with the address setup and hold moves folded
       in, and its time-out set to 45 minutes, three times its slowest
       recorded run.
     - onehot bench (decoder_one_hot, five corners); function bench run
       times per corner in the README
   * - R2
     - A read of a one waited on rwl_b, which fell about 0.23 ns after rwl
       because the row decoder inverted it from rwl through a stacked
       pull-down.
     - slows a binding row
     - rwl_b is driven by its own nand2 on sel and rd_i, sized by logical
       effort, so the gate's PMOS half opens no later than its NMOS half.
     - doc/budget.md (address to rbl before and after); read_overlap
   * - R3
     - Under rd, the old row's gate was still half on when the new row's
       opened, and no figure showed it.
     - hides a read contention
     - The read bench prints overlap_ps and dip_pct, with a change where
       every moving bit falls (word 3 to 2).
     - read_overlap (at most 400 ps) and read_dip (at most 10 % of vdd) at
       five corners
   * - R4
     - The read bench's largest time step is 200 ps, which may blur the
       access figure.
     - measures the wrong thing
     - One run with a 20 ps largest step compared with the CI step.
     - read bench at ss, -40 C with ``.tran 200p 75.0037n 0 20p`` on the
       extracted column: access 1.893 ns at 1.08 V and 2.915 ns at 0.95 V,
       against 1.884 and 2.928 ns with the CI step (0.5 % and 0.4 %)
   * - R5
     - sizing/caps.sp repeated the sizes of the write driver's delay stage
       and of the read buffer's trip inverter and keeper gate, so a resize
       could leave the sizing stale.
     - budget wrong, harmless until a resize
     - The generator reads those sizes from the block files and writes
       them beside the run.
     - tests/sizing/gen_sizes.test (device and block-file cases, and a
       check that the recorded log still gives ip/sizes.spi)
   * - R6
     - The wbl_b path had a stage effort of 6.9, and sel to wwl (250 ps
       against 150), address to rwl (483 against 450) and read_buf (0.40 ns
       against 0.30) overran the plan at ss, 1.08 V.
     - budget wrong, harmless
     - The write driver's complement branch got its own first stage, and
       the measured budget replaces the plan's where the sizes are at
       their optimum.
     - doc/budget.md; wwl_driver_optimum
   * - R7
     - The README did not say why stability, start-up and the passives
       crossing are absent.
     - a promise no row checks
     - The README says that the macro has no feedback amplifier, no
       self-biased block and no kit passives.
     - README, "What the checks cover"

Review of the changes after the first landing
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - The only address change under rd (word 5 to 10) is break-before-make,
       because a rising address bit deselects the old row one stage before
       the new row is selected. A change where every moving bit falls (word
       3 to 2) opens both rows together.
     - hides a read contention
     - A gate counts as open while rwl is above vdd/2 or rwl_b below it. The
       read bench prints the time both rows are open and the bit_out dip,
       with the change from word 3 to 2.
     - read_overlap and read_dip at five corners
   * - 14
     - The double-select fault patched ip/sram16x16.spi, which a decoder
       bench never reads, and the checkerboard writes equal data into rows
       6 and 14.
     - breaks CI
     - The decoder is one generated subcircuit (ip/decoder.spi) used by the
       top level and the one-hot bench, and the patch moved there.
     - fault row6_double_select on decoder_one_hot
   * - 15
     - With the column drawn, every bench simulates its extraction, so a
       patch to ip/bitcell.spi reaches no simulation.
     - breaks CI
     - The bulk fault moved to the row decoder, which stays schematic.
     - fault rowdec_pmos_bulk on standby_leakage, until the row decoder
       was drawn; since then finding 18's rowdec_rwl_pmos_long on
       rowdec_rwl_delay (signoff/rowdec.toml)
   * - 16
     - A fault aimed at a read row never runs the model, and a slip in a
       block that the model is fitted from moves the model with the
       transistors.
     - wastes a session
     - A slip in the top-level wiring, aimed at model_agreement_slow.
     - fault columns_rd_n_on_rd_i on model_agreement_slow (the columns'
       rd_n pin on rd_i in ip/sram16x16.spi, which the slice doesn't
       read); it was columns_rd_n_on_wr_n until wr_n moved inside
       strobe_wr
   * - 17
     - The pattern bench has no corner and can't borrow the model bench's
       fit, so it would run on stale parameter sets after a resize.
     - against the specification
     - The pattern bench fits its own tt parameters with the same code, or
       the committed sets are rebuilt and compared.
     - model_patterns: the patterns bench fits its own parameters at tt
       from the slice, with the fit code of the model bench

Findings while building the timed model
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - With every column's rd_n pin on wr_n, the whole macro never reads a
       one at ss, 0.95 V, -40 C. The model bench stopped without a figure,
       and a fault whose row gives no figure counts as not caught.
     - breaks CI
     - A bit that the macro does not read within its event counts as the
       event's length, a lower bound that the bench prints as such.
     - fault columns_rd_n_on_rd_i on model_agreement_slow (its successor,
       see finding 16); tests/model.test (macro-access cases)
   * - M2
     - ngspice prints a number for a param measure built on a failed
       crossing, so a missed crossing in the slice could give a wrong term.
     - measures the wrong thing
     - The model bench requires every crossing of the slice to be a number.
     - tests/model.test (meas-names, figures cases); tests/measure.test
   * - M3
     - The committed parameter sets are written by make model and would go
       stale after a resize while every row still passes.
     - against the specification
     - The model bench compares its own fit with the committed set of its
       point.
     - model_params_current at tt, ss and ff; model_params_current_slow at
       ss in both ranges at -40 and 105 C
   * - M4
     - A wr pulse of the datasheets' least wr pulse wrote no bit of the
       whole extracted macro, while the model stored the word.
     - breaks function
     - Both least pulses found by bisection on the slice, plus 15 %.
     - least_wr_pulse, least_wr_pulse_slow; model_patterns

Review of the plan to draw the whole macro
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - With the row decoder drawn, every bench simulates its extraction, so
       the bulk slip in ip/rowdec.spi (rowdec_pmos_bulk) reaches no
       simulation and standby_leakage stays met.
     - breaks CI
     - The slip is a size that the layout script reads: the rwl pull-up
       drawn 0.5 um long, with ``make leaves`` as the build step, aimed at
       the row decoder's own row.
     - fault rowdec_rwl_pmos_long on rowdec_rwl_delay
       (signoff/rowdec.toml)
   * - 19
     - The wwl driver sweep scaled .param widths of a rowdec that is now
       an extraction with literal widths, so its ratio would read 1.0000
       for any size.
     - a case no check reaches
     - The sweep simulates the schematic rowdec under another name, loaded
       with 16 extracted columns' wwl pins, the extracted rowdec's own wwl
       wire and the gap wire, and fails where its smallest and largest
       sizes give delays within 1 % of each other.
     - wwl_driver_optimum; tests/sweep.test (spread cases)
   * - 20
     - The macro's read deck set its stored data under hierarchical names
       that the flat extraction does not have.
     - breaks the macro's row as measured
     - benches/macro_read.sp is written by the bench writer with the flat
       names (xcol0_xc5_q) and reads one stored cell per column back at
       time zero, so a name that the extraction lacks stops ngspice.
     - macro_read_access (signoff/macro.toml), stored_errors printed
   * - 21
     - The self-test runs on the macro's supply down to 0.95 V, but the
       kit's standard-cell Liberty stops at 1.08 V, so its low-power clock
       is timed by no corner.
     - a case no check reaches
     - The flow bench measures each cell type of the routed self-test in
       ngspice at ss, 0.95 V, -40 C and at the Liberty's slow corner (ss,
       1.08 V, 125 C), and times the routed design at the slow Liberty
       with a 10 ns clock and the cell derate 1.05 times the largest ratio
       (1.62, sg13g2_and4_1) late and 0.95 times the least early.
     - flow_slack_low_setup and flow_slack_low_hold (benches/flow.tcl);
       tests/flow.test
   * - 22
     - The new configurations in series would take CI past 30 minutes.
     - CI over its time
     - make test runs the configurations side by side in three lanes.
     - CI wall time in the README
   * - 23
     - The self-test's pass-through paths could break the macro's 0 ns
       address setup at the user's pins, if wr passed through a faster
       cell than addr.
     - breaks function
     - Every macro input passes through one sg13g2_mux2_1 instantiated in
       the RTL, and the flow keeps those cells and their port buffers, so
       the paths differ only by wire. The datasheets give setup and hold
       at the user's pins as the paths' spread from the flow's timing.
     - bist_user (user-mode writes and reads with addr, bit_in and wr
       moving at one instant, around the model); flow_pass_cells; the
       spread rows flow_pass_spread_slow, _fast and _low in the datasheets

Findings while drawing the macro
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Two abutted columns put rbl's Via1 cuts exactly the least via
       spacing from the next column's wbl cuts, and Magic, which the
       sign-off's LVS runs on the flat GDS, joins such cuts into one
       contact. Every rbl was shorted to the next wbl, and the Metal1 and
       Metal2 caps there broke their spacing rules.
     - breaks the macro's LVS and DRC
     - The bit-line vias at the column's side edges carry their caps along
       the line, and rbl moved inward so the cuts are at least 0.23 um
       apart.
     - signoff/macro.toml lvs and drc; doc/failures.md
   * - D2
     - Each column's rbl ran 0.23 um from the next column's wbl over 50 um
       (11.28 fF), which no single-column extraction sees. The whole macro
       read 17 % slower than the models configuration and drew 4.35 pJ per
       cycle against the specification's 4 pJ.
     - misses a binding row
     - The column is 6.015 um wide, with rbl 0.63 um from the next wbl
       (3.71 fF), and that coupling is a wire estimate of the models
       configuration. rwl_b is driven from a nor2 of sel_n and rd_n, which
       takes 176 fF off rd_i.
     - cycle_energy; macro_read_access; the recorded macro_energy run and
       the energy_split run in doc/budget.md
   * - D3
     - The top level's wires between drawn leaves were estimated in the
       decoder netlist, which the macro's LVS reads.
     - breaks the macro's LVS
     - The estimates come from the floorplan's lengths (layout/floorplan.tcl)
       into ip/wires.spi, which only the models configuration's benches
       instantiate.
     - signoff/macro.toml lvs; rebuilt view ip/wires.spi
   * - D4
     - The rwl_b nor2, sized for its own least delay, loaded the nand4's
       sel_n with 1.55 um of gate, and the drawn row decoder took 1.004 ns
       from a0 to rwl at ss, 0.95 V, -40 C against its 1.00 ns limit.
     - misses a leaf's row
     - The nor2 stays at unit drive (sizing/gen_sizes.tcl), since rwl_b
       leads rwl by more than the nor2's delay; the select inverter grows
       with the smaller off-path load. The extraction takes 0.974 ns.
     - rowdec_rwl_delay (signoff/rowdec.toml); tests/sizing/gen_sizes.test
       row-paths-by-hand
   * - D5
     - The read strobe bench kept the rwl_b gates on rd_i after rwl_b moved
       to a nor2 on rd_n, so it judged strobe_rd under loads that the macro
       no longer has.
     - measures the wrong thing
     - benches/strobe_rd.sp carries the read gates on rd_i, the nor2 gates
       and keepers on rd_n, and both lines' floorplan lengths.
     - strobe_rd_delay (signoff/strobe_rd.toml)
   * - D6
     - strobe_wr's wr_i output and row 9's wr_i input land 0.21 um apart on
       the wr_i bus line, and their two Via pads left a 10 nm notch on
       Metal2.
     - breaks the macro's DRC
     - layout/sram16x16.tcl joins any two pads on one bus line that sit
       closer than a space apart.
     - signoff/macro.toml drc
   * - D7
     - The LEF's vss pin had no USE: each vss label's box also held a
       bit_out label, so Magic refused ``port use ground``.
     - breaks the LEF view
     - The pin procedure names the port.
     - make layout (layout/supply_pins.tcl); tests/layout/lef.test

Findings while building the self-test
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The compare tested ``mismatch != 0``, which an X or Z read leaves
       false in simulation. At a 3 ns clock with the slowest parameter set,
       112 of 160 reads were X and the self-test still passed.
     - a case no check reaches
     - The compare uses ``!==``, read as ``!=`` by synthesis, and the
       bench's monitor checks every sample independently of the self-test.
     - bist_samples, bist_verdicts; fault bist_compare_drops_bit
   * - S2
     - The flow's resizer removed the bit_out buffers and resized some
       pass-through muxes and port buffers and not others, which would
       reopen finding 23 in the routed block.
     - breaks function
     - The flow keeps the port buffers, muxes and buffers of the
       pass-through once placed, and fails on a wrong count.
     - flow_pass_cells (flow.pass_cell_kinds = 1)
   * - S3
     - The first transistor decks moved the inputs 1.0 ns after each edge
       and checked bit_out 0.3 ns before the sampling edge, which gives the
       macro 3.7 ns at 5 ns. The self-test's constraints give it only 2.21
       ns after the strobe reaches its pin, because the compare behind
       mem_bit_out takes the rest of the period, so such a replay could
       pass a macro that the routed logic samples wrong.
     - measures the wrong thing
     - The transistor decks move every input by the strobe budget (0.7 ns
       at 5 ns, 1.4 ns at 10 ns) and check bit_out at the strobe budget plus
       the read access (2.21 ns and 3.41 ns) after the edge that raised rd.
     - march_full at tt and march_low at ss, 0.95 V, -40 C
       (doc/crossings.md)

