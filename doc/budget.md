# Periphery timing and idle budgets

Each row of sram16x16 has its own complement read word line, rwl_b, which opens the PMOS half of the cell's read transmission gate. Because rbl rests low, a read of a one waits for that PMOS. rwl_b is driven by its own nand2 on sel and rd_i, in parallel with rwl, so it falls before rwl rises. In the earlier design (commit 81ee4d4) rwl_b was inverted from rwl and fell 0.15 ns (tt) to 0.24 ns (ss) after it. The write driver also has a complement branch with its own first stage, which brings the wbl_b path's stage effort from 6.94 down to 4.52.

This document gives the block figures of the periphery before and after these changes, and the stage budgets of the read and write paths at ss, 1.08 V, -40 C. Every figure comes from the schematic periphery (ip/addr_buf.spi, ip/rowdec.spi, ip/decoder.spi, ip/strobe_buf.spi, ip/write_drv.spi, ip/sizes.spi) driving the drawn column's extraction (build/extracted/column.spice), run by hand in ngspice-45.

## Block testbenches

| Testbench | Content | Prints |
|---|---|---|
| benches/blocks/read_path.sp | address and strobe buffers, all 16 row decoders, one extracted column, the other 15 columns as row loads | rd and address to rwl, rwl_b, rbl and bit_out, pmos_lead_ps, overlap_ps, read_off_ps, stage delays |
| benches/blocks/periph_timing.sp | the same decoder and loads, the write driver on one extracted column | write stage delays, cell flips, word-line glitches, data_hold_ratio |
| benches/blocks/periph_idle.sp | each periphery block idle on its own supply | periphery_na, the idle current of the macro's periphery |

The row loads stand in for the other 15 columns. Each carries the gates of 15 cells (two 0.3 um access NMOS on wwl, a 0.3 um gate NMOS on rwl, a 0.45 x 0.30 um gate PMOS on rwl_b) and 15 times the column's extracted wire on each row line (wwl 2.40 fF, rwl 1.99 fF, rwl_b 1.05 fF). rd_n carries 15 read-buffer pins, 15 x 1.27 fF of wire and the 1.50 fF feed of the top level. The extracted column brings its own rbl (11.8 fF), wbl (9.0 fF) and wbl_b (18.0 fF).

### Running them

The decks include the extracted column, so draw and extract it first:

```
make layout
signoff extract signoff/column.toml column
```

Each deck reads its corner from a file corner.spi in the folder that you run it from, next to the kit's start-up file. For ss, 1.08 V, -40 C:

```
mkdir -p build/blocks/after/ss && cd build/blocks/after/ss
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && echo 'set num_threads=1' >> .spiceinit
printf '.lib cornerMOSlv.lib mos_ss\n.temp -40\n.param vdd=1.08\n' > corner.spi
PDK=ihp-sg13g2 ngspice -b ../../../../benches/blocks/read_path.sp > read_path.log
```

Each read_path.sp or periph_timing.sp run takes about 40 s on one thread. A missing corner.spi or column.spice stops ngspice with an error.

To run the earlier design, copy ip/, benches/blocks/ and build/extracted/ into one folder, keeping their relative paths, and replace the three files that belong to 81ee4d4:

```
for file in sizes rowdec write_drv; do git show 81ee4d4:ip/$file.spi > TREE/ip/$file.spi; done
```

Then run TREE/benches/blocks/*.sp the same way. Both designs then share the current bit cell (read PMOS and gate PMOS 0.30 um long), the extracted column and the decoder wires, and only the periphery differs.

## Read word line

A read of a one under a high rd is the slow read. The address moves from word 10 to word 5 (every bit toggles), row 5 holds the column's only one, and times count from the last address bit at 50 %. The lead is rwl rising minus rwl_b falling, so a positive lead means the PMOS opens first. The overlap counts the time both rows' gates are open, where a gate is open while rwl is above vdd/2 or rwl_b below it, and a negative overlap is a gap.

| Figure | Corner | Before | After | Source |
|---|---|---|---|---|
| address to rbl, ps | ss, 1.08 V, -40 C | 1393 | 1325 | read_path.sp, addr_to_rbl_ps |
| address to bit_out, ps | ss, 1.08 V, -40 C | 1943 | 1875 | read_path.sp, addr_to_bit_out_ps |
| rd to rbl, ps | ss, 1.08 V, -40 C | 1228 | 1119 | read_path.sp, rd_to_rbl_ps |
| rwl_b lead on an address change, ps | ss, 1.08 V, -40 C | -231 | 180 | read_path.sp, pmos_lead_ps |
| rwl_b lead on rd rising, ps | ss, 1.08 V, -40 C | -240 | 174 | read_path.sp, rd_pmos_lead_ps |
| overlap of old and new row, ps | ss, 1.08 V, -40 C | 45 | -74 | read_path.sp, overlap_ps |
| address to rbl, ps | tt, 1.2 V, 25 C | 923 | 905 | read_path.sp, addr_to_rbl_ps |
| address to bit_out, ps | tt, 1.2 V, 25 C | 1207 | 1189 | read_path.sp, addr_to_bit_out_ps |
| rd to rbl, ps | tt, 1.2 V, 25 C | 830 | 768 | read_path.sp, rd_to_rbl_ps |
| rwl_b lead on an address change, ps | tt, 1.2 V, 25 C | -152 | 128 | read_path.sp, pmos_lead_ps |
| rwl_b lead on rd rising, ps | tt, 1.2 V, 25 C | -155 | 124 | read_path.sp, rd_pmos_lead_ps |
| overlap of old and new row, ps | tt, 1.2 V, 25 C | 17 | -58 | read_path.sp, overlap_ps |

The PMOS now opens first, and rwl to rbl drops from 746 to 557 ps at ss. Most of that gain is spent in the decoder, because sel now drives the rwl_b gate as well as the two nand2 gates (38 fF in place of 6 fF), and the last address line to rwl grows from 523 to 645 ps. The read of a one from the address gains 68 ps at ss and 18 ps at tt, and the read from rd gains 109 ps to rbl at ss. The old row's gate now closes before the new row's opens, where the earlier design had both open for 45 ps.

## Idle current

periph_idle.sp sums four address buffers, 15 deselected and one selected row decoder, both strobe buffers and 16 write drivers, with rd and wr low.

| Figure | Corner | Before | After | Source |
|---|---|---|---|---|
| periphery idle current, nA | tt, 1.0 V, 25 C | 5.29 | 7.39 | periph_idle.sp, periphery_na |
| periphery idle current, nA | ff, 1.0 V, 105 C | 598 | 719 | periph_idle.sp, periphery_na |

At ff, 105 C the 121 nA increase is 77 nA from the write drivers' complement branch, 30 nA from the row decoders' rwl_b gates and larger drivers, 10 nA from the larger rd strobe buffer and 4 nA from the address buffers. At tt the periphery stays well inside its 30 nA share of the standby budget. At ff, 105 C it takes 72 % of the 1 uA stretch limit on its own.

## Read budget

The stages follow the address path, which is the slower of the two read paths. Each stage ends where the next begins, so the stages add up to address to bit_out. The address buffer ends at the last of row 5's four address lines to rise, decode and rwl end at rwl, and the cell stage ends at rbl. All figures are at ss, 1.08 V, -40 C from read_path.sp.

| Stage | Plan, ns | Measured before, ns | Measured after, ns | Corner | Source | Budget, ns |
|---|---|---|---|---|---|---|
| address buffer | 0.30 | 0.124 | 0.123 | ss, 1.08 V, -40 C | read_path.sp, addr_buf_ps | 0.30 |
| decode and rwl | 0.45 | 0.523 | 0.645 | ss, 1.08 V, -40 C | read_path.sp, line_to_rwl_ps | 0.65 |
| cell to rbl | 0.45 | 0.746 | 0.557 | ss, 1.08 V, -40 C | read_path.sp, rwl_to_rbl_ps | 0.60 |
| read_buf and output | 0.30 | 0.550 | 0.550 | ss, 1.08 V, -40 C | read_path.sp, rbl_to_bit_out_ps | 0.55 |
| address to bit_out | 1.50 | 1.943 | 1.875 | ss, 1.08 V, -40 C | read_path.sp, addr_to_bit_out_ps | 2.10 |

The read from rd rising takes the strobe path instead. It is shorter, at 1.668 ns after (1.777 ns before).

| Stage | Plan, ns | Measured before, ns | Measured after, ns | Corner | Source |
|---|---|---|---|---|---|
| strobe buffer (rd to rd_i) | 0.30 | 0.190 | 0.252 | ss, 1.08 V, -40 C | read_path.sp, rd_strobe_ps |
| word-line gate (rd_i to rwl) | 0.45 | 0.281 | 0.287 | ss, 1.08 V, -40 C | read_path.sp, rd_i_to_rwl_ps |
| cell to rbl | 0.45 | 0.758 | 0.581 | ss, 1.08 V, -40 C | read_path.sp, rd_rwl_to_rbl_ps |
| read_buf and output | 0.30 | 0.549 | 0.549 | ss, 1.08 V, -40 C | read_path.sp, rd_rbl_to_bit_out_ps |

At the hot end (ss, 1.08 V, 105 C) read_path.sp gives 1.926 ns from the address after the change, with the cell stage 73 ps slower and the read buffer 58 ps faster than at -40 C.

Three read stages overrun the plan:

- Decode and rwl take 0.645 ns, because the extracted row wires (rwl 1.99 fF and rwl_b 1.05 fF per column against the planned 0.60 fF) double the word-line loads, and sel now drives the rwl_b gate. The logical-effort sizes put the row select path at a stage effort of 4.86 and the read word path at 5.36, with the number of stages fixed by the polarity.
- The cell takes 0.557 ns to bring rbl to mid-rail, because the read PMOS and the gate PMOS are 0.30 um long to cut the hot idle current, and rbl carries 11.8 fF of extracted wire.
- The read buffer takes 0.550 ns, because rbl rises slowly through those long PMOS (1.41 ns from 10 to 90 %), so the trip inverter takes 388 ps of it (rbl_to_tb_ps) and the output stage 162 ps (tb_to_bit_out_ps).

The budget column keeps the plan where a stage fits and rounds the measured stage up to 50 ps where it overruns, which gives 2.10 ns. It stays far inside the specification's 4.0 ns read access.

## Write budget

The slowest write has addr and wr on the same edge, with one address bit rising, so that address line passes both inverters of its buffer. periph_timing.sp writes a one into row 1 as the address moves from 0 to 1. Write time ends when the cell's q and q_b cross. wr_i rises 224 ps after wr, before sel, so the word line waits for the address path. All figures are at ss, 1.08 V, -40 C from periph_timing.sp.

| Stage | Plan, ns | Measured before, ns | Measured after, ns | Corner | Source | Budget, ns |
|---|---|---|---|---|---|---|
| address buffer (addr to a0) | 0.20 | 0.131 | 0.131 | ss, 1.08 V, -40 C | periph_timing.sp, addr_buf_ps | 0.20 |
| decode (a0 to sel) | 0.25 | 0.237 | 0.330 | ss, 1.08 V, -40 C | periph_timing.sp, decode_ps | 0.35 |
| wwl (sel to wwl) | 0.15 | 0.324 | 0.332 | ss, 1.08 V, -40 C | periph_timing.sp, sel_to_wwl_ps | 0.35 |
| cell flip (wwl to q and q_b crossing) | 0.20 | 0.269 | 0.206 | ss, 1.08 V, -40 C | periph_timing.sp, flip1_ps | 0.25 |
| write time | 0.80 | 0.961 | 0.999 | ss, 1.08 V, -40 C | periph_timing.sp, write_ps | 1.15 |

Three write stages overrun the plan:

- Decode takes 0.330 ns, because sel now carries the rwl_b gate, which raises its load from 6 fF to 38 fF.
- The word line takes 0.332 ns, because wwl carries 52.5 fF with the extracted wire (2.40 fF per column) where the earlier sizing assumed 23.7 fF, at a stage effort of 6.13 over the two stages that its polarity allows.
- The cell flip takes 0.206 ns, because it counts from wwl at 50 % and so includes the rest of the slow wwl edge. The flip falls to 0.175 ns with a 1.59 times wider wwl driver.

The budget column keeps the plan where a stage fits and rounds the measured stage up to 50 ps where it overruns, which gives 1.15 ns. It stays far inside the specification's 2.0 ns write.

### Word-line driver size

The size sweep (benches/sweep.tcl) loads wwl with 16 cells and the extracted 38.4 fF of wire, the load that the sizing uses, and gave:

```
signoff sim signoff/sram16x16.toml sweep --corner tt
sweep.wwl_delay_ratio = 1.0023 (at most 1.05)
```

An earlier copy of the sweep that still carried the 9.6 fF wire estimate printed 1.0756. periph_timing.sp at ss, 1.08 V, -40 C with dec_wwl scaled in ip/sizes.spi (before the delay-stage change below) agrees that the generated size is the optimum:

| dec_wwl scale | sel to wwl, ps | wr_i to wwl (row 8), ps | write time, ps | data_hold_ratio |
|---|---|---|---|---|
| 0.63 | 355 | 365 | 1073 | 1.403 |
| 0.79 | 339 | 351 | 1029 | 1.442 |
| 1.00 | 332 | 345 | 999 | 1.430 |
| 1.26 | 335 | 349 | 984 | 1.376 |
| 1.59 | 346 | 361 | 982 | 1.291 |

The logical-effort size is therefore at its optimum for the word-line delay. A wider driver speeds the cell flip a little and costs data-hold margin.

## Write driver

ip/sizes.spi gives the wbl_b path (complement first stage, predriver, driver) a path effort of 92.2 and a stage effort of 4.52 for a 22.5 fF load, down from 6.94 at 81ee4d4.

A bit_in hold of 0 ns is safe while the data reaches the bit lines well after the word line closes. periph_timing.sp drops wr and switches bit_in on the same edge, in both directions, and prints data_hold_ratio, the least delay from bit_in to wbl or wbl_b at 50 %, over the greater delay from wr to wwl at 10 % of vdd. It must be at least 1.5.

The true path (bit_in to wbl) sets the ratio at every corner. With the split complement branch the ratio stayed between 1.42 and 1.47, so the write driver's second and third delay stages were drawn 0.18 um long. The last column is that design.

| Corner | Before | Split branch | Data path, ps | wwl turn-off, ps | With 0.18 um delay stages | Source |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 25 C | 1.342 | 1.420 | 518 | 308 | 1.672 | periph_timing.sp, data_hold_ratio |
| ss, 1.08 V, -40 C | 1.393 | 1.430 | 758 | 469 | 1.615 | periph_timing.sp, data_hold_ratio |
| ss, 1.08 V, 105 C | 1.390 | 1.467 | 819 | 479 | 1.710 | periph_timing.sp, data_hold_ratio |
| ff, 1.32 V, 105 C | 1.306 | 1.431 | 405 | 229 | 1.743 | periph_timing.sp, data_hold_ratio |
| sf, 0.95 V, -40 C | 1.352 | 1.444 | 859 | 526 | 1.633 | periph_timing.sp, data_hold_ratio |
| fs, 1.05 V, 105 C | 1.370 | 1.449 | 713 | 421 | 1.695 | periph_timing.sp, data_hold_ratio |

The data and wwl columns are those of the final design (bit_in to wbl falling, wr to wwl0 at 10 %). Every corner now holds the 1.5 ratio, and the write time at ss, 1.08 V, -40 C is unchanged at 0.999 ns, because the address path sets it.

## Cycle energy

The energy bench (benches/energy.sp) writes and reads the macro at tt, 1.2 V, 25 C and prints the charge that the supply gives over the cycle as cycle_pj. Two more benches give the same cycle in other forms, and all three are written by benches/gen/benches.tcl:

- benches/energy_split.sp gives each block family its own supply source, in a copy of the top level (sram16x16_split): the 16 columns, the decoder (address buffers and row decoders), both strobe buffers, and the 16 write drivers. It runs in the models configuration, where each drawn leaf is its own extraction and the wires between leaves are the floorplan's estimates in ip/wires.spi.
- benches/macro_energy.sp runs the cycle on the whole macro's flat extraction (signoff/macro.toml), with its top-level wires as drawn.

Each row names the run that gave it.

| Design | columns, pJ | decoder, pJ | strobe buffers, pJ | write drivers, pJ | energy_split cycle, pJ | whole extraction, pJ | Source |
|---|---|---|---|---|---|---|---|
| only the column drawn, schematic periphery | 1.53 | 0.56 | 0.60 | 0.84 | 3.53 | - | a per-family supply split of the energy bench on the macro as it landed before the periphery was drawn; its run log is not kept |
| every leaf drawn, column 5.615 um wide | - | - | - | - | - | 4.348 | macro_energy, signoff sim signoff/macro.toml macro_energy --corner tt |
| column 6.015 um wide, rwl_b nand2 on sel and rd_i | 1.663 | 0.608 | 0.688 | 0.979 | 3.939 | 3.992 | energy_split and macro_energy at tt |
| rwl_b inverter from a unit nor2 of sel_n and rd_n | 1.652 | 0.574 | 0.583 | 0.974 | 3.784 | 3.901 | signoff sim signoff/sram16x16.toml energy_split --corner tt; signoff sim signoff/macro.toml macro_energy --corner tt |

The last row's runs were made on commit 99320f4, where they give the same figures. energy.sp on the models configuration gives 3.784 pJ for the last design, the same as the sum of the split (signoff sim signoff/sram16x16.toml energy --corner tt). The whole extraction takes 0.117 pJ more, the coupling and wire of the top level that the estimates of ip/wires.spi leave out.

rd_i carried 233.55 fF (ip/sizes.spi, read strobe load) while every row's rwl_b nand2 hung on it, and it swings twice in each read. rwl_b is now the output of an inverter driven by a nor2 of sel_n and rd_n, so rd_i carries only the 16 read gates and its bus, 57.20 fF. The nor2 stays at unit drive: sized for its own least delay it loaded the nand4's sel_n enough to take the drawn row decoder over its rwl limit (doc/failures.md). The strobe buffers' share fell from 0.688 to 0.583 pJ and the decoder's from 0.608 to 0.574 pJ.

The whole extraction still sits within 5 % of the specification's 4 pJ (3.901 pJ, 97.5 %). The columns and the write drivers take 69 % of the cycle; the remaining margin is not worked on further here.

Read access at ss, 1.08 V, 105 C, before and after the rd_i cut:

| Design | models configuration, ns | whole extraction, ns | Source |
|---|---|---|---|
| rwl_b nand2 on sel and rd_i | 2.184 | 2.144 | signoff sim signoff/sram16x16.toml read; signoff run signoff/macro.toml |
| rwl_b from a unit nor2 of sel_n and rd_n | 2.210 | 2.185 | the same runs |

The read is 26 to 41 ps slower, because rwl_b now follows rd_n through a unit nor2 and an inverter where it followed rd_i through one nand2. The whole extraction reads in 2.163 ns at -40 C in the CI run of commit 99320f4 (doc/results/macro_values.csv). Both stay far inside the specification's 4.0 ns.

### Row decoder alone

signoff/rowdec.toml holds the drawn row decoder to 1.00 ns from the last address input to rwl at ss, 0.95 V, -40 C. Its extraction gives 0.974 ns there and 0.625 ns at ss, 1.08 V, -40 C, inside the 0.65 ns decode and rwl budget above; the schematic gives 0.932 and 0.605 ns (signoff sim signoff/rowdec.toml rowdec --corner ss, with and without --schematic).
