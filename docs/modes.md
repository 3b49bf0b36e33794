# The lane in the modes beyond CI's

The CI lanes (`[[bench]] lane` and `lane_short` of signoff/bytepodslice.toml) run PRBS7 at 16 Gb/s with
the 60 ohm ODT and the taps, Vref and DQS delay code that the model chooses at the run's own corner and
load. This page holds the lane in four more modes, each a bench of its own configuration,
signoff/modes.toml (it includes signoff/bytepodslice.toml unchanged and adds the four benches; no row
judges them, and CI does not run them):

| mode | bench | benches/lane.py options | what differs from the CI lane |
|---|---|---|---|
| PRBS15 | `lane_prbs15` | `--prbs 15` | the DQ and its neighbours send PRBS15 (x^15 + x^14 + 1), long channel |
| PRBS31 | `lane_prbs31` | `--prbs 31` | PRBS31 (x^31 + x^28 + 1), long channel |
| 40 ohm ODT | `lane_short_odt40` | `--channel short --odt 40` | odt_sel = 1 (rtl/regs.sv) from the training on, short channel |
| pre-cursor tap | `lane_pre` | `--pre-db best` | the pre setting above 0 dB that the model keeps the most margin for, long channel |

Run them with `make lane_modes CORNER=tt,ss,ff`, or one mode with `make lane_prbs15 CORNER=tt,ss,ff`
(`lane_prbs31`, `lane_short_odt40`, `lane_pre`): one `signoff sim -j 3 signoff/modes.toml MODE --corner
tt,ss,ff --at wire_ff=0.15` a mode. A mode's three corners go in one call because `signoff sim` empties
the mode's output folder (build/signoff/modes.sim.MODE) before it starts. Each run trains at its corner,
makes its own block runs and the model's choice, then runs its deck, as a CI lane does (30 to 38
CPU-minutes a run here).

## The runs

Every figure below comes from `docs/recorded/modes.csv` (scripts/modes_table.py, from the runs' own
logs), and the CI figures from the `.ci/run` of fb8e436 on a clean clone (its report's lane and
lane_short at tt, ss and ff, wire_ff 0.15). The mode runs:

- PRBS15 and PRBS31: `make lane_prbs15 CORNER=tt,ss,ff` and `make lane_prbs31 CORNER=tt,ss,ff` on a
  clean clone of f5a30a2. A first pair of calls on a clean clone of 853f02e failed at every corner (see
  "What missed").
- 40 ohm ODT and the pre tap: `make lane_short_odt40 CORNER=tt,ss,ff` and `make lane_pre CORNER=tt,ss,ff`
  on a clean clone of ee17c55. The commits after it change only the PRBS modes' timing run (a PRBS7 lane
  makes the same deck), the README, the recording script and the tests.

Each clean clone was made with `git clone`, the shared `.venv` linked and `make all`. All the runs were
pinned to the same five CPUs (`taskset -c 0-4` around each `make`), so they had five cores at most
however many ngspice processes their trainings (four side by side) and block runs (two) had going; each
ngspice process had one thread. The twelve runs started at 17:10 (40 ohm ODT, pre tap) and 17:44 UTC
(PRBS15, PRBS31; the failed first pair had started at 17:04) on 2026-12-22 and ended between 18:22 and
18:49; each took 61 to 83 minutes of wall time (about twelve runs sharing five
cores) and 1,807 to 2,298 CPU-seconds.

## The table

Errors over bits compared, the eye at the slicers' decision instants (`eye_mv`), the energy per bit of
every IP supply with the whole DQS pair charged to the one DQ (`energy_pj_bit`), and the model's eye at
the lane's own pattern and decision instants (`model_eye_mv`), against the CI lane of the same channel.

| mode | corner | errors / bits | eye (mV) | energy (pJ/bit) | model eye (mV) | CI lane: errors / bits, eye, energy, model eye |
|---|---|---|---|---|---|---|
| PRBS15, long | tt | 0 / 256 | 111.62 | 0.8644 | 100.39 | lane: 0 / 256, 123.28, 0.8455, 117.19 |
| PRBS15, long | ss | 0 / 256 | 96.88 | 0.7743 | 86.44 | lane: 0 / 256, 110.23, 0.7566, 105.35 |
| PRBS15, long | ff | 0 / 256 | 111.84 | 0.9341 | 108.89 | lane: 0 / 256, 126.12, 0.9147, 127.28 |
| PRBS31, long | tt | 0 / 256 | 115.28 | 0.8476 | 115.10 | lane: 0 / 256, 123.28, 0.8455, 117.19 |
| PRBS31, long | ss | 0 / 256 | 96.03 | 0.7570 | 102.06 | lane: 0 / 256, 110.23, 0.7566, 105.35 |
| PRBS31, long | ff | 0 / 256 | 114.84 | 0.9158 | 121.01 | lane: 0 / 256, 126.12, 0.9147, 127.28 |
| 40 ohm ODT, short | tt | 0 / 256 | 239.60 | 0.8677 | 240.46 | lane_short: 0 / 256, 284.04, 0.8065, 282.86 |
| 40 ohm ODT, short | ss | 0 / 256 | 216.88 | 0.7903 | 220.98 | lane_short: 0 / 256, 265.79, 0.7404, 267.58 |
| 40 ohm ODT, short | ff | 0 / 256 | 258.67 | 0.9729 | 262.31 | lane_short: 0 / 256, 290.27, 0.9025, 286.99 |
| pre tap, long | tt | 0 / 256 | 100.81 | 0.8388 | 82.43 | lane: 0 / 256, 123.28, 0.8455, 117.19 |
| pre tap, long | ss | 0 / 256 | 95.06 | 0.7651 | 80.85 | lane: 0 / 256, 110.23, 0.7566, 105.35 |
| pre tap, long | ff | 0 / 256 | 99.37 | 0.9415 | 82.13 | lane: 0 / 256, 126.12, 0.9147, 127.28 |

Every mode run compared 256 bits with no error at every corner. No mode run is a row of the
specification: the rows judge the CI lanes, whose settings these runs leave as they were (PRBS7,
60 ohm, the model's choice; tests/test_lane*.py pass).

## PRBS15 and PRBS31

The generators are benches/lanemeas.py `prbs` with rtl/prbs.sv's polynomials and bit order (a[n] =
a[n-N] XOR a[n-M], the state's bit 0 the last bit sent, the first bit sent first); tests/test_lane_modes.py
checks them against the recurrence, the first bits from the all-ones state worked out by hand, PRBS15's
period (32,767, not 32,767/7, /31 or /151) and PRBS31's (the generator's 31-step map has order
2^31 - 1, by matrix powers over GF(2)), and a wrong seed or polynomial fails those checks.

A lane run compares 256 bits, a short window of a long pattern, so the window was chosen: the DQ's seed
(`lane.dq_seed`: 0x1777 for PRBS15, 0x51B91B91 for PRBS31) places the pattern's longest run of ones from
the ninth compared bit on, followed by the all-ones state's stream (14 zeros for PRBS15; 28 for PRBS31,
whose longest run of zeros is 30). So the compared bits hold runs of 15 ones and 14 zeros (PRBS15) and of
31 ones and 28 zeros (PRBS31), against 7 and 6 in PRBS7, and 91 ones of 256 (0.355) with 86 (PRBS15)
and 29 (PRBS31) transitions, against 130 ones and 128 transitions in PRBS7. The neighbours send the same
polynomial from seeds of their own (PRBS7's first N bits from each of the CI lane's neighbour seeds),
balanced streams. The training, the block runs and the model's choice are the CI lane's: each corner
chose what CI's lane chose (post 5 dB, pre 0 dB; Vref codes 36 / 37 / 34 and DQS delay codes
54 / 32 / 24 at tt / ss / ff), and the model's timing run keeps PRBS7 (its every kind of crossing must
come early in the run).

The long runs cost eye: 11.7 / 13.3 / 14.3 mV for PRBS15 and 8.0 / 14.2 / 11.3 mV for PRBS31 at tt / ss /
ff below PRBS7's, with no error. The energy per bit follows the pattern's content: the window's zeros
(64 %) draw the termination current while driven low (the DQ's ODT and Vref supply: 0.1746 pJ/bit for
PRBS15 and 0.1720 for PRBS31 at tt, against 0.1461 for PRBS7), and its fewer transitions take less from
the pre-drivers (0.0378 and 0.0121 against 0.0519): in all +2.2 / +2.3 / +2.1 % (PRBS15) and +0.3 /
+0.1 / +0.1 % (PRBS31). The model's eye at the lane's pattern and instants lies 10.1 / 10.8 / 2.6 %
below the lane's for PRBS15; for PRBS31 it lies 0.2 % below at tt and 6.3 / 5.4 % above at ss / ff
(CI's PRBS7 lanes: 4.9 / 4.4 / 0.9 %).

## 40 ohm ODT on the short channel

Was the model's choice made with 40 ohm termination? In the CI lanes, no: the training (benches/lanetrain.py
step 3), the model's tap table (model/choose.py `tap_units`) and the register write (`take_choice`) all
had odt_sel = 0, 60 ohm, and nothing offered another setting. It is now made with it in this mode, at no
extra cost: with `--odt 40` the sequencer's ALU step runs at odt_sel = 1 before the block runs, so the
data run and the timing run (each run's own, as in every lane run) carry the 40 ohm ODT legs, the taps,
Vref and DQS code are chosen on them, the register is written with odt_sel = 1, and the deck takes the
ALU's enables at that setting (the run fails unless the register gave odt_sel = 1). The DQS pair's ODT
takes the same enables, so it is at 40 ohm too, and the neighbours' far ends are terminated by 40 ohm in
the deck and in the data run (`lane.neighbour_far_ohm`).

The model chose post 1 dB at every corner (CI: 1 / 1 / 2 dB) and Vref codes 41 / 41 / 40 (CI: 33 / 34 /
32): the 40 ohm termination against the 40 ohm driver raises the low level, so the swing is smaller and
its middle higher. The eye is 44.4 / 48.9 / 31.6 mV below the 60 ohm lane's, and the energy 7.6 / 6.7 /
7.8 % above it (at tt the DQ's ODT and Vref 0.1816 against 0.1463 pJ/bit, the pair's ODT 0.3554 against
0.2882). The model's eye at the lane's pattern lies within 0.4 / 1.9 / 1.4 % of the lane's.

## The pre-cursor tap on the long channel

The model picks pre 0 dB at every corner. For this mode the run tries, on its own block runs, every pre
setting above 0 dB that stands for its units (settings that give the ALU the same pre groups share a
row; the lowest is tried), the post re-chosen for each by the model's ranking (model/choose.py `choose`
with `pre_db`), and runs the one whose eye at the target BER (1e-12, the worst over the neighbours'
skews of the byte's budget, at its chosen Vref) keeps the most margin: the widest, then the tallest
(benches/lane.py `pre_choice`, `pick_pre`). The neighbours carry the same pre tap (the post tap's per-unit
edges on the dpre input at the timing run's dpre timing).

| corner | model: pre 0 (its choice) | model: each pre tried (post re-chosen) | run with | lane eye (mV) | model eye at the lane's pattern (mV) | CI lane, pre 0: eye, model eye (mV) |
|---|---|---|---|---|---|---|
| tt | post 5: 0.5771 UI, 63.25 mV | pre 1 / post 4: 0.5219 UI, 46.13 mV; pre 4 / post 3: 0.2977 UI, 7.38 mV | pre 1 / post 4 | 100.81 | 82.43 | 123.28, 117.19 |
| ss | post 5: 0.5125 UI, 52.13 mV | pre 1 / post 4: 0.4695 UI, 38.75 mV; pre 3 / post 4: 0.3175 UI, 12.63 mV; pre 5 / post 2: 0 UI, -5.75 mV | pre 1 / post 4 | 95.06 | 80.85 | 110.23, 105.35 |
| ff | post 5: 0.6121 UI, 74.50 mV | pre 2 / post 4: 0.5326 UI, 45.50 mV; pre 5 / post 5: 0.5227 UI, 37.13 mV | pre 2 / post 4 | 99.37 | 82.13 | 126.12, 127.28 |

The model's pre-0 eye widths equal those of CI's lanes (0.5771 / 0.5125 / 0.6121 UI): the same codes at
the same corners. No pre setting keeps the margin of pre 0 in the model: the best costs 0.055 / 0.043 /
0.080 UI and 17 / 13 / 29 mV of its eye at 1e-12. The lane agrees in sign: with the pre tap its eye is
22.5 / 15.2 / 26.7 mV below the CI lane's, with no error in 256 bits, and its energy 0.8 % lower at tt,
1.1 % higher at ss, 2.9 % higher at ff. The model's eye at the lane's pattern lies 18.2 / 14.9 / 17.4 %
below the lane's with the pre tap (CI's pre-0 lanes: 4.9 / 4.4 / 0.9 %): the model has no block run with
slices on the pre tap and takes the post tap's measured steps on the dpre input in their place
(stateye `with_pre_tap`), which reads the pre tap's cost larger than the transistors give it. Its ranking
(pre 0 first) stands; its figures for a pre setting are pessimistic by some 15 to 18 mV.

## What missed

- The first PRBS15 and PRBS31 runs (`make lane_prbs15` and `make lane_prbs31`, CORNER=tt,ss,ff, on a
  clean clone of 853f02e) failed at all six corners after 34 minutes, in the model's timing run, before any
  deck: "timing: dm (or dpost) lacks crossings of some kind". The timing run builds its stimulus from the
  lane's, which had taken the run's pattern; a window of PRBS15 or PRBS31 that starts on its longest run
  lacks some kinds of cursor-input crossing. The timing run now keeps PRBS7 (f5a30a2; docs/failures.md),
  and those runs were made again from that commit. The failed runs are `void` rows of
  docs/recorded/modes.csv with their message.
- A lane run compares 256 bits: a PRBS15 or PRBS31 lane shows its window, not the whole pattern (32,767
  or 2^31 - 1 bits); the window was placed on the longest runs, the pattern's extremes.
- The pre mode's model figures rest on the post tap's steps standing in for pre-tap slices (above); a
  data run with slices on the pre tap would measure them. Not made here.
- The 40 ohm ODT was run on the short channel only, as asked; the long channel at 40 ohm was not run.
