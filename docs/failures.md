# Design failures met on the way

One note each: symptom; cause; fix. Newest last within each block.

## Channels (model/channel.py)
- Symptom: the long channel's S-parameters came out non-passive (|S21| and |S11| wrong by orders at high
  frequency). Cause: converting the cascaded ABCD matrix of a long lossy line to S loses the small
  differences of terms that grow as exp(alpha l) to rounding. Fix: each section's ABCD to S, then S-matrices
  cascaded by Redheffer star products (`star`, `star_power`).
- Symptom: the impedance read off the whole line as sqrt(Zoc Zsc) wandered with frequency. Cause: a whole
  line's open and short impedances carry its end networks and resonances. Fix: sqrt(Zsc Zoc) of one section
  (`section_z0`), with the pads checked apart.
- Symptom: the package sections sat about 5.5 % above 40 ohm at low frequency. Cause: the skin blocks'
  internal inductance adds to L_0 below their corners. Fix: each section's L and C matched at f_z0 = 2 GHz,
  which centres the spread on 40 ohm (+2.5 % at 1 GHz, -1.8 % at 8 GHz for the package).
- Symptom: the loss search ended at the edge of its range, short of 10 dB. Cause: the bracket of the board's
  skin-resistance scale was too narrow. Fix: a wider bracket for the bisection in `design_channels`.
- Symptom: the ladder's transient pulse had almost twice the pre-cursor of the FFT of its S21 (0.085 against
  0.047 of the DC swing). Cause: 8 ps L-sections delay 8 GHz by 2 % (20 ps over chan_long). Fix: 4 ps LC
  cells, with the loss networks once every 16 ps of line (3402 equations for chan_long).
- Symptom: the long channel's statistical eye width at 1e-12 with both neighbours' crosstalk stayed
  below 0.35 UI at every corner (0.299 / 0.250 / 0.338 UI at tt / ss / ff in the `.ci/run` of 15d2343,
  0.611 UI at tt without the neighbours), through six attempts at the taps, the neighbours' launch and the
  model (docs/attempts/eye_width_long.md). Cause: the capacitive coupling was set as C_m = 0.08 C_g,
  mutual over ground capacitance, while the inductive one was L_m / L_0 = 0.08. The field's crosstalk
  coefficients normalise both to the self terms of the line's matrices (k_C = C_12 / sqrt(C_11 C_22),
  C_11 the whole self capacitance C_g + 2 C_m), so the channel had k_C = 0.069 against k_L = 0.08: a
  far-end imbalance of -0.011, a microstrip's far-end crosstalk on what its notes describe as striplines
  (chan_long at 8 GHz: FEXT -19.9 dB; a 20 ps step on a neighbour gave -36 mV at the victim's far end).
  Fix: k_cap is C_m over C_t (C_m = k_C C_t, C_g = C_t - 2 C_m), both segments homogeneous as the
  specification's "0.08 capacitive and inductive coupling" reads: FEXT -39.4 dB at 8 GHz, the step's
  far-end residue +5.0 / -1.0 mV; NEXT -25.5 to -27.5 dB; S21 unchanged (10.00 dB by the loss fit).

## Receiver (sa_slicer, vref_dac, rx_dq)
- Symptom: both slicers' offsets moved together. Cause: one trim bus shared by the rising and falling slicers.
  Fix: a trim code per slicer (trim_r, trim_f).
- Symptom: the slicer output kept its old decision for some inputs. Cause: the NAND SR latch fed straight from
  the StrongARM outputs held decision memory during reset. Fix: buffer the StrongARM outputs and use a NOR SR latch.
- Symptom: trim had almost no effect. Cause: PMOS-switched trim capacitors were swamped by the wire load on
  the StrongARM's internal nodes. Fix: NMOS varactor trim loads.
- Symptom: trim steps were uneven. Cause: the NAND decoding each trim bit drove its varactor directly. Fix: NAND
  plus two inverters per varactor gate.
- Symptom: the varactor loads slowed the regeneration past half a period. Cause: the added capacitance on the
  regenerative nodes. Fix: tail 8 to 16 fins and input pair 6 to 10 fins.
- Symptom: ngspice stopped at the operating point (singular matrix). Cause: the trim varactors leave nodes with
  no DC path. Fix: decks start from initial conditions (`uic` with `.ic`).
- Symptom: Vref moved by several mV at each strobe. Cause: slicer kickback into a 500 fF decoupling capacitor.
  Fix: 2 pF decoupling on the Vref net (0.39 mV kick).
- Symptom: the rx_dq bench's ss strobe sat at the bit edge. Cause: the bench's data started with tt timing.
  Fix: data 20 ps later in the bench, so the strobe sits inside the bit at tt and ss.
- Symptom: the slicer's clock-to-q on its slow edge was 89 ps at ss, 29 ps behind its fast edge. Cause: in the
  NOR SR latch the rising output waited for the falling one, then charged through two series PMOS. Fix: a direct
  single-PMOS pull-up on each output, gated by an inverted copy of the opposite set signal (48.6 ps tt, 69.0 ps ss).

- Symptom: at trim code 31 the threshold moved +45/-40 mV at tt but only +15/-20 mV at ss, the steps
  compressing toward the top. Cause: a varactor's effect depends on the integrating nodes' trajectory, which
  the corner changes. Fix: the trim adds input-pair width to one side (binary groups of 1-fin fingers, each
  under two switches), so it scales with the pair's own gm over corners.
- Symptom: a trim finger whose source floated when off gave more than 5 mV of decision memory at code 0.
  Cause: the floating source followed the integrating node from one decision to the next. Fix: two PMOS
  clamps hold an off finger's source at vdd.
- Symptom: with the switches on the drain side, decisions alternated near the threshold at code 31. Cause:
  the NMOS switches cannot recharge the inner nodes above vdd - Vt. Fix: the same clamps.
- Symptom: gating every trim finger from one input made one sign up to 1.4 times the other. Cause: the drain
  current grows faster than linearly with the gate voltage against a fixed inn. Fix: side 1's fingers take
  three quarters of their gates from inp and one quarter from inn.
- Symptom: in the slicer bench the first decision after a trim code change was wrong. Cause: a newly enabled
  unit needs one evaluation to settle. Fix: each test has a settling decision with the code already set.
- Symptom: the sequencer's slicer offset trim could not run in the product. The trim_loop bench (byte_top's
  sequencer closed around every DQ lane's rx_dq on transistors through its pins, the pad idle under the ODT)
  found byte_top's trim_cal on no pin of rx_dq and ended on error 8 at tt, ss and ff, every trim left at 0: lane
  0's rising slicer decided 1 at both ends of its trim (`signoff sim signoff/bytepodslice.toml trim_loop
  --corner tt,ss,ff -j 3` on a clean clone of e6f90dc). Cause: rx_dq had no offset-calibration path: both
  slicers always took inp = pad and inn = vref, and during the training the idle pad sits at VDDQ (Vref at its
  register code: pad - vref is +210 mV at tt, beyond the trim's range), while the sequencer's trim assumes its
  trim_cal puts both slicer inputs at one level. No bench trimmed a slicer through rx_dq's inputs: the slicer
  bench drove both inputs from its own sources at one level, and the lane's training and the logic bench's
  plant answer the trim from offset tables. Fix: a calibration switch (`cells/rx_cal.sch`) between the pad and
  the slicers' inp: a series transmission gate (on at trim_cal = 0) and a shunt one from inp to vref (on at
  trim_cal = 1), lvt nfin=8 alike, so both slicers' inputs sit at the Vref level while the sequencer trims;
  trim_cal is a pin of rx_dq, the lane ties it low, and the slicer bench makes the sequencer's search on
  decisions of its slicers with the switch in calibration, then measures each offset in mission. The switch
  costs the slicers' inp a few ps of delay and puts their kickback on inp behind it (cells/rx_cal.sch); the
  lane keeps reading its eye at the pad, and the aperture delay is read from the pad's crossing, so the
  switch's delay is in the decision instant. After the fix (CI 2df9bc3): trim_loop at tt with every line
  connected and error 0; the slicer bench's offset after trim 8.11 / 8.83 / 10.79 mV at tt / ss / ff (6.33 /
  9.14 / 7.11 mV with doubled wire loads), against 3.86 / 2.11 / 4.18 mV (4.62 / 2.81 / 3.47) when both
  inputs came from the bench's own sources and the search rode 2 mV of input noise; the long lane at ss
  108.8 mV (111.3 before), 107.0 mV with doubled loads (104.4), 0 errors at every corner.
- Symptom: the `.ci/run` of 07c7b67 (the calibration switch in rx_dq) ended SIGNOFF FAIL on its faults
  check: the vref_dac_supplies fault's patch did not apply (`1 out of 1 hunk FAILED`). Cause: the patch's
  hunk carried rx_dq's former port line and slicer calls as its context, and no test applied the faults'
  patches before sign-off did. Fix: the patch made again on rx_dq as it is (the same slip: the DAC's
  supply pins swapped; on a patched clean clone of 2df9bc3 `signoff sim signoff/bytepodslice.toml model --corner tt` printed
  eye_width_short_ui = 0, the row's miss), and `tests/test_fault_patches.py` applies every [[fault]]'s
  patch to the tree with `patch --dry-run`.
- Symptom: the README's Receiver section gave the slicer's decision instant (the aperture delay) one
  figure, 27.3 ps, which reads as the delay from the strobe's crossing to the decision; a strobe placed
  by it would sit a third of a UI late. Cause: the figure was the aperture bench's clock edge, its 20-80 %
  time at the slicer (matched to the lane's strobe), and the aperture's own figure was left out; in
  `docs/design.md` the last sentence on the aperture still named the former fixture's clock (one
  dly_cell, a 16.6 ps edge), which the bench no longer has. Fix: the README gives the aperture from the
  slicer bench in CI 2df9bc3 (-0.24 / -0.63 / -0.61 ps at tt / ss / ff, read at the pad, the calibration
  switch's delay inside it; 4.04 ps at tt at the slicer's own input before the switch) and names 27.3 ps
  as the clock edge's 20-80 % time; design.md says that the bench clocks the slicer through a copy of the
  DQS path's end.

## Serializer tree and the lane deck
- Symptom: the ser8to1 bench stopped at its operating point (gmin and source stepping failed), and so did the
  first lane deck. Cause: the kit's extracted standard cells (sources, ties) with the latch tree give the op solver
  no start it can follow. Fix: both start from zero (`uic`), the lane with `.ic` on the Vref node and on the
  RX dividers' state nodes.
- Symptom: the ser_latch bench printed no figures (the 30 minute time-out). Cause: its transient crawled from the
  operating point, and each `tran` of its search loops made a new plot, which lost the loop's vectors. Fix:
  `uic`, edge counts that skip the power-up glitches (`td`), and the loop's vectors made in the const plot.
- Symptom: the ser_latch bench printed hold_ps = 1000 (its start value) and passed setup with q at 0.47 V.
  Cause: q was read at fixed times, the second after the next opening edge, and judged at half the supply.
  Fix: q read 25 ps and 50 ps after the measured closing edge, both before the next opening edge, and judged
  at 0.9 VDD (setup 13.9 ps, hold -19.1 ps at tt).
- Symptom: the ser8to1 bench found no latency (errors 1e5, bits 0). Cause: a 3 ns transient holds about 46 UIs,
  fewer than the 64 bits its latency search asks for. Fix: 7.6 ns (the whole 112-bit pattern).
- Symptom: with `uic`, the ser8to1 bench and the lane crawled at steps near 1 fs (the tree's bench ran 30
  minutes for 0.14 ns). Cause: a kit cell whose input sits still settles to sub-microvolt node voltages on aF
  parasitics, and at the default current tolerance (abstol 1 pA) the step control never accepts a normal step
  there; a lone BUFx4 with a static input took 2819 steps for 400 ps. Fix: abstol 10 pA (`.option
  abstol=1e-11`): the same BUFx4 takes 412 steps, the tree's 3 ns bench 90 s.
- Symptom: the lane cost about 14 CPU seconds a bit (84 minutes for 352 bits at tt). Cause: about 5000
  FinFETs at 8 to 10 us per device evaluation (BSIM-CMG through OSDI), 3.4 iterations a step, steps near 1 ps;
  and the sparse solver took a third of the run. Fix: KLU (a third less time), trapezoidal integration (8 %
  fewer iterations), one tie-high and one tie-low cell per block instead of one per code bit, one kit INVx1
  input for each des8to16 flop pin instead of the extracted flop, and 320 bits in all (24 preamble, 256
  compared, 40 of pipeline).
- Symptom: before the lane's identical parallel instances were merged, a check pair of inverters called
  once with m=2 crossed mid-swing at 41.3 ps against 29.0 ps for the same two inverters called twice.
  Cause: ngspice does not pass an m on a subcircuit call to the OSDI devices inside it (BSIM-CMG), so the
  call drove as one inverter. Fix: benches/lanemerge.py pushes the multiplicity down: a subcircuit called
  with m = K gets a copy whose every element's m is K times its own, and no X card of the reduced deck
  carries an m.
- Symptom: the reduced deck of commit ee6f2f5, set beside the output of a stricter swap check, drove
  the ODT's single leg of enable bit 2 and the twelve legs of bits 3 to 8 from one merged inverter
  (m=7 on 13 legs), though bit 2's inverter drives one leg and each of the others two. Cause: the net-swap check of
  benches/lanemerge.py compared elements without their m, so once bit 3's two legs were one with m=2
  the pair (bit 2, bit 3) looked symmetric. Fix: matched elements must have their m in one ratio,
  the same for every pair (a group of m=2 beside one of m=1 with loads in the same ratio still merges);
  tests/test_lanemerge.py holds the case. The ODT copies keep 15 FinFETs, not 12 (2510 in the deck).
- Symptom: the reduced driver and ODT differed from the drawn ones at the pad by 8.4 mV 50 to 100 ps into
  the run and 0.8 mV from 300 ps on (tests/test_lanemerge.py, first form). Cause: the test tied each code bit to its rail through its own
  1 kohm, so a merged code net carried all its groups' gate-coupling current through one resistor, where the
  drawn deck split it over several. The lane ties every code bit of a block to one tie cell over 1 ohm routes.
  Fix: the test does the same (1 ohm routes from a tie node 1 kohm from its rail); the difference was
  then 0.09 mV from 150 ps on, and 0.12 mV (crossings within 0.003 ps) once the merge matched m.

- Symptom: at ss ck8 reached the last muxes at 58.2 % duty with 10.9 ps between the c8 and c8b crossings,
  and the data UIs alternated. Cause: the bench's BUFx4 clock sources (56.4 %) and ck_buf's unequal rise and
  fall (1.8 points) bend both phases alike, and nothing tied the two phases together. Fix: 50 % bench
  clocks through 100 ohm, and two cross-coupled inverter pairs (ck_xc) in each clock stage.
- Symptom: one weak ck_xc at the clock pins alone left 5.2 ps of c2/c2b skew from a 52 % source and
  stretched c2's rise to 16 ps. Cause: a 10 ps common skew is longer than an edge, so a weak pair pulls the
  late net only part of the way. Fix: a first coupled net after a ck_buf mo=1, with a ck_xc as strong as
  that buffer, then the weaker ck_xc at the pins.
- Symptom: at ss with doubled wire loads, once c8 ran at 50 %, dpre had 10 errors. Cause: the e stream
  changes 32 ps into the 62.5 ps c8 high phase, and the eh latch must pass it before c8 falls; the old
  72.9 ps high phase (58 % duty) had hidden the race. Fix: the ck8 bench phase 10 ps later (70 to 80 ps,
  in the ser8to1 bench and the lane); the eh margin is 4.8 ps there.
- Symptom: after the clock path changed, the ser_latch bench's setup search never passed and its hold search
  ended at its interval's end. Cause: fixed source-time intervals assumed the old 18 ps clock path. Fix:
  search intervals placed relative to the measured closing edge.

## Driver (tx_drv)
- Symptom: the tx_drv bench read the pull-up 7 % high (code 78: 43.9 ohm against 41.0 ohm) with the code stepped
  every 60 ps. Cause: a two-slice group's pull-up had not begun to turn on 40 ps after its enable bit changed
  (the pull-down was settled by 58 ps); the enable goes through predrv's 1-fin inverter and a NOR whose pull-up is
  two PMOS in series (not probed further). Fix: the bench steps the code every 120 ps and reads it settled; the
  cell is unchanged, as the codes are static while data runs.
- Symptom: the predrv bench's three cursor paths agree within 3.5 ps at tt, not the 1.5 ps the cell was sized
  for. Cause: the main cursor reaches db through a transmission gate whose 1-fin NMOS gives db a slow falling
  tail, which delays the NOR's series PMOS (db to gpi 16.6 ps on the main path, 11.8 ps on the tap paths).
  Fix: open; the cell's text now gives the measured 3.5 ps, and a wider NMOS in the gate is the next step.
- Symptom: odt_leg's off-state leakage printed negative. Cause: the deck negated a current whose sign was already
  that of current into the pad. Fix: the sign of `odt_off_na` follows the source's convention (+0.51 nA at tt).
- Symptom: the first de-emphasis figure read about half the dB of its nominal. Cause: measured on the low side
  against VDDQ, while the post-cursor units also pull the steady high level down by f of the swing; that
  measure is 20 log10(1/(1-f)). Fix: de-emphasis as the transition's peak-to-peak swing over the steady one,
  whose nominal is 20 log10(1/(1-2f)).

- Symptom: TX latency at ss about 100 ps (last mux select to dm 47 ps, predrv 46.9 ps, then the pad RC)
  against 90. Cause: three stages in the mux from its select edge, an inverter ahead of the cursor select in
  predrv, and each cursor driving 18 predrv inputs and their routes straight from the mux. Fix: a two-stage
  mux (two tri-state inverters onto its inner net, then the output inverter), no inverter ahead of predrv's
  select, and a buffer at the row's middle driving three local buffers per cursor; 76.8 ps at ss.
- Symptom: the first buffered cursor tree was slower than the unbuffered one (100.7 against 84.4 ps at ss).
  Cause: the routes' load behind rvt buffers and an overloaded tri-state. Fix: lvt mux and buffers, stages
  resized.
- Symptom: break-before-make lost in predrv once its turn-on devices matched the turn-off ones (gap -4.7 ps
  at the 50 % points at ss). Fix: turn-off devices one or two fins wider, for about 2.8 ps of latency.
- Symptom: the last mux fell slower than it rose (22.0 / 29.5 ps at ss). Cause: a weak PMOS stack. Fix:
  ntp=8 (from 6): 22.5 / 25.5 ps.
- Symptom: a quick FO4 deck gave 3.9 ps at ss. Cause: the m on its X lines reached no OSDI device (the
  same trap as the lane's merge), so it measured FO1. Fix: the multiplier on the devices: 11.4 ps rvt,
  9.0 ps lvt at ss.
- Symptom: the tx bench's slice and pad split read 193 ps on one edge. Cause: after an isolated bit a leg's
  drain node need not cross the midpoint, and the pad can cross before the turning-on gate does. Fix: the
  split runs to the turning-off gate, with slices and pad together.

## The lane at the corners (open; read off the `.ci/run` lane runs at commit a1952af)
- Symptom: at ss the eye at the strobe is 33.7 mV (103.3 mV at tt). Cause: on the tt DQS delay code the
  strobe sits about 12 ps before the eye centre (72.8 mV there). The DQS crossing at the pad also varies by
  about 8 ps a period (117 to 133 ps at ss, 116 to 134 ps at tt: crosstalk onto the pair), and ck_r follows
  it. Fix: the clocks at 50 % and the repaired blocks, and a DQS delay code a corner from an eye scan
  (benches/lane_codes.toml): 66.1 mV at ss on code 31, 85.3 mV 6 ps earlier; open until training.
- Symptom: with doubled wire loads, 64 of 256 bits wrong at ss. Cause: the DQS path drops strobe edges (ck_r
  periods from 106 to 260 ps, while the DQS pad crossings stay within 120 to 130 ps), and the slicer input
  is right (0 errors sampled on a regular 62.5 ps grid).
  Fix: open (the DQS receiver and delay chain at ss with doubled wire loads; see the delay chain's
  pulse loss below).
- Symptom: with doubled wire loads, 57 of 256 bits wrong at ff. Cause: the strobe sits about 20 ps after the
  eye centre on the tt delay code (no error and a 75 mV eye 18 ps earlier). Fix: a delay code a corner
  (ff 46, from an eye scan): 0 errors in 256 bits at ff with doubled wire loads (signoff run at 743fde0).

## RX demux and DQS path
- Symptom: at ss a slicer launch delay of 69.8 ps gave an error in the rx_demux. Cause: q_f went straight
  into the c4 latches and changed only 32 ps before a c4 edge, less than the latch's setup time at ss. Fix:
  q_f is retimed by a flip-flop on ck_f, so both retimed streams change in the second half of the ck_r period.
- Symptom: the demux's first latch used ck_f as ck_r's complement. Cause: the two strobes come from separate
  delay chains; their phase moved from 51 to 74 ps at ss over DQS duties of 0.465 to 0.535. Fix: each strobe
  gets its own local inverter (strobe_inv).
- Symptom: in the rx_demux bench a DQS duty of 0.44 lost ck_r pulses at ss with doubled wire loads. Cause:
  the delay chain shrinks a short high phase until the pulse disappears. Fix: the half-rate strobe path
  (below), whose rails carry levels of a whole strobe period at any duty; the demux bench keeps its
  duties within 0.465 to 0.535 and has not been run at 0.44 since.
- Symptom: with 8 LSB loads on each delay cell's two nodes, code 63 took 843 ps at ss against 152 ps at ff.
  Cause: slow edges compound from one loaded node to the next, and the transmission gate passes poorly at
  mid-rail at 0.665 V. Fix: lighter nodes, switch fins equal to the capacitor weight, 10 cells a chain.
- Symptom: the delay chain's 31 to 32 step was -1.4 mean steps at ss and 7 to 8 was 0.2. Cause: each cell's
  switched net had one fixed wire load whatever its weight, and loaded cells side by side interact. Fix:
  every weight built from copies of one unit load, each bit's cells spread along the chain.
- Symptom: at tt, code 63, ck_r gave 7 rising edges for 8 strobe periods, and the old bench read that code's
  delay as 388 ps. Cause: the first pulse after a static level is 37 ps wide at the pad (the line starts
  from its DC level); every chain node at code 63 takes about 12 ps at tt (18 at ss), and a lone pulse
  shorter than about three node delays shrinks from node to node and vanishes (38 ps at the first node,
  15 ps at the sixth, gone at the eighth). The bench paired output edge k with input edge k, so the lost
  edge read as a period of extra delay (263 ps from the waveforms). Fix: the bench voids a run whose edge
  count is short, and the strobe now crosses the rails at half rate (below).
- Symptom: the DQS benches printed range_ps = -135.078 and -159.119 and add_err_lsb = 2.71828 after a failed
  code. Cause: an empty shell variable in an expression, a vector prefilled with zeros, and ngspice's
  built-in constant e left by a failed let. Fix: bracketed variables and fresh vectors that depend on every
  code, so a failed measure voids the run.
- Symptom: a settling edge from the zero-volt start could be counted as a strobe at ss. Cause: with uic a
  settling wave runs down the delay chain. Fix: .ic on every rail, inner and switched net of the chain.
- Symptom: the slicer's trim built from identical units gave even steps but only +56 / -58.5 mV at tt.
  Cause: the binary trim widens one side of an input pair that shares one tail, so its transfer compresses
  as units are added (the 30 to 31 step 0.16 to 0.45 of the 0 to 1 step), and the unequal loads per unit of
  the first binary groups had hidden that by making the large groups stronger. Fix: open (the committed
  trim has the range, +77.9 / -84.9 mV at tt, with its 15 to 16 step 2.9 times the mean; a linear trim,
  such as a fixed pool of units steered between the two sides, is the next design).
- Symptom: the lane at ss on DQS delay code 51 stopped with its strobes 0.3 to 3.1 UI apart (signoff run
  at commit 743fde0), though code 42 had run a short lane at ss with every strobe. Cause: the same loss of
  narrow pulses in the loaded delay chain: at ss a code with bit 5 set loads most nodes, and the DQS pad's
  crossings move by several ps a period (crosstalk onto the pair), so the narrower pulses die. Fix: the ss
  code one UI earlier, 31 (the eye centre 29 ps after code 42's strobe is, one UI on, 33.5 ps before it, at
  3.15 ps a code; the deserializer's alignment takes the whole UI), which loads no node with bit 5.

- Symptom, open: with the DQS receiver's matched devices carrying the byte's fixed-seed mismatch
  (benches/mismatch.py lists them: both stages' pairs, mirror loads and tails, the cross-couple and
  the output buffers), the ss lane's DQS delay chain dropped strobes, at the nominal load on the DQS
  code the model then chose (52, where the runs without it chose 33) and at the doubled load on the
  fixed code 31 (scratch runs of `signoff sim ... lane --corner ss` on the change, not a commit; tt
  kept every strobe). Cause: the receiver's offset moves its crossings and so the strobe's duty, and
  the loaded chain at ss passes no level much shorter than the strobe's half period (the open item
  above); the model's timing run kept its strobes at each of its five measured codes, in windows far
  shorter than the lane's 320 bits, so it did not show the loss. Fix: the half-rate strobe path (below);
  on it the lane carries the receiver's mismatch.
- Symptom: with every wire load doubled, the dqs_path chain at ss lost any lone level narrower than about
  70 ps at code 31 and 85 ps at code 63, and an 8 GHz burst at code 63 by the third cell; the lanes at
  that load lost strobes at ss. Cause: each loaded node is a 20 to 26 ps RC stage with a ~45 ps
  transition, so a 62.5 ps level (less the pair's crosstalk and the narrow first pulse) never reaches
  full swing and shrinks from node to node; lighter loads would not give the one-UI range at ff. Fix:
  the strobe crosses the rails at half rate (spice/dqs_path.sp): a divider on the rising-strobe clock
  and a latch on the falling one make two phases whose levels last one 125 ps strobe period, each true
  and complement through its own rails, and two XOR gates after the rails give ck_r and ck_f back.
  All 8 strobes of the bench's burst then pass at codes 0, 32 and 63 at tt and ff and at codes 0 and 32
  at ss (`signoff sim ... dqs_path --corner tt,ss,ff --at wire_ff=0.15,0.3` on a clean clone of
  f4bd5a6; a lone first strobe at ss is the item below), and the lanes at every corner and both loads
  read no error on it (the `.ci/run` of 469ae78).
- Symptom: the first half-rate design, a Johnson ring of two flip-flops (a on the rising strobe from bb,
  b on the falling strobe from a), missed divider edges at ss with doubled wire loads: a toggled 55 to
  70 ps after its clock, and at some edges not at all. Cause: each flop had one UI from the other's
  change to its own clock edge, and its clock-to-q was about 47 ps there with the setup on top. Fix: a
  divider on the rising strobe, which has a whole strobe period to toggle, and a latch on the falling
  one that copies the divider's phase while the falling strobe is high; the latch's input settles
  before it opens, and the pair cannot start in a wrong phase.
- Symptom: with div2 as the divider and div2's slave as the latch, the ck_r strobes came alternately
  117 and 131 ps apart at ss with doubled wire loads. Cause: div2 makes sb from s with an inverter, so
  its qb came 10 ps after q; the two rails of a phase carried that skew, and the strobe rose on the
  leading rail at one edge and the lagging rail at the next. Fix: dqs_div and dqs_lat, whose two
  outputs are driven from a pair of nodes written at the same instant by two transmission gates.
- Symptom: dqs_div's clock-to-q was 55 to 71 ps at ss with doubled wire loads (scratch copies of the
  dqs_path bench's run, as the two items above and the one below), a different figure at
  each edge. Cause: its slave read the master's nodes m and mb directly, held only by the nfin=1 keeper,
  and the slave's gates shared charge with them. Fix: the slave reads the master through its two
  nfin=2 inverters (mk, mbk), which then also close the master's keeper: 42 to 45 ps.
- Symptom: the recombined ck_r still alternated by about 4 ps (its rises came 40.6 and 36.5 ps after
  the two rails' edges at ss with doubled wire loads). Cause: the XOR's AOI22 pull-up put a on the vdd
  side and ab on the output side, so the two directions of a phase turned off different PMOS. Fix:
  strobe_xor's pull-up as two series branches (a over b, ab over bb), the complement of the pull-down
  because the inputs come in pairs: a and ab sit in the same places. ck_r then settles at 125.0 ps
  periods.
- Symptom, open: at ss with every wire load doubled the dqs_path bench's first strobe after the static
  preamble is lost at every code (7 of 8 strobes; the other seven pass). Cause: the line's first pulse
  is 36 ps wide between crossings and about 95 mV at its peak at the pad, and dqs_rx's output does not
  reach the inverter's threshold (r0 peaks at 0.24 V; waveforms of a scratch copy of the bench's run at
  that corner and load). Tried on scratch copies of that run: the tails
  at nfin=8 (twice the current) let dqs_rx pass a 23 ps pulse, which the divider then missed; without
  dqs_rx's cross-coupled pair the rising-strobe output passed it and the falling one did not. At the
  nominal load at ss the first strobe passes at codes 0 and 32 (as a 19 to 20 ps ck_r pulse, which
  is the first pulse's own width at the pad) and is lost at code 63. A burst after a static preamble
  needs a toggling preamble of at least one strobe period at ss; the lanes' strobes toggle from the
  start and lose none.
- Symptom: a review of the levels' wire loads found 118 nets with two unit wire loads, the driving leaf
  cell's own on its output pin and the level's again (spice/ser8to1.sp, rx_demux.sp, odt.sp, zq.sp,
  rx_dq.sp, tx_drv.sp). Cause: the levels were written to put a load on every net they make, before the
  leaves carried their own. Fix: one unit a net, the leaf's own where a leaf drives it;
  tests/test_wire_loads.py fails on a second one. Long routes are loads of their own, by length (the
  pad row, the gp / gn routes, the strobes).

## Logic (rtl/, the logic bench)

- Symptom: in the first byte_top case every register read 0 instead of its reset value (pu_code 0, Vref
  code 0, seed 0), while the training case read its trained codes. Cause: the bench held rst_n low from
  t = 0; Verilator and Icarus act on the asynchronous reset at its falling edge, and the word clock (the
  divider's output, which the reset holds) never ticked, so no word-clock flip-flop was ever reset in the
  simulation. Fix: the byte benches and the reset test raise rst_n at t = 0 and then drop it.
- Symptom: the deserializer's latency differed between two alignment searches at word offsets 8 to 15
  (4 and 3 cycles of 2 GHz, shifts 8 and 0). Cause: the bench, not the RTL: each search sent an odd
  number of b words, so the second search met the other half-word phase, a different link. Fix: a whole
  number of words a search; the shift and latency then repeat at every offset.
- Symptom: the RX latency read 3 word clocks (limit 2). Cause: the bench counted to the word clock's edge
  after rx_word took the word, and one edge more by a record read a cycle late. Fix: the bench measures
  to the edge at which rx_word carries the word, as the row names it (the RX word output); 2 word clocks
  at the worst offset.
- Symptom: an ALU table entry changed from 189 to 150 (the 4 dB post share set to the 3 dB one's) left the
  logic bench at 0 failures. Cause: the bench judged the enables by rules with room (each side's units
  within 10 % of its code, the de-emphasis within 1 dB of the setting), and a share of about 3 dB at the 4 dB
  setting sits inside them. Fix: the bench compares every enable word with the ALU's rule in Python
  (logic/alu_model.py) exactly; tests/test_logic_bench.py applies that slip to a copy of rtl/alu.sv
  (tests/faults/alu_f10_4db.patch) and checks that the comparison rejects it.
- Symptom: the bench's ss plant at res_scale 1.2 was 11 % weaker than the zq bench's replica table at
  code 80 (350.8 against 315.3 ohm), and its ff plant was a guess. Cause: tb/plant.py built its tables from the driver bench's figures (a FinFET share of each
  leg) and then spread the resistor by a res_scale of its own, which the corner's drv_slice already carried;
  ff had no driver figure and took the tt share scaled by a clock stage's delay ratio. Fix: the corner's
  tables are the zq bench's replica runs on transistors, recorded with their generator
  (tests/cases/logic_plant/zq_tables.txt, scripts/zq_plant_tables.py).
- Symptom: the sequencer's time-out errors (5, 6, 7, 10, 11) were only ever seen in a build with a shorter
  watchdog. Cause: every wait of the sequencer is a count of its own clocks, so no plant can make a phase
  overrun the shipped watchdog. Fix: the seq build runs five cases that hold one phase's settle counter at 0
  (a stuck counter) and check that phase's own error, the clocks to it and the codes kept.
- Symptom: with a comparator offset under half a code the pull-down code lay up to two codes weak of the
  code that matches the reference (about 3 % at ff, where a code is 1.6 %). Cause: each search kept the
  weaker code of its final pair on a tie, and the pull-down is matched to the pull-up copy, which a tie
  had left about half a code weak already, so the two errors added. Fix: rtl/seq.sv takes the code nearest
  the crossing that both passes put (the weaker only on a tie, where the comparator's decisions cannot
  tell), and the pull-down's crossing half a code stronger after a pull-up tie: on the recorded corner
  tables spread by +-3 % with offsets under half a code, a worst of 1.05 codes where it was 2.05
  (tests/test_logic_bench.py test_zq_rule_on_the_recorded_tables). At the tables as recorded, where both
  replicas cross 240 ohm just above a code (80.04 and 80.05 at tt), the rule's half code lands the
  pull-down one code stronger than the nearest (tt: 81 for 80, with or without the byte's -11 mV
  offset): the rule is the better one over the spread, not at every point of it.
- Symptom: with the default seed, lanes 0 and 1 sent the same PRBS7. Cause: lane l took seed + l, and
  0x7F + 1 masked to PRBS7's 7 bits is 0, which the generator takes as all ones, 0x7F again. Fix: byte_top
  steps the seed through the mode's nonzero states (plus l, wrapping from 2^N - 1 to 1), eight distinct
  nonzero seeds in every mode; the logic bench's byte_prbs_seeds finds each lane's pattern in its d stream.
- Symptom: with the reset of ser16to8's high half removed, the 64 bits of d read unknown for 500 ps after
  the release, and the reset test still printed unknown_outputs = 0. Cause: it read the outputs twice (at
  18 and 120 ns), with addr held at one unmapped address. Fix: reads every half clk2 period from the
  release on while addr walks all 256 addresses; tests/test_reset_test.py applies that removal
  (tests/faults/reset_ser_high_unreset.patch) to a copy of rtl/ and sees the 64 bits reported.
- Symptom: none in the benches, which drove b on clk2 edges; in the byte, b comes from the demultiplexers
  on ck2_rx (from DQS), whose phase against clk2 moves with the channel, the corner and the temperature,
  and des8to16 sampled it on clk2 with no crossing. Cause: no clock-domain crossing on the RX path. Fix:
  rtl/rx_cdc.sv (a ring written on ck2_rx, read on clk2 at a trained read point, a slip flag), and the
  byte_rx_sweep cases with ck2_rx 400 ppm fast and slow (more than one whole period of sweep): every word in
  order, no slip. Its cost: the RX latency reads 3632 ps, 4 word clocks, against the row's 2 (des8to16
  alone: 2000 ps), since the ring is read 2 to 3 clk2 periods after its write to keep one period of margin
  after a drift of a whole period either way (`signoff sim signoff/bytepodslice.toml logic --corner tt`
  on a clean clone of d79065c; the 400 ppm slow case; 3368 ps at 400 ppm fast).
- Symptom: with rx_cdc's read point trained one entry newer (rp = ws + 1, on a scratch copy of 97ee309)
  the 400 ppm fast case read 2867 ps but raised rx_slip after alignment, and the slow case still read
  3135 ps, 4 word clocks. Cause: the ring's age at training must hold the drift (about 560 ps in the
  bench, its sign not known at training) as margin both ways, on top of the 1500 ps until a word's last b
  word is held on ck2_rx and the 500 ps between the lanes' two word phases on rx_word's 1000 ps grid: at
  least 3120 ps for any crossing of this bench. Fix: none kept (the ring as built, 3632 ps); the bound
  and the attempts in "logic_rx_latency: the RX latency with the crossing from ck2_rx" (docs/attempts).
- Symptom: (from the flow's traps) a generated clock on a divider's own output crashes the clock-tree step,
  and clk1 was the divider register's output with its 223 data loads on the same net; rst_n was released
  asynchronously in every domain. Fix: clk1 through the kept buffer u_clk1_buf (rtl/clk_buf.sv), the data
  on their own divider copy ph_d, and a two-flop reset synchroniser (rtl/rst_sync.sv) for clk2, clk1 and
  ck2_rx.

## ZQ calibration, ALU and the driver bench

- Symptom: the zq_cmp bench read an offset of +1.43 mV with 3.39 mV of hysteresis at tt, and every
  alternating step under 4 mV failed. Cause: the first decisions of each run fall in the reference
  divider's settling from the zero-volt start (vref 0.343 V at 2 ns, 0.9 mV low at 3 ns), and the rising
  ramp's "first decision 1" was one of them. Fix: the rising ramp's crossing counts only after a decision
  0, and the alternating runs are judged from edge 6 ns on; the comparator then reads -0.27 mV of offset
  and 0.002 mV of hysteresis at tt.
- Symptom: in the same bench a test `qk gt vdd / 2` passed for every decision. Cause: inside `.control`
  `vdd` is the node vector v(vdd) of the transient (0 at its first point), not the corner's parameter.
  Fix: the threshold from a measure of v(vdd) after the supplies settle.
- Symptom: at ff the zq_cmp and zq transients stopped ("timestep too small", node ck) with a kit
  BUFx4_ASAP7_75t_R driving ck and then with a kit DFFHQNx1_ASAP7_75t_R clocked by ck as the load on q.
  Cause: the kit cells' internal clock nodes at the fast corner's edges (not resolved). Fix: the clock
  through 100 ohm from its source and a kit INVx1_ASAP7_75t_R (the synchronizer's input) as q's load.
- Symptom: the replica table at every code took 6.5 minutes at tt (256 operating points, each starting
  from gmin stepping) and lost its loop variables after the first point. Cause: each `op` makes a new
  plot, and vectors live in the plot that made them. Fix: with the pad and the node held at VDDQ/2 by
  sources, each bit's legs carry their own current whatever the other bits, so seven one-bit codes a side
  give every code exactly (checked against codes 85, 106 and 127 in the same run: 0.002 % at tt); the
  script writes every level as a number.
- Symptom: yosys's abc ran for more than 10 minutes on the first ALU. Cause: the search was written as one
  chain of 128 compare-and-replace steps, with each side's cost and weight recomputed in each of the 16
  pairs of each select (256 multipliers). Fix: the costs and weights once for each select and pair (64
  each) and the least key by a tournament of depth 7, the same rule and the same outputs bit for bit
  (tests/test_alu.py).
- Symptom: the zq level's transient at ff stopped at 3.05 ns ("timestep too small", node ck) with a 4 ps
  maximum step, where the comparator alone had run. Cause: the comparator's regeneration at the fast
  corner's clock edge within one 4 ps step (not resolved further). Fix: a 2 ps maximum step in the zq
  bench's level run (the ff run then completes with every decision right).

- Symptom: once the byte's ZQ comparator carried the fixed-seed mismatch on its matched devices (input
  pair, both latch pairs, the reset devices: benches/mismatch.py), its offset read about -11 mV at every
  corner (zq_bench.cmp_offset; -0.3 to -0.4 mV without mismatch), and the logic's pull-up search,
  which ends where the pad crosses VDDQ/2 plus that offset, moved the pull-up code by about five codes
  (2.2 mV a code at code 80) and the driver's 40 ohm pull-up by about 7 %, most of the row's 10 %
  (scratch runs of the driver bench on the change before the fix; the pull-down, matched to that
  pull-up's copy through the same comparator, moved far less). Cause: a StrongARM whose pair halves
  are one device each has the pair's 17 mV sigma; at three sigma the pull-up would leave its 10 %.
  Larger pair devices alone do not cure it: a scratch run with the pair, tail and latch at 16 and 4
  times their fingers read a 15 mV offset without mismatch, the kickback of the larger pair onto the
  reference divider's node (its 200 fF) against the pad's. Fix: chopping. The zq level exchanges the
  comparator's inputs on a new port zq_swap (cell zq_swap, four transmission gates), and the sequencer
  runs each ZQ search twice, the second time swapped with its decision inverted, and keeps the mean of
  the two codes (rtl/seq.sv); an input-referred offset moves the two passes' crossings opposite ways,
  so the mean lands within a code of the crossing without it (the logic bench's case
  seq_tt_cmp_offset: -11 mV on the tt plant, one pass five codes off). The training takes 2.6 us
  more (two passes of nine decisions a search).

- Symptom: with nine combinational ALUs in the sequencer (one a channel, NCH = 9) the enables reloaded
  every clock while idle, through a whole search, in one 1 ns word clock: one ALU of commit cd07d9e
  alone came to 18387 ASAP7 cells, its inputs-to-outputs path 141 gates and 12.95 ns unbuffered
  (yosys synth -flatten and abc -D 1000 on the RVT SS NLDM libraries, then OpenSTA), nine times over:
  byte_top 176937 cells (the count command of rtl/seq.sv's header on an export of cd07d9e; 85 minutes
  of yosys, 51 of them in abc).
  Cause: the whole search (2 sides x 8 selects x 4 pairs of costs, the 8 joint keys and the layout)
  in one clock, and one copy of it a channel. Fix: one clocked alu shared over the channels, one side
  evaluator used for both sides and every select in turn, a step every 8 clocks (a stated multicycle
  path, rtl/seq.sv's header), and each channel's five enable words loaded together from the alu's
  output registers once its run is complete and its settings unchanged (byte_top 19454 cells at
  commit 0a23d2c, rtl/seq.sv's header).
- Symptom: the pre tap lost its ratio to the impedance: at code 40 to 49 the 6 dB pre setting reached
  11 to 14 dB on the pull-down side, and below code 40 its share passed half of the units (the main
  cursor inverted). Cause: the pre share was whole two-slice groups sized from the pull-up code alone,
  enabled on both sides, with no bound against the post share. Fix: each side's pre groups from its
  own code (a group enabled on one side only is a leg of that side alone), capped so that the pre and
  post targets stay 2 quarter units below half, and a candidate whose pre and post units reach the main
  units is never taken (rtl/alu.sv steps 1 and 4); with tap_pre = 0 the enables are unchanged for every
  code pair (tests/test_alu.py). Each side's group count is the one next to f_pre C / 8 nearest the
  setting in dB (rounding the count put 9.9 dB on a 6 dB setting at pull-down 49). The pre tap is
  still whole groups, not filled finer: its de-emphasis is within 4.0 dB of its setting where the cap
  does not bind (tests/test_alu.py's bound; 3.9 dB at pull-up 46, pull-down 51, 6 dB pre, 3 dB post).

- Symptom: byte_top's ZQ searches closed around the zq level through its pins (the zq_loop bench,
  `signoff sim signoff/bytepodslice.toml zq_loop --corner tt,ss,ff` on a clean clone of 6ce16c3) found
  the level's pd_code0..6 with no byte_top port of their name and ended on error 2 / 1 / 2 at tt / ss /
  ff after one decision: the level's pull-up pins sat at byte_top's last good pull-up code (80 from
  reset) whatever code the search tried, so both ends of the range read one level, and the ZQ register
  kept 80 / 80. Cause: the level's pad replica and its node copy shared one set of pull-up gate lines
  (pins pu_code0..6) and its pull-down had pins of its own (pd_code0..6), while the sequencer gives the
  code under test on zq_code and the copy's code on pu_code: two interfaces for one connection. The zq
  and driver benches drove the level's pins from their own sources phase by phase, and the logic bench's
  and the trainer's plants read zq_code and pu_code by their meaning, so no run joined the sequencer's
  ports to the level's pins. Fix: the level takes the code under test on zq_code0..6 (the pad replica's
  pull-up and the node's pull-down) and the copy's code on pu_code0..6 (the copy's pull-up on gate lines
  of its own), each pin on the byte_top port of its name; the zq_loop bench and its rows (zq_loop_pins,
  zq_loop_error, zq_loop_codes) join them at every corner.

## Slicer trim linearity and the slicer mismatch bench
Three linear trims were tried on scratch decks (the sa_slicer's core as committed with a new trim, an
ideal-source clock through two inverters, inputs from ideal sources, thresholds by a bisection or a slow
input ramp with several slicers side by side, ngspice at tt and ss; not committed). None was kept: the
committed binary trim stands (its uneven 15 to 16 step is the open item).
- Symptom: a pool of 31 one-fin fingers steered to x1, x2 or a dump to vdd (so that 31 fins always
  conduct), gates at vdd, on a clocked 3-fin auxiliary tail, moved the threshold the wrong way and not
  monotonically (tt ramp: code 0 at +2.3 mV, +1 at -3.6, +15 at -35.2, +16 at -19.2, +31 at -7.6 mV).
  Cause: a finger with its gate at vdd is a closed switch, so the selected integrating node takes on the
  auxiliary tail node's capacitance and falls later, against the added current. Fix: none kept; the pool
  needs current sources, not switches.
- Symptom: the same pool with its finger gates driven to the inn level (each select net from a 1-fin gate
  on an inn supply) gave +-6 mV on the 3-fin auxiliary tail and, on the main tail, +42.7 / -89.3 mV at
  tt with code 15 at +30.3 and 16 at +15.4 mV (not monotonic). Cause: a select net's 1-fin driver holds
  one finger's gate as well as sixteen, so the large groups' gates follow the integrating node's swing
  through their gate-drain capacitance and lose strength. Fix: none kept.
- Symptom: a current trim (a 3-fin auxiliary pair on x1 / x2, gates from two 5-bit R-2R ladders of 100
  kohm, differential vdd t / 32 scaled by 0.35 to the vdd side, common mode constant) was even at the
  x nodes but not at the input: steps of 4 mV near code 0 and 2.8 mV near +31, 5.8 mV from -1 to -8 and
  13 to 19 mV from -8 to -15; code -15 at -177 mV (tt bisection, 0.25 mV brackets). With a super-low-Vt
  input and auxiliary pair: -137 mV at -15, the same shape. Cause: a trim current that does not depend
  on inp is referred to the input through the input device's own current-voltage curve: a positive
  offset needs inp higher (more gm, smaller steps), a negative one needs inp towards the device's
  cut-off (the steps grow without bound). Fix: open. A trim that is linear at the input needs its current
  to follow that curve: an auxiliary copy of the input device on each side, x1's gated by inn and x2's by
  a level V2 around inn, puts the threshold at inp = V2 for any code. A scratch check at tt with V2 from
  ideal sources (two 10-fin copies on the main tail, bisection of 0.25 mV): V2 - inn of -90, -60, -30,
  0, 30, 60, 90 mV gave thresholds of -87.3, -58.2, -28.9, +0.9, +30.9, +60.9, +91.2 mV; copies of half
  the input's size gave -28.0 ... +58.5 mV (not linear). With V2 from a resistor DAC inside the cell
  (one 5-bit R-2R ladder driven by NOR / NAND sign-magnitude decoding to vdd / 2 + vdd t / 64, summed with
  inn and vdd so that V2 = inn at code 0 for Vref code 32, 3.0 mV a code) the scratch transfer at tt was
  -95.8 mV at -31, -4.5 at 0, +89.5 at +31, every measured step 0.90 to 1.14 times the mean (ss: -90.0,
  -4.0, +84.6 mV): even. Without a capacitor on V2 (55 kohm Thevenin) code 0 sat at -63.9 mV and the range
  shrank to +70 / -35 mV: x2's swing kicks V2 through the copy's gate-drain capacitance. With 5 fF on V2
  (the even case) V2 settles in 0.3 to 0.6 ns, so every deck that starts from uic or changes the code a
  clock (benches/sa_slicer_tb.sp, the lane, the demux and DQS benches) needs V2's initial condition or a
  settling time: not done here, so that cell is not committed (open).
- Symptom: in the first slicer mismatch bench, three seeds with raw offsets of +25 to +42 mV ended 12 to
  15 mV off after trim while the model predicted 0 to 3 mV (tt, 20 seeds; worst 14.7 mV, 16.0 mV with
  doubled wire loads). Cause: the plant table was the seed's raw offset plus the mismatch-free transfer,
  but the input-gated trim fingers are stronger when the threshold sits at a higher inp, and a trim group
  of m fingers carried one 12 mV draw as if it were one device. Fix: a group of m parallel fingers draws
  sigma / sqrt(m) (the mean of m devices); each seed's table is the transfer scaled through its own two
  measured points (code 0 and the first trim found) and the logic searches it again.
- Symptom: the slicer bench's trim transfer depended on how many slicers shared its deck (code -31
  read 87.8 mV with the first pass's 33 slicers, 93.8 mV with 7), and deciding at an earlier clock edge
  moved it again (54.7 mV). Cause: one kit TIEHI and one TIELO drove the trim pins, the dly_cells'
  selects and the latches' clocks of every slicer in the deck; at tt the tie-high net read 0.39 / 0.60 /
  0.70 V at the first three clock edges (vdd 0.7 V) and 0.62 to 0.75 V after them, so each slicer's trim
  was still charging when it decided. Fix: a tie pair of its own for each slicer, started at its rails
  (benches/slicer_bench.py slicer_lines, slicer_ics; the aperture deck and the lane's training passes
  share it); the decision under test then comes at the second clock edge, and the bench's CPU fell by a
  third (654 against 944 CPU-s at tt).

## The statistical model (model/, bench model)

- Symptom: the first timing run read ck_f as having lost its strobes at four of six delay codes, its
  gaps 0.86 to 1.26 periods. Cause: each code was held 0.4 ns, and after a step of 16 codes the strobes
  took about 300 ps to settle (the switched loads recharge), so a window's strobes were still moving.
  Fix: 0.6 ns a code, read over the second half, codes in rising order.
- Symptom: the long channel's statistical eye was closed with a post-cursor tail summing to 170 mV. Cause:
  the post path's rising and falling steps, each read at the end of its 5 ns window, ended 1.8 mV (of
  86 mV) apart, the part of the skin-effect tail that the window cuts; the chain added that difference
  at every bit change as a constant cursor. Fix: each falling step scaled to end at minus its rising
  step's end (a larger mismatch than 10 % voids the run).
- Symptom: the jitter-alone known-answer test read 55.7 ps for 54.2 ps. Cause: the jitter kernel stopped
  at 6 sigma, where Q is still 1e-9, above the 1e-12 target. Fix: 9 sigma.
- Symptom: the chain's mean of a one sat 102 uV off the sum of its terms, and the support check failed at
  2.7 mV. Cause: the start level rounded to a bin (up to half a bin, 125 uV); and the linear split
  between bins spreads each pattern's mass by a bin a step, so the least level is not the worst case
  to a bin. Fix: the start level split between its two bins; the support held to a band of one bin a
  step below the worst case.
- Symptom: at ss the FFT check read 0.55 of the swing and the pulses 1.5 ns apart. Cause: the driver's
  20-80 % edge was read on the whole pad step, whose 80 % point at ss comes only with the far end's
  reflection (1.95 ns); and at ff the short channel's pulse has a twin-peaked top, whose argmax jumped
  19 ps. Fix: the edge read on the launched step (150 ps after the input's crossing), and each pulse's
  cursors read from the middle of its span above half its peak.
- Symptom: the model's eye at the tt lane's own pattern and strobes read 46.4 mV against the lane's
  89.3 mV (48 %), with 10.5 mV rms of waveform left after the constant offset. Cause: the data runs let
  the solver stride up to 4 ps between events; that cut the neighbours' short coupling pulses by up to
  9.9 mV (of 26) and moved the edge responses by up to 13.5 mV. Fix: the lane's 1.25 ps step (73.4 mV,
  17.8 %, 5.7 mV rms left), at four times the data runs' cost.
- Symptom: the model's eye at the lane's own pattern and strobes sat 8 to 22 % under the lane's (93.6 /
  67.4 / 63.7 against 101.9 / 86.4 / 75.3 mV at tt / ss / ff), and the Vref it chose lay 8 to 15 mV
  above the lane's eye centre at the strobes. Cause, part of it: no slice group carries the pre tap on
  the block runs' codes, yet the data run pulsed dpre and read the pad's answer as the pre path's
  one-UI pulse; that answer was only the pad still settling after the dpost events (about 0.3 mV held
  over the 5 ns window, which passed the 1.5 mV settle check), and the step built as the sum of 80
  shifted copies of it was a ramp of about 20 mV switched by every bit change. Fix: the data run drives
  no dpre event, the responses hold the dm and dpost paths alone, block runs on codes with a pre tap
  are refused, and a chosen pre tap is the dpost path's measured steps on the dpre input's timing.
  The other part (the driver's offset under continuous data) stays open: docs/attempts/model_agreement.md.
- Design finding, open: with both neighbours' crosstalk (their measured far-end coupling pulses of about
  -25 / +26 mV for a one-UI pulse of VDD behind 40 ohm, on the long channel) the long channel's eye at
  1e-12 is 0.173 UI at tt and closed at ss and ff; with intersymbol interference, 2 mV and 0.6 ps alone it is
  0.597 UI at tt and 0.346 UI at ss on the fixed codes (row eye_width_long).
- Symptom: with the model bench's Vref check failing the bench on the planted Vref DAC slip, signoff
  reported the row eye_width_short as "gave no value" (the bench exited 1), which it counts as a crash,
  not a catch. Cause: a training failure that the check decides was reported like a run that could not
  be made. Fix: a DAC that the check finds cannot serve ends the bench with the reason, vref_dac_ok = 0
  and the rows' eye widths 0 (no trained eye) and exit 0 (`untrained`); a check whose own ngspice run
  fails still exits 1. With the slip: eye_width_short 0 UI at tt and ff, the row missed (`signoff sim
  signoff/bytepodslice.toml model --corner tt,ff` on a clean clone of df28ceb with the patch applied; 107 s
  and 423 s of wall time, the Vref check's ngspice runs 146 and 453 CPU-s).

## The lane on trained codes (benches/lane.py, benches/lanetrain.py)

- Symptom: the first trained lane runs at tt, ss and ff printed the trained ZQ codes (ss: 104 / 101)
  and trims, but the deck's code ties were those of the fixed file (code 80, trims 0), and the ss eye
  equalled the fixed-code run's to 0.1 mV. Cause: lane.py runs as `__main__`, so the training module's
  `import lane` loaded a second copy of the file, and the trained codes went into that copy's table.
  Fix: lane.py enters itself as the module `lane` before it runs, and the run fails unless the deck's
  code table equals the trained codes.
- Symptom: with every wire load doubled at ss the lane erred on one bit of 256 while its eye at the
  strobes was 88.2 mV (the `.ci/run` of 15d2343). Cause: the eye was read, and the DQS code trained, at
  each strobe's 50 % crossing, but the StrongARM decides later: the failing bit's slicer input was
  -24.6 mV at the crossing and -0.6 mV 9 ps later. Fix: the slicer's aperture delay (an input step moved
  across the clock edge; benches/aperture.py) is measured in every training, and the lane's eye, the
  model's eye at the lane's pattern and the DQS code's choice are all at the decision instants (crossing
  plus that delay). The lanes at doubled wire loads keep the fixed DQS code chosen at the nominal load,
  so at ss their eye at the decision instants is 74.9 mV against 90.7 mV at the crossings (pending
  eye_height_wire2x) until they are retrained at that load.

- Symptom: the first PRBS15 and PRBS31 lane runs (`make lane_prbs15` and `make lane_prbs31` at tt, ss
  and ff on a clean clone of 853f02e) all ended after their block runs, before the deck: "timing: dpost
  lacks crossings of some kind: ['even_fall', 'odd_fall', 'odd_rise']". Cause: the model's timing run
  builds its stimulus from the lane's (lane.stimulus), which had taken the run's pattern; the PRBS15 and
  PRBS31 windows start on the pattern's longest runs and the all-ones state's sparse bits, so some
  kinds of cursor-input crossing (parity and direction) never came in the timing run's window. Fix: the
  timing run asks for PRBS7 whatever the lane's pattern (model/blocks.py timing_deck, lane.stimulus
  `order`); only the lane's deck and the model's eye at the lane's pattern take PRBS15 or PRBS31.

## The neighbours launched as the victim (model/xtalk.py, benches/lane.py)

- Symptom: the neighbours' near end, driven by the source made to reproduce the victim's pad edge,
  missed that edge by 16 % of its swing (tt, long channel). Cause: the source was the pad edge
  through a first-order inverse of the near end, with the lag read as the area between a unit step
  and the near end's step; that near end is a fast rise of about 3 ps to 0.49 V a volt and then a creep
  to 0.515 V over 150 ps (the package and line), which the area counts as 5 ps of lag. Fix: the
  source solved by least squares against the near end's own step response over the launch, with a
  small weight on its roughness: within 0.33 % of the swing, with no overshoot of the source.
- Design finding, open: with both neighbours launched as the victim (the driver's measured pad edges,
  6.9 ps 20-80 % at tt, the same tap, the victim's pad timing) and their skews within the byte's
  +-10 ps, the long channel's eye at 1e-12 is 0.278 UI at tt on the tap chosen on that eye (5 dB post,
  no pre), against 0.590 UI without the neighbours (row eye_width_long, at least 0.35: not met);
  across the budget its width runs from 0.321 UI (both neighbours 3 ps early) to 0.278 UI (both 10 ps
  late). The ALU's pre tap, whole two-slice groups (10 % of the units at code 80), narrows the eye at
  every post setting (scratch run of the model bench's choice on the tt block runs of branch xtalk).

## Runs side by side (benches/ngbatch.py)

- Symptom: in CI's run of 514dfbb the model bench at ff failed in its block run data_long (ngspice exit
  1) while its other two runs, the tt and ss benches and the same deck in earlier runs passed. Cause: the
  three block runs of a corner start side by side in one folder, and each wrote that folder's .spiceinit
  by truncating it and writing it again; an ngspice that read it in between found no OSDI line and no
  FinFET model. Fix: the file is written under another name and moved into place (os.replace), and left
  alone when it already holds the same lines; a test fails on any write to .spiceinit in place.
- Symptom: the driver and tx benches, started side by side in a fresh tree (`signoff sim` on a copy
  with no build/logic), exited 1 in the ALU runner's Verilator build: "c++: fatal error: Killed signal
  terminated program cc1plus" in one, "internal compiler error: Segmentation fault" in the other. Cause:
  both built rtl/alu.sv into the same folder at once, each removing the other's object folder while it
  compiled (`.ci/run` builds the runners in its tests before `signoff run`, so CI had not met it; the
  trainer's build held a lock already). Fix: logic/verilated.py holds an exclusive lock on the build
  folder over its check and build; a test starts three builds at once on a stand-in verilator and
  counts one build (it counts three on the code before).

## The store of runs and a bench's own output files
- Symptom: a `.ci/run` of 16b0643 on a clean clone into which the store of runs of the `.ci/run` of
  469ae78 had been copied stopped the driver bench at every corner: "wrdata file not found:
  .../driver.dat". Cause: the driver bench runs its deck through the store (benches/zq_bench.py
  run_ngspice) without naming the wrdata file it reads back, so a run read from the store came back
  with its log alone; from an empty store (every CI so far) each driver deck is made in place and
  never read, which hid it. Fix: run_ngspice takes the files the caller reads back (`outputs`), the
  driver bench names driver.dat, and the store's key and copy then carry it
  (tests/test_zq_bench.py).

## The logic through the stock OpenROAD flow (flow/)
- Symptom: after the clock tree, the worst setup slack was -3.16 ns at a 1 ns word clock, on registers
  of the clk1 domain. Cause: the flow's port buffers put one on the clk1 output, a load of the word
  clock's net, and the tree builder then skipped the whole net ("already has clock buffer", CTS-0105):
  1,725 registers hung on one BUFx4. Fix: no port buffers (DONT_BUFFER_PORTS = 1 in flow/config.mk;
  the SDC gives the ports' drivers and loads); the tree builder then finds clk1 with its 1,725 sinks.
- Symptom: global placement stopped on signal 6 (an index out of range in OpenSTA's required times,
  under the timing-driven mode's rebuffering, with the slow and fast corners loaded). Cause: the tool
  in that mode. Fix: placement by wire length and routability (GPL_TIMING_DRIVEN = 0); the repairs
  after placement and after the tree do the timing.
- Symptom: the setup repair after the tree ran at about 4 s a pass on 1,613 failing endpoints and had
  gained 0.18 ns of 1.66 after 70 passes. Cause: paths far beyond their period (next note); each pass
  is a timing update at two corners. Fix: the setup repair works on the worst endpoint alone
  (TNS_END_PERCENT = 0) for a bounded count of passes (BYTEPOD_SETUP_PASSES: -max_passes bounds each
  endpoint's passes, and -max_iterations 30 did not stop it at 30), and hold repair runs to its end.
- Symptom: the logic misses setup by far. OpenSTA at the slow corner on the flow's synthesised netlist
  of the logic with the shared ALU, the reset synchronisers and the RX crossing (ideal clocks, the SDC of
  flow/byte_top.sdc, 5 % derate): -1.47 ns at g_lane[2].u_prbs.errors (clk1), -0.77 ns at
  g_lane[4].u_des.shift (clk2), -0.38 ns at g_lane[2].u_des.shift under the crossing's maximum delay
  from ck2_rx, -0.03 ns at u_rx_cdc.mem (ck2_rx); after the tree and the flow's repair, -1.74 ns (the
  flow's view with both corners loaded) at g_lane[1].u_prbs.errors, with 2,163 endpoints failing.
  Cause: rx_word loads on the clk2 edge where clk1 falls and the word clock reads it half a word clock
  later, and the PRBS checker does all of its work in that half clock (the prediction of 16 bits, their
  comparison, a 16-bit count of the errors and the saturating add: about 1.9 ns of ASAP7 gates at the
  slow corner); des8to16's search compares the 16 shifts of a 32-bit window that starts at the crossing's
  read multiplexer (or at b) and picks the first within one 500 ps clk2 period. Fix: the last note of
  this section.
- Symptom: the detailed router's first pass on the logic with the shared ALU (25,660 cells after
  synthesis, 1,510 port bits, 40 % utilisation) took 20.3 minutes on 3 threads and left 6,160 markers,
  most on M2 (2,172 end-of-line keep-out, 1,169 rechecks, 492 shorts) and M3; 81 % of the 113 mm of wire
  lay on M2 and M3, little above M4. Cause: not found yet (pin access took 5 minutes in global routing
  and again in detailed routing). Fix: not found yet; the next runs to try are a higher
  ROUTING_LAYER_ADJUSTMENT or a top routing layer that spreads the wires upwards, and a lower density.
- Symptom: the PRBS checkers' error counts and des8to16's search missed setup in the stock flow (the note
  above). Fix: the checker registers its input word, then a locked word's error bits, then their
  count, and adds that (the count follows the received words by three word clocks, the hunt by one);
  des8to16 registers its sixteen comparisons with TRAIN and decides on them one clk2 edge later (the
  same shift index; the data path and its latency are unchanged: the logic bench reads 4 word clocks
  as before).

## The sequencer's trim, settle and reset (rtl/seq.sv, rtl/alu.sv)

- Symptom: the trim left up to a whole step on one side of zero, also where the code on the other side
  of the crossing lay within a fraction of a step of it. Cause: the search kept the first code past the
  crossing; a sign decision cannot say which code of the last pair is nearer. Fix: the vote counts at
  both codes of the last pair are kept and the one nearer half the votes wins (the slicer's noise makes
  the count fall short of 0 or 15 near zero); where both counts are 0 and 15 the rule is the old one.
- Symptom: the next-state logic with the search's old tasks (begin_phase, fail, probe_at) called from
  always_comb drew Verilator's MULTIDRIVEN on every variable they wrote. Cause: a task's writes count as
  another process. Fix: the three actions are macros inside the always_comb.
- Symptom: Icarus refused "state_n = (P == P_ALU) ? S_ALU : S_SETTLE" ("requires an explicit cast")
  where Verilator and yosys's read_slang took it. Cause: Icarus types the conditional of two enum
  constants as its base type. Fix: an if/else.
- Symptom: `signoff sim signoff/bytepodslice.toml sa_slicer --corner tt` on the working tree at ab02a30
  printed no figure ("phase 2 slot 22: the threshold lies outside its window"; its log: trim +79.7 /
  -84.2 mV, the 15 to 16 step 2.91 times the mean). Cause: not looked into (the bench's windows against
  the uneven binary steps; the same kind of void as its ss run). Fix: none here; the trim's settle
  takes the figures of the bench's header instead.

## The byte's logic: fixed PRBS networks, resets and the RX word clock (rtl/)

- Symptom: writing the PRBS mode from PRBS31 to PRBS7 without a load could leave the generator sending
  zeros for ever. Cause: the generator kept its state across the change and cut it to the new mode's N
  bits; a PRBS31 state whose low 7 bits are zero (1 in 128) becomes the all-zero PRBS7 state, which never
  leaves zero. Fix: a change of mode reloads the seed, as a load does (rtl/prbs.sv); the logic bench's
  case prbs_mode_change switches at such a state, and fails (zeros after the change) with the reload left
  out of a copy of the RTL.
- Symptom: the reset test's planted fault (the reset of ser16to8's held half removed) stopped making any
  output unknown once ser16to8 loads on the clk2 edge where clk1 rises. Cause: while the clk2 domain is
  in reset the divider holds ph at 0, so the unreset half loads on every clk2 edge in reset and is known
  before d reads it; the fault no longer was one. Fix: the held half takes no reset in the design, and
  the reset test's planted fault is now tests/faults/reset_rdata_unreset.patch (rdata's reset removed:
  unknown through reset, since clk1 stands still then).
- Symptom: rx_word and its checker on a word clock divided from ck2_rx would read, in a zero-delay RTL
  simulation, the ck2_rx registers' new values on the edges where the divided clock rises (the derived
  edge comes a delta later), where the routed block, with its hold repaired, reads the old ones.
  Cause: a ck2_rx register that a ck1_rx register reads changing on a rising edge of ck1_rx. Fix: none
  does (rtl/des8to16.sv): rx_word and the encoded match (hit_k, any_hit) load only on the ck2_rx edges
  where ck1_rx falls, and ck1_rx's registers read them half a word clock later; the SDC's hold check on
  them is against their next load.
- Symptom: in scratch runs of the stock flow to detailed placement (OpenSTA at slow, placement
  parasitics, before any timing repair; working trees, not clean clones) des8to16's rx_word missed its
  500 ps by 574 ps, the search by 356 ps, ser16to8's d by 175 ps, the checkers' hunt by 341 ps. Causes:
  the held shift reached rx_word through index subtractors; one copy of each divider's state drove 128
  and 384 loads through chains of up to 7 buffers; synthesis merged the checkers' mode copies back into
  one driver of all eight; and the flow maps at a 1000 ps target, so abc leaves any path under 1000 ps
  as small as it can, 2 GHz ones too (a one-hot AND-OR came out as a chain of ORs). Fix, in part: one-hot
  selects of the shift (sel), the match encoded on ck2_rx before the search, a divider copy a lane, the
  mode copies in keep_reg (keep_hierarchy): rx_word -221 ps, the search -132 ps, ser16to8 met, the hunt
  -91 ps before repair. rx_word written as rotations of b and w0 (a barrel of 2:1 levels) read worse
  (-317 ps, from the held shift's fanout of 61) and was not kept. Left open: abc's target for the 2 GHz
  logic (the flow's ABC_CLOCK_PERIOD_IN_PS) or a repair that restructures.

## DQS path: matched phases (cells/dqs_lat.sch, spice/dqs_path.sp)
- Symptom: ck_f rose 3.3 to 7.3 ps earlier against its own pad crossing than ck_r against its own
  (delay_f against delay_r in the dqs_path bench at tt, ss and ff, both loads, on a clean clone of
  f4bd5a6), so the falling-edge strobe sat 57 to 61 ps after the rising one, not 62.5. Cause: a drive
  asymmetry between the two half-rate phases' slaves. dqs_lat was dqs_div's slave alone, its
  transmission gates fed straight from dqs_div's nfin=4 outputs (each with a delay rail's load behind
  it), where dqs_div's own slave is fed by its nfin=2 master inverters mk / mbk; and its clock pair
  drove half of dqs_div's gates (no master). At ss with doubled wire loads r0 to a0 took 43.4 ps,
  f0 to b0 38.3 ps. Fix: dqs_lat copies dqs_div device for device along the slave's path: nfin=2
  input inverters d -> mk, db -> mbk feed its slave, each loaded with a weak keeper gate into a
  replica master node as in dqs_div; a replica of dqs_div's master (its gates, keepers and inverters,
  carrying no signal the latch uses) puts dqs_div's load on the clock pair and on each output; one
  nfin=2 inverter on each output is the load that dqs_lat's input inverters put on dqs_div's. The
  latch now takes a / ab on d / db (q = d).
  After the fix, without mismatch, ck_f's lead reads -0.1 ps at tt and -0.3 ps at ss with doubled wire
  loads, and the two phases' clock-to-q 44.1 and 44.4 ps there (scratch copies, every draw zero, of the
  dqs_path bench's runs on a clean clone of d661de1); with the byte's draws -3.1 to 1.8 ps
  (spice/dqs_path.sp).

## The flow as a bench (flow/)

- Symptom: after the tree, the flow's hold repair could not mend rdata (-0.371 ns at rdata[26], the
  repair's own view with both corners loaded; `signoff sim signoff/bytepodslice.toml flow --corner tt`
  on a clean clone of b6edc4f, stopped after global routing). Cause: rdata read the clk2 domain's status
  through the register read's multiplexer straight to the port, whose hold check counts from the word
  clock's mean arrival; the word clock reaches its registers through clk2's tree, the divider and a tree
  of its own, so a clk2 register launches well before it, and no delay fits in the setup budget of the
  same path. Fix: rdata registered on clk1 (rtl/regs.sv); on a clean clone of 2e28e52 the hold repair
  after the tree then ended at +0.0086 ns in its own view (262 buffers).
- Symptom: the flow took far more than its CPU budget in two steps that route nothing: pin access took
  21 minutes 47 seconds of CPU in global routing and 22 minutes 25 seconds again in detailed routing
  (29,544 instances, 275 unique, 19,295 groups; clean clone of 2e28e52). Cause: the stock flow runs the
  detailed router's pin access before global routing and the detailed router runs it again. Fix: not in
  the committed flow yet: `detailed_route -no_pin_access` on that run's global-routing database went
  straight to track assignment (the access points are kept in the database), which would take the second
  pass out; the first is the cost of the cells themselves.
- Symptom: pin access and the detailed router's second pass (above), measured after the fix. Cause: as
  above. Fix: the flow passes `-no_pin_access` to the detailed router (DETAILED_ROUTE_ARGS), and with a
  site of padding on each side of every cell the first pin access took 0.7 CPU-minutes against 21.8
  (27,314 groups, 282 unique instances; `signoff sim` of the flow on a clean clone of 0523114, attempt 4
  of the flow's attempts); the looser floorplan's longer wire cost its second routing pass 21 CPU-minutes
  more, and its first pass left as many markers as the dense one.
- Symptom: the routed block read 12 max-slew violations at slow, one OR3x1 enable driving 14
  trim-register inputs at 328 ps against the 320 ps limit (attempt 5 of the flow's attempts, `signoff
  sim` of the flow on a clean clone of 06276a0; attempts 3 and 4 read none). Cause: slew is repaired
  only after placement, on the placement's wire estimate; the extracted parasitics after routing put
  the net a few per cent over, and nothing repairs after routing. Fix: slew and capacitance repaired
  20 % past their limits after placement (`SLEW_MARGIN`, `CAP_MARGIN` in flow/config.mk); attempt 6
  (clean clone of 026c2ba) reads 0 violations at both corners.

- Symptom: the flow stopped in the tree's step with `[ERROR CTS-0114] Clock clk1_port overlaps a
  previous clock` (`signoff sim signoff/bytepodslice.toml flow --corner tt` on a clean clone of 3dc99bd,
  3.8 seconds into the step). Cause: the SDC defined a generated clock on the clk1 port (for the port
  budgets of the register bus against the clock the controller has); the port hangs on the net whose
  tree the builder builds, and the builder refuses a second clock on that net. Fix: first the port
  clocks defined only once the tree was built (6faf654), then none (below).
- Symptom: with the port clocks defined after the tree (clean clone of f21278e), the flow stopped at
  its hold gate after the tree: hold -0.1943 ns at slow and -0.1192 ns at fast, wdata[4] into
  u_regs.bank_long[164], as with the hold repair left out; the repair had inserted 273 buffers and none
  on the register bus ("Unable to repair all hold checks within margin", its worst -434.6 ps at that
  endpoint, unchanged over its iterations). Cause: in the repair's session, which holds both corners,
  the generated clock on the port took its latency from the other corner (193.9 ps at the slow corner's
  hold check against 380.9 ps with the slow corner alone), so the repair saw -435.6 ps of hold beside
  193.5 ps of setup slack and could insert no delay. Fix: no clock on the ports; the register bus's and
  rx_word's budgets count from clk1 and ck1_rx with `-reference_pin` on their own ports once the tree is
  built (flow/byte_top.sdc), which read -194.3 ps of hold and 432.0 ps of setup at slow on that run's
  4_cts.odb in a session of both corners as in one of the slow corner alone.

- Symptom: with the register bus's budgets by reference pin (clean clone of e30f0a8), the flow stopped at
  its gate: hold -0.0084 ns at slow and -0.0252 ns at fast, addr[5] into u_regs.bank_long[40]; the hold
  repair ended 18.6 ps short there in its own view after 669 buffers. Cause: addr also starts the
  register read into rdata, and the repair would not lengthen a path whose setup it would break. Fix:
  the hold repair after the tree may spend setup slack (`-allow_setup_violations`, flow/post_cts.tcl);
  on e9f61ac hold reads +0.0341 / +0.0021 ns after routing. A register on addr at the block's boundary
  would take the read's depth off the port's path (rtl/, not done here).
- Symptom: the flow bench's run under signoff took 1 thread on an 8-core machine (NUM_CORES=1 in every
  step; clean clone of 50eb6a3). Cause: signoff sets OMP_NUM_THREADS=1 for a bench's command, and
  nproc returns that. Fix: flow/flow.tcl reads the cores with OMP_NUM_THREADS and OMP_THREAD_LIMIT
  unset (`machine_cores`, with its test); the run on e9f61ac took 4.

## The byte's logic: the setup paths left by the placed block (rtl/)
Scratch runs of the stock flow to detailed placement (flow/config.mk with the byte's SDC for the RX
word clock, no timing repair), OpenSTA at the slow corner with placement parasitics, ideal clocks; each
on the RTL of the commit named (its files as committed).
- Symptom: the trim's nearer code missed by 610 ps (tr_good, tf_good), and the ZQ codes, the engine's
  state, its counter and error code by 400 to 505 ps (e1d446d). Cause: one clock held the vote count's
  majority, the new interval, its width (a subtraction) and middle (an add), and then either the next
  probe, the ZQ pass's nearest code (an add) or the trim's two distances, their comparison and the trim
  code: 20 to 25 gates at slow. Fix: the interval is registered on the decision's clock and the rest
  taken the clock after (rtl/seq.sv, S_STEP), the trim code of both ends formed beside the comparison;
  the training takes 124 clocks more (12643, was 12519). At 2248a6d the seq's worst is -102 ps (a_load,
  the ALU's channel count) and -80 ps (step), before any sizing.
- Symptom: des8to16's rx_word missed its 500 ps by 215 ps and the alignment search (shift, hit_k) by
  108 to 159 ps (e1d446d). Causes: b came from its port with 40 % of the period gone into a 16:1 choice;
  synthesis shared the ORs of the selects above bit j (the terms that took pre[j]) between the sixteen
  bits as one chain of eight OR3s (228 ps short with b registered first); the encoded match reached the
  search in half a word clock. Fix: b only registered, the word's part in w1..w3 chosen into pre on the
  edge before, rx_word an 8:1 choice of w0 ORed with pre, the comparisons registered on every edge and
  held in hit_q at ph = 1, their encoding registered on ck1_rx before the search (RX latency 1500 ps,
  was 1000: rx_latency_words 2, the specification's limit). At 2248a6d: rx_word -48 ps, pre -144 ps,
  both behind the ph enable's fanout (one copy of ph for 48 enables of its lane, through four
  buffers); fixed with three copies of ph (keep_reg). At c12c498 no ck2_rx endpoint fails.
- Symptom: the PRBS checkers' error count missed its 1000 ps by 223 ps (e1d446d). Cause: synthesis
  mapped the saturating count + nerr_q as one 16-bit ripple of half adders. Fix: a carry select (the
  low byte's add beside the high byte's increment); met at c12c498.
- Symptom: after S_STEP the seq's paths from it missed by up to 167 ps (step, tf_good; c12c498).
  Cause: the subtraction hi - lo of the test whether the search goes on, ahead of the state's decode.
  Fix: the width kept as a register (wid); at a3258c3 the seq's interior is met but for a_load
  (-56 ps, the channel mode's fanout into the ALU's settings compare).
- Symptom: vref_code and dly_code missed their port budget by 312 ps and a_load by 215 ps (c12c498).
  Cause: the one chan_mode flip-flop drove the 180 bank selects through a chain of eight buffers.
  Fix: a copy of MODE a channel (rtl/regs.sv); at 671ec7c both met.
- Left open at 671ec7c (the same run, before repair): rdata -296 ps and the bank writes -193 ps, the
  PRBS seed -53 ps and tx_prbs -56 ps, all from addr, we and wdata, which the SDC's budget puts at half
  the word clock; the seq's registered outputs trim_r and trim_f -377 and -330 ps (their ports met;
  at a3258c3 the ports read -297 and -285 ps as decodes after the state), the path from the phase
  register's fanout of 16 through the next state's decode; the checkers' hunt run -55 ps.

## The read training (rtl/seq.sv P_RD and P_RV, tb/test_seq_rd.py)

- Symptom: on the tt table two lanes' Vref codes came out two codes below the centre of the window at
  the pass threshold (35 against 37; rd_tt and rd_two_dq, which share the plant's seed), where the
  check asked for one. Cause: not the rule (the trained codes equal the scan's rule on the outcomes the
  takes saw, exactly): a code near the window's upper edge (BER 4e-5 a bit, a 2.8 % chance of an
  error in a step's 512 bits) drew an error, which split the run, and the widest run kept its lower
  part; code 24 below (a 23 % chance) passed. The pass at a code is one draw of 512 bits, so a code
  whose chance lies between a few % and 97 % can go either way. Fix: the bench checks each search
  against the scan's rule on the takes' outcomes (exact) and within one code of a window centre the
  plant's pass chances allow, each code between 2.5 and 97.5 % taken either way (tb/rdtrain.py
  centre_span); the codes more than one code from the threshold's centre are counted as
  rd_centre_miss (4 at ab61777 and a05aa44). The RTL is as decided (no error in a step); a rule that allowed one
  error a step would make such splits a hundred times rarer. From 9a4acbd every scan bridges a lone
  failing code instead (docs/attempts/read_training.md): rd_centre_miss 0 in the logic bench on clean
  clones of 9a4acbd and 9ed8698.
- Symptom: the first open-window case (a lane with no eye below code 50) found no open run. Cause: the
  case, not the logic: the eye at code 63 of that table was closed, so the run above 50 ended before
  63. Fix: the case sets the lane's skew so that its code 63 lies on the plant's widest-eye instant.
- Symptom: with the fine delay scan (each coarse edge scanned again at every code at the trained Vref)
  the first run of the seq_rd cases, on a working tree, read rd_deskew_ff's distance worse than the
  rule before it. Cause: at ff the lanes at +0.11 to +0.25 UI of skew have a window that reaches code
  0; at the trained level its closed edge moved 2 to 4 codes outwards while the edge at code 0 could
  not, so the fine window's centre moved a code later, away from the eye's. Fix: a lane whose fine
  edges touch one end of the range alone keeps its coarse window (rtl/seq.sv; scripts/rd_centring.py
  on a clean clone of 9ed8698, attempt2_fine_open: 1.82, 3.86 and 5.91 ps without it against 1.57,
  2.66 and 4.67 ps with it); rd_deskew_ff 4.67 ps in the logic bench on clean clones of 9a4acbd and
  9ed8698.
- Symptom: the flow's worst setup path (main 9de4558, slow corner, 1 GHz with 5 % derate) ran from the
  phase register to rd_dly, -771 ps, through 1.73 ns of logic; a quick estimate of seq alone (yosys to
  the ASAP7 SS RVT libraries with abc buffering to a fanout of 12, OpenSTA with ideal clocks at 1000 ps
  and 5 % derate; a script outside the repository) read that family -1,246 ps through 24 cells.
  Cause: every lane's scan update (a decode of the state, the run's subtractions and the kept run's
  comparison, the centre's adder and the fine scan's code) sat in one clock behind the next-state
  logic, and rd_dly and rd_vref were loaded from the next state through the fine scan's adders. Fix:
  one update unit for the eight lanes, three register stages, during the next step's settle wait, and
  every code under test loaded from registers only (rtl/seq.sv, "The update unit"): the same estimate
  on a clean clone of 70b502e reads the read training's worst endpoint +86.1 ps (11 cells, the phase to
  the first take's lock register) and the worst into rd_dly and rd_vref +151.3 ps (9 cells); seq with
  NCH = 9 and LANES = 8 went from 16,708 to 14,480 cells in that estimate's synthesis. Left open
  there: the trims' output registers trim_r and trim_f, -116.4 ps (20 cells, from the phase through the
  next state; -920.6 ps on 9de4558 in the same estimate, behind the read training's paths), the path
  noted under the flow above; paths into the ALU step's registers (u_alu.s_p_pu and the like, -1,632
  ps with the ALU's multicycle paths stated as the SDC states them) are the worst of seq in that
  estimate, and not the read training's.
- Symptom: a status crossing that stops (the RX word clock stopped, or its domain held in reset)
  passes every code: u_rx_stat keeps its last word, so both takes read the same lock and count
  (tb/test_seq_rd.py rd_stale_status, the status frozen in the coarse scan's step 15 with every lane
  locked, run on 9de4558's seq with that case's rd_stale left undriven: done, no error, delays 38 and
  39 with widths 47 to 49, where rd_tt's live status trains them near 30, and Vref 31 with a Vref
  window of every code, width 63). Cause: the seq read
  only lock and count, never whether they were new; `stalled` reached only rx_slip. Fix: rd_stale
  (u_rx_stat's `stalled`) into the seq, sticky through the read training and checked at each step's
  and each scan's end: error 15, no pair written (tb/test_seq_rd.py rd_stale_status). A stall shorter
  than RX_STALL that ends by itself is still not seen.
- Symptom: the coarse scan's bridge can join two windows of the delay line. At the register's Vref
  after one training (the trained level, where a retraining's coarse scan runs) the narrowest closed
  span between two windows on the ss table is 4 codes, two coarse steps; with each coarse code drawn
  with its pass chance, 9 of 18,000 coarse runs at ss joined two windows with the bridge and none
  without (tb/rdtrain.py coarse_joins at ss, the nine skews of scripts/rd_centring.py, seeds 1..2000,
  on 342749b). Cause: the argument for the bridge took the closed span at Vref 32 (8 codes at ss), not
  at the trained level. Fix: no bridge in the coarse scan (a failure closes the run); a chance failure
  near a window's edge is mended by that edge's fine scan, and the Vref and fine scans keep their
  bridge (tests/test_rdtrain.py test_coarse_scan_at_the_trained_level_joins_no_windows,
  tb/test_seq_rd.py rd_no_bridge and rd_retrain_ss).
- Symptom: rd_open read 0 for a lane whose fine edge reached code 0 while its coarse window (2..8) did
  not, and which then kept its coarse window (the fallback above). Cause: the open flag was taken from
  the window kept, so the fallback dropped the fine edge's touch. Fix: after the fine scan the flag is
  also set where a fine edge touched 0 or 63 (rtl/seq.sv, tb/rdtrain.py train_rule; tb/test_seq_rd.py
  rd_open_fallback).
- Symptom: byte_top's dly_code and vref_code left through a multiplexer (rd_on ? rd_* : reg_*) whose
  select and both inputs changed on one edge at the training's end (the bank took the pair as rd_on
  fell and rd_dly went to 0), so the analog codes could glitch there. Fix: the seq holds the trained
  pair on rd_dly and rd_vref after the write and drops rd_on a clock after the bank holds it: when the
  select changes, both inputs carry the same codes and neither moves (no extra clock on register
  writes and no 96 more reset flip-flops, which registering the outputs would have cost).
- Symptom: benches/rdlane_rtl.py gave all eight lanes one table and checked lane 0, so a lane mixed up
  with another would not show. Fix: lanes 1..7 see their own fine-scan failures (tb/test_rd_lane.py
  VARY) and every lane's write is checked against the rule on its own passes (tests/test_rdlane_rtl.py).
- Symptom: the sequencer's text argued the Vref waits of the read training (RD_VSETTLE = 48 after a code
  step, RD_VJUMP = 160 after a jump) and the trim's 32-clock wait from a time constant of the Vref DAC's
  node of 16.8 ns at tt (24.2 ns with the resistance and the decap both spread by 20 %), and the read
  training's plant (tb/rdtrain.py) and `docs/design.md` let the node follow its code as that lag; the
  DAC as drawn settles far more slowly, so those waits do not settle its node and, on transistors, the
  Vref and fine scans would take their codes before it has. Cause: the time constant was the ladder's
  resistance at code 32 (8.4 kohm) with the 2 pF decap alone; the decap charges through the six series
  nfin=1 transmission gates of the code's path in the tree as well, which that figure left out (the
  cell's text gave the gates' size from leakage alone). Fix, in the documents only: the figure and the
  settle arguments built on it withdrawn from rtl/seq.sv, the waits said to be waits that do not settle
  the node; the plant's lag named as the ladder's RC, faster than the DAC as drawn; the datasheet's
  training row says the windows' centres are on the logic bench's plant, and that the lanes run on the
  model's Vref codes. Not done: the waits are as they were and the DAC is as drawn; no bench measures
  the DAC's settling, and the read training's Vref scan has not been run on transistors.

## DQS path: the delay code's carry into bit 5 with the byte's mismatch (spice/dqs_path.sp)

- Symptom, open: ck_r is not monotonic in the DQS delay code. From code 31 to 32 it comes 1.10 /
  1.44 / 0.82 ps earlier at tt / ss / ff, while ck_f goes 2.09 / 4.11 / 1.08 ps later; every other
  measured step is positive (the dqs_deskew runs of `make dqs_drift`: codes 0, 8, ..., 56, 31, 63 and
  the trained codes, on clean clones of 45e6eb1 and 99d91bc; "Read retraining", section 2). Cause,
  as far as read: at the same carry ck_r's even and odd periods part (ss: 122.9 / 126.7 ps at code 31,
  120.5 / 129.2 ps at 32), so on one of the two a rails the four bit-5 cells add less delay than the
  lower bits' 31 units and one, with the byte's fixed-seed draws; which devices' draws do it was not
  looked into, nor whether the cells without mismatch carry positively at every corner. Fix: none
  made. The read training must not assume a monotonic map (a sweep of every code with the middle of
  the passing ones is not misled; a search for the eye's edge can settle one code off there). A
  bit-5 weight a little above 32 units would keep the carry positive under mismatch at the cost of a
  larger step there.

## The read lane (benches/rdlane.py)

- Symptom: the first read-lane run (scratch, tt, the fixed codes of benches/lane_codes.toml, 64
  compared bits and 32 bits after them) compared 61 bits, not 64, with no error, so a code that
  decided every bit right would not have passed. Cause: the read's latency from the DRAM's launch to
  the rx_demux outputs is about 15 bits (alignment shift 27, counting the 12 bits before the first
  read), and 32 bits after the compared ones did not bring the last three out of the demux before the
  run ended. Fix: 40 bits after them (TAIL_BITS), and alignment shifts tried up to 48
  (MAX_LATENCY_BITS), for the longer DQS insertion at ss.
- Symptom: in the search at ss (`make read_lane CORNER=ss` on a clean clone of 7307685) the coarse
  codes 50 to 56 compared 63 bits, not 64 (code 50 with no error), and were counted as fails. Cause:
  at those codes the strobe's insertion put the demux's last word read past the run's end, so 40 bits
  after the compared ones were still one bit short there. It left the search's answer as it was: the
  window kept is 8 to 12 whether code 50 passes or fails (of it and 28 to 34, widths within RD_TIE of
  each other, the earlier; 48 to 50 would be 2 codes wide). Fix: 48 bits after them, and
  the runs that compare fewer bits counted and printed (rd_lane_short_runs).
- Symptom: the first two corners' searches (`make read_lane CORNER=tt` and `CORNER=ss`, each on a
  clean clone of 7307685, side by side on the 8 cores) ran their 114 and 113 pairs, and then both
  judge runs failed: "no eye at the strobes: 124 (tt) / 120 (ss) strobes carry the 256 compared
  bits". Cause: the DRAM's sources drifted. Read from the ss judge run's waveforms: dqs_t at the
  receiver swung 0.45 to 0.62 V in its second nanosecond and 0.80 to 0.98 V in its last (above the
  0.7 V supply), so the DQS receiver stopped toggling after about 10 ns, and the DQ pad's highs rose
  from 0.58 to 0.72 V. The per-unit edges of `benches/lane_neighbours.toml` end (at +150 ps) with
  rising and falling steps that differ by 0.26 mV a unit at tt (0.035344 against -0.035089 V; 0.20 mV
  at ss, 0.18 mV at ff), and each rise and fall pair leaves that much behind, times the path's units:
  on the ss strobe's 1010 its lows rose 0.36 V over 16 ns (2 to 4 ns against 18 to 20 ns), about
  2.8 mV a strobe period. So the searches' outcomes were made on levels that moved through each run
  (about 0.1 V on the strobe lines over a search run's 8 ns): they are void, and no figure of theirs
  is kept. Fix: the read lane's sources take each
  path's rise and fall scaled to the mean of their final steps (lane.py balanced_shapes,
  neighbour_source balanced=True), so that a rise and a fall cancel; `tests/test_rdlane.py` holds a
  400-bit strobe's levels within 1 mV at every corner with it, and finds them 20 mV or more off
  without it. Open: the lane bench's own neighbour sources (n1, n2, n3 in the CI lanes) are made from
  the same shapes unbalanced; their PRBS7 has fewer edges than the strobe and they are aggressors
  only, so their levels drift more slowly, and what that does to the CI lanes' crosstalk was not
  measured; balancing them changes every CI lane's deck, which was not done in this stop.

## The ALU made smaller (rtl/alu.sv)
- Symptom: Verilator's lint stopped on circular combinational logic through `n_c`. Cause: one
  always_comb block both chose the shared multiplier's operand (the side's code) and used its product
  (the post target). Fix: the code's choice and scaling in a block of their own, ahead of the multiplier.
- Symptom: with m and ph cleared only at the end of S_PRE (as before the multiplier was shared), a start
  during a run gave the next run a wrong length (tests/test_alu.py test_restart_drops_the_run_in_progress
  on that version). Cause: the shared multiplier's operands are chosen by ph, and S_PRE read the dropped
  run's ph. Fix: m and ph cleared on the start clock.
- Symptom: `make logic` failed on VARHIDDEN in rtl/alu.sv. Cause: a local `d` in a function hid
  byte_top's port `d` in Verilator's view of the whole byte. Fix: the local named `dif`.

## The byte's logic: the receive and transmit words' paths of the routed block (rtl/)
The routed block's setup figures below are those of `make flow` on main 9de4558 (slow corner, 5 %
derate, routed and extracted); the fixes were not routed again in this work. The "floorplan" figures are
the stock flow's synthesis and floorplan (`make -C $FLOW_HOME ... floorplan` with flow/config.mk, one
thread), timed by OpenSTA at the slow corner with ideal clocks, no wires and no repair, worst slack into
each group of registers: on 9de4558 and on the commit named.
- Symptom: des8to16's `sel` missed by 268 ps. Cause: sel reloaded on every ck2_rx edge from the ck1_rx
  register `shift`, half a word clock after ck1_rx rises less ck1_rx's later insertion; and no
  exception was true, since the word after a change of shift was used. Fix: sel loads only on the edges
  where ck1_rx rises (a two-cycle path from shift, its exception in flow/byte_top.sdc), pre from sel, and
  the alignment search, which alone changes shift, skips the one word of two shifts (rtl/des8to16.sv).
  A first form that took pre from shift's decode (no mixed word) left the paths into sel and pre at
  +38.6 ps on the floorplan (18d410f; +71.4 ps on 9de4558); with sel registered again, +78.7 ps
  (eb038bf).
- Symptom: addr to rdata -276 ps (the flow's attempt 6, on 026c2ba; floorplan -191.8 ps on 9de4558). Cause: the read's
  decode and 32-bit AND-OR behind the port's budget of half the word clock. Fix: addr registered
  (addr_q), a read takes two clocks; floorplan +163.1 ps (eb038bf). With addr_q reset (a DFFASRHQNx1
  driving the decode) it read -16.3 ps (18d410f): addr_q takes no reset.
- Symptom: tx_word into ser16to8 -239 ps under its true two-cycle exception (floorplan -232.5 ps into d
  and high on 9de4558). Cause: the port's half-clock budget and clk1's later leaves against clk2's
  capture. Fix: the port registered on clk1 (tx_q) ahead of the lane's choice; the port's TX latency is
  2 word clocks (tb/test_byte.py). tx_q unreset made 64 bits of d unknown after reset (`signoff sim
  signoff/bytepodslice.toml reset --corner tt` on a clean clone of cca50da with tx_live's gate taken
  out: unknown_outputs = 64): the port's words read 0 until tx_live, reset, rises on clk1's first edge
  after the release. Floorplan +132.6 ps (eb038bf).
- Symptom: a PRBS checker's mode into its hunt missed by 17 ps (floorplan -75.3 ps into run on
  9de4558). Cause: c_mode changes on the restart's edge, and the next edge's run and c_state used it in
  one clock. Fix: the restart clears the hunt for two clocks and the state takes the received word
  unmasked on the second (rtl/prbs.sv, Restart), so the mode's paths have two word clocks (their
  exception in flow/byte_top.sdc); a restarted checker locks one word later. Floorplan +107.9 ps
  (eb038bf).

## The lanes' divider copies (rtl/byte_top.sv g_lane[l].ph_d, rph_d)

- Symptom: each lane's copy of the word clock's phase toggled on its own (ph_d <= ~ph_d), so one upset
  of a copy would flip its lane's word phase until the next reset. Fix: each copy loads ~ph (~rph), as
  the divider itself does, so it equals the divider at every edge and an upset is gone at the next one
  (tb/test_byte_upset.py byte_divider_copies; with the old copies it reads lane 3's ph_d and lane 5's
  rph_d apart from their dividers for every edge after the upset).

## The lanes' neighbours and the read lane's DRAM side (benches/lane.py, benches/rdlane.py)

- Symptom: in the CI lanes' decks of 9de4558 the neighbours' sources (n1 and n2 beside the DQ, n3
  beside the DQS pair) climbed through each run: their levels rose 290 / 269 / 169 mV over the decks'
  18 ns at tt / ss / ff, to 1.03 V on a 0.7 V supply (measured on those decks' B sources; not rerun
  here). Cause: the
  one named open in "The read lane" above: the lane bench's neighbour sources took the table's
  per-unit edges unbalanced, each rise and fall leaving 0.2 to 0.26 mV a unit behind. On the fixed
  long-channel codes a PRBS7 neighbour's settled levels move 521 / 391 / 404 mV (tt / ss / ff) from
  its second period to its sixth. Fix: every lane's neighbours from the balanced shapes
  (`neighbour_lines`, bf81e8b); the same bits then move under 1 uV, and in the decks of the runs
  below (lane at tt and ss, lane_short at ss) each of n1, n2 and n3 holds every bit's level 254 bits
  (two PRBS7 periods, 15.9 ns) on within 1 uV (their B sources read back); `tests/test_lane.py` holds
  both shapes' sources and the deck's three sources within 1 mV at every corner and finds the
  unbalanced ones more than 20 mV off. The CI lanes' figures with it: "The lanes with the balanced
  neighbours", below.
- Symptom: the read lane read a wider eye than a DRAM's read gives. Cause: its DQ source launched on
  this transmitter's trained taps (5 dB post at ss), and a DRAM driver of this class has no FFE:
  rebuilt from the CI ss deck (code 32, 64 bits) the eye read 121.3 mV with the taps and 78.4 mV flat
  at the same instants. Its strobe toggled from the run's start, where a DRAM's read holds the pair
  static and then toggles a preamble. Fix (df9e20f): the DRAM's DQ flat (every unit on the cursor, its
  40 ohm and edges kept) and the pair static for 16 bits, then toggling 8 bits before the first
  compared bit; the DRAM side's duty and skew are stated in `benches/rdlane.py` and
  `docs/read_lane.md` and tested in `tests/test_rdlane.py`. The read lane's eye with it:
  `docs/read_lane.md`, "The judge alone".
- Symptom: the first judge runs alone (`signoff sim signoff/modes.toml read_lane_judge --corner tt`
  and `--corner ss --at wire_ff=0.15` on clean clones of df9e20f) ran their decks to the end and then
  exited: "energy: block ser: net supply energy over the window is 0.0 J". Cause: the judge read its
  eye through lane.py measure, which also takes the lane's energy by block, and the read lane has no
  transmit side, so its transmit blocks' supplies carry nothing. The search's judge step read it
  alike, so no judge run of the search could have ended either. Fix (0773b2f): the judge reads its
  eye as measure does without the energy (`benches/rdlane.py` strobe_eye_of, a known-answer test in
  `tests/test_rdlane.py`).
- Symptom, open: the judge alone at ss with the DRAM side above (0773b2f) errs once in 256 bits at
  the CI lane's codes (delay 32, Vref 37): its eye 51.1 mV, the widest 65.6 mV 10.5 ps later, the Vref
  13.3 mV above the eye's middle, the weakest one the first compared bit. Cause: those codes were
  trained on the lane's tapped eye, not the read's; and after the strobe's static preamble and four
  toggling periods the first decision instants lie up to 13.2 ps off the later bits' grid at ss (3.5 to
  5.2 ps from bit 64 on). Not fixed: the read's own training on the transistor receiver (the search)
  and the preamble's length are later work (`docs/read_lane.md`, "The judge alone").

### The lanes with the balanced neighbours

Each on a clean clone of bf81e8b, one run folder each, the first three side by side and the last
four after them, with at most four ngspice processes at a time (2026-12-23, 06:10 to 07:34 UTC), against the CI lanes of the `.ci/run` of 0db5ba4 (README, the rows'
table; docs/modes.md for the figures the rows do not print):

| run | errors / bits | eye (mV) | energy (pJ/bit) | model eye (mV), error | CPU-min | CI 0db5ba4 |
|---|---|---|---|---|---|---|
| `signoff sim signoff/bytepodslice.toml lane --corner tt --at wire_ff=0.15` | 0 / 256 | 123.31 | 0.8469 | 117.20, 4.96 % | 19.7 | 0 / 256, 123.28, 0.8455, 117.19, 4.94 % |
| `signoff sim signoff/bytepodslice.toml lane --corner ss --at wire_ff=0.15` | 0 / 256 | 110.30 | 0.7578 | 105.32, 4.51 % | 19.5 | 0 / 256, 110.23, 0.7566, 105.35, 4.4 % |
| `signoff sim signoff/bytepodslice.toml lane_short --corner ss` | 0 / 256 | 266.16 | 0.7407 | 268.25, 0.78 % | 15.2 | 0 / 256, 265.79, 0.7404, 267.58 |
| `signoff sim signoff/bytepodslice.toml lane --corner ff --at wire_ff=0.15` | 0 / 256 | 126.02 | 0.9156 | 127.43, 1.12 % | 22.8 | 0 / 256, 126.12, 0.9147, 127.28, 0.9 % |
| `signoff sim signoff/bytepodslice.toml lane --corner ss --at wire_ff=0.3` | 0 / 255 | 102.11 | 0.7999 | 98.34, 3.69 % | 19.4 | 0 / 255, 102.16, 0.7986 |
| `signoff sim signoff/bytepodslice.toml lane_short --corner tt --at wire_ff=0.15` | 0 / 256 | 284.38 | 0.8069 | 283.02, 0.48 % | 17.3 | 0 / 256, 284.04, 0.8065, 282.86 |
| `signoff sim signoff/bytepodslice.toml lane_short --corner ff --at wire_ff=0.15` | 0 / 256 | 290.32 | 0.9028 | 287.01, 1.14 % | 18.4 | 0 / 256, 290.27, 0.9025, 286.99 |

Every row these runs serve is met (prbs_typical, prbs_corners, prbs_short, prbs_wire2x and their
bit counts, eye_height 110.30 mV at ss against 80, eye_height_wire2x 102.11 mV against 80,
eye_height_stretch against 100, energy, model_agreement). The balanced sources move the eyes by -0.10
to +0.37 mV: the neighbours couple to the victim through their edges, and the drift of their levels,
slow beside an edge, couples little. CPU-min: the runs' own cpu_s_run (training, the model's block
runs and the deck). Not run with the balanced sources: the long lane with the doubled wire loads at
tt and ff (rows prbs_wire2x, energy_wire2x).

## The byte's logic: the setup paths after the clock tree on the merged logic (rtl/)
Each read off the gate's timing after the tree and its repair (`flow/sta_corner.tcl` at the cts
stage, the slow corner, 5 % derate, the placement's wire estimate): the flow's run on a clean clone
of 8faf405 (`signoff sim signoff/bytepodslice.toml flow --corner tt`, stopped in detailed routing
once its gate had been read), then the flow to the tree alone (its make target `cts` and the gate's
two timing runs, 2 threads, a scratch script not kept) on clean clones of 757e087, 290689a and
85a098f. The worst setup slack: -318.6, -45.7, -37.2 and -41.9 ps.
- Symptom: the register bus's `addr[4]` into `u_regs.bank_short[25]` missed by 318.6 ps (8faf405).
  Cause: the bus's inputs, now timed against clk1 at its port, went straight into the write's decode;
  the hold repair put eleven buffers (about 340 ps) on the port to meet the inputs' hold against clk1's
  leaves, inside that setup path. Fix: every bus input registered at the boundary (regs: we_q, addr_q,
  wdata_q; a write lands on the edge after its `we` edge, README's bus timing), so each port drives one
  flip-flop.
- Symptom: des8to16's `shift` into `sel` missed by 49.5 ps with its two-cycle exception (8faf405).
  Cause: ck1_rx is divided from ck2_rx inside the block, and its leaves lag ck2_rx's by about 650 ps
  (the divider's clock to output and ck1_rx's own tree) of the 1,000 ps the exception gives; the
  decode of the binary shift into one-hot selects sat in what was left. Fix: the shift held one-hot on
  ck1_rx as well (`shift_oh`), sel loaded from it with no logic between.
- Symptom: `u_regs.tx_train` into ser16to8's `high` missed by 63.9 ps (8faf405), then a lane's copy of
  the selects by 33.7 ps (757e087) and a lane's "live" flag through one AND by 14.1 ps (290689a).
  Cause: the same lag of clk1's leaves behind clk2's, against the two-clk2-period path, with the word's
  choice (and its selects' tree) inside it. Fix: the choice made on clk1 into tx_q (reset, so the
  first word ser16to8 takes after reset is 0), and ser16to8 fed by tx_q alone.
- Symptom: a PRBS checker's `err_q` into `nerr_q` missed by 13.2 ps (8faf405). Cause: the popcount of
  sixteen error bits, a chain of 14 full and half adders in one ck1_rx period. Fix: the error bits
  registered as the counts of their eight pairs, the sum of the eight in nerr_q's clock.
- Symptom: seq's `cnt` into `cnt1` and `lock1` missed by 45.7 ps (757e087). Cause: their enable, the
  settle count's end, went through a chain of eight slew buffers to their 88 flip-flops. Fix: they load
  on every clock of S_RHUNT (the value of its last clock is the one kept, as before).
- Symptom: des8to16's `ph_pre` into `sel` missed by 24.9 ps (757e087), a 500 ps path. Cause: one copy
  of ph steered both sel's and pre's 32 enables. Fix: a third copy, for sel alone.
- Symptom: seq's `u_ln` into stage A (`a_pass`, `a_kf`) missed by 37.2 ps and the mode's copy into
  `a_load` by 30.8 ps (290689a). Cause: each lane's (or channel's) value chosen by a chain of
  `if (index == l)` multiplexers, eight and nine long. Fix: an AND-OR of the index's decode (one term at
  most is nonzero, so the value is the same).
- Open: seq's phase into the trims' outputs `trim_r` and `trim_f` misses by 41.9 ps (85a098f): those
  registers load from the next-state logic (the state's next phase, lane and probe), so the trim code
  and the state change on one edge. A register after them would delay the trim code by one clock
  against the settle it is sampled after (TRIM_SETTLE_CYCLES), and lengthening the settle by one clock
  moves the training's clock counts that the benches hold; not done.

## DQS path: the divider's hold (cells/dqs_div.sch)

- Symptom: dqs_div's slave hold (its data mk against the slave's closing, the dqs_path bench's
  hold_a) was 2.2 ps at ff with the byte's draws, the smallest setup or hold of the path's two
  slaves; over eight mismatch seeds (1 to 8, 7 the byte's) 1.77 to 2.51 ps at ff, 2.80 to 3.90 ps at
  tt and 4.22 to 5.94 ps at ss (`benches/dqs_path_tb.py --codes 0 --seed S` on a clean clone of
  7302b2b with the header and netlist of `signoff sim signoff/bytepodslice.toml dqs_drift --corner C
  -j 1` on a clean clone of 9de4558, whose cells are the same). Cause: at the falling edge of the clock the master's NMOS gates open
  on cki one inverter before the slave's NMOS gates close on ckd, and the master's new level reached
  the slave through one transmission gate and one inverter. Fix: two delay inverters (nfin=2) between
  each master node and its master inverter (m -> md -> me -> mk, mb -> mbd -> mbe -> mbk), which add
  their delay to that race and not to the slave's path, so the two phases stay matched. Tried on the
  way: the second inverters at nfin=1 gave 9.4 ps of hold at ff and left 13.7 ps of setup at ss with
  doubled wire loads (38.6 before), every delay here being about three times as long there; one
  inverter a side, crossed (m -> md -> mbk, mb -> mbd -> mk, the polarity kept with half the delay:
  5.1 ps of hold at ff, 27.2 ps of setup at ss 0.30 fF), passed the dqs_path bench, whose .ic starts
  the cell in a complementary state, but it splits the master's keeper into two loops (m with mbk,
  mb with mk), so nothing makes m and mb complementary, and the long lane at ff, which starts every
  node at 0 V, stopped in its model's timing run: ck_r and ck_f rose every 250 ps, not 125
  (`strobe_phase_table: fewer than two delay codes kept their strobes`; `signoff sim
  signoff/bytepodslice.toml lane --corner ff --at wire_ff=0.15` on a clean clone of d7fec80). With two
  in series the keeper is one loop through m and mb, as before.
  After the fix (clean clone of 2bce625, the tree of c1364e5; the byte's draws from `signoff sim
  signoff/bytepodslice.toml dqs_path --corner C --at wire_ff=W -j 1`, the other seeds from
  `benches/dqs_path_tb.py --codes 0 --seed S` with that run's header and netlist), hold_a over the
  eight seeds: 7.77 to 8.82 ps at ff (1.77 to 2.51 before), 11.43 to 13.08 ps at tt (2.80 to 3.90),
  17.07 to 19.69 ps at ss (4.22 to 5.94), and 27.2 ps at ss with doubled wire loads with the byte's
  draws (8.1 before); its setup_a 44.1 to 54.7 ps at ff (50.4 to 61.2 before), 37.7 to 48.2 at tt
  (46.9 to 57.7), 27.6 to 38.4 at ss (41.4 to 52.2) and 19.4 ps at ss 0.30 fF with the byte's draws
  (38.6). The two phases' clock-to-q still agree as before (cq_a 18.76 / 25.47 / 35.75 / 44.17 ps at
  ff / tt / ss / ss 0.30 fF against 18.74 / 25.46 / 35.79 / 44.26 before); phase b's slave is unchanged.
  With the CTLE in front of dqs_rx as well (clean clone of 1181205), at ss with doubled wire loads
  over the seeds 1 to 8: hold 25.0 to 28.7 ps, setup 13.9 to 28.8 ps (16.7 with the byte's draws):
  the setup is now the smaller margin of the two there, and it moves with r0's low time, which the
  receiver's mismatch sets.
