# Cases of the Vref check's readers (tests/test_vref_check.py)

Written by a short script from the synthetic runs of tests/test_vref_check.py.

- swing_good.dat: a vref_swing run's wrdata file (`set wr_singlescale`, `set wr_vecnames`; columns
  time, v(dm), v(pad_rx)), piecewise linear between its rows: dm rises at the run's SWING_DM_RISE,
  the pad at 0.2811 V before it and 0.6987 V from 2 ns after it. The reader gives those two levels.
- swing_garbled.dat: swing_good.dat with one pad value that is not a number (`2.811e-0l`).
- swing_missing_column.dat: swing_good.dat without the v(pad_rx) column.
- empty.dat: an empty file.
- dac_good.log: a vref_dac run's log (`dac_log()`): one echo a code, the values TARGETS at codes
  0, 15, 16, 31, 32, 47, 48, 63, and the completion line.
- dac_garbled.log: dac_good.log with the value at code 31 garbled (`0.48.62`).
