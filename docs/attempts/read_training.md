# read_training_instant, read_training_level: centring the read training's window

The read training (`rtl/seq.sv` phases 6 and 7) trains every DQ lane's DQS delay code and Vref code
against the lane's own PRBS checker. A code passes a step when the checker, after a hunt of 8 clean
words, counts no error in 32 more words: a BER of about 1.1e-3 passes half the time (the pass
threshold). The trained point is judged later, on transistors, against the widest eye's instant and
level: within 2 ps of the instant and within 3 mV of the level. Here the judge is the logic bench's
plant (`tb/rdtrain.py` on `tests/cases/logic_plant/rd_tables.txt`: the model's statistical eye at each
corner, the long channel), whose widest-eye instant and level are `tb/rdtrain.py` plant_best's. Its
figures: rd_dly_err_ps, the worse of the two slicers' trained instants' distance from that instant, over
every lane, skew and corner of the logic bench's cases; rd_vref_err_mv, the trained level's distance
from the plant's; rd_centre_miss, trained codes more than a code from the centre of the window at the
pass threshold.

The runs named below:

- **L1**: `signoff sim signoff/bytepodslice.toml logic --corner tt` on clean clones of ab61777 and of
  a05aa44 (the same figures from both).
- **L2**: the same command on clean clones of 9a4acbd and of 9ed8698 (the same figures from both;
  9ed8698 differs from 9a4acbd only in comments and in the analysis script).
- **A**: `.venv/bin/python scripts/rd_centring.py --seeds 100` on clean clones of 9a4acbd and of
  9ed8698 (the same figures from both apart from the columns 9ed8698 added), 13 s of one core. Part 1
  takes every code's outcome at the pass threshold; part 2 draws each rule's training 100 times a lane
  (each code's outcome a seeded draw with its pass chance) at each corner and at nine lane skews, zero
  and the logic bench's -0.25 to +0.25 UI.
- **R**: `signoff sim signoff/bytepodslice.toml reset --corner tt` on a clean clone of 9ed8698.
- **L3**: `signoff sim signoff/bytepodslice.toml logic --corner tt` on a clean clone of 70b502e; **R3**
  the reset bench on the same clone; **A3**: run A's command on the same clone (and on a clean clone of
  9de4558, which reads run A's figures).

## Attempt 1: every delay code at the register's Vref, then the Vref at its centre

The delay scan puts every code 0..63 on every lane at the register's Vref (code 32 in the cases), keeps
each lane's widest pass run (of two within 2 codes, the earlier) and its centre; the Vref scan puts
every Vref code at that delay. A run ends at its first failing code.

L1: failures 0 in 51 cases (14 the read training's); train_rd_us 24.15 (the limit is 25 us for the
training from reset); rd_train_clocks 11,507; rd_dly_err_ps 5.8 (rd_deskew_ss; 1.1 / 5.3 / 1.8 at zero
skew at tt / ss / ff); rd_vref_err_mv 8.75; rd_dly_vs_model_ps 5.6, rd_vref_vs_model_mv 7.75;
rd_centre_miss 4 (a code inside a window failed once by chance and split the run:
`docs/failures.md`, "The read training").

## Where the distances come from

Run A, part 1, each corner's worst over the nine skews (ps; the column names of the script's table):

| corner | ps a code | slicers' gap | Vref 32, 1e-3 (reg_thr) | trained Vref, 1e-3 (tr_thr) | trained Vref, 1e-12 (tr_deep) | floor | attempt 1 | attempt 2 | any code |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.25 | 0.59 to 2.99 | 1.55 | 1.96 | 1.67 | 1.48 | 2.31 | 2.29 | 1.21 |
| ss | 2.99 | 3.76 to 4.34 | 2.51 | 2.32 | 2.23 | 2.18 | 4.43 | 4.79 | 2.30 |
| ff, windows inside the range (-0.25 to +0.04 UI) | 1.29 | 0.89 to 1.85 | 1.20 | 1.31 | 1.33 | 0.93 | 1.82 | 1.33 | 1.33 |
| ff, windows reaching code 0 (+0.11, +0.18, +0.25 UI) | 1.29 | 2.18, 2.35, 2.48 | 1.51, 2.77, 5.02 | 1.90, 4.28, 6.68 | 1.65, 1.89, 3.41 | 1.08, 1.23, 1.32 | 1.57, 2.66, 4.67 | 1.57, 2.66, 4.67 | 1.57, 1.45, 0.84 |

The middle three columns take the delay code as a continuous variable (each slicer's instant linear
between codes), so they hold no code step: the window's centre at Vref 32 and at the trained Vref at
the pass threshold, and at the trained Vref at 1e-12. Floor: the least distance any fractional code near
the window reaches. The last three are codes: each attempt's with every outcome at the pass
threshold, and the nearest code of the whole range at the trained Vref (any window).

- **The delay scan at the register's Vref.** The trained Vref is code 37 / 38 / 35 at tt / ss / ff at
  every skew, 22, 25 and 14 mV above code 32. At code 32 the window is narrower (L2's rd_ss: coarse
  windows 8..16 at code 32, fine ones 5..19 on six lanes at code 38), but its centre moves little: at
  zero skew the continuous centre lies 1.21 / 2.47 / 1.05 ps from the widest-eye instant at Vref 32 and
  1.46 / 2.25 / 1.15 ps at the trained Vref; over every skew the two differ by 0.41 ps at most (tt;
  windows inside the range), in either direction. The horizontal window taken off the eye's vertical
  centre costs little on these eyes, so the scan at the trained level can gain little.
- **The pass threshold (about 1e-3) against the deep eye (1e-12).** At the trained Vref the distance at
  the window's centre at 1e-12 differs from that at the threshold's by 0.30 ps at most at tt, 0.09 at ss
  and 0.04 at ff inside the range: each bathtub's two sides fall nearly alike, so centring on the 1e-3
  window centres the 1e-12 eye to a fraction of a code.
- **The eye's asymmetry: the two slicers.** The rising and the falling slicer decide at instants 0.6 to
  3.0 ps apart at tt, 3.8 to 4.3 ps at ss and 0.9 to 2.5 ps at ff at the codes the windows hold, and
  the gap changes with the code (the ss table's instants lie 4.23 ps apart at code 12 and 1.37 ps at
  code 32). No instant puts both on the widest-eye instant, so the worse of them lies at least half the
  gap from it: the floor, 0.3 to 1.5 / 1.9 to 2.2 / 0.45 to 1.3 ps. At ss the floor is over the 2 ps
  target at every skew but -0.25 UI: no code of the earliest window meets it. A
  later window (a UI of delay later) holds codes with a smaller gap (any code: 0.83 to 2.30 ps at ss),
  but the rule keeps the earliest of windows within 2 codes of one width, for the least insertion delay.
- **The code step.** A code is 2.25 / 2.99 / 1.29 ps. A window's edges read to a code and its centre
  rounds down, so the trained code lies up to a code from the continuous centre: at ss zero skew the
  rule's code on the threshold's outcomes is 2.20 ps off (run A), and in L2's rd_ss one lane's fine
  edges came out 5..18 (an edge code drawn the other way), its centre code 11, a code early: 5.3 ps
  (rd_ss read 5.3 in L1 too). Attempt 2's worst in part 1, ss at +0.11 UI (4.79 ps against attempt 1's
  2.58; run A's code column: 9), is such a half code. The code step, not the Vref or the threshold,
  makes most of the distance over the floor.
- **Chance.** Each code's pass is one draw: a code whose pass chance lies between a few % and 97 % goes
  either way. At an edge that moves the centre by half a code; inside a window, without a glitch filter,
  one failure splits the run, and the widest part (or another window) is kept: L1's four misses.
- **Windows that reach the range's end.** At ff the delay line spans 1.3 UI; at +0.11 to +0.25 UI of
  skew the window reaches code 0, and the centre of its part inside the range lies 1.57, 2.66 and 4.67
  ps from the instant; at +0.25 UI a later window, also cut, holds a code 0.84 ps from it.
- **The Vref step.** A Vref code is 4.38 / 4.16 / 4.59 mV (the tables' vref lines); the plant's level
  (run A's best_v_mv) lies 0.00 / 0.37 / 0.10 code from the nearest code (0 / 1.56 / 0.46 mV). The 3 mV
  target is met only on the nearest code: a code off is 4.1 to 5.7 mV (L2), two codes 8.75 (L1).

## Attempt 2: a coarse scan, the Vref scan, a fine scan of the edges at the trained Vref

As decided: the delay scan coarse (every second code, 32 steps) at the register's Vref; the Vref scan
at the coarse centre, as before; a fine delay scan at the trained Vref, every code over each coarse
edge, the window's first and last code at full resolution and the centre from them; a lone failing
code (or coarse step) between two passing ones bridged in every scan; the watchdog, errors 12 / 13 /
14, codes safe on a failure and RDSTAT / RDWID as before (RDWID and rd_open now the final window's).
`rtl/seq.sv`'s header argues each number. Changed from that outline where the analysis showed a part
of it could not help:

- **The fine span, 2 codes inside each coarse edge to 6 outside, not +-2.** At the trained level the
  edges lie 2 to 4 codes outside those at Vref 32, and the coarse edge up to a code inside its own:
  the fine edges lie up to 4 codes outside the coarse ones at every corner and skew (run A, move). A
  +-2 span would stop short of the edge it is there to find; 6 outside is 4, a code of chance and a code
  of margin. Two inside give the edge's scan two passing codes to start from, so a failure by chance
  there is bridged.
- **A window whose fine edges touch one end of the range alone keeps its coarse window.** At the
  trained level the closed edge moves outwards and the open one cannot follow, so the fine window's
  centre moves away from the eye's: on the ff table at +0.11, +0.18 and +0.25 UI of skew by a code
  (run A on 9ed8698, attempt2_fine_open: 1.82, 3.86 and 5.91 ps against 1.57, 2.66 and 4.67). The
  first run of the cases with the fine edges taken as they were, on a working tree, read rd_deskew_ff
  worse than attempt 1 for that reason (`docs/failures.md`, "The read training").

Time: 32 coarse steps of 65 clocks and the scan's end (2081), the Vref scan (7345), the fine scan's
Vref settle, 18 steps of 65 and its end (1331), the write (1): 10,758 clocks, 749 fewer than attempt 1;
the training from reset 23,401 clocks, 23.40 us, 1.60 us under the 25 us limit.

L2: failures 0 in 52 cases (15 the read training's: one more, the fine scan's watchdog); train_rd_us
23.401; rd_train_clocks 10,758; rd_dly_err_ps 5.3 (rd_ss; 1.12 / 5.3 / 2.36 at zero skew at tt / ss /
ff; rd_deskew_tt 2.29, rd_deskew_ss 5.27, rd_deskew_ff 4.67, rd_two_dq 3.04); rd_vref_err_mv 5.71;
rd_dly_vs_model_ps 5.09, rd_vref_vs_model_mv 8.54; rd_centre_miss 0; deskew_budget_ui 0.25. R:
unknown_outputs 0 of 1258 output bits.

Run A, part 2 (100 draws a lane at each corner and skew; ps, and mV for the Vref):

| corner | rule | mean | 95th percentile | worst | share over 2 ps | Vref mean (mV) | Vref worst (mV) |
|---|---|---|---|---|---|---|---|
| tt | attempt 1 | 1.63 | 2.66 | 4.37 | 0.251 | 1.55 | 8.75 |
| tt | attempt 2 | 1.52 | 2.66 | 3.95 | 0.211 | 1.19 | 8.75 |
| ss | attempt 1 | 3.19 | 5.14 | 7.17 | 0.900 | 2.22 | 9.87 |
| ss | attempt 2 | 3.03 | 4.79 | 6.15 | 0.884 | 2.06 | 6.75 |
| ff | attempt 1 | 1.80 | 4.67 | 4.67 | 0.270 | 1.68 | 9.65 |
| ff | attempt 2 | 1.74 | 4.67 | 4.67 | 0.250 | 1.43 | 9.65 |

## Result

Attempt 2 is kept in the RTL: rd_dly_err_ps 5.3 against 5.8, rd_vref_err_mv 5.71 against 8.75,
rd_centre_miss 0 against 4, 749 clocks shorter (L1, L2); over the drawn trainings its mean, 95th
percentile and worst are no worse at any corner and better at tt and ss (run A). Its one figure worse
in L2 is rd_vref_vs_model_mv, 8.54 against 7.75 (against the model's own level, not the plant's), and
at ff zero skew rd_dly_err_ps read 2.36 against 1.8 (a lane a code, 1.29 ps, from the code that run
A's threshold outcomes give, 1.15 ps off).

Neither attempt meets the transistor target on this plant. The 2 ps is out of reach at ss in the
earliest window (its floor is 1.9 to 2.2 ps, its code 3 ps) and wherever a window reaches the range's
end at ff; the 3 mV needs the nearest Vref code, which a code's chance at the window's edges moves.
Not tried: keeping the window whose slicers' gap is least (the widest at full resolution, no tie to the
earlier) at the cost of insertion delay; a centre finer than a code from the edge codes' pass counts;
for a window cut by the range's end, its centre from its closed edge and the width of a closed window.

## Attempt 3: attempt 2 without the coarse scan's bridge, one update unit for the lanes

Attempt 2's rule with two changes, neither aimed at the rows' figures: the coarse scan bridges no
failure (at the trained level, where a retraining's coarse scan runs, two windows of the delay line
lie as little as 4 codes apart at ss, and with the pass chances drawn the bridge joined two windows in
9 of 18,000 coarse runs; `docs/failures.md`, "The read training"), and the lanes' bookkeeping runs
through one unit, lane after lane during the next step's settle wait (`rtl/seq.sv`, "The update unit";
timing and size, not the rule). With it: rd_open kept for a lane that falls back to its coarse window,
error 15 for a status crossing that stalled, the trained pair held after the write.

Time: each scan's end is 22 clocks (the unit's last pass and its end pass) where it was 1, and the write
2 clocks where it was 1: 10,822 clocks, the training from reset 23,465 clocks, 23.47 us, 1.53 us under
the 25 us limit.

L3: failures 0 in 57 cases (19 the read training's: the stalled status, a retraining at the trained
Vref at ss, two runs a failing coarse step apart, a fine edge at the range's end with the coarse window
kept); train_rd_us 23.465; rd_train_clocks 10,822; rd_dly_err_ps 5.3 (rd_ss; 1.12 / 5.3 / 1.82 at zero
skew at tt / ss / ff; rd_deskew_tt 2.29, rd_deskew_ss 4.43, rd_deskew_ff 4.67, rd_two_dq 1.71);
rd_vref_err_mv 5.05 (rd_ff and rd_deskew_ff); rd_dly_vs_model_ps 5.09, rd_vref_vs_model_mv 9.26;
rd_centre_miss 0; deskew_budget_ui 0.25. R3: unknown_outputs 0 of 1258 output bits. A3, part 2: the
same as run A's attempt 2 at every corner but ff's share over 2 ps, 0.248 against 0.250 (the drawn
trainings almost never lean on the coarse bridge).

Kept: rd_dly_err_ps as attempt 2's, rd_vref_err_mv 5.05 against 5.71; rd_vref_vs_model_mv 9.26 against
8.54 (against the model's own level, not the plant's) is its one figure worse. Neither row is met.
