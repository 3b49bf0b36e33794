* rx_demux: 1:8 receive demultiplexer. Two 8 Gb/s slicer streams (q_r after ck_r, q_f after ck_f)
* to eight 2 Gb/s bits b0..b7 that change together, with the 2 GHz word clock ck2_rx.
* Ports: q_r q_f ck_r ck_f b0..b7 ck2_rx vdd vss (blocks.md). Leaf instances only: 31 ser_latch, 2 div2.
*
* Clocks: div2 xd4 on ck_r gives c4/c4b (4 GHz); div2 xd2 on c4 gives c2/c2b (2 GHz); ck2_rx = c2.
* c4 edges follow ck_r rising edges by one divider delay (about 37 ps at tt, benches/div2_tb.sp), near where q_r changes
* (46.1-48.6 ps after ck_r: the slicer's clock-to-q, t_cq_min_ps to t_cq_ps of benches/sa_slicer_tb.sp at tt):
* so q_r is first moved by half a period in latch xl0, transparent while ck_f
* is high (ck = ck_f, ckb = ck_r; ck_f is the complement of ck_r). xl0 closes at the ck_r rising edge,
* one slicer clock-to-q before q_r changes: that is its hold margin.
* benches/rx_demux_tb.sp at tt read every bit (errors = 0 of 56 bits in each run) with launch delays
* (launch_r_ps, launch_f_ps) from 7.9 ps to 69.2 ps, runs with --at tq=8p, 40p, 48p and 68p; the
* slicer's 46.1-48.6 ps lies inside that range. Its output r0 is then valid
* around the c4 edges, like q_f, and both streams go through the same latch tree on the same clocks.
* Stage 1 (each stream s): xa (transparent c4 high) -> xa2 (c4 low) = X, captured at the c4 falling edge;
* xb (c4 low) -> xb2 (c4 high) -> xb3 (c4 low) = Y, captured at the c4 rising edge and re-timed so
* that X and Y both change after the c4 falling edge (Y holds the earlier bit).
* Stage 2 (each of X, Y): xp (c2 low) -> xp2 (c2 high): captured at the c2 rising edge; xq (c2 high) ->
* xq2 (c2 low) -> xq3 (c2 high): captured at the c2 falling edge 250 ps earlier; all outputs are driven by
* latches transparent while c2 is high, so b0..b7 change once, just after each ck2_rx rising edge,
* and are stable from before the ck2_rx falling edge to the next rising edge: read them at each ck2_rx
* falling edge.
* Order (reference power-up state, .ic v(xd4.s)=0 and v(xd2.s)=0: see benches/rx_demux_tb.sp):
* b0 = q_r bit (earliest), b1 = the q_f bit after it, ..., b7 = the last q_f bit of the 500 ps word.
* Another divider start state rotates the word by whole bit pairs (a q_r bit stays even): flipping xd4
* moves the word boundary by one pair (2 bits), flipping xd2 by two pairs (4 bits). The word aligner
* above (des8to16 / training) removes the rotation.
* Nets made here carry the wire load wire_ff.
.subckt rx_demux q_r q_f ck_r ck_f b0 b1 b2 b3 b4 b5 b6 b7 ck2_rx vdd vss
xd4 ck_r c4 c4b vdd vss div2
xd2 c4 ck2_rx c2b vdd vss div2
xl0 q_r ck_f ck_r r0 vdd vss ser_latch
* stage 1, stream r0 (q_r bits)
xra  r0  c4  c4b ra  vdd vss ser_latch
xra2 ra  c4b c4  rx  vdd vss ser_latch
xrb  r0  c4b c4  rb  vdd vss ser_latch
xrb2 rb  c4  c4b rb2 vdd vss ser_latch
xrb3 rb2 c4b c4  ry  vdd vss ser_latch
* stage 1, stream q_f
xfa  q_f c4  c4b fa  vdd vss ser_latch
xfa2 fa  c4b c4  fx  vdd vss ser_latch
xfb  q_f c4b c4  fb  vdd vss ser_latch
xfb2 fb  c4  c4b fb2 vdd vss ser_latch
xfb3 fb2 c4b c4  fy  vdd vss ser_latch
* stage 2: Y (earlier bit of each pair) and X, captured at the c2 falling edge (_f) and rising edge (_r)
* ry/fy: Y of the q_r / q_f stream, rx/fx: X. Word order (time): ry@fall fy@fall rx@fall fx@fall ry@rise fy@rise rx@rise fx@rise = b0..b7
xryq  ry   ck2_rx c2b    ryq  vdd vss ser_latch
xryq2 ryq  c2b    ck2_rx ryq2 vdd vss ser_latch
xryq3 ryq2 ck2_rx c2b    b0   vdd vss ser_latch
xryp  ry   c2b    ck2_rx ryp  vdd vss ser_latch
xryp2 ryp  ck2_rx c2b    b4   vdd vss ser_latch
xfyq  fy   ck2_rx c2b    fyq  vdd vss ser_latch
xfyq2 fyq  c2b    ck2_rx fyq2 vdd vss ser_latch
xfyq3 fyq2 ck2_rx c2b    b1   vdd vss ser_latch
xfyp  fy   c2b    ck2_rx fyp  vdd vss ser_latch
xfyp2 fyp  ck2_rx c2b    b5   vdd vss ser_latch
xrxq  rx   ck2_rx c2b    rxq  vdd vss ser_latch
xrxq2 rxq  c2b    ck2_rx rxq2 vdd vss ser_latch
xrxq3 rxq2 ck2_rx c2b    b2   vdd vss ser_latch
xrxp  rx   c2b    ck2_rx rxp  vdd vss ser_latch
xrxp2 rxp  ck2_rx c2b    b6   vdd vss ser_latch
xfxq  fx   ck2_rx c2b    fxq  vdd vss ser_latch
xfxq2 fxq  c2b    ck2_rx fxq2 vdd vss ser_latch
xfxq3 fxq2 ck2_rx c2b    b3   vdd vss ser_latch
xfxp  fx   c2b    ck2_rx fxp  vdd vss ser_latch
xfxp2 fxp  ck2_rx c2b    b7   vdd vss ser_latch
cwc4 c4 vss {wire_ff*cap_scale*1f}
cwc4b c4b vss {wire_ff*cap_scale*1f}
cwc2 ck2_rx vss {wire_ff*cap_scale*1f}
cwc2b c2b vss {wire_ff*cap_scale*1f}
cwr0 r0 vss {wire_ff*cap_scale*1f}
cwry ry vss {wire_ff*cap_scale*1f}
cwryq ryq vss {wire_ff*cap_scale*1f}
cwryq2 ryq2 vss {wire_ff*cap_scale*1f}
cwryp ryp vss {wire_ff*cap_scale*1f}
cwfy fy vss {wire_ff*cap_scale*1f}
cwfyq fyq vss {wire_ff*cap_scale*1f}
cwfyq2 fyq2 vss {wire_ff*cap_scale*1f}
cwfyp fyp vss {wire_ff*cap_scale*1f}
cwrx rx vss {wire_ff*cap_scale*1f}
cwrxq rxq vss {wire_ff*cap_scale*1f}
cwrxq2 rxq2 vss {wire_ff*cap_scale*1f}
cwrxp rxp vss {wire_ff*cap_scale*1f}
cwfx fx vss {wire_ff*cap_scale*1f}
cwfxq fxq vss {wire_ff*cap_scale*1f}
cwfxq2 fxq2 vss {wire_ff*cap_scale*1f}
cwfxp fxp vss {wire_ff*cap_scale*1f}
cwra ra vss {wire_ff*cap_scale*1f}
cwrb rb vss {wire_ff*cap_scale*1f}
cwrb2 rb2 vss {wire_ff*cap_scale*1f}
cwfa fa vss {wire_ff*cap_scale*1f}
cwfb fb vss {wire_ff*cap_scale*1f}
cwfb2 fb2 vss {wire_ff*cap_scale*1f}
.ends rx_demux
