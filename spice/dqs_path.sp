* dqs_path: DQS receiver, a divider and a latch that make two half-rate phases, four matched switched-load delay rails
* (each half-rate phase true and complement, held together by cross-coupled pairs) and two XOR gates
* that give back the two full-rate strobes ck_r and ck_f.
* Ports: dqs_t dqs_c dly0..dly5 ck_r ck_f vdd vss ("bytepodslice: blocks and ports", SPICE above them).
* Leaf instances only: one dqs_rx, one dqs_div, one dqs_lat, 4 x 10 dly_cell, 22 dqs_xc, 2 strobe_xor,
* and the kit's resistors and capacitors of the CTLE in front of dqs_rx.
*
* Why half rate: a full-rate strobe (62.5 ps levels) through the loaded rails was lost at ss. Each
* loaded rail node is an RC stage of 20 to 26 ps with a ~45 ps transition at ss; a level narrower than
* about three node delays never reaches full swing and shrinks from node to node, so the rails lost
* any pulse narrower than about 70 ps at code 31 and 85 ps at code 63 at ss with doubled wire loads,
* and the DQS half period, 62.5 ps less the pair's crosstalk and the first pulse after a static
* preamble, sits below that (docs/failures.md, "RX demux and DQS path"). Lighter loads are not the cure: the
* loads are set by the range needed at ff (one UI). Here every rail carries levels one whole strobe
* period long (125 ps less jitter), and the full-rate strobes are made again after the rails by one
* gate that no long chain follows.
*
* Phases: dqs_rx gives r0 (rises at each DQS rising crossing) and f0 (at each falling crossing), a
* complementary pair. The divider xda (dqs_div) on r0 gives a / ab, which change at every DQS rising
* edge. The latch xlb (dqs_lat, transparent while f0 is high) on the pair a / ab gives b / bb: b = a
* from each DQS falling edge until the next rising edge, held while f0 is low. So a XOR b is 1 from
* each rising edge to the next falling one, whatever state the divider starts in: the phase of the two
* cannot come out wrong, no reset is needed, and if the divider misses an edge (the first narrow
* strobe after a static preamble) the cycle is one strobe late but each rail still carries its own
* strobe edge. The latch's inputs have settled before it opens (the divider's clock-to-q against one
* UI from r0 to f0), so b's edges are set by f0, through a copy of the slave path that sets a's edges
* on r0: dqs_lat copies dqs_div device for device along it (nfin=2 inverters, loaded as dqs_div's
* master inverters, drive its slave; its clock pair drives dqs_div's gates; its outputs carry
* dqs_div's output loads: dqs_lat's text). Both cells drive their two outputs from a pair of nodes
* written at the same instant (dqs_div's text). Tried first: a Johnson ring of two flip-flops (a on r0 from bb, b
* on f0 from a), in which each flop has one UI for the other's clock-to-q and its own setup; at ss with
* doubled wire loads (clock-to-q about 47 ps) the flops missed edges. Then div2 and a latch made from
* div2's slave: their qb lagged q by 10 ps, and the strobes alternated by about 7 ps
* (docs/failures.md, "RX demux and DQS path"). Then dqs_div and a latch that was dqs_div's slave alone,
* fed by dqs_div's nfin=4 outputs: with that stronger drive and half the clock pair's load, the latch
* was the faster (r0 to a0 43.4 ps, f0 to b0 38.3 ps at ss with doubled wire loads) and ck_f rose 3.3 to
* 7.3 ps early against ck_r (docs/failures.md, "DQS path: matched phases").
* Rails, in signal order: dly3 (k=2), dly5, dly4, dly5, dly2 (k=1), dly5, dly4, dly5, dly1, dly0,
* the same cells and code on the four rails a, ab, b, bb. The unit is the 4-LSB load (dly_cell w=4 c=4
* k=1); a k = 2 cell (w=8 c=8) is two units in parallel, each with its own switched net and wire
* (dly_cell's text), so bit 2 = 1 unit, bit 3 = 2, bit 4 = two k = 2 cells, bit 5 = four: the binary
* weights are replicas of one unit at every wire load. The two smallest cells (w=1 c=0.5, w=2 c=1.4)
* carry their own wire load and were trimmed for even carries. The cells of each bit are spread along
* the rail (no two bit-5 cells side by side): two loaded cells in a row interact (the second sees the
* first's slow edge), and spreading them gives each carry the same amount of that interaction; with the
* bits in order (0, 1, 2, 3, 4, 4, 5, 5, 5, 5) the 31->32 step was negative at ss.
* Cross-coupled pairs (dqs_xc) between a_i / ab_i and b_i / bb_i at the phases' sources, after every
* cell and at the rails' ends: each pair stays complementary, and every change of a phase is one
* rising and one falling rail, so a rail's rise / fall asymmetry does not make the even and odd
* strobes differ (dqs_xc's text).
* Recombination (strobe_xor): ck_r = a XOR b, rising at each a change (a DQS rising edge delayed by the
* a rails), falling at each b change; ck_f = b XOR (not a), rising at each b change (a DQS falling
* edge through the b rails). So the rising-edge slicer and the demux's ck_r side sample on the a rails
* and the falling-edge slicer on the b rails, and the high time of each strobe is the spacing of the
* two phases (one UI at even rails). The two cells put the phase that makes their rising edge on
* their top inputs (strobe_xor's text), so ck_r and ck_f rise through the same devices.
* Phase against DQ: a delay range that training places, not a replica in DQ. The DQS insertion has no
* match on the DQ side (rx_dq samples the pad directly), so the strobe's phase against the data moves
* with the corner by more than a UI. The RX deserializer's word alignment absorbs whole UIs (the
* rising- and falling-edge slicers swap roles on a one-UI shift), so a range of one UI at every corner,
* in even steps, lets training put the strobe anywhere in the bit.
* One code for all four rails: the two phases' paths are matched device for device (dqs_lat's text),
* so without mismatch ck_r and ck_f keep their one-UI spacing at every code to within 0.3 ps (ck_f's
* lead, below); a second code for each phase's two least bits would be trained on the model, whose
* block runs carry no mismatch, and would find nothing to take out there.
* Loads: the nets made here between cells are cell outputs that carry their own wire load inside the
* cell (dqs_rx, dqs_div, dqs_lat, dly_cell, strobe_xor: each cell's text), so this level adds none on them. The
* strobes ck_r and ck_f run from the two XOR gates to the DQ bit's slicers and demux: a route of about
* 10 um each, at 0.2 fF/um as the cursor routes of spice/tx_drv.sp, scaled with wire_ff; strobe_xor's
* own wire load stands for the first 0.75 um of it, and cck_r / cck_f carry the rest.
* Simulated (pre-layout, with the byte's fixed-seed mismatch on every leaf, 12 mV sigma on every
* FinFET, the lane's draws; `signoff sim signoff/bytepodslice.toml dqs_path --corner C --at wire_ff=W -j 1`
* for each corner and load on clean clones of 2bce625 with the CTLE of 1181205 applied, the tree of
* 1181205), pad crossing to ck_r rising at code 0 / 32 / 63, the range 0 -> 63, ck_r's high time,
* strobes of the burst of 8 on ck_r after the static preamble, energy a strobe period at code 0 / 63:
*   tt        161.2 / 220.7 / 288.6 ps, 127.4 ps, 66.2 to 68.7 ps, 8 of 8, 38.1 / 64.7 fJ
*   tt 0.30   193.3 / 262.8 / 343.2 ps, 150.0 ps, 66.3 to 69.3 ps, 8 of 8, 45.4 / 76.9 fJ
*   ss        232.4 / 329.1 / 440.9 ps, 208.5 ps, 66.3 to 70.4 ps, 8 of 8, 32.7 / 56.4 fJ
*   ss 0.30   287.4 / 401.7 / 535.7 ps, 248.4 ps, 65.7 to 71.3 ps, 8 of 8, 40.2 / 58.3 fJ
*   ff        114.6 / 151.7 / 193.7 ps, 79.1 ps (>= 1 UI), 66.6 to 68.1 ps, 8 of 8, 46.4 / 74.6 fJ
*   ff 0.30   132.3 / 174.9 / 223.6 ps, 91.4 ps (>= 1 UI), 66.7 to 68.4 ps, 8 of 8, 52.9 / 84.9 fJ
* ck_f 8 of 8 too at every corner, load and code. Without the CTLE (2bce625) the insertion was 6.0 to
* 9.2 ps longer and at ss the first strobe was lost at code 63 (ck_f; both strobes at ss 0.30): the
* CTLE's attempt (docs/attempts/dqs_first_strobe.md, attempt 4).
* ck_f's lead (delay_r - delay_f: how much earlier ck_f rises against its own pad crossing than ck_r
* against its own) at code 0 / 32 / 63, with the byte's draws: tt -1.0 / -3.0 / -1.8 ps, tt 0.30 -0.9 /
* -3.4 / -1.7, ss 0.2 / -3.3 / -1.4, ss 0.30 1.1 / -3.9 / -0.5, ff -2.0 / -3.2 / -2.5, ff 0.30 -2.1 / -3.4
* / -2.5; at the codes the CI lanes trained (benches/dqs_trained_codes.toml, the dqs_drift bench on a
* clean clone of 1181205) -3.3 to +3.5 ps, +3.5 at ss 0.30 code 29 ("Read retraining", section 4).
* Without mismatch (scratch copies of the tt and ss 0.30 runs of d661de1, before the CTLE and the
* divider's delay inverters, with every draw zero) -0.1 ps at tt and
* -0.3 / -0.3 / -0.2 ps at ss 0.30, the two phases' clock-to-q 25.3 / 25.5 ps (tt) and 44.1 / 44.4 ps
* (ss 0.30), and every strobe period 124.7 to 125.1 ps. Before the match (dqs_lat as dqs_div's slave
* alone, f4bd5a6) the lead was 3.3 to 7.3 ps. A delay code is 1.26 ps at ff, 2.0 at tt, 3.9 at ss
* 0.30 (the range over 63).
* The mismatch spread: with the byte's draws the even and odd ck_r periods (one starting at the edge
* made by a rising a rail, the next at the one made by a falling a rail: the a rails against the ab
* rails) are 118.1 / 131.6 ps at ss 0.30 and 120.8 / 128.8 ps at tt 0.30 at code 63 (124.0 / 125.2 and
* 124.5 / 125.2 at code 0); ck_f's (b against bb) 129.0 / 120.6 ps at ss 0.30 at code 63. They grow
* with the code, as the rails' delay does, and are set by the seed: a code trained on the model, one
* per rail pair or one for all, cannot see them.
* Both phases' slaves (setup and hold of the slave's data mk against its clock's 50 % crossings, the
* runs above): phase a (dqs_div) setup 16.7 ps and hold 27.2 ps at ss 0.30, 44.9 / 8.4 ps at ff; phase b
* (dqs_lat) setup 35.0 / 53.3 ps and hold 20.4 / 8.2 ps (ss 0.30 / ff). dqs_div's hold was 2.2 ps at ff
* (its master opened one inverter before its slave closed) until its delay inverters (dqs_div's text;
* docs/failures.md, "DQS path: the divider's hold"): over eight mismatch seeds without the CTLE 7.8 to
* 8.8 ps at ff, 11.4 to 13.1 at tt, 17.1 to 19.7 at ss. The CTLE takes 2.7 ps of phase a's setup at
* ss 0.30 (19.4 without it: r0's low time is shorter). The first strobe after the static preamble
* passes at every corner, load and code with the CTLE, 55.7 to 70.5 ps wide at ck_r, and comes 9.7 to
* 20.3 ps earlier against its pad crossing than the steady strobes (the capacitors hold the
* preamble's level; docs/attempts/dqs_first_strobe.md, attempt 4).
.subckt dqs_path dqs_t dqs_c dly0 dly1 dly2 dly3 dly4 dly5 ck_r ck_f vdd vss
* passive CTLE in front of dqs_rx: on each line 3 kohm in parallel with 20 fF in series (zero at
* 1 / (2 pi 3k 20f) = 2.7 GHz), 3 kohm between the lines after them (differential DC gain 3 / (3 + 6)
* = 1/3, rising toward 1 above the zero): the static preamble's level is divided by three while the
* first edge passes through the capacitors, so the first pulse after the preamble is nearly as wide
* at dqs_rx as the later ones. The kit's resistors and capacitors with their spread; the wire load on
* each new net.
rqt dqs_t dqi_t {3k*res_scale}
cqt dqs_t dqi_t {20f*cap_scale}
rqc dqs_c dqi_c {3k*res_scale}
cqc dqs_c dqi_c {20f*cap_scale}
rqb dqi_t dqi_c {3k*res_scale}
cwqt dqi_t vss {wire_ff*cap_scale*1f}
cwqc dqi_c vss {wire_ff*cap_scale*1f}
xrx dqi_t dqi_c r0 f0 vdd vss dqs_rx
* the two half-rate phases
xda r0 a0 ab0 vdd vss dqs_div
xlb a0 ab0 f0 b0 bb0 vdd vss dqs_lat
* the four rails and their cross-couples
xa0 a0 a1 dly3 vdd vss dly_cell w=8 c=8 k=2
xa1 a1 a2 dly5 vdd vss dly_cell w=8 c=8 k=2
xa2 a2 a3 dly4 vdd vss dly_cell w=8 c=8 k=2
xa3 a3 a4 dly5 vdd vss dly_cell w=8 c=8 k=2
xa4 a4 a5 dly2 vdd vss dly_cell w=4 c=4 k=1
xa5 a5 a6 dly5 vdd vss dly_cell w=8 c=8 k=2
xa6 a6 a7 dly4 vdd vss dly_cell w=8 c=8 k=2
xa7 a7 a8 dly5 vdd vss dly_cell w=8 c=8 k=2
xa8 a8 a9 dly1 vdd vss dly_cell w=2 c=1.4 k=1
xa9 a9 a_o dly0 vdd vss dly_cell w=1 c=0.5 k=1
xab0 ab0 ab1 dly3 vdd vss dly_cell w=8 c=8 k=2
xab1 ab1 ab2 dly5 vdd vss dly_cell w=8 c=8 k=2
xab2 ab2 ab3 dly4 vdd vss dly_cell w=8 c=8 k=2
xab3 ab3 ab4 dly5 vdd vss dly_cell w=8 c=8 k=2
xab4 ab4 ab5 dly2 vdd vss dly_cell w=4 c=4 k=1
xab5 ab5 ab6 dly5 vdd vss dly_cell w=8 c=8 k=2
xab6 ab6 ab7 dly4 vdd vss dly_cell w=8 c=8 k=2
xab7 ab7 ab8 dly5 vdd vss dly_cell w=8 c=8 k=2
xab8 ab8 ab9 dly1 vdd vss dly_cell w=2 c=1.4 k=1
xab9 ab9 ab_o dly0 vdd vss dly_cell w=1 c=0.5 k=1
xxa0 a0 ab0 vdd vss dqs_xc
xxa1 a1 ab1 vdd vss dqs_xc
xxa2 a2 ab2 vdd vss dqs_xc
xxa3 a3 ab3 vdd vss dqs_xc
xxa4 a4 ab4 vdd vss dqs_xc
xxa5 a5 ab5 vdd vss dqs_xc
xxa6 a6 ab6 vdd vss dqs_xc
xxa7 a7 ab7 vdd vss dqs_xc
xxa8 a8 ab8 vdd vss dqs_xc
xxa9 a9 ab9 vdd vss dqs_xc
xxao a_o ab_o vdd vss dqs_xc
xb0 b0 b1 dly3 vdd vss dly_cell w=8 c=8 k=2
xb1 b1 b2 dly5 vdd vss dly_cell w=8 c=8 k=2
xb2 b2 b3 dly4 vdd vss dly_cell w=8 c=8 k=2
xb3 b3 b4 dly5 vdd vss dly_cell w=8 c=8 k=2
xb4 b4 b5 dly2 vdd vss dly_cell w=4 c=4 k=1
xb5 b5 b6 dly5 vdd vss dly_cell w=8 c=8 k=2
xb6 b6 b7 dly4 vdd vss dly_cell w=8 c=8 k=2
xb7 b7 b8 dly5 vdd vss dly_cell w=8 c=8 k=2
xb8 b8 b9 dly1 vdd vss dly_cell w=2 c=1.4 k=1
xb9 b9 b_o dly0 vdd vss dly_cell w=1 c=0.5 k=1
xbb0 bb0 bb1 dly3 vdd vss dly_cell w=8 c=8 k=2
xbb1 bb1 bb2 dly5 vdd vss dly_cell w=8 c=8 k=2
xbb2 bb2 bb3 dly4 vdd vss dly_cell w=8 c=8 k=2
xbb3 bb3 bb4 dly5 vdd vss dly_cell w=8 c=8 k=2
xbb4 bb4 bb5 dly2 vdd vss dly_cell w=4 c=4 k=1
xbb5 bb5 bb6 dly5 vdd vss dly_cell w=8 c=8 k=2
xbb6 bb6 bb7 dly4 vdd vss dly_cell w=8 c=8 k=2
xbb7 bb7 bb8 dly5 vdd vss dly_cell w=8 c=8 k=2
xbb8 bb8 bb9 dly1 vdd vss dly_cell w=2 c=1.4 k=1
xbb9 bb9 bb_o dly0 vdd vss dly_cell w=1 c=0.5 k=1
xxb0 b0 bb0 vdd vss dqs_xc
xxb1 b1 bb1 vdd vss dqs_xc
xxb2 b2 bb2 vdd vss dqs_xc
xxb3 b3 bb3 vdd vss dqs_xc
xxb4 b4 bb4 vdd vss dqs_xc
xxb5 b5 bb5 vdd vss dqs_xc
xxb6 b6 bb6 vdd vss dqs_xc
xxb7 b7 bb7 vdd vss dqs_xc
xxb8 b8 bb8 vdd vss dqs_xc
xxb9 b9 bb9 vdd vss dqs_xc
xxbo b_o bb_o vdd vss dqs_xc
* the strobes again at full rate, and their routes
xor_r a_o ab_o b_o bb_o ck_r vdd vss strobe_xor
xor_f b_o bb_o ab_o a_o ck_f vdd vss strobe_xor
xxs ck_r ck_f vdd vss dqs_xc
cck_r ck_r vss {(10*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cck_f ck_f vss {(10*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
.ends dqs_path
