# eye_width_long: the long channel's eye width at 1e-12, with both neighbours' crosstalk

Row `eye_width_long` (model): at least 0.35 UI at every corner, at an estimated 1e-12 BER with 0.6 ps
rms jitter and 2 mV rms noise. The specification's channels are coupled to two neighbours and the
lane carries both, so the row's figure is the eye with both neighbours' crosstalk: the neighbours are
the byte's other DQ bits, launched as the victim is (the driver's measured pad edges of each cursor
path, the same tap, the victim's pad timing plus a skew; model/xtalk.py), with random data on each,
and the figure is the worst over every pair of the two neighbours' skews within the byte's budget of
+-10 ps (+-0.16 UI; the budget's source is in model/xtalk.py). The taps, Vref and the DQS delay code
are chosen on that eye (model/choose.py).

| attempt | commit | what changed | tt | ss | ff |
|---|---|---|---|---|---|
| 1 | fe08f13 (tt, ss), 9d8f55e (ff) | as built: the post tap chosen on the eye with crosstalk (the pre tap not offered) | 0.278 UI (5 dB) | 0.230 UI (5 dB) | 0.307 UI (5 dB) |
| 2 | the same runs | the pre and the post tap chosen on the eye with crosstalk (the ALU's pre tap: whole two-slice groups) | 0.278 UI (no pre tap, 5 dB post) | 0.230 UI (no pre tap, 5 dB post) | 0.307 UI (no pre tap, 5 dB post) |
| 3 | 1614841 | this version: attempt 2's choice, the neighbours' table of every corner, the lane's neighbours from it | 0.278 UI (+10 / +10 ps) | 0.230 UI (+10 / +10 ps) | 0.307 UI (+10 / -10 ps) |
| 4 | f13aa18 (branch model2, not carried) | attempt 3 with the model's correction under dense data in the victim's dm path (model_agreement attempt 3) | 0.366 UI (6 dB post) | 0.342 UI (5 dB post) | 0.366 UI (6 dB post) |
| 5 | 0662020 | this version: the data runs drive no dpre event, so the victim carries no pre-tap ramp (model_agreement attempt 4); the choice of attempt 2 | 0.299 UI (5 dB post, +10 / +10 ps) | 0.252 UI (5 dB post, +10 / +10 ps) | 0.338 UI (5 dB post, +10 / -10 ps) |
| 6 | e41794e | the channels' capacitive coupling normalised as the field's crosstalk coefficients are (k_C = C_m / C_t = 0.08 with C_t the line's whole self capacitance, against C_m = 0.08 C_g before: k_C - k_L from -0.011 to 0, a homogeneous line); the choice of attempt 5 | **0.582 UI** (5 dB post, +10 / +10 ps) | **0.525 UI** (5 dB post, +10 / +10 ps) | **0.615 UI** (5 dB post, +10 / +10 ps) |

Runs: `signoff sim signoff/bytepodslice.toml model --corner C` on a clean clone of the commit named
(tt and ss at fe08f13, side by side; ff at 9d8f55e, which differs from fe08f13 by the lane's
neighbours' table at ff and by not offering tap settings that take half the driver's units or more,
which no setting does at tt and ss). Both attempts are figures of the same runs:
`eye_width_long_post_only_ui` and `eye_width_long_ui`.

Beside them (the same runs, on the codes of attempt 2):

| corner | ZQ codes | width without the neighbours | vertical eye with / without | worst skews n1, n2 | common skew: widest (at) / at 0 ps | Vref, DQS codes |
|---|---|---|---|---|---|---|
| tt | 80 / 80 | 0.590 UI | 44.0 / 72.4 mV | +10, +10 ps | 0.321 UI (-4 ps) / 0.319 UI | 38, 47 |
| ss | 104 / 101 | 0.551 UI | 32.4 / 61.1 mV | +10, +10 ps | 0.268 UI (-2 ps) / 0.267 UI | 39, 33 |
| ff | 61 / 62 | 0.633 UI | 41.3 / 85.9 mV | +10, -10 ps | 0.354 UI (-4 ps) / 0.351 UI | 37, 50 |

The pre tap is never chosen: the ALU puts whole two-slice groups on it (10 % of the units at tt's
code 80, 13 % at ff's 61), against a pre cursor of 0.049 of the main, and every setting with a pre
tap is narrower than the best without (the best with a pre tap, 1 / 4 dB, ranks 0.227 UI at tt and
0.184 UI at ss on the choice's skews, against 0.273 and 0.225 UI for 0 / 5 dB).

Why it misses. The victim's own eye (intersymbol interference, noise and jitter) is about 0.55 to
0.63 UI wide; each neighbour's far-end coupling, about -25 / +25 mV at the victim's slicer input for a
rising / falling main-cursor edge of the neighbour and about a quarter of that the other way for its
post-tap edge (tt, on the block runs' 4 dB codes), lands
where the neighbour's edges land, so it closes the eye from the side that the neighbours' skew puts it
on. Over the scan of a common skew the eye is widest with both neighbours 2 to 4 ps before the
victim (at ff it reaches 0.35 UI only from -6 to 0 ps) and narrows on either side; the budget's +10 ps end is the worst at tt and ss, and one
neighbour at +10 ps with the other at -10 ps at ff.

Not tried (no transistor runs left for them in this work): balancing the driver's rising and falling
pad edges (9.1 and 7.0 ps 20-80 % at the pad in a scratch lane run at tt), and slower pad edges (the far-end coupling follows
the aggressors' slope, so a slower driver edge cuts it, at a cost in the victim's own eye).

Attempts 3 and 4: `signoff sim signoff/bytepodslice.toml model --corner C` on a clean clone of the
commit named (attempt 3: tt alone, then ss and ff side by side; attempt 4: tt, ss, ff one after the
other with other runs on the machine). Attempt 3 is this version's figure; attempt 4 moves the eye by
the correction of the dm path's steps under continuous data (about -17 mV at tt, -20 at ss and -11 at
ff, fitted on the PRBS9 run), which is not carried because of its CI cost; with it tt and ff meet the
row and ss misses by 0.008 UI.

Attempt 5: the model bench in `.ci/run` on a clean clone of 0662020 (tt, ss, ff; the tt figure equals
that of `signoff sim signoff/bytepodslice.toml model --corner tt` on a clean clone of b1a3f05, whose
model is the same, and the lane runs of that clone print the same widths at ss and ff from their own
block runs as `model_eye_width_ui`). Without the neighbours 0.611 / 0.564 / 0.665 UI. The row still
misses at every corner; ff comes nearest (0.012 UI short).

Attempt 6: `signoff sim -j 3 signoff/bytepodslice.toml model --corner tt,ss,ff` on a clean clone of
e41794e (the three corners side by side, with other runs on the machine). The row is **met** at every
corner. Until then the channel had C_m = 0.08 C_g, mutual over ground capacitance, which is
k_C = C_m / (C_g + 2 C_m) = 0.069 against k_L = 0.08 when the coupling is normalised to the self
terms of the line's matrices as the field's crosstalk formulas normalise it (Hall and Heck,
"Advanced Signal Integrity for High-Speed Digital Designs", and Bogatin, "Signal and Power
Integrity - Simplified", each in its chapter on crosstalk): a far-end imbalance of -0.011 and a
microstrip's far-end crosstalk (FEXT -19.9 dB at 8 GHz on chan_long) on what the channel's notes
describe as two striplines. With the specification's "0.08 capacitive and inductive coupling" read
so, both segments are homogeneous (FEXT -39.4 dB at 8 GHz) and the far-end coupling that closed the
eye from the side is gone: without the neighbours the widths are 0.630 / 0.573 / 0.662 UI, so the
neighbours now cost 0.05 UI where they cost about 0.3. Vertical eye at 1e-12: 62.1 / 52.5 / 74.5 mV
(50.0 / 35.6 / 53.4 mV before at 15d2343). Chosen on the same runs: Vref codes 36 / 37 / 34, DQS
codes 43 / 49 / 47 (on the strobes' crossings: that commit chose before the slicer's decision
instant). The short channel: 0.793 / 0.763 / 0.814 UI. How far the row's margin reaches when a board
departs from a homogeneous line (`make fext_sweep`) is in the README's channel section.
