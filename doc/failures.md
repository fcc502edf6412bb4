# Design failures

Each failure met while building the macro, with its cause and the fix. Block
figures come from the block benches under benches/blocks/ on the schematic.

## Bit cell and column

- **Slow read of a one.** rbl rests low, so a read of a one is the slow edge,
  and with a 0.3 um read-inverter PMOS the column's access (rwl rising to
  bit_out at 50 %) was 0.55 ns at tt in benches/blocks/column_read.sp. The
  read PMOS was widened to 0.6 um and the gate PMOS to 0.45 um, which gave
  0.42 ns.

- **Hot standby current over the stretch limit.** At ff, 1.0 V, 105 C the
  macro drew 2558.5 nA against 1000 nA in the leakage bench on the
  schematic. A cell alone drew 7.56 nA with q high (4.34 nA of it through
  the read gate into rbl) and 5.73 nA with q low. Three changes were tried,
  each with the leakage bench at ff, 1.0 V, 105 C and the read bench at tt
  (access 1.125 ns at 1.08 V, -40 C before any change), both on the
  schematic.

  | Attempt | Change | Standby, ff, 105 C | tt access | Kept |
  |---|---|---|---|---|
  | 1 | read PMOS and gate PMOS (xrp, xtp) 0.20 um long | 1884.9 nA | 1.233 ns (+0.108) | no |
  | 2 | xrp and xtp 0.30 um long | 1753.2 nA | 1.349 ns (+0.224) | yes |
  | 3 | read inverter's PMOS source on rwl, so it is unpowered while idle | 1345.6 nA | 2.344 ns (+1.219) | no |

  Attempt 2 is kept. At ss it gave 1.705 ns at 1.08 V and 2.665 ns at
  0.95 V, far inside 4 ns and 14 ns. Attempt 3 doubles the tt access and
  makes rbl's high level depend on the row line's drive, so it was dropped.
  The row stays missed and pending. About three off 0.3 um NMOS per cell at
  about 0.93 nA each set a floor near 0.71 uA for the array, and the
  periphery adds about 0.57 uA, so 1 uA is out of reach with thin-oxide
  devices at minimum NMOS length (a longer NMOS leaks more in this kit).

## Periphery

- **Data-hold ratio under 1.5.** With the drawn bit lines (9.0 and 18.0 fF)
  and the split complement branch, the write driver's data delay was only
  1.42 to 1.47 times the wr-to-wwl fall over the corners in
  benches/blocks/periph_timing.sp. Its second and third delay stages were
  drawn 0.18 um long, which gave 1.61 at ss, 1.08 V, -40 C and 1.67 at tt.

- **Slow word-line decode and a thin data-hold margin.** The first nand2 of
  the row decoder (0.6/0.45 um) drove the word-line driver at a fan-out of
  about 13. At ss, 1.08 V, -40 C, sel to wwl took 375 ps and the data-hold
  ratio (write_drv delay over the wr-to-wwl fall) was only 1.31. The nand2
  was widened to 0.9/0.6 um, which gave 234 ps and a ratio of 1.71.
- **Hot idle current set by idle-off pull-ups.** The wide PMOS pull-ups of
  the word-line and strobe drivers, off while idle, dominated the periphery's
  leakage at ff, 105 C. A stack of equal drive leaks about 0.64 times a single
  device, while L = 0.2 um leaks about 0.3 times for 0.68 times the drive, so
  those pull-ups were drawn 0.2 um long and rwl_b got a stacked NMOS. The
  periphery went from 524 to 422 nA at ff, 105 C, 1.0 V. The longer pull-ups
  cost about 50 ps on wwl and rwl, which the sizing now accounts for.

## Sizing

- **Stale gate copy.** The capacitance deck holds copies of the decoder's
  nand2 and nand4. After the nand2 was resized, the generator stopped with
  "c_nand2 (2.178 fF) differs from the row decoder's c_dec_wr_i (3.120 fF)".
  The copy was brought in step; the generator keeps that comparison.
- **Wrong model set.** Without `PDK=ihp-sg13g2`, ngspice's start-up file
  loads another kit's compiled models and every device fails. The generator
  and the sweep bench set the variable themselves.
- **Measure window taken from a measure.** ngspice rejects another measure's
  result as `from=`. The capacitance deck uses fixed windows on known ramps.

## Benches

- **Measures evaluated twice.** A deck with `.control`, `run` and `.endc`
  evaluates the netlist's `.meas` lines a second time after the control
  block, and a `param` measure then fails. The signoff decks use plain
  `.tran` and `.meas` only.
- **Cell states lost on the drawn column.** Once the column was simulated
  as its flat extraction, every `.ic` on `xdut.xcol0.xc5.q` was ignored
  ("IC on non-existent node"), because the sign-off maps schematic names
  one level deep only. The bench writer now names the extracted nets
  (`xdut.xcol0.xc5_q`) itself.
- **Last step of a fine transient.** With a 20 ps largest step, the read
  bench stopped with "Timestep too small" at its final time point whenever
  the stop time was a whole number of 20 ps steps (75.0 ns and 75.1 ns). A
  stop time of 75.0037 ns ran through. The CI deck keeps its 200 ps step,
  which the 20 ps run confirmed within 0.5 %.
- **Whole-macro transients too slow.** With the default sparse solver and
  reltol = 1e-4 the first 25 ns of the function bench took 239 s. KLU with
  the default reltol took 50 s for the same window, so the configuration
  uses `method=gear klu`.
- **Model slice stopped at its end.** The timed model's slice deck (20 ps
  largest step, 88 ns) stopped with "Timestep too small" at 88 ns at ss,
  0.95 V, -40 C, the same trap as the read bench's fine run. reltol = 1e-4
  let it through there, and the stop time now lies 3.7 ps past a whole
  number of steps as well.
- **Check labels lost in the run's deck.** The first progress report of
  `make sim` printed the deck's title as every check's name, because the
  sign-off writes its run.sp without the deck's comments. benches/sim.tcl
  reads the labels from the committed deck and the counts from the run's
  log.
- **A planted circuit slip that no bench reached.** Once the row decoder was
  drawn, every bench simulated its extraction, so the fault that tied a
  PMOS bulk to vss in ip/rowdec.spi changed nothing that ran. The slip was
  replaced by a size that the layout script reads (the rwl pull-up drawn
  0.5 um long), with `make leaves` as its build step, aimed at the row
  decoder's own row.

## Drawn periphery and the assembled macro

- **Generator widths off by more than 1 %.** The kit's sg13_lv generators
  draw finger widths on a 10 nm grid, while ip/sizes.spi gives widths on a
  5 nm grid. Folded devices came out up to 1.1 % wide (comp_n 0.445 um in the
  write driver, xan_n 3.265 um in the address buffer, xsel_p in the row
  decoder), past the LVS tolerance. The write driver paints the odd 5 nm as
  a strip at the gate end, and the row decoder and the buffers choose finger
  counts whose 10 nm widths sum within 0.5 to 0.8 %.
- **Via caps across a 0.45 um track pitch.** The row decoder's Via2 caps,
  drawn across its input tracks, left 0.205 um of Metal3 (M3.b). Every Via2
  on those tracks now has its caps along the track.
- **Implant and tie clashes in the write driver.** The PMOS gates' pSD ran
  into the vdd tie (pSD.b, pSD.d1, pSD.e, pSD.j, Cnt.g1), a 5 nm pSD sliver
  was left against the tie (pSD.a), and the stack midpoints were under the
  least Metal1 area (M1.d). Gates now keep 0.3 um of pSD plus a margin from
  the ties, the select gap is 0.08 um, and the midpoint pads reach toward
  the rails.
- **Tie contacts of unequal buffers.** Stacked left-block cells of unequal
  width put their tie contacts on top of each other (Cnt.b, CntB.a1). Their
  widths are whole multiples of 0.6 um with contacts on that grid.
- **Read strobe buffer in one row.** With the first sizes, strobe_rd needed
  about 20 um in one 3.02 um row, so it was drawn over two rows.
- **Abutted columns failed DRC.** The column passed DRC alone, but two
  columns side by side left 0.12 um of Metal1 and Metal2 between one
  column's rbl vias and the next column's wbl vias. The bit-line vias near
  the cell's side edges now carry their caps along the line.
- **rbl shorted to the next column's wbl in LVS.** With the spacing fixed,
  the macro's LVS still joined each column's rbl with the next column's wbl.
  Their Via1 cuts lay exactly the least via spacing (0.22 um) apart, and
  Magic, reading the flat GDS that the sign-off extracts, joins cuts at that
  spacing into one contact. A two-cut test GDS merged at 0.22 um and not at
  0.23 um. rbl moved 0.02 um inward, so the cuts are at least 0.23 um apart.
- **Supply via stacks under the least Metal3 area.** The Via2 and Via3 stacks
  from the columns' supply lines to the Metal4 stripes had 0.058 um² of
  Metal3 (M3.d, 256 places). The pad is stretched along the line to
  0.16 um².
- **Open bit lines at the column's foot.** The floorplan took the column's
  foot metal to end at -4.96 um, where it ends at -4.95 um, so the bridges
  from the write drivers missed by 10 nm and every wbl was open. The
  floorplan now holds -4.95 um, and the top-level script checks every
  leaf's pin positions against the floorplan before it places anything.
- **Whole macro slower than the models configuration.** Read access of the
  whole extraction at ss, 1.08 V, 105 C was 2.384 ns against 2.043 ns for
  the models configuration, whose leaves are extracted one at a time. Each
  column's rbl ran 0.23 um from the next column's wbl for 50 um, which added
  11.28 fF to rbl's 11.82 fF, and no single-column extraction can see it.
  The column was widened from 5.615 to 6.015 um on its rbl side, so the two
  lines are 0.63 um apart and couple 3.71 fF. The models configuration now
  carries that coupling as a wire estimate (ip/wires.spi), and the whole
  macro read 2.144 ns.
- **Cycle energy over the limit.** With every leaf drawn, the energy bench
  on the whole extraction gave 4.348 pJ at tt, 1.2 V against 4 pJ. The
  rbl-to-wbl coupling above is charged in the write and again in the read,
  about 0.5 pJ in all, and the extracted write drivers took 1.13 pJ against
  0.84 pJ on the schematic. Widening the column brought the whole macro to
  3.992 pJ, inside 5 % of the limit. rd_i then carried 233.55 fF, most of it
  the rwl_b nand2 gates of all 16 rows. rwl_b is now driven by an inverter
  from a small nor2 of sel_n and rd_n, which keeps it a stage ahead of rwl
  and leaves rd_i with 57.20 fF (doc/budget.md gives the split and the read
  access before and after).
- **Drawn row decoder over its rwl limit.** With the nor2 of sel_n and rd_n
  sized on its own path for the least delay, the extracted row decoder took
  1.004 ns from a0 to rwl at ss, 0.95 V, -40 C against 1.00 ns (signoff run
  signoff/rowdec.toml). The nor2 loaded the nand4's sel_n with 1.55 um of
  gate beside the select inverter, though rwl_b led rwl by 243 ps on the
  schematic. The nor2 now stays at unit drive (sizing/gen_sizes.tcl); the
  select inverter grew from 0.350/0.525 to 0.385/0.575 um, the extraction
  takes 0.974 ns and rwl_b still leads by 191 ps on the schematic there.
  The smaller nor2 then left its stack contacts under the least Metal1
  area and its bstack strip 0.20 um from the rd_n pad on Metal2
  (signoff/rowdec.toml drc); the contacts are padded and the strip moved
  down.
- **Read strobe bench on the old rwl_b loads.** benches/strobe_rd.sp still
  loaded rd_i with every row's rwl_b gate and left the rwl_b nor2 gates
  off rd_n, after rwl_b had moved to rd_n; with the unit nor2 it printed
  454.4 ps against 450 ps at ss, 0.95 V, -40 C on the extraction. The bench
  now carries the read gates on rd_i, the nor2 gates on rd_n and both
  lines' floorplan lengths; it prints 372.1 ps there, and the limit's
  derivation (0.30 ns times the schematic's 333.2 over 226.9 ps, rounded
  up to 50 ps) still gives 450 ps. The smaller rd_i stage also lowered the
  gate bar under the rd pin's Metal3 pad, which fell under its least area
  (M3.d); the pad is now at least 0.4 um tall.
- **Pattern bench's legal setup case landed inside the rule.** After the
  parameter sets were refitted, the tt fit gave a setup time of 0.6008 ns.
  benches/patterns.sv moved word 6's data exactly that far ahead of wr
  falling, and Icarus's 1 ps step placed the change 0.600 ns ahead, inside
  the rule, so the model rightly made the bits X and model_patterns counted
  one miss (CI run, model_patterns 1). The bench now rounds that lead up to
  the next 1 ps.
- **Fault with no operating point.** With every column's rd_n pin on rd_i
  (fault columns_rd_n_on_rd_i), the half keeper and the trip inverter hold
  rbl as a latch while rd is low, and at ss, -40 C ngspice found no
  operating point for the whole macro's read (gmin and source stepping
  failed, then "timestep too small"), so two of the four runs of
  model_agreement_slow gave no value and the fault counted as not caught.
  The read decks now set each rbl to its rest level, low, by .ic, as they
  set every cell; the faulty deck then starts in 55 s of a short run.
- **vss with no USE in the LEF.** The LEF that `make layout` wrote gave vdd
  USE POWER and vss no USE, so a place-and-route flow would read vss as a
  signal pin and leave it off the ground grid. The pin procedure of
  layout/sram16x16.tcl labels each vss Metal4 stripe with a box over the
  whole stripe, which also holds its column's bit_out label at the foot.
  Magic then refused `port use ground` ("Exactly one label may be present
  under the cursor box") and printed it without stopping the script, and
  the sign-off's LEF check passed that LEF. The procedure now names the
  port (`port vss use ground`), and all 16 vss labels carry ground. `make
  layout` fails unless layout/supply_pins.tcl finds vdd USE POWER and vss
  USE GROUND; on commit 6c21e16, which added that check ahead of the fix,
  it failed with "vss: no USE, wants USE GROUND". The written LEF changed
  only in PIN vss, which gained USE GROUND and, like vdd, now has no
  ANTENNADIFFAREA line.

## Self-test

- **An unknown read passed the self-test.** The compare first read
  `if (mismatch != 0)`, which in simulation is false for an X or Z bit, so
  a read that the timed model leaves unknown counted as a pass. At a 3 ns
  clock with the slowest parameter set (low_ss_m40) the bench's monitor saw
  112 of the 160 samples read all X while the self-test ended with done
  high and fail low. The compare and the lowest-bit search now use `!==`,
  which synthesis reads as `!=`, and the same run ends with fail high. An
  elaboration check also refuses an rd pulse shorter than two periods,
  since the sample is taken a period before rd falls.
- **The flow changed the pass-through cells.** Left alone, timing-driven
  placement removed the 16 bit_out buffers, timing repair upsized the rd
  mux to sg13g2_mux2_2, and the output port buffers of some user-to-macro
  paths grew from buf_1 to buf_2, so the paths were no longer the same
  cells. Marking the cells dont_touch from the start stopped repair_design
  with RSZ-3006 on the nets that fan out to many of them (test, and the two
  test data registers that synthesis merged the 16 into). The flow now
  keeps the 44 port buffers after global placement and the 22 muxes and 16
  buffers after the placement repair, runs placement without timing
  (GPL_TIMING_DRIVEN = 0), and fails if a count is wrong.
  flow.pass_cell_kinds is 1.
- **March C- on the transistors stopped with a timestep too small.** The
  first decks used a 1 ns largest step. At tt the run stopped at 1.107 us
  (node xbuf_addr0.net1, 786 s) and at ss, 0.95 V, -40 C at 0.953 us (node
  addr0, 385 s), both after a change of bit_in. The decks now use the
  function bench's 200 ps step with reltol=1e-4, and with them both runs
  ended, with no wrong bit, on commit c68e618 (7810 s at tt, 9317 s at ss,
  0.95 V, -40 C; `doc/crossings.md`).
- **CI took 32 min 44 s.** With the self-test's benches, rows and planted
  fault in the models configuration, a clean-clone run of commit ea34d97
  passed but took 32 min 44 s on 8 cores, over the 30 minutes it must stay
  under. The third [[fault]] cut each fault's share of the 8 jobs from 4 to
  2, so columns_rd_n_on_rd_i's four ss points of model_agreement_slow ran
  two at a time (528 s), and the flow bench, whose rows came last, started
  only when the read benches did and ended the spec stage 2 min after the
  function benches. The self-test now has its own configuration,
  `signoff/bist.toml`, run on one core after the leaves, with the same
  benches, rows and fault. Its first cut was of kind analog, and a CI run
  failed it at once: "bench bist needs cell, the cell that it measures",
  for every row, since that kind asks each bench for a SPICE cell and the
  self-test has none. It is of kind models, with no Liberty, as the models
  configuration is; run alone with `signoff run -j 1` it passed in
  216 s with the same figures. The CI run of commit 32d87b0, with it, passed
  in 26 min 6 s; the models configuration's faults took 240 s.

## Timed model

- **A least wr pulse that wrote nothing.** T_WR_MIN was the sum T_WR_STROBE
  + T_WR_GATE + T_FLIP - T_WWL_OFF of delays taken with 5 ns pulses, and the
  least pulse with the address moving with wr was the write time less
  T_WWL_OFF. wr_i rises slowly by design and falls fast, so a pulse that
  short ends before wr_i and the write gate bring wwl to mid-rail, and the
  model stored the word. `benches/pulse.tcl` writes four words of the whole
  extracted macro with pulses of exactly a parameter set's figures. On
  commit a2f1c62 it left all 64 written bits unwritten, and no other word
  disturbed, at every point it was run: tt, 1.2 V, 25 C (0.3735 and
  0.4340 ns), ss, 1.08 V, -40 C (0.5339 and 0.6340 ns), ss, 1.08 V, 105 C
  (0.5730 and 0.6752 ns) and ss, 0.95 V, -40 C (0.7837 and 0.9627 ns).
  The fit now finds both least pulses at the wr pin by bisection on a
  slice. Searching on the model's whole slice took 26 s of ngspice for
  each trial of both cases at tt; the search slice keeps the decoders of
  its two rows only, with the others as gate loads, and two extracted
  columns that write opposite bits, which took 10 to 14 s. Its least
  pulses, against probe runs of the pulse bench's deck on the whole macro's
  flat extraction, both run by hand on the netlists of commit a2f1c62, which
  later commits of this change keep (the slice simulates every leaf's
  extraction with the top level's estimated wires; pin pulses; the whole
  macro's least pulse lies between the two figures):

  | Point | Address | Slice | Whole macro fails at | Whole macro writes at |
  |---|---|---|---|---|
  | tt, 1.2 V, 25 C | set ahead | 0.5067 ns | not run | 0.5027 ns |
  | tt, 1.2 V, 25 C | with wr | 0.5475 ns | 0.5531 ns | 0.5631 ns |
  | ss, 1.08 V, -40 C | set ahead | 0.7431 ns | 0.7101 ns | 0.7701 ns |
  | ss, 1.08 V, -40 C | with wr | 0.8115 ns | 0.8603 ns | 0.8703 ns |
  | ss, 0.95 V, -40 C | set ahead | 1.1076 ns | 1.0597 ns | 1.1097 ns |
  | ss, 0.95 V, -40 C | with wr | 1.2361 ns | 1.2997 ns | 1.3297 ns |

  With the address moving with wr the whole macro needs up to 8 % more
  than the slice. Its flat extraction couples neighbouring address lines
  (13 fF between a0 and a_n0, which switch in opposite directions), while
  the slice's wire estimates load each line to ground only. Each figure is
  therefore the slice's least pulse plus 15 %.
- **Pin pulses off their figure.** The first cut of the pulse bench held
  each pin pulse to 1 ps of its figure, after a run that measured each
  source's offset. In its runs on the whole macro's flat extraction, ahead
  of commit a2f1c62, the ahead cases landed within 0.1 ps, but an edge of
  wr that arrives with the address edges moved by up to 7 ps between two
  runs of the same edges (0.9556 ns against 0.9627 ns at ss, 0.95 V,
  -40 C), so the bench now holds each pin pulse to 1 % of its figure.
- **CI took 34 min 34 s.** With the least wr pulse search in every fit, a
  clean-clone run of commit 5a2d02a passed every configuration but took
  34 min 34 s of wall time and 14,625 s of CPU on 8 cores. Under CI's load
  each search trial took about 24 s, 144 s of the model bench's 535 s at
  tt, and the model bench runs at nine points and four more for its fault.
  The search first bracketed both cases at 1.2 to 1.6 times the long-pulse
  sum and judged the cells 3 ns after wr fell, which took 5 to 7 trials a
  case (the slice figures in the entry above come from it). Its brackets
  are now 1.30 to 1.45 times the sum with the address set ahead and 1.20
  to 1.32 times with the address moving with wr, from the ratios of the 18
  sets, and the cells are judged 2 ns after wr falls. That takes 3 to 5
  trials a case, and moved no least pulse by more than 7 ps.
