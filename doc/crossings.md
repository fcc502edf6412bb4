# Specification crossings

The sign-off corners judge each row at the supply and temperature that the
specification names for it. The macro must also work where the two supply
ranges meet the process and temperature extremes, so each block's shortest
bench was run once at three crossings:

| Crossing | Process | Supply | Temperature |
|---|---|---|---|
| (a) slow and cold | ss | 0.95 V | -40 C |
| (b) fast and hot at low supply | ff | 0.95 V | 105 C |
| (c) slow and cold at high supply | ss | 1.32 V | -40 C |

These runs are made once, by hand, outside CI. They were run on commit
c927120, and the keeper bench with the `benches/keeper.sp` and the `keeper`
entry of `signoff/column.toml` that are committed with this document. Every
bench that contains the column simulates its extraction from
`build/layout/column.mag` (capacitance only, after `make layout`), and every
other block is simulated from its schematic. The bit cell margins are taken
on the schematic bit cell. Runs are left under `build/crossings/`, one folder
for each command.

After these runs the write driver's second and third delay stages were
drawn 0.18 um long (see `doc/failures.md`). The write bench at (a), (b) and
(c) and the leakage bench at (b) were run again on commit 2312e0b with the
same commands, and gave the same write times to the picosecond and 1857 nA
in place of 1856 nA.

The macro has no kit passives, so there is no crossing of passives against
transistors.

## How a crossing is judged

A crossing that is one of a row's own points is judged against that row. A
crossing outside every row's corners is judged against the limit of the
nearest row, and the table names that row with "nearest". Rows that draw
mismatch are run with their own samples: 10 fixed-seed samples for the column,
and 40 for the bit cell margins, where the row's figure is mean - 3 sigma.

Note that `signoff sim` with `--at` moves every row of a bench to that point,
so its printout judges rows such as read_access_full at 0.95 V. Read the
result column below, not the printout, for the row that applies.

## Low keeper hold

While rd is low, the read buffer's low keeper (xkn, 0.15 x 1.0 um) alone holds
rbl low. Each cell's transmission gate is then off, and a cell that stores a
one has its read node rq high and leaks into rbl. The keeper bench
(`benches/keeper.sp`) stores a one in all 16 cells of the drawn column and
holds the macro idle for 1 us. It then reads row 0, drops rd (read-off
against 16 leaking cells), writes a zero into row 1, reads row 0 again and
moves the address to row 1 with rd high. Row lines and rd come from the
project's decoder and strobe buffer, fed by the kit's sg13g2_buf_2.

| Figure | Meaning |
|---|---|
| keeper.rbl_max_mv | highest rbl from 0 to 1000 ns |
| keeper.trip_mv | trip point of a copy of read_buf, from an input ramp over the idle |
| keeper.margin_mv | trip_mv - rbl_max_mv |
| keeper.read_one_ns | rwl0 rising to bit_out rising, at 50 % |
| keeper.read_off_ns | rd falling at 50 % to bit_out below 10 % of vdd |
| keeper.read_zero_ns | rwl1 rising to bit_out falling, at 50 % |
| keeper.errors | wrong bit_out levels at the end of the five steps |

The trip point copy draws its own mismatch, so its trip point can differ from
the column's own by a few mV. That is small beside a margin near 480 mV. The
bench is listed in `signoff/column.toml` without a row, so `signoff run`
notes it as not run and still ends in `SIGNOFF PASS`. `tests/keeper.test`
feeds known waveforms to its measures.

The transient allows a 1 ns step, so the idle costs little. The read figures
agree within 5 ps with a 0.1 ns step. With the 20 ps step of the other
benches, the run stopped at the first rd fall with "Timestep too small".

## Results

| Block | Bench | Crossing | Figure | Result | Command |
|---|---|---|---|---|---|
| column | column_read | (a) | delay_ns 1.850 (worst of 10, sample 9; 1.682 to 1.850) | met, column_read_delay at most 2.25 ns (its own point) | `signoff sim signoff/column.toml column_read -j 2 --corner ss --at vdd=0.95 --at temp=-40 --samples 10 --out build/crossings/column_a` |
| column | column_read | (b) | delay_ns 0.961 (worst of 10, sample 2; 0.866 to 0.961) | met, nearest column_read_delay, at most 2.25 ns | `signoff sim signoff/column.toml column_read -j 2 --corner ff --at vdd=0.95 --at temp=105 --samples 10 --out build/crossings/column_b` |
| column | column_read | (c) | delay_ns 0.653 (worst of 10, sample 9; 0.602 to 0.653) | met, nearest column_read_delay, at most 2.25 ns | `signoff sim signoff/column.toml column_read -j 2 --corner ss --at vdd=1.32 --at temp=-40 --samples 10 --out build/crossings/column_c` |
| column | keeper | (b) | rbl_max_mv 1.08, trip_mv 483.4 to 514.4, margin_mv 482.4 (worst of 10); read_one_ns 0.930, read_off_ns 1.585, read_zero_ns 0.576 (worst of 10); errors 0 in every sample | held, no row | `signoff sim signoff/column.toml keeper -j 2 --corner ff --at vdd=0.95 --at temp=105 --samples 10 --out build/crossings/keeper_b` |
| decoder | onehot | (a) | errors 0 | met, nearest decoder_one_hot, at most 0 | `signoff sim signoff/sram16x16.toml onehot --corner ss --at vdd=0.95 --at temp=-40 --out build/crossings/onehot_a` |
| decoder | onehot | (b) | errors 0 | met, nearest decoder_one_hot, at most 0 | `signoff sim signoff/sram16x16.toml onehot --corner ff --at vdd=0.95 --at temp=105 --out build/crossings/onehot_b` |
| decoder | onehot | (c) | errors 0 | met, nearest decoder_one_hot, at most 0 | `signoff sim signoff/sram16x16.toml onehot --corner ss --at vdd=1.32 --at temp=-40 --out build/crossings/onehot_c` |
| bit cell | margins | (a) | hold_snm_mv 415.3, write_margin_mv 203.7 (mean - 3 sigma of 40) | met, hold_snm at least 120 mV and write_margin at least 60 mV (their own point) | `signoff sim signoff/sram16x16.toml margins -j 2 --corner ss --at vdd=0.95 --at temp=-40 --out build/crossings/margins_a` |
| bit cell | margins | (b) | hold_snm_mv 315.0, write_margin_mv 369.1 (mean - 3 sigma of 40) | met, hold_snm and write_margin (their own point) | `signoff sim signoff/sram16x16.toml margins -j 2 --corner ff --at vdd=0.95 --at temp=105 --out build/crossings/margins_b` |
| bit cell | margins | (c) | hold_snm_mv 533.1, write_margin_mv 444.8 (mean - 3 sigma of 40) | met, nearest hold_snm and write_margin (0.95 V) | `signoff sim signoff/sram16x16.toml margins -j 2 --corner ss --at vdd=1.32 --at temp=-40 --out build/crossings/margins_c` |
| read path | read | (a) | access_ns 2.93, read_off_ns 3.04, overlap_ps 247, dip_pct 0.0017, wrong_bits 0 | met, read_access_low at most 14 ns (its own point) | `signoff sim signoff/sram16x16.toml read -j 1 --corner ss --at vdd=0.95 --at temp=-40 --out build/crossings/read_a` |
| read path | read | (b) | access_ns 1.64, read_off_ns 1.90, overlap_ps 89, dip_pct 0.0033, wrong_bits 0 | met, nearest read_access_low, at most 14 ns | `signoff sim signoff/sram16x16.toml read -j 1 --corner ff --at vdd=0.95 --at temp=105 --out build/crossings/read_b` |
| read path | read | (c) | access_ns 1.07, read_off_ns 1.17, overlap_ps 125, dip_pct 0.0016, wrong_bits 0 | met, nearest read_access_full, at most 4.0 ns | `signoff sim signoff/sram16x16.toml read -j 1 --corner ss --at vdd=1.32 --at temp=-40 --out build/crossings/read_c` |
| write path | write | (a) | write_ns 1.65 | met, nearest write_time, at most 2.0 ns | `signoff sim signoff/sram16x16.toml write -j 1 --corner ss --at vdd=0.95 --at temp=-40 --out build/crossings/write_a` |
| write path | write | (b) | write_ns 0.95 | met, nearest write_time, at most 2.0 ns | `signoff sim signoff/sram16x16.toml write -j 1 --corner ff --at vdd=0.95 --at temp=105 --out build/crossings/write_b` |
| write path | write | (c) | write_ns 0.62 | met, nearest write_time, at most 2.0 ns | `signoff sim signoff/sram16x16.toml write -j 1 --corner ss --at vdd=1.32 --at temp=-40 --out build/crossings/write_c` |
| whole macro | leakage | (b) | idd_na 1856 | **missed**, nearest standby_leakage_hot (stretch), at most 1000 nA | `signoff sim signoff/sram16x16.toml leakage -j 1 --corner ff --at vdd=0.95 --at temp=105 --out build/crossings/leakage_b` |

The function bench takes about 10 minutes a point and was not run at the
crossings. The energy and sweep benches were not run either.

## Misses

- **Hot standby current at the low supply.** At (b) the macro draws 1856 nA
  with the extracted column, against 1000 nA for the stretch row
  standby_leakage_hot, which is set at ff, 1.0 V, 105 C. The row is already
  missed at its own point and listed in `signoff/pending`, and the crossing
  adds no new cause. The run is in `build/crossings/leakage_b`. Note that the
  printout of that run also judges standby_leakage (at most 100 nA), whose
  own point is tt, 1.0 V, 25 C.

## Drawn periphery leaves

Each drawn periphery leaf has its own configuration of kind analog, whose
bench simulates the leaf's extraction (capacitance only) with its loads.
Each bench was run once at the three crossings, on commit 8443fa3 after
`make leaves`, with the commands below. Every crossing outside the row's
own point is judged against that row, as the nearest. Runs are left under
`build/crossings/`.

| Block | Bench | Crossing | Figure | Result | Command |
|---|---|---|---|---|---|
| rowdec | rowdec | (a) | delay_ns 0.975, wwl_ns 0.976, rd_pmos_lead_ps 109 | met, rowdec_rwl_delay at most 1.00 ns (its own point) | `signoff sim signoff/rowdec.toml rowdec --corner ss --at vdd=0.95 --at temp=-40 --out build/crossings/rowdec_a` |
| rowdec | rowdec | (b) | delay_ns 0.570, wwl_ns 0.595, rd_pmos_lead_ps 145 | met, nearest rowdec_rwl_delay | `signoff sim signoff/rowdec.toml rowdec --corner ff --at vdd=0.95 --at temp=105 --out build/crossings/rowdec_b` |
| rowdec | rowdec | (c) | delay_ns 0.368, wwl_ns 0.378, rd_pmos_lead_ps 64 | met, nearest rowdec_rwl_delay | `signoff sim signoff/rowdec.toml rowdec --corner ss --at vdd=1.32 --at temp=-40 --out build/crossings/rowdec_c` |
| write_drv | write_drv | (a) | delay_min_ps 1468, delay_max_ps 1702 | met, nearest write_drv_data_hold, at least 345 ps | `signoff sim signoff/write_drv.toml write_drv --corner ss --at vdd=0.95 --at temp=-40 --out build/crossings/write_drv_a` |
| write_drv | write_drv | (b) | delay_min_ps 816, delay_max_ps 972 | met, nearest write_drv_data_hold | `signoff sim signoff/write_drv.toml write_drv --corner ff --at vdd=0.95 --at temp=105 --out build/crossings/write_drv_b` |
| write_drv | write_drv | (c) | delay_min_ps 590, delay_max_ps 687 | met, nearest write_drv_data_hold | `signoff sim signoff/write_drv.toml write_drv --corner ss --at vdd=1.32 --at temp=-40 --out build/crossings/write_drv_c` |
| addr_buf | addr_buf | (a) | delay_ps 218 | met, addr_buf_delay at most 500 ps (its own point) | `signoff sim signoff/addr_buf.toml addr_buf --corner ss --at vdd=0.95 --at temp=-40 --out build/crossings/addr_buf_a` |
| addr_buf | addr_buf | (b) | delay_ps 112 | met, nearest addr_buf_delay | `signoff sim signoff/addr_buf.toml addr_buf --corner ff --at vdd=0.95 --at temp=105 --out build/crossings/addr_buf_b` |
| addr_buf | addr_buf | (c) | delay_ps 86 | met, nearest addr_buf_delay | `signoff sim signoff/addr_buf.toml addr_buf --corner ss --at vdd=1.32 --at temp=-40 --out build/crossings/addr_buf_c` |
| strobe_rd | strobe_rd | (a) | delay_ps 372, rd_n_ps 183 | met, strobe_rd_delay at most 450 ps (its own point) | `signoff sim signoff/strobe_rd.toml strobe_rd --corner ss --at vdd=0.95 --at temp=-40 --out build/crossings/strobe_rd_a` |
| strobe_rd | strobe_rd | (b) | delay_ps 212, rd_n_ps 94 | met, nearest strobe_rd_delay | `signoff sim signoff/strobe_rd.toml strobe_rd --corner ff --at vdd=0.95 --at temp=105 --out build/crossings/strobe_rd_b` |
| strobe_rd | strobe_rd | (c) | delay_ps 151, rd_n_ps 72 | met, nearest strobe_rd_delay | `signoff sim signoff/strobe_rd.toml strobe_rd --corner ss --at vdd=1.32 --at temp=-40 --out build/crossings/strobe_rd_c` |
| strobe_wr | strobe_wr | (a) | fall_ps 166, rise_ps 330 | met, strobe_wr_fall at most 250 ps (its own point) | `signoff sim signoff/strobe_wr.toml strobe_wr --corner ss --at vdd=0.95 --at temp=-40 --out build/crossings/strobe_wr_a` |
| strobe_wr | strobe_wr | (b) | fall_ps 85, rise_ps 216 | met, nearest strobe_wr_fall | `signoff sim signoff/strobe_wr.toml strobe_wr --corner ff --at vdd=0.95 --at temp=105 --out build/crossings/strobe_wr_b` |
| strobe_wr | strobe_wr | (c) | fall_ps 65, rise_ps 146 | met, nearest strobe_wr_fall | `signoff sim signoff/strobe_wr.toml strobe_wr --corner ss --at vdd=1.32 --at temp=-40 --out build/crossings/strobe_wr_c` |

The write driver's data delay is least at its own point, ff, 1.32 V, 105 C,
which no crossing reaches, so its lower limit is the one these runs judge
least. The whole macro's read bench (signoff/macro.toml) was not run at the
crossings.

## March C- on the transistors

The self-test's March C- was run once on the whole macro, outside CI, with
`make sim-march` on commit c68e618 after `make layout`. The target replays at
the macro's pins the sequence that an Icarus run of `rtl/sram16x16_bist.sv`
records (`benches/march/record.sv`, written into `benches/march_full.sp` and
`benches/march_low.sp` by `benches/gen/march.tcl`): 1120 clock periods, both
backgrounds, 160 reads and 160 writes. The netlist is the models
configuration's, with every drawn leaf taken from its extraction
(capacitance only) and the top-level wires of `ip/wires.spi`; the inputs are
driven through the kit's sg13g2_buf_2 from its schematic. Each input moves
by the self-test's strobe budget after its clock edge, and each of the 16
bit_out pins is read at the time the self-test's constraints give the macro
(the strobe budget plus the read access after the edge that raised rd). A
bit is wrong when a 0 reads above 0.2 vdd or a 1 below 0.8 vdd. The two runs
shared the machine, one ngspice thread each, and their folders are
`build/sim/march_full` and `build/sim/march_low`.

| Run | Point | Clock | Input delay, bit_out check | Wrong bits | Worst level read | ngspice time |
|---|---|---|---|---|---|---|
| march_full | tt, 1.2 V, 25 C | 5 ns | 0.7 ns, 2.09 ns before the sampling edge | 0 of 2560 (160 reads) | 0: 0.0000 V, 1: 1.2000 V | 7810 s |
| march_low | ss, 0.95 V, -40 C | 10 ns | 1.4 ns, 5.19 ns before the sampling edge | 0 of 2560 (160 reads) | 0: 0.0000 V, 1: 0.9482 V | 9317 s |

Both runs pass: the figure `errors` is 0 and `reads` is 160 in each
`run.log`. The worst levels were read from the `f` measures of each
`run.log`, against the expected value that each deck's `e` measure tests.
The target took 9329 s (2 h 35 min) from start to end. Earlier decks with a
1 ns largest step stopped with a timestep too small (see
`doc/failures.md`); these runs used the 200 ps step with reltol=1e-4. The
self-test's logic itself is not on the transistors here: its sequence comes
from the Icarus run, and its compare and timing are judged by the bist
bench and the flow.

## Least wr pulse

`benches/pulse.tcl` writes four words of the whole extracted macro
(`signoff/macro.toml`) with wr pulses of exactly the committed parameter
set's least wr pulses: ones over zeros and zeros over ones, with the
address set 1 ns ahead of wr (T_WR_MIN) and with the address moving with wr
(the address-with-wr figure), and counts the wrong bits of all 256 cells 3
ns after the last write. Its rows hold tt and ss, 1.08 V at both
temperature ends, and it was run once more at crossing (a), ss, 0.95 V,
-40 C, with `signoff sim signoff/macro.toml pulse --corner ss --at vdd=0.95
--at temp=-40 -j 1`. On commit a2f1c62 the figures were the sums of
long-pulse delays; on commit 96582d6 they come from the bisection of
`make model`.

| Point | Commit | Address set ahead | Address with wr | Wrong bits |
|---|---|---|---|---|
| tt, 1.2 V, 25 C | a2f1c62 | 0.3735 ns | 0.4340 ns | 64 of 64 written, no other |
| ss, 1.08 V, -40 C | a2f1c62 | 0.5339 ns | 0.6340 ns | 64 of 64 written, no other |
| ss, 1.08 V, 105 C | a2f1c62 | 0.5730 ns | 0.6752 ns | 64 of 64 written, no other |
| (a) ss, 0.95 V, -40 C | a2f1c62 | 0.7837 ns | 0.9627 ns | 64 of 64 written, no other |
| tt, 1.2 V, 25 C | 96582d6 | 0.5827 ns | 0.6331 ns | 0 |
| ss, 1.08 V, -40 C | 96582d6 | 0.8546 ns | 0.9338 ns | 0 |
| ss, 1.08 V, 105 C | 96582d6 | 0.9017 ns | 0.9828 ns | 0 |
| (a) ss, 0.95 V, -40 C | 96582d6 | 1.2798 ns | 1.4230 ns | 0 |

Each pin pulse of the second runs lay within 1 % of its figure (at (a),
1.2798 and 1.4229 to 1.4231 ns). The point (a) is outside both rows, and
its run on commit 96582d6 is the one record of it.
