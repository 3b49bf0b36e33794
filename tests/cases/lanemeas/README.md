# Inputs of tests/test_lanemeas.py (written for the project)

Small files in the format ngspice's `wrdata` writes after `set wr_singlescale`, `set wr_vecnames`
and `set numdgt=12` (a header of vector names starting with `time`, then one row per time point).

- `good.txt`: five rows of `v(dq_pad)` (0.7 V falling 0.1 V per ps) and `i(vvdd)` (-1, -2, -3, -2, -1 mA).
- `missing_column.txt`: `good.txt` with the vector `i(vvdd)` renamed `i(vvddq)`.
- `garbled.txt`: a letter O in place of a digit 0 in one value.
- `ragged.txt`: one row lacking its last column.
- `time_repeats.txt`: one time point printed twice.
- `not_finite.txt`: one value `nan`.
- `header_only.txt`: the header and no data.
- `empty.txt`: an empty file.

Every file but `good.txt` must make `read_wrdata` raise ValueError.
