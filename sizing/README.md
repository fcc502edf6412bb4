# Driver sizing

The scalable inverters and the rwl_b gate of the macro are sized by logical effort from measured capacitances. `caps.sp` measures the gates and loads in ngspice at tt, 1.20 V and 25 C. `gen_sizes.tcl` reads the results, sizes each path and writes the width pairs that the netlists use as global parameters (`dec_wwl_wn` and so on). The method is that of *Implementation of Configurable and Delay-Optimal Static Random-Access Memory Generator* (M. Shilov, Tampere University, 2020), sections 2.3 and 3.2.2: F = GBH, f = F^(1/N), and each stage is sized back from its load by C_in = C_out g / f.

## Running it

```
make sizes
tclsh sizing/gen_sizes.tcl -out build/sizes/sizes.spi
tclsh tests/all.tcl
```

`make sizes` rewrites `ip/sizes.spi`. The generator runs the deck in `build/sizes/caps` (change it with `-run FOLDER`) and needs `PDK_ROOT`. It leaves `caps.log` there, beside the `blocks.spi` that it writes for the deck. You can size from an earlier ngspice log with `-caps FILE`. The output is repeatable byte for byte, because widths are rounded to a 5 nm grid and printed in a fixed format. A missing, failed or unparsable measurement stops the generator with a non-zero exit, and so does a fixed device that cannot be read from its block file. The run takes about 7 s.

The tests size from `tests/cases/sizing/caps_tt.log`, a log of the current deck at tt. When you change the deck or a fixed device, run the generator, copy `build/sizes/caps/caps.log` over that file and derive its three variants again (c_rwl's number garbled, the c_wbl line removed, c_dec_a3 failed). A test checks that the recorded log still gives the committed `ip/sizes.spi`.

## Measurements

Every capacitance is the charge that a ramp source delivers over a full rise and a full fall, divided by twice the swing. The charge is independent of the load on the gate's output, because only the end states count, and it includes the Miller charge of the gate-drain overlap. Pins of the row decoder and the read buffer are measured on the blocks themselves, with stand-in driver sizes that do not affect a pin charge. The rwl_b gate stands in at unit drive. Bit cell ports are measured in the state that inverts the channel under the gate (q low for wwl and rwl, q high for rwl_b).

Logical effort comes from delay slopes, as in the reference: each gate drives 5 fF and 20 fF, and g = (s C_in) / (s_inv C_inv), where s is the slope of the mean of rise and fall delay against load.

The deck holds copies of the decoder's nand2 and nand4 and of the rwl_b gate at unit drive. The generator compares them with the decoder's own pins and stops when a pair differs by more than 5 %, so a resized decoder cannot leave them behind:

| Copy | Decoder pin |
|---|---|
| nand2, pin next to the output (c_nand2) | wr_i (c_dec_wr_i) |
| nand2 and rwl_b gate, rd_i pins (c_nand2 + c_nand2u) | rd_i (c_dec_rd_i) |
| nand4, pin next to the output (c_nand4) | a3 (c_dec_a3) |

The other fixed devices are not copied into the deck. The generator reads their w and l from the block files in `ip/` and writes them to `blocks.spi` as `NAME_w` and `NAME_l`, together with the includes of the blocks that the deck instantiates:

| Deck name | Block file | Device |
|---|---|---|
| delay_n1, delay_n0, delay_p1, delay_p0 | write_drv.spi | xdelay4_n1, xdelay4_n0, xdelay4_p1, xdelay4_p0 (last delay stage) |
| comp_n, comp_p | write_drv.spi | xcomp_n_n, xcomp_n_p (first stage of the complement branch) |
| trip_n, trip_p | read_buf.spi | xtrn, xtrp (trip inverter) |
| keep | read_buf.spi | xkpa (half-keeper gate) |

Each of these devices must be given on one line with plain sizes in um (`w=0.15u l=0.13u`, in either order). A size given by a parameter (`w={name}`), a missing device and a missing block file stop the generator. Text after ` $ ` is a comment and is not read.

The kit's sg13g2_inv_1 is measured as a reference. Its full-swing charge is 3.74 fF against 2.87 fF in the kit's typical Liberty file. With the output held at mid-rail, which removes the Miller charge, it is 2.63 fF. Note that the sizing therefore uses caps about 30 % above Liberty figures, for gates and cells alike, while the wire capacitances are absolute.

## Wires

Row lines and bit lines carry the wire capacitance of the drawn column. The figures are the sum of all capacitors on each net of `build/extracted/column.spice`, which `signoff extract signoff/column.toml column` writes after `make layout` (Magic, capacitance only). Row lines are taken per column and multiplied by 16, and bit lines are taken whole. Where rows differ, the heaviest is used. The inner word lines (wwl1 to wwl14, 2.40 fF) are heavier than the end ones (2.17 fF), and of the two write bit lines, wbl_b (17.97 fF) is heavier than wbl (9.04 fF) and sets both.

| Net | Extracted wire | Load in sizing |
|---|---|---|
| wwl | 2.40 fF per column | 38.4 fF |
| rwl | 1.99 fF per column | 31.8 fF |
| rwl_b | 1.05 fF per column | 16.8 fF |
| rd_n | 1.27 fF per column | 20.3 fF |
| wbl, wbl_b | 17.97 fF | 17.97 fF |

The generator does not read the extracted netlist. After a layout change you must sum the nets again and update `drawn_wire` in `gen_sizes.tcl`.

The decoder's vertical lines (a, a_n, wr_i and rd_i) are not drawn yet. They are estimated at 0.15 fF/um over 16 rows at the drawn 3.02 um row pitch, which gives 7.25 fF each.

## Assumptions

| Item | Value |
|---|---|
| Unit inverter | NMOS 0.3 um, PMOS 0.45 um, L 0.13 um. A fanout-of-4 sweep of the PMOS from 0.3 to 0.9 um gave the least delay (75.9 ps) at 0.375 and 0.45 um |
| bit_out load | 10 fF |
| Macro input driver | the kit's sg13g2_buf_2, whose output stage is two sg13g2_inv_1. The address and strobe paths start there and have three stages |
| wr_i driver | NMOS at the logical-effort width for the falling edge, PMOS a quarter of the matching one, so wr_i rises about four times slower than it falls |
| Address line load | 8 nand4 inputs of the heavier pin (a3 next to the output, or a0) and the decoder wire |

## Paths

| Path | Fixed input | Sized stages | Load |
|---|---|---|---|
| address | sg13g2_buf_2 output stage | abuf_an (a_n also carries the same load as a), abuf_a | a |
| read strobe | sg13g2_buf_2 output stage | rd_n (also 16 read_buf rd_n pins and the rd_n wire), rd_i | rd_i |
| write strobe | sg13g2_buf_2 output stage | wr_n, wr_i | wr_i |
| row select | nand4 | dec_sel (sel also carries two nand2 pins), dec_rwlb | rwl_b |
| write word | nand2 | dec_wwl | wwl |
| read word | nand2 | dec_rwl | rwl |
| bit line | last delay stage (also drives the complement's first stage) | wdrv_data, wdrv_wbl | wbl |
| bit line complement | first stage of the complement branch | wdrv_comp, wdrv_wblb | wbl_b |
| output | read_buf trip inverter (also drives the half-keeper gate) | col_out | bit_out |

The rwl_b line of each row is driven by its own nand2 on sel and rd_i, with rd_i on the input next to the output. It is sized on the row select path through its sel pin, and its NMOS are twice and its PMOS once the unit width for each unit of drive. Its rd_i pin loads the read strobe, so the row select path is sized first. Each row's rd_i pin is then the measured c_dec_rd_i with the stand-in gate's c_nand2u replaced by the sized drive times c_nand2u.

Some forms differ from the plain inverter, and each enters its path with its own measured logical effort. The efforts below are computed from the log of `tclsh sizing/gen_sizes.tcl -out build/sizes/sizes.spi` (tt, schematic blocks):

| Form | Where | g |
|---|---|---|
| inverter with a 0.2 um long PMOS | dec_sel, dec_wwl, dec_rwl, rd_i, wdrv_data, wdrv_wbl, wdrv_comp, wdrv_wblb | 1.56 |
| rwl_b gate, sel pin | dec_rwlb | 1.36 |
| decoder nand2, pin next to the output | input of the write and read word paths | 1.44 |
| decoder nand4 | input of the row select path | 1.97 |
| last delay stage | input of the bit line path | 2.74 |
| first stage of the complement branch | input of the bit line complement path | 1.18 |
| trip inverter | input of the output path | 1.04 |

The wr_i driver also has the long PMOS and is skewed, and its effort is taken for the falling edge. Where a node carries a fixed load beside the next stage, the branching effort depends on the sizes, and the path's stage effort is found by bisection until the sizes back from the load meet the fixed input.

## Confirmation

`benches/sweep.tcl` simulates one rowdec with 16 bit cells and a wwl wire capacitor over seven dec_wwl sizes from 0.5 to 2 times the generated one, and prints the ratio of the delay from wr_i to wwl at the generated size to the least delay of the sweep.
