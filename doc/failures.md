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
