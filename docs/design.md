# bytepodslice: design conventions

The rules every cell, bench and script of the slice keeps. The specification and the port lists of
"bytepodslice: blocks and ports" are the contract; this page fixes what they leave open. The sections
after "Benches" say how each bench measures, how the model is built and how the lane trains its codes;
the figures of earlier runs that they once carried are in "bytepodslice: figures of earlier runs".

## Signalling
- Pseudo-open-drain: the receiver terminates to VDDQ through ZQ-coded ODT; the driver pulls up and
  down through resistor-plus-FinFET legs. VDD = VDDQ = 0.7 V nominal, 0.665 V at ss, 0.735 V at ff
  (the header's `{vdd}` sets both).
- Driver: 40 ohm (the 40 ohm setting) for DQ and DQS. ODT: 60 ohm to VDDQ. With an ideal channel the
  pad swings from 0.7 V down to 0.7 * 40 / 100 = 0.28 V; the receive eye is centred near 0.49 V, which
  the Vref DAC must reach with margin on both sides (`vref_dac` gives its range and step).
- UI = 62.5 ps (16 Gb/s). ck8 (8 GHz, 125 ps) clocks the last 2:1 mux; ck4 and ck2 the stages before.

## Driver coding (hybrid, from the 7-bit ZQ code C)
- 31 full, one half and one quarter slice on each side; side code bit 0 drives the quarter slice,
  bit 1 the half, bit 2 one full slice (binary), bits 3..17 two full slices each (thermometer of C >> 3).
  Enabled units = C / 4 (0 .. 31.75).
- A full leg (pull-up or pull-down) is about 800 ohm at tt with the pad at VDDQ/2, so that C = 80
  (20 units) gives 40 ohm at tt with room for the ss and ff corners inside 0 .. 127; a half leg is
  twice and a quarter leg four times that resistance. About three quarters of a leg's resistance is the
  resistor (linearity), one quarter the FinFET.
- ODT legs are the pull-up leg's copy, coded the same way (60 ohm = two thirds of the 40 ohm units).
- FFE: a pre-driver (one a code bit) gives its slice group main-cursor data, or the inverted
  pre- or post-cursor data (`sel_pre`, `sel_post`); the share of units on a tap sets the tap weight,
  so the impedance stays that of the enabled units whatever the data.

## Cells and nets
- One transistor leaf a file, `cells/NAME.sch`, on the project's symbols `cells/asap7/{nfet,pfet,res,cap}.sym`;
  the build netlists each to `build/xschem/NAME.spice` (`make cells`). A parameter default is declared
  in the schematic's K block, `K {template="size=4"}`, and the build adds it to the `.subckt` line.
- Devices: `nmos_rvt`/`pmos_rvt` (lvt or slvt only where a cell's text gives the reason), `l=20n`,
  sized by `nfin` and `m`.
- Wire load: every internal net of a leaf and every output it drives carries `{wire_ff*cap_scale*1f}`
  to `vss` (the cap symbol's default). Inputs are loaded by their driver's output cap. The hand-written
  levels above the leaves (`spice/*.sp`) hold no devices: only leaf instances and, where a net is
  made at that level, its wire cap.
- The kit has FinFET models only: no resistor or capacitor device. A leaf's resistors and capacitors
  are SPICE R and C elements, `{R*res_scale}` and `{C*cap_scale}`, scaled by the corner; the channels
  are outside the IP and do not scale.
- Only the kit's FinFETs and those R and C elements stand in a leaf: no B, E, F, G, H, S, W or A
  element and no behavioural model.

## Benches
- A leaf's bench is a plain ngspice deck `benches/NAME_tb.sp`, run as `signoff sim signoff/bytepodslice.toml NAME --corner tt`;
  it prints each figure as `name = number`. Inputs come from PWL or pulse sources behind kit standard
  cells (`BUFx4_ASAP7_75t_R` and the like, port order `VSS VDD A Y` as the kit's SPICE gives it),
  never straight from an ideal source, and each block is loaded by its real next stage.
- Supplies are ideal sources on `vdd` and `vddq` (the chip's supply, outside the IP).
- One ngspice thread a run; fixed seeds; a bench's length is set in bits or steps.
- Transients start from zero (`uic`, with `.ic` where a state or a slow node needs it): the kit's
  extracted standard cells make the operating point fail. A deck with static kit cells sets
  `.option abstol=1e-11` (10 pA), without which the step collapses to about 1 fs once those cells sit
  still ("Design failures met on the way"); the lane also uses KLU.

## The lane's measures

Which instant each eye figure is at. The lane's eye (rows eye_height, eye_height_wire2x and the stretch row), the model's eye at the lane's pattern (row model_agreement) and the DQS delay code that the model chooses are all at the slicers' decision instants: each strobe's 50 % crossing (ck_r or ck_f rising through VDD/2 at the slicer's clock pin) plus the slicer's aperture delay, the instant after that crossing at which an input step moved across the clock edge flips the StrongARM's decision (`benches/aperture.py`: a 40 mV step, rising and falling, its crossing read at the receiver's pad ahead of the calibration switch, bisected to 0.2 ps; the mean of the two). Each training measures it at its own corner and load beside its other runs (`benches/lanetrain.py`), and the slicer bench prints it (`aperture_ps`). The lane also prints its eye at the crossings themselves (`eye_crossing_mv`, a reference). The model's statistical eye width and height (rows eye_width_long, eye_width_short) are the eye's own opening, not at a strobe. The aperture bench clocks the slicer through a copy of the DQS path's end (the last three dly_cell of each of its four rails with their dqs_xc, strobe_xor and its twin, and each strobe's route and loads as ck_r and ck_f have them), so that its clock rises at the slicer as the lane's strobe does: 27.3 ps from 20 to 80 % at ss with doubled wire loads (the slicer bench in the .ci/run of 2df9bc3 on a clean clone), against 27.1 to 27.3 ps for ck_r at each delay code in the model bench's timing run there (`signoff sim signoff/bytepodslice.toml model --corner ss --at wire_ff=0.30` on a clean clone of d00dd6b).

The eye is the least slicer input (pad - Vref: the pad is the receiver's input, which rx_dq's calibration
switch passes to the slicers' inp a few ps later, inp carrying the slicers' own kickback at their clock
edges; the aperture delay is read from the pad's crossing, so the switch's delay is in the decision
instant) at the decision instant of a one minus the greatest at
the decision instant of a zero, over the 256 compared bits, each at a decision of its own (the lane
fails its run when a strobe is dropped or added: `lanemeas.strobe_eye`); a decision instant is a
rising crossing of ck_r or ck_f through VDD/2 at the slicer's clock pin plus the aperture delay the
run's training measured (`benches/lane.py` decision_instants). The widest eye is `benches/eye_scan.py`
on the run's eye.npz in 1 ps steps over +-40 ps, both slicers' instants moved together, as one delay
code would move them. The energy is the charge from vdd and vddq (TX tree and driver, RX with ODT,
Vref DAC, slicers and demux, both DQS driver copies with their clock stage, their ODT and the DQS
path) over the compared bits, times the supply; the lane prints each block's share from its own
supply source (one a block in the deck), and the datasheet gives them.

## Wire loads

Every net carries one unit wire load, `wire_ff`: a leaf cell carries it on each of its
outputs and internal nets, and a level adds one only on a net that no leaf drives
(`tests/test_wire_loads.py` fails on a net with two). Nets long by construction carry a load from
their estimated length on top, at 0.2 fF/um (an assumption: the kit's documents give widths and
pitches, not capacitance), scaled with `wire_ff`, so the doubled-load runs double them too:

| net | level | length | load at 0.15 fF |
|---|---|---|---|
| each cursor (dpre, dm, dpost): stub, trunk, three branches | spice/tx_drv.sp | 5 + 33 + 3 x 16.5 um | 1.0 + 6.6 + 3 x 3.3 fF |
| the pad row (33 slices at a 1.5 um pitch) | spice/tx_drv.sp | 49.5 um | 9.9 fF (a unit in each slice, the rest here) |
| gp / gn of a two-slice group (groups 3..17) | spice/tx_drv.sp | 3 um | 0.6 fF (the pre-driver's unit and 0.45 fF here) |
| gp / gn of a one-slice group (0..2) | spice/tx_drv.sp | 1.5 um | 0.3 fF |
| ck_r, ck_f from the XOR gates to the DQ bit's slicers and demux | spice/dqs_path.sp | 10 um | 2.0 fF |

The ck8 spine is not in this slice: ck8, ck4 and ck2 come from the byte's clock tree, which the
lane's 100 ohm bench sources stand in for at each block's clock pins; no route load is estimated on
them.

## Channels: coupling and checks

Coupling. Each line is coupled to each neighbour with k_L = L_m / L_0 = 0.08 and k_C = C_m / C_t =
0.08, C_t = C_g + 2 C_m being the line's whole self capacitance: the specification's "0.08
capacitive and inductive coupling" read as the field's crosstalk coefficients are normalised, to the
self terms of the lines' matrices (k_C = C_12 / sqrt(C_11 C_22); Hall and Heck, "Advanced Signal
Integrity for High-Speed Digital Designs", and Bogatin, "Signal and Power Integrity - Simplified",
each in its chapter on crosstalk). Near-end crosstalk goes with (k_C + k_L) / 4 and far-end with
(k_C - k_L) / 2, so with k_C = k_L both channels are homogeneous lines, as the striplines their notes
describe are, and their far-end crosstalk is the small residue of the loss and the pads. Until commit
9908439 the model set C_m = 0.08 C_g (k_C = 0.069, k_C - k_L = -0.011): chan_long's FEXT was -19.9
dB at 8 GHz, a microstrip's, and that alone kept eye_width_long unmet at every corner
("Design failures met on the way", section "Channels (model/channel.py)"; "eye_width_long: the long channel's eye width at 1e-12, with both neighbours' crosstalk", attempt 6).

From the generator's own analysis (the headers of `channels/*.sp`; `make channels` writes them to
`build/channels`, and signoff's `rebuilt` check fails unless the committed copies equal those);
`tests/test_channel.py` holds each generated ladder to it in ngspice (`.ac` through loss within 0.5 dB,
section impedance 40 ohm within 5 % over 1 to 8 GHz, the transient pulse against an FFT of S21 within
5 % of the main cursor, near-end crosstalk present with its sign and the far-end crosstalk under a
third of it, both within 10 % of the analytic model; the far-end crosstalk's sign against k_C - k_L
on the analytic model). Long-channel cursors of a 62.5 ps pulse with 15 ps edges
(`.venv/bin/python model/channel.py --report` at commit 9908439): pre 0.050, main 0.531, post 0.143
and 0.059.

![channel loss](img/channel_loss.png)

## The statistical model (model/, bench `model`)

The model is fed at each corner by three transistor runs of that corner (`model/blocks.py`, through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, merged as the lane's deck is, on the lane's codes):

- `data_long`, `data_short`: tx_drv driven on each cursor input by the serializer's last-stage cell
  (ser_mux2 mo=5 nt=5 ntp=8, its select held, fed by a kit BUFx4 from a 12 ps PWL edge), through
  the channel into rx_dq with its ODT, Vref DAC and both slicers as the load (their clocks held low),
  the neighbours driven behind 40 ohm and terminated in 60 ohm as in the lane. Events, each given
  5 ns on the long channel and 2 ns on the short: a rising and a falling step of dm, the same of
  dpost (dpre held low: no slice group carries the pre tap on these codes, and a chosen pre tap is
  the dpost path's steps at the dpre input's timing), and a fast (2 ps) source step of each neighbour, read at the
  victim's slicer input and at the neighbour's own near end; the victim's launched pad edges of dm
  and dpost are read at pad_tx. Each response is read from its own input's 50 % crossing, and a
  run whose pad moved more than 1.5 mV in the 200 ps before an event is void.
- `timing`: the lane's own stimulus and clocks into the real ser8to1 (loaded by tx_drv's cursor
  buffers) and the lane's whole DQS path (clock stage, both driver copies, the channel pair: the
  long channel's in the model bench, the lane's own channel in a lane run,
  both ODTs, dqs_path, the slicers and rx_demux as the strobes' load, the DQS aggressor running),
  with the delay code stepped through 0, 15, 31, 47 and 63 (0.6 ns each, read over the second
  half). It gives the bit timing on dm, dpre and dpost in the lane's frame (bit k starts on dm at
  t0 + k UI plus an offset by parity and direction) and each code's ck_r and ck_f phase; a code
  between two measured ones is read by linear interpolation, and a code whose window lost a strobe
  is not offered.

`model/stateye.py` adds one measured edge response per bit change (the rising step where the bit
goes 0 to 1, the falling step where it goes 1 to 0, through each cursor path at its own time), which
keeps the POD driver's unequal rising and falling edges; the statistical eye is a Markov chain on
the latest bit (exact for random data, in pulse form so the far bits are small terms; those below
0.25 mV join the noise as a Gaussian), with each neighbour's coupling pulse convolved in, 2 mV rms
noise through Q, 0.6 ps rms jitter convolved along the bathtub, and the eye width where the BER
estimate is at most 1e-12. `model/choose.py` picks the pre and post taps (0..6 dB each, the widest
eye with both neighbours' crosstalk; each setting mapped to slice enables by the ALU itself,
`rtl/alu.sv` under Verilator), the Vref code at the eye's vertical centre and the DQS delay code that
puts both strobes nearest its centre in time; each lane run makes the same choice on its own block
runs and writes it through the channel's register ("Trained codes"). Checks
printed by the bench: the dm path's pulse against an FFT of the channel's S21 driven by the
driver's measured edge (`pulse_fft_err_*`: the bench fails beyond 0.08 of the swing), the chain's worst
case against the same patterns summed as waveforms, its least level and its mean (the run fails
when they disagree). Known-answer tests: `tests/test_model.py`.

The neighbours. The specification's channels are coupled to two neighbours, and the rows' eye widths are the eye with
both neighbours' crosstalk. The neighbours are the byte's other DQ bits, which leave the same TX on
the same clocks, so the model launches each as the victim is launched (`model/xtalk.py`): its source
puts the victim's own measured pad edge of each cursor path on the neighbour's near end (the source
solved by least squares against the near end's step response), with the victim's tap, at the
victim's pad timing plus a skew; its far-end coupling is the measured source step's response
convolved with that source. The byte's bit-to-bit skew budget is +-10 ps at the receiver (+-0.16 UI):
the ISSCC paper "An 8GB/s Quad-Skew-Cancelling Parallel Transceiver in 90nm CMOS for High-Speed DRAM
Interface" (its Figure 7.4.1 and the measurements of its TX quad-deskew) takes +-10 ps as a typical
skew of a parallel DRAM transmitter's clock phases and measured -20 to +15 ps before its deskew; this
byte has no per-bit deskew and its bits leave one clock tree. The bench scans the neighbours' common
skew over a whole UI and prints the scan; each row's figure is the worst over every pair of the two
neighbours' skews within the budget, and the tap (pre and post, through the ALU's own mapping),
Vref and the DQS delay code are chosen on that eye (`model/choose.py`).

## ZQ calibration, the ALU and the driver after ZQ (schematic)

ZQ (`spice/zq.sp`): a binary replica of the driver's code, one `zq_leg` group a code bit, each the
driver's group of the same size at six times its resistance (resistors 6 x, FinFETs a sixth of the
fins, rounded), so that the code whose pull-up replica meets the external 240 ohm gives the driver 40
ohm; the pull-down replica is matched on an internal node against a copy of the pull-up replica at
that code. The level's code pins are byte_top's ports of their names: `zq_code0..6`, the code under
test, drive the pad replica's pull-up and the node's pull-down, and `pu_code0..6`, the last good
pull-up code (the pull-up just found while the pull-down search runs), the copy's pull-up on gate lines
of its own; these pins replace the zq row's pu_code0..6 and pd_code0..6 of "bytepodslice: blocks and
ports", whose one set of pull-up lines for the pad and the copy could not take the code under test and
the copy's code at once. `zq_mux` makes the VDDQ/2 reference (a resistor divider) and selects the pad or the
internal node on a `zq_sel` port, a port added to the zq row of "bytepodslice: blocks and ports" (section "SPICE above them") because the sequencer reads the
comparator at code 0 of each search (a select decoded from the codes would read the wrong node
there); `zq_swap` (four transmission gates) passes the compared node and the reference to the
comparator straight or exchanged, on a `zq_swap` port added to the same row: the sequencer runs each
ZQ search twice, the second time exchanged with its decision inverted, and keeps the mean of the two
codes, which cancels the comparator's offset (with the byte's fixed-seed mismatch about -11 mV, five
codes of the pull-up search; "Design failures met on the way"); `zq_cmp` is a PMOS-input StrongARM with a NAND
set-reset latch. The ALU (`rtl/alu.sv`, run by
`logic/alu_run.py`) fills the post-tap steps with the binary groups so that every setting 0..6 dB is
within 0.43 dB on both sides and the enabled units within 8.5 % of each code, over every code pair from
40 to 127 with the other side within 5 codes (`tests/test_alu.py`, the RTL against a Python statement
of its rule). Its structure (`rtl/alu.sv`'s header): a run is still 26 steps of ALU_MC clocks, 1 + 26 ALU_MC
clocks from start to done, so the sequencer and its multicycle constraint are as they were; inside, one
pre datapath serves both sides (the pull-up side in the first step, the pull-down side in the second),
one 12 x 7-bit multiplier gives the post targets and both sides' weighted costs, and the one side
evaluator works in unsigned magnitudes with each candidate pair's known signs. Size and depth, each
from a clean clone of commit 802cf07 against one of 9de4558 with the same commands: yosys 0.69
(read_slang, synth -flatten, dfflibmap and abc -D 1000 on the ASAP7 RVT SS NLDM libraries SEQ, SIMPLE,
INVBUF, AO and OA; stat) gives the alu alone 3,557 cells, 298 of them flip-flops, against 4,763 (309),
and byte_top 26,772 cells (5,042 flip-flops) against 27,864 (5,053); OpenSTA (`openroad -no_init`, the
SS libraries, an ideal 1 GHz clock, 5 % derate, the alu's 5-clock multicycle, no buffering) on the alu
alone reads the longest multicycle path 3.17 ns, 40 gates (the pull-up side's pre datapath into
r_tq_pu), against 3.38 ns, 48 gates (ph through the side evaluator into the side registers); the
longest one-clock path is 7 gates from the step counter in both, its delay that of the tick's
unbuffered fan-out. `signoff sim signoff/bytepodslice.toml logic --corner tt` on both clones printed the
same figures (failures 0, 52 cases, train_rd_us 23.401, rd_train_clocks 10,758; the rows
read_training_instant, 5.3 ps, and read_training_level, 5.71 mV, missed in both), in 144.9 CPU-seconds at
802cf07 and 149.6 at 9de4558. The driver bench (`benches/driver_bench.py`) measures the replica and the byte's ZQ comparator offset
on transistors, runs the logic's ZQ search on them (`logic/run.py` train), takes the ALU's enables and
measures tx_drv. The zq_loop bench (`benches/zq_loop.py`, the cocotb case `tb/test_zq_loop.py`) joins the
sequencer's ports to the level's pins as the byte wires them: byte_top under Verilator from reset and a
start through its registers, each pin of the zq subcircuit on the byte_top port of its name (a pin
`nameI` on bit I of the bus `name`; the supplies, the pad with the board's 240 ohm and the comparator's
clock are the bench's), and every set of the level's input levels that holds four clocks decided by one
transistor run of the whole level (replica, reference, select, swap and the byte's comparator with its
fixed-seed mismatch); its rows hold the pins all connected, the training out of its ZQ phases without
error, and the ZQ register's codes within one code of the level's own replica table at the corner.

## The logic's trainer, bench and latencies

**The trainer** `logic/run.py`: `train(plant)` runs `seq` with its `alu` (Verilator, built once into
`build/logic/train/`) around a plant given as tables (the ZQ replicas' resistance at each code, the
reference and the comparator's offset, each slicer's offset at each trim) and returns the codes, the
trims, the status and the clocks each phase took (`tests/test_logic_run.py`: known answers, the
unreachable references, a trim beyond range, refused plants). The benches of the driver, the slicer,
the model and the lane take their codes from it.

**The logic bench** (`benches/logic_bench.py`, bench `logic`) runs its cocotb cases on Verilator (their count is the logic_cases figure), each
recording its checks (`tb/`): the sequencer at the plant of each corner (`tb/plant.py`: the replica
tables of the zq bench's runs on transistors at tt, ss and ff, recorded in
`tests/cases/logic_plant/zq_tables.txt` by `scripts/zq_plant_tables.py`, whose first lines name the run;
a comparator offset of up to 4 mV, a settling lag of 12 clocks; slicer offsets up to +-75 mV with the
trim's uneven steps, both polarities), where each code and trim must be the one the search rule gives on
that table and every enable word the ALU's rule's (`logic/alu_model.py`), compared exactly; a 20 ohm and
a 50 kohm reference (errors 1 and 2, codes kept safe), a reference 1 % beyond the replica's strongest
code (error 1) and one between its two strongest codes (found), a pull-down that cannot match (error 3),
an offset beyond the trim (error 8), 1 mV rms of noise on each comparator sample (results within one
step), the byte's ZQ comparator offset of -11 mV on the tt plant (both codes within one code of the
answer without offset, where one pass alone is five codes off), the watchdog of the build as shipped
(each phase's settle counter held at 0: that phase's time-out error, 5, 6, 7, 10 or 11, at its watchdog,
the codes before it kept) and of a build with a 600-clock time-out (error 5); PRBS7, 15 and 31 against
their recurrences and the lane's prbs7, lock, planted errors counted once each; the serializer's order
and latency; the deserializer's alignment and latency at each of the 16 word offsets, twice each; the
byte's registers, a training through them with eight lanes of slicers, PRBS7 through the eight lanes
with a different bit offset each and errors planted in one lane. The reset test (`benches/reset_test.py`,
bench `reset`) runs byte_top in Icarus and reads each of its output bits in reset and 99 ns after it.

The latencies: from a word launched on the word clock to its first half on d is one 2 GHz cycle (half a
word clock, counted as 1). RX: the RX words are on a word clock of their own, ck1_rx (ck2_rx divided by
two, given out beside rx_word), so no crossing stands between des8to16 and rx_word. rx_latency_words runs
from the ck2_rx edge that launches the b word completing a word at des8to16's input to the ck2_rx edge
at which rx_word takes the word, as TX is timed from the load, the worst over the 8 lanes, the bit
offsets and ck2_rx at eight static phases over the word with a bounded drift of +-250 ps (a read strobe
returned from the DRAM is mesochronous with the controller's clock: a bounded phase drift, no frequency
offset); rx_latency_first_ps, printed beside it, runs from the b word that holds the word's first bit.
Training from reset: the model bench's
train_us (stretch row training_time, at most 25 us) is the whole byte's, 8 DQ lanes and DQS, in us at
the 1 GHz word clock: `logic/run.py` byte_train_cycles runs the sequencer as `rtl/byte_top.sv` builds it
(LANES = 8 slicer pairs, NCH = 9 channels of enables) around the lane's plant, every lane's slicers
answering from the lane's tables, and counts its clocks from the start edge after reset (the sequencer
leaves reset idle; the register write that starts it is the host's) to the end of the last trim. By the
counts of `rtl/seq.sv` a ZQ decision is 144 clocks (128 to settle, 15 votes, one to decide) and a trim
decision 48 (its own 32-clock settle); a decision inside a search's interval takes one clock more (the
next probe is set a clock after the decision). The byte takes 36 ZQ decisions (9 in each of the two
passes, straight and swapped, of the pull-up and of the pull-down search), the ALU step (the shared ALU
over the 9 channels, 132 clocks each at ALU_MC = 5), and 8 lanes of 16 trim decisions (8 for each
slicer, the most a trim takes), with the start edge 12,643 clocks, 12.6 us; one lane 6,127 clocks
(printed beside it as train_us_lane). Those counts are the known answers of `tests/test_logic_run.py`
(test_byte_training_cycles).

**The read training** (`rtl/seq.sv` phases 6 and 7, after the trims, when CTRL rd_train is 1 at the
start), in three scans against each DQ lane's own PRBS checker (a step: a checker restart, RD_SETTLE =
32 clocks, a take of each lane's lock and count through the RX status crossing, RD_WORDS = 32 words, a
second take; a pass is locked at both and no error between): every second DQS delay code (32 steps) at
the register's Vref, each lane keeping its widest pass run (within RD_TIE = 2 codes the earlier); every
Vref code at that window's centre; then each coarse edge again at every code from 2 inside to 6 outside
at the trained Vref, which gives the window's edges at full resolution at the eye's level and the
trained delay as their centre (a window whose fine edges reach one end of the range alone keeps its
coarse one, and stays flagged open). In the Vref and the fine scans a lone failing code between two
passing ones is bridged; the coarse scan bridges nothing, since at the trained level (where a
retraining's coarse scan runs) two windows of the delay line lie as little as two coarse steps apart at
ss (`docs/failures.md`, "The read training"). One update unit does the eight lanes' bookkeeping, lane
after lane in three register stages during the next step's settle wait, and every code under test comes
from a register, so no path from the state to the codes goes through the scans' adders. At the end the
trained pair of every lane goes into the selected bank in one clock and stays on the seq's outputs, and
the lanes go back to the bank's codes a clock later, both sides then equal; no code is written on a lane
without a window (errors 12, 13), on a time-out (14) or when the RX status crossing stalled during the
training (15: its last word, kept, would pass every code). The sequencer's text argues each number but
the Vref waits (below), and `docs/attempts/read_training.md` says where the distances come from and how
this rule compares with the ones before it. It adds 10,822 clocks to the byte's training: 23,465 clocks
from the start edge, 23.47 us at 1 GHz, 1.53 us under the stretch row's 25 us. That row's figure, the
model bench's train_us, is still the training without it (`logic/run.py` ties rd_en to 0: the lane
benches take the model's DQS and Vref codes, `model/choose.py`); the logic bench prints the training
with it as train_rd_us. The logic bench's `seq_rd` cases run the whole training on `tb/rdtrain.py`'s
plant (each bit of a lane in error at the BER of the model's eye,
`tests/cases/logic_plant/rd_tables.txt`, at its code's decision instant plus the lane's skew and at its
Vref code, the Vref DAC's node a first-order lag of its ladder's resistance with the 2 pF decap; the
checkers and the crossing modelled), at each corner with the lanes at zero skew and at skews over +-0.25
UI, at ss again at the Vref it trained, with the status frozen, with two runs one failing coarse step
apart and with a fine edge at the range's end; `byte_read_training` runs it through byte_top's registers
and real checkers. That lag is faster than the DAC as drawn, which reaches its decap through the
transmission-gate tree of its code and settles far more slowly: the scans' Vref waits (RD_VSETTLE after
a code step, RD_VJUMP after a jump) do not settle its node, so on transistors the Vref and fine scans
would take their codes before it has settled, which the plant's figures do not show; the lanes run on
the model's Vref codes. Each lane's result is checked exactly against the rule (`tb/rdtrain.py`
train_rule) on the outcomes its takes saw in the three scans, and each code within one code of a window
centre the plant's pass chances allow (a code at a window's edge, whose pass chance lies between 2.5 and
97.5 %, may go either way in one draw). The figures rd_dly_err_ps and rd_vref_err_mv (against the
plant's widest-eye instant and level) and rd_dly_vs_model_ps and rd_vref_vs_model_mv (against the
model's own choice) are the logic bench's. On a clean clone of 70b502e, `signoff sim
signoff/bytepodslice.toml logic --corner tt`: failures 0 in 57 cases, 19 of them the read training's;
rd_dly_err_ps 5.3, rd_vref_err_mv 5.05, rd_dly_vs_model_ps 5.09, rd_vref_vs_model_mv 9.26, train_rd_us
23.465, rd_train_clocks 10,822, deskew_budget_ui 0.25 (the lanes at -0.25 to +0.25 UI in seven steps,
each centred on its own at every corner), rd_centre_miss 0; the reset bench on the same clone:
unknown_outputs 0 of 1258 output bits. The rule before, with a bridge in the coarse scan and an update a
lane (clean clones of 9a4acbd and 9ed8698; 9de4558 reads the same), read rd_dly_err_ps 5.3 (rd_ss; 1.12,
5.3 and 2.36 ps at zero skew at tt, ss and ff: at ss the two slicers' instants lie 4.2 ps apart in the
earliest window, so the plant's own best code there is 2.2 ps off, and a lane's code one code of 3 ps
further), rd_vref_err_mv 5.71, rd_vref_vs_model_mv 8.54, train_rd_us 23.401 in 52 cases; the one before
that (ab61777 and a05aa44) rd_dly_err_ps 5.8, rd_vref_err_mv 8.75, rd_centre_miss 4, train_rd_us 24.15.
The transistor target (within 2 ps of the widest eye's instant and 3 mV of its level) is not met on this
plant by any of them: `docs/attempts/read_training.md`.

The same RTL runs on a table of plain pass/fail outcomes, one for each (delay code, Vref code) pair, as
a receiver simulated at each pair would give them: `benches/rdlane_rtl.py IN.json OUT.json WORKDIR`
builds seq as the logic bench's `seq_rd` build does and runs `tb/test_rd_lane.py` on it. The eight lanes
read one `tb/rdtrain.py` OutcomeTable at skew 0 (a passing pair's bits all right, a failing pair's
all at BER 0.5, the Vref DAC's node read at its nearest code); lane 0 sees it as it is, and lanes 1..7
each fail a seventh of the fine scan's delay codes of their own, so that their fine edges and trained
delays differ while every pair they ask is one lane 0 asks. It writes the training's status, lane 0's
trained codes, widths and open flags, its codes and pass at each of the 32 + 64 + 18 takes, the pairs
asked that the table lacks (answered as fails), the rule (`tb/rdtrain.py` train_rule) on those passes
beside the write, and the same for every lane. `tests/test_rdlane_rtl.py` runs it in every pytest run
on a table that passes delay codes 20..40 at Vref codes 20..50, where the rule gives delay 30 (width
20) and Vref 35 (width 30) on lane 0, in 23,465 clocks, and checks every lane's write against the rule
on its own passes. It also runs the same table with the coarse scan's pair (20, 36) left out, which is
then named as unknown.

The logic `[[fault]]` (`tests/faults/logic_zq_one_pass.patch`) makes the pull-up search keep its first
pass's code and drop the swapped pass from the mean, so the comparator's offset is no longer
cancelled; on a patched copy the logic bench must fail with the case seq_tt_cmp_offset's pull-up code
(`signoff run` applies it in its faults check).

## The logic through the kit's stock OpenROAD flow (`make flow`)

`flow/flow.tcl` (`make flow`, into build/flow) runs the kit's stock OpenROAD flow
(`make -C $FLOW_HOME`, platform asap7) on every file of rtl/ (top byte_top) with `flow/config.mk` and
`flow/byte_top.sdc`, its work in `$SIGNOFF_DIR/orfs` (never inside the flow's own folder). Synthesis maps
at the slow corner (CORNER = WC); placement, the clock tree and routing carry the slow and fast Liberty
(CORNERS = slow fast). The floorplan is loose (40 % utilisation, a 2 um margin) for the block's 1,510
port bits and a quick route; no port buffers (one on the clk1 output made the tree builder skip the word
clock), placement by wire length and routability, no repair at the floorplan or after global routing.
The repair after the tree is `flow/post_cts.tcl`: the SDC read again with the tree built (propagated
clocks), setup repair on the worst endpoint for at most 60 passes, then hold repair to its end, 10 ps
past zero. The bench then counts the detailed router's DRC markers and the antenna nets
(check_antennas) and times the routed block with the flow's extracted parasitics at each corner alone
(`flow/sta_corner.tcl`, one corner's Liberty loaded at a time, as sign-off reads a divided clock), and
prints `violations` (markers plus antenna nets), `setup_slack_ns` and `hold_slack_ns` (the worse of the
slow and fast corners), each corner's slacks, the cell count and the flow's wall and CPU minutes. A
flow that fails, a report that is missing or a line it cannot read fails the bench with no figure.

The SDC (ps and fF; its header gives each reason) names the clocks and registers of the logic:
clk2 at 500 ps on its port; clk1 generated on the leaf buffer inside u_clk1_buf, clk2 divided by 2;
ck2_rx at 500 ps, asynchronous to clk2, and the RX word clock ck1_rx generated on u_ck1_rx_buf's leaf
buffer, ck2_rx divided by 2; between {ck2_rx, ck1_rx} and {clk2, clk1}, both ways, a maximum delay
(ignoring clock latency, less the clock uncertainty, which OpenSTA does not add to such a bound) and no
hold check: the only paths across are the status handshake's and the synchronisers' first stages;
the shared ALU's multicycle path of rtl/seq.sv's header (5 clocks setup, 4 hold); the TX words into
ser16to8's 128 flip-flops on a two-cycle path from clk1 (rtl/ser16to8.sv's header); rx_word's and the
comparisons' hold against ck1_rx on the ck2_rx edges where ck1_rx falls (rtl/des8to16.sv's header); a
5 % derate (0.95 early, 1.05 late); setup uncertainty of clock jitter plus skew before the tree and
less after it, hold uncertainty of the skew alone; every port's budget counted from the mean clock
arrival at its registers after the tree (`at_mean_arrival`), -min 0; the asynchronous inputs bounded by
a maximum delay with no hold check. Every port that switches in mission mode is buffered, the clock
outputs clk1 and ck1_rx left to the tree. `make lvs` of the stock flow
fails as installed on this kit: the bench does not run it, and no LVS of the routed block is claimed.

![The routed logic](img/flow_routed.png)

A picture of the routed block on the kit's layers:
`$PYTHON_EXE flow/layout_png.py $SIGNOFF_DIR/orfs/results/asap7/bytepodslice/base/6_final.gds flow.png
--label "RUN"` (a DEF with `--lyt` and the flow's klayout.lyt, whose LEF paths count from the DEF's
folder).

## The slicer's offset over fixed-seed mismatch runs (`slicer` bench)

`benches/slicer_bench.py` (rows offset_trimmed, offset_runs, mismatch_acts, offset_wire2x) makes 20
copies of the sa_slicer, each with a threshold offset drawn from 12 mV sigma on every matched device
(`benches/mismatch.py`, which lists them with their reasons: the input pair, both latch pairs, both
precharge pairs and the trim units of the two sides; a device line with m parallel copies draws
sigma / sqrt(m)), seeded by the seed number, the copy's tag and the device name. Each slicer sits as
in rx_dq: its pad behind 40 ohm with the 200 fF pad, its inn behind the Vref DAC's 8.4 kohm and 2 pF,
the receiver's offset-calibration switch (`cells/rx_cal.sch`) between them and its inp, rx_dq's other
slicer (no mismatch, trim 0, on the complementary clock) on the same inputs; it is clocked from a pulse
source through 100 ohm and a dly_cell of the strobe chain of its own, and drives two demux latch
inputs. Its offset (the pad's level less inn at which q turns to 1, after a decision 0, in mission:
the switch passes the pad) is found by a bisection on the input level, all slicers of a pass side by
side in one ngspice run (alterparam, alter, tran; the decision under test at the second clock edge).
The bench measures the transfer of a slicer without mismatch at 13 codes and every seed's raw offset;
the model of a seed is its raw offset plus that transfer. The trim is the sequencer's search
(`logic/run.py` `train`, the sequencer RTL, no noise) on each pair of seeds, made through the
calibration path: every trim the search visits is decided on transistors with the switch in
calibration (the slicer's inp held at its inn's level, as rx_dq holds it while trim_cal is 1), each
decision the majority of three clock edges, the searches' new trims side by side in decks of 40
slicers; the search runs again on tables that carry those decisions' signs (the model elsewhere)
until a round visits no trim it has not decided on transistors, so its last run read transistor
decisions alone. The offset after trim is each seed's mission offset at that trim, measured on
transistors.

**The offset trim as the byte wires it** (`benches/trim_loop.py`, the cocotb case
`tb/test_trim_loop.py`, rows trim_loop_lines and trim_loop_error): byte_top under Verilator from reset
and a start through its registers, closed around every DQ lane's receiver on transistors. Each logic
pin of rx_dq takes its lane's share of the byte_top port of its name (a pin `nameI` of a family of W
pins bit W l + I of the bus `name`; a one-bit pin bit l of a port of eight bits, or the whole of a
one-bit port, as trim_cal, which the lanes share); the pad, the strobe pair and the supplies are the
bench's. Each lane's receiver is rx_dq as drawn with its slicers the lane's fixed-seed mismatched
copies (lane 0 the lane bench's draws), the pad as an idle far end leaves it (200 fF of pad and ESD and
the receiver's ODT alone), the strobe pair toggling at 8 GHz through kit buffers, and every set of a
lane's pin levels that holds four clocks is decided by one ngspice run of that lane (q_r and q_f, each
the majority of three clock edges). The ZQ searches answer from the corner's recorded replica tables
(`tb/plant.py`): an idle pad sits at VDDQ whatever the ODT's code, and the zq_loop bench closes ZQ on
transistors. Its rows hold every trim line between a byte_top port and a pin of its name, and the
training at its end with no error: a slicer that decides alike at both ends of its trim (errors 8 and
9) fails it.

## Trained codes

Each lane and lane_short run trains every code at its corner before it
writes the deck (`benches/lanetrain.py`, `benches/lane.py`), at its own wire load: with every wire load
doubled it trains every code at that load, its block runs made at that load; the model bench trains its
ZQ codes and trims as the lane does before its block runs:

- ZQ: the zq level's replica resistance against code on transistors (`benches/zq_bench.py`), the
  offset of the byte's ZQ comparator, which carries the byte's fixed-seed mismatch (12 mV sigma on
  its input pair, both latch pairs and the reset devices, tag z: `zq_bench.cmp_offset`, a 482 ns ramp
  of +-30 mV in 0.25 mV steps a clock at the level's sources and loads), and the sequencer RTL's
  pull-up and pull-down searches on that table with that offset (`logic/run.py`, Verilator).
- The ALU's enables (`rtl/alu.sv` inside the sequencer): the driver's pull-up, pull-down and tap-select
  enables at the 40 ohm setting and the ODT's at 60 ohm, from the ZQ codes and the channel's taps.
- Trims: the lane's two slicers carry fixed-seed mismatch, 12 mV sigma on every matched device of the
  sa_slicer (`benches/mismatch.py`, seed 7, tags r and f); the slicer bench's offset search measures the
  trim's transfer without mismatch and each slicer's raw offset (in mission, through the receiver's
  calibration switch), and the sequencer's trim search finds each trim on that table, a model of the
  slicers (the slicer and trim_loop benches make the trim itself on the calibration path).
- Taps, Vref and DQS delay: the run's own block runs (`model/blocks.py`: its channel's data run and the
  timing run with its DQS pair on that channel, on the codes above with the provisional 4 dB post tap
  of `benches/lane_codes.toml`, which the data run needs to read the post path), and the model's choice
  on them (`model/choose.py`: the pre and post taps in dB on the eye at 1e-12 with both neighbours'
  crosstalk, the Vref code at that eye's vertical centre, the DQS delay code whose strobes lie nearest
  its centre in time, and the neighbours' worst skews of the byte's budget, at which the lane then runs
  them). The choice is written into every channel of the lane's channel's bank of the register block
  (`rtl/regs.sv` under Verilator, `logic/regs_run.py`: CHAN_LONG for the long lane, CHAN_SHORT for the
  short), a decoy that differs in every field into the other bank, MODE selects the lane's channel,
  and the codes are the register's outputs at DQ 0 (every channel must give the choice, else the lane
  fails); the sequencer runs its ALU step again on the taps that the register gives; its enables, the
  register's Vref and DQS delay codes and the ZQ codes and trims are the deck's codes. The run prints them (vref_code, dly_code, tap_pre_db, tap_post_db, skew_n1_ps,
  skew_n2_ps) and the model's eye at its own pattern, strobes and tap (model_eye_mv, model_error_pct).

The training from reset, as the sequencer RTL runs it on one run's plant (the replica table, the
comparator offset and the slicers' offsets that the model bench's training measured at tt in the
`.ci/run` of 568d190, rerun with the trace by `benches/training_trace.py`, which fails unless the
rerun ends on that run's codes and clock count): both passes of each ZQ search, the ALU step, then
the two trims, 7491 clocks of the 1 GHz word clock.

![training trace](img/training_trace_tt.png)

The driver and tx benches train their ZQ codes as the lane does (the replica table and the byte's
comparator offset on transistors, the sequencer's searches: `zq_bench.logic_zq`); the tx bench runs
`benches/tx_tb.sp` on the ALU's enables at those codes, the 40 ohm drive, the 60 ohm ODT and the long
channel's provisional 4 dB post tap (`benches/tx_bench.py`). The rx_demux bench runs on its DQS delay
code a corner.
