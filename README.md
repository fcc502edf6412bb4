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

## Block diagram

```
 addr[3:0] --> addr_buf x4 --a, a_n--> rowdec x16: nand4 -> inv -> sel
                                          sel, wr_i -> nand2 -> inv -> wwl[r]
                                          sel, rd_i -> nand2 -> inv -> rwl[r]
                                          sel, rd_i -> nand2 -> rwl_b[r]
 wr --> strobe_buf --> wr_i (slow rise, fast fall)
 rd --> strobe_buf --> rd_i, rd_n
 bit_in[c] --> write_drv x16 (delayed) --> wbl[c], wbl_b[c]
 column x16: 16 x bitcell on wbl, wbl_b, rbl
             read_buf: trip inverter, gated half-keeper, weak low keeper, output driver --> bit_out[c]
```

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

The figures below come from the CI run of commit 337a02e on 2026-12-24, a
fresh clone through `.ci/run` on 8 cores, which took 1,243 s (21 minutes)
of wall time and ended `SIGNOFF OPEN`. The runs of commits e499185 and
62c2f40 before it gave the same figures in 1,075 s and 1,304 s. Every figure is from the schematic
with estimated wire loads; none is from the model or an extracted layout
yet. Each row's worst case over its corners is given.

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| read_access_full | at most 4.0 ns | 1.43 ns | ss, 1.08 V, -40 C | schematic | met |
| read_access_low | at most 14 ns | 2.29 ns | ss, 0.95 V, -40 C | schematic | met |
| write_time | at most 2.0 ns | 0.85 ns | ss, 1.08 V, -40 C | schematic | met |
| hold_snm | at least 120 mV | 315 mV | ff, 0.95 V, mean - 3 sigma of 40 | schematic | met |
| write_margin | at least 60 mV | 203 mV | sf, 0.95 V, mean - 3 sigma of 40 | schematic | met |
| standby_leakage | at most 100 nA | 18.0 nA | tt, 1.0 V, 25 C | schematic | met |
| cycle_energy | at most 4 pJ | 2.37 pJ | tt, 1.2 V | schematic | met |
| standby_leakage_hot (stretch) | at most 1000 nA | 2559 nA | ff, 1.0 V, 105 C | schematic | missed, pending |
| wwl_driver_optimum (stretch) | at most 1.05 | 1.0021 | tt | schematic | met |
| function_typical | 0 wrong bits | 0 | tt | schematic | met |
| function_corners | 0 wrong bits | 0 | tt, ss, ff, sf, fs | schematic | met |
| model_agreement | at most 15 % | none | | model | pending, no model yet |
| model_agreement_slow | at most 15 % | none | | model | pending, no model yet |
| model_patterns | 0 wrong reads | none | | model | pending, no model yet |
| column_area (reported) | none | none | | extracted | pending, no layout yet |

The read bench also prints the read-off time, from rd falling to bit_out
below 10 % of vdd: at most 1.98 ns at ss, 1.08 V (105 C) and 2.65 ns at
ss, 0.95 V (-40 C) in the same run. A read of zeros started 1 ns after a read of ones is
among the read bench's cases and stays inside the access figures above.
Open items and their reasons are listed in `signoff/pending`.

## What the checks cover

The macro contains no feedback amplifier and no self-biased block. The read
path is static CMOS with keepers, and every bias point is a supply rail, so
the stability and start-up checks of the specification do not apply. It
uses no kit resistors or capacitors either, so the crossing of passives
against transistors does not apply. The crossings that do apply (slow and
cold, fast and hot at low supply, slow at high supply) are run once outside
CI and recorded in `doc/crossings.md`.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice
45, Tcl 8.6 with tcllib, and `signoff`, the project's sign-off tool, which
must be installed on the machine. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

```
make sim     # writes and reads the checkerboard at typical, prints function.errors
make test    # what CI runs: Tcl tests, rebuilt views, signoff run, pending list
```

`make sim` takes about 13 minutes on one core, because the function bench
simulates all 3,448 transistors of the macro through 48 writes and 48
reads. `make test`
prints `N passed, N failed` for the Tcl tests, then the sign-off's report,
then the pending list. On 8 cores it takes 18 to 22 minutes, and on 2 cores
expect about three times that.

Other targets are `make sizes` (regenerate `ip/sizes.spi`), `make netlist`,
`make benches` (regenerate the top level and the whole-macro decks),
`make signoff` and `make sweep` (the wwl driver size sweep).

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written subcircuit per block; `sizes.spi` and `sram16x16.spi` are generated by `sizing/gen_sizes.tcl` and `ip/gen/sram16x16.tcl` |
| sizing/ | logical-effort library, capacitance deck and size generator |
| benches/ | signoff decks; `function`, `read`, `write`, `leakage` and `energy` are generated by `benches/gen/benches.tcl`, `margins.sp` is hand-written, `sweep.tcl` is a command bench |
| benches/blocks/ | block benches run by hand outside CI |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | Tcl tests; `tclsh tests/all.tcl` runs them all |
| doc/ | design review table and design failures |
