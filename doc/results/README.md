# Sign-off results

`sram16x16_values.csv`, `column_values.csv` and `macro_values.csv` are
verbatim copies of `spec/values.csv` from the sign-off of
`signoff/sram16x16.toml`, `signoff/column.toml` and `signoff/macro.toml` in
the CI run of commit 34beeb1 on 2026-12-25, a fresh clone through
`.ci/run` with an empty HOME and nothing beside it on 8 cores, which took
26 min 2 s of wall time while two whole-macro ngspice runs shared the
machine. `doc/datasheet.tcl` reads the first two, and the commit, date and
wall time above, into the datasheets; `macro_values.csv` holds the whole
macro's read access that the README quotes.

In that run the self-test's rows (bist_ and flow_) were part of
`signoff/sram16x16.toml`, so `sram16x16_values.csv` holds them; they now
form `signoff/bist.toml`, whose benches and limits are the same, and
`doc/datasheet.tcl` reads their definitions from it and their figures from
`sram16x16_values.csv`. A copy from a later run adds that configuration's
`spec/values.csv` as `bist_values.csv` and points the datasheet's bist
source at it.
