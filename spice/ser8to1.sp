* ser8to1: TX 8:1 serializer tree, eight 2 Gb/s inputs to 16 Gb/s (hand-written level, leaf instances only).
* Ports: d0..d7 ck2 ck2b ck4 ck4b ck8 ck8b dpre dm dpost vdd vss ("bytepodslice: blocks and ports", SPICE above them).
* Leaves: 12 ck_buf, 6 ck_xc, 18 ser_latch, 9 ser_mux2. Measured in benches/ser8to1_tb.sp (whole tree),
* benches/ser_mux2_tb.sp (last stage) and benches/ck_buf_tb.sp (the ck8 and ck2 clock stages).
*
* Conventions. ser_latch d ck ckb q is transparent while its ck pin is high. "L_hi" below is a latch
* with ck pin = the stage clock (transparent while the clock is high), "L_lo" one with ck pin = the
* complement (transparent while the clock is low). ser_mux2 a b s sb y gives y = a while s is high,
* y = b while s is low; every mux has s = the stage clock, sb = its complement.
* Every mux input comes from a latch of the mux's own stage and clock buffer: input a from an L_lo
* (it changes only while the clock is low, and is held while the clock is high, when a is passed),
* input b from an L_hi (changes only while the clock is high, held while it is low, when b is passed).
* The stage's input streams must therefore change while its clock is HIGH (after the L_lo latches
* close on the rising edge, early enough for the L_hi latches to pass the new bit before the falling
* edge): the bench clock phases are chosen so (benches/ser8to1_tb.sp gives them and their windows).
* With the inputs changing in the high phase, each mux puts out its b bit first (low phase), then
* its a bit (next high phase).
*
* Clocks: each bench clock pair goes through one clock stage. On each phase a ck_buf mo=1 (ck8 -> k8,
* ck8b -> k8b), a ck_xc nf=4 across k8/k8b, then on each phase the stage's ck_buf (k8 -> c8, k8b -> c8b),
* sized for the stage (each phase loads 4 fins per latch, 6 per mux of stages 1 and 2 and 13 per
* stage-3 mux, nt + ntp): c2/c2b (8 latches + 4 muxes, 56 fins, mo=4), c4/c4b (4 + 2, 28 fins, mo=2),
* c8/c8b (6 + 3, 63 fins, mo=3; mo=3 was sized when the stage-3 muxes loaded 6 fins a pin, 42 in all),
* and a ck_xc across the pins with nf = 4 mo / 3 (5, 3, 4). The two coupled nets put each pair's crossings at the middle of the
* true and complement edges, so a duty error that both phases share (the source's, each buffer's unequal
* rise and fall) cancels, and the latches and muxes see one crossing for s and sb (cells/ck_xc.sch).
* The first coupled net takes out most of a source error; the second the stage buffer's own.
* Measured in benches/ser8to1_tb.sp at ss (signoff sim signoff/bytepodslice.toml ser8to1 --corner ss at
* commit 2e6efe5, with the former stage-3 mux, a transmission-gate ser_mux2 at mo=4; not run since on
* today's tri-state muxes, whose own bench is benches/ser_mux2_tb.sp), 50 % sources through 100 ohm: duty c8 50.18 %, c8b 50.22 %, largest c8/c8b skew 0.52 ps, c8 20-80 % 7.9 ps rise,
* 6.9 ps fall; c4 49.87 %, 0.95 ps; c2 50.14 %, 1.20 ps; single-bit UIs on dm 60.4 ps (started by a rising
* c8 edge) and 63.2 ps (falling): of the 2.7 ps alternation the clock's share is 0.04 ps, the rest is the
* mux (39.7 ps from a rising select edge, 38.4 ps from a falling one); the tree takes 13.5 fJ a bit.
* Before (one ck_buf a phase, BUFx4 sources), at ss: c8 58.2 % duty, c8/c8b skew 10.9 ps, 10.3 fJ a bit.
*
* Stage 1 (ck2, 2 Gb/s -> 4 Gb/s, mux mo=1): p04 = (d0, d4), p26 = (d2, d6), p15 = (d1, d5),
*   p37 = (d3, d7), the first bit of each pair in the ck2 low phase, the second in the high phase.
* Stage 2 (ck4, 4 -> 8 Gb/s, mux mo=1): e = (p04, p26 interleaved) = d0 d2 d4 d6,
*   o = (p15, p37 interleaved) = d1 d3 d5 d7; e and o change together, at each ck4 edge.
* Stage 3 (ck8, 8 -> 16 Gb/s, three muxes mo=5 nt=5 ntp=8 on the same c8/c8b, one for each output: a
*   5 x 4-fin output inverter into tx_drv's cursor buffer, 5 NMOS and 8 PMOS fins in each tri-state
*   stack, cells/ser_mux2.sch):
*   eh = L_hi(e), el = L_lo(e), el2 = L_hi(el), ol = L_lo(o), ol2 = L_hi(ol), ol3 = L_lo(ol2).
*   dpre  = mux(a = ol,  b = eh)   the earliest stream
*   dm    = mux(a = el,  b = ol2)  one UI after dpre
*   dpost = mux(a = ol3, b = el2)  one UI after dm
*   While dm carries bit n, dpre carries bit n+1 and dpost bit n-1; all three switch on the same ck8
*   edges, so they line up in time. Each L_hi/L_lo pair after the first latch adds the half period
*   (one UI) of delay that moves the stream by one bit.
* Order on dm: d0 d1 d2 d3 d4 d5 d6 d7 in consecutive UIs (slot i carries d_i); the e bits (d0 d2 d4 d6)
* leave dm in ck8 high phases (launched by ck8 rising edges), the o bits in low phases (falling edges).
* No initial condition is needed: the tree holds no state beyond the pipeline, which flushes in
* about two 500 ps words.
* Nets made here (clock buffer outputs, latch and mux outputs) carry one unit wire load (wire_ff) each: the
* driving leaf cell's own, inside the cell (every leaf's outputs carry one), and none again here.
.subckt ser8to1 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b dpre dm dpost vdd vss
* ---- clock stages: pre-buffers coupled at k/kb, stage buffers coupled at the pins c/cb
xpc2  ck2  k2  vdd vss ck_buf mo=1
xpc2b ck2b k2b vdd vss ck_buf mo=1
xxk2  k2   k2b vdd vss ck_xc nf=4
xbc2  k2   c2  vdd vss ck_buf mo=4
xbc2b k2b  c2b vdd vss ck_buf mo=4
xxc2  c2   c2b vdd vss ck_xc nf=5
xpc4  ck4  k4  vdd vss ck_buf mo=1
xpc4b ck4b k4b vdd vss ck_buf mo=1
xxk4  k4   k4b vdd vss ck_xc nf=4
xbc4  k4   c4  vdd vss ck_buf mo=2
xbc4b k4b  c4b vdd vss ck_buf mo=2
xxc4  c4   c4b vdd vss ck_xc nf=3
xpc8  ck8  k8  vdd vss ck_buf mo=1
xpc8b ck8b k8b vdd vss ck_buf mo=1
xxk8  k8   k8b vdd vss ck_xc nf=4
xbc8  k8   c8  vdd vss ck_buf mo=3
xbc8b k8b  c8b vdd vss ck_buf mo=3
xxc8  c8   c8b vdd vss ck_xc nf=4
* ---- stage 1: ck2. Second bit of a pair (a input) through L_lo, first bit (b input) through L_hi.
xl0 d0 c2  c2b q0 vdd vss ser_latch
xl4 d4 c2b c2  q4 vdd vss ser_latch
xl2 d2 c2  c2b q2 vdd vss ser_latch
xl6 d6 c2b c2  q6 vdd vss ser_latch
xl1 d1 c2  c2b q1 vdd vss ser_latch
xl5 d5 c2b c2  q5 vdd vss ser_latch
xl3 d3 c2  c2b q3 vdd vss ser_latch
xl7 d7 c2b c2  q7 vdd vss ser_latch
xm04 q4 q0 c2 c2b p04 vdd vss ser_mux2 mo=1
xm26 q6 q2 c2 c2b p26 vdd vss ser_mux2 mo=1
xm15 q5 q1 c2 c2b p15 vdd vss ser_mux2 mo=1
xm37 q7 q3 c2 c2b p37 vdd vss ser_mux2 mo=1
* ---- stage 2: ck4. p04 and p15 first (b input, L_hi), p26 and p37 second (a input, L_lo).
xr04 p04 c4  c4b r04 vdd vss ser_latch
xr26 p26 c4b c4  r26 vdd vss ser_latch
xr15 p15 c4  c4b r15 vdd vss ser_latch
xr37 p37 c4b c4  r37 vdd vss ser_latch
xme r26 r04 c4 c4b e vdd vss ser_mux2 mo=1
xmo r37 r15 c4 c4b o vdd vss ser_mux2 mo=1
* ---- stage 3: ck8, the one-UI shifts and the three output muxes
xeh  e   c8  c8b eh  vdd vss ser_latch
xel  e   c8b c8  el  vdd vss ser_latch
xel2 el  c8  c8b el2 vdd vss ser_latch
xol  o   c8b c8  ol  vdd vss ser_latch
xol2 ol  c8  c8b ol2 vdd vss ser_latch
xol3 ol2 c8b c8  ol3 vdd vss ser_latch
xmpre  ol  eh  c8 c8b dpre  vdd vss ser_mux2 mo=5 nt=5 ntp=8
xmm    el  ol2 c8 c8b dm    vdd vss ser_mux2 mo=5 nt=5 ntp=8
xmpost ol3 el2 c8 c8b dpost vdd vss ser_mux2 mo=5 nt=5 ntp=8
* (no wire load here: every net above is a leaf's output and carries the leaf's own)
.ends ser8to1
