# ci_time: `.ci/run` within 30 minutes on 8 cores

CI's hard limit is 120 minutes; the project aims at 30, so that a 2-core machine also stays inside the
limit. Nearly all of the time is the six transistor lane runs (tt, ss, ff at 0.15 and 0.30 fF a net),
which `signoff run` runs side by side.

| attempt | commit | what changed | `.ci/run` on 8 cores | a lane run |
|---|---|---|---|---|
| 1 | 9e5c11a | the first lane: every instance as drawn, PWL and PULSE sources, 1 ps step | 101 minutes | 81 to 100 CPU-minutes |
| 2 | ee6f2f5 | identical parallel instances merged into one with m (4611 to 2501 FinFETs), B sources without breakpoints, 1.25 ps step: 2.50 to 2.60 times less work a lane | 40 minutes (real 40 min 6 s, 212 CPU-minutes) | 30 to 38 CPU-minutes |
| 3 | 425ea5a | the same with the merge made to match m (one ODT enable net had been joined that is not identical; 2510 FinFETs): 2.49 to 2.59 times less work a lane, every figure at 0.15 fF within the step's own error (README, "What a lane costs") | 40 minutes (real 40 min 18 s, 211 CPU-minutes) | 30 to 38 CPU-minutes |
| 4 | 72291df | the trained lane: each lane trains first (ZQ replica table, slicer offsets, the sequencer RTL), the long lanes at both loads make the model's block runs one after the other before their decks, three short-channel lanes, the model, driver, slicer and logic benches and two faults added | 92 minutes (real 92 min 4 s, 506 CPU-minutes; its spec check 74.5 minutes, the faults 15.4) | deck 21 to 26 CPU-minutes (4.2 to 4.9 CPU-s a bit), and on each long lane 1,395 to 1,468 CPU-s of the model's block runs before it, at 0.30 fF too |
| 4 (landing) | 1783742 | the same benches (CI of the landing) | 86 minutes (5162 s) | |
| 5 | a630e7a | the model's block runs side by side with the lane's deck and with each other, none at 0.30 fF; and the model's dense-data correction (a 336-bit PRBS9 section in each data run, 67 ns instead of 40.5 on the long channel) with an 88-bit preamble (384 bits a lane) | stopped at 51 minutes: the six first lanes (0.15 fF, long and short) were still in their decks, the long lanes' data runs at 43 minutes, with about 20 ngspice processes on 8 cores; the 0.30 fF lanes, model benches and faults not started. By its parts (about 850 CPU-minutes) it would not have ended inside 120 | 384 bits; data_long 1,580 CPU-s |
| 6 | 514dfbb | attempt 5 without the dense-data correction and the longer preamble (the model of attempt 4; block runs side by side, none at 0.30 fF) | not seen to the end in the time it had: started on a clean clone at 06:03, tests and builds done by 06:08; the six first lanes (0.15 fF) ended 39 to 49 minutes in, the model bench at tt 51 minutes in; the three 0.30 fF lanes (no block runs) and the model benches at ss and ff started only then, so by its parts the spec check ends near 90 minutes and the faults after it near 110 | lane decks 5.5 to 6.0 CPU-s a bit (long), 5.2 to 5.7 (short); the long lanes' block runs 1,067 to 1,081 CPU-s beside their decks |
| 6 (landing) | b029d9e | the same benches (CI of the landing) | did not end inside CI's 7200 s: its spec check took 5684 s (26 of 34 items passed), the faults after it did not finish; the model bench at ff failed in its block run data_long (ngspice exit 1: three runs side by side wrote one .spiceinit in place, and one read it empty; docs/failures.md) | |
| 7 | 9e0db86 | the neighbours launched as the victim (this version's lanes and model); the .spiceinit race fixed; `make check` runs `signoff run -j` with twice the cores, so the 0.30 fF lanes started 20 minutes in instead of some 45 | 110.7 minutes (6642 s; its spec check 4092 s, the faults 2320 s), with a second `.ci/run` of this machine started 74 minutes in and stopped 17 minutes later, inside the faults' block runs; without it the faults' part is about 28 minutes by its runs (training, the three data_long runs of about 700 CPU-s, the model's choice and scans about 10 minutes), about 100 minutes in all. It ended SIGNOFF FAIL on one stale pending row alone (eye_height_wire2x, met at ss once the neighbours were launched as the victim), taken off the list at 2d57efc | long lanes 5.9 to 6.9 CPU-s a bit; each lane's training about 4 minutes |
| 7 (landing) | ea8b29a | the same benches (CI of the landing) | 117.9 minutes (7072 s), passed | |
| 8 | 0662020 | every lane at the nominal load makes its own block runs (its channel's data run and a timing run on that channel) before its deck and takes the model's choice (the three short lanes newly; the long lanes' block runs were made beside their decks before); the data runs one window shorter (no dpre event); the vertical eye by bisection (the model's choice a quarter of its CPU) | 108.6 minutes (6517 s; its spec check 5128 s, the faults 1141 s), alone on the machine | long decks 5.4 to 7.0 CPU-s a bit, short 5.3 to 6.2; the long lanes' block runs 1,041 to 1,122 CPU-s and the short lanes' 544 to 604, before their decks; the model bench at tt ended 35 minutes in (51 before) |
| 8 (landing) | c46bf86 | the same benches, with the docs and the folding of repeats after 0662020 (CI of the landing) | 86.9 minutes (5212 s), passed | |
| 9 | 15d2343 | the byte's ZQ comparator offset measured in every training (the lanes, the model, driver and tx benches: one ngspice run of 482 ns, beside the slicer runs in the lanes' training), the chopped ZQ search (twice the ZQ decisions, in the logic's model only), the tx bench's own ZQ training and ALU run before its deck | 117.2 minutes (7034 s; its spec check 5561 s, the faults 1241 s), alone on the machine | long decks 5.9 to 8.2 CPU-s a bit (at tt and ff 7.7 and 8.2 on the decks and codes that gave 5.4 to 7.0 in attempt 8; why was not measured), short 5.7 to 6.6; the long lanes at the nominal load ended 84 to 92 minutes in, every other run by 79 |
| 10 | c77180e | the renormalised channels, the slicer's aperture delay measured in every training and in the slicer bench (one ngspice run of about 27 CPU-s quiet, 18 runs), the model bench's Vref check before its training (about 75 CPU-s quiet) and, on the fault, its end there instead of the whole model; one neighbour step for both neighbours in every data run (Newton iterations -14 %); the slicer bench's passes reworked (each slicer its own tie cells; 654 against 944 CPU-s at tt on a quieter machine); every bench printing its own wall and CPU time (scripts/ci_table.py) | 126.3 minutes (7576 s by the shell: its spec check 6817 s, the faults 429 s, 5.5 minutes before the sign-off), SIGNOFF OPEN with both faults caught, past CI's 120; a lane run of this work shared the machine for the spec check's first 16 minutes and a test run for 7, and the machine's host took about 9 % of its time (top's steal) | the nominal-load long lanes 108.4 to 113.6 minutes of wall time and 66 to 73 CPU-minutes each (deck 40 to 46, block runs 19 to 20, training 5.3 to 5.5), the last to end; every other run by 102 minutes |
| 11 | 568d190 | the store of runs (benches/runstore.py) carried: at each corner the long lane, the short lane and the model bench make each identical training run (ZQ replica table and comparator offset, slicer pass, aperture) once and read it, the long lane and the model bench the long channel's data and timing runs, the short lane and the model bench the short channel's data run; the short lane and the model bench kept at the normal priority until their shared runs were made | 111.2 minutes (real 111 min 13 s by the shell; its spec check 6197 s, the faults about 5.6 minutes, 2 minutes before the sign-off), SIGNOFF OPEN with both faults caught, every figure the same as attempt 10's; nothing else ran on the machine | 616 CPU-minutes of bench runs against 736: the model benches 4.0 to 4.6 CPU-minutes each (33 before), the lanes' trainings made once a corner; the three lanes at doubled wire loads started about 30 minutes in (16 slots for 25 runs), at niceness 10 behind the long lanes, and ended last, 64 to 71 minutes later |
| 12 | 58472f2 | attempt 11 with every bench run started at once (`signoff run -j 32` for its 25 runs) and no run's priority changed (benches/runcost.py no longer lowers any), and the training trace's harness option (unused in CI) | 86.4 minutes (real 86 min 24 s by the shell; its spec check 4725 s, the faults 311 s, about 2 minutes before the sign-off), SIGNOFF OPEN with both faults caught, every figure equal to attempts 10 and 11; nothing else ran on the machine | 534 CPU-minutes of bench runs (less contention than attempt 11's 616 for the same work); the nominal-load long lanes 73 to 79 minutes of wall time, the last to end, their decks starting about 36 minutes in |
| 13 | 469ae78 | the half-rate DQS path (the lane deck 2892 FinFETs after merging, 2568 before), the lanes at doubled wire loads training and making block runs at that load as the nominal ones do (three block-run pairs more, about 17 CPU-minutes each), one wire load a net, and a third fault (the driver bench at three corners) | 97.6 minutes (real 97 min 39 s by the shell; its spec check 5327 s, the faults 364 s, about 2 minutes before the sign-off), SIGNOFF FAIL only on two stale pending rows (rows it met), all three faults caught; 12 bench runs of this version's docs (dqs_path, dly_cell, sa_slicer) shared the machine for its first 25 minutes and a test run for 30 | 633 CPU-minutes of the spec check's runs; the long lanes 78.7 to 88.8 minutes of wall time and 56 to 68 CPU-minutes each (deck 35 to 45, block runs 15 to 18, training 3 to 4), at either load, the last to end |
| 14 | 3158e3a | attempt 13 with the lane's DQS receiver mismatched, one supply source a block in the lane deck, the driver bench at every tap setting (about 8 CPU-minutes a corner), the shared clocked ALU, the RX crossing and the register banks in the logic; a run of the OpenROAD flow (`make flow`, 3 threads) beside it at niceness 19, not part of CI | 94.5 minutes (real 94 min 27 s by the shell; its spec check 5153 s, 85.9 minutes; the faults 457 s, 7.6 minutes, the vref fault's ff model run 7.5 of them); 595.7 CPU-minutes of the spec check's bench runs and 36.5 of the faults' (scripts/ci_table.py); the long lanes 77.8 to 85.9 minutes each |
| 15 | ab02a30 | attempt 14's benches as they stood at ab02a30, the training and block runs at a corner still read from one bench by another; no flow bench | 63.1 minutes (its spec check 59.7 minutes, the faults 3.1; 1134 tests in 17.7 minutes beside the sign-off), nothing else on the machine | 399.5 CPU-minutes of the spec check's bench runs, 17.9 of the faults'; a long lane's block runs 11.2 to 11.9 CPU-minutes, a short lane's 6.6 to 7.2, a lane deck 20.5 to 26.2 |
| 16 | 8e58d33 | every bench makes every run its figures come from (no bench reads another's runs, nothing is kept between runs); the flow bench (at most 40 CPU-minutes) counted in, not yet a bench of this configuration | estimated, not run as a whole: about 77 minutes (spec check about 74, faults 3.1), about 518 CPU-minutes on the machine during the spec check | the model bench at tt alone: 22.9 minutes, 31.6 CPU-minutes on a shared machine, about 20 in the terms of attempt 15's CI |
| 17 | b77d8f1 | every bench making every run its figures come from, the lanes with the DQS path's mismatch, the aperture on the lane's probe; no flow bench | 111.7 minutes, SIGNOFF FAIL on its faults check alone (the logic fault's patch no longer applied); its first 51 minutes beside a flow run of the same session | 705.4 CPU-minutes of the spec check's runs; lane decks 29.1 to 35.8 CPU-minutes, a long lane's block runs 16.2 to 17.8 |
| 18 | 504d6e7 | attempt 17's benches (the commits after it: the logic fault's patch regenerated, a test helper, docs) | 53.1 minutes (12:29 to 13:22 by the clock; its spec check 49.4 minutes, the faults 3.2), SIGNOFF OPEN, all three faults caught, every figure equal to attempt 17's; nothing else on the machine | 370.6 CPU-minutes of the spec check's runs, 18.5 of the faults'; lane decks 17.0 to 21.8 CPU-minutes, a long lane's block runs 7.8 to 8.7, a short lane's 4.7 to 5.1 |
| 19 | fb8e436 | attempt 18's benches (the commits after it: the flow's floorplan and slew margin, which no CI bench runs, and docs) | 57.9 minutes (14:46 to 15:44 by the clock; its spec check 53.3 minutes, the faults 4.0), SIGNOFF OPEN, all three faults caught, every figure equal to attempt 18's; nothing else on the machine | 400.2 CPU-minutes of the spec check's runs, 23.9 of the faults'; the long lane at ff 53.3 minutes of wall time and 36.9 CPU-minutes, the last to end |
| 20 | 1929b23 | attempt 19's benches with the read training in the logic (52 logic bench cases, 15 of them the read training's, 5.4 CPU-minutes against 2.5), the lane's modes beyond CI (make targets, not in CI), and the project's own read-training rows | 59.7 minutes (19:08 to 20:08 by the clock; its spec check 55.4 minutes, the faults 3.5), SIGNOFF OPEN, all three faults caught, every figure of the specification's rows equal to attempt 19's but logic_cases (52); nothing else on the machine | 413.5 CPU-minutes of the spec check's runs, 22.9 of the faults'; the long lane at ff 55.4 minutes of wall time and 37.2 CPU-minutes, the last to end |
| 21 | 0db5ba4 | attempt 20's benches (the commits after it: one reader of a bench's printed figures for the tables, the datasheet's recorded runs, docs) | 67.1 minutes (20:09:35 to 21:16:43 by the clock; its spec check 62.6 minutes, the faults 3.9), SIGNOFF OPEN, all three faults caught, every figure equal to attempt 20's; nothing else on the machine | 468.4 CPU-minutes of the spec check's runs, 24.6 of the faults'; the long lane at ff 62.6 minutes of wall time and 42.6 CPU-minutes, the last to end |

Runs: attempt 1 as its closing figures give it; attempts 2, 3, 4 and 7 to 13 by `bash .ci/run` on a clean
clone of the commit with an empty HOME and CI=true, timed by the shell (attempt 2 with two other lane runs of this
machine still going for its first few minutes, attempt 3 alone); the rows marked landing are the CI runs of the landings themselves.

Best figure: 40 minutes. What is left, with exact reductions only: the deck's FinFETs are now spread over
blocks with no identical parallel instances (receiver, DQS path, demux, serializer) and the binary
driver groups, and a longer step moves the ss eye and the ff strobe beyond the step's own error
(1.5 ps: +2.84 mV, 1.58 ps). Further cuts would come from fewer lane runs in CI or fewer bits a run,
neither of which the rows allow today (at least 254 compared bits at every corner).

Why attempts 4 to 6 took near or past the limit. `signoff run` hands each bench run one core of its
`-j` (by default the machine's cores) and starts the runs in the order of the limits' rows. The nine
lane runs are the longest (25 minutes of a quiet core each, 40 to 49 minutes on the loaded machine),
and the rows of the three at doubled wire loads come late in that order: with 8 slots the six first
lanes and the model, driver, tx and slicer runs filled them, and the 0.30 fF lanes started only some
45 to 50 minutes in (seen in the run of attempt 6), so the spec check took about two lane runs end to
end although the machine's cores were not all busy in its second half. From attempt 7 `make check`
passes `-j` twice the cores (Makefile, JOBS): every long run starts near the beginning; the work and
each run's one ngspice thread are the same.

A store of runs was built and not carried (branch runstore, kept in the history by merge 612b10a): the
lane, the short lane and the model bench at one corner would read one another's identical block and
training runs through a key of every line ngspice reads. Each bench makes its own block runs at its own
corner, and benches share no results, so this version does not use it; by the runs' CPU it would have
saved about 70 CPU-minutes of a `.ci/run`.

Attempt 8, where its time went. The spec check (85.5 minutes) is longer than attempt 7's (68) because
each lane at the nominal load now makes its block runs before its deck: the three long lanes at
0.15 fF started their decks 35 minutes in and ended 79 minutes in, the last runs of the check; the
short lanes' block runs are new (about 1,700 CPU-s in all). The faults took half their former time
(19 minutes against 39): the model bench's choice of codes is a quarter of its former CPU, and its
data runs a window shorter. In the last 13 minutes of the spec check fewer runs than cores were
left (the three long lanes and one at 0.30 fF), so the check does not end at its CPU seconds over 8
cores. The landing of attempt 7 took 117.9 minutes against attempt 7's 110.7 here, so the landing's
machine may be slower than this one: attempt 8 leaves about 11 minutes of CI's 120 here, less there.
What would cut it next, untried: the long lanes' training and block runs given the machine first
(they are the longest chain), the neighbours' step run once for both neighbours (the channel is
symmetric by construction; the two responses differ by 0.25 mV, the solver's own), and fewer CPU
seconds in the slicer bench's six runs (about 800 CPU-s each).

Attempt 9, where its time went. The benches and their order are attempt 8's, with one short ngspice
run more in each training and the tx bench's training; the spec check took 92.7 minutes against
85.5. The three long lanes at the nominal load were again its last runs (84 to 92 minutes from its
start; every other run had ended by 79, the 0.30 fF lanes, which waited 13 to 14 minutes for a slot,
among the last), and their decks took 10 to 20 % more CPU seconds a bit than
the same decks on the same codes in attempt 8, which by itself accounts for most of the difference;
the cause of that was not measured (the machine is 8 cores, one thread each, with sixteen bench runs
started on it). The check is CPU-bound: more runs than cores from its start to about 70 minutes in,
so a higher priority for the long lanes would move their end but not the check's by much.
The landing of attempt 8 took 86.9 minutes where this machine gave 108.6, and that of attempt 7 117.9
where it gave 110.7: the landing's machine runs either way of this one, and attempt 9 leaves under 3
minutes of CI's 120 here. What would cut it next, untried: fewer CPU seconds in the slicer bench (six
runs of 740 to 810 CPU-s) and the neighbours' step run once for both neighbours in the data runs.

Attempt 10, every bench run of the `.ci/run` of c77180e (`scripts/ci_table.py build/signoff/bytepodslice`,
which `.ci/run` now prints: each run's wall and CPU minutes from its own log, `wall_s_run` and
`cpu_s_run` of benches/runcost.py, and the parts the lanes and the model bench print; a fault's run is
named by its folder):

| run | wall min | CPU min | deck CPU min | block runs CPU min | training CPU min |
|---|---|---|---|---|---|
| faults/logic_zq_one_pass/run/spec/logic/tt | 3.4 | 4.7 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ff | 7.0 | 7.7 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ss | 1.5 | 1.3 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/tt | 1.9 | 2.6 |  |  |  |
| spec/driver/ff | 24.1 | 7.2 |  |  |  |
| spec/driver/ss | 24.2 | 7.3 |  |  |  |
| spec/driver/tt | 23.8 | 7.2 |  |  |  |
| spec/lane/ff | 113.6 | 72.5 | 45.9 | 19.7 | 5.5 |
| spec/lane/ff_wire_ff_0.3 | 81.5 | 50.1 | 44.5 |  | 5.4 |
| spec/lane/ss | 108.4 | 66.2 | 40.3 | 18.7 | 5.3 |
| spec/lane/ss_wire_ff_0.3 | 70.6 | 41.3 | 36.0 |  | 5.1 |
| spec/lane/tt | 110.6 | 69.3 | 43.5 | 18.9 | 5.4 |
| spec/lane/tt_wire_ff_0.3 | 78.7 | 47.5 | 42.2 |  | 5.1 |
| spec/lane_short/ff | 102.0 | 58.7 | 40.8 | 11.4 | 5.4 |
| spec/lane_short/ss | 94.0 | 52.4 | 35.4 | 10.4 | 5.4 |
| spec/lane_short/tt | 99.2 | 56.4 | 38.9 | 11.0 | 5.5 |
| spec/logic/tt | 7.2 | 5.2 |  |  |  |
| spec/model/ff | 54.2 | 33.5 |  | 24.1 |  |
| spec/model/ss | 55.7 | 33.4 |  | 23.5 |  |
| spec/model/tt | 53.4 | 32.7 |  | 23.2 |  |
| spec/reset/tt | 0.0 | 0.0 |  |  |  |
| spec/slicer/ff | 41.1 | 13.1 |  |  |  |
| spec/slicer/ff_wire_ff_0.3 | 26.8 | 13.6 |  |  |  |
| spec/slicer/ss | 41.2 | 13.1 |  |  |  |
| spec/slicer/ss_wire_ff_0.3 | 26.7 | 13.2 |  |  |  |
| spec/slicer/tt | 41.7 | 13.4 |  |  |  |
| spec/slicer/tt_wire_ff_0.3 | 27.3 | 13.6 |  |  |  |
| spec/tx/ss | 26.6 | 7.7 |  |  |  |
| spec/tx/ss_wire_ff_0.3 | 18.3 | 7.4 |  |  |  |
| sum of the spec check's runs | 1350.7 | 736.0 | | | |
| sum of the faults' runs | 13.8 | 16.3 | | | |

Where its time went. 736 CPU-minutes of bench runs over a spec check of 113.6 minutes: 6.5 of the 8
cores busy on average, with about 9 % of the machine's time taken by its host. The CPU a FinFET
iteration costs is about 1.7 times a quiet core's (15 us against 8.8 at review), so the runs' CPU
seconds are the loaded machine's. The lanes are 510 of the 736 CPU-minutes (their decks 367, their
block runs 90, their trainings 48), the model benches 100, the slicer benches 80. The spec check ends
on the three long-channel lanes at the nominal load, whose training, block runs and deck run one
after the other (66 to 73 CPU-minutes each, their decks starting 46 minutes in). The faults took 7.2
minutes against 20.7 in attempt 9: the model bench ends at its Vref check on the planted slip (1.5 to
7.0 minutes; at ff ngspice's transient fallback for the DAC's operating points at all eight codes).

Changed after this run, not yet timed in a whole `.ci/run`: `make check` runs the tests beside the
sign-off (3.8 minutes of this run came before the sign-off for them), and every bench run but the
three long lanes at the nominal load lowers its own priority (benches/runcost.py
behind_the_long_lanes), so that their chain takes the cores first. By this run's figures the two are
worth about 4 and up to 10 minutes; the landing of attempt 9 took 103 minutes where this machine gave
117. What would cut it next, untried: the DAC's operating points under the fault stopped at the first
that fails, and the timing run's five delay codes (about 7 CPU-minutes of a quiet core in every
nominal-load lane and model bench).

The landing of attempt 10's version (290cc60, with the tests beside the sign-off and the long lanes'
priority) did not end inside CI's 7200 s: its spec check took 6704 s, and the faults after it did not
finish in time.

Attempt 11, every bench run of the `.ci/run` of 568d190 (`scripts/ci_table.py`, as `.ci/run` prints it;
a run that read its training or block runs from the store of runs shows 0.0 there, since their CPU is
counted once, in the run that made them):

| run | wall min | CPU min | deck CPU min | block runs CPU min | training CPU min |
|---|---|---|---|---|---|
| faults/logic_zq_one_pass/run/spec/logic/tt | 2.8 | 4.6 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ff | 5.6 | 6.7 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ss | 1.3 | 1.4 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/tt | 1.7 | 2.7 |  |  |  |
| spec/driver/ff | 33.6 | 7.5 |  |  |  |
| spec/driver/ss | 33.7 | 7.5 |  |  |  |
| spec/driver/tt | 33.7 | 7.6 |  |  |  |
| spec/lane/ff | 75.0 | 66.0 | 45.1 | 19.6 | 0.0 |
| spec/lane/ff_wire_ff_0.3 | 70.5 | 48.0 | 42.1 |  | 5.8 |
| spec/lane/ss | 68.6 | 63.7 | 38.5 | 18.2 | 5.4 |
| spec/lane/ss_wire_ff_0.3 | 63.9 | 39.8 | 34.0 |  | 5.6 |
| spec/lane/tt | 71.7 | 65.7 | 42.3 | 18.8 | 3.1 |
| spec/lane/tt_wire_ff_0.3 | 70.0 | 45.4 | 39.3 |  | 5.9 |
| spec/lane_short/ff | 90.7 | 56.2 | 38.0 | 11.6 | 5.6 |
| spec/lane_short/ss | 85.1 | 45.3 | 33.2 | 10.5 | 0.0 |
| spec/lane_short/tt | 89.1 | 50.8 | 36.4 | 11.0 | 2.4 |
| spec/logic/tt | 6.7 | 4.8 |  |  |  |
| spec/model/ff | 30.7 | 4.0 |  | 0.0 |  |
| spec/model/ss | 32.7 | 4.6 |  | 0.0 |  |
| spec/model/tt | 29.6 | 4.0 |  | 0.0 |  |
| spec/reset/tt | 0.0 | 0.0 |  |  |  |
| spec/slicer/ff | 54.3 | 13.6 |  |  |  |
| spec/slicer/ff_wire_ff_0.3 | 33.1 | 12.7 |  |  |  |
| spec/slicer/ss | 54.1 | 13.5 |  |  |  |
| spec/slicer/ss_wire_ff_0.3 | 33.7 | 12.6 |  |  |  |
| spec/slicer/tt | 55.0 | 13.8 |  |  |  |
| spec/slicer/tt_wire_ff_0.3 | 34.2 | 12.9 |  |  |  |
| spec/tx/ss | 35.2 | 8.1 |  |  |  |
| spec/tx/ss_wire_ff_0.3 | 23.8 | 7.6 |  |  |  |
| sum of the spec check's runs | 1208.8 | 615.9 | | | |
| sum of the faults' runs | 11.4 | 15.4 | | | |

Where its time went. The store took 120 CPU-minutes off (616 against 736): at each corner one training
instead of three, one long-channel data and timing run instead of two, one short-channel data run
instead of two; the model benches now cost 4.0 to 4.6 CPU-minutes of their own (the Vref check, the
choice and the scans). Every figure each bench run printed, its cost figures aside (CPU and wall
seconds, Newton iterations, work), equals attempt 10's to the last digit printed (the `name = value`
lines of all 25 runs' logs compared): the same decks, read instead of run again. The spec check still took 103.3 minutes, because of the order the runs got the machine in:
`signoff run -j 16` started 16 of the 25 runs, and the three lanes at doubled wire loads, whose rows come
late, started 30 to 35 minutes in, once the driver and model runs had ended; at niceness 10
(benches/runcost.py then lowered every run but the nominal-load long lanes) they got about 30 % of a
core while the other lanes ran (about 12 CPU-minutes in their decks' first 26 to 29 minutes), and ended
last, 64 to 71 minutes after their start, with fewer runs than cores for the spec check's last 30 minutes. The
nominal-load long lanes, given the cores first, ended 69 to 75 minutes in. So the priorities moved the
end later, not earlier: with runs of 40 to 66 CPU-minutes each and 616 in all, the check ends soonest
when every run starts at once and all share the cores alike (the longest run is under the total over 8
cores). From 58472f2 `make check` passes `-j 32` (every run at once) and no bench run changes its
priority.

Attempt 12, every bench run of the `.ci/run` of 58472f2 (as attempt 11's table):

| run | wall min | CPU min | deck CPU min | block runs CPU min | training CPU min |
|---|---|---|---|---|---|
| faults/logic_zq_one_pass/run/spec/logic/tt | 2.6 | 4.1 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ff | 5.1 | 6.0 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ss | 1.0 | 1.1 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/tt | 1.4 | 2.2 |  |  |  |
| spec/driver/ff | 22.1 | 6.7 |  |  |  |
| spec/driver/ss | 22.2 | 6.7 |  |  |  |
| spec/driver/tt | 21.9 | 6.7 |  |  |  |
| spec/lane/ff | 78.7 | 57.4 | 39.0 | 17.2 | 0.0 |
| spec/lane/ff_wire_ff_0.3 | 63.3 | 40.4 | 35.3 |  | 4.9 |
| spec/lane/ss | 73.1 | 50.8 | 32.9 | 16.3 | 0.0 |
| spec/lane/ss_wire_ff_0.3 | 57.5 | 35.0 | 29.6 |  | 4.9 |
| spec/lane/tt | 76.2 | 58.9 | 36.7 | 16.6 | 4.5 |
| spec/lane/tt_wire_ff_0.3 | 60.7 | 37.8 | 32.8 |  | 4.9 |
| spec/lane_short/ff | 68.5 | 49.9 | 33.2 | 10.6 | 5.2 |
| spec/lane_short/ss | 62.3 | 43.6 | 27.9 | 9.6 | 4.9 |
| spec/lane_short/tt | 64.6 | 41.6 | 29.7 | 10.4 | 0.6 |
| spec/logic/tt | 9.4 | 4.8 |  |  |  |
| spec/model/ff | 37.8 | 3.4 |  | 0.0 |  |
| spec/model/ss | 38.4 | 4.0 |  | 0.0 |  |
| spec/model/tt | 37.3 | 3.5 |  | 0.0 |  |
| spec/reset/tt | 0.0 | 0.0 |  |  |  |
| spec/slicer/ff | 32.5 | 11.6 |  |  |  |
| spec/slicer/ff_wire_ff_0.3 | 32.4 | 11.5 |  |  |  |
| spec/slicer/ss | 32.3 | 11.5 |  |  |  |
| spec/slicer/ss_wire_ff_0.3 | 32.1 | 11.3 |  |  |  |
| spec/slicer/tt | 32.6 | 11.6 |  |  |  |
| spec/slicer/tt_wire_ff_0.3 | 31.9 | 11.6 |  |  |  |
| spec/tx/ss | 23.1 | 7.1 |  |  |  |
| spec/tx/ss_wire_ff_0.3 | 22.4 | 6.9 |  |  |  |
| sum of the spec check's runs | 1033.3 | 534.3 | | | |
| sum of the faults' runs | 10.0 | 13.4 | | | |

Where its time went. With every run started at once and all sharing the cores alike, the machine
stayed busy to the end: 534 CPU-minutes over a spec check of 78.8 minutes is 6.8 of the 8 cores on
average, against 6.0 in attempt 11, and the same work took 13 % fewer CPU-seconds (fewer runs
waiting on one another's caches at once: the per-run CPU of the same decks fell, e.g. the long ff
deck 45.1 to 39.0 CPU-minutes). The spec check now ends on the three nominal-load long lanes again
(73 to 79 minutes): sharing the cores alike with 24 other runs, their training and block runs (16 to
17 CPU-minutes of their own, the rest read from the store) took about 36 minutes, and only then did
their decks start. By the runs'
CPU the check cannot end before about 67 minutes (534 over 8 cores); what is left between that and
78.8 is that chain. What would cut it next, untried: the long lanes' chain given a moderate share
more than the rest in its first half hour only, or their deck split in two runs side by side (not an
exact reduction: each half needs its own settling preamble and tail). On 2 cores it would take about
3.5 to 4.5 hours by its CPU minutes (534 on this loaded machine, fewer on a quieter one; estimated,
not run).

Attempt 13, every bench run of the `.ci/run` of 469ae78 (as `.ci/run` prints it, `scripts/ci_table.py`):

| run | wall min | CPU min | deck CPU min | block runs CPU min | training CPU min |
|---|---|---|---|---|---|
| faults/logic_zq_one_pass/run/spec/logic/tt | 2.6 | 4.0 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ff | 4.5 | 4.3 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ss | 4.6 | 4.4 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/tt | 4.6 | 4.5 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ff | 5.9 | 6.7 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ss | 1.2 | 1.1 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/tt | 1.1 | 1.5 |  |  |  |
| spec/driver/ff | 22.7 | 5.9 |  |  |  |
| spec/driver/ss | 22.4 | 5.8 |  |  |  |
| spec/driver/tt | 22.6 | 6.0 |  |  |  |
| spec/lane/ff | 88.8 | 67.5 | 44.9 | 17.1 | 4.3 |
| spec/lane/ff_wire_ff_0.3 | 88.1 | 66.8 | 43.7 | 17.7 | 4.2 |
| spec/lane/ss | 82.2 | 60.0 | 37.7 | 16.6 | 4.2 |
| spec/lane/ss_wire_ff_0.3 | 78.7 | 55.9 | 34.8 | 15.4 | 4.2 |
| spec/lane/tt | 85.7 | 62.8 | 41.9 | 16.6 | 3.1 |
| spec/lane/tt_wire_ff_0.3 | 84.4 | 63.0 | 40.8 | 16.7 | 4.3 |
| spec/lane_short/ff | 80.6 | 51.7 | 40.6 | 10.3 | 0.0 |
| spec/lane_short/ss | 75.4 | 46.4 | 35.8 | 9.7 | 0.0 |
| spec/lane_short/tt | 78.4 | 50.3 | 38.1 | 10.0 | 1.3 |
| spec/logic/tt | 10.1 | 4.2 |  |  |  |
| spec/model/ff | 40.3 | 3.2 |  | 0.0 |  |
| spec/model/ss | 41.3 | 3.6 |  | 0.0 |  |
| spec/model/tt | 40.3 | 3.4 |  | 0.0 |  |
| spec/reset/tt | 0.0 | 0.0 |  |  |  |
| spec/slicer/ff | 35.0 | 10.7 |  |  |  |
| spec/slicer/ff_wire_ff_0.3 | 35.2 | 10.8 |  |  |  |
| spec/slicer/ss | 34.8 | 10.7 |  |  |  |
| spec/slicer/ss_wire_ff_0.3 | 34.9 | 10.4 |  |  |  |
| spec/slicer/tt | 35.3 | 10.9 |  |  |  |
| spec/slicer/tt_wire_ff_0.3 | 35.1 | 10.7 |  |  |  |
| spec/tx/ss | 23.8 | 6.2 |  |  |  |
| spec/tx/ss_wire_ff_0.3 | 23.6 | 6.1 |  |  |  |
| sum of the spec check's runs | 1199.7 | 632.9 | | | |
| sum of the faults' runs | 24.6 | 26.6 | | | |

Where its time went. The spec check (88.8 minutes) again ends on the long lanes, now all six of them:
the doubled-load lanes train and make their block runs at that load (15 to 18 CPU-minutes each that
attempt 12 did not spend), so each of the six has the chain of training, block runs and deck, and the
deck is about 12 % larger (the half-rate DQS path's four rails; 35 to 45 CPU-minutes against 30 to 39).
The faults took 6.1 minutes (the third fault's three driver runs beside the other two). 633
CPU-minutes over 8 cores is 79 minutes, so by its CPU alone the check cannot end much before 80
minutes; the first 25 minutes shared the machine with this version's 12 documentation runs of the DQS
benches and a 30-minute test run (not part of CI), which the figure includes. Nothing was cut in this
attempt; against CI's 120 it leaves about 22 minutes on this machine, and a landing machine has run up
to 15 % slower or faster than this one. On 2 cores it would take about 4.5 to 5.5 hours (633
CPU-minutes; estimated, not run).

Attempt 15, the `.ci/run` of ab02a30 on a clean clone with nothing else on the machine (its figures
as that run gave them; no per-run table of it is kept here): 63.1 minutes, of which the spec check
59.7 and the faults 3.1; 399.5 CPU-minutes of the spec check's bench runs and 17.9 of the faults';
1134 tests in 17.7 minutes of one core beside the sign-off. A long lane's block runs took 11.2 to 11.9
CPU-minutes, a short lane's 6.6 to 7.2, each slicer run 7.2 to 7.6, each driver run 5.5 to 6.3, each
lane deck 20.5 to 26.2; the model benches and one of the two lanes at each corner's own load read
their training and block runs from the lane that made them, and counted 0 CPU for them. The machine
was busy 417.2 CPU-minutes (the bench runs and the tests) over the 59.7 minutes: 6.99 cores on average.

Attempt 16, every bench making every run its figures come from (8e58d33), estimated, not run as a
whole `.ci/run`.

Measured: `signoff sim signoff/bytepodslice.toml model --corner tt` on a clean clone of 8e58d33 (niceness
5, a machine shared with other work at a load of 9 to 14 on its 8 cores): 22.9 minutes of wall time
(`wall_s_run` 1371.1), 1895.7 CPU-s (`cpu_s_run`): the Vref check 79.6, the block runs 1324.7
(data_long 629.7, data_short 254.4, timing 440.6; `cpu_s_blocks`), the rest 491.4 (the training's four
ngspice runs, the logic's runs, the choice). Its figures are those it printed when it read its runs from
the lanes: eye_width_long 0.57708 UI, eye_width_short 0.79014 UI, aperture 3.97 ps (the README's table
of 469ae78: 0.577, 0.790 UI, 3.97 ps). Every deck of that run folder is made once (nine decks, nine
different contents). The whole choice, run again on that run's blocks.json in the same clean clone,
took 60.3 (long) and 37.3 (short) CPU-s, of which the post-tap-only choice 8.3 and 9.0.

The same block runs (data_long and timing, 1070.3 CPU-s) took 11.2 to 11.9 CPU-minutes (672 to 714 s)
in each long lane of attempt 15's CI, so this machine gave 1.50 to 1.59 times CI's CPU-s for the same
decks; by that ratio the model bench costs about 20 CPU-minutes (19.9 to 21.1) in CI's terms.

| part | attempt 15 (measured) | attempt 16 (estimated) | how |
|---|---|---|---|
| the spec check's bench runs | 399.5 CPU-min | about 460 | attempt 15 plus, at each of the three corners, the model bench's own Vref check, training and block runs (about 20 CPU-min against about 3.4 of its own when it read them, as in attempt 13: +51) and the training of the lane that read it (about 3.2: the model bench's training above, about 300 CPU-s by its four runs' wall times, in CI's terms: +9.6) |
| the flow bench | none | at most 40 CPU-min | its target; up to 3 threads |
| the tests beside the sign-off | 17.7 CPU-min | 17.7 | the same suite |
| the machine's CPU during the spec check | 417.2 CPU-min | about 518 | |
| the spec check | 59.7 min | about 74 | at attempt 15's 6.99 cores busy on average |
| the faults | 3.1 min (17.9 CPU-min) | 3.1 | the same benches |
| `.ci/run` on 8 cores | 63.1 min | about 77 | 0.3 minutes of builds and set-up besides |
| `.ci/run` on 2 cores | | about 4.5 hours | 460 + 40 + 17.7 + 17.9 CPU-min over 2 cores; estimated, not run |

The critical path. A long lane's chain is its training (four runs side by side, the longest the slicer
pass: 3.0 of the training's 3.0 minutes of wall time in the model bench's run above, about 2
CPU-minutes in CI's terms), its block runs (data_long, about 6.8 CPU-minutes in CI's terms, beside the timing
run) and its deck (20.5 to 26.2): about 29 to 35 CPU-minutes on one process. The flow's is at most its
40 CPU-minutes, less where its threads share the work (synthesis to detailed placement under 4
CPU-minutes, then the repair after the tree and detailed routing). The check's 518 CPU-minutes over 8
cores take at least 64.7 minutes at full use, 74 at attempt 15's use; over that time a chain of 35
CPU-minutes needs under half a core on average, which it gets when all runs share the cores alike. So
the check ends at its CPU, with the long lanes last (as in attempts 12 and 13), not on a chain; a flow
that ran 40 CPU-minutes on one thread would be the longest chain and end a few minutes after them.

What was looked at, with the numbers:
- Order in `make check`: `signoff run -j 32` starts all 25 runs (26 with the flow bench) at once, so the
  order of starting is moot. A priority for the longest chains (the flow and the long lanes) cannot end
  a CPU-bound check sooner than its CPU allows; it moves which run ends last (attempt 11 measured it
  ending later). Not changed.
- The tests beside the sign-off: 17.7 CPU-minutes, about 2.5 minutes of the check at 6.99 cores. At a
  lower priority they would get cores only once fewer runs than cores are left, near the check's end
  (its last runs are the nine lane decks, one process each, ending within minutes of one another), and
  would then need most of their 17.7 minutes after it. Kept beside it at its priority.
- A run made twice within one bench: none. The model bench's nine decks are each made once (above);
  the lane makes its training's four runs, its two block runs and its deck; the driver bench its
  replica table, comparator offset and two driver runs; the tx bench its replica table, comparator
  offset and deck; the slicer bench its passes, a seed measured again only where the second search
  moved its trim.
- Runs whose figures no row or bench check reads: every bench run of the spec check serves rows
  (lane and lane_short at every corner, the lanes at doubled loads at every corner for prbs_wire2x,
  the model at every corner for the eye widths, driver, slicer at both loads, tx at ss at both loads,
  logic, reset). Within the model bench the post-tap-only choice and the skew scan are figures no row
  reads; the post-only choice is 17 CPU-s of a run's 1,896 here (under 0.2 CPU-minutes of CI a corner),
  too little to be worth its figures.
- Not exact, so not taken: the Vref DAC is 276 of a lane deck's ~3,900 FinFETs, static in every run
  (about 7 % of a deck's device evaluation, which is 87 % of its CPU: about 6 %, some 13 of the nine
  decks' roughly 210 CPU-minutes); a source in its place would be an ideal source inside the IP.

Against CI's limits: about 77 minutes leaves about 13 under the 90 aimed at and 43 under the hard 120
on the machine of attempt 15; a landing machine has run up to 15 % slower or faster than this one
(attempt 13), which would give about 89 at worst. Every figure of attempt 16 but the model bench's
run is estimated from attempt 15's CPU-minutes; the `.ci/run` of the version with the flow bench gives
the figure.

Attempt 17, the `.ci/run` of b77d8f1 on a clean clone (8 cores, an empty HOME), every bench making every run its figures come from, the lanes with the DQS path's mismatch, the aperture on the lane's probe, no flow bench. It ended in 111.7 minutes, SIGNOFF FAIL on its faults check alone (the logic fault's patch no longer applied to rtl/seq.sv; regenerated after it). Its first 51 minutes shared the machine with a flow run of the same session (2 threads at nice 15; the kernel's autogroup is on, so the nice did not hold it back: it took about 1.8 cores), so the figure is an upper bound. 705 CPU-minutes over 8 cores is 88 minutes: the check is bound by its CPU. Each bench run's wall and CPU minutes, as `.ci/run` printed them (`scripts/ci_table.py`):

| run | wall min | CPU min | deck CPU min | block runs CPU min | training CPU min |
|---|---|---|---|---|---|
| faults/post_tap_from_main/run/spec/driver/ff | 4.7 | 6.9 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ss | 4.5 | 6.9 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/tt | 3.7 | 5.7 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ff | 4.5 | 5.4 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ss | 0.8 | 0.8 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/tt | 0.9 | 1.2 |  |  |  |
| spec/driver/ff | 42.0 | 8.9 |  |  |  |
| spec/driver/ss | 42.5 | 9.1 |  |  |  |
| spec/driver/tt | 36.0 | 8.1 |  |  |  |
| spec/lane/ff | 105.3 | 60.5 | 35.6 | 17.8 | 5.7 |
| spec/lane/ff_wire_ff_0.3 | 105.2 | 60.5 | 35.8 | 17.7 | 5.7 |
| spec/lane/ss | 101.7 | 56.6 | 32.1 | 17.0 | 5.8 |
| spec/lane/ss_wire_ff_0.3 | 98.8 | 52.7 | 29.1 | 16.2 | 5.7 |
| spec/lane/tt | 102.6 | 57.3 | 33.5 | 16.8 | 5.6 |
| spec/lane/tt_wire_ff_0.3 | 103.0 | 57.9 | 34.1 | 16.9 | 5.6 |
| spec/lane_short/ff | 100.4 | 52.5 | 35.2 | 10.8 | 5.7 |
| spec/lane_short/ss | 95.6 | 47.3 | 30.6 | 9.9 | 5.7 |
| spec/lane_short/tt | 97.8 | 49.7 | 32.7 | 10.3 | 5.7 |
| spec/logic/tt | 25.6 | 5.8 |  |  |  |
| spec/model/ff | 68.8 | 31.4 |  | 22.2 |  |
| spec/model/ss | 68.3 | 30.3 |  | 20.6 |  |
| spec/model/tt | 68.6 | 31.0 |  | 21.8 |  |
| spec/reset/tt | 0.9 | 0.1 |  |  |  |
| spec/slicer/ff | 62.4 | 12.5 |  |  |  |
| spec/slicer/ff_wire_ff_0.3 | 62.3 | 12.3 |  |  |  |
| spec/slicer/ss | 61.6 | 12.0 |  |  |  |
| spec/slicer/ss_wire_ff_0.3 | 62.3 | 12.3 |  |  |  |
| spec/slicer/tt | 62.0 | 12.2 |  |  |  |
| spec/slicer/tt_wire_ff_0.3 | 62.3 | 12.4 |  |  |  |
| spec/tx/ss | 41.5 | 6.1 |  |  |  |
| spec/tx/ss_wire_ff_0.3 | 40.4 | 5.9 |  |  |  |
| sum of the spec check's runs | 1717.6 | 705.4 | | | |
| sum of the faults' runs | 19.1 | 26.9 | | | |
| the spec check's longest run: spec/lane/ff | 105.3 | 60.5 | | | |

Where the time went: the 21 block runs of the lanes and the model benches (10 to 22 CPU-minutes a bench) all ran at once in the first hour, so the lanes' decks (30 to 38 CPU-minutes each) started 66 to 75 minutes in; the three model benches (30 to 31 CPU-minutes each) are what removing the store added, with the aperture's fixture (about 1.7 CPU-minutes more in each of 18 runs) and the DQS path's mismatch (about 8 % more FinFETs in each deck after merging). What would cut it next, untried: the Vref DAC's static switches in the deck (a two-level tree), fewer side-by-side runs in the first hour so that the lanes' chains reach their decks sooner.

Attempt 18, the `.ci/run` of 504d6e7 on a clean clone (8 cores, an empty HOME, CI=true), nothing else
on the machine for its whole run (the session's next heavy job, a flow run, started after it ended).
It ended in 53.1 minutes (started 12:29, its log's last line written 13:22), SIGNOFF OPEN: the spec
check 2,962 s (31 of 34 items passed; the flow's three rows have no bench), the faults 192 s (3 of
3 caught), 1,172 tests passed in 15.6 minutes beside the sign-off. Its benches are attempt 17's, and
every figure of its values table equals attempt 17's to the digit; its bench runs took 370.6
CPU-minutes against attempt 17's 705.4, 0.53 times as much for the same work. The machine is not
the one of attempt 17 (this session's machine was started afresh), and attempt 17 shared its first
51 minutes with a flow run, so the two figures say how far a machine's speed and load move CI's time
rather than what a change of the project saved. 370.6 CPU-minutes over 8 cores is 46 minutes at full
use; the check ended on the long lane at ff, a chain of 49.4 minutes (training 2.7, block runs 8.7,
deck 21.8 CPU-minutes, at one process, with the block runs side by side in the first half). So the
check now ends near both its CPU bound and its longest chain. Each bench run's wall and CPU minutes,
as `.ci/run` printed them (`scripts/ci_table.py`):

| run | wall min | CPU min | deck CPU min | block runs CPU min | training CPU min |
|---|---|---|---|---|---|
| faults/logic_zq_one_pass/run/spec/logic/tt | 1.6 | 2.3 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ff | 3.1 | 4.3 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ss | 3.2 | 4.4 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/tt | 2.6 | 3.9 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ff | 2.3 | 2.7 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ss | 0.5 | 0.4 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/tt | 0.5 | 0.6 |  |  |  |
| spec/driver/ff | 15.4 | 4.5 |  |  |  |
| spec/driver/ss | 15.5 | 4.6 |  |  |  |
| spec/driver/tt | 12.9 | 4.0 |  |  |  |
| spec/lane/ff | 49.4 | 33.5 | 21.8 | 8.7 | 2.7 |
| spec/lane/ff_wire_ff_0.3 | 49.0 | 33.3 | 21.6 | 8.7 | 2.6 |
| spec/lane/ss | 46.7 | 30.7 | 19.3 | 8.2 | 2.7 |
| spec/lane/ss_wire_ff_0.3 | 45.1 | 28.8 | 17.8 | 7.8 | 2.6 |
| spec/lane/tt | 48.0 | 32.1 | 20.6 | 8.4 | 2.6 |
| spec/lane/tt_wire_ff_0.3 | 47.8 | 31.6 | 20.0 | 8.6 | 2.6 |
| spec/lane_short/ff | 45.6 | 28.2 | 20.2 | 5.1 | 2.7 |
| spec/lane_short/ss | 42.1 | 24.7 | 17.0 | 4.7 | 2.7 |
| spec/lane_short/tt | 43.8 | 26.2 | 18.3 | 4.9 | 2.6 |
| spec/logic/tt | 7.9 | 2.5 |  |  |  |
| spec/model/ff | 26.6 | 14.7 |  | 10.6 |  |
| spec/model/ss | 26.5 | 14.4 |  | 10.3 |  |
| spec/model/tt | 26.0 | 14.0 |  | 10.2 |  |
| spec/reset/tt | 0.3 | 0.0 |  |  |  |
| spec/slicer/ff | 24.6 | 6.2 |  |  |  |
| spec/slicer/ff_wire_ff_0.3 | 24.6 | 6.2 |  |  |  |
| spec/slicer/ss | 24.4 | 6.0 |  |  |  |
| spec/slicer/ss_wire_ff_0.3 | 24.3 | 6.1 |  |  |  |
| spec/slicer/tt | 24.5 | 6.2 |  |  |  |
| spec/slicer/tt_wire_ff_0.3 | 24.5 | 6.2 |  |  |  |
| spec/tx/ss | 14.7 | 2.9 |  |  |  |
| spec/tx/ss_wire_ff_0.3 | 14.3 | 2.8 |  |  |  |
| sum of the spec check's runs | 724.4 | 370.6 | | | |
| sum of the faults' runs | 13.8 | 18.5 | | | |
| the spec check's longest run: spec/lane/ff | 49.4 | 33.5 | | | |

Against CI's limits on this machine: 53 minutes is under the 90 asked and 67 under the hard 120, and
23 over the 30 the project aims at. A machine as slow as attempt 17's (0.53 times this one's speed
by these runs) would take about 100 minutes. The flow is not in it: on this machine its run took
38.0 minutes and 70.8 CPU-minutes on 2 threads (docs/attempts/flow.md, attempt 6); as a bench it
would bring the spec check to about 443 CPU-minutes (55 minutes at full use), and its layout fault
reruns the whole flow after the spec check, 39 minutes more: about 100 minutes of `.ci/run` here,
and about twice that on attempt 17's machine, past the hard limit.

Attempt 20, the `.ci/run` of 1929b23 on a clean clone (8 cores, an empty HOME, CI=true), nothing
else heavy on the machine (the session's own work beside it was reading and editing files); the
machine of attempts 18 and 19, up since 12:27. It ended in 59.7 minutes (started 19:08:00, its log's
last line written 20:07:39), SIGNOFF OPEN: the spec check 3,326 s (35 of 40 items passed: the flow's
three rows, which have no bench, and the read training's own rows read_training_instant and
read_training_level, all pending), the faults 211 s (3 of 3 caught), 1,324 tests passed in 19.1
minutes beside the sign-off. Its transistor benches and the model are attempt 19's (every figure of
the specification's rows equals attempt 19's to the digit; logic_cases is 52 where it was 37). The spec
check's runs took 13.3 CPU-minutes more than attempt 19's (400.2; each run against `.ci/run`'s table of
fb8e436): the logic bench 2.8 (5.4 against 2.6, the read training's 15 cases), the three model benches
6.3 (16.6 to 17.6 against 14.6 to 15.3; their figures unchanged), the six slicer runs 4.5 (0.7 to 0.9
each, benches unchanged, so the spread of CPU time from run to run on one machine), and the lanes
within a CPU-minute either way each (the long lane at ff 37.2 against 36.9). The logic bench took 19.5
minutes of wall time beside the lanes: it is not on the longest chain. 413.5 CPU-minutes over 8 cores
is 52 minutes at full use; the check ended on the long lane at ff, a chain of 55.4 minutes. Each bench
run's wall and CPU minutes, as `.ci/run` printed them (`scripts/ci_table.py`):

| run | wall min | CPU min | deck CPU min | block runs CPU min | training CPU min |
|---|---|---|---|---|---|
| faults/logic_zq_one_pass/run/spec/logic/tt | 3.5 | 4.5 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ff | 3.5 | 4.9 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ss | 3.4 | 4.9 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/tt | 2.9 | 4.4 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ff | 2.6 | 3.0 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ss | 0.5 | 0.5 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/tt | 0.6 | 0.7 |  |  |  |
| spec/driver/ff | 17.6 | 5.1 |  |  |  |
| spec/driver/ss | 17.8 | 5.1 |  |  |  |
| spec/driver/tt | 14.1 | 4.4 |  |  |  |
| spec/lane/ff | 55.4 | 37.2 | 23.6 | 10.2 | 3.0 |
| spec/lane/ff_wire_ff_0.3 | 54.8 | 36.1 | 22.6 | 10.2 | 3.0 |
| spec/lane/ss | 52.3 | 33.5 | 20.0 | 10.0 | 3.0 |
| spec/lane/ss_wire_ff_0.3 | 50.4 | 31.3 | 18.7 | 9.2 | 2.9 |
| spec/lane/tt | 52.8 | 34.1 | 20.8 | 10.0 | 2.9 |
| spec/lane/tt_wire_ff_0.3 | 53.0 | 34.1 | 21.0 | 9.8 | 2.9 |
| spec/lane_short/ff | 51.0 | 30.3 | 20.8 | 6.1 | 3.0 |
| spec/lane_short/ss | 47.6 | 27.0 | 17.7 | 5.9 | 3.0 |
| spec/lane_short/tt | 49.9 | 29.2 | 19.9 | 6.0 | 2.9 |
| spec/logic/tt | 19.5 | 5.4 |  |  |  |
| spec/model/ff | 31.8 | 17.6 |  | 12.9 |  |
| spec/model/ss | 31.3 | 16.8 |  | 12.1 |  |
| spec/model/tt | 30.9 | 16.6 |  | 12.1 |  |
| spec/reset/tt | 0.3 | 0.0 |  |  |  |
| spec/slicer/ff | 29.0 | 7.2 |  |  |  |
| spec/slicer/ff_wire_ff_0.3 | 28.6 | 7.1 |  |  |  |
| spec/slicer/ss | 28.7 | 7.0 |  |  |  |
| spec/slicer/ss_wire_ff_0.3 | 28.9 | 7.2 |  |  |  |
| spec/slicer/tt | 28.9 | 7.2 |  |  |  |
| spec/slicer/tt_wire_ff_0.3 | 29.0 | 7.2 |  |  |  |
| spec/tx/ss | 17.4 | 3.4 |  |  |  |
| spec/tx/ss_wire_ff_0.3 | 16.5 | 3.3 |  |  |  |
| sum of the spec check's runs | 837.6 | 413.5 | | | |
| sum of the faults' runs | 16.9 | 22.9 | | | |
| the spec check's longest run: spec/lane/ff | 55.4 | 37.2 | | | |

Attempt 21, the `.ci/run` of 0db5ba4 on a clean clone (8 cores, an empty HOME, CI=true), right after
attempt 20 on the same machine, nothing else heavy beside it. It ended in 67.1 minutes, SIGNOFF OPEN
(the spec check 3,758 s, 35 of 40 items passed, the same five pending; the faults 233 s, 3 of 3), 1,332
tests passed in 19.6 minutes. Its benches are attempt 20's and every figure equals attempt 20's; its
runs took 468.4 CPU-minutes against 413.5 (13 % more for the same work, the long lane at ff 42.6
against 37.2), so one machine's CPU time for the same benches moves by that much from one run to the
next. Each bench run's wall and CPU minutes, as `.ci/run` printed them (`scripts/ci_table.py`):

| run | wall min | CPU min | deck CPU min | block runs CPU min | training CPU min |
|---|---|---|---|---|---|
| faults/logic_zq_one_pass/run/spec/logic/tt | 3.8 | 5.0 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ff | 3.8 | 5.3 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ss | 3.8 | 5.3 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/tt | 3.1 | 4.8 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ff | 2.7 | 3.1 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ss | 0.5 | 0.5 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/tt | 0.6 | 0.7 |  |  |  |
| spec/driver/ff | 18.4 | 5.3 |  |  |  |
| spec/driver/ss | 18.8 | 5.4 |  |  |  |
| spec/driver/tt | 15.3 | 4.8 |  |  |  |
| spec/lane/ff | 62.6 | 42.6 | 28.1 | 11.3 | 2.9 |
| spec/lane/ff_wire_ff_0.3 | 61.7 | 41.7 | 27.2 | 11.2 | 2.9 |
| spec/lane/ss | 59.6 | 39.1 | 25.3 | 10.4 | 2.8 |
| spec/lane/ss_wire_ff_0.3 | 56.7 | 36.2 | 22.3 | 10.5 | 2.8 |
| spec/lane/tt | 60.3 | 40.0 | 25.9 | 10.8 | 2.8 |
| spec/lane/tt_wire_ff_0.3 | 60.1 | 39.6 | 25.8 | 10.5 | 2.8 |
| spec/lane_short/ff | 58.1 | 35.5 | 25.5 | 6.8 | 2.9 |
| spec/lane_short/ss | 53.3 | 30.8 | 21.4 | 6.0 | 2.9 |
| spec/lane_short/tt | 55.9 | 33.2 | 23.5 | 6.5 | 2.8 |
| spec/logic/tt | 19.9 | 5.6 |  |  |  |
| spec/model/ff | 33.7 | 19.0 |  | 14.3 |  |
| spec/model/ss | 33.1 | 17.4 |  | 12.7 |  |
| spec/model/tt | 33.2 | 17.8 |  | 13.3 |  |
| spec/reset/tt | 0.3 | 0.0 |  |  |  |
| spec/slicer/ff | 31.1 | 8.0 |  |  |  |
| spec/slicer/ff_wire_ff_0.3 | 31.1 | 8.0 |  |  |  |
| spec/slicer/ss | 30.7 | 7.7 |  |  |  |
| spec/slicer/ss_wire_ff_0.3 | 30.7 | 7.7 |  |  |  |
| spec/slicer/tt | 31.1 | 8.0 |  |  |  |
| spec/slicer/tt_wire_ff_0.3 | 31.1 | 7.9 |  |  |  |
| spec/tx/ss | 17.7 | 3.6 |  |  |  |
| spec/tx/ss_wire_ff_0.3 | 17.6 | 3.5 |  |  |  |
| sum of the spec check's runs | 922.2 | 468.4 | | | |
| sum of the faults' runs | 18.4 | 24.6 | | | |
| the spec check's longest run: spec/lane/ff | 62.6 | 42.6 | | | |

Attempt 22, the `.ci/run` of 88a79d6 on a clean clone (8 cores, an empty HOME, CI=true), nothing else
on the machine, 08:23 to 09:04 UTC on 2026-12-23: the flow a bench of the configuration for the first
time (4 threads, half the machine's cores) with its layout fault, the logic about 4,700 cells smaller
than attempt 21's (yosys, flattened: 23,182 against 27,864), the lanes with the DQS path's passive
CTLE and the balanced neighbour sources. It ended in 40.4 minutes, SIGNOFF OPEN (the spec check
2,229 s, 37 of 40 items passed, the open ones flow_setup_slack, read_training_instant and
read_training_level; the faults 175 s, 4 of 4 caught, the layout fault stopped at the flow's gate
after the tree in 2.6 minutes and 3.9 CPU-minutes); 1,515 tests passed in 15.8 minutes beside the spec
check; the whole `.ci/run` 302.4 CPU-minutes of user time (`time` of the run). The flow took 35.9
minutes of wall time and 51.7 CPU-minutes beside the other runs (15.7 and 49.9 in attempt 9 of the
flow's attempts, beside fewer). The table of each bench run's time was not made: `scripts/ci_table.py`
stopped on the flow's runs, whose logs had no wall_s_run and cpu_s_run (the bench was `tclsh
flow/flow.tcl` itself, not under `benches/runcost.py` as the other command benches' cost is printed);
the flow's command runs under `benches/runcost.py` since.

Attempt 23, the `.ci/run` of 1922bb1 on a clean clone (8 cores, an empty HOME, CI=true), nothing else
on the machine, 09:07 to 10:07 UTC on 2026-12-23: attempt 22's benches and logic, the flow's command
under `benches/runcost.py`. It ended in 60.0 minutes, SIGNOFF OPEN (the spec check 3,354 s, 37 of 40
items passed, the same three open; the faults 224 s, 4 of 4 caught); 1,515 tests passed in 17.0
minutes beside the spec check; the whole `.ci/run` 437.2 CPU-minutes of user time against attempt 22's
302.4 for the same work, so this machine's speed moved by that much between two runs an hour apart
(every figure of the rows equals attempt 22's). The spec check ended on the long lanes at ff, 55.7 and
55.9 minutes; the flow took 52.8 minutes and 82.0 CPU-minutes (its whole bench: the two makes and the
four timing runs, threads spinning beside some 25 other runs; 49.9 CPU-minutes of makes in attempt 9
of the flow's attempts, beside fewer runs). Each bench run's wall and CPU minutes, as `.ci/run` printed
them (`scripts/ci_table.py`):

| run | wall min | CPU min | deck CPU min | block runs CPU min | training CPU min |
|---|---|---|---|---|---|
| faults/flow_hold_repair_left_out/run/spec/flow/tt | 3.7 | 5.0 |  |  |  |
| faults/logic_zq_one_pass/run/spec/logic/tt | 2.8 | 3.4 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ff | 3.0 | 3.8 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ss | 3.0 | 3.7 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/tt | 2.7 | 3.5 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ff | 2.4 | 2.5 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ss | 0.7 | 0.5 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/tt | 0.7 | 0.7 |  |  |  |
| spec/driver/ff | 11.8 | 3.3 |  |  |  |
| spec/driver/ss | 12.2 | 3.4 |  |  |  |
| spec/driver/tt | 10.1 | 3.0 |  |  |  |
| spec/flow/tt | 52.8 | 82.0 |  |  |  |
| spec/lane/ff | 55.7 | 35.0 | 26.7 | 6.3 | 1.7 |
| spec/lane/ff_wire_ff_0.3 | 55.9 | 34.6 | 26.4 | 6.2 | 1.7 |
| spec/lane/ss | 50.8 | 29.5 | 21.7 | 5.8 | 1.8 |
| spec/lane/ss_wire_ff_0.3 | 47.4 | 26.1 | 18.5 | 5.6 | 1.7 |
| spec/lane/tt | 53.0 | 31.5 | 23.6 | 5.9 | 1.7 |
| spec/lane/tt_wire_ff_0.3 | 52.5 | 31.1 | 23.3 | 5.9 | 1.7 |
| spec/lane_short/ff | 48.0 | 25.6 | 19.9 | 3.8 | 1.7 |
| spec/lane_short/ss | 41.3 | 20.9 | 15.4 | 3.5 | 1.8 |
| spec/lane_short/tt | 44.5 | 23.0 | 17.4 | 3.7 | 1.7 |
| spec/logic/tt | 12.2 | 3.4 |  |  |  |
| spec/model/ff | 20.4 | 10.0 |  | 7.4 |  |
| spec/model/ss | 20.0 | 9.5 |  | 6.9 |  |
| spec/model/tt | 19.8 | 9.7 |  | 7.2 |  |
| spec/reset/tt | 0.2 | 0.0 |  |  |  |
| spec/slicer/ff | 19.2 | 4.4 |  |  |  |
| spec/slicer/ff_wire_ff_0.3 | 19.3 | 4.5 |  |  |  |
| spec/slicer/ss | 18.9 | 4.3 |  |  |  |
| spec/slicer/ss_wire_ff_0.3 | 18.9 | 4.3 |  |  |  |
| spec/slicer/tt | 19.1 | 4.4 |  |  |  |
| spec/slicer/tt_wire_ff_0.3 | 19.3 | 4.4 |  |  |  |
| spec/tx/ss | 11.3 | 2.1 |  |  |  |
| spec/tx/ss_wire_ff_0.3 | 11.0 | 2.1 |  |  |  |
| sum of the spec check's runs | 745.6 | 412.2 | | | |
| sum of the faults' runs | 18.9 | 23.1 | | | |
| the spec check's longest run: spec/lane/ff_wire_ff_0.3 | 55.9 | 34.6 | | | |

Attempt 24, the `.ci/run` of e50ecd1 on a clean clone (8 cores, an empty HOME, CI=true, no ../shared beside
it, so `signoff lock` had nothing to compare), nothing else on the machine, 22:43 to 00:03 UTC on
2026-12-23/24: attempt 23's benches with the zq_loop bench added (byte_top's ZQ searches closed around the
zq level's transistors, three runs of 2.1 to 2.5 CPU-minutes). It ended in 79.7 minutes (4,784 s by the
shell), SIGNOFF OPEN (the spec check 4,421 s, 40 of 43 items passed, the open ones flow_setup_slack,
read_training_instant and read_training_level; the faults 313 s, 4 of 4 caught); 1,535 tests passed in
32.4 minutes beside the spec check. Every figure of the specification's rows equals attempt 23's. The
same runs took more CPU than in attempt 23: 560.1 CPU-minutes of the spec check's runs against 412.2,
of which the zq_loop runs 6.8; each bench that both ran took 1.15 to 1.8 times its CPU minutes there (the
driver at tt 4.9 against 3.0, a slicer run 7.6 to 7.9 against 4.3 to 4.5, the long lane at ff 40.3
against 35.0, the flow 99.6 against 82.0), and the tests 32.4 minutes against 17.0, so the machine ran
slower this hour than in attempt 23, as attempt 23 ran slower than attempt 22; the cause was not
measured. The spec check ended on the long lane at ff (73.7 minutes). Each bench run's wall and CPU
minutes, as `.ci/run` printed them (`scripts/ci_table.py`):

| run | wall min | CPU min | deck CPU min | block runs CPU min | training CPU min |
|---|---|---|---|---|---|
| faults/flow_hold_repair_left_out/run/spec/flow/tt | 5.1 | 7.4 |  |  |  |
| faults/logic_zq_one_pass/run/spec/logic/tt | 4.3 | 5.4 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ff | 3.6 | 4.7 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ss | 3.7 | 4.7 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/tt | 3.1 | 4.3 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ff | 2.8 | 2.9 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ss | 0.6 | 0.5 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/tt | 0.6 | 0.7 |  |  |  |
| spec/driver/ff | 21.3 | 5.6 |  |  |  |
| spec/driver/ss | 20.9 | 5.5 |  |  |  |
| spec/driver/tt | 17.8 | 4.9 |  |  |  |
| spec/flow/tt | 72.1 | 99.6 |  |  |  |
| spec/lane/ff | 73.7 | 40.3 | 25.2 | 11.2 | 3.4 |
| spec/lane/ff_wire_ff_0.3 | 73.3 | 39.8 | 25.2 | 10.6 | 3.5 |
| spec/lane/ss | 70.5 | 36.8 | 22.6 | 10.0 | 3.5 |
| spec/lane/ss_wire_ff_0.3 | 67.6 | 34.5 | 20.7 | 9.8 | 3.5 |
| spec/lane/tt | 70.9 | 37.8 | 23.5 | 10.3 | 3.4 |
| spec/lane/tt_wire_ff_0.3 | 71.3 | 37.4 | 22.9 | 10.5 | 3.5 |
| spec/lane_short/ff | 69.1 | 33.6 | 23.4 | 6.4 | 3.4 |
| spec/lane_short/ss | 63.4 | 30.0 | 20.3 | 5.9 | 3.5 |
| spec/lane_short/tt | 67.4 | 31.9 | 22.0 | 6.1 | 3.4 |
| spec/logic/tt | 25.5 | 6.8 |  |  |  |
| spec/model/ff | 37.9 | 18.1 |  | 13.0 |  |
| spec/model/ss | 38.4 | 18.0 |  | 12.9 |  |
| spec/model/tt | 38.3 | 18.6 |  | 13.4 |  |
| spec/reset/tt | 0.4 | 0.1 |  |  |  |
| spec/slicer/ff | 34.8 | 7.8 |  |  |  |
| spec/slicer/ff_wire_ff_0.3 | 34.8 | 7.8 |  |  |  |
| spec/slicer/ss | 34.3 | 7.6 |  |  |  |
| spec/slicer/ss_wire_ff_0.3 | 34.6 | 7.7 |  |  |  |
| spec/slicer/tt | 34.9 | 7.9 |  |  |  |
| spec/slicer/tt_wire_ff_0.3 | 35.0 | 7.8 |  |  |  |
| spec/tx/ss | 21.1 | 3.7 |  |  |  |
| spec/tx/ss_wire_ff_0.3 | 20.3 | 3.6 |  |  |  |
| spec/zq_loop/ff | 12.6 | 2.5 |  |  |  |
| spec/zq_loop/ss | 10.7 | 2.1 |  |  |  |
| spec/zq_loop/tt | 11.1 | 2.2 |  |  |  |
| sum of the spec check's runs | 1184.1 | 560.1 | | | |
| sum of the faults' runs | 24.0 | 30.6 | | | |
| the spec check's longest run: spec/lane/ff | 73.7 | 40.3 | | | |

Attempt 25, the `.ci/run` of 07c7b67 on a clean clone (8 cores, an empty HOME, CI=true, no ../shared beside
it), nothing else on the machine, 04:51 to 06:29 UTC on 2026-12-24: attempt 24's benches with the receiver's
calibration switch in rx_dq, the slicer bench's runs with that switch and the other slicer on each slicer's
inputs and its trim made on decisions through the switch (20.7 to 22.6 CPU-minutes a run against 7.6 to 7.9
in attempt 24), and the trim_loop bench at tt (byte_top's trims closed around all eight lanes' receivers, one
chain of 160 decision runs, 22.1 CPU-minutes, 71.2 minutes of wall time beside the rest). It ended in 97.8
minutes (5,865 s by the shell's clock), SIGNOFF FAIL on its faults check alone: the vref_dac_supplies fault's patch
no longer applied to spice/rx_dq.sp (made again in 2df9bc3, with a test that applies every fault's patch);
its other three faults were caught, and its spec check ended open on flow_setup_slack,
read_training_instant and read_training_level alone. 702.8 CPU-minutes of the spec check's runs against
560.1; the tests took 31.8 minutes beside it (32.4 in attempt 24, 17.0 in attempt 23), the machine at
attempt 24's slower pace again. Over 8 cores 702.8 CPU-minutes is 88 minutes: the check is bound by its
CPU, and the long lanes, which start their decks last, ended it (91.3 minutes). Each bench run's wall and
CPU minutes, as `.ci/run` printed them (`scripts/ci_table.py`):

| run | wall min | CPU min | deck CPU min | block runs CPU min | training CPU min |
|---|---|---|---|---|---|
| faults/flow_hold_repair_left_out/run/spec/flow/tt | 5.8 | 9.5 |  |  |  |
| faults/logic_zq_one_pass/run/spec/logic/tt | 5.1 | 6.7 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ff | 4.0 | 5.7 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ss | 3.9 | 5.6 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/tt | 3.5 | 5.3 |  |  |  |
| spec/driver/ff | 17.9 | 5.3 |  |  |  |
| spec/driver/ss | 17.3 | 5.1 |  |  |  |
| spec/driver/tt | 14.8 | 4.7 |  |  |  |
| spec/flow/tt | 90.0 | 111.4 |  |  |  |
| spec/lane/ff | 91.1 | 43.3 | 26.7 | 11.6 | 4.5 |
| spec/lane/ff_wire_ff_0.3 | 91.3 | 42.8 | 26.3 | 11.4 | 4.5 |
| spec/lane/ss | 89.2 | 39.7 | 24.4 | 10.1 | 4.5 |
| spec/lane/ss_wire_ff_0.3 | 85.6 | 36.5 | 21.8 | 9.8 | 4.3 |
| spec/lane/tt | 89.5 | 40.9 | 25.3 | 10.5 | 4.6 |
| spec/lane/tt_wire_ff_0.3 | 88.6 | 39.8 | 24.6 | 10.2 | 4.4 |
| spec/lane_short/ff | 87.4 | 36.7 | 25.3 | 6.5 | 4.5 |
| spec/lane_short/ss | 84.1 | 33.7 | 23.0 | 5.9 | 4.4 |
| spec/lane_short/tt | 86.1 | 35.6 | 24.5 | 6.3 | 4.5 |
| spec/logic/tt | 24.3 | 6.9 |  |  |  |
| spec/model/ff | 48.6 | 19.7 |  | 13.4 |  |
| spec/model/ss | 46.9 | 18.9 |  | 12.7 |  |
| spec/model/tt | 46.7 | 18.6 |  | 12.5 |  |
| spec/reset/tt | 0.3 | 0.0 |  |  |  |
| spec/slicer/ff | 61.8 | 22.6 |  |  |  |
| spec/slicer/ff_wire_ff_0.3 | 61.5 | 22.3 |  |  |  |
| spec/slicer/ss | 59.9 | 20.7 |  |  |  |
| spec/slicer/ss_wire_ff_0.3 | 59.0 | 19.9 |  |  |  |
| spec/slicer/tt | 60.0 | 21.4 |  |  |  |
| spec/slicer/tt_wire_ff_0.3 | 60.0 | 21.0 |  |  |  |
| spec/trim_loop/tt | 71.2 | 22.1 |  |  |  |
| spec/tx/ss | 17.3 | 3.5 |  |  |  |
| spec/tx/ss_wire_ff_0.3 | 16.6 | 3.3 |  |  |  |
| spec/zq_loop/ff | 11.0 | 2.3 |  |  |  |
| spec/zq_loop/ss | 9.4 | 1.9 |  |  |  |
| spec/zq_loop/tt | 10.2 | 2.0 |  |  |  |
| sum of the spec check's runs | 1597.7 | 702.8 | | | |
| sum of the faults' runs | 22.4 | 32.9 | | | |
| the spec check's longest run: spec/lane/ff_wire_ff_0.3 | 91.3 | 42.8 | | | |

Attempt 26, the `.ci/run` of 2df9bc3 on a clean clone (8 cores, an empty HOME, CI=true, no ../shared beside
it), 06:33 to 08:04 UTC on 2026-12-24, beside it about 6 CPU-minutes of other runs (a patched clone's model
bench at tt, two zq_loop runs at tt, a few tests): attempt 25's benches with the vref_dac_supplies fault's
patch made again. It ended in 91.4 minutes (5,485 s by the shell's clock), SIGNOFF OPEN (the spec check
5,133 s, 42 of 45 items passed, the open ones flow_setup_slack, read_training_instant and
read_training_level; the faults 302 s, 4 of 4 caught); 1,576 tests passed in 32.8 minutes beside the spec
check. Every figure of the spec check equals attempt 25's. 650.1 CPU-minutes of the spec check's runs
(702.8 in attempt 25, the same work: the machine's pace moves from run to run), of which the six slicer
runs 120.3 and the trim_loop run 19.9; the spec check ended on the long lane at ff (85.5 minutes), over the
90 minutes CI must end in. Each bench run's wall and CPU minutes, as `.ci/run` printed them
(`scripts/ci_table.py`):

| run | wall min | CPU min | deck CPU min | block runs CPU min | training CPU min |
|---|---|---|---|---|---|
| faults/flow_hold_repair_left_out/run/spec/flow/tt | 5.0 | 7.0 |  |  |  |
| faults/logic_zq_one_pass/run/spec/logic/tt | 4.3 | 5.3 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ff | 3.5 | 4.5 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ss | 3.6 | 4.5 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/tt | 2.9 | 4.0 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ff | 2.8 | 3.0 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ss | 0.6 | 0.5 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/tt | 0.5 | 0.6 |  |  |  |
| spec/driver/ff | 19.5 | 5.7 |  |  |  |
| spec/driver/ss | 19.7 | 5.7 |  |  |  |
| spec/driver/tt | 16.3 | 5.1 |  |  |  |
| spec/flow/tt | 84.4 | 97.5 |  |  |  |
| spec/lane/ff | 85.5 | 39.5 | 23.4 | 10.5 | 5.1 |
| spec/lane/ff_wire_ff_0.3 | 84.6 | 38.3 | 22.5 | 10.2 | 5.1 |
| spec/lane/ss | 82.2 | 35.7 | 20.2 | 9.8 | 5.0 |
| spec/lane/ss_wire_ff_0.3 | 80.6 | 33.9 | 19.7 | 8.8 | 4.8 |
| spec/lane/tt | 83.7 | 37.8 | 22.0 | 10.2 | 5.0 |
| spec/lane/tt_wire_ff_0.3 | 82.9 | 36.1 | 21.0 | 9.6 | 5.0 |
| spec/lane_short/ff | 81.9 | 33.1 | 21.3 | 6.4 | 5.1 |
| spec/lane_short/ss | 77.6 | 30.3 | 19.2 | 5.7 | 5.0 |
| spec/lane_short/tt | 80.9 | 32.3 | 20.8 | 6.1 | 5.1 |
| spec/logic/tt | 26.5 | 7.3 |  |  |  |
| spec/model/ff | 48.7 | 19.4 |  | 12.5 |  |
| spec/model/ss | 48.1 | 18.7 |  | 12.0 |  |
| spec/model/tt | 47.4 | 18.5 |  | 11.7 |  |
| spec/reset/tt | 0.4 | 0.1 |  |  |  |
| spec/slicer/ff | 59.8 | 21.1 |  |  |  |
| spec/slicer/ff_wire_ff_0.3 | 59.5 | 20.4 |  |  |  |
| spec/slicer/ss | 58.5 | 19.5 |  |  |  |
| spec/slicer/ss_wire_ff_0.3 | 58.0 | 19.0 |  |  |  |
| spec/slicer/tt | 58.6 | 20.3 |  |  |  |
| spec/slicer/tt_wire_ff_0.3 | 59.1 | 20.0 |  |  |  |
| spec/trim_loop/tt | 67.6 | 19.9 |  |  |  |
| spec/tx/ss | 19.0 | 3.8 |  |  |  |
| spec/tx/ss_wire_ff_0.3 | 18.7 | 3.7 |  |  |  |
| spec/zq_loop/ff | 12.8 | 2.7 |  |  |  |
| spec/zq_loop/ss | 10.8 | 2.2 |  |  |  |
| spec/zq_loop/tt | 11.8 | 2.4 |  |  |  |
| sum of the spec check's runs | 1545.3 | 650.1 | | | |
| sum of the faults' runs | 23.1 | 29.4 | | | |
| the spec check's longest run: spec/lane/ff | 85.5 | 39.5 | | | |

Attempt 27, the `.ci/run` of 879106a on a clean clone (8 cores, an empty HOME, CI=true, no ../shared beside
it), 10:51 to 12:28 UTC on 2026-12-24, nothing else on the machine: attempt 26's benches (the commits after
it: comments in rtl/seq.sv, tb/rdtrain.py, cells/vref_dac.sch and benches/aperture.py, docs, the two
closed-loop benches' case runner and environment reading shared, each calibration deck of the slicer bench
in a folder of its own, `patch` installed). It ended in
96.5 minutes (5,792 s by the shell's clock), SIGNOFF OPEN (the spec check 5,414 s, 42 of 45 items passed,
the open ones flow_setup_slack, read_training_instant and read_training_level; the faults 336 s, 4 of 4
caught); 1,576 tests passed in 33.2 minutes beside the spec check. Every figure of the spec check equals
attempt 26's (its values.csv byte for byte). 691.8 CPU-minutes of the spec check's runs (650.1 in attempt
26, the same work: the machine's pace moves from run to run; the flow 106.2 against 97.5), of which the six
slicer runs 126.1 and the trim_loop run 21.2; the spec check ended on the long lane at ff (90.2 minutes),
over the 90 minutes CI must end in. Each bench run's wall and CPU minutes, as `.ci/run` printed them
(`scripts/ci_table.py`):

| run | wall min | CPU min | deck CPU min | block runs CPU min | training CPU min |
|---|---|---|---|---|---|
| faults/flow_hold_repair_left_out/run/spec/flow/tt | 5.5 | 8.1 |  |  |  |
| faults/logic_zq_one_pass/run/spec/logic/tt | 4.4 | 5.5 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ff | 3.6 | 4.5 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/ss | 3.6 | 4.6 |  |  |  |
| faults/post_tap_from_main/run/spec/driver/tt | 3.1 | 4.2 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ff | 2.8 | 3.2 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/ss | 0.7 | 0.5 |  |  |  |
| faults/vref_dac_supplies/run/spec/model/tt | 0.7 | 0.7 |  |  |  |
| spec/driver/ff | 19.5 | 5.8 |  |  |  |
| spec/driver/ss | 19.7 | 6.0 |  |  |  |
| spec/driver/tt | 16.9 | 5.5 |  |  |  |
| spec/flow/tt | 89.1 | 106.2 |  |  |  |
| spec/lane/ff | 90.2 | 41.9 | 25.0 | 11.1 | 5.3 |
| spec/lane/ff_wire_ff_0.3 | 89.4 | 40.9 | 24.5 | 10.8 | 5.1 |
| spec/lane/ss | 86.9 | 38.1 | 22.0 | 10.4 | 5.1 |
| spec/lane/ss_wire_ff_0.3 | 83.3 | 35.0 | 19.7 | 9.7 | 5.0 |
| spec/lane/tt | 88.3 | 39.9 | 23.3 | 10.9 | 5.2 |
| spec/lane/tt_wire_ff_0.3 | 87.3 | 39.0 | 22.7 | 10.6 | 5.2 |
| spec/lane_short/ff | 86.3 | 36.0 | 23.5 | 6.9 | 5.3 |
| spec/lane_short/ss | 82.7 | 32.8 | 21.0 | 6.3 | 5.1 |
| spec/lane_short/tt | 84.4 | 34.5 | 22.2 | 6.6 | 5.2 |
| spec/logic/tt | 25.9 | 7.4 |  |  |  |
| spec/model/ff | 51.5 | 21.0 |  | 14.1 |  |
| spec/model/ss | 50.4 | 19.7 |  | 12.5 |  |
| spec/model/tt | 49.1 | 19.7 |  | 12.7 |  |
| spec/reset/tt | 0.4 | 0.1 |  |  |  |
| spec/slicer/ff | 61.6 | 21.8 |  |  |  |
| spec/slicer/ff_wire_ff_0.3 | 61.6 | 21.7 |  |  |  |
| spec/slicer/ss | 60.1 | 20.5 |  |  |  |
| spec/slicer/ss_wire_ff_0.3 | 60.9 | 20.3 |  |  |  |
| spec/slicer/tt | 61.4 | 21.1 |  |  |  |
| spec/slicer/tt_wire_ff_0.3 | 60.8 | 20.7 |  |  |  |
| spec/trim_loop/tt | 70.6 | 21.2 |  |  |  |
| spec/tx/ss | 19.4 | 3.9 |  |  |  |
| spec/tx/ss_wire_ff_0.3 | 19.0 | 3.9 |  |  |  |
| spec/zq_loop/ff | 12.1 | 2.5 |  |  |  |
| spec/zq_loop/ss | 11.1 | 2.2 |  |  |  |
| spec/zq_loop/tt | 11.5 | 2.4 |  |  |  |
| sum of the spec check's runs | 1611.3 | 691.8 | | | |
| sum of the faults' runs | 24.4 | 31.4 | | | |
| the spec check's longest run: spec/lane/ff | 90.2 | 41.9 | | | |
