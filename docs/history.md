# bytepodslice: figures of earlier runs

The figures that earlier commits' runs made, kept with the run that made each (command, corner,
commit, clean clone or CI). The blocks have changed since most of these runs: the README gives the
design as it stands and its present figures; a figure here is evidence of what that commit did, not a
figure of the present design. Where a section says "this version" or "now", it means the commit its
run names.

## The lanes in the `.ci/run` of 469ae78

Long channel, every code trained: the lane runs of `.ci/run` on a clean clone of commit 469ae78 (then the
latest). Each run trains first ("bytepodslice: design conventions", section "Trained codes": ZQ, the ALU's enables and both slicers' trims
by the sequencer RTL, with the slicers' and the ZQ comparator's fixed-seed mismatch, the chopped ZQ
search cancelling the comparator's offset; and the slicer's aperture delay), makes its own block runs
on those codes (the long channel's data run and the timing run, side by side) and takes the model's
choice of taps, Vref and DQS delay code through the channel's register, then runs one ngspice deck of
320 bits (24 preamble, 256 compared, 40 of pipeline) on the reduced deck of "What a lane costs". Every
run does so at its own wire load: the doubled-load runs train and choose at that load. The two
neighbours are the byte's other DQ bits: each is driven by a source that puts the victim's own measured
pad edge of each cursor path on its near end, with the victim's tap, at the victim's pad timing plus a
skew: the worst pair of the byte's +-10 ps budget that the run's model found on its chosen codes (the
shapes from `benches/lane_neighbours.toml`, generated from the block runs of the model bench on a clean
clone of e41794e by `benches/model_bench.py --launch-table`). Every eye is at the slicers' decision
instants (each strobe's crossing plus the aperture delay); the eye at the crossings is given beside it.

| corner, wire load | ZQ codes pu / pd | trims r / f (raw offsets) | chosen: post tap, Vref code, DQS code, skews n1 / n2 | aperture delay | errors / bits compared | eye height at the decision instants (at the crossings) | energy | model's eye at the lane's pattern (model_error_pct) |
|---|---|---|---|---|---|---|---|---|
| tt, 0.15 fF | 80 / 80 | 5 / 5 (13.4 / 12.2 mV) | 5 dB, 36, 55, +10 / +10 ps | 3.97 ps | 0 / 256 | 117.2 mV (117.0) | 0.830 pJ/bit | 114.6 mV (2.2 %) |
| ss, 0.15 fF | 105 / 102 | 4 / 4 (14.1 / 12.2 mV) | 5 dB, 37, 52, +10 / +10 ps | 4.83 ps | 0 / 255 | 95.1 mV (106.3) | 0.760 pJ/bit | 90.2 mV (5.2 %) |
| ff, 0.15 fF | 61 / 62 | 6 / 5 (13.4 / 12.2 mV) | 5 dB, 34, 26, +10 / +10 ps | 2.52 ps | 0 / 256 | 125.8 mV (124.4) | 0.915 pJ/bit | 126.6 mV (0.7 %) |
| tt, 0.30 fF | 80 / 80 | 5 / 5 (14.1 / 12.2 mV) | 5 dB, 36, 7, +10 / +10 ps | 4.69 ps | 0 / 256 | 113.7 mV (113.4) | 0.857 pJ/bit | 110.4 mV (2.9 %) |
| ss, 0.30 fF | 105 / 102 | 5 / 4 (15.9 / 12.8 mV) | 5 dB, 38, 13, +10 / +10 ps | 5.57 ps | 0 / 256 | 103.5 mV (100.5) | 0.793 pJ/bit | 101.8 mV (1.6 %) |
| ff, 0.30 fF | 61 / 62 | 6 / 5 (14.1 / 12.2 mV) | 5 dB, 34, 10, +10 / +10 ps | 3.06 ps | 0 / 256 | 124.6 mV (123.2) | 0.942 pJ/bit | 125.2 mV (0.6 %) |

Rows prbs_typical, prbs_typical_bits, prbs_corners, prbs_bits, eye_height (at least 80 mV at ss),
energy (at most 1.5 pJ/bit at tt), model_agreement (within 20 % at every corner at 0.15 fF),
prbs_wire2x, eye_height_wire2x and energy_wire2x: **met**. The stretch eye height, 100 mV at ss, is
missed at 95.1 mV: on the full-rate delay chain (CI 58472f2, DQS code 28) it was 111.6 mV. The ss run
at the nominal load compared 255 bits, not 256 (its word alignment left one of the compared strobes'
bits out; the rows ask for 254). No pre tap is chosen at any corner. At ss the ZQ codes set the driver
to 40 ohm (52 ohm on the fixed code 80), and the ODT to 60 ohm.

Short channel (bench `lane_short`, `benches/lane.py --channel short`, the same slice, DQS pair and
neighbours over chan_short, trained as the long lane, its block runs on the short channel), the runs
of the same `.ci/run`:

| corner | chosen: post tap, Vref code, DQS code, skews n1 / n2 | errors / bits compared | eye height at the decision instants (at the crossings) | energy | model's eye (model_error_pct) |
|---|---|---|---|---|---|
| tt | 1 dB, 33, 58, +8 / +8 ps | 0 / 256 | 273.6 mV (254.5) | 0.806 pJ/bit | 275.1 mV (0.5 %) |
| ss | 1 dB, 34, 16, +10 / +10 ps | 0 / 256 | 260.9 mV (244.7) | 0.735 pJ/bit | 267.0 mV (2.3 %) |
| ff | 2 dB, 32, 31, +8 / +8 ps | 0 / 256 | 290.2 mV (285.9) | 0.902 pJ/bit | 286.9 mV (1.1 %) |

Rows prbs_short and prbs_short_bits: **met**.

With every wire load doubled the lanes lost strobes and sampled off the eye's centre until 469ae78:
on the full-rate delay chain and the nominal load's codes, 1 and 14 errors of 256 at ss and ff and a
74.9 mV eye at ss (CI 58472f2); trained at that load on the same chain, 1 error in 255 and 64.7 mV at
ss (a `signoff sim` on a clean clone of b1a3f05). The half-rate strobe path keeps every strobe, and the
codes trained at that load put the decision instants in the eye ("prbs_wire2x and eye_height_wire2x: the long lane with every wire load doubled").

Every wire load doubled, against the nominal load, at each corner (`scripts/wire_report.py` on the
`.ci/run` of 469ae78 and on `signoff sim signoff/bytepodslice.toml dqs_path --corner tt,ss,ff --at
wire_ff=0.15,0.3` on a clean clone of f4bd5a6, whose circuits are those of 469ae78): the eye at the
decision instants and the errors over the compared bits from the long lane; the eye width at 1e-12
from the model on that lane's own block runs; TX latency from the tx bench, which runs at ss only (the
rows' corner); the slicer's untrimmed sigma and worst trimmed offset over 20 mismatch runs from the
slicer bench; the DQS path's insertion (pad crossing to ck_r at code 0) from the dqs_path bench; the
DQS code the lane trained; the lane's energy.

| corner | wire load | eye at the strobe (mV) | model eye width (UI) | TX latency (ps) | slicer raw sigma / trimmed worst (mV) | DQS insertion at code 0 (ps) | trained DQS code | energy (pJ/bit) | errors / bits |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.15 fF | 117.2 | 0.577 | not run | 20.4 / 4.96 | 169.7 | 55 | 0.830 | 0 / 256 |
| tt | 0.30 fF | 113.7 | 0.560 | not run | 20.3 / 3.44 | 201.0 | 7 | 0.857 | 0 / 256 |
| ss | 0.15 fF | 95.1 | 0.512 | 74.69 | 20.9 / 6.87 | 239.0 | 52 | 0.760 | 0 / 255 |
| ss | 0.30 fF | 103.5 | 0.521 | 86.34 | 20.8 / 3.84 | 293.4 | 13 | 0.793 | 0 / 256 |
| ff | 0.15 fF | 125.8 | 0.612 | not run | 20.9 / 6.61 | 124.1 | 26 | 0.915 | 0 / 256 |
| ff | 0.30 fF | 124.6 | 0.603 | not run | 20.1 / 4.84 | 141.2 | 10 | 0.942 | 0 / 256 |

Doubling every wire load costs the eye 3.5 mV at tt and 1.2 mV at ff, adds 11.7 ps of TX latency at
ss, 17 to 54 ps of DQS insertion at code 0 and 3 to 4 % of energy, and leaves the slicer's untrimmed
offsets where they were (its worst trimmed offset is lower at the doubled load at every corner). The
trained DQS codes fall by 16 to 48 codes: the training places the strobe in the bit modulo one UI, and
the word alignment takes the whole UIs. At ss the doubled-load eye is the wider one: the nominal-load
run's trained code sits 7 ps off its widest eye (the eye scan further on).

![eye height against wire load](img/wire_margin.png)

The eye, the decision instants and the energy are defined in "bytepodslice: design conventions",
section "The lane's measures". In the `.ci/run` of 469ae78 each long-channel deck (2892
FinFETs after merging) took 6.5 to 8.4 CPU seconds a bit (2,090 to 2,694 CPU-s for its 320 bits, with
up to 25 bench runs on the machine), the short channel's 6.7 to 7.6; each long lane's model (block runs
and choice) 926 to 1,060 CPU-s, at either load, and its training 184 to 256 CPU-s (`cpu_s_deck`,
`model_cpu_s`, `cpu_s_train`; a run whose inputs another bench had already simulated counts none of their CPU; every run's wall
and CPU time in "ci_time: `.ci/run` within 30 minutes on 8 cores").

TX latency (`tx` bench, rows tx_latency and tx_latency_wire2x, the `.ci/run` of 469ae78 on a clean
clone): 74.69 ps at ss and 86.34 ps at ss with doubled wire loads (74.92 and 86.59 ps in CI 58472f2,
before the levels' second wire loads on leaf outputs were taken out), from the stage-3 select edge at the dm
mux to the pad crossing, worst of 21 PRBS7 edges (limit 90 ps: **met** both), on the codes the bench
trains (`benches/tx_bench.py`: ZQ 105 / 102 at ss by the logic's search on the replica and the byte's
comparator offset, the ALU's enables at the long channel's 4 dB post tap). On the fixed codes 80 / 80
(commit 9c41c30, the deck alone) they were 76.37 and 88.21 ps. The deck's control block, which
measures them, is run on a synthetic deck of known edges by `tests/test_tx_control.py`.

The lane's slicers carry the fixed-seed 12 mV mismatch on every matched device of the sa_slicer and
the trims the logic found on them, and the byte's ZQ comparator its own (offset -10.8 / -11.8 / -10.6
mV at tt / ss / ff in those runs, cancelled by the chopped search); the DQS receiver carries its
own on every matched device (`benches/mismatch.py`, tag q), which no code trains out: the block runs
that the model chooses the DQS code on are drawn without it. With it the former full-rate delay chain
dropped strobes at ss ("Design failures met on the way"); on the half-rate path the lane at ss with every wire load
doubled keeps every strobe (that CI's figures are in the first table of this section). The
lane's measurement code (`benches/lanemeas.py`: PRBS7,
sources, crossings, received bits, bit compare and alignment, eye at the strobes, eye scan, energy) has
short tests with known answers in `tests/test_lanemeas.py`.

![eye against a common strobe shift](img/eye_scan_corners.png)

The eye height at the decision instants against a shift of both slicers' instants, from the lane runs
of the `.ci/run` of 469ae78 (the plot's note; `benches/eye_scan.py` in 1 ps steps): the trained DQS
codes put the decision instants within 2 ps of the widest eye at tt and ff and at ss with doubled wire
loads (3 ps at tt with doubled loads), and 7 ps late at ss at the nominal load, whose widest eye is
107.7 mV against the 95.1 mV the lane read: about two codes at that corner's 3.3 ps a code. The model
chose that code on its own eye (90.2 mV there); why its centre sits late at that one corner and load
has not been looked into (ck_f rises about 6 ps early against ck_r at ss in the dqs_path bench, which one
code for both rails cannot take out: `dqs_rail_codes`).

![slicer-input eye at tt](img/eye_long_tt.png)

The eye of the tt lane run of the `.ci/run` of 469ae78 (the plot's note), at the slicers' decision instants.

## CI's time in the `.ci/run` of 469ae78

`.ci/run` took 97.6 minutes on 8 cores on a clean clone of 469ae78 (the spec check 88.8 minutes, the
faults 6.1; 633 CPU-minutes of the spec check's bench runs, each run's time in
"ci_time: `.ci/run` within 30 minutes on 8 cores"), with that commit's documentation runs of the DQS benches beside it for its
first 25 minutes; the spec check ends on the six long-channel lanes (79 to 89 minutes each: training,
block runs and deck one after the other, at either load). On 2 cores it would take about 4.5 to 5.5
hours by its CPU minutes, past CI's 120 (estimated, not run).

## What a lane costs: three exact reductions of the deck

ngspice evaluates every FinFET at every Newton iteration, static or not, so a run's work is its
FinFETs times its iterations, a count that does not depend on the machine's load (the lane prints
both, with `work` and `cpu_s_bit`). The lane bench reduces that work in three ways that leave the
circuit as drawn:

1. **Identical parallel instances merged into one with m** (`benches/lanemerge.py`, on copies of the
   levels written into the run's deck; `cells/` and `spice/` are not changed). Two ports are tied
   when they meet the same net or two static code nets at the same level; two instances of the same
   cell with the same parameters are merged when swapping the internal nets they differ in maps the
   whole body onto itself with every matched pair's m in one ratio (checked element by element,
   never assumed), and parallel elements become one with the sum of their m. ngspice does not pass an m on a subcircuit call to the OSDI devices
   inside it, so the multiplicity is pushed down into a copy of each cell. FinFETs: 4611 to 2510 in
   the whole deck; the data driver 894 to 283, each DQS driver copy 894 to 235, each ODT 69 to 15,
   the receiver 587 to 523 (its ODT, and a few trim-decoder devices of each slicer that are parallel
   with the trims at 0); the DQS path, the serializer and the demux have no identical parallel
   instances.
   The binary slice groups (the quarter, the half and the one full slice, each with a pre-driver of
   its own size) are not merged with the two-slice thermometer groups: their sizes, wire loads and
   pre-drivers differ, so they are not identical. `tests/test_lanemerge.py` checks the reduction on
   small netlists with known answers (and where it must refuse: unequal loads, a port, a kept net,
   an element across the pair) and in ngspice: the driver and ODT reduced against the same blocks as
   drawn, 12 bits, the pad within 0.12 mV and its crossings within 0.003 ps when it was run here at
   commit 425ea5a (the test holds them to 0.3 mV and 0.5 ps; halving one merged group's m moves the
   pad by 60 mV).
2. **Sources without breakpoints**: every bench waveform is a B source `V=pwl(time*1e12, ...)` with
   the same corners as the PWL or PULSE it replaces (`lanemeas.pwl_points`, `clock_points`,
   `bsource_pwl`, tested against both in ngspice to 1 uV), so the step is no longer cut at each of
   their corners.
3. **The step**: at most 1.25 ps (1 ps before).

Against the deck as it was (commit b11b542: PWL and PULSE sources, 1 ps step, every instance as
drawn) on the same 320 bits at wire_ff 0.15, each compared by `.venv/bin/python benches/lanecompare.py
OLD_RUN NEW_RUN`:

| corner | step | errors | eye at the strobe | energy | ck_r / pad_rx crossings | work (FinFETs x iterations) | CPU |
|---|---|---|---|---|---|---|---|
| tt | **1.25 ps** | 0 / 0 | 103.25 / 103.56 mV (+0.31) | -0.014 % | 0.61 / 0.41 ps | **2.58x** | 2.50x |
| ss | **1.25 ps** | 0 / 0 | 33.75 / 34.96 mV (+1.22) | +0.012 % | 0.44 / 0.53 ps | **2.49x** | 2.39x |
| ff | **1.25 ps** | 0 / 0 | 75.86 / 76.61 mV (+0.76) | +0.020 % | 0.79 / 0.46 ps | **2.59x** | 2.51x |
| tt | 1.0 ps | 0 / 0 | 103.25 / 103.33 mV (+0.08) | -0.010 % | 0.09 / 0.09 ps | 2.15x | 2.18x |
| ss | 1.0 ps | 0 / 0 | 33.75 / 33.90 mV (+0.15) | +0.008 % | 0.12 / 0.12 ps | 2.25x | 2.29x |
| ff | 1.0 ps | 0 / 0 | 75.86 / 75.81 mV (-0.04) | +0.010 % | 0.16 / 0.13 ps | 2.16x | 2.17x |
| tt | 1.5 ps | 0 / 0 | 103.25 / 102.14 mV (-1.11) | -0.017 % | 1.20 / 0.72 ps | 2.95x | 2.85x |
| ss | 1.5 ps | 0 / 0 | 33.75 / 36.59 mV (**+2.84**) | +0.011 % | 0.95 / 1.22 ps | 2.76x | 2.67x |
| ff | 1.5 ps | 0 / 0 | 75.86 / 76.92 mV (+1.07) | +0.003 % | **1.58** / 0.79 ps | 2.75x | 2.65x |

Runs: the old deck by `signoff sim signoff/bytepodslice.toml lane --corner C --at wire_ff=0.15` at
commit b11b542 with `rusage all` added to its control block (to read its iteration count; nothing
else changed), three runs side by side; the 1.25 ps rows from `.ci/run` on a clean clone of commit
425ea5a; the 1.0 and 1.5 ps rows from the same `signoff sim` command on working trees whose decks
differ from that of commit ee6f2f5 only in TMAX (`benches/lane.py`), that is before the merge was
made to match m ("Design failures met on the way"): their ODT copies joined one enable net that is not identical
(12 FinFETs an ODT, not 15), and they were not run again; up to seven runs side by side on 8 cores,
so the CPU ratios carry the load's spread. Each cell reads old / new, then new - old.

With the step held at 1 ps the merge and the sources move nothing beyond 0.16 ps and 0.15 mV: they are exact to the solver's tolerance. The step is what moves the figures: at ss the
strobe sits on the eye's flank (the eye grows 6.6 mV for each ps the strobe is later, read off the ss
waveforms), so 1.5 ps moves the ss eye by 2.84 mV and the ff strobe by 1.58 ps, beyond the 2 mV and
1.5 ps that the step's own error allows; 1.25 ps keeps both inside. A 2 ps step gave no less work
on 88 bits at tt (748 of 4048 steps rejected, 15644 iterations against 15288 at 1.5 ps) and moved
ck_r by 2.3 ps; that short run and its 1.5 ps and old-deck twins were made by calling
`benches/lane.py`'s `main` with COMPARED_BITS set to 24 (a driver script that is not committed).

**Not met: a lane at least 3.5 times cheaper (aim 5).** With exact reductions only, the lane is about
2.5 times cheaper in work (2.49 to 2.59 at the three corners). Merging the binary groups into the
thermometer groups as well would take the data driver to 144 FinFETs and each DQS copy to 96, but
those groups are not identical instances (their sizes, wire loads and
pre-drivers differ), so that merge would not be exact; the exact one gives 283 and 235. Most of the
rest (the receiver's Vref DAC and slicers, the DQS path 362, the demux 358, the serializer 276, the
bench's kit cells 152) has no identical parallel instances to merge.

The figures of this section were made on the blocks of commit 425ea5a and not repeated since. The
blocks as they are now (coupled clock stages, buffered cursors, the trimmed input pair, the ten-cell
delay chains, the demux's strobe inverters) give the lane 4126 FinFETs as drawn and 2446 after merging,
with the bench's kit cells (the lane's own print at commit 743fde0).

## The channels' routing margin (`make fext_sweep`)

The routing margin (beyond the specification; `make fext_sweep`, not run in CI): the long channel's
eye width at 1e-12 with both neighbours' crosstalk (model, worst over the byte's skew budget, on the
taps, Vref and codes chosen on each eye) against the channel's far-end imbalance k_C - k_L, with k_L
= 0.08 and k_C = 0.08 + d (the through loss refitted to 10.000 dB for each). Each point is a data
run of the long channel on that variant (benches/fext_sweep.py, the model bench's training and
choice); the tt corner ran on a clean tree of d510e75 and the ss corner on 95870c5, which differ
only in the plot's code and the tests (`signoff sim signoff/bytepodslice.toml fext_sweep --corner
tt,ss -j 1`, 112 minutes of wall time on a loaded machine).

| d = k_C - k_L | 0 (these channels) | -0.005 | -0.011 (the earlier C_m = 0.08 C_g) | -0.015 | -0.02 |
|---|---|---|---|---|---|
| chan_long FEXT at 8 GHz | -39.4 dB | -26.3 dB | -19.9 dB | -17.0 dB | -13.6 dB |
| eye width at tt / ss | 0.582 / 0.525 UI | 0.454 / 0.404 UI | 0.299 / 0.251 UI | 0.199 / 0.146 UI | 0 / 0 UI |
| vertical eye at tt / ss | 62.1 / 52.5 mV | 60.9 / 49.6 mV | 50.1 / 37.6 mV | 22.6 / 11.5 mV | closed |

The row's 0.35 UI holds down to an imbalance of about -0.009 at tt and -0.007 at ss (read by straight
lines between the measured points): a board that routes the byte as microstrip, or a stripline whose
dielectric is inhomogeneous enough to part k_C from k_L by more than that, needs more spacing than
the 0.08 coupling assumes. At d = -0.011 the sweep gives the model bench's figures of the earlier
channel again (0.299 / 0.250 UI in the `.ci/run` of 15d2343).

![eye width against the far-end imbalance](img/fext_margin.png)

## The model bench in the `.ci/run` of 469ae78 and before

The model bench in `.ci/run` on a clean clone of commit 469ae78 (the half-rate DQS path,
the re-normalised channels, the decision instants, one neighbour step for both neighbours in the data
runs; its training and block runs were those the lanes at that corner had made, so it prints 0 CPU-s
for them):

| corner | eye_width_long (with both neighbours, worst skews n1 / n2) | without the neighbours | eye_width_short | vertical eye at 1e-12, long / short | codes chosen, long / short: pre and post tap, Vref, DQS delay | slicer aperture delay |
|---|---|---|---|---|---|---|
| tt | 0.577 UI (+10 / +10 ps) | 0.626 UI | 0.790 UI | 61.9 / 247.5 mV | 0 / 5 dB, 36, 55 / 0 / 1 dB, 33, 3 | 3.97 ps |
| ss | 0.512 UI (+10 / +10 ps) | 0.563 UI | 0.756 UI | 52.1 / 234.9 mV | 0 / 5 dB, 37, 52 / 0 / 1 dB, 34, 39 | 4.83 ps |
| ff | 0.612 UI (+10 / +10 ps) | 0.660 UI | 0.812 UI | 74.5 / 250.5 mV | 0 / 5 dB, 34, 26 / 0 / 2 dB, 32, 40 | 2.52 ps |

On the full-rate delay chain (CI 58472f2) the long channel read 0.581 / 0.524 / 0.614 UI and the short
0.792 / 0.763 / 0.813 UI.

Both rows are **met** at every corner (eye_width_long, eye_width_short: at least 0.35 UI). On the
channels as built until commit 9908439 (C_m = 0.08 C_g, k_C - k_L = -0.011) the long channel read
0.299 / 0.250 / 0.338 UI in the `.ci/run` of 15d2343 ("eye_width_long: the long channel's eye width at 1e-12, with both neighbours' crosstalk", six attempts);
the neighbours now cost about 0.05 UI where they cost about 0.3 ("bytepodslice: design conventions", section "Channels: coupling and checks",
and the routing margin above). The DQS codes are chosen on the decision instants (each strobe's crossing plus the
slicer's aperture delay, which each model bench run measures in its training): the strobes' decision
instants at the chosen long-channel codes are +2.7 / -1.9 ps (ck_r / ck_f) from the model's eye centre
at tt, +1.7 / +0.9 at ss and +1.3 / -0.6 at ff (strobe_r_ps_long, strobe_f_ps_long). Before its training the bench checks the Vref DAC against the receive swing on transistors
(DAC 0.350 to 0.626 V at codes 0 and 63 against a swing of 0.286 to 0.700 V at tt; 0.332 to 0.594
against 0.263 to 0.665 V at ss; 0.367 to 0.657 against 0.307 to 0.735 V at ff: the middle half of the
swing is within the DAC's range with 29 to 47 mV to spare). The pulse-against-FFT check reads 0.023
to 0.055 of the swing (the bench fails above 0.08); training from reset 7.5 us at every corner (7491
cycles of the 1 GHz word clock, each ZQ search in two passes; training_time, at most 25 us:
**met**). Each model bench run took 53 to 56 minutes of wall time and 33 CPU-minutes in that `.ci/run`;
reading the training and block runs that a lane at its corner had made, it cost 4.0 to 4.6
CPU-minutes of its own in the `.ci/run` of 568d190.
The tables that follow are the model before the neighbours were launched as the victim, kept for the
figures they name.

### The model before the neighbours were launched as the victim

Results (model; `signoff sim signoff/bytepodslice.toml model --corner C` at commit 47871bb: ss in the
working clone, tt and ff in a clean copy of that commit; three block runs a corner, one ngspice
thread each; the rows' figures are the widths under the specification's conditions, intersymbol
interference with 2 mV and 0.6 ps; the crosstalk columns add both neighbours' measured coupling
pulses with random data on each):

| corner | eye width at 1e-12, long / short (rows eye_width_long, eye_width_short) | vertical eye at 1e-12 | with crosstalk: width; vertical | codes chosen, long / short: tap, Vref, DQS delay | CPU s: data_long, data_short, timing |
|---|---|---|---|---|---|
| tt | **0.597** / **0.804 UI** | 68.5 / 247.0 mV | 0.173 / 0.768 UI; 16.0 / 231.4 mV | 4 dB, 38, 46 / 1 dB, 33, 54 | 534.2, 201.8, 250.2 |
| ss | **0.346** (open: 0.35) / **0.733 UI** | 22.1 / 212.5 mV | 0 / 0.677 UI; -38.3 / 176.8 mV | 4 dB, 42, 32 / 1 dB, 33, 38 | 537.8, 202.4, 224.1 |
| ff | **0.613** / **0.834 UI** | 84.4 / 263.5 mV | 0 / 0.825 UI; -16.5 / 190.6 mV | 4 dB, 37, 52 / 1 dB, 34, 63 | 581.2, 177.0, 274.2 |

The long channel's eye is decided by its neighbours: with their crosstalk (a far-end coupling pulse of
about -25 / +26 mV for a one-UI pulse of VDD behind 40 ohm) its 1e-12 eye is 0.173 UI at tt and
closed at ss and ff. At ss the codes are the lane's fixed tt codes (the driver is then 52 ohm and the ODT
79 ohm), so the ss row waits for ZQ. The tap settings map to the lane's sel_post bits by the
stand-in of `model/choose.py` (1 to 3 dB give bit 3, 1.94 dB; 4 to 6 dB bits 3 and 4, 4.44 dB). The
DQS code chosen at ss on the long channel, 32, has bit 5 set: the timing run kept every strobe
there over its window, but the lane lost strobes at ss on code 51 ("Design failures met on the way"), and a window
of a few strobes cannot show that loss. A run costs about 16 CPU minutes at tt, over the 10 that
were aimed at: the data runs hold the lane's 1.25 ps step (further on).

Against the lane (`signoff sim signoff/bytepodslice.toml lane --corner tt --at wire_ff=0.15` on the
files of commit ecbfa5c: 0 errors of 256, eye 89.3 mV), the model of the tt block runs at the lane's
own pattern, neighbours and strobes (`stateye.lane_model_eye`, which pairs strobes and bits as the
lane does: both at shift 24) gives **73.4 mV, 17.8 %** from the lane (row model_agreement: at most
20 %), and 108.9 mV without the crosstalk (read by a scratch script on that run's eye.npz and lane.dat).
The waveforms agree to a constant, lane = 1.006 model - 22.3 mV, with 5.7 mV rms left and the
crosstalk's fitted scale 0.97 at no time shift. The offset does not move an eye height; its source is
not found yet (the pad's level with every input low is 0.373 V in the data run, settled to 0.2 mV over
10 ns). Step: with the data runs' step bounded at 4 ps instead (a quarter of the cost, the solver
striding over the quiet time between events) the tt long channel's edge responses moved by up to
13.5 mV, the coupling pulses by up to 9.9 mV, the model's eye at the lane's pattern fell to 46.4 mV
(48 %) and the long row's width to 0.507 UI (runs of commit ea7214b and a scratch run of the data
deck at 1.25 ps).

The model's `[[fault]]` (`tests/faults/vref_dac_supplies.patch`: the Vref DAC's supply pins swapped on
its instance in rx_dq) was run with `signoff sim signoff/bytepodslice.toml model --corner C` on a copy
of commit 5d76d57 with the patch applied (data runs then at 4 ps; at ff with the model bench of
ea7214b): the DAC read 1.01 V at code 32, no Vref code lies inside the eye, and eye_width_short was
0 UI at tt, ss and ff (0.804 / 0.733 / 0.834 UI without the patch). `signoff run` itself has not
run the fault here.

On the codes that the lane trains (ZQ, the ALU's enables, the trims: the model bench trains them
first since 5de7ef1), `signoff sim signoff/bytepodslice.toml model --corner tt,ss,ff` at commit
df7636a gives, long / short channel, eye widths at 1e-12 of **0.592 / 0.811 UI** at tt (ZQ codes
80 / 80), **0.550 / 0.774 UI** at ss (104 / 101) and **0.605 / 0.824 UI** at ff (61 / 62): rows
eye_width_long and eye_width_short **met**; training from reset 4.9 us (4899 cycles of the 1 GHz
word clock; the stretch row training_time, at most 25 us). Against the trained lane runs at 0cd1f90
(a scratch read of their waveforms with `stateye.lane_model_eye`), the model's eye at the lane's
pattern and strobes is 16.5 % below the lane's at tt, 30.0 % at ss and 31.3 % at ff (row
model_agreement, at most 20 %: **open**). The model's codes at ss and ff take the DQS delay code 51,
the code at which the ss lane lost strobes; the lane keeps its fixed codes.

![statistical eye](img/model_bathtub_tt.png)

The bathtubs of both channels at tt, with both neighbours' crosstalk at their worst skews, on the
chosen codes, on the re-normalised channels: the model bench of the `.ci/run` of c77180e (the plot's
note), whose figures are in the table at the head of this section (the plot sits here, after the
older tables).

## Leaf cells and levels at their next stage's load (schematic)

CI does not run these benches: `signoff run` runs only the benches that the specification's rows
use (`lane`, `lane_short`, `tx`, `driver`, `slicer`, `model`, `logic` and `reset`), so each figure below is from the run named in its row, `signoff sim
signoff/bytepodslice.toml BENCH --corner C` (with `--at wire_ff=0.30` for doubled wire loads) at the
commit given, each a commit of this history. Every one of these benches voids its run when a measure
fails or an edge count is short, so a figure that is not in the table did not print.

| bench (commit) | figure | tt | ss | ff |
|---|---|---|---|---|
| `ck_buf` (2e6efe5) | ck8 stage (two ck_buf and two ck_xc a phase), 50 % source: c8 / c8b duty; skew | 49.96 / 50.00 %; 0.20 ps | 50.19 / 50.20 %; 0.46 ps | 49.89 / 49.91 %; 0.28 ps |
| | the same from a 52 % source | 50.03 / 50.08 %; 0.25 ps | 50.27 / 50.28 %; 0.55 ps | 49.98 / 49.98 %; 0.19 ps |
| | ck8 stage delay rise / fall; c8 20-80 % rise / fall | 28.2 / 28.1 ps; 5.35 / 4.84 ps | 39.0 / 39.2 ps; 7.98 / 6.93 ps | 21.3 / 21.2 ps; 3.84 / 3.60 ps |
| `ser8to1` (2e6efe5, the former stage-3 mux) | PRBS7 on dm / dpre / dpost: errors of 95 or 96 bits | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| | c8 duty at the mux pins; c8/c8b skew | 49.96 %; 0.27 ps | 50.18 %; 0.52 ps | 49.87 %; 0.35 ps |
| | dm single-bit UI, even / odd | 61.96 / 62.85 ps | 60.41 / 63.16 ps | 62.29 / 62.63 ps |
| `ser8to1` (0efff12, ss with doubled wire loads) | errors dm / dpre / dpost; c8 duty; skew; UI even / odd | | 0 / 0 / 0; 49.97 %; 0.90 ps; 59.67 / 62.81 ps | |
| `ser_latch` (2e6efe5, ss) | clock to q rise / fall; setup; hold | | 20.4 / 22.7 ps; 24.9 ps; -24.0 ps | |
| `ser_mux2` (33acb94, ss) | stage-3 mux (mo=5 nt=5 ntp=8) into tx_drv's cursor buffer, clocked by the tree's ck8 stage: errors / bits; select to dm rise / fall; 20-80 % rise / fall; dm from its rail at the next select edge; s/sb lag | | 0 / 57; 24.1 / 20.5 ps; 13.9 / 10.0 ps; 1.1 mV; 0.7 ps | |
| `predrv` (f864f67) | worst cursor to gp/gn delay; break-before-make at VDD/2 / at Vt; the three paths' match | 23.8 ps; 3.1 / 1.0 ps; 4.3 ps | 31.7 ps; 4.7 / 1.6 ps; 5.9 ps | 18.7 ps; 2.2 / 0.6 ps; 3.3 ps |
| `tx_drv` (f864f67) | code 80: pull-up / pull-down; code 53: pull-up / pull-down | 39.97 / 39.95 ohm; 60.33 / 60.31 ohm | 52.47 / 50.86 ohm; 79.19 / 76.78 ohm | |
| `deemph` (f864f67) | code 80, post tap on bits 3 / 3,4 / 3,4,5 (nominal 1.94 / 4.44 / 7.96 dB) | 1.88 / 4.34 / 7.83 dB | 1.86 / 4.30 / 7.78 dB | |
| `sa_slicer` (4eb5f1b) | trim at code +31 / -31; worst step over the mean step, least / greatest; clock to q, worst; decision memory; energy a decision | +77.9 / -84.9 mV; 0.25 / 2.93; 36.8 ps; 0.75 mV; 7.08 fJ | void: steps uneven (from the log: +92.0 / -104.7 mV, 0.22 / 2.74, 52.0 ps, 3.0 mV) | void: steps uneven (from the log: +69.7 / -70.8 mV, 0.20 / 2.95, 26.1 ps) |
| `dqs_rx` (39f7770) | delay rise / fall; duty; supply current with its bias | 28.96 ps; 50.9 %; 77.7 uA | 38.86 ps; 51.4 %; 61.8 uA | 21.99 ps; 50.6 %; 104.7 uA |
| `dly_cell` (f4bd5a6) | one phase's two rails of 10 cells, 4 GHz levels from 100 ohm into the XOR gates: delay at code 0; range to code 63; mean step; least / greatest step over the mean; high time at code 63 (of 125 ps) | 97.4 ps; 127.3 ps; 2.02 ps; 0.77 / 1.34; 125.3 ps | 137.3 ps; 208.4 ps; 3.31 ps; 0.73 / 1.41; 124.9 ps (doubled wires: 164.4 ps; 247.8 ps; 3.93 ps; 0.81 / 1.15; 124.7 ps) | 71.4 ps; 78.9 ps (1 UI: 62.5); 1.25 ps; 0.82 / 1.21; 125.6 ps |
| `dqs_path` (f4bd5a6, `--at wire_ff=0.15,0.3`) | pad crossing to ck_r, code 0 / 32 / 63; ck_r high time; strobes of 8 after a static preamble | 169.7 / 230.7 / 297.9 ps; 60.1 to 60.5 ps; 8 (doubled wires: 201.0 / 272.5 / 351.9 ps, 8) | 239.0 / 338.4 / 449.0 ps; 59.1 to 59.8 ps; 8, at code 63 7 (doubled wires: 293.4 / 411.2 / 543.6 ps, 7 at every code: the first strobe is lost in dqs_rx) | 124.1 / 162.3 / 203.7 ps; 60.6 to 60.9 ps; 8 (doubled wires: 141.2 / 184.9 / 233.1 ps, 8) |
| `div2` (e2d7807) | clock to q; q2 duty | 37.3 ps; 49.4 % | 51.7 ps; 49.1 % | 27.8 ps; 49.7 % |
| `rx_demux` (e2d7807) | errors of the bits launched 20 to 80 ps after their strobe; slicer launch delays read without error (worse of ck_f at 56 and 69 ps) | 0 / 23; 1.7 to 106.8 ps | 0 / 23; 1.5 to 84.8 ps | 0 / 23 (scratch run of the bench script); 2.7 to 111.3 ps |
| `tx` (`.ci/run` of 469ae78, ss) | last mux select edge to the pad crossing, worst edge, on the ZQ codes the bench trains (rows tx_latency, tx_latency_wire2x) | | 74.69 ps (doubled wires: 86.34 ps) | |

Not run since the blocks changed: `vref_dac`, `odt_leg`, `drv_slice` and `rx_dq` (their cells did not
change; rx_dq's slicer and ODT inverters did). The rows above `dly_cell` and `dqs_path`, and `rx_demux`,
are from before the levels' second wire loads on leaf outputs were taken out (one unit a net, see "bytepodslice: design conventions", section
"Wire loads": each of those nets is 0.15 fF lighter) and, for `rx_demux`, before the half-rate strobe
path; they have not been run since. The sa_slicer row is from its bench's former clock, a copy of the
former 17-cell delay chain; the bench now clocks the slicer through the strobe's own XOR gate and
route (benches/sa_slicer_tb.sp) and has not been run on a commit since.

## ZQ calibration and the driver after ZQ (schematic)

| bench (commit) | figure | tt | ss | ff |
|---|---|---|---|---|
| `zq_cmp` (83b9e6c) | offset; hysteresis; one-clock resolution (the least passing step of 4 to 0.1 mV: 0.1 mV fails, the offset being read in 0.1 mV ramp steps); clock to q | -0.277 mV; -0.002 mV; 0.25 mV; 64.0 ps | -0.223 mV; 0.099 mV; 0.25 mV; 87.0 ps | -0.398 mV; -0.002 mV; 0.25 mV; 47.2 ps |
| `zq` (83b9e6c) | replica pull-up / pull-down at code 80; at code 127 | 240.13 / 240.14 ohm; 151.05 / 151.12 ohm | 315.26 / 305.84 ohm; 198.17 / 192.50 ohm | 183.57 / 187.14 ohm; 115.50 / 117.79 ohm |
| | codes nearest 240 ohm, pull-up / pull-down; the level's decisions through mux and comparator at the crossing codes | 80 / 80; right | 105 / 102; right | 61 / 62; right |
| `zq` (d003f87, with `zq_swap`) | the same codes; the level's decisions at the crossing codes straight and with the comparator's inputs exchanged (eight phases) | 80 / 80; right in every judged phase, the swapped ones the inverse | 105 / 102; the same | 61 / 62; the same |
| `zq` (2b40d98 at tt and ss, 9c94638 at ff; the comparator with its fixed-seed mismatch) | the chopped search on the level's transistors, every decision a run of the whole level: pull-up straight / swapped / mean (rounded up) | 75 / 84 / 80 | 98 / 111 / 105 | 58 / 64 / 61 |
| | pull-down straight / swapped / mean, against the pull-up copy at that mean | 84 / 75 / 80 | 108 / 96 / 102 | 65 / 59 / 62 |
| | means from the table's nearest codes (zq_pu_chop_err_codes, zq_pd_chop_err_codes); the search's CPU | 0 / 0 codes; 161 CPU-s | 0 / 0 codes; 165 CPU-s | 0 / 0 codes; 211 CPU-s |
| `driver` (`.ci/run` of 15d2343; the `.ci/run` of c77180e gave every impedance and de-emphasis figure below to the last digit printed) | the byte's ZQ comparator offset with its fixed-seed mismatch (`zq_bench.cmp_offset`) | -10.82 mV | -11.82 mV | -10.59 mV |
| | ZQ codes from the logic's chopped search, pull-up / pull-down | 80 / 80 | 105 / 102 | 61 / 62 |
| | 40 ohm setting pull-up / pull-down (rows pu_40, pd_40) | 39.97 / 39.95 ohm | 39.98 / 39.89 ohm | 40.08 / 40.18 ohm |
| | 60 ohm setting pull-up / pull-down (rows pu_60, pd_60) | 60.33 / 60.31 ohm | 59.96 / 59.84 ohm | 59.63 / 60.76 ohm |
| | de-emphasis: worst error over 0..6 dB; at the 6 dB setting (rows deemph_accuracy, deemph_range) | 0.21 dB (4.79 dB at 5); 6.02 dB | 0.19 dB (at 6); 5.81 dB | 0.23 dB (4.77 dB at 5); 5.95 dB |

The chopped search on transistors: each pass is `rtl/seq.sv`'s bisection (codes 0 and 127 first,
then from 63 down, the decision zq_hi inverted while swapped) with each decision read from a short
ngspice run of the whole zq level (replica, reference, zq_mux, zq_swap and the mismatched zq_cmp, its
code, select and swap lines static behind ctl_inv cells), three clock edges read a decision
(`benches/zq_bench.py` search_pass, chopped_search). Straight and swapped passes land about nine codes
either side of the table's code, the comparator's offset of about -11 mV, and their means land on
it at every corner; the bench fails when a mean lies more than one code from it. Those rows are
`signoff sim signoff/bytepodslice.toml zq --corner C` in a clone at the commits named (the branch that
brought the search, before its merge), not rerun on a clean clone since; the zq bench has
no row, so `.ci/run` does not run it.

Runs: `signoff sim signoff/bytepodslice.toml BENCH --corner C` for zq_cmp and zq (at 83b9e6c, before the
comparator's swap; the zq rows with the swap by `signoff sim signoff/bytepodslice.toml zq --corner
tt,ss,ff` on a clean clone of d003f87, where a phase within 0.5 mV of VDDQ/2 by the table is printed
and not judged); the driver rows from the `.ci/run` of 15d2343 on a clean clone. Each of the logic's
two passes ends on the strongest code that is not too strong, as `rtl/seq.sv` states, and the mean of
the two is rounded up: at ss 105 / 102, the codes nearest the reference (a single pass on a comparator
without offset gave 104 / 101, one code below, in the `.ci/run` of 0662020). Each driver run took 6 to 7 minutes on the shared machine (one
ngspice run of 11 tx_drv instances, 780 ps). The replica at code 127 stays under 240 ohm at ss (198 ohm) and code
40 over it at ff (366 ohm): the range holds at both ends.

## The logic bench and the reset test in the `.ci/run` of c77180e

| run (the `.ci/run` of c77180e on a clean clone) | figures (row) |
|---|---|
| bench `logic` | failures = 0 (logic_bench: **met**), cases = 20 (logic_cases: **met**, at least 4), tx_latency_words = 1 (logic_tx_latency: **met**, at most 2), rx_latency_words = 2 (logic_rx_latency: **met**, at most 2) |
| bench `reset` | unknown_outputs = 0 of output_bits = 1256 (reset_known: **met**) |
| bench `logic` by `signoff sim signoff/bytepodslice.toml logic --corner tt -j 2` on a clean clone of 00831a4 | failures = 0 (313 checks), cases = 27, tx_latency_words = 1, rx_latency_words = 2; 3.9 minutes wall |

## The slicer bench in the `.ci/run` of c77180e

| corner | raw offset: sigma / worst | worst offset after trim | trim at +31 / -31 from code 0 | first search's worst | aperture delay (rising / falling step) | CPU |
|---|---|---|---|---|---|---|
| tt | 20.45 / 40.94 mV | **4.96 mV** | -88.8 / -91.3 mV | 13.54 mV | 3.97 ps (3.51 / 4.42) | 805 s |
| ss | 20.89 / 42.19 mV | **6.87 mV** | -108.1 / -105.6 mV | 12.20 mV | 4.83 ps (4.27 / 5.39) | 788 s |
| ff | 20.90 / 41.56 mV | **6.61 mV** | -81.9 / -78.8 mV | 12.29 mV | 2.52 ps (2.20 / 2.84) | 787 s |
| tt, wire loads doubled | 20.26 / 40.31 mV | **3.44 mV** | -85.6 / -78.8 mV | 14.34 mV | 4.69 ps (4.16 / 5.22) | 814 s |
| ss, wire loads doubled | 20.76 / 42.81 mV | **3.84 mV** | -105.0 / -91.9 mV | 15.28 mV | 5.57 ps (4.72 / 6.41) | 791 s |
| ff, wire loads doubled | 20.07 / 39.69 mV | **4.84 mV** | -76.9 / -78.1 mV | 12.58 mV | 3.06 ps (2.55 / 3.58) | 813 s |

Limits: worst offset after trim at most 15 mV at every corner and with doubled wire loads
(offset_trimmed, offset_wire2x: **met**), 20 runs (offset_runs: **met**), raw sigma at least 5 mV
(mismatch_acts: **met**). Runs: the slicer bench in the `.ci/run` of c77180e on a clean clone (it runs
wire_ff 0.15 and 0.30; CPU with sixteen bench runs on the machine). Each slicer has its own tie cells
(one shared tie cell let the trims move with the count of slicers in a pass, "Design failures met on the way"), the
passes load their deck once and set each input with alter, and the decision under test comes at the
second clock edge. The aperture delay is `benches/aperture.py`: a 40 mV step, rising and falling,
bisected across the clock edge to 0.2 ps on a slicer without mismatch at trim 0; the same
measurement runs in every training ("bytepodslice: design conventions", section "The lane's measures").
The committed binary trim moves the offset down for a positive code (trim_sign = 1 raises it), the
opposite of "a positive trim raises the offset": the bench prints trim_polarity = -1 and its tables
carry it; the logic's search reads the direction from the table's ends. The first search, on the raw
offset plus the mismatch-free transfer, left up to 13.4 mV: the input-gated trim fingers are stronger
for a seed whose threshold sits at a higher inp, so each seed needs its own table ("Design failures met on the way").
The trim's steps stay uneven (its 15 to 16 step about 2.6 times the mean in this bench's transfer at
tt): the three linear trims tried are in "Design failures met on the way".

## The flow's first whole run (`make flow` on a clean clone of 6ec4e48)

The script is a command bench as signoff runs them (it reads `$SIGNOFF_NETLIST` and works in
`$SIGNOFF_DIR`), but up to commit ab02a30 it was not in `signoff/bytepodslice.toml`, so `signoff run` did
not run it and the three flow rows stayed pending: a first run, on the logic before the PRBS checker's and des8to16's
pipelining, had not finished the detailed router after 55 minutes on 3 threads, and the first whole run
took 137; beside the lanes that would take CI past its 120 minutes. A planted slip for it (the hold repair after the tree
left out, `tests/faults/flow_hold_repair_left_out.patch`) was written but not listed as a `[[fault]]`: no
run had shown the hold row failing on it (`signoff/pending`, fault_layout). Its first whole run, `make flow` on a clean clone
of 6ec4e48, routed 29,586 cells with 0 DRC markers and 0 antenna nets and held +0.0081 ns of hold slack
(fast; +0.034 ns at slow), and missed setup by 1.09 ns at slow (0.42 ns at fast), worst on the PRBS
generators' 16 unrolled steps from the PRBS mode register; it took 136.7 minutes of wall time on 3
threads, its first 95 beside a `.ci/run` at niceness 19 ("flow_violations, flow_setup_slack, flow_hold_slack: the logic through the kit's stock OpenROAD flow" lists every miss).
