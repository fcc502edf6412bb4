# Results

Hand-made results in the format of spec/values.csv, for the datasheet
tests. The figures are not from a run. They stand in for the CI run of
commit 0123abc on 2026-01-02, which took 10 min 5 s of wall time.
