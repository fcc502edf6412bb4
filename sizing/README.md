# Driver sizing

The scalable inverters of the macro are sized by logical effort from measured capacitances. `caps.sp` measures the gates and loads in ngspice at tt, 1.20 V and 25 C. `gen_sizes.tcl` reads the results, sizes each path and writes the width pairs that the netlists use as global parameters (`dec_wwl_wn` and so on). The method is that of *Implementation of Configurable and Delay-Optimal Static Random-Access Memory Generator* (M. Shilov, Tampere University, 2020), sections 2.3 and 3.2.2: F = GBH, f = F^(1/N), and each stage is sized back from its load by C_in = C_out g / f.

## Running it

```
tclsh sizing/gen_sizes.tcl -out ip/sizes.spi
tclsh sizing/gen_sizes.tcl -out build/sizes/sizes.spi
tclsh tests/all.tcl
```

The generator runs the deck in `build/sizes/caps` (change it with `-run FOLDER`) and needs `PDK_ROOT`. You can size from an earlier ngspice log with `-caps FILE`. The output is repeatable byte for byte, because widths are rounded to a 5 nm grid and printed in a fixed format. A missing, failed or unparsable measurement stops the generator with a non-zero exit. The run takes about 5 s.

## Measurements

Every capacitance is the charge that a ramp source delivers over a full rise and a full fall, divided by twice the swing. The charge is independent of the load on the gate's output, because only the end states count, and it includes the Miller charge of the gate-drain overlap. Pins of the row decoder and the read buffer are measured on the blocks themselves, with stand-in driver sizes that do not affect a pin charge. Bit cell ports are measured in the state that inverts the channel under the gate (q low for wwl and rwl, q high for rwl_b).

Logical effort comes from delay slopes, as in the reference: each gate drives 5 fF and 20 fF, and g = (s C_in) / (s_inv C_inv), where s is the slope of the mean of rise and fall delay against load. The deck holds copies of the decoder's nand2 and nand4, of the write driver's last delay stage and of the read buffer's trip inverter, which must follow those netlists. The generator compares the nand copies with the decoder's own pins and stops when they differ by more than 5 %, so a resized decoder cannot leave them behind. The delay stage and trip inverter copies have no such check.

The kit's sg13g2_inv_1 is measured as a reference. Its full-swing charge is 3.74 fF against 2.87 fF in the kit's typical Liberty file. With the output held at mid-rail, which removes the Miller charge, it is 2.63 fF. Note that the sizing therefore uses caps about 30 % above Liberty figures, for gates and cells alike, while the wire estimates are absolute.

## Assumptions

| Item | Value |
|---|---|
| Unit inverter | NMOS 0.3 um, PMOS 0.45 um, L 0.13 um. A fanout-of-4 sweep of the PMOS from 0.3 to 0.9 um gave the least delay (75.9 ps) at 0.375 and 0.45 um |
| Wires | 0.15 fF/um. wwl, rwl, rwl_b and rd_n run 16 x 4.0 um, a, a_n, wr_i, rd_i, wbl and wbl_b 16 x 2.4 um |
| bit_out load | 10 fF |
| Macro input driver | the kit's sg13g2_buf_2, whose output stage is two sg13g2_inv_1. The address and strobe paths start there and have three stages |
| wr_i driver | NMOS at the logical-effort width for the falling edge, PMOS a quarter of the matching one, so wr_i rises about four times slower than it falls |
| Address line load | 8 nand4 inputs of the heavier pin (a3 next to the output, or a0) |

## Paths

| Path | Fixed input | Sized stages | Load |
|---|---|---|---|
| address | sg13g2_buf_2 output stage | abuf_an (a_n also carries 8 nand4 pins and its wire), abuf_a | a |
| read strobe | sg13g2_buf_2 output stage | rd_n (also 16 read_buf rd_n pins and the wire), rd_i | rd_i |
| write strobe | sg13g2_buf_2 output stage | wr_n, wr_i | wr_i |
| row select | nand4 | dec_sel | two nand2 pins |
| write word | nand2 | dec_wwl | wwl |
| read word | nand2 | dec_rwl (rwl also carries its cells and wire), dec_rwlb | rwl_b |
| bit line | unit predriver | wdrv_wbl | wbl |
| bit line complement | last delay stage (also drives the predriver) | wdrv_wblb | wbl_b |
| output | read_buf trip inverter (also drives the half-keeper gate) | col_out | bit_out |

Three driver forms differ from the plain inverter, and each enters its path with its own measured logical effort. The rwl_b driver has two stacked NMOS of twice the width (g = 2.04). The dec_wwl, dec_rwl, rd_i, wr_i and bit-line drivers have a 0.2 um long PMOS for leakage (g = 1.56). The wr_i driver is also skewed, and its effort is taken for the falling edge. Where a node carries a fixed load beside the next stage, the branching effort depends on the sizes, and the path's stage effort is found by bisection until the sizes back from the load meet the fixed input.

## Confirmation

`benches/sweep.tcl` simulates one rowdec with 16 bit cells and the wwl wire over seven dec_wwl sizes from 0.5 to 2 times the generated one, and prints the ratio of the delay from wr_i to wwl at the generated size to the least delay of the sweep.
