# The read training on the transistor receiver: the read lane

The sequencer's read training (`rtl/seq.sv` phases 6 and 7; `docs/design.md`, "The read training") is
closed in the logic bench around the model's plant. This page holds its search replayed on the
transistor receive side, one run at each code pair it asks for, and the trained pair judged by the eye
scan of the same deck. `make read_lane CORNER=C` makes one corner (`signoff sim signoff/modes.toml
read_lane --corner C --at wire_ff=0.15`, `benches/rdlane.py`); `make read_lane_rtl CORNER=C
RDLANE_RUN=DIR` then runs the sequencer RTL on that run's outcomes. CI does not run it, and no row
judges it: its figures are to be recorded in `docs/recorded/read_lane.csv`
(`scripts/read_lane_table.py`, from the runs' own logs), which the datasheet prints; no search has
given one yet ("The runs", below). `signoff sim signoff/modes.toml read_lane_judge --corner C --at
wire_ff=0.15` (`benches/rdlane.py --judge`) makes the judge run alone, at the codes the CI lane trains,
without the search ("The judge alone", below).

## The read lane

On a read the DRAM drives DQ and the DQS pair, and this IP's receive side decides. The read lane is the
lane's deck (`benches/lane.sp`, long channel, the corners' own wire load of 0.15 fF) with the transmit
side that the lane bench sends with taken out (the 8:1 tree, the DQ driver, the DQS pair's clock stages,
muxes and drivers, and the wire loads of their nets) and a DRAM's drivers in its place: the DQ and
each DQS line a source behind 40 ohm with the edges of the lane's transmitter (the per-unit launched
edges that the lane's neighbours use, `benches/lane_neighbours.toml`, each path's rise and fall scaled
to equal final steps so that the levels hold, `benches/lane.py` balanced_shapes), in the lane's bit
frame, with every unit on the cursor for DQ and strobe alike (the DRAM side, below). What the IP has on a read is as drawn: ODT on DQ and on both DQS lines, the Vref DAC, the two
trimmed slicers with the lane's fixed-seed mismatch, the 1:8 demux and its loads, the DQ's own dqs_path
with its mismatch, and the two neighbours of each channel. Before the search the run trains as a lane
run does (ZQ, the ALU's enables, the slicer trims, the model's block runs and choice): the choice's Vref
code is the register's Vref on which the delay search starts (its taps are the lane's transmitter's,
which the read lane leaves out).

The DRAM side, as `benches/rdlane.py` states it and `tests/test_rdlane.py` checks at each corner:

- a flat DQ driver, no FFE: a DRAM driver of this class has none. Until df9e20f the DQ launched on the
  lane's trained taps (5 dB post at ss), which opened the read lane's eye wider than a DRAM gives:
  rebuilt from the CI ss deck (code 32, 64 bits) the eye read 121.3 mV with the taps and 78.4 mV
  with a flat driver at the same instants (the widest 81.3 mV, 5.5 ps later);
- the strobe pair static for its first 16 bits (1 ns: the true line low, the complement high), then
  toggling, 1010 at 16 Gb/s rising first, a read preamble of 8 bits (four strobe periods) before the
  first compared bit (the lane's 24-bit preamble); the DQ's first 24 bits are PRBS7 as the lane's, not
  compared. Until df9e20f the pair toggled from the start. After a static preamble dqs_rx can lose the
  first strobe (`signoff/pending`, dqs_first_strobe); a decision lost there falls before the compared
  bits, and the alignment takes it;
- DQ and DQS edge-aligned, launched on the same bit boundaries, so that the receiver's DQS delay code
  alone centres the strobe: the mean of the strobe's zero crossings (true line minus complement) lies
  0.02 / 0.45 / 0.02 ps after the mean of the DQ's mid-level crossings at tt / ss / ff, each the
  mean of its rises' and its falls' (`benches/rdlane.py` read_stimulus's waveforms of 200 bits,
  read with a scratch script on a clean clone of df9e20f; `tests/test_rdlane.py` bounds it at 1 ps);
- the strobe's duty 49.6 / 49.3 / 49.8 % at tt / ss / ff (the same read; bounded at 50 +- 1 %): its
  true line high 62.02 / 61.65 / 62.19 ps of each 125 ps period, the transmitter's own rise and fall
  differing by that much at the crossing;
- one 40 ohm drive on the three lines (the lane's own drive setting). The sources are the open-circuit
  waves that, behind 40 ohm, give the transmitter's pad edges on the channel (model/xtalk.py
  source_of): they swing 0.70 / 0.52 / 0.95 V at tt / ss / ff with the transmitter's own pad swing,
  not the supply.

The deck costs less than the lane's a simulated bit, since the transmit side is a large share of the
lane's devices: 230 to 290 CPU-seconds a search run of 128 bits with 14 runs sharing the 8 cores (the
first runs below), against 4.7 to 5.3 CPU-seconds a bit of the long lane in the `.ci/run` of 0db5ba4. A
corner's run took 500 (ss) and 570 (tt) CPU-minutes in all, its training, 114 search runs and deck
writing included.

## The search, step by step

`benches/rdlane.py` replays the search of `rtl/seq.sv` with the codes it asks taken from the rule's
Python mirror (`tb/rdtrain.py`: COARSE_CODES, scan_rule, fine_codes, train_rule):

1. the coarse delay scan: delay codes 0, 2, ..., 62 at the register's Vref;
2. the Vref scan: Vref codes 0 to 63 at the coarse window's centre;
3. the fine scan: each coarse edge from 2 codes inside to 6 outside, at the trained Vref.

Each pair asked is one read-lane run: 24 preamble bits, 64 compared bits (8 words), and 32 bits after
them. Its decisions are read at the two slicers' outputs, each 1.5 UI after its strobe's rising crossing
(a slicer's output holds from its clock-to-q, under a UI, until two UI later plus its clock-to-q;
`benches/rdlane.py` slicer_bits), with the rx_demux in the deck as their load: reading them at the demux
would take some 16 bits more a run for its latency (the first runs below read there, with 40 bits after
the compared ones). The judge run reads both and fails unless they decide every compared bit alike. A
pair passes when its 64 bits, aligned with the DRAM's PRBS7, hold no error. The RTL counts 32 words
after its hunt, so a pass here bounds a higher error rate than the RTL's 512 bits. On the CI lanes' own
eyes the cost of 64 bits against 256 is small: over each run of 64 of the 256 compared bits of the long
lane in the `.ci/run` of 0db5ba4, the span of strobe shifts at which some Vref decides every bit right
moves by 0 to 1.5 ps at tt and ff and by 0.5 to 3.5 ps at ss at each edge, against the span over all 256
(`scripts/rd_lane_bits.py 64` on those runs' eye.npz; fewer bits can only widen the span). The runs of a
stage go side by side (RDLANE_WORKERS at a time).

The trained pair is the rule's on the outcomes. `make read_lane_rtl` then runs the sequencer RTL itself
on them (`benches/rdlane_rtl.py`: rtl/seq.sv on Verilator, the logic bench's build, all eight lanes on
the one table of outcomes): it must write that pair, with no error, and each of its 114 takes must be at
a pair that was run, seeing that pair's outcome.

The trained pair is then judged on the same deck: the read lane at that pair over 256 compared bits, and
its own eye scan (`lanemeas.eye_scan`: both slicers' decision instants moved together in 0.5 ps steps
over +-40 ps; the eye at each shift the least one minus the greatest zero of pad - vref). The figures
asked: the trained instant within 2 ps of the widest eye's (`rd_lane_instant_ps`), and the eye within 3
mV of the widest (`rd_lane_eye_gap_mv`). Beside them the trained Vref's distance from the eye's middle
at the trained instants (`rd_lane_level_mv`).

## The judge alone

`benches/rdlane.py --judge` (`signoff sim signoff/modes.toml read_lane_judge --corner C --at
wire_ff=0.15`) trains as a lane run does (ZQ, the ALU's enables, the slicer trims, the model's block
runs and choice through the register) and then runs the judge alone at the codes the CI lane trains
there: the delay and Vref codes of that choice, on the read lane with the DRAM side above, 24 preamble
bits, 256 compared and 48 after them. Its figures are the judge's (the module text of
`benches/rdlane.py`): errors at the slicers and at the demux, the eye at the decision instants, the
widest eye of the scan (+-40 ps in 0.5 ps steps) and its shift, and the Vref's distance from the
eye's middle. It writes judge.json beside its log.

Each on a clean clone of 0773b2f, one run folder each, side by side with at most four ngspice
processes at a time (2026-12-23, 06:48 to 07:05 UTC):

| corner | codes (delay, Vref) | errors / bits (slicers, demux) | eye (mV) | widest eye (mV), its shift | eye gap (mV) | Vref from the eye's middle (mV) | CPU-min |
|---|---|---|---|---|---|---|---|
| tt | 54, 36 | 0 / 256, 0 | 78.01 | 78.34 at +2.0 ps | 0.32 | +0.46 | 13.9 |
| ss | 32, 37 | 1 / 256, 1 | 51.08 | 65.59 at +10.5 ps | 14.51 | -13.33 | 13.4 |
| ff | 24, 34 | 0 / 256, 0 | 79.23 | 80.69 at +3.5 ps | 1.46 | -3.67 | 15.1 |

(`signoff sim signoff/modes.toml read_lane_judge --corner C --at wire_ff=0.15`; the figures are its
rd_lane_dly_code, rd_lane_vref_code, rd_lane_errors, rd_lane_bits, rd_lane_errors_demux,
rd_lane_eye_mv, rd_lane_best_eye_mv, rd_lane_best_shift_ps, rd_lane_eye_gap_mv, rd_lane_level_mv;
CPU-min its cpu_s_run, the training's 1.7 to 1.8 and the deck's 6.1 to 7.6 of them.)

With a DRAM's flat driver the read's eye at the CI lane's codes is 78.0 / 51.1 / 79.2 mV at tt / ss /
ff, against the lane's own 123.3 mV at tt and 110.3 mV at ss on this transmitter's 5 dB post tap
(`docs/failures.md`, "The lanes with the balanced neighbours"). At ss the read errs once in 256 bits
and its Vref sits 13.3 mV above the eye's middle: those codes were trained on the lane's tapped eye,
and the read's own training (the search above) was not run. Read off the ss judge run's eye.npz
with a scratch script: its eye over the compared bits' four quarters of 64 is 53.2, 82.1, 77.8 and
69.8 mV (tt 86.5 to 89.3, ff 84.7 to 88.2), and its weakest one is the first compared bit, 12.2 mV
above the Vref at its instant. Its first decision instants after the preamble lie off the later bits'
grid, the two slicers' alternating: -13.2, +8.1, -7.6, +9.4 ps over the first four compared bits at
ss, against -3.5 to +5.2 ps over bits 64 to 255 (tt: +6.7, -5.5 then -3.1 to +4.1; ff: +6.1, -5.1 then
-2.9 to +3.1). So the strobe pair, static for 1 ns and then toggling for 4 periods, is still settling
when the data's first bits arrive at ss. The receiver's answer to this eye (the read's own codes, the
preamble's length) is later work; no receiver block was changed for these runs.

The 78.4 mV read at ss before these runs (a flat driver rebuilt from the CI ss deck at code 32, 64
bits, the pair toggling from the start) is not this table's figure: 256 bits, the strobe's static
preamble and the DRAM's own strobe differ.

## The runs

No search has a figure yet. The first two runs, `make read_lane CORNER=tt` and `make read_lane
CORNER=ss`, each on a clean clone of 7307685 (RDLANE_WORKERS 8 and 6, side by side on the 8 cores,
2026-12-22 22:50 to 2026-12-23 01:23 UTC), are void: the DRAM's sources of that commit drifted through
every run (the per-unit edges' rise and fall do not cancel, by 0.2 to 0.26 mV a unit, and a strobe
toggles every bit), so the strobe lines' levels rose about 0.1 V over a search run and 0.36 V over the
ss judge run's 20 ns, whose DQS receiver then stopped toggling, and both judge runs ended without an eye
(`docs/failures.md`, "The read lane"). Their searches had run to the end (tt: coarse windows 12 to 24
and 46 to 58 at Vref 36, the earlier kept; ss: 8 to 12, 28 to 34 and 48 at Vref 37), but on moving
levels, so none of their outcomes is kept or used. The sources' rise and fall are now balanced
(benches/lane.py balanced_shapes), the DRAM's DQ driver is flat and its strobe has a static preamble
(df9e20f), and the judge reads its eye without the energy that had stopped every judge run (0773b2f).
The search at tt, ss and ff on such a commit is still to be made: the first runs took 500 to 570
CPU-minutes a corner with 128-bit search runs, and the search runs are 120 bits now (`signoff/pending`,
read_training_transistor).
