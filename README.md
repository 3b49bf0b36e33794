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
 d0..d7 (2 Gb/s, bench stand-ins for ser16to8)        ck8/ck4/ck2 bench clocks
   │                                                          │
 ser8to1 (ck_buf ×6, ser_latch ×18, ser_mux2 ×9) ── dpre/dm/dpost ──► tx_drv ─► pad_tx
                                                                  (predrv ×18 → drv_slice ×33:
                                                                   31 full, ½, ¼; taps = a share of the units)
                                                                        │
                                                  chan_long (victim + 2 coupled neighbours, 10 dB at 8 GHz)
                                                                        │
 b0..b7, ck2_rx ◄── rx_demux (ser_latch ×31, div2 ×2) ◄── q_r/q_f ◄── rx_dq ◄── pad_rx
                          ▲                                  (odt, vref_dac, sa_slicer ×2)
                          │ ck_r / ck_f                                 ▲
                      dqs_path (dqs_rx, dly_cell ×2×17) ◄── chan_long pair ◄── tx_drv ×2 (DQS copies)
```

DQS is a differential pair: each line is a copy of the TX driver fed by a ser_mux2 on ck8 (a 1010
pattern at 16 Gb/s with the data's last-stage delay), riding one long channel as victim and first
neighbour, with ODT on both lines. A pair was chosen over one line against Vref because its crossing
does not move with the Vref code or with the swing's midpoint at each corner, so the strobe's duty
cycle and its place in the eye do not depend on the receive threshold; the cost is a second driver
copy in the lane (about 900 FinFETs, a fifth of the deck).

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
make lane      # venv, cell netlists, channels, then the typical lane: about 90 minutes of one core,
               # a progress line each minute, its figures and rows at the end
make check     # the project's tests, then `signoff run` whole
```

`make lane` (run here at tt, commit 3258906) prints the lane's figures (0 errors of 256, eye 103.25 mV,
0.769 pJ/bit) and each row's verdict at tt, then ends with exit status 1: `signoff sim` fails the run
because the row model_agreement gets no `model_error_pct` from the lane until the statistical model is
built (open in `signoff/pending`).

`make` alone builds everything from source: the cell netlists from `cells/*.sch` and the channel
subcircuits from `model/channel.py`. `.ci/run` installs what it uses, runs `make check`, prints
`signoff/pending` and fails on SIGNOFF FAIL or ERROR.

## Results

Every figure below is from a simulation of the schematic netlists (no layout is drawn on this kit; the
wire load `wire_ff` = 0.15 fF on every local net stands in for extraction). ngspice's devices are
noiseless in transient: a run of N bits with no error shows those N bits, not an error rate.

### The lane: PRBS7 at 16 Gb/s through the long channel (schematic, fixed tt codes)

Run: `.ci/run` (`signoff run signoff/bytepodslice.toml`, bench `lane`), commit 9e5c11a (figures identical to the first run at a1952af, whose tt eye is plotted); each corner is one
ngspice run of 320 bits (24 preamble, 256 compared, 40 of pipeline).

| corner | errors / bits compared | eye height at the strobe | energy | latency | limit (row) |
|---|---|---|---|---|---|
| tt | 0 / 256 | 103.3 mV | 0.769 pJ/bit | 37 bits | errors 0 and >= 254 bits (prbs_typical, prbs_typical_bits: **met**); energy <= 1.5 pJ/bit (energy: **met**) |
| ss | 0 / 256 | 33.7 mV | 0.635 pJ/bit | 25 bits | eye >= 80 mV at ss (eye_height: **open**) |
| ff | 0 / 256 | 75.9 mV | 0.987 pJ/bit | 36 bits | |
| tt, wire loads doubled | 0 / 256 | 37.6 mV | 0.789 pJ/bit | 36 bits | energy <= 1.5 pJ/bit (energy_wire2x: **met**) |
| ss, wire loads doubled | 64 / 256 | -316 mV | 0.654 pJ/bit | 14 bits | errors 0 (prbs_wire2x: **open**); eye >= 80 mV (eye_height_wire2x: **open**) |
| ff, wire loads doubled | 57 / 256 | -10.3 mV | 1.006 pJ/bit | 36 bits | errors 0 (prbs_wire2x: **open**) |

Errors and bits at tt, ss and ff also meet prbs_corners and prbs_bits (0 errors in 256 bits at each
corner), on the tt codes: these are fixed, not trained codes, so the rows on trained codes will be
judged again once the logic trains them. The eye is the least slicer input (pad - Vref) at a strobe of
a one minus the greatest at a strobe of a zero, over the 256 compared strobes; the energy is the charge
from vdd and vddq (TX tree and driver, RX with ODT, Vref DAC, slicers and demux, both DQS driver copies,
their ODT and the DQS path) over the compared bits, times the supply. The latency is the shift, in bits, between the
sent stream and the stream read at the rx_demux outputs (found once by correlation). Each run took 81 to 100 minutes of one core, and
`.ci/run` 101 minutes on 8 cores (open: `ci_time`, against the 30 minutes CI aims at).

Device mismatch is not applied in the lane yet (the fixed-seed 12 mV offsets and the trim search are
open: `lane_mismatch`, `slicer_bench`). The lane's measurement code (`benches/lanemeas.py`: PRBS7,
PWL sources, crossings, the bit compare and alignment, eye height, energy) has short tests with known
answers in `tests/test_lanemeas.py`.

![slicer-input eye at tt](docs/img/eye_long_tt.png)

The eye of the tt run: pad voltage at the slicer input folded on two UI around each compared strobe,
ones blue and zeros red, with the strobe and Vref marked.

### Channels (model/channel.py, the project's own RLGC ladders)

| channel | through loss at 8 GHz | near / far-end crosstalk to a neighbour at 8 GHz | section impedance 1 / 2 / 8 GHz |
|---|---|---|---|
| chan_long (package, 120 mm board, package) | 10.000 dB (target 10) | -25.5 / -19.9 dB | board 40.14 / 40.01 / 40.01 ohm; package 41.00 / 40.10 / 39.27 ohm |
| chan_short (package to package) | 3.000 dB (target 3) | -37.0 / -29.2 dB | package 41.00 / 40.10 / 39.27 ohm |

From the generator's own analysis (the headers of `channels/*.sp`, written by `make channels`);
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
| `channels/*.sp` | chan_long and chan_short, generated by `model/channel.py` |
| `benches/` | ngspice decks (`*_tb.sp`), the lane bench (`lane.py`, `lane.sp`, `lanemeas.py`, `lane_codes.toml`), `eye_plot.py` |
| `signoff/` | sign-off configuration, the locked limits, `pending` |
| `tests/` | pytest: cell contents, channels, the lane's measurement code; inputs in `tests/cases/` |
| `docs/` | `design.md` (conventions), `failures.md` (design failures: symptom, cause, fix), `img/` |
