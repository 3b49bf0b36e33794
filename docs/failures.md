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

## The lane at the corners (open; read off the `.ci/run` lane runs at commit a1952af)
- Symptom: at ss the eye at the strobe is 33.7 mV (103.3 mV at tt). Cause: on the tt DQS delay code the
  strobe sits about 12 ps before the eye centre (72.8 mV there). The DQS crossing at the pad also varies by
  about 8 ps a period (117 to 133 ps at ss, 116 to 134 ps at tt: crosstalk onto the pair), and ck_r follows
  it. Fix: open (the delay code from training; the pair's crosstalk).
- Symptom: with doubled wire loads, 64 of 256 bits wrong at ss. Cause: the DQS path drops strobe edges (ck_r
  periods from 106 to 260 ps, while the DQS pad crossings stay within 120 to 130 ps), and the slicer input
  is right (0 errors sampled on a regular 62.5 ps grid).
  Fix: open (the DQS receiver and delay chain at ss with doubled wire loads).
- Symptom: with doubled wire loads, 57 of 256 bits wrong at ff. Cause: the strobe sits about 20 ps after the
  eye centre on the tt delay code (no error and a 75 mV eye 18 ps earlier). Fix: the trained delay code.
