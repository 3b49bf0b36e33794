# Read retraining: the DQS path's drift at the trained codes, its deskew, and when to retrain

Each DQ of the byte samples with its own copy of the DQS path (spice/dqs_path.sp: dqs_rx, the
divider and the latch, four switched-load rails of dly_cell with dqs_xc, two strobe_xor), set by
the DQ's 6-bit DQS delay code (rtl/regs.sv). Read training centres each DQ's delay code and Vref
once, from its own decisions; nothing tracks after that. The strobe's insertion (124 to 449 ps
over the codes and corners here) has no match on the DQ side (rx_dq takes the pad straight to the
slicers), so whatever moves the insertion after training moves the sampling instant in the data eye
by as much. This page gives how far it moves for 1 % of supply and for 10 C at the codes the CI
lanes trained, the deskew range and step at each corner, and the rule that follows for a memory
controller.

All figures are schematic (pre-layout) transistor runs of the dqs_path bench (benches/dqs_path_tb.py
around benches/dqs_path_tb.sp) with the byte's fixed-seed mismatch on every leaf of the path (the
lane's draws), at the corners' wire load of 0.15 fF, through `signoff sim`, one ngspice thread a
run; or a figure of the CI run named beside it.

## How it was run

`make dqs_drift` (Makefile; benches/dqs_drift.py tables the runs): the bench `dqs_deskew`
(`benches/dqs_path_tb.py --codes 0,8,16,24,31,32,40,48,56,63,trained`) at each corner's own supply and
temperature, and the bench `dqs_drift` (`--codes trained`) at each corner with `--at vdd=...` (1 % below
and above the corner's supply) and `--at temp=...` (10 C below and above, within the specification's
-40 to 125 C: at ss (125 C) only below, at ff (-40 C) only above; the supply shifts are
sensitivities, and at ss 1 % below lies under the specification's -5 %). `trained` is the codes
that the CI lanes trained at that corner and wire load, read from each lane's "DQS delay code" line
in the `.ci/run` of fb8e436 (benches/dqs_trained_codes.toml):

| corner | long channel | short channel | long channel, 0.30 fF (not run here) |
|---|---|---|---|
| tt | 54 | 57 | 58 |
| ss | 32 | 35 | 29 |
| ff | 24 | 29 | 51 |

Without `--codes` the bench runs and prints as before (codes 0, 32, 63). The runs, each on a clean
clone (the commit named in each row of the CSV; the decks, cells and draws are the same at all
three commits):
- clean clone of 45e6eb1: `signoff sim signoff/bytepodslice.toml dqs_deskew --corner ss -j 1 --out
  build/dqs_drift/deskew_ss`, the same `--corner ff`, and `signoff sim signoff/bytepodslice.toml
  dqs_drift --corner ss --at temp=115 -j 1` and `--corner ff --at temp=-30` (those two with `--out
  build/signoff/drift_ss_temp` and `drift_ff_temp`, moved afterwards into build/dqs_drift);
- clean clone of 99d91bc, with the runs above copied into its build/dqs_drift: `make dqs_drift`,
  whose first two runs, `dqs_drift --corner ss --at vdd=0.65835,0.67165` and `--corner tt --at
  vdd=0.693,0.707`, ran to their end after that make was stopped (to leave out the slicer's runs)
  and got their .cmd files afterwards with the commands they ran; then `make dqs_drift
  APERTURE_CORNERS=`, which ran the rest: `dqs_drift --corner tt --at temp=15,35`, `--corner ff --at
  vdd=0.72765,0.74235` and `dqs_deskew --corner tt` (each `-j 1 --out build/dqs_drift/NAME`);
- clean clone of e35395d, with those runs copied in: `make dqs_drift`, which ran the slicer's runs
  (section 1), printed the tables below and wrote docs/recorded/dqs_drift.csv (every figure there
  with its run's command and commit).

Cost: 87.8 CPU-minutes of ngspice in all: 82.6 for the strobe's runs (about 95 CPU-s a code, on a
machine shared with other work) and 5.2 for six slicer runs (those of section 1 and two earlier ones
at -1 % and +1 % that gave the same figures, on a clean clone of 99d91bc).

## 1. Drift at the trained codes

Insertion: pad crossing to the strobe's rising edge that carries it, r for ck_r (the rising-edge
slicer's strobe, the bench's delay_r_ps), f for ck_f (delay_f_ps); the shifts are the change from the
corner's own supply and temperature (later is positive). The slopes are least-squares slopes through
the nominal point and the shifted ones (with both supply shifts, (d(+1 %) - d(-1 %)) / 2). The phase
spread is explained under section 3.

| corner | code | insertion r / f (ps) | -1 % VDD | +1 % VDD | -10 C | +10 C | ps per % VDD r / f | ps per 10 C r / f | phase spread (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 54 | 277.00 / 279.27 | +4.15 / +4.18 | -3.96 / -3.99 | -2.71 / -2.67 | +2.57 / +2.53 | -4.05 / -4.08 | +2.64 / +2.60 | 6.23 |
| tt | 57 | 283.90 / 285.16 | +4.27 / +4.27 | -4.08 / -4.07 | -2.76 / -2.73 | +2.62 / +2.59 | -4.18 / -4.17 | +2.69 / +2.66 | 6.65 |
| ss | 32 | 335.91 / 338.71 | +5.08 / +5.12 | -4.87 / -4.92 | -1.35 / -1.31 | - | -4.97 / -5.02 | +1.35 / +1.31 | 8.13 |
| ss | 35 | 346.89 / 348.75 | +5.26 / +5.27 | -5.04 / -5.06 | -1.40 / -1.36 | - | -5.15 / -5.16 | +1.40 / +1.36 | 6.72 |
| ff | 24 | 153.20 / 153.59 | +1.97 / +1.93 | -1.88 / -1.84 | - | +1.95 / +1.90 | -1.92 / -1.89 | +1.95 / +1.90 | 2.12 |
| ff | 29 | 159.21 / 159.65 | +2.04 / +2.01 | -1.94 / -1.91 | - | +2.03 / +1.99 | -1.99 / -1.96 | +2.03 / +1.99 | 1.82 |

So at the trained codes the strobe is 1.9 (ff) to 5.2 (ss) ps later for each 1 % the supply falls,
and 1.3 (ss) to 2.7 (tt) ps later for each 10 C it warms; the two strobes move alike (within 0.05 ps),
and a code a few steps away moves alike too (54 against 57, 32 against 35). Within 1 % the response
is nearly linear (at ss code 32: +5.08 for -1 %, -4.87 for +1 %); at tt the two temperature shifts
agree within 6 % (-2.71 and +2.57 ps). The supply moves the insertion by 1.25 % (ff) to 1.5 % (tt,
ss) of itself for each 1 %: the path's delay goes with its own supply as a gate chain's does.

The data side. rx_dq has nothing between the pad and the slicers but the pad's wire, so the one DQ
side term is the slicer's own decision instant after its clock's crossing, its aperture delay
(benches/aperture.py, the lane training's measure, as the bench slicer_aperture of
signoff/bytepodslice.toml). `make dqs_drift` runs it at ss, the worst corner, at the corner's supply
and temperature and shifted as the strobe's runs are (clean clone of e35395d: `signoff sim
signoff/bytepodslice.toml slicer_aperture --corner ss -j 1`, the same with `--at vdd=0.65835,0.67165`
and with `--at temp=115`, each `--out build/dqs_drift/NAME`; 47.9 to 62.3 CPU-s a run):

| ss | aperture (ps) | shift (ps) | slope | strobe and slicer together (the sampling instant), r / f |
|---|---|---|---|---|
| nominal | 4.649 | | | |
| -1 % VDD | 4.755 | +0.106 | -0.106 ps per % | -5.26 / -5.27 ps per % (code 35, the larger) |
| +1 % VDD | 4.544 | -0.106 | | |
| -10 C | 4.840 | +0.191 | -0.191 ps per 10 C | +1.21 / +1.17 ps per 10 C |

The nominal figure is the one the ss lanes' training read in the CI run of fb8e436 (4.649 ps). The
bisection resolves 0.196 to 0.198 ps, so each shift is about one step of it. For the supply the
slicer moves as the strobe does (later at a lower supply), 2 % of the strobe's drift, and the two add;
for the temperature it moves the other way (later when colder) and takes 14 % off the strobe's shift.
Not run: the slicer at tt and ff (the rule below takes the ss slope for the supply at every corner, and
the strobe's temperature shift alone, which at ss exceeds the sampling instant's). Vref follows
VDDQ (vref_dac: vddq x (80 + code) / 160), as the POD levels do (ODT to VDDQ, VDD = VDDQ), so a supply
change moves no threshold against the data to first order.

## 2. Deskew range and step

From the same dqs_deskew runs (codes 0, 8, 16, 24, 31, 32, 40, 48, 56, 63 and the trained codes): the
range is d(63) - d(0), the mean step the range / 63, the largest and smallest steps a code between
successive measured codes ((d(b) - d(a)) / (b - a)).

| corner | range 0 to 63 r / f (ps) | mean step r / f (ps) | largest step r / f | smallest step r / f | monotonic r / f |
|---|---|---|---|---|---|
| tt | 127.37 / 128.17 | 2.022 / 2.035 | 2.327 / 2.299 | -1.101 / 1.875 | no / yes |
| ss | 208.49 / 210.04 | 3.309 / 3.334 | 3.660 / 4.106 | -1.437 / 2.985 | no / yes |
| ff | 79.11 / 79.58 | 1.256 / 1.263 | 1.370 / 1.417 | -0.818 / 1.081 | no / yes |

The range covers one UI (62.5 ps) at every corner (79 ps at ff), as the word alignment needs. The
mean step is 1.26 ps at ff to 3.33 ps at ss; between measured codes the step lies within 0.86 to
1.23 times the mean, but for one: **ck_r is not monotonic at the carry into bit 5**. From code 31 to
32 ck_r comes 1.10 / 1.44 / 0.82 ps earlier (tt / ss / ff; 230.12 to 229.02 ps at tt), while ck_f
goes on later (+2.09 / +4.11 / +1.08 ps). At the same carry the ck_r even and odd periods part (at
ss: 122.9 / 126.7 ps at code 31, 120.5 / 129.2 ps at 32), so one of the two a rails gains less delay
there than the other: with the byte's draws, bit 5's four cells on that rail weigh less than the
lower bits' 31 units and one. ck_f (the b rails) keeps its steps positive. The other measured
intervals span 1 to 8 codes, so a smaller non-monotonic step inside one of them would not show;
of the carries only 31 to 32 (the largest) was measured code to code. The note is in "Design
failures met on the way", section "DQS path: the delay code's carry into bit 5 with the byte's
mismatch".

What it means for training: a code of more delay can be earlier by up to 1.4 ps (0.43 of a mean
step) at that one carry. A training that sweeps every code and takes the middle of the passing codes
is not misled by that (it needs no monotonic map); a search that assumes a monotonic map (a binary
search of the eye's edge) can settle one code off there. The rounding term below takes the largest
step measured (4.1 ps at ss, between codes 31 and 32 on ck_f).

## 3. The retraining rule

The pass window a DQ keeps is the model's eye width at an estimated 1e-12 BER (0.6 ps rms jitter
and 2 mV rms noise; rows eye_width_long and eye_width_short of the CI run of fb8e436, report.json
and spec/values.csv; the lanes' logs print the same as model_eye_width_ui): long channel 0.577 /
0.512 / 0.612 UI, short channel 0.790 / 0.756 / 0.812 UI at tt / ss / ff; one UI is 62.5 ps.
Training centres the DQ's sampling instant in that window. After it, the instant may move by the
drift budget before it reaches the window's edge:

    budget = eye width x 62.5 ps / 2  -  half the largest step  -  half the phase spread

- half the largest step: training rounds the centre to a code.
- the phase spread: one code sets four strobe phases (ck_r's edges made by a rising and a falling
  a rail, ck_f's by the b rails), which the byte's mismatch puts apart: ck_r's even and odd periods
  differ by up to 8.7 ps at ss code 32 (120.5 / 129.2 ps), and ck_f comes 2.8 ps later against its
  own pad crossing than ck_r (lead_f -2.8 ps). The model's block runs carry no mismatch, so its eye
  width does not hold this. The bound used is
  |lead_f| + |even - odd| / 2 of each strobe (benches/dqs_drift.py `phase_spread`: the bench reads
  lead_f on one edge of each strobe, of a parity it does not say, so the bound takes the worse one);
  the best one code can do is centre the four phases' middle, leaving each up to half of it off.

The drift since training is the strobe's shift for the change of supply (the larger of the two
strobes' shifts at -1 % and +1 %, scaled by the change) plus the slicer's (0.106 ps a %, from ss,
taken at every corner), and the strobe's shift for the change of temperature (the larger measured
10 C shift, scaled; beyond 10 C linear; the slicer's opposite shift at ss left out).
`benches/dqs_drift.py --rule docs/recorded/dqs_drift.csv VALUES ss --y-c 20` (VALUES the CI run's
spec/values.csv; ss: the slicer's slope from the CSV's ss row), on a clean clone of e897a21:

| channel | corner | code | eye width (UI) | half the eye | half the largest step | half the phase spread | drift budget | 1 % of VDD, with the slicer | 20 C | kept (ps) | kept (UI) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| long | tt | 54 | 0.577091 | 18.03 | 1.16 | 3.11 | 13.76 | 4.28 | 5.41 | 4.06 | 0.065 |
| long | ss | 32 | 0.512494 | 16.02 | 2.05 | 4.07 | 9.90 | 5.23 | 2.70 | 1.97 | 0.031 |
| long | ff | 24 | 0.612135 | 19.13 | 0.71 | 1.06 | 17.36 | 2.07 | 3.89 | 11.39 | 0.182 |
| short | tt | 57 | 0.790213 | 24.69 | 1.16 | 3.32 | 20.21 | 4.38 | 5.53 | 10.30 | 0.165 |
| short | ss | 35 | 0.755565 | 23.61 | 2.05 | 3.36 | 18.20 | 5.37 | 2.80 | 10.03 | 0.160 |
| short | ff | 29 | 0.811901 | 25.37 | 0.71 | 0.91 | 23.75 | 2.14 | 4.05 | 17.56 | 0.281 |

(all in ps but the UI columns). The worst corner is ss on the long channel: a budget of 9.90 ps, of
which 1 % of supply takes 5.23 ps; the supply alone may change by 1.9 % there, the temperature alone
by about 70 C (by the 10 C slope, extrapolated). At tt the temperature weighs most (2.7 ps a 10 C).

**The rule.** After each read training, the controller stores the supply VDD0 and the temperature
T0 it read at that training (from its own supply monitor and thermal sensor: the IP has neither), and
runs the read training again, for every DQ of the byte, as soon as

    |VDD - VDD0| >= 1 % of VDD0,   or   |T - T0| >= 10 C,

whichever comes first. Both changes together, just short of the thresholds, keep 3.32 ps (0.053 UI) of
the window at the worst corner (ss, long channel; the same command with `--y-c 10`), and every figure
lies inside the measured points (no extrapolation); that covers the read training's own centring
error beyond the rounding to a code (about 3.25 ps at ss, below). With 20 C in place of 10 C (the
table above) the worst corner keeps 1.97 ps (0.031 UI), less than that error: 20 C holds at tt (4.06
ps kept) and ff (11.4 ps) on the long channel and on the short one (10.0 ps or more), by the 10 C slope
extrapolated. A controller that weighs both at once may instead retrain when
5.4 ps x |dVDD| / 1 % + 2.8 ps x |dT| / 10 C reaches 7.9 ps (the largest supply and temperature
shifts of any lane, 5.37 and 2.76 ps, against the smallest budget, 9.90 ps, less the same 2 ps kept);
that allows 1.46 % of supply alone, and 28 C alone by extrapolation.

**Its cost** is one read training of the byte each time, in controller clocks the logic bench's
figure `rd_train_clocks`: 10,758 clocks of the 1 GHz word clock, 10.8 us, with the read path out of
service (the logic bench, `signoff sim signoff/bytepodslice.toml logic --corner tt`, on clean clones of
9a4acbd and 9ed8698; "read_training_instant, read_training_level: centring the read training's
window", attempt 2).

**What the margin has to cover, and what it does not.**
- The read training's own error in finding the centre from its decisions: the logic bench, closed
  around the model's plant, reads its trained instants at most 5.3 ps from the plant's widest-eye
  instant (rd_dly_err_ps, at ss; 1.12 and 2.36 ps at tt and ff with the lanes at zero skew; the runs
  of the cost above). That distance holds the rounding to a code, which the budget already takes off
  as half the largest step (2.05 ps at ss), so about 3.25 ps of it is more than the rule's 1.97 ps kept
  at ss on the long channel: there the rule's thresholds are 1 % of supply and 10 C, which keep 3.32 ps,
  0.07 ps more than that error. At tt (4.06 ps kept at 20 C against about 1.12 - 1.16 ps) and ff, and on
  the short channel, 1 % and 20 C hold. The model's plant carries no mismatch; the transistor run that
  would measure the error on the lane's own decisions is not built (signoff/pending,
  read_training_transistor).
- The slicer at tt and ff: not run (section 1); if its temperature shift there had the strobe's
  sign and ss's size, 20 C would take 0.38 ps more at tt, where 4.06 ps is kept.
- The lanes at doubled wire loads (0.30 fF, trained codes 58 / 29 / 51): not run. Their insertion is
  about 1.2 times the nominal load's (spice/dqs_path.sp's table: ss code 63, 447.7 against 541.8 ps),
  so their drift, step and phase spread are likely about 1.2 times as large; at ss, where that lane's
  eye is 0.521 UI, scaling the budget's terms and the shifts by 1.2 leaves about -0.6 ps at 1 % and
  20 C and about 1.0 ps at 1 % and 10 C, so a die whose loads approach the doubled estimate needs the
  10 C threshold. This is an estimate by scaling, not a run.
- Supply noise faster than retraining is jitter, not drift: at 5.2 ps a %, the model's 0.6 ps rms of
  jitter is what 0.12 % rms (0.8 mV rms) of noise on the DQS path's supply alone would give.
- The DRAM's own strobe-to-data drift and the board's: outside this IP and not modelled.
- The rule holds each DQ's own window; the byte's DQs drift together (one supply) but each by its own
  code's slope, so all of them are retrained at once.

## 4. The two strobes' phases at the trained codes

ck_f's lead is delay_r - delay_f: how much earlier ck_f rises against its own pad crossing than ck_r
against its own (positive: ck_f early). spice/dqs_path.sp quoted it at codes 0, 32 and 63 (-3.1 to
+1.8 ps), which do not bound the codes the lanes train; here it is at the trained codes of
benches/dqs_trained_codes.toml (the dqs_drift bench, `--codes trained`), with the byte's draws, and
the high times of ck_r and ck_f after those edges (of 125 ps). Runs: `signoff sim
signoff/bytepodslice.toml dqs_drift --corner C --at wire_ff=W -j 1`, each on a clean clone of the
commit named: 9de4558 (before the divider's hold fix), 2bce625 (after it; the tree of c1364e5) and
1181205 (with the CTLE in front of dqs_rx as well, docs/attempts/dqs_first_strobe.md attempt 4; the
product).

| corner, load | code | lead 9de4558 (ps) | lead 2bce625 (ps) | lead 1181205 (ps) | ck_r / ck_f high, 1181205 (ps) | ck_r even / odd period, 1181205 (ps) |
|---|---|---|---|---|---|---|
| tt, 0.15 fF | 54 | -2.27 | -2.30 | -2.89 | 68.5 / 65.1 | 121.9 / 128.0 |
| tt, 0.15 fF | 57 | -1.27 | -1.30 | -1.90 | 67.5 / 66.7 | 121.4 / 128.6 |
| ss, 0.15 fF | 32 | -2.80 | -2.90 | -3.33 | 70.4 / 67.0 | 120.9 / 129.2 |
| ss, 0.15 fF | 35 | -1.86 | -1.96 | -2.39 | 69.5 / 67.0 | 121.4 / 128.7 |
| ff, 0.15 fF | 24 | -0.40 | -0.39 | -1.48 | 66.1 / 63.9 | 124.1 / 125.8 |
| ff, 0.15 fF | 29 | -0.43 | -0.43 | -1.52 | 66.2 / 63.6 | 124.3 / 125.6 |
| ss, 0.30 fF | 29 | +4.30 | +4.19 | +3.49 | 63.8 / 72.3 | 122.9 / 127.2 |

So at the trained codes ck_f's lead lies between -3.3 and +3.5 ps in the product, -3.7 ps at the
code 52 that the ss lane trains with the CTLE (below), and -2.8 to +4.3 ps before the two changes. Codes 0, 32 and 63 give -3.9 to +1.1 ps in the product (the dqs_path runs of
docs/attempts/dqs_first_strobe.md, attempt 4, at the three corners and both loads); the trained codes
fall outside that only at ss with doubled wire loads, where ck_f leads by 3.5 ps at code 29 (4.3 before; the lane's own strobes read 5.8 ps there at the
review of 9de4558, a figure of the lane run, not of this bench). The divider's delay inverters move
it by at most 0.11 ps; the CTLE moves it by -0.4 to -1.1 ps (why was not looked into). One code for all four rails keeps the lead; it is the mismatch of the
byte's draws (without mismatch -0.3 to +0.3 ps, spice/dqs_path.sp), and the even and odd ck_r periods
(121 / 128 ps at tt and ss) show the a and ab rails' part of it. **The byte's draws are a mild
case.** The same path with the draws of other seeds (`benches/dqs_path_tb.py --codes 0 --seed S`, S
= 1 to 6 and 8, with the header and netlist of the dqs_path runs above; code 0): ck_f's lead is -5.9
to +7.4 ps at tt, -7.4 to +10.2 ps at ss and -4.9 to +6.6 ps at ff on 2bce625 (the same within 0.2 ps
on 7302b2b, before the divider's change), and -13.2 to +15.3 ps at ss with doubled wire loads on
1181205 (codes 0, 32 and 63 run; at code 0), where the byte's seed gives -0.4, 0.6, -0.9 and 1.1 ps.
A DQ whose path draws such an offset samples its falling-edge bits up to a quarter of a UI away from
the centre that one code for both strobes can give: a second code for the b rails, trained on the
lane's own decisions (not on the model, whose block runs carry no mismatch), is what would take it
out; not done here.

With the CTLE the long lane at ss
trained code 52, not 32 (`signoff sim signoff/bytepodslice.toml lane --corner ss --at wire_ff=0.15
-j 1` on a clean clone of 1181205: "DQS delay code 52"), one UI further along the rails (the 6.7 ps
shorter insertion put the two alignments' scores in another order); at code 52 ck_f's lead is -3.68
ps, ck_r / ck_f high 70.5 / 67.6 ps and the ck_r periods 119.8 / 130.2 ps (benches/dqs_path_tb.py
--codes 52 with the header and netlist of the 1181205 dqs_drift run at ss), and the long lane at ff
trained 29, not 24 (`lane --corner ff --at wire_ff=0.15 -j 1` on the same clone; 24 on 2bce625), and at ss
with doubled wire loads 30, not 29 (`lane --corner ss --at wire_ff=0.30 -j 1`, the same clone). The table of trained codes (benches/dqs_trained_codes.toml) is the CI
run's of fb8e436 and was not made again with the CTLE.

## 5. The slicer at the lane's duty

The strobes' duty at the slicers in the lane is 52 to 58.5 %, so the StrongARM's precharge (the
clock's low time) is 52 to 60 ps, where the slicer bench's clock gave 62.5 ps. The bench
(benches/slicer_bench.py) now takes `--duty`: the clock source's high time over its period at its
50 % crossings (0.5 as before); its first pass prints the high time at the slicers' clock pins (after
each slicer's own dly_cell) and checks it against the duty. The bench `slicer_duty` of
signoff/bytepodslice.toml runs it at 0.585, the lane's highest duty; no row reads it. Runs: `signoff
sim signoff/bytepodslice.toml slicer --corner C --at wire_ff=W -j 1` and `slicer_duty` the same, on
a clean clone of 25cb2f5 (the slicer and its bench are the same at every later commit here):

| corner, load | clock high at the slicers, 0.5 / 0.585 (ps of 125) | offset after trim, 0.5 / 0.585 (mV) | untrimmed sigma, 0.5 / 0.585 (mV) | worst at the first search's trims, 0.5 / 0.585 (mV) |
|---|---|---|---|---|
| tt, 0.15 fF | 63.70 / 74.32 | 3.86 / 4.10 | 20.45 / 20.38 | 13.54 / 12.11 |
| ss, 0.15 fF | 63.83 / 74.46 | 2.11 / 2.15 | 20.89 / 20.71 | 10.37 / 11.51 |
| ff, 0.15 fF | 63.81 / 74.43 | 4.18 / 4.35 | 20.90 / 20.75 | 9.50 / 10.12 |
| ss, 0.30 fF | 64.10 / 74.76 | 2.81 / 2.27 | 20.76 / 20.60 | 10.21 / 9.90 |

At the slicers the clock is high 74.3 to 74.8 ps at 0.585 (59.5 to 59.8 %, a precharge of 50.2 to
50.7 ps, a little shorter than the lane's shortest), and the offset after trim stays at most 4.35 mV
against the 15 mV of rows offset_trimmed and offset_wire2x, within 0.54 mV of today's at each corner
(either sign): 50 ps of precharge still resets the StrongARM for its next decision. tt and ff with
doubled wire loads were not run at 0.585. The offsets after trim at 0.5 equal those of the CI run
of 0db5ba4 at all four (README). Cost: 193 to 229 CPU-s a run.
