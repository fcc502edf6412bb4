# Sign-off results

`sram16x16_values.csv`, `column_values.csv`, `macro_values.csv` and
`bist_values.csv` are verbatim copies of `spec/values.csv` from the
sign-off of `signoff/sram16x16.toml`, `signoff/column.toml`,
`signoff/macro.toml` and `signoff/bist.toml` in the CI run of commit
32d87b0 on 2026-12-25, a fresh clone through `.ci/run` with an empty HOME
and nothing beside it on 8 cores, which took 26 min 6 s of wall time.
`doc/datasheet.tcl` reads the first two and the last, and the commit, date
and wall time above, into the datasheets; `macro_values.csv` holds the
whole macro's read access that the README quotes.

Every figure in them is the same as in the CI run of commit 34beeb1, the
one these files were copied from before, in which the self-test's rows
were part of `signoff/sram16x16.toml`.
