# bytepodslice

bytepodslice is one DQ slice of a GDDR5X-style pseudo-open-drain (POD) data byte at 16 Gb/s per pin,
for the DRAM interface of an accelerator SoC's memory controller, pre-layout on the ASAP7 predictive
FinFET kit at 0.7 V (VDD = VDDQ, ±5 %), -40 to 125 °C, tt/ss/ff. The transmitter is an 8:1 tree of
CMOS 2:1 muxes on half-rate clocks, 18 dual-function pre-drivers and a hybrid-coded, constant-impedance
POD driver of 31 full, one half and one quarter resistor-plus-FinFET slice whose 3-tap FFE is a share
of the calibrated slices. The receiver has ZQ-coded ODT to VDDQ, a resistor-ladder Vref DAC, two
trimmed StrongARM slicers on the DQS edges, a DQS receiver with a switched-load delay line and a 1:8
demultiplexer. One design serves a short (3 dB) and a long (10 dB at 8 GHz) channel. This version
carries PRBS7 at 16 Gb/s through the long channel with every data-path block as transistors, on fixed
codes set at tt: no error in 256 compared bits at tt, ss and ff. The eye at ss, the runs with doubled
wire loads, the logic (ZQ, ALU, trim, training), the statistical model and the short channel's lane
are open (`signoff/pending`).

## Block diagram

```
 d0..d7 (2 Gb/s, bench stand-ins for ser16to8)        ck8/ck4/ck2 bench clocks (50 %, 100 ohm)
   │                                                          │
 ser8to1 (ck_buf ×12, ck_xc ×6, ser_latch ×18, ser_mux2 ×9) ── dpre/dm/dpost ──► tx_drv ─► pad_tx
                                                  (cursor buffers ctl_inv ×12 → predrv ×18 → drv_slice ×33:
                                                   31 full, ½, ¼; taps = a share of the units)
                                                                        │
                                                  chan_long (victim + 2 coupled neighbours, 10 dB at 8 GHz)
                                                                        │
 b0..b7, ck2_rx ◄── rx_demux (ser_latch ×33, strobe_inv ×2, div2 ×2) ◄── q_r/q_f ◄── rx_dq ◄── pad_rx
                          ▲                                  (odt, vref_dac, sa_slicer ×2)
                          │ ck_r / ck_f                                 ▲
                      dqs_path (dqs_rx, dly_cell ×2×10, dqs_xc ×10) ◄── chan_long pair ◄── tx_drv ×2 (DQS copies)
```

DQS is a differential pair: each line is a copy of the TX driver fed by a ser_mux2 on ck8 (a 1010
pattern at 16 Gb/s with the data's last-stage delay), riding one long channel as victim and first
neighbour, with ODT on both lines. A pair was chosen over one line against Vref because its crossing
does not move with the Vref code or with the swing's midpoint at each corner, so the strobe's duty
cycle and its place in the eye do not depend on the receive threshold; the cost is a second driver
copy in the lane (774 FinFETs as drawn, a fifth of the deck).

## Tools this project needs

- `signoff` (installed on the machine, `signoff help`): the project's sign-off. `signoff run
  signoff/bytepodslice.toml` runs every bench the rows use at every corner and judges each figure
  against `signoff/bytepodslice.limits.toml` (a byte-equal copy of the locked limits). Only a last
  line of **SIGNOFF PASS** is signed off; **SIGNOFF OPEN** means every failure is listed in
  `signoff/pending` with its reason.
- ngspice 45 with the kit's BSIM-CMG OSDI models, xschem, Python 3 (a venv with NumPy, SciPy,
  scikit-rf, matplotlib and pytest, made by `make venv`).

## Set-up on a fresh machine

```
make lane      # venv, cell netlists, channels, then the typical lane: about 35 minutes of one core,
               # a progress line each minute, its figures and rows at the end
make check     # the project's tests, then `signoff run` whole
```

`make lane` runs the same bench as CI's typical lane and prints its figures (at commit 425ea5a, CI's
tt run: 0 errors of 256, eye 103.56 mV, 0.769 pJ/bit, 6.7 CPU seconds a bit) and each row's verdict at
tt, then ends with exit status 1: `signoff sim` fails the run because the row model_agreement gets no
`model_error_pct` from the lane until the statistical model is built (open in `signoff/pending`; seen
when `make lane` was run at commit 3258906).

`make` alone builds everything from source: the cell netlists from `cells/*.sch` and the channel
subcircuits from `model/channel.py`. `.ci/run` installs what it uses, runs `make check`, prints
`signoff/pending` and fails on SIGNOFF FAIL or ERROR.

## Results

Every figure below is from a simulation of the schematic netlists (no layout is drawn on this kit; the
wire load `wire_ff` = 0.15 fF on every local net stands in for extraction). ngspice's devices are
noiseless in transient: a run of N bits with no error shows those N bits, not an error rate.

### The lane: PRBS7 at 16 Gb/s through the long channel (schematic, fixed tt codes)

Run: `.ci/run` (`signoff run signoff/bytepodslice.toml`, bench `lane`) on a clean clone of commit
425ea5a; each corner is one ngspice run of 320 bits (24 preamble, 256 compared, 40 of pipeline) on the
reduced deck of "What a lane costs" below. The last column gives the first lane's figure (commit
9e5c11a: every instance as drawn, PWL and PULSE sources, 1 ps step) where it differs.

| corner | errors / bits compared | eye height at the strobe | energy | latency | limit (row) | at 9e5c11a |
|---|---|---|---|---|---|---|
| tt | 0 / 256 | 103.6 mV | 0.769 pJ/bit | 37 bits | errors 0 and >= 254 bits (prbs_typical, prbs_typical_bits: **met**); energy <= 1.5 pJ/bit (energy: **met**) | eye 103.3 mV |
| ss | 0 / 256 | 35.0 mV | 0.635 pJ/bit | 25 bits | eye >= 80 mV at ss (eye_height: **open**) | eye 33.7 mV |
| ff | 0 / 256 | 76.6 mV | 0.988 pJ/bit | 36 bits | | eye 75.9 mV |
| tt, wire loads doubled | 0 / 256 | 40.0 mV | 0.789 pJ/bit | 36 bits | energy <= 1.5 pJ/bit (energy_wire2x: **met**) | eye 37.6 mV |
| ss, wire loads doubled | 64 / 256 | -317.5 mV | 0.654 pJ/bit | 14 bits | errors 0 (prbs_wire2x: **open**); eye >= 80 mV (eye_height_wire2x: **open**) | eye -316 mV |
| ff, wire loads doubled | 61 / 256 | -11.7 mV | 1.006 pJ/bit | 36 bits | errors 0 (prbs_wire2x: **open**) | 57 errors, eye -10.3 mV |

Errors and bits at tt, ss and ff also meet prbs_corners and prbs_bits (0 errors in 256 bits at each
corner), on the tt codes: these are fixed, not trained codes, so the rows on trained codes will be
judged again once the logic trains them. The eye is the least slicer input (pad - Vref) at a strobe of
a one minus the greatest at a strobe of a zero, over the 256 compared strobes; the energy is the charge
from vdd and vddq (TX tree and driver, RX with ODT, Vref DAC, slicers and demux, both DQS driver copies,
their ODT and the DQS path) over the compared bits, times the supply. The latency is the shift, in bits, between the
sent stream and the stream read at the rx_demux outputs (found once by correlation). Each run took 30 to
38 minutes of one core (5.7 to 7.0 CPU seconds a bit, six runs side by side on 8 cores), and `.ci/run`
40 minutes on 8 cores, 211 CPU-minutes in all (open: `ci_time`, against the 30 minutes CI aims at).
On 2 cores it was not run; from those CPU-minutes it would take about 95 to 110 minutes, close to
CI's hard limit of 120. With doubled wire loads, which the comparison in "What a lane costs" does not
cover, the reduced deck moved the figures by more than at the normal load: ff 61 errors against 57
at 9e5c11a (its strobe sits on the eye's edge: -11.7 against -10.3 mV), the tt eye 40.0 against
37.6 mV; ss is unchanged at 64 errors. Both rows there are open.

Device mismatch is not applied in the lane yet (the fixed-seed 12 mV offsets and the trim search are
open: `lane_mismatch`, `slicer_bench`). The lane's measurement code (`benches/lanemeas.py`: PRBS7,
PWL sources, crossings, the bit compare and alignment, eye height, energy) has short tests with known
answers in `tests/test_lanemeas.py`.

![slicer-input eye at tt](docs/img/eye_long_tt.png)

The eye of the tt run at commit a1952af (the deck as drawn): pad voltage at the slicer input folded on
two UI around each compared strobe, ones blue and zeros red, with the strobe and Vref marked.

### What a lane costs: three exact reductions of the deck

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
made to match m (docs/failures.md): their ODT copies joined one enable net that is not identical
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

### Channels (model/channel.py, the project's own RLGC ladders)

| channel | through loss at 8 GHz | near / far-end crosstalk to a neighbour at 8 GHz | section impedance 1 / 2 / 8 GHz |
|---|---|---|---|
| chan_long (package, 120 mm board, package) | 10.000 dB (target 10) | -25.5 / -19.9 dB | board 40.14 / 40.01 / 40.01 ohm; package 41.00 / 40.10 / 39.27 ohm |
| chan_short (package to package) | 3.000 dB (target 3) | -37.0 / -29.2 dB | package 41.00 / 40.10 / 39.27 ohm |

From the generator's own analysis (the headers of `channels/*.sp`; `make channels` writes them to
`build/channels`, and signoff's `rebuilt` check fails unless the committed copies equal those);
`tests/test_channel.py` holds each generated ladder to it in ngspice (`.ac` through loss within 0.5 dB,
section impedance 40 ohm within 5 % over 1 to 8 GHz, the transient pulse against an FFT of S21 within
5 % of the main cursor, crosstalk present with its sign). Long-channel cursors of a 62.5 ps pulse with
15 ps edges (`.venv/bin/python model/channel.py --report`):
pre 0.049, main 0.552, post 0.148 and 0.057.

![channel loss](docs/img/channel_loss.png)

### Leaf cells and levels at their next stage's load (schematic, tt)

Each from `signoff sim signoff/bytepodslice.toml BENCH --corner tt` at commit 9e5c11a.

| bench | figure | value | limit or aim |
|---|---|---|---|
| `ck_buf` | ck8 buffer (mo=3) into the tree's ck8 stage: delay rise / fall | 13.3 / 14.4 ps | |
| | 20-80 % edges at its output, rise / fall; duty (source 52.2 %) | 4.7 / 4.1 ps; 53.1 % | |
| `ser_latch` | clock to q rise / fall; setup; hold | 12.5 / 18.2 ps; 13.9 ps; -19.1 ps | |
| `ser_mux2` | last stage at 8 GHz into 18 pre-driver inputs: errors / bits | 0 / 57 | 0 |
| | select to output rise / fall; 20-80 % edges rise / fall | 30.4 / 25.2 ps; 20.4 / 15.8 ps | |
| `ser8to1` | PRBS7 on dm: errors / bits; dpre and dpost one UI either side: errors | 0 / 96; 0 and 0 | 0 |
| | ck8 port to dm, mean / worst; crossing spread over all three outputs | 41.2 / 45.5 ps; 7.9 ps | |
| `predrv` | delay to gp and gn; the three cursor paths' match | 26 to 36 ps; 3.5 ps | |
| | break-before-make gap at VDD/2 / 0.2 V from the rails | 4.9 / 2.3 ps | > 0 |
| `drv_slice` | full leg pull-up / pull-down at VDDQ/2 | 799.4 / 799.1 ohm | |
| | half / full and quarter / full | 2.000 and 4.000 | 2 and 4 |
| | full leg at 0.25 and 0.75 VDDQ over VDDQ/2 | 0.986 to 1.024 | |
| `tx_drv` | code 80: pull-up / pull-down | 39.97 / 39.95 ohm | 40 ohm ±10 % (after ZQ: open) |
| | code 53: pull-up / pull-down | 60.33 / 60.31 ohm | 60 ohm ±10 % (after ZQ: open) |
| | code linearity R(80) x 80 / (R(40) x 40), pull-up and pull-down | 1.000 and 1.000 | 1 |
| `deemph` | code 80, post tap on bits 3 / 3,4 / 3,4,5 | 1.88 / 4.34 / 7.83 dB | nominal 1.94 / 4.44 / 7.96 dB |
| `odt_leg` | leg = driver's pull-up leg; off-state leakage | 799.4 ohm; 0.51 nA | |
| `vref_dac` | range; step; INL; ladder current | 0.350 to 0.626 V (0.5 to 0.894 VDDQ); 4.375 mV; 0.00016 LSB; 17.5 uA | |
| `sa_slicer` | 5 mV input at 8 GHz: errors / decisions; resolution; clock to q | 0 / 7; 22.6 ps; 48.6 ps | within 62.5 ps |
| | energy a decision; Vref kickback | 5.34 fJ; 0.39 mV | |
| `rx_dq` | ODT, Vref DAC and both slicers: errors / decisions; ODT at code 53 | 0 / 14; 60.33 ohm | 0 |
| `dqs_rx` | delay; duty; current | 24.3 ps; 50.6 %; 109.5 uA | |
| `dly_cell` | 17-cell chain: range; mean step; worst step; monotonic | 121.5 ps; 1.93 ps; 0.46 ps; yes | >= 62.5 ps (1 UI; ff not run here) |
| `dqs_path` | DQS crossing to ck_r, code 0 / 63; ck_r to ck_f skew | 181.1 / 302.4 ps; -0.5 ps | |
| `div2` | clock to q; duty | 37.3 ps; 49.9 % | |
| `rx_demux` | errors / bits; slicer launch delays read without error | 0 / 56; 7.9 to 69.2 ps | 0 |


## Fixed, not trained

Until the logic exists the lane runs on fixed settings, kept in `benches/lane_codes.toml` with the
analysis or sweep at tt behind each: ZQ codes 80/80 (40 ohm), ODT code 53 (60 ohm), the post-cursor
tap on slice-code bits 3 and 4 (4 of 20 full units, 4.3 dB), Vref code 32 (0.49 V), DQS delay code 20,
trims 0. They are fixed, not trained: the same codes run at ss and ff, where the eye at ss and the
runs with doubled wire loads stay open until the logic trains them.

## Layout of the repository

| path | what |
|---|---|
| `cells/*.sch` | transistor leaf cells (xschem), on the project's ASAP7 FinFET symbols `cells/asap7/` |
| `spice/*.sp` | the hand-written levels above them: ser8to1, tx_drv, odt, rx_dq, dqs_path, rx_demux |
| `channels/*.sp` | chan_long and chan_short, generated by `model/channel.py` (committed; `rebuilt` compares them with `build/channels`) |
| `benches/` | ngspice decks (`*_tb.sp`), the lane bench (`lane.py`, `lane.sp`, `lanemeas.py`, `lanemerge.py`, `lane_codes.toml`), `lanecompare.py`, `eye_plot.py` |
| `signoff/` | sign-off configuration, the locked limits, `pending` |
| `tests/` | pytest: cell contents, channels, the lane's measurement code, its reduction and comparison; inputs in `tests/cases/` |
| `docs/` | `design.md` (conventions), `failures.md` (design failures: symptom, cause, fix), `img/` |
