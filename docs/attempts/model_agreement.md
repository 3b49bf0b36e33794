# model_agreement: the model's eye within 20 % of the lane's at tt, ss and ff (long channel)

The figure is |model eye - transistor eye| / transistor eye, the model's eye taken at the lane's own
sent pattern, neighbours' bits and measured strobes (model/stateye.py `lane_model_eye`, printed by
the lane bench as `model_error_pct`). The limit is 20 % at every corner.

Where it stands in this version: attempt 4 is carried, and meets the row at every corner (the lane's
own block runs and printed figures, `signoff sim signoff/bytepodslice.toml lane --corner C --at
wire_ff=0.15` on a clean clone of b1a3f05, tt, ss and ff side by side, 0 errors of 256 at each; the
lane runs of `.ci/run` on a clean clone of 0662020 print the same figures). Before
it, attempt 0x (the model as it was, with the neighbours launched as the victim) was carried, and
missed at ss. Attempt 3 (attempt 2's model on top of 0x, the PRBS9 section a
deck of its own, the lane's 24-bit preamble kept) meets the row at every corner on the same lane runs
and stands on branch model2 (commit f13aa18 and its docs), not in this version: its five block runs a
corner take about 2,880 CPU-s against 0x's 1,400, in the model bench, again in each long lane at 0.15 fF
and again in the model's fault, about 180 CPU-minutes more a `.ci/run` (about 650 in all by the runs'
own CPU seconds, over 80 minutes of 8 busy cores before the faults), which CI's 120 minutes do not
hold with room (docs/attempts/ci_time.md). Attempt 2 met the row at every corner but was not carried
either: its data runs (a 336-bit PRBS9 section and two more windows, 67 ns instead of 40.5 on the long
channel: 1,580 CPU-s against 741 at tt) and its 88-bit preamble (384 bits a lane) raised what
`.ci/run` simulates beyond what CI's 120 minutes hold on 8 cores: `bash .ci/run` on a clean clone of
a630e7a (with attempt 2 merged) had, 51 minutes in, its six first lanes still in their decks and their
data runs, with the 0.30 fF lanes, the model benches and the faults not started; it was stopped there
(the branch's commits e1d4743 to aeb2670, merged at 425fca6, reverted after it).

| attempt | commit | what changed | tt | ss | ff |
|---|---|---|---|---|---|
| 0 | 1783742 | the model as it was: the pre tap's path read as a one-UI pulse and its step summed from it; isolated edge responses only; 24-bit preamble | 16.5 % (77.2 / 92.45 mV) | 30.0 % (67.0 / 95.70 mV) | 31.3 % (58.8 / 85.58 mV) |
| 1 | e1d4743 | a path that no slice group carries is not read; each carried path read as its own rising and falling steps; the settle check against each response's own size; a PRBS9 section in the data run and the least-squares correction of the dm path's steps fitted on it (40 UI); the lane's preamble 88 bits | no figure: the data run was refused | no figure: refused | stopped (the same schedule) |
| 2 | 18bf36e | attempt 1 with one still window after the main cursor's steps | **2.07 %** (90.54 / 92.45 mV) | **2.41 %** (93.40 / 95.70 mV) | **1.43 %** (82.47 / 83.67 mV) |
| 0x | 1614841 | attempt 0's model with the neighbours launched as the victim (model/xtalk.py; the lane's neighbours from benches/lane_neighbours.toml) | 8.21 % (93.56 / 101.94 mV) | 21.98 % (67.44 / 86.44 mV) | 15.48 % (63.67 / 75.34 mV) |
| 3 | f13aa18 | attempt 2's model on top of 0x, the lane's deck and 24-bit preamble as in 0x; the PRBS9 section a deck of its own (data_long_prbs9, data_short_prbs9) side by side with the data and timing runs | **1.19 %** (103.15 / 101.94 mV) | **2.71 %** (84.10 / 86.44 mV) | **0.50 %** (74.96 / 75.34 mV) |
| 4 | b1a3f05 | this version: the data runs drive no dpre event (no slice group carries the pre tap on their codes; the pre path's pulse had read back only the pad settling, which its step sum turned into a ramp of about 20 mV), so the responses hold the dm and dpost paths alone; and the lane trains its taps, Vref and DQS delay code on the model of its own block runs (the eye compared at the chosen 5 dB tap, the model's Vref and DQS codes and the neighbours' chosen skews); no dense-data correction, the 24-bit preamble | **4.38 %** (108.68 / 113.65 mV) | **6.38 %** (92.84 / 99.17 mV) | **0.43 %** (107.67 / 107.21 mV) |

Attempt 0: the lane runs from fresh clones of 1783742 (`signoff sim signoff/bytepodslice.toml lane
--corner C --at wire_ff=0.15`).

Attempt 1: `signoff sim signoff/bytepodslice.toml lane --corner C --at wire_ff=0.15` on clean clones of
e1d4743, tt, ss and ff side by side. At tt and ss the data run ended in the new settle check: the post
tap's rising step (81.5 mV at tt, 76.4 mV at ss) followed the main cursor's falling step by one window,
while the pad still moved 1.86 mV over the last ns of that window (0.32 V step), 9.0 and 8.9 mV carried
over the post step's window, above a tenth of it. The ff run was stopped on the same schedule. Read
from these two data runs (scratch, the settle check lifted), the fit on the PRBS9 section:

| corner | mean / rms of pad minus the isolated-edge sum, PRBS9 after 4 ns | rms left in the fit | held out: fitted on 4 to 14 ns, read on the last 7 ns (before / after) |
|---|---|---|---|
| tt | -13.2 / 13.6 mV | 1.00 mV | 13.39 / 1.33 mV rms (mean -13.07 / +0.42 mV) |
| ss | -16.4 / 16.9 mV | 1.07 mV | 16.64 / 1.42 mV rms (mean -16.26 / +0.47 mV) |

The held-out rms at tt for kernels of 24, 32, 40, 48 and 56 UI: 1.78, 1.36, 1.33, 1.30, 1.35 mV (ss:
1.88, 1.43, 1.42, 1.47, 1.39 mV); 40 UI kept.

Attempt 2: `signoff sim signoff/bytepodslice.toml lane --corner C --at wire_ff=0.15` on clean clones
of 18bf36e, tt, ss and ff side by side (with other work on the machine). The lane's eye at tt and ss is attempt
0's to 0.01 mV (92.45, 95.70 mV); at ff 83.67 mV against 85.58 (the compared bits are 64 bits later in
the stream). The model's block runs took 1,928 / 1,856 / 2,029 CPU-s (data_long 1,580 / 1,527 /
1,661 CPU-s, 862 / 860 / 860 FinFETs after merging; the timing run 348 CPU-s at tt); the lane's deck of
384 bits 6.6 CPU-s a bit at ss. The fit on the PRBS9 section: mean of pad minus the isolated-edge sum
-15.2 / -18.5 / -9.6 mV, rms left 0.61 / 0.72 / 0.55 mV.

Read again from the same run folders (scratch, the committed code): the lane's slicer input minus the
model's waveform over the 256 compared bits, with the correction mean -1.05 / -0.66 mV and 1.52 / 2.50
mV rms about the mean at tt / ss; with the kernels set to zero -15.84 / -18.64 mV and 2.91 / 3.68 mV,
and the model's eye 85.15 / 85.35 mV (7.9 / 10.8 %).

The lane's bit compare of these runs reads 128 errors at every corner: with the longer preamble the
received stream (read from half the preamble on, benches/lane.py `measure`) meets the compared bits 77 to
84 bits later, past the alignment's largest shift (MAX_LATENCY_BITS, 64). With the read starting 12 UI
before the first compared bit (the merge at 425fca6, `RX_READ_LEAD_BITS`), `lane.measure` read the same
lane.dat files with 0 errors in 256 at a shift of 52 (tt), 51 (ss) and 45 (ff), eyes 92.45 / 95.70 /
83.67 mV and 0.821 / 0.750 / 0.926 pJ/bit.

Attempt 0x: the lane runs of a clean clone of 1614841 (`signoff sim signoff/bytepodslice.toml lane
--corner C --at wire_ff=0.15`, tt, ss and ff side by side), their own printed `model_eye_mv`,
`eye_mv` and `model_error_pct`; 0 errors of 256 at every corner.

Attempt 3: the model bench on a clean clone of f13aa18 (`signoff sim signoff/bytepodslice.toml model
--corner C`, tt, then ss, then ff, each started once the one before was down to three ngspice runs,
at most eight of them at once, with other lane runs on the machine), and
the model's eye computed from that run's block runs (blocks.json) at the pattern and strobes of the
attempt 0x lane run of the same corner, as benches/lane.py computes it (`stateye.lane_model_eye`,
`stateye.model_error_pct`; strobes read again from the lane's lane.dat as `lane.measure` takes them,
which gives back its printed eye to 0.001 mV), by a scratch script (not committed). The lane's deck
is the same in both versions (benches/lane.py's deck, stimulus and 24-bit preamble are untouched), and
the trained codes of the model bench equal the lane's at each corner (tt 80 / 80, trims 5 / 4; ss 104
/ 101, trims 4 / 4; ff 61 / 62, trims 5 / 4). The lane bench of that branch makes the same three long-channel
block runs (data_long, data_long_prbs9, timing, decks as the model bench's) beside its deck; it was
not run on that branch.

| corner | model / lane eye | without the correction (kernels zero) | model - lane at the compared strobes, mean / rms | fit on the long PRBS9 run: mean of pad - isolated-edge sum / rms left | CPU s: data_long, data_long_prbs9, data_short, data_short_prbs9, timing (sum) |
|---|---|---|---|---|---|
| tt | 103.15 / 101.94 mV (**1.19 %**) | 99.84 mV (2.06 %) | -1.37 / 1.97 mV | -16.80 / 0.61 mV | 869.3, 766.8, 292.8, 622.8, 326.6 (2,878) |
| ss | 84.10 / 86.44 mV (**2.71 %**) | 73.58 mV (14.88 %) | -1.31 / 2.27 mV | -20.05 / 0.73 mV | 859.7, 725.7, 321.1, 571.1, 324.0 (2,802) |
| ff | 74.96 / 75.34 mV (**0.50 %**) | 70.97 mV (5.79 %) | -1.28 / 1.68 mV | -11.41 / 0.55 mV | 844.6, 758.4, 336.5, 624.2, 379.2 (2,943) |

Each corner's wall time is now its longest run's: the long channel's data run (45.5 ns of simulated
time: eight windows after the 5.5 ns start, against seven in 0x) at 845 to 870 CPU-s, the long PRBS9
run (26.8 ns: the 5.6 ns start and 336 bits) 726 to 767 CPU-s; attempt 2's one long data run of both
was 1,580 CPU-s at tt. In the lane, the three long-channel block runs (about 1,960 CPU-s at tt,
against 1,110 of 0x's two) run beside the deck (2,097 CPU-s at tt, 6.55 CPU-s a bit), so they do not
set its wall time on a machine with a core for each.

The PRBS9 run starts from its own settled state: the long pad still moves about 1.3 mV a ns when
the section starts (5.3 ns after the zero-volt start, tt); the fit read from 8 or 12 ns into the
section instead of 4 moved the correction's mean level under random data by 0.05 and 0.2 mV (-16.23,
-16.28, -16.04 mV) and its kernels by at most 1.1 mV (scratch reads of the tt run's waveforms of
57665a3, whose decks are f13aa18's). Its pad before the section lies within 0.1 mV of the data run's
before its first event (0.37007 / 0.37001 V at tt on the long channel).

The correction is part of the victim's dm path, so the model bench's rows move with it too: on the
same runs eye_width_long reads 0.366 UI at tt (6 dB post tap, no pre tap; 0.694 UI without the
neighbours), 0.342 UI at ss (5 dB post) and 0.366 UI at ff (6 dB post), eye_width_short 0.746 /
0.721 / 0.768 UI (the ss model bench exits 1 on eye_width_long, below its 0.35 UI). The neighbours are still
launched from the victim's isolated pad edges (model/xtalk.py): the correction is not carried into
them.

Attempt 4. Of the two causes that attempts 1 to 3 fixed, this version carries the first (the pre
tap's path) at no cost: the data runs are one 5 ns window shorter (35.5 ns on the long channel). The
second, the driver's offset under continuous data (about -13 to -19 mV), is not corrected, and the
row is met on these runs all the same. The codes differ from attempt 0x's: a 5 dB post tap instead of
4, the model's Vref and DQS codes (the strobes within 2 ps of the eye's widest point,
`benches/eye_scan.py`); how much of the change from 0x comes from the codes and how much from the pre
tap's path was not separated (no run of either alone was made). Each lane run now makes its block
runs before its deck (their choice sets the deck's codes): 1,067 to 1,157 CPU-s on the long channel
in these runs.
