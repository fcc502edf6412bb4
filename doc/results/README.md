# Sign-off results

`sram16x16_values.csv` and `column_values.csv` are verbatim copies of
`spec/values.csv` from the sign-off of `signoff/sram16x16.toml` and
`signoff/column.toml` in the CI run of commit 6a6655c on 2026-12-24, a
fresh clone through `.ci/run` with an empty HOME on 8 cores, which took
22 min 20 s of wall time. `doc/datasheet.tcl` reads them, and the commit,
date and wall time above, into the datasheets.
