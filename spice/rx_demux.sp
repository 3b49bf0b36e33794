* rx_demux: 1:8 receive demultiplexer. Two 8 Gb/s slicer streams (q_r after ck_r, q_f after ck_f)
* to eight 2 Gb/s bits b0..b7 that change together, with the 2 GHz word clock ck2_rx.
* Ports: q_r q_f ck_r ck_f b0..b7 ck2_rx vdd vss ("bytepodslice: blocks and ports", SPICE above them).
* Leaf instances only: 33 ser_latch, 2 div2, 2 strobe_inv (382 FinFETs, 830 fins).
*
* ck_r and ck_f are two separately delayed strobes (the rising and falling DQS edges through their own
* delay chains), not a true/complement pair: their phase is about one UI and moves with the DQS duty
* cycle. So each stream is first retimed on its own strobe and that strobe's local complement
* (strobe_inv xir, xif), and only then handed to the divided clocks, which come from ck_r alone.
*
* Front end (L = the slicer's launch delay, q after its strobe's rising edge, at these pins):
* - q_r: latch xl0, transparent while ck_r is low (ck = ckrb, ckb = ck_r). It closes at the next ck_r
*   rising edge: bit k (launched L after ck_r edge k) is read at edge k+1 if it arrived there more than
*   a setup time before, and bit k+1 (launched L after edge k+1) must not get through before the latch
*   is closed. So any L from a little below 0 to a little below 125 ps minus the setup is read: the
*   window is one strobe period less the latch's aperture, and where it sits is set by the latch's
*   sampling instant (its setup at the closing edge). r0 changes one latch delay d after q_r while
*   xl0 is transparent, or after ck_r's fall: over the window, in the second half of the ck_r period
*   (ck_r's fall + d to the next rise + d).
* - q_f: flip-flop xm0 (transparent while ck_f is low) -> xs0 (transparent while ck_f high) on ck_f and
*   ckfb: xm0 reads q_f at the next ck_f rising edge as xl0 reads q_r (the same window against ck_f),
*   and f0 changes one latch delay after each ck_f rising edge whatever L is. A latch alone would leave
*   f0 changing half a period later than r0, and the divided clocks could not sample both; q_f straight
*   into the c4 latches (the earlier design) left q_f changing phi + L after ck_r (phi = ck_f's phase),
*   only about 30 ps before a c4 edge at L = 70 ps at ss, less than the latch's setup there.
* - Hand-off: the c4 edges come one divider delay after a ck_r rising edge (about 37 ps at tt,
*   benches/div2_tb.sp), in the first half of the ck_r period, where r0 and f0 are quiet: r0 changes
*   from ck_r's fall + d to the next rise + d, f0 at phi + d. The c4 edge after ck_r edge k+1 takes
*   r0 = q_r bit k and f0 = q_f bit k-1 (f0 runs one period behind): the pairs are (q_f bit k-1,
*   q_r bit k). The phase phi moves only f0's change, half a period away from the c4 edges.
* Stage 1 (each stream s): xa (transparent c4 high) -> xa2 (c4 low) = X, captured at the c4 falling edge;
* xb (c4 low) -> xb2 (c4 high) -> xb3 (c4 low) = Y, captured at the c4 rising edge and re-timed so
* that X and Y both change after the c4 falling edge (Y holds the earlier bit).
* Stage 2 (each of X, Y): xp (c2 low) -> xp2 (c2 high): captured at the c2 rising edge; xq (c2 high) ->
* xq2 (c2 low) -> xq3 (c2 high): captured at the c2 falling edge 250 ps earlier; all outputs are driven by
* latches transparent while c2 is high, so b0..b7 change once, just after each ck2_rx rising edge,
* and are stable from before the ck2_rx falling edge to the next rising edge: read them at each ck2_rx
* falling edge.
* Order (reference power-up state, .ic v(xd4.s)=0 and v(xd2.s)=0), b0..b7 in time order:
* b0 = a q_f bit (earliest), b1 = the q_r bit after it, ..., b7 = the last q_r bit of the 500 ps word.
* Another divider start state rotates the word by whole bit pairs (a q_f bit stays even): flipping xd4
* moves the word boundary by one pair (2 bits), flipping xd2 by two pairs (4 bits). The word aligner
* above (des8to16 / training) removes the rotation.
* Measured (benches/rx_demux_tb.py: clocked by spice/dqs_path.sp at the lane's delay code from a
* differential POD DQS source, q_r / q_f from real sa_slicers whose launch delay is swept, ck_f's phase at
* 56 and 69 ps; `signoff sim signoff/bytepodslice.toml rx_demux --corner C`): errors 0 of the 23 bits
* launched 20 to 80 ps after their strobe at tt, ss, ff and ss with wire_ff = 0.30; launch window
* (both phases, bounds read on bits that show a failure) 1.7 to 106.8 ps at tt, 1.5 to 84.8 ps at ss,
* 1.6 to 81.8 ps at ss with doubled wires, 2.7 to 111.3 ps at ff. The high end at ss is read in the
* 69 ps phase ramp on its coarse 10 ps steps; the 56 ps ramp (5 ps steps) reads 100.0 ps there.
* ck2_rx duty 50.1 % (tt); energy 4.75 fJ a bit at tt, 4.25 at ss, 5.50 at ff.
* Nets made here carry one unit wire load (wire_ff) each: the driving leaf cell's own, inside the cell
* (every leaf's outputs carry one), and none again here.
.subckt rx_demux q_r q_f ck_r ck_f b0 b1 b2 b3 b4 b5 b6 b7 ck2_rx vdd vss
xd4 ck_r c4 c4b vdd vss div2
xd2 c4 ck2_rx c2b vdd vss div2
* strobe front end: each stream retimed on its own strobe (ck_r, ck_f) and its local complement
xir ck_r ckrb vdd vss strobe_inv
xif ck_f ckfb vdd vss strobe_inv
xl0 q_r ckrb ck_r r0 vdd vss ser_latch
xm0 q_f ckfb ck_f fm vdd vss ser_latch
xs0 fm  ck_f ckfb f0 vdd vss ser_latch
* stage 1, stream r0 (q_r bits)
xra  r0  c4  c4b ra  vdd vss ser_latch
xra2 ra  c4b c4  rx  vdd vss ser_latch
xrb  r0  c4b c4  rb  vdd vss ser_latch
xrb2 rb  c4  c4b rb2 vdd vss ser_latch
xrb3 rb2 c4b c4  ry  vdd vss ser_latch
* stage 1, stream f0 (q_f bits)
xfa  f0  c4  c4b fa  vdd vss ser_latch
xfa2 fa  c4b c4  fx  vdd vss ser_latch
xfb  f0  c4b c4  fb  vdd vss ser_latch
xfb2 fb  c4  c4b fb2 vdd vss ser_latch
xfb3 fb2 c4b c4  fy  vdd vss ser_latch
* stage 2: Y (earlier bit of each pair) and X, captured at the c2 falling edge (_f) and rising edge (_r)
* ry/fy: Y of the r0 / f0 stream, rx/fx: X. Word order (time): fy@fall ry@fall fx@fall rx@fall fy@rise ry@rise fx@rise rx@rise = b0..b7
xryq  ry   ck2_rx c2b    ryq  vdd vss ser_latch
xryq2 ryq  c2b    ck2_rx ryq2 vdd vss ser_latch
xryq3 ryq2 ck2_rx c2b    b1   vdd vss ser_latch
xryp  ry   c2b    ck2_rx ryp  vdd vss ser_latch
xryp2 ryp  ck2_rx c2b    b5   vdd vss ser_latch
xfyq  fy   ck2_rx c2b    fyq  vdd vss ser_latch
xfyq2 fyq  c2b    ck2_rx fyq2 vdd vss ser_latch
xfyq3 fyq2 ck2_rx c2b    b0   vdd vss ser_latch
xfyp  fy   c2b    ck2_rx fyp  vdd vss ser_latch
xfyp2 fyp  ck2_rx c2b    b4   vdd vss ser_latch
xrxq  rx   ck2_rx c2b    rxq  vdd vss ser_latch
xrxq2 rxq  c2b    ck2_rx rxq2 vdd vss ser_latch
xrxq3 rxq2 ck2_rx c2b    b3   vdd vss ser_latch
xrxp  rx   c2b    ck2_rx rxp  vdd vss ser_latch
xrxp2 rxp  ck2_rx c2b    b7   vdd vss ser_latch
xfxq  fx   ck2_rx c2b    fxq  vdd vss ser_latch
xfxq2 fxq  c2b    ck2_rx fxq2 vdd vss ser_latch
xfxq3 fxq2 ck2_rx c2b    b2   vdd vss ser_latch
xfxp  fx   c2b    ck2_rx fxp  vdd vss ser_latch
xfxp2 fxp  ck2_rx c2b    b6   vdd vss ser_latch
.ends rx_demux
