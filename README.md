# bytepodslice

bytepodslice is one DQ slice of a GDDR5X-style pseudo-open-drain (POD) data byte at 16 Gb/s per pin,
pre-layout on the ASAP7 predictive FinFET kit at 0.7 V (VDD = VDDQ, ±5 %), -40 to 125 °C, tt/ss/ff,
for the DRAM interface of an accelerator SoC's memory controller: a transmitter and a receiver with
their DQS strobe pair, one design for a short (3 dB) and a long (10 dB at 8 GHz) channel, and logic
that trains the slice itself (ZQ codes, slice enables, slicer trims, taps, Vref and DQS delay). No
analog layout is drawn on this kit: every transistor figure is a simulation of the schematic netlists
with an estimated load on every local net (`wire_ff` 0.15 fF, doubled to 0.30 fF as the stand-in for
extraction). ngspice's devices are noiseless in transient, so N bits without error show those N bits,
not an error rate; a rate is the model's estimate, with the noise and jitter it assumes. The channels
are the project's own models; no compliance with a standard is claimed.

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
                      dqs_path ◄── chan_long pair ◄── tx_drv ×2 (DQS copies)
                        dqs_rx ─► dqs_div (a, ab on the rising strobe) + dqs_lat (b, bb on the falling one)
                        ─► four rails of dly_cell ×10 with dqs_xc ─► strobe_xor ×2 ─► ck_r = a⊕b, ck_f = b⊕ā
```

## The specification's rows

Every `[[spec]]` row of `signoff/bytepodslice.limits.toml` (a byte-equal copy of the locked limits):
its figure (`BENCH.NAME`), its limit, its figure at each corner the row runs at ('-': not run there)
and whether it is met or pending (listed in `signoff/pending` as `bytepodslice:spec:ROW`). "CI
2df9bc3" is the `.ci/run` of commit 2df9bc3 on a clean clone with an empty HOME, beside it about 6
CPU-minutes of other runs (a patched model run, two zq_loop runs; SIGNOFF OPEN, 91.4 minutes; every row met but flow_setup_slack and the project's own
read_training_instant and read_training_level; its four faults caught), the flow a bench of it. It is the
first CI with the receiver's offset-calibration switch: the slicer rows' trim is made on decisions through
it and the aperture is read at the pad, so the slicer rows, the lanes' eyes and the model's errors differ
from CI 88a79d6's (the long lane at ss 108.8 mV against 111.3; the worst offset after trim 10.79 mV
against 4.18); the rows of the driver, tx, logic, reset and the flow are as there. CI 879106a (nothing
beside it; SIGNOFF OPEN, 96.5 minutes, its four faults caught) read every figure of CI 2df9bc3 again.
"0.30 fF": every wire load doubled.
Transistor rows are schematic simulations; eye_width_* and training_time are the model's; the logic
rows are RTL and run once; the flow rows run once and time the slow and fast corners themselves; a
stretch row gates nothing.

| row | figure | limit | tt | ss | ff | met or pending | run |
|---|---|---|---|---|---|---|---|
| prbs_typical | `lane.errors` | long-channel PRBS7 errors at most 0 bits | 0 | - | - | met | CI 2df9bc3 |
| prbs_typical_bits | `lane.bits` | long-channel bits compared at least 254 | 256 | - | - | met | CI 2df9bc3 |
| prbs_corners | `lane.errors` | long-channel PRBS7 errors on trained codes at most 0 bits | 0 | 0 | 0 | met | CI 2df9bc3 |
| prbs_bits | `lane.bits` | long-channel bits compared at least 254 | 256 | 256 | 256 | met | CI 2df9bc3 |
| prbs_short | `lane_short.errors` | short-channel PRBS7 errors at most 0 bits | 0 | 0 | 0 | met | CI 2df9bc3 |
| prbs_short_bits | `lane_short.bits` | short-channel bits compared at least 254 | 256 | 256 | 256 | met | CI 2df9bc3 |
| eye_height | `lane.eye_mv` | slicer-input eye height at the decision instants at least 80 mV | - | 108.8 mV | - | met | CI 2df9bc3 |
| energy | `lane.energy_pj_bit` | TX plus RX energy at most 1.5 pJ/bit | 0.848 pJ/bit | - | - | met | CI 2df9bc3 |
| model_agreement | `lane.model_error_pct` | model against transistor eye height at most 20 % | 7.6 % | 4.1 % | 0.2 % | met | CI 2df9bc3 |
| tx_latency | `tx.latency_ps` | last mux clock edge to pad at most 90 ps | - | 74.69 ps | - | met | CI 2df9bc3 |
| pu_40 | `driver.pu40_ohm` | pull-up at the 40 ohm setting 36 to 44 ohm | 39.00 ohm | 39.23 ohm | 38.20 ohm | met | CI 2df9bc3 |
| pd_40 | `driver.pd40_ohm` | pull-down at the 40 ohm setting 36 to 44 ohm | 38.98 ohm | 39.50 ohm | 38.93 ohm | met | CI 2df9bc3 |
| pu_60 | `driver.pu60_ohm` | pull-up at the 60 ohm setting 54 to 66 ohm | 58.14 ohm | 58.30 ohm | 56.86 ohm | met | CI 2df9bc3 |
| pd_60 | `driver.pd60_ohm` | pull-down at the 60 ohm setting 54 to 66 ohm | 58.11 ohm | 57.31 ohm | 63.88 ohm | met | CI 2df9bc3 |
| deemph_accuracy | `driver.deemph_err_db` | worst de-emphasis error over 0 to 6 dB at most 1.0 dB | 0.11 dB | 0.19 dB | 0.23 dB | met | CI 2df9bc3 |
| deemph_range | `driver.deemph_top_db` | de-emphasis at the 6 dB setting 5.0 to 7.0 dB | 6.02 dB | 5.81 dB | 5.95 dB | met | CI 2df9bc3 |
| offset_trimmed | `slicer.offset_mv` | worst slicer offset after trim at most 15 mV | 8.11 mV | 8.83 mV | 10.79 mV | met | CI 2df9bc3 |
| offset_runs | `slicer.runs` | mismatch runs at least 20 runs | 20 | 20 | 20 | met | CI 2df9bc3 |
| mismatch_acts | `slicer.raw_sigma_mv` | untrimmed offset sigma at least 5 mV | 20.2 mV | 20.6 mV | 20.7 mV | met | CI 2df9bc3 |
| eye_width_long | `model.eye_width_long_ui` | long-channel eye width at 1e-12 at least 0.35 UI | 0.576 UI | 0.512 UI | 0.612 UI | met | CI 2df9bc3 |
| eye_width_short | `model.eye_width_short_ui` | short-channel eye width at 1e-12 at least 0.35 UI | 0.790 UI | 0.755 UI | 0.812 UI | met | CI 2df9bc3 |
| prbs_wire2x | `lane.errors` | 0.30 fF: long-channel PRBS7 errors at most 0 bits | 0 | 0 | 0 | met | CI 2df9bc3 |
| eye_height_wire2x | `lane.eye_mv` | 0.30 fF: slicer-input eye height at the decision instants at least 80 mV | - | 107.0 mV | - | met | CI 2df9bc3 |
| energy_wire2x | `lane.energy_pj_bit` | 0.30 fF: TX plus RX energy at most 1.5 pJ/bit | 0.873 pJ/bit | - | - | met | CI 2df9bc3 |
| tx_latency_wire2x | `tx.latency_ps` | 0.30 fF: last mux clock edge to pad at most 90 ps | - | 86.34 ps | - | met | CI 2df9bc3 |
| offset_wire2x | `slicer.offset_mv` | 0.30 fF: worst slicer offset after trim at most 15 mV | 6.33 mV | 9.14 mV | 7.11 mV | met | CI 2df9bc3 |
| logic_bench | `logic.failures` | failed checks of the logic bench at most 0 checks | 0 | - | - | met | CI 2df9bc3 |
| logic_cases | `logic.cases` | logic bench cases at least 4 cases | 57 | - | - | met | CI 2df9bc3 |
| logic_tx_latency | `logic.tx_latency_words` | TX word to the 16:8 stage at most 2 word clocks | 2 | - | - | met | CI 2df9bc3 |
| logic_rx_latency | `logic.rx_latency_words` | deserializer input to RX word at most 2 word clocks | 2 | - | - | met | CI 2df9bc3 |
| reset_known | `reset.unknown_outputs` | outputs unknown after reset at most 0 outputs | 0 (of 1258 output bits) | - | - | met | CI 2df9bc3 |
| flow_violations | `flow.violations` | routing violations at most 0 markers | 0 | - | - | met | CI 2df9bc3 |
| flow_setup_slack | `flow.setup_slack_ns` | worst setup slack at least 0 ns | -0.0417 ns at slow, +0.1531 ns at fast | - | - | **pending** | CI 2df9bc3 (attempt 9) |
| flow_hold_slack | `flow.hold_slack_ns` | worst hold slack at least 0 ns | +0.0528 ns at slow, +0.0135 ns at fast | - | - | met | CI 2df9bc3 |
| training_time (stretch) | `model.train_us` | training from reset at most 25 us | 12.6 us | 12.6 us | 12.6 us | met | CI 2df9bc3 |
| eye_height_stretch (stretch) | `lane.eye_mv` | long-channel eye height at ss at least 100 mV | - | 108.8 mV | - | met | CI 2df9bc3 |

DQS is a differential pair: each line is a copy of the TX driver fed by a ser_mux2 on ck8 (a 1010
pattern at 16 Gb/s with the data's last-stage delay), riding one long channel as victim and first
neighbour, with ODT on both lines. A pair was chosen over one line against Vref because its crossing
does not move with the Vref code or with the swing's midpoint at each corner, so the strobe's duty
cycle and its place in the eye do not depend on the receive threshold; the cost is a second copy of the
driver, with its ODT, in every lane run and in the byte's energy.

The strobe crosses its delay line at half rate (spice/dqs_path.sp). A divider on the receiver's
rising-strobe output gives a phase a that changes at every DQS rising edge; a latch on the falling-strobe
output copies it into b from each falling edge to the next rising one. Each phase, true and complement,
runs through its own ten switched-load cells on the one delay code, and two XOR gates after the rails
give the full-rate strobes back: ck_r rises with a, ck_f with b. Every level in the rails lasts a whole
strobe period (125 ps): the former full-rate chain, whose levels lasted one UI (62.5 ps), lost them
at ss with every wire load doubled ([Design failures met on the way](docs/failures.md), section "RX
demux and DQS path"). The pair of phases cannot start in a wrong order, so it needs no reset. The
latch copies the divider's slave path device for device (its slave driven by nfin = 2 inverters loaded
as the divider's master, a dummy master on the clock pair), so that both phases leave their stage with
the same drive: without mismatch ck_f's lead on ck_r is -0.3 to +0.3 ps at every corner, inside one
delay code (the `dqs_path` bench on scratch copies of its clean-clone runs of d661de1 with every draw
zero), where the divider fed the latch with nfin = 4 and ck_f led by 3 to 7 ps. A passive CTLE in
front of dqs_rx (3 kohm in parallel with 20 fF in series on each line, 3 kohm between the lines) lets
the first strobe after a static preamble through at every corner, load and code (that strobe's edge
comes 10 to 20 ps early; [the first strobe's attempts](docs/attempts/dqs_first_strobe.md), attempt 4).

## Open items

`signoff/pending` lists what is not met or not built; `.ci/run` prints it, and `signoff run` ends
SIGNOFF OPEN, not PASS, while a listed row fails. In short:

- **flow_setup_slack**: the flow is a bench of the configuration (`[[bench]] flow`) with its layout
  fault; violations (0) and hold (+0.0135 ns at fast) are met, setup misses by 0.0417 ns at slow
  (attempt 9 on 8856ac0: the regs' MODE copy through the bank multiplexer to the `vref_code` port, then
  seq's next-state logic into the trims' output registers; nine attempts in
  [the flow's attempts](docs/attempts/flow.md), from -0.7675 ns on the logic of 9de4558).
- **ci_time**: 96.5 minutes (CI 879106a; the same benches took 91.4 in CI 2df9bc3, the first with the
  receiver's calibration switch: the slicer bench's runs 20 to 22 CPU-minutes each against 8 before, the
  trim_loop bench at tt 21 CPU-minutes; the spec check 90.2 minutes, ending on the long lane at ff, 691.8
  CPU-minutes of its bench runs; the faults 5.6), on a slow hour of the machine (the tests 33.2 minutes
  beside it, 17.0 on a normal one), over the 90 minutes CI must end in and against the 30 it aims at
  (CI's hard limit is 120); 79.7 minutes in CI e50ecd1 and 60.0 in CI 1922bb1 before the switch; every
  run's time in
  [ci_time: `.ci/run` within 30 minutes on 8 cores](docs/attempts/ci_time.md).
- **slicer_trim_steps**: the binary trim's 15 to 16 step is 2.93 times its mean step at tt (`signoff
  sim signoff/bytepodslice.toml sa_slicer --corner tt` at 4eb5f1b); four even trims tried, none kept.
- **read_training_instant, read_training_level** (the project's own rows): the read training's
  trained instant lies 5.3 ps from the plant's widest-eye instant at ss (against 2 ps) and its Vref
  5.05 mV from the widest-eye level (against one code, 4.4 mV; the logic bench on a clean clone of
  70b502e); two attempts and the coarse scan's bridge dropped since.
- **read_training_transistor**: the read training's search replayed on the transistor receive side
  (`make read_lane`, [the read lane](docs/read_lane.md)) is built, with no figure of its search yet:
  its first runs at tt and ss are void (the DRAM sources' levels drifted; fixed since), and the three
  corners' runs (about 3.5 hours of the 8 cores) were not made again. The judge alone at the CI lane's
  codes, with a DRAM's flat driver and a static-then-toggling strobe preamble (`signoff sim
  signoff/modes.toml read_lane_judge`, clean clones of 0773b2f): 0 / 1 / 0 errors in 256 bits, eyes
  78.0 / 51.1 / 79.2 mV at tt / ss / ff.

Each row's attempts are recorded under its name in [the attempts](docs/attempts/) (titled "ROW: ..."),
and the design failures, each with its cause and fix, in [Design failures met on the way](docs/failures.md).

## Tools this project needs

- `signoff` (installed; `signoff help`): the sign-off. `signoff run signoff/bytepodslice.toml` runs
  every bench the rows use at every corner and judges each figure against the locked limits. Only a
  last line of **SIGNOFF PASS** is signed off; **SIGNOFF OPEN** means every failure is listed in
  `signoff/pending` with its reason.
- ngspice 45 with the kit's BSIM-CMG OSDI models, xschem 3.4.7, Python 3 with NumPy, SciPy, scikit-rf,
  matplotlib, pytest and cocotb (`make venv`, pinned in `requirements.txt`).
- The logic: Verilator 5.046, Icarus Verilog 13 (the reset test), yosys with read_slang, a C++
  compiler; the kit's stock OpenROAD flow in `$FLOW_HOME` with tclsh (`make flow`).

Every tool and package that the specification names (ngspice, xschem, NumPy, scikit-rf, Verilator,
cocotb, Icarus, the stock OpenROAD flow) is served here or by the installers `.ci/run` calls; none
stands in for another.

## How to run

```
.ci/run        # CI: installs the apt and pip packages it uses, `signoff lock`, `make check`, the
               # time of every bench run, `signoff/pending`; fails unless SIGNOFF PASS or OPEN
make check     # the test command .ci/run calls: the logic's lint and builds, then the tests
               # (`make test`, pytest) beside `signoff run -j 32 signoff/bytepodslice.toml`
make lane      # a fresh machine's set-up (venv, cell netlists, channels), then the typical long
               # lane: training, block runs, the model's choice, its deck; a progress line a minute
make flow      # the logic through the kit's stock OpenROAD flow into build/flow (CI runs it as the bench flow)
signoff sim signoff/bytepodslice.toml BENCH --corner tt --at wire_ff=0.15   # one bench, one corner
```

`make` builds the cell netlists and the channels; `make fext_sweep` runs the channels' routing margin
(beyond the specification, not in CI); `make dqs_drift` runs the DQS path's deskew and its drift at
the trained codes for 1 % of supply and 10 C at every corner (not in CI; about 85 CPU-minutes on two
cores), whose figures and the read retraining rule are in
[Read retraining](docs/retraining.md) and docs/recorded/dqs_drift.csv; `make lane_modes CORNER=tt,ss,ff`
(or one mode: `lane_prbs15`, `lane_prbs31`, `lane_short_odt40`, `lane_pre`) runs the lane in the modes
beyond the CI lanes' (signoff/modes.toml, not in CI; figures in [the lane's modes](docs/modes.md));
`make read_lane CORNER=C` replays the read training's search on the read lane at one corner and `make
read_lane_rtl CORNER=C` runs the sequencer RTL on its outcomes (not in CI; [the read lane](docs/read_lane.md)).
`signoff sim` exits 1 when a row it judges is not met. Every
ngspice run is one thread. `make lvs` of the stock flow fails as installed on this kit: it is not run,
and no LVS of the routed logic is claimed.

## The blocks

Each block with its present figures and their runs. How each bench measures and how the lane trains:
[bytepodslice: design conventions](docs/design.md), the sections after "Benches". Earlier commits'
figures, the leaf and level benches' among them: [bytepodslice: figures of earlier runs](docs/history.md).

### Transmitter (spice/ser8to1.sp, spice/tx_drv.sp)

An 8:1 tree of CMOS 2:1 muxes on half-rate clocks, 18 dual-function pre-drivers and a hybrid-coded,
constant-impedance POD driver of 31 full, one half and one quarter resistor-plus-FinFET slice a side
(each side's 18-bit code from the 7-bit ZQ code); the 3-tap FFE is a share of the calibrated slices.
TX latency (`tx` bench, on the codes trained at the corner; the stage-3 select edge at the dm mux to the
pad crossing, worst of 21 PRBS7 edges): 74.69 ps at ss, 86.34 ps with doubled wire loads (CI 504d6e7).
The `driver` bench runs the logic's ZQ search on the transistor replica and comparator and measures
tx_drv on the ALU's enables at every tap setting (the driver rows above).

### ZQ calibration and the ALU (spice/zq.sp, rtl/alu.sv)

A binary replica of the driver's code at six times its resistance against the external 240 ohm (the
pull-down against a copy of the pull-up), `zq_mux`, `zq_swap` and a StrongARM `zq_cmp`. Each search runs
twice, the second with the comparator's inputs exchanged, and keeps the code nearest the passes'
crossing, which cancels the comparator's offset. The level's code pins take byte_top's ports of their
names: `zq_code0..6`, the code under test (the pad replica's pull-up, the node's pull-down), and
`pu_code0..6`, the pull-up copy's code (the pull-up just found, while the pull-down search runs). Codes
nearest 240 ohm, pull-up / pull-down: 80 / 80, 105 / 102, 61 / 62 at tt, ss, ff (`signoff sim
signoff/bytepodslice.toml zq --corner tt,ss,ff` on a clean clone of d976d2f; not in CI). The `zq_loop`
bench (in CI) runs byte_top's sequencer closed around the level's transistors through those pins, one
run of the whole level with the byte's mismatched comparator a decision: 80 / 80, 105 / 102, 61 / 63,
error 0 and no unconnected pin at every corner (rows zq_loop_pins, zq_loop_error, zq_loop_codes;
`signoff sim signoff/bytepodslice.toml zq_loop --corner tt,ss,ff` on a clean clone of d976d2f, and CI
e50ecd1). The ALU keeps every tap setting 0..6 dB within 0.43 dB and the
enabled units within 8.5 % of each code, for code pairs from 40 to 127 within 5 codes of each other
(`tests/test_alu.py`), in 1 + 26 ALU_MC clocks a run with one shared pre datapath, multiplier and side
evaluator: 3,557 cells alone (yosys, ASAP7 RVT SS; a clean clone of 802cf07; 4,763 at 9de4558;
`docs/design.md`, "ZQ calibration, the ALU and the driver after ZQ").

### Receiver (spice/rx_dq.sp)

ZQ-coded ODT to VDDQ (60 or 40 ohm), a resistor-ladder Vref DAC (6-bit code), an offset-calibration switch
(`cells/rx_cal.sch`) and two StrongARM slicers with offset-trim DACs (5 bits and a sign) on ck_r and ck_f.
The switch passes the pad to the slicers' inp through a series transmission gate and, while the
sequencer's trim_cal is 1, holds inp at vref through a shunt gate of the same size, so that both slicers'
inputs sit at the Vref level and each trim decision is the sign of the slicer's own offset. It delays inp
by 4.5 / 4.9 ps (rising / falling, ss) and adds 1.1 fF to the pad; the slicers' kickback lands on inp
behind it, -21.1 mV at ss 9 ps after a clock edge in mission and -21.1 mV in calibration, so the trim
cancels it (bench `rx_cal`, `signoff sim signoff/bytepodslice.toml rx_cal --corner tt,ss,ff` on a clean
clone of 8f84f11). The `slicer` bench draws 20 fixed-seed copies (12 mV sigma on every matched device,
`benches/mismatch.py`), each with the switch and the other slicer on its inputs, measures each raw offset,
lets the sequencer RTL's search trim it on decisions of the slicer with the switch in calibration, and
measures its offset again in mission: at most 8.11 / 8.83 / 10.79 mV after trim at tt / ss / ff (6.33 /
9.14 / 7.11 mV with doubled wire loads), raw sigma 20.2 to 20.7 mV (CI 2df9bc3). Its search has no noise
on its decisions, so it keeps the first code past their crossing; the residual is that step plus the
difference between the offset on the calibration path (repeated decisions at one level) and in mission
(after a decision 0), up to 10 mV between the model's offset at the trim and the one measured. The
lanes' training trims on the model (each slicer's raw offset plus the measured transfer, with 2 mV rms of
seeded input noise on every decision, so the search keeps the nearer code of its last pair). The
`trim_loop` bench closes byte_top's sequencer around all eight lanes' receivers through their pins, the
pad idle under the ODT and Vref at its register code: every trim line on a pin of its name and the
training at its end without error, its trims within the range at every lane (CI 2df9bc3, at tt). The
slicer decides at its strobe's 50 % crossing at its clock pin plus its aperture delay: -0.24 / -0.63 /
-0.61 ps at tt / ss / ff, +0.84 / -0.54 / -0.05 ps with doubled wire loads (the slicer bench's
aperture_ps, CI 2df9bc3). It is read from the step's crossing at the pad (inp behind the switch carries
the kickback), so the switch's pad-to-inp delay is inside it; read at the slicer's own input before the
switch was drawn, it was 4.04 ps at tt (a clean clone of e6f90dc) and 4.649 ps at ss (the datasheet's
recorded `dqs_drift.aperture_ps`, e35395d). The probe is the lane's: a 40 mV step at the long channel's
slope (31.8 / 33.5 / 30.3 ps from -40 to +40 mV at tt / ss / ff; scratch runs of `benches/aperture.py` on
a clean clone of d00dd6b), the slicer clocked through a copy of the DQS path's
end loaded as ck_r and ck_f are, whose clock edge rises from 20 to 80 % in 27.3 ps at the slicer at ss
with doubled loads (CI 2df9bc3's aperture run), as the lane's strobe does (27.1 to 27.3 ps in the model
bench's timing run there, a clean clone of d00dd6b).

### DQS path and demultiplexer (spice/dqs_path.sp, spice/rx_demux.sp)

dqs_rx, the two half-rate phases (dqs_div, dqs_lat), four rails of ten dly_cell with dqs_xc on one
6-bit code, two strobe_xor gates. Pad crossing to ck_r at code 0 / 63: 169.6 / 297.0 ps at tt, 239.2 /
447.7 ps at ss, 123.8 / 202.9 ps at ff; at code 0 with doubled wire loads 201.0 / 293.4 / 140.9 ps
(`signoff sim signoff/bytepodslice.toml dqs_path --corner C --at wire_ff=W` at tt, ss, ff and both
loads, clean clones of d661de1, with the byte's mismatch). rx_demux (ser_latch x 33, strobe inverters, div2) takes q_r / q_f on ck_r / ck_f to
b0..b7 and ck2_rx. In the lane and in the `dqs_path` bench every matched device of the path (dqs_rx,
dqs_div, dqs_lat, the rails' dly_cell and dqs_xc, strobe_xor: 606 FinFETs) carries the byte's
fixed-seed 12 mV mismatch; the bench prints each code's strobe periods (even and odd), ck_f's lead,
and both phases' setup and hold at the latch. With the mismatch at ss and doubled loads the ck_r
periods at code 63 are 118.1 / 131.6 ps, setup / hold of phase a 38.6 / 8.0 ps (`signoff sim
signoff/bytepodslice.toml dqs_path --corner ss --at wire_ff=0.3`, clean clone of d661de1).

### Channels (model/channel.py, channels/*.sp)

RLGC ladders with skin and dielectric loss, 40 ohm, 200 fF pad and ESD at each end; each line coupled
to two neighbours with k_L = L_m / L_0 = 0.08 and k_C = C_m / C_t = 0.08 (C_t the whole self
capacitance: the field's normalisation, Hall and Heck, "Advanced Signal Integrity for High-Speed
Digital Designs", and Bogatin, "Signal and Power Integrity - Simplified", each in its chapter on
crosstalk), so both are homogeneous lines. The generator's own analysis (the headers of
`channels/*.sp`, `model/channel.py` as of 9908439; CI 504d6e7's `rebuilt` check found them equal):

| channel | through loss at 8 GHz | near / far-end crosstalk to a neighbour at 8 GHz | section impedance at 1 / 8 GHz |
|---|---|---|---|
| chan_long (package, 120 mm board, package) | 10.000 dB (target 10) | -27.5 / -39.4 dB | board 40.25 / 39.91 ohm; package 41.00 / 39.26 ohm |
| chan_short (package to package) | 3.000 dB (target 3) | -33.0 / -42.8 dB | package 41.00 / 39.26 ohm |

### The lane (benches/lane.py, benches `lane` and `lane_short`)

One ngspice deck of the whole slice a corner and load: ser8to1, tx_drv, the channel with both
neighbours driven as the byte's other DQ bits (the victim's pad edges and tap, its timing plus the
worst skew of the byte's +-10 ps budget), rx_dq, the DQS pair (two driver copies, channel pair, ODTs,
dqs_path) and rx_demux; 320 bits of PRBS7, 256 compared. Each run first trains at its corner and load:
ZQ codes, enables and trims by the sequencer RTL on transistor runs with fixed-seed mismatch, the
aperture delay, then the taps, Vref and DQS codes that the model chooses on the run's own block runs, through
the channel's register bank. The eye is read at the slicers' decision instants (strobe crossing plus
aperture delay); its rows are in the table above. Energy at tt: 0.846 pJ/bit with the whole DQS pair charged to the one DQ (the rows' figure),
and 0.380 pJ/bit for a DQ of the byte (0.335 at ss, 0.410 at ff; CI 504d6e7): the DQ's own blocks, its own DQS receiver and delay line
(every DQ has its own DQS delay code, so its own rails), and an eighth of the pair's transmitter, drivers
and ODT, which the byte's 8 DQ share (the blocks' shares in the
[datasheet](docs/datasheet.md)). Three exact
reductions keep the deck as drawn: identical parallel instances merged with m, sources without
breakpoints, a 1.25 ps maximum step.

### The statistical model (model/, bench `model`)

Fed at each corner by that corner's block runs on transistors (the driver through each channel into
the receiver; the serializer and the DQS path over its delay codes), `model/stateye.py` builds the
statistical eye from one measured edge response per bit change, both neighbours launched as the victim
is, 2 mV rms noise and 0.6 ps rms jitter; `model/choose.py` picks the taps, Vref and DQS codes. The
+-10 ps skew budget is the typical skew of a parallel DRAM transmitter's clock phases in the ISSCC paper
"An 8GB/s Quad-Skew-Cancelling Parallel Transceiver in 90nm CMOS for High-Speed DRAM Interface" (its
Figure 7.4.1). Training from reset, the whole byte's: 12.6 us (12.643 us at tt, ss and ff, CI 504d6e7), 12,643 word clocks: 36 ZQ decisions of
144 clocks (a 128-clock settle, 15 votes, one to decide), 128 trim decisions of 48 (a 32-clock settle of
their own), a clock after each decision inside a search's interval (7 a ZQ pass, 6 a trim), the ALU
step over 9 channels of 132, and 3 (the known answer of `tests/test_logic_run.py`
test_byte_training_cycles). That is the training without the read training (CTRL rd_train, `rtl/seq.sv`
phases 6 and 7: every DQ lane's DQS delay and Vref code trained against its own PRBS checker), which
adds 10,822 clocks: 23,465 clocks, 23.47 us, with it (the logic bench's train_rd_us, `signoff sim
signoff/bytepodslice.toml logic --corner tt` on a clean clone of 70b502e; `docs/design.md`, "The read
training"). The training trace (`docs/img/training_trace_tt.png`) is the byte's
training of the model bench at tt in CI b77d8f1, run again with its trace on that run's plant
(`benches/training_trace.py`, which fails unless the rerun ends on the run's codes and clock count).

### The logic (rtl/, SystemVerilog; `make logic` lints and reads every file)

| module | what |
|---|---|
| `regs` | register block on an 8-bit address bus (the map below): two channel-mode banks, CHAN_LONG and CHAN_SHORT, each with every channel's (DQ 0..7, DQS 8) Vref code, DQS delay code, taps, drive and ODT select; MODE picks the bank that drives the outputs |
| `prbs` | PRBS7, PRBS15 and PRBS31: three fixed 16-step networks and one choice at the state; one generator shared by the lanes (lane l sends its sequence l bits late), a change of mode reloads the seed; a checker a lane, on the RX word clock; lock after 8 error-free words, one bit in error counted once |
| `seq`, `alu` | the training from reset: ZQ pull-up and pull-down searches (each twice, swapped), the ALU step over the 9 channels (one shared `alu`: ZQ codes and taps to slice enables), both slicers' trims of each lane; a settle wait and a majority of samples a decision, a watchdog on each phase, error codes, last good codes kept on a failure |
| `ser16to8`, `des8to16` | a 1 GHz word to two 2 GHz d words; 2 GHz b words to a 1 GHz word, aligned on the training word 16'hE4B1 (one shift tried at a time against one comparator: at most 67 RX word clocks from align to aligned) |
| `byte_top` | 8 DQ lanes and DQS: words to ser16to8 (loaded on the word clock's edge, a two-cycle path); b on ck2_rx into des8to16, rx_word and the checkers on the RX word clock `ck1_rx` (ck2_rx divided by two, an output port beside rx_word: the controller's read FIFO takes the words from there); lock, errors and slip into clk1 through a request / acknowledge handshake (`snap_cdc`); the clock dividers (`clk_buf`), reset synchronisers (`rst_sync`) and a reset stage a region (`rst_stage`); reset on control state only |

The logic bench (`benches/logic_bench.py`, cocotb on Verilator) runs the sequencer at each corner's
plant, a ZQ reference that calibration cannot reach, a pull-down that cannot match, a trim beyond range,
noisy comparators, each watchdog, PRBS, serializer, deserializer, registers, and a training and PRBS7
through eight lanes, ck2_rx at eight static phases over the word with a bounded drift of +-250 ps (a
read strobe returned from the DRAM is mesochronous with the controller's clock), the watchdogs of the
word alignment, the PRBS lock and a strobe that stops, and the read training's 15 cases: 52 cases, no failed check (CI 0db5ba4; 19 and 57 on a clean clone of 70b502e, the logic bench alone). The reset
test (Icarus) finds none of byte_top's 1,258 output bits unknown after reset. TX adds 2 word clocks from
the tx_word port (its register tx_q on clk1, then ser16to8's load to the first half out; 1 from
ser16to8's input). RX adds 2 word clocks (`rx_latency_words`: from the
ck2_rx edge that launches the b word completing a word at des8to16's input to the edge at which
rx_word takes it, 1500 ps, rounded up to word clocks), and 2500 ps from the b word that holds the
word's first bit (`rx_latency_first_ps`); des8to16 takes b into a register only and chooses the word
from registers, which costs the half word clock over the 1000 ps of the design before it. The three faults (the pull-up ZQ search keeping its first
pass; the Vref DAC's supplies swapped; every pre-driver's post-cursor pin on the main cursor) fail
logic_bench, eye_width_short and deemph_accuracy: CI 504d6e7 caught all three (its faults check: 3 of
3 items passed, 192 s).

#### Register map (`rtl/regs.sv`)

One design serves both channels: the settings chosen on the model are held once a channel type, in
CHAN_LONG (0x10 + c, selected at reset) and CHAN_SHORT (0x40 + c), and MODE (0x0F) picks the bank that
drives every channel's outputs; the lanes write their choice into their own bank, a decoy into the
other, and take their codes from the register's outputs (`benches/lanetrain.py`, `logic/regs_run.py`).

Bus timing (clk1): every bus input is registered at the boundary (`addr`, `we`, `wdata`), so each port
drives one flip-flop. A write takes two rising edges: the edge with `we` high registers it, and the next
edge writes the register (writes can follow one a clock). A read takes two rising edges: the first
registers `addr`, the second takes the addressed register into `rdata`, which holds it until the next
edge; `addr` is needed at the first edge only, so reads can follow one a clock, and a read that starts on
the edge after a write's `we` edge reads the written word.

<!-- register map: begin, generated by scripts/regmap.py from rtl/regs.sv -->
Generated by `scripts/regmap.py` from the register map table in the header of `rtl/regs.sv` (`.venv/bin/python scripts/regmap.py --write`); not edited by hand, and `tests/test_regmap.py` fails when it and the RTL differ.

Lane l = DQ l (l = 0..7); channel c = DQ c for c = 0..7 and DQS for c = 8. Access: RW read and write, R read only, W write only (reads 0). Unmapped addresses read 0 and ignore writes.

| address | register | bits | field | width | access | reset | what it sets |
|---|---|---|---|---|---|---|---|
| 0x00 | CTRL | [0] | start | 1 | W | 0 | write 1: starts the training (a one-clock pulse; reads 0) |
|  |  | [1] | prbs_load | 1 | W | 0 | write 1: loads the PRBS seed, restarts the checkers' hunt (pulse) |
|  |  | [3:2] | prbs_mode | 2 | RW | 0 | 0 PRBS7, 1 PRBS15, 2 (and 3) PRBS31 |
|  |  | [4] | tx_prbs | 1 | RW | 0 | 1: the TX words come from the PRBS generators |
|  |  | [5] | tx_train | 1 | RW | 0 | 1: the TX words are the training word (for the far end's alignment) |
|  |  | [6] | align | 1 | RW | 0 | 1: the deserializers search the training word (a new search at each rise) |
|  |  | [7] | rd_train | 1 | RW | 1 | 1: a training started includes the read training (rtl/seq.sv); a CTRL write sets it from bit 7 |
| 0x01 | STATUS | [0] | busy | 1 | R | 0 | training running |
|  |  | [1] | done | 1 | R | 0 | the last training ended without error |
|  |  | [7:4] | error | 4 | R | 0 | error code of the last training (rtl/seq.sv lists them) |
|  |  | [10:8] | phase | 3 | R | 0 | phase of the training (rtl/seq.sv) |
|  |  | [14:12] | lane | 3 | R | 0 | the lane being trimmed, or the lane that failed |
| 0x02 | ZQ | [6:0] | pu_code | 7 | R | 80 | trained pull-up ZQ code (the safe 40 ohm code before training) |
|  |  | [14:8] | pd_code | 7 | R | 80 | trained pull-down ZQ code |
| 0x03 | LINK | [7:0] | lock | 8 | R | 0 | PRBS checker locked, a bit a lane |
|  |  | [15:8] | aligned | 8 | R | 0 | deserializer aligned, a bit a lane |
| 0x04 + l (l = 0..7) | TRIM[l] | [5:0] | trim_r | 6 | R | 0 | trained trim of lane l's rising-edge slicer ([4:0] \|t\|, [5] t < 0) |
|  |  | [13:8] | trim_f | 6 | R | 0 | trained trim of lane l's falling-edge slicer |
| 0x0F | MODE | [0] | chan_mode | 1 | RW | 0 | channel mode: 0 long (CHAN_LONG drives the outputs), 1 short (CHAN_SHORT) |
| 0x10 + c (c = 0..8) | CHAN_LONG[c] | [5:0] | vref_code | 6 | RW | 32 | long channel: channel c's Vref DAC code (mid code: VDDQ (80 + 32) / 160 = 0.7 VDDQ) |
|  |  | [13:8] | dly_code | 6 | RW | 0 | long channel: channel c's DQS delay code |
|  |  | [18:16] | tap_pre | 3 | RW | 0 | long channel: pre-cursor de-emphasis, dB (0..6; 7 is taken as 6 by the alu) |
|  |  | [22:20] | tap_post | 3 | RW | 0 | long channel: post-cursor de-emphasis, dB (0..6; 7 is taken as 6) |
|  |  | [24] | drive_sel | 1 | RW | 0 | long channel: 0 40 ohm driver, 1 60 ohm |
|  |  | [25] | odt_sel | 1 | RW | 0 | long channel: 0 60 ohm ODT, 1 40 ohm |
| 0x20 + l (l = 0..7) | ERR[l] | [15:0] | errors | 16 | R | 0 | PRBS bit errors of lane l since lock (saturating) |
| 0x28 | SEED | [30:0] | prbs_seed | 31 | RW | 0x7F | seed of the shared PRBS generator (lane l sends its sequence l bits late) |
| 0x29 | SHIFT | [4l+3:4l] | shift | 4 | R | 0 | word alignment of lane l's deserializer (rtl/des8to16.sv) |
| 0x2A | RXSTAT | [7:0] | align_tmo | 8 | R | 0 | the alignment search found no training word in its time-out, a bit a lane |
|  |  | [15:8] | lock_tmo | 8 | R | 0 | the PRBS checker did not lock in its time-out after a load, a bit a lane |
|  |  | [16] | rx_slip | 1 | R | 0 | the RX word clock stopped or never ran (sticky; cleared by a rising edge of align) |
| 0x2C | RDSTAT | [7:0] | rd_open | 8 | R | 0 | read training: the lane's delay window touches code 0 or 63 (its true edge lies outside), a bit a lane |
|  |  | [15:8] | rd_fail | 8 | R | 0 | read training: the lane had no window (error 12 delay, 13 Vref), a bit a lane |
|  |  | [23:16] | rv_open | 8 | R | 0 | read training: the lane's Vref window touches code 0 or 63, a bit a lane |
| 0x38 + l (l = 0..7) | RDWID[l] | [5:0] | rd_wid | 6 | R | 0 | read training: lane l's delay window, last - first passing code |
|  |  | [13:8] | rv_wid | 6 | R | 0 | read training: lane l's Vref window, last - first passing code |
| 0x40 + c (c = 0..8) | CHAN_SHORT[c] | [5:0] | vref_code | 6 | RW | 32 | short channel: channel c's Vref DAC code |
|  |  | [13:8] | dly_code | 6 | RW | 0 | short channel: channel c's DQS delay code |
|  |  | [18:16] | tap_pre | 3 | RW | 0 | short channel: pre-cursor de-emphasis, dB |
|  |  | [22:20] | tap_post | 3 | RW | 0 | short channel: post-cursor de-emphasis, dB |
|  |  | [24] | drive_sel | 1 | RW | 0 | short channel: 0 40 ohm driver, 1 60 ohm |
|  |  | [25] | odt_sel | 1 | RW | 0 | short channel: 0 60 ohm ODT, 1 40 ohm |
<!-- register map: end -->

### Beyond the specification: read training, per-bit deskew and retraining

The sequencer trains each DQ's read sampling point from its own decisions, as a memory PHY's read
training does, where the lanes' codes are otherwise the model's choice (`model/choose.py`). After the
trims (CTRL rd_train = 1, its reset value), all eight DQ lanes are scanned at once, each on its own DQS
delay code (per-bit deskew): a coarse scan of every second delay code, the Vref scan at the coarse
window's centre, and a fine scan of each window edge at the trained Vref; a code passes when the
lane's PRBS checker, after its hunt, counts no error in 32 words (512 bits; half the codes at a BER of
about 1.1e-3 pass); the widest window is kept, the earlier of two about a UI apart, a lone failing
code of the Vref and fine scans is bridged (not in the coarse scan, whose windows may lie a coarse step
apart), and the centre is written into the selected bank. RDSTAT and RDWID give each lane's
windows; errors 12 and 13 say that a lane had no delay or Vref window (no code is then written), 14 a
time-out, 15 an RX status that stopped during the training. `docs/design.md`, "The read training", and
the header of `rtl/seq.sv` argue every number but the Vref waits: the Vref DAC's node, behind the
transmission-gate tree of its code, settles far more slowly than its ladder's resistance with the 2 pF
decap would, and the waits before each Vref code (RD_VSETTLE, RD_VJUMP) do not settle it, so on
transistors the Vref and fine scans would take their codes before the node has settled.

The logic bench closes it around the model's plant at every corner (`tests/cases/logic_plant/rd_tables.txt`,
generated by `scripts/rd_plant_tables.py` from the model bench's runs: each code's decision instants
and the eye's error rate over a UI and the Vref codes), 19 cases, with lane skews over +-0.25 UI at
every corner (the logic bench on a clean clone of 70b502e):

| figure | value | row |
|---|---|---|
| training from reset with the read training | 23.47 us (23,465 clocks; the read training 10,822) | read_training_time, max 25 us |
| deskew centred at every corner | +-0.25 UI | read_training_deskew, min 0.25 UI |
| trained instant from the plant's widest-eye instant | 5.3 ps (ss; 1.12 / 5.3 / 1.82 at zero skew) | read_training_instant, max 2 ps: **unmet** |
| trained Vref from the plant's widest-eye level | 5.05 mV | read_training_level, max 4.4 mV: **unmet** |
| codes over a code from the window's centre | 0 | read_training_centre, max 0 |

At ss the two slicers' instants at one delay code lie 3.8 to 4.3 ps apart, so no code is within 2 ps of
the widest-eye instant for both; two attempts are in
[read_training_instant, read_training_level](docs/attempts/read_training.md). The DQS delay line spans
127 to 128 / 208 to 210 / 79 to 80 ps at tt / ss / ff (mean step 2.02 / 3.31 / 1.26 ps; ck_r steps back 0.8 to 1.4 ps at
the carry from code 31 to 32, so nothing assumes a monotonic code); after training the strobe moves
-4.05 / -4.97 / -1.92 ps per 1 % of supply and +2.64 / +1.35 / +1.95 ps per 10 C at the lanes' codes,
with nothing matching it on the DQ side. The rule: retrain every DQ of the byte once the supply has
moved 1 % or the temperature 10 C since the last training (10.8 us each time); it keeps 3.32 ps at the
worst corner, ss on the long channel ([Read retraining](docs/retraining.md), `make dqs_drift`,
`docs/recorded/dqs_drift.csv`). The search replayed on the transistor receive side, a run at each
code pair it asks (the read lane: the lane's receive side driven by DRAM-side sources; `make
read_lane CORNER=C`, then `make read_lane_rtl`, which runs the sequencer RTL on the run's outcomes;
[the read lane](docs/read_lane.md)) has no figure yet: its first runs at tt and ss are void, and the
three corners' runs are still to be made (`signoff/pending`, read_training_transistor); the judge
alone runs with `signoff sim signoff/modes.toml read_lane_judge --corner C --at wire_ff=0.15`.

The lane in the modes a user asks for next, as make targets beyond CI (`make lane_modes`,
`signoff/modes.toml`; [the lane's modes](docs/modes.md), `docs/recorded/modes.csv`): PRBS15 and PRBS31
on the long channel, the 40 ohm ODT on the short channel (trained and chosen at 40 ohm) and the best
pre-cursor setting on the long channel each read 0 errors in 256 bits at tt, ss and ff (clean clones of
f5a30a2 for the PRBS runs, ee17c55 for the others). Eyes at tt /
ss / ff: PRBS15 111.6 / 96.9 / 111.8 mV, PRBS31 115.3 / 96.0 / 114.8 mV (the PRBS7 lanes 123.3 /
110.2 / 126.1); 40 ohm ODT 239.6 / 216.9 / 258.7 mV at 0.868 / 0.790 / 0.973 pJ/bit (60 ohm: 284.0 /
265.8 / 290.3 mV, 0.807 / 0.740 / 0.903); with a pre tap (1, 1, 2 dB) 100.8 / 95.1 / 99.4 mV: the
model shows no margin for a pre-cursor tap on the long channel (its widest eye at every corner is
without one), and the lane agrees.

### The logic through the kit's stock OpenROAD flow (flow/, `make flow`)

`flow/flow.tcl` is the configuration's flow bench (`[[bench]] flow`, `no_corners`): it runs the stock
flow (asap7) on rtl/ with `flow/config.mk` and `flow/byte_top.sdc` on half the machine's cores, 1 to 4
(`flow_cores`; BYTEPOD_FLOW_CORES sets them), counts the router's DRC markers, the antenna nets and
the routed block's slew, capacitance and fanout violations at both corners into `violations`, and times
the routed block with its parasitics at slow and at fast, each alone; a failed flow or an unread report
gives no figure. The SDC (ps and fF): the four clocks clk2, clk1, ck2_rx and ck1_rx; the crossings
between the RX clocks and the byte's bounded and freed of hold only into the synchronisers' own first
stages and u_rx_stat's dout (any other path between the two families is timed as the clocks give); the
shared ALU's multicycle path and the two-cycle TX path; the register bus, the user words and the RX
status against clk1 as it arrives at the clk1 port and rx_word against ck1_rx at the ck1_rx port
(`-reference_pin`, once the tree is built), the other ports from the tree's mean clock arrival; a 5 %
derate. The flow runs in two makes with a gate between them: after the tree and its repair
(`flow/post_cts.tcl`: setup on the worst endpoint, then hold 20 ps past zero, allowed to spend setup
slack), the bench times the tree's block at slow and at fast, each alone; where hold is below zero
there (no later step repairs hold), it stops, prints the slack it has and a line saying so, and no
violations figure. The detailed router takes the access points of global routing (no second pin
access); every port that switches is buffered, the static settings' outputs (slice enables and codes,
changed only at training) are not. The floorplan is a core at 40 % with a density of 0.50, and slew
and capacitance are repaired 20 % past their limits after placement, since nothing repairs them after
routing. Measured (attempt 9 of the flow's attempts, `signoff sim signoff/bytepodslice.toml flow
--corner tt` on a clean clone of 8856ac0, 4 threads of this machine's 8, beside other runs): the
logic 32,522 cells after the flow (23,182 by yosys alone, flattened, ASAP7 SS RVT, on e3a835a's RTL:
5,009 flip-flops; 27,864 on 9de4558's); 0 violations; setup -0.0417 ns at slow (+0.1531 at fast);
hold +0.0528 ns at slow and +0.0135 at fast; the flow 15.7 minutes and 49.9 CPU-minutes, of which the
makes to the tree and the gate 2.7 minutes and 4.4 CPU-minutes (attempt 7, the RTL of 9de4558: 34,988
cells, setup -0.7675 ns, 22.2 minutes and 63.9 CPU-minutes; the review's `make flow` on 9de4558 at 8
threads: 102.7 CPU-minutes). A picture of attempt 6's routed block (its GDS through `flow/layout_png.py`) is
`docs/img/flow_routed.png`. `make lvs` of the stock flow fails as installed on this kit: it is not run,
and no LVS of the routed logic is claimed.

## Datasheet

[bytepodslice: datasheet](docs/datasheet.md): pins, supplies, modes, the register map, every row's
figure over corners with its limit, run and source (model, schematic, RTL or layout flow; none from an
extracted layout), generated from a whole sign-off run's report (CI 0db5ba4, the `.ci/run` of 0db5ba4 on a clean clone: SIGNOFF OPEN in 67.1 minutes, every figure of the specification's rows equal to CI 504d6e7's but logic_cases), with the recorded runs beyond CI (`docs/recorded/`):

    .venv/bin/python scripts/datasheet.py build/signoff/bytepodslice/report.json --run "LABEL" --out docs/datasheet.md

## Layout of the repository

`cells/` the transistor leaf cells (xschem), `spice/` the hand-written levels above them, `channels/`
the generated channels; `benches/` the leaf and level decks and the command benches; `rtl/` the logic,
`logic/` its trainer and runners under Verilator, `tb/` its cocotb cases; `model/` the channels, block
runs, statistical eye and choice; `flow/` the OpenROAD flow; `signoff/` the configuration, the locked
limits' copy and `pending`; `scripts/` the generators; `tests/` pytest (inputs in `tests/cases/`,
planted faults in `tests/faults/`); `docs/` the design notes, datasheet, failures, attempts, history.
