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
