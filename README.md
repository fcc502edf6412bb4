# sram16x16

sram16x16 is a 16-word by 16-bit asynchronous SRAM hard macro for IHP SG13G2,
built from the kit's thin-oxide sg13_lv devices. It has one address, a write
port and a separate read port, and no clock. Each bit is a 10T cell: a 6T
core written through two NMOS access devices, and a read inverter on q_b that
drives the column's read bit line through a transmission gate. The read path
has no precharge and no sense amplifier. A read buffer with a mid-rail trip
inverter, a gated half-keeper and a weak low keeper restores rbl, so bit_out
is a static, full-swing signal. The macro runs from 1.08 to 1.32 V (full
speed, read in 4 ns) and from 0.95 to 1.05 V (low power), at -40 to 105 C.

What sets this design apart is that every scalable driver is sized by
logical effort from capacitances that ngspice measures on the kit's own
devices (sizing/), and that a size sweep then confirms the word-line driver.
Every block is drawn in Magic from the kit's sg13_lv generators, and the
macro is handed over as one cell, `sram16x16`, with its GDS and LEF
(131.435 x 67.13 um). A synthesizable March C- self-test, `sram16x16_bist`,
is placed beside it on the chip (see Self-test).

## Block diagram

```
 addr[3:0] --> addr_buf x4 --a, a_n--> rowdec x16: nand4 -> inv -> sel
                                          sel, wr_i -> nand2 -> inv -> wwl[r]
                                          sel, rd_i -> nand2 -> inv -> rwl[r]
                                          sel_n, rd_n -> nor2 -> inv -> rwl_b[r]
 wr --> strobe_wr --> wr_i (slow rise, fast fall)
 rd --> strobe_rd --> rd_n (row decoders' rwl_b nor2, read buffers' keepers)
                 \--> rd_i (row decoders' read nand2)
 bit_in[c] --> write_drv x16 (delayed) --> wbl[c], wbl_b[c]
 column x16: 16 x bitcell on wbl, wbl_b, rbl
             read_buf: trip inverter, gated half-keeper, weak low keeper, output driver --> bit_out[c]
```

The self-test sits between the user and the macro:

```
 user addr, bit_in, wr, rd --> sram16x16_bist: sg13g2_mux2_1 on each (S = test) --> macro inputs
 clk, rst_n, test, start   --> March C- sequencer -----------------------------/   (mux input A1)
 user bit_out <-- sg13g2_buf_1 x16 <-- macro bit_out --> compare --> done, fail, fail_addr, fail_bit
```

rwl_b, which opens the PMOS half of each cell's read transmission gate,
comes from a unit nor2 of the row's sel_n and rd_n and an inverter, so it
falls ahead of rwl and rd_i carries only the 16 read gates
(`doc/budget.md`, Cycle energy).

## Ports

| Port | Direction | Function |
|---|---|---|
| addr[3:0] | in | word address, shared by read and write |
| bit_in[15:0] | in | write data |
| wr | in | write strobe, active high; while it is high, word addr takes bit_in |
| rd | in | read strobe, active high; while it is high, bit_out shows word addr |
| bit_out[15:0] | out | read data, for 10 fF each; returns low within the read-off time after rd falls |
| vdd, vss | supply | 1.08 to 1.32 V or 0.95 to 1.05 V |

Times count from the later of a valid address and the strobe edge, at 50 %
of vdd. The address must be stable while wr is high. Address setup and hold
of 0 ns to wr and bit_in hold of 0 ns after wr falls are part of the design.
With rd and wr both high, the word being written is read, and bit_out carries
the new data after the write time plus the read access time.

## Results

The figures below come from the CI run of commit 32d87b0 on 2026-12-25, a
fresh clone through `.ci/run` with an empty HOME and nothing beside it, on
8 cores, which took 26 min 6 s of wall time and ended `SIGNOFF PASS` for
every configuration: `signoff/sram16x16.toml`, `signoff/macro.toml`, the
six leaf configurations and the self-test's `signoff/bist.toml`. Every
figure is the same as in the CI run of commit 34beeb1 (26 min 2 s, with two
whole-macro ngspice runs sharing the machine), in which the self-test's
rows were part of `signoff/sram16x16.toml`, and every figure of the macro
the same as in the run of commit 99320f4 (23 min 22 s). The missed stretch row standby_leakage_hot is
printed as a note and stays listed in `signoff/pending`.

Two configurations simulate the whole macro:

- `signoff/sram16x16.toml`, the models configuration, holds every locked
  row. Each drawn leaf (column, rowdec, write_drv, addr_buf, strobe_rd,
  strobe_wr) is simulated as its own extraction (capacitance only), and the
  top level and the decoder from their netlists, with the wires between
  leaves as estimates from the floorplan's lengths (`ip/wires.spi`). The
  hold and write margins are taken on the schematic bit cell. Rows marked
  "leaves extracted" below come from it.
- `signoff/macro.toml` extracts the whole assembled macro flat, top-level
  wires as drawn, and holds macro_read_access.

Each row's worst case over its corners is given, and the figures are those
of `build/signoff/*/spec/values.csv`. The datasheets
(`doc/datasheet_full.md` and `doc/datasheet_low.md`) give the timing at
every corner and temperature of each supply range.

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| read_access_full | at most 4.0 ns | 2.21 ns | ss, 1.08 V, 105 C | leaves extracted | met |
| macro_read_access | at most 4.0 ns | 2.18 ns | ss, 1.08 V, 105 C | whole macro extracted | met |
| read_access_low | at most 14 ns | 3.41 ns | ss, 0.95 V, -40 C | leaves extracted | met |
| write_time | at most 2.0 ns | 1.16 ns | ss, 1.08 V, 105 C | leaves extracted | met |
| hold_snm | at least 120 mV | 315 mV | ff, 0.95 V, mean - 3 sigma of 40 | schematic bit cell | met |
| write_margin | at least 60 mV | 203 mV | sf, 0.95 V, mean - 3 sigma of 40 | schematic bit cell | met |
| standby_leakage | at most 100 nA | 15.2 nA | tt, 1.0 V, 25 C | leaves extracted | met |
| cycle_energy | at most 4 pJ | 3.78 pJ | tt, 1.2 V | leaves extracted | met |
| standby_leakage_hot (stretch) | at most 1000 nA | 1988 nA | ff, 1.0 V, 105 C | leaves extracted | missed, pending |
| wwl_driver_optimum (stretch) | at most 1.05 | 1.0000 | tt | schematic rowdec, extracted wwl load | met |
| function_typical | 0 wrong bits | 0 | tt | leaves extracted | met |
| function_corners | 0 wrong bits | 0 | tt, ss, ff, sf, fs | leaves extracted | met |
| decoder_one_hot | 0 wrong lines | 0 | tt, ss, ff, sf, fs | leaves extracted | met |
| read_overlap | at most 400 ps | 184 ps | ss, 1.08 V, -40 C | leaves extracted | met |
| read_dip | at most 10 % of vdd | 0.0019 % | ff, 1.32 V, 105 C | leaves extracted | met |
| model_agreement | at most 15 % | 3.45 % | tt, 1.2 V, 25 C | model against leaves extracted | met |
| model_agreement_slow | at most 15 % | 2.77 % | ss, 1.08 V, 105 C | model against leaves extracted | met |
| model_patterns | 0 wrong reads | 0 | tt | model | met |
| model_params_current | at most 1 ps | 0.3 ps | ff | model | met |
| model_params_current_slow | at most 1 ps | 0.1 ps | ss, both ranges, -40 and 105 C | model | met |
| sram16x16.area_um2 (reported) | none | 8829.2 um2 | 131.435 x 67.13 um bounding box | drawn macro | measured |

The self-test's rows, all in `signoff/bist.toml` and the project's own,
have no process corner of the macro's and are filed under tt:

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| bist_verdicts | 0 wrong verdicts | 0 | low_ss_m40 set, 5 and 10 ns clocks | model and RTL |
| bist_samples | 0 wrong samples | 0 | the same | model and RTL |
| bist_sequence | 0 departures from March C- | 0 | the same | model and RTL |
| bist_reset | 0 unknown outputs | 0 | test low and high | RTL |
| bist_user | 0 wrong reads or violations | 0 | low_ss_m40 set | model and RTL |
| flow_routing | 0 violations | 0 | routed block | flow |
| flow_slack_slow_setup, _hold | at least 0 ns | 0.047, 0.344 ns | slow Liberty, 5 ns, 5 % derate | routed block |
| flow_slack_fast_setup, _hold | at least 0 ns | 0.430, 0.114 ns | fast Liberty, 5 ns, 5 % derate | routed block |
| flow_slack_low_setup, _hold | at least 0 ns | 0.346, 0.254 ns | slow Liberty, 10 ns, cell derate 1.70 late, 1.03 early | routed block |
| flow_pass_cells | at most 1 | 1 | 22 user-to-macro paths | routed block |

The routed self-test has 510 cells on a 100 x 100 um core. Its setup slack
at the slow corner is small because, at 5 ns, a read leaves the compare
behind mem_bit_out what remains of the period after the strobe budget and
the 2.21 ns read access.

Each drawn leaf also has its own configuration and row, on the leaf's
extraction alone, at the corner where its stage is slowest; the limits and
their reasons are in each `signoff/LEAF.toml`:

| Row | Configuration | Limit | Figure | Where |
|---|---|---|---|---|
| column_read_delay | signoff/column.toml | at most 2.25 ns | 1.96 ns | ss, 0.95 V, -40 C, worst of 10 samples |
| rowdec_rwl_delay | signoff/rowdec.toml | at most 1.00 ns | 0.975 ns | ss, 0.95 V, -40 C |
| write_drv_data_hold | signoff/write_drv.toml | at least 345 ps | 479 ps | ff, 1.32 V, 105 C |
| addr_buf_delay | signoff/addr_buf.toml | at most 500 ps | 218 ps | ss, 0.95 V, -40 C |
| strobe_rd_delay | signoff/strobe_rd.toml | at most 450 ps | 372 ps | ss, 0.95 V, -40 C |
| strobe_wr_fall | signoff/strobe_wr.toml | at most 250 ps | 166 ps | ss, 0.95 V, -40 C |

Read access at ss, 1.08 V is 2.21 ns (105 C) in the models configuration
and 2.18 ns (105 C) and 2.16 ns (-40 C) on the whole extraction. Cycle
energy at tt, 1.2 V is 3.78 pJ in the models configuration (the row
above) and 3.901 pJ on the whole extraction, from a recorded run of
`benches/macro_energy.sp` (`signoff sim signoff/macro.toml macro_energy
--corner tt`, run by hand on commit 99320f4, not part of CI), so the top-level
wires as drawn cost about 0.12 pJ more than their estimates; `doc/budget.md`
gives the split by block family. The models configuration still prints
column_area, the drawn column's 326.5 um2, which sram16x16.area_um2 replaces
as the reported area.

decoder_one_hot, read_overlap, read_dip, model_params_current and
model_params_current_slow are the project's own rows.
read_overlap counts the time that the old and the new row's read gates are
open together on an address change under rd (a gate is open while rwl is
above vdd/2 or rwl_b below it). Its 400 ps limit stays below the read
buffer's 0.55 ns at ss, 1.08 V, -40 C (`doc/budget.md`), so a contention on
rbl there cannot reach bit_out as a full pulse, and read_dip shows what does
reach bit_out at every corner.

The read bench also prints the read-off time, from rd falling to bit_out
below 10 % of vdd: at most 2.44 ns at ss, 1.08 V (105 C) and 3.44 ns at
ss, 0.95 V (-40 C) in the same run. A read of zeros started 1 ns after a
read of ones is among the read bench's cases and stays inside the access
figures above. A run of the read bench at ss, -40 C with a 20 ps largest
step in place of 200 ps gave access figures within 0.5 % (see
`doc/design_review.rst`, R4); that run predates the drawn periphery.

model_params_current read 0.3 ps in that run because the address and
strobe buffers' input pads had been redrawn after `make model` last ran.
`make model` has since rewritten every set with the least wr pulses found by
bisection, and the model bench then read 0 ps at tt and at ss, 0.95 V,
-40 C (`signoff sim`, commit 96582d6).

`signoff/macro.toml` also holds least_wr_pulse (tt) and least_wr_pulse_slow
(ss, 1.08 V, -40 and 105 C), which are not in the run named above. Each
writes four words of the whole extraction with wr pulses of exactly the
committed parameter set's T_WR_MIN and T_WR_MIN_ADDR, held to 1 % at the
pin, and counts the wrong bits of all 256 cells. On commit 96582d6 they
gave 0 wrong bits at every point, and 0 once more at ss, 0.95 V, -40 C;
on commit a2f1c62, with the former summed figures, all 64 written bits
stayed unwritten at each of those points (`doc/crossings.md`).

The function bench is the longest run of CI. Each corner ran on one
thread, while the rest of CI shared the 8 cores, in the runs of commit
34beeb1 (with two more ngspice runs on the machine) and of commit 32d87b0:

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| function bench, ngspice elapsed, 34beeb1 | 906 s | 925 s | 855 s | 856 s | 808 s |
| function bench, ngspice elapsed, 32d87b0 | 1028 s | 1009 s | 952 s | 917 s | 926 s |

Its time-out of 60 minutes is more than three times the slowest of these, and of the 1003 s at tt of an earlier CI run (commit 9059f93) on the same machine. The flow bench took 2 min 31 s and the bist bench 2 s in the run of 34beeb1, and 4 min 37 s and 3 s in the run of 32d87b0, where their configuration ran with `-j 1` after the leaves.
Open items and their reasons are listed in `signoff/pending`.

## Layout

![The whole macro: address and strobe buffers at the left, the row decoders, the 16 columns and the write drivers at the foot; Metal4 stripes in grey](doc/sram16x16.png)

Each block is drawn by its own short Magic Tcl script from the kit's
`sg13g2::sg13_lv_nmos_draw` and `sg13_lv_pmos_draw` generators, reading
every device size from `ip/`, so a resize redraws it:

| Script | Cell | Size, um | Pitch |
|---|---|---|---|
| `layout/column.tcl` | column: 16 bit cells and the read buffer | 6.015 x 53.75 | 3.02 um rows |
| `layout/rowdec.tcl` | rowdec: one row's decoder and word-line drivers | 18.595 x 3.02 | one row, mirrored in odd rows |
| `layout/write_drv.tcl` | write_drv | 5.615 x 12.41 | one column |
| `layout/addr_buf.tcl` | addr_buf | 8.40 x 3.02 | one row |
| `layout/strobe_rd.tcl` | strobe_rd | 8.40 x 6.04 | two rows |
| `layout/strobe_wr.tcl` | strobe_wr | 9.60 x 3.02 | one row |

The bit cell is drawn once, with the two halves of the 6T core as mirror
images, so their devices match, and 16 copies are placed with every other
row mirrored to share the supply rails and their ties. Row lines run on
Metal3, the bit lines and supplies on Metal2. The column is 6.015 um wide,
0.4 um more than the cell, so that rbl runs 0.63 um from the next column's
wbl (`doc/failures.md`, Whole macro slower than the models configuration).

`layout/sram16x16.tcl` places the drawn leaves as `layout/floorplan.tcl`
gives them and draws the top-level wires as straight segments: the address
lines, wr_i, rd_i and rd_n down a Metal2 bus between the left block and the
row decoders, with Metal3 taps into each row, rd_n along the foot, and
bit_in and bit_out to their pins. Every port is labelled on metal at the
macro's edge: addr, wr and rd on Metal3 at the left edge, bit_in on Metal2
and bit_out on Metal3 at the foot, and vdd and vss on Metal4. vdd and vss
run as 32 Metal4 stripes, 1.2 um
wide and 0.555 um apart, over the array, so that a chip's Metal5 grid can
cross them. Magic writes `build/layout/sram16x16.lef` with the inner metal
as obstructions, vdd as USE POWER and vss as USE GROUND, which `make
layout` checks with `layout/supply_pins.tcl` (tested in
`tests/layout/lef.test`), and the sign-off's LEF check passes it (40 pins,
no metal outside a PIN or OBS). The macro is 131.435 x 67.13 um, which misses the
plan's 110 x 75 um outline: the 16 columns alone take 96.2 um at their
6.015 um pitch (listed in `signoff/pending` as macro_outline).

`make rules` runs the project's own check of two of the kit's rules on the
column's and the macro's GDS, as given in the kit's *SG13G2 Layout Rules*
(Rev 0.4): LU.b (every part of an N+ area outside NWell within 20 um of a
substrate tie, section 7.2.2) and the wide-metal spacing rules of sections
5.16, 5.17 and 5.25. In the CI run under Results it found no violation in
either: the farthest N+ sits 1.46 um from a tie, and the Metal4 stripes
are the macro's only lines wide enough for a wide-metal rule (all 32 are
over 0.39 um and none over 10 um), with no other Metal4 near them. 16
Metal1 regions of the macro are over 0.30 um wide, and none has a
neighbour within the wide-metal spacing.

Two layout faults are planted by patches that a sign-off applies to a copy:
`rbl_via_on_contact` (`tests/faults/column_rbl_via.patch`) drops the vias
that join the cells' read gates to rbl, and the column's LVS catches it;
`row6_a2_on_a_n2` (`tests/faults/macro_row6_a2.patch`) takes row 6's a2
input from the a_n2 bus line in `layout/sram16x16.tcl`, and the macro's
LVS catches it.

![Column layout, turned on its side with the read buffer on the left](doc/column.png)

## Timed model

`model/sram16x16.sv` is a timed SystemVerilog model with the macro's ports
as buses (`addr[3:0]`, `bit_in[15:0]`, `wr`, `rd`, `bit_out[15:0]`). It
runs in Icarus Verilog. Its delays are parameters, and their defaults come
from a parameter set that you compile ahead of the model, one for each
supply range, process corner and temperature:

```
iverilog -g2012 -o sim.vvp model/params/full_ss_m40.svh model/sram16x16.sv your_bench.sv
```

The sets are named `RANGE_CORNER_TEMP.svh`, with `full` at 1.08 (ss), 1.2
(tt) and 1.32 V (ff), `low` at 0.95, 1.0 and 1.05 V, and `m40`, `25` and
`105` C. A model compiled without a set fails to compile.

Read access is the later of the strobe path (strobe buffer, read gate) and
the address path (address buffer, nand4, select), plus the read bit line's
swing to the read buffer's trip point and the output stage, for a rising or
a falling bit. The write time is the later of the wr path and the address
path, plus the cell flip. A bit that changes shows X from the start of an
access until its access time, and the model drives X into a word or onto
bit_out where an input breaks a timing rule or is X or Z. The datasheets
give the rules and the figures.

Every term is fitted from one simulation of a slice of the macro: the
decoder, both strobe buffers, one write driver and one extracted column,
with the other 15 columns' gates and wires (read from the extraction) on
the rows in use and on rd_n. `benches/model.tcl` writes and runs the slice
and fits the terms (`benches/model_lib.tcl`). The two least wr pulses are
not summed from these terms, because a short pulse ends before the slowly
rising wr_i brings wwl to mid-rail. The fit finds each by bisection to
4 ps on a second slice, which keeps the row decoders of its two rows (the
others are gate loads) and two extracted columns that write opposite bits:
the least pulse at the wr pin that writes both, with the address set 1 ns
ahead of wr (T_WR_MIN) and with the address moving with wr (T_WR_MIN_ADDR,
counted from the address). Each figure is that pulse plus 15 %, because
the whole extracted macro needs up to 8 % more than the slice when the
address moves with wr (`doc/failures.md`, A least wr pulse that wrote
nothing). Three benches of `signoff/sram16x16.toml` use the fit:

| Bench | What it does | Rows |
|---|---|---|
| model | fits at its corner, runs the model and the whole macro on the read bench's stimulus, and compares the worst strobe-late and address-late access | model_agreement, model_agreement_slow, model_params_current, model_params_current_slow |
| patterns | fits at tt and runs `benches/patterns.sv` on the model: checkerboard and its inverse, March C- both ways in two backgrounds, write-through on every word, address changes under rd, 1 ns rd-low gaps and one case of each X rule | model_patterns |
| fit | fits only; `make model` runs it at the 18 points of the committed sets | none |

A bit that the whole macro does not read within its event counts as the
event's length, a lower bound that the bench prints as such, so a broken
read still gives a figure, and one that fails.

model_params_current and model_params_current_slow are the project's own
rows. They compare the committed set of the model bench's point with the
bench's own fit, so a resize that is not followed by `make model` fails CI.
They check 6 of the 18 committed sets: full_tt_25, full_ss_m40,
full_ff_105, full_ss_105, low_ss_m40 and low_ss_105. The other 12 are
written by the same fit and are not compared in CI. The fault
`columns_rd_n_on_rd_i` wires every column's rd_n pin to rd_i in the top
level, which the slice does not read: the keepers then fight each read. It
moves the whole macro's read and not the model, so model_agreement_slow
catches it: in the run named under Results it gave 34.7 to 74.0 % at the
four points of that row.

## Self-test

`rtl/sram16x16_bist.sv` is a synthesizable March C- self-test that you place
beside the macro and clock from the chip. While test is low, the user's
addr, bit_in, wr and rd pass through it to the macro and the macro's
bit_out passes back. While test is high, a rising start runs March C- (up
w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; down r0) over the 16
words, on a solid background and then on a checkerboard, and done rises
after 1120 clock periods with fail, fail_addr and fail_bit (the first
failing read's word and lowest bit). The datasheets give its ports, the
sequence and its clocks.

| Mode | Clock | Strobes | Sample |
|---|---|---|---|
| full speed, 1.08 to 1.32 V | 5 ns | wr one period, rd two, address and data set a period ahead and held a period after | one period before rd falls |
| low power, 0.95 to 1.05 V | 10 ns | the same | the same |

Every macro input passes through one sg13g2_mux2_1, instantiated in the RTL,
and every bit of bit_out through one sg13g2_buf_1, so the user's paths
differ only by wire and the macro's 0 ns address setup holds at the user's
pins up to the paths' spread, which the datasheets give.

Two command benches of its own configuration, `signoff/bist.toml`, judge
it, each with no process corner of the macro's:

| Bench | What it does | Rows |
|---|---|---|
| bist (`benches/bist.tcl`) | runs the self-test in Icarus around the timed model at its slowest committed parameter set (low_ss_m40), at both clocks, on a clean model and on four copies with a planted memory fault (`benches/bist/faults/`: a bit stuck at one, a bit stuck at zero, a write to one word that inverts a bit of another, an address that also writes a second word), each against its first failing address and bit worked out by hand; a monitor checks every sample and the sequence at the macro's pins; a reset test checks every output after reset in both modes; user-mode writes and reads move addr, bit_in and wr at one instant | bist_verdicts, bist_samples, bist_sequence, bist_reset, bist_user |
| flow (`benches/flow.tcl`) | takes the block through the kit's stock OpenROAD flow (`flow/bist/`, CORNERS = slow fast, 5 % derate, 5 ns clock), times the routed design at the slow and the fast Liberty alone, measures every cell type of the routed netlist in ngspice at ss, 0.95 V, -40 C against the Liberty's slow corner, and times the design at the slow Liberty with the 10 ns clock and that cell derate | flow_routing, flow_slack_slow_setup, _hold, flow_slack_fast_setup, _hold, flow_slack_low_setup, _hold, flow_pass_cells |

The planted logic slip `bist_compare_drops_bit`
(`tests/faults/bist_compare_drops_bit.patch`) declares the compare one bit
short, so the bit-15 stuck-at-zero fault passes, and bist_verdicts catches
it. No planted memory fault is missed, so the bench's list of misses is
empty.

Once, outside CI, `make sim-march` replays at the whole macro's pins the
sequence that an Icarus run of the self-test records
(`benches/march/record.sv`, written into `benches/march_full.sp` and
`benches/march_low.sp` by `benches/gen/march.tcl`), at tt with the 5 ns clock
and at ss, 0.95 V, -40 C with the 10 ns clock, on the models
configuration's netlist with every drawn leaf extracted. On commit c68e618
both runs read all 16 bits right in each of their 160 reads (7810 s and 9317 s
of ngspice, one thread each, 2 h 35 min in all); the runs and their levels
are in `doc/crossings.md`.

## What the checks cover

The macro and its self-test contain no feedback amplifier and no
self-biased block. The read
path is static CMOS with keepers, and every bias point is a supply rail, so
the stability and start-up checks of the specification do not apply. It
uses no kit resistors or capacitors either, so the crossing of passives
against transistors does not apply. The crossings that do apply (slow and
cold, fast and hot at low supply, slow at high supply) are run once outside
CI and recorded in `doc/crossings.md`.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice
45, Magic 8.3, Icarus Verilog 13 (for the model), Tcl 8.6 with tcllib,
netpbm (for the layout plot), gnuplot (Debian package gnuplot-nox, for the
bench plots), patch, OpenROAD, Yosys and KLayout with the kit's stock
OpenROAD flow under `$FLOW_HOME` (default `/opt/orfs/flow`, for the
self-test) and `signoff`, the project's sign-off tool, which must be installed on the
machine. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

```
make sim-short  # writes and reads four words at typical, about 3 minutes on one core
make sim        # writes and reads the checkerboard at typical, about 14 minutes on one core
make test       # what CI runs: Tcl tests, rebuilt views, every drawn block, own rule check, every sign-off configuration, pending list
```

`make sim` and `make sim-short` print each check of the function deck as
ngspice's output reaches it, and end with function.errors. `make sim`
simulates the whole macro through 32 writes and 32 reads; CI runs it at five
corners. `make test` prints `N passed, N failed` for the Tcl tests, draws
every block and the macro (`make layout`), and then runs three lanes side by
side: `signoff run signoff/sram16x16.toml` (the models configuration) on 8
cores, `signoff run signoff/macro.toml` (the whole macro) on 2, and the
project's own LU.b and wide-metal check (`make rules`) followed by the six
leaf configurations (`signoff/column.toml`, `rowdec.toml`, `write_drv.toml`,
`addr_buf.toml`, `strobe_rd.toml`, `strobe_wr.toml`) and the self-test's
`signoff/bist.toml` on 1. It prints each lane's log once all have ended,
and then the pending list. On 8 cores it took 26 min 6 s in the run named
under Results; on 2 cores expect about three times that. Before the
self-test had its own configuration, runs took from 23 min 22 s to 25 min
55 s without it, 26 min 2 s with its benches and fault in the models
configuration while two more ngspice runs shared the machine, and 32 min
44 s (commit ea34d97) with them there on a quiet machine whose function
bench ran as slowly as in the run under Results (1053 s at tt): its third
planted fault cut each fault's run to 2 of the 8 jobs (`-j 2`), so the
four ss points of model_agreement_slow that columns_rd_n_on_rd_i reruns
took 528 s, and the flow bench, queued last, ended the spec stage. In the
run under Results the models configuration's faults took 240 s.

Other targets are `make sizes` (regenerate `ip/sizes.spi`), `make netlist`
(the decoder and the top level), `make benches` (the whole-macro decks),
`make leaves` (the six drawn leaves), `make layout` (the leaves and the
macro), `make rules`, `make plots` and `make datasheets` (below), `make
signoff`, `make sweep` (the wwl driver size sweep), `make model` (the 18
parameter sets of the timed model, 5 minutes on 8 cores), `make bist` and
`make flow` (the self-test's two benches alone, under a minute and about 3
minutes on 2 cores), `make march` (the March C- decks) and `make sim-march`
(both March C- runs on the transistors at once, on one core each).

`make datasheets` writes `doc/datasheet_full.md` and `doc/datasheet_low.md`
through `doc/datasheet.tcl` from `doc/datasheet.md.in`, the committed
parameter sets in `model/params/` and the sign-off results in
`doc/results/`. Those are verbatim copies of the two `spec/values.csv` files
of a CI run, with the run's commit, date and wall time in
`doc/results/README.md`. `make test` rebuilds both datasheets under
`build/doc/`, and the sign-off fails if a committed datasheet differs from
its rebuild. After a change that moves a figure, copy the new values into
`doc/results/`, record the run there, and run `make datasheets`.

`make plots` runs the read bench at ss, tt and ff in both supply ranges at
-40, 25 and 105 C, and `benches/butterfly.sp` at tt, 0.95 V for the nominal
cell and 40 samples, all calls at once on one core each under
`build/plots/`. It then draws `doc/read_access_temperature.png`,
`doc/hold_butterfly.png`, `doc/column.png` and `doc/sram16x16.png`; the
bench runs took 8 minutes on 8 cores when last timed, before the macro's
plot was added, and the macro's plot takes about 30 s more. `make plot-draw` redraws them from `build/plots/` without
simulating.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written subcircuit per block; `sizes.spi` is generated by `sizing/gen_sizes.tcl`, and `decoder.spi`, `sram16x16.spi` and `wires.spi` (the top level's wire estimates, from the floorplan's lengths) by `ip/gen/sram16x16.tcl` |
| layout/ | one Magic Tcl script per drawn block from the kit's sg13_lv generators (`column.tcl`, `rowdec.tcl`, `write_drv.tcl`, `addr_buf.tcl`, `strobe_rd.tcl`, `strobe_wr.tcl`), with the shared helpers `draw.tcl` and `buffer.tcl`; `floorplan.tcl` and `sram16x16.tcl` assemble the macro and write its LEF; `rules.tcl` and `plot.tcl` read the GDS |
| lib/ | the one reader of each shared input: device sizes and netlists (`netlist.tcl`), sign-off values (`values.tcl`), files (`files.tcl`) |
| sizing/ | logical-effort library, capacitance deck and size generator |
| benches/ | signoff decks; `function`, `short`, `onehot`, `read`, `write`, `leakage`, `energy`, `energy_split`, `macro_read` and `macro_energy` are generated by `benches/gen/benches.tcl`, `margins.sp`, `butterfly.sp`, `column.sp`, `keeper.sp` and the leaf benches (`rowdec.sp`, `write_drv.sp`, `addr_buf.sp`, `strobe_rd.sp`, `strobe_wr.sp`) are hand-written, `march_full` and `march_low` are generated by `benches/gen/march.tcl` from a run of `benches/march/record.sv`, `sweep.tcl`, `model.tcl`, `bist.tcl` and `flow.tcl` are command benches, `patterns.sv` is the model's pattern testbench, and `plots.tcl` draws the plots of `make plots` |
| benches/bist/ | the self-test's Icarus testbenches (`march_tb.sv`, `reset_tb.sv`, `user_tb.sv`) and the planted memory faults that the bist bench applies to copies of the model (`faults/`) |
| benches/blocks/ | block benches run by hand outside CI |
| rtl/ | the March C- self-test, `sram16x16_bist.sv` |
| flow/bist/ | the self-test's configuration and constraints for the kit's stock OpenROAD flow, and the flow's hook scripts |
| model/ | the timed model, its parameter sets (generated by `make model` through `model/params.tcl`) |
| signoff/ | the sign-off configurations (the models configuration `sram16x16.toml`, the whole macro `macro.toml`, one per drawn leaf and the self-test's `bist.toml`), the locked limits and the pending list |
| tests/ | Tcl tests; `tclsh tests/all.tcl` runs them all |
| doc/ | datasheets (generated by `doc/datasheet.tcl`), design review table, design failures, periphery budgets, crossings and the plots |
| doc/results/ | the sign-off values that the datasheets quote, copied from a CI run |
