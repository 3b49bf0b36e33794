# Inputs of tests/test_datasheet.py (written for the test)

- `config.toml` includes `limits.toml`: three corners and eight rows, one of each kind that
  `scripts/datasheet.py` tells apart (a transistor figure at every corner, one at doubled wire loads,
  a model figure, the model-against-schematic figure, an RTL figure, a stretch row and a pending flow
  row that the run has no figure of).
- `pending`: the flow row pending, as `signoff/pending` lists rows.
- `good/report.json` with `good/spec/values.csv`: a report in the layout of `signoff run`'s, with
  unequal values at tt, ss and ff so that min, typ and max come from different corners: `lat` is
  largest at ss and smallest at ff, `imp` the other way round.
- `garbled/report.json`: a report cut off in the middle of its JSON.
- `lane_logs/lane/tt/command.log` and `lane_logs/lane/ss/command.log`: two lane runs' logs with their
  energy lines (pJ/bit), written by hand, copied beside a report's `spec/` by the tests. Their blocks are
  unequal, and their sums are the lane's split worked out by hand: at tt the DQ's blocks 0.01 + 0.05 +
  0.06 + 0.01 + 0.15 = 0.28, the DQ's own DQS path (dqs_rx) 0.03, the pair's shared blocks 0.18 + 0.06 +
  0.28 = 0.52, so a DQ of the byte 0.28 + 0.03 + 0.52 / 8 = 0.375 (0.34875 with the whole pair over 8);
  at ss 0.27, 0.04 and 0.5, so 0.3725 (0.3375 with the whole pair over 8). The ss log lists its lines in
  the reverse order.
- `recorded/`: two files of recorded runs as `docs/recorded/` holds them (`modes.csv` with a note
  column, two figures and a void run; `drift.csv` with five columns, a negative figure and a flag with no unit).
- `recorded_bad/`: one garbled file of recorded runs a case, each named for its fault (no first-line
  comment, another header, a short line, a value that is neither a number nor void, a void without its
  reason, no row, a figure that is not BENCH.NAME, an infinite value, a row without its run).
