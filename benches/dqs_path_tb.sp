* dqs_path_tb: the whole DQS path (dqs_rx, dqs_div, dqs_lat, the four dly_cell rails with their dqs_xc
* pairs, the two strobe_xor gates) from the pad to the slicer and demux clock pins, at codes 0, 32, 63:
* insertion delay, range, duty cycle of ck_r and ck_f, ck_f's lead, the even and odd strobe periods,
* both half-rate phases' setup, hold and clock-to-q at their slaves, edge counts of a burst that
* starts after a static level, energy per strobe period.
* Mismatch: benches/dqs_path_tb.py puts this text behind the header, the cells, the byte's
* fixed-seed mismatched copies of every leaf of the path (12 mV sigma on every FinFET, the lane's seed
* and tags: benches/mismatch.py) and a copy of spice/dqs_path.sp that calls them; so the path here is
* the lane's, draw for draw.
* Source (bench side, outside the IP, does not scale): per line the driver's pull-up/pull-down as a
* PWL source between 0 and vdd with 15 ps edges behind 40 ohm (the 40 ohm driver), the 60 ohm ODT to
* vdd, and 2.5 pF to vss at the pad: DC levels 0.4*vdd (0.28 V) and vdd as a POD line, and a single
* pole of 24 ohm x 2.5 pF = 60 ps, whose loss at 8 GHz is the long channel's 10 dB, so the 8 GHz
* toggle reaches the receiver at about 0.20 V peak to peak around 0.49 V. The pads start at their DC
* levels (.ic).
* Pattern: static preamble (dqs_t low, dqs_c high) to 400 ps, then a burst of 8 periods of 8 GHz
* (dqs_t rises 8 times), then static again. The first pulse after the preamble is the narrowest
* (the line starts from its DC level): it is the one a lossy line and a slow chain lose.
* Code: dly0..dly5 from a kit TIEHI / TIELO pair; each code pin is joined to the tie cell its bit
* selects by 1 ohm (the other by 1 Tohm), so alterparam can set the code.
* Loads on each strobe, as in the lane: one real sa_slicer (clock pin ck; inputs at 0.50 / 0.49 V from a
* bench divider, trims tied low) and the rx_demux clock pins (ck_r: the div2 clock input and the xl0
* ser_latch ckb; ck_f: the xl0 ck), rx_demux's own cells (div2 xd4 and latch xl0) standing in for it.
* dqs_path has its own supply vdut.
* Start: uic from the preamble's static levels: .ic on the pads, the code nets, the receiver's nets
* (at tt's operating point as fractions of vdd), the CTLE's two outputs (their static levels, 0.6 and 0.8 of
* vdd) and every rail, inner and switched net of the chains
* (ck_r rail low, ck_f rail high), so no wave of settling runs down the chain and no settling edge is
* counted; what is left settles locally within tens of ps, and every edge is counted from 100 ps. (An
* operating point is not used: it does not converge at ff with the slicer and demux loads.)
* Edges: the burst gives 8 rising crossings of the pad pair each way. A strobe path may lose the first
* strobes after the static preamble (the line's first pulse is as narrow as 20 to 36 ps at the pad
* and at the strobes), never one in the middle: each output's rising edges after 100 ps are counted as
* n = (last - first) / 125 ps + 1, and the n-th edge must be the last one (else a strobe was lost in the
* middle, and the run is void, an ngspice error from a measure made to fail). With n of 8 edges the
* lost ones are the first 8 - n, and the edge that carries the pad's crossing k is edge k - (8 - n).
* Fewer than 7 edges on either output, or more than 8, voids the run the same way. The run lasts the
* burst (nburst = 8 periods from 400 ps) plus 800 ps, more than the longest path (ss, doubled wires,
* code 63).
* Each measure is cleared before it runs, so a measure that fails leaves its name undefined and the
* figure that uses it is an ngspice error (the run is void), never a stale value. The periods must lie
* inside the burst and each slave's data must not change again before its next opening, else a
* measure made to fail voids the run; benches/dqs_path_tb.py fails on any error line and on any
* figure missing or not a number.
* Figures per code C:
*   delay_r_ps_cC    pad crossing 6 (dqs_t above dqs_c, settled) to the ck_r rising edge that carries it
*   delay_f_ps_cC    pad crossing 6 the other way (dqs_c above dqs_t) to its ck_f rising edge
*   first_r_ps_cC    the same as delay_r for the first ck_r edge (after the preamble)
*   first_high_r_ps_cC  high time of that first ck_r pulse (the narrowest: the line starts from its DC level)
*   high_r_ps_cC, high_f_ps_cC   high time of ck_r and of ck_f after the edges of delay_r and delay_f, of 125 ps
*   edges_r_cC, edges_f_cC   rising edges of ck_r and ck_f after 100 ps (8 expected)
*   lost_r_cC        strobes that ck_r did not give after the static preamble (8 - edges_r)
*   energy_fj_cC     dqs_path supply energy over one strobe period (125 ps, two bits) while toggling
*   lead_f_ps_cC     delay_r - delay_f: how much earlier ck_f rises against its own pad crossing
*                    than ck_r against its own (one delay code on all four rails keeps it)
*   period_r_even_ps_cC, period_r_odd_ps_cC   two successive ck_r periods: the even one starts at
*                    the ck_r edge made by a rising a_o (the a rail's rising edge, ab's falling one),
*                    the odd one at the next (a_o falling); their difference is the a / ab rails'
*                    mismatch (the pad's periods are 125 ps each)
*   period_f_even_ps_cC, period_f_odd_ps_cC   the same for ck_f on b_o (the b / bb rails)
*   setup_a_ps_cC, hold_a_ps_cC   phase a's slave (dqs_div, xda): its data mk changes once between
*                    the slave's closing (ckd falling) and its next opening (ckd rising); hold = the
*                    change less the closing, setup = the opening less the change (50 % crossings),
*                    the smaller of two cycles (mk rising and falling)
*   setup_b_ps_cC, hold_b_ps_cC   the same for phase b's slave (dqs_lat, xlb)
*   cq_a_ps_cC, cq_b_ps_cC   r0 rising to a0's change, f0 rising to b0's change: the two phases'
*                    clock-to-q (mean of the two cycles)
* Summary: range_ps = delay_r(63) - delay_r(0); input_pp_mv, the pad pair's swing while toggling (code 0).
* (included before this text by benches/dqs_path_tb.py: the header, the cells, their mismatched copies, the
* copy of spice/dqs_path.sp that calls them, spice/rx_demux.sp)
.param code=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
vdd vdd 0 {vdd}
vdut vddd 0 {vdd}
vdt dt 0 pwl(0p 0 400p 0 415p {vdd} 462.5p {vdd} 477.5p 0 525p 0 540p {vdd} 587.5p {vdd} 602.5p 0 650p 0 665p {vdd} 712.5p {vdd} 727.5p 0 775p 0 790p {vdd} 837.5p {vdd} 852.5p 0 900p 0 915p {vdd} 962.5p {vdd} 977.5p 0 1025p 0 1040p {vdd} 1087.5p {vdd} 1102.5p 0 1150p 0 1165p {vdd} 1212.5p {vdd} 1227.5p 0 1275p 0 1290p {vdd} 1337.5p {vdd} 1352.5p 0 1400p 0)
vdc dc 0 pwl(0p {vdd} 400p {vdd} 415p 0 462.5p 0 477.5p {vdd} 525p {vdd} 540p 0 587.5p 0 602.5p {vdd} 650p {vdd} 665p 0 712.5p 0 727.5p {vdd} 775p {vdd} 790p 0 837.5p 0 852.5p {vdd} 900p {vdd} 915p 0 962.5p 0 977.5p {vdd} 1025p {vdd} 1040p 0 1087.5p 0 1102.5p {vdd} 1150p {vdd} 1165p 0 1212.5p 0 1227.5p {vdd} 1275p {vdd} 1290p 0 1337.5p 0 1352.5p {vdd} 1400p {vdd})
rdt dt dqs_t 40
rot dqs_t vdd 60
cct dqs_t 0 2.5p
rdc dc dqs_c 40
roc dqs_c vdd 60
ccc dqs_c 0 2.5p
.ic v(dqs_t)={0.4*vdd} v(dqs_c)={vdd}
* code from tie cells
xth 0 vdd hi TIEHIx1_ASAP7_75t_R
xtl 0 vdd lo TIELOx1_ASAP7_75t_R
rh0 hi d0 {1+1e12*(1-b0)}
rl0 lo d0 {1+1e12*b0}
rh1 hi d1 {1+1e12*(1-b1)}
rl1 lo d1 {1+1e12*b1}
rh2 hi d2 {1+1e12*(1-b2)}
rl2 lo d2 {1+1e12*b2}
rh3 hi d3 {1+1e12*(1-b3)}
rl3 lo d3 {1+1e12*b3}
rh4 hi d4 {1+1e12*(1-b4)}
rl4 lo d4 {1+1e12*b4}
rh5 hi d5 {1+1e12*(1-b5)}
rl5 lo d5 {1+1e12*b5}
xdut dqs_t dqs_c d0 d1 d2 d3 d4 d5 ck_r ck_f vddd 0 dqs_path
* the strobes' loads, as in the lane: the DQ bit's two real sa_slicers (inputs from a bench divider,
* trims low) and the whole rx_demux on their outputs (its divider, strobe inverters and latches are
* every clock pin the strobes meet); the demux's b outputs carry their cells' own wire loads
rs1 vdd sp 1.37k
rs2 sp sn 68
rs3 sn 0 3.36k
xsr sp sn ck_r lo lo lo lo lo lo qr qrb vdd 0 sa_slicer
xsf sp sn ck_f lo lo lo lo lo lo qf qfb vdd 0 sa_slicer
xdmx qr qf ck_r ck_f b0 b1 b2 b3 b4 b5 b6 b7 ck2_rx vdd 0 rx_demux
.ic v(xdmx.xd4.s)=0 v(xdmx.xd2.s)=0
.ic v(hi)={vdd} v(lo)=0 v(d0)={vdd*b0} v(d1)={vdd*b1} v(d2)={vdd*b2} v(d3)={vdd*b3} v(d4)={vdd*b4} v(d5)={vdd*b5}
.ic v(xdut.xrx.ma)={0.62*vdd} v(xdut.xrx.ta)=0 v(xdut.xrx.oa)=0 v(xdut.xrx.nb)={0.64*vdd} v(xdut.xrx.mb)={0.35*vdd}
.ic v(xdut.xrx.tb)={0.25*vdd} v(xdut.xrx.ob)={vdd} v(xdut.xrx.ia)={vdd} v(xdut.xrx.ib)=0
.ic v(xdut.r0)=0 v(xdut.f0)={vdd}
.ic v(xdut.dqi_t)={0.6*vdd} v(xdut.dqi_c)={0.8*vdd}
.ic v(xdut.xda.cki)={vdd} v(xdut.xda.ckd)=0 v(xdut.xda.m)={vdd} v(xdut.xda.mb)=0 v(xdut.xda.mk)=0 v(xdut.xda.mbk)={vdd}
.ic v(xdut.xda.s)={vdd} v(xdut.xda.sb)=0 v(xdut.xda.sk)=0 v(xdut.xda.sbk)={vdd}
.ic v(xdut.xda.md)=0 v(xdut.xda.me)={vdd} v(xdut.xda.mbd)={vdd} v(xdut.xda.mbe)=0
.ic v(xdut.xlb.cki)=0 v(xdut.xlb.ckd)={vdd} v(xdut.xlb.s)={vdd} v(xdut.xlb.sb)=0 v(xdut.xlb.sk)=0 v(xdut.xlb.sbk)={vdd}
.ic v(xdut.xlb.mk)={vdd} v(xdut.xlb.mbk)=0 v(xdut.xlb.m)=0 v(xdut.xlb.mb)={vdd} v(xdut.xlb.mr)={vdd} v(xdut.xlb.mbr)=0
.ic v(xdut.xlb.qr)={vdd} v(xdut.xlb.qbr)=0
.ic v(xdut.a0)=0 v(xdut.xa0.n1)={vdd} v(xdut.xa0.nc1)={vdd} v(xdut.xa0.nc2)=0
.ic v(xdut.a1)=0 v(xdut.xa1.n1)={vdd} v(xdut.xa1.nc1)={vdd} v(xdut.xa1.nc2)=0
.ic v(xdut.a2)=0 v(xdut.xa2.n1)={vdd} v(xdut.xa2.nc1)={vdd} v(xdut.xa2.nc2)=0
.ic v(xdut.a3)=0 v(xdut.xa3.n1)={vdd} v(xdut.xa3.nc1)={vdd} v(xdut.xa3.nc2)=0
.ic v(xdut.a4)=0 v(xdut.xa4.n1)={vdd} v(xdut.xa4.nc1)={vdd} v(xdut.xa4.nc2)=0
.ic v(xdut.a5)=0 v(xdut.xa5.n1)={vdd} v(xdut.xa5.nc1)={vdd} v(xdut.xa5.nc2)=0
.ic v(xdut.a6)=0 v(xdut.xa6.n1)={vdd} v(xdut.xa6.nc1)={vdd} v(xdut.xa6.nc2)=0
.ic v(xdut.a7)=0 v(xdut.xa7.n1)={vdd} v(xdut.xa7.nc1)={vdd} v(xdut.xa7.nc2)=0
.ic v(xdut.a8)=0 v(xdut.xa8.n1)={vdd} v(xdut.xa8.nc1)={vdd} v(xdut.xa8.nc2)=0
.ic v(xdut.a9)=0 v(xdut.xa9.n1)={vdd} v(xdut.xa9.nc1)={vdd} v(xdut.xa9.nc2)=0
.ic v(xdut.a_o)=0
.ic v(xdut.ab0)={vdd} v(xdut.xab0.n1)=0 v(xdut.xab0.nc1)=0 v(xdut.xab0.nc2)={vdd}
.ic v(xdut.ab1)={vdd} v(xdut.xab1.n1)=0 v(xdut.xab1.nc1)=0 v(xdut.xab1.nc2)={vdd}
.ic v(xdut.ab2)={vdd} v(xdut.xab2.n1)=0 v(xdut.xab2.nc1)=0 v(xdut.xab2.nc2)={vdd}
.ic v(xdut.ab3)={vdd} v(xdut.xab3.n1)=0 v(xdut.xab3.nc1)=0 v(xdut.xab3.nc2)={vdd}
.ic v(xdut.ab4)={vdd} v(xdut.xab4.n1)=0 v(xdut.xab4.nc1)=0 v(xdut.xab4.nc2)={vdd}
.ic v(xdut.ab5)={vdd} v(xdut.xab5.n1)=0 v(xdut.xab5.nc1)=0 v(xdut.xab5.nc2)={vdd}
.ic v(xdut.ab6)={vdd} v(xdut.xab6.n1)=0 v(xdut.xab6.nc1)=0 v(xdut.xab6.nc2)={vdd}
.ic v(xdut.ab7)={vdd} v(xdut.xab7.n1)=0 v(xdut.xab7.nc1)=0 v(xdut.xab7.nc2)={vdd}
.ic v(xdut.ab8)={vdd} v(xdut.xab8.n1)=0 v(xdut.xab8.nc1)=0 v(xdut.xab8.nc2)={vdd}
.ic v(xdut.ab9)={vdd} v(xdut.xab9.n1)=0 v(xdut.xab9.nc1)=0 v(xdut.xab9.nc2)={vdd}
.ic v(xdut.ab_o)={vdd}
.ic v(xdut.b0)=0 v(xdut.xb0.n1)={vdd} v(xdut.xb0.nc1)={vdd} v(xdut.xb0.nc2)=0
.ic v(xdut.b1)=0 v(xdut.xb1.n1)={vdd} v(xdut.xb1.nc1)={vdd} v(xdut.xb1.nc2)=0
.ic v(xdut.b2)=0 v(xdut.xb2.n1)={vdd} v(xdut.xb2.nc1)={vdd} v(xdut.xb2.nc2)=0
.ic v(xdut.b3)=0 v(xdut.xb3.n1)={vdd} v(xdut.xb3.nc1)={vdd} v(xdut.xb3.nc2)=0
.ic v(xdut.b4)=0 v(xdut.xb4.n1)={vdd} v(xdut.xb4.nc1)={vdd} v(xdut.xb4.nc2)=0
.ic v(xdut.b5)=0 v(xdut.xb5.n1)={vdd} v(xdut.xb5.nc1)={vdd} v(xdut.xb5.nc2)=0
.ic v(xdut.b6)=0 v(xdut.xb6.n1)={vdd} v(xdut.xb6.nc1)={vdd} v(xdut.xb6.nc2)=0
.ic v(xdut.b7)=0 v(xdut.xb7.n1)={vdd} v(xdut.xb7.nc1)={vdd} v(xdut.xb7.nc2)=0
.ic v(xdut.b8)=0 v(xdut.xb8.n1)={vdd} v(xdut.xb8.nc1)={vdd} v(xdut.xb8.nc2)=0
.ic v(xdut.b9)=0 v(xdut.xb9.n1)={vdd} v(xdut.xb9.nc1)={vdd} v(xdut.xb9.nc2)=0
.ic v(xdut.b_o)=0
.ic v(xdut.bb0)={vdd} v(xdut.xbb0.n1)=0 v(xdut.xbb0.nc1)=0 v(xdut.xbb0.nc2)={vdd}
.ic v(xdut.bb1)={vdd} v(xdut.xbb1.n1)=0 v(xdut.xbb1.nc1)=0 v(xdut.xbb1.nc2)={vdd}
.ic v(xdut.bb2)={vdd} v(xdut.xbb2.n1)=0 v(xdut.xbb2.nc1)=0 v(xdut.xbb2.nc2)={vdd}
.ic v(xdut.bb3)={vdd} v(xdut.xbb3.n1)=0 v(xdut.xbb3.nc1)=0 v(xdut.xbb3.nc2)={vdd}
.ic v(xdut.bb4)={vdd} v(xdut.xbb4.n1)=0 v(xdut.xbb4.nc1)=0 v(xdut.xbb4.nc2)={vdd}
.ic v(xdut.bb5)={vdd} v(xdut.xbb5.n1)=0 v(xdut.xbb5.nc1)=0 v(xdut.xbb5.nc2)={vdd}
.ic v(xdut.bb6)={vdd} v(xdut.xbb6.n1)=0 v(xdut.xbb6.nc1)=0 v(xdut.xbb6.nc2)={vdd}
.ic v(xdut.bb7)={vdd} v(xdut.xbb7.n1)=0 v(xdut.xbb7.nc1)=0 v(xdut.xbb7.nc2)={vdd}
.ic v(xdut.bb8)={vdd} v(xdut.xbb8.n1)=0 v(xdut.xbb8.nc1)=0 v(xdut.xbb8.nc2)={vdd}
.ic v(xdut.bb9)={vdd} v(xdut.xbb9.n1)=0 v(xdut.xbb9.nc1)=0 v(xdut.xbb9.nc2)={vdd}
.ic v(xdut.bb_o)={vdd}
.ic v(xdut.xor_r.x)={vdd} v(xdut.xor_f.x)=0
.ic v(ck_r)=0 v(ck_f)={vdd}
.option abstol=1e-11
* the run's length: the burst (8 periods from 400 ps), then 800 ps for the longest path
.tran 0.5p 2200p uic
.control
set codes = ( 0 32 63 )
foreach c $codes
  alterparam code=$c
  reset
  let tstop = 400e-12 + 8*125e-12 + 800e-12
  tran 0.5p $&tstop uic
  let vh = 0.5*v(vdd)[0]
  unlet tx1 tx6 ty6 tr1 trl tf1 tfl nr nf valid kchk trk tfk kr5 kr6 kf6 kx1 tr5 tr6 trf6 tf6 tff7 tx1k trf1 idut vtmax vtmin
  unlet tx3 tpa0 tpa1 tpa2 tpa3 tpb0 tpb1 tpb2 tpb3 pvalid pchk tpchk tca0 tda0 toa1 tda0n tca1 tda1 toa2 tda1n
  unlet tcb0 tdb0 tob1 tdb0n tcb1 tdb1 tob2 tdb1n svalid schk tschk tr0a tqa1 tr0b tqa2 tf0a tqb1 tf0b tqb2
  meas tran tx6 when v(dqs_t)=v(dqs_c) rise=6 td=100p
  meas tran ty6 when v(dqs_c)=v(dqs_t) rise=6 td=100p
  meas tran tr1 when v(ck_r)=$&vh rise=1 td=100p
  meas tran trl when v(ck_r)=$&vh rise=last td=100p
  meas tran tf1 when v(ck_f)=$&vh rise=1 td=100p
  meas tran tfl when v(ck_f)=$&vh rise=last td=100p
  let nr = floor((trl - tr1)/125e-12 + 0.5) + 1
  let nf = floor((tfl - tf1)/125e-12 + 0.5) + 1
  let valid = (nr le 8)*(nf le 8)*(nr ge 7)*(nf ge 7)
  let kchk = nr + 100*(1 - valid)
  meas tran trk when v(ck_r)=$&vh rise=$&kchk td=100p
  meas tran tfk when v(ck_f)=$&vh rise=$&nf td=100p
  let nogap = (abs(trk - trl) lt 1e-12)*(abs(tfk - tfl) lt 1e-12)
  let kr6 = nr - 2 + 100*(1 - nogap)
  let kr5 = kr6 - 1
  let kf6 = nf - 2
  let kx1 = 9 - nr
  meas tran tr6 when v(ck_r)=$&vh rise=$&kr6 td=100p
  meas tran tr5 when v(ck_r)=$&vh rise=$&kr5 td=100p
  meas tran trf6 when v(ck_r)=$&vh fall=1 td=$&tr6
  meas tran tf6 when v(ck_f)=$&vh rise=$&kf6 td=100p
  meas tran tff7 when v(ck_f)=$&vh fall=1 td=$&tf6
  meas tran tx1k when v(dqs_t)=v(dqs_c) rise=$&kx1 td=100p
  meas tran trf1 when v(ck_r)=$&vh fall=1 td=$&tr1
  meas tran idut avg i(vdut) from=$&tr5 to=$&tr6
* even and odd strobe periods: ck_r rises at each change of a (a_o), ck_f at each change of b (b_o);
* the even period starts at the strobe edge made by a rising a_o (b_o), the odd one at the next edge
* (made by a falling a_o, b_o). Read from the first a_o (b_o) rise two strobes after the first edge,
* both periods inside the burst (the third edge no later than the last one), else the run is void.
  let tpr0 = tr1 + 125e-12
  let tpf0 = tf1 + 125e-12
  meas tran tpa0 when v(xdut.a_o)=$&vh rise=1 td=$&tpr0
  meas tran tpa1 when v(ck_r)=$&vh rise=1 td=$&tpa0
  meas tran tpa2 when v(ck_r)=$&vh rise=2 td=$&tpa0
  meas tran tpa3 when v(ck_r)=$&vh rise=3 td=$&tpa0
  meas tran tpb0 when v(xdut.b_o)=$&vh rise=1 td=$&tpf0
  meas tran tpb1 when v(ck_f)=$&vh rise=1 td=$&tpb0
  meas tran tpb2 when v(ck_f)=$&vh rise=2 td=$&tpb0
  meas tran tpb3 when v(ck_f)=$&vh rise=3 td=$&tpb0
  let pvalid = (tpa3 lt trl + 1e-12)*(tpb3 lt tfl + 1e-12)
  let pchk = 1 + 100*(1 - pvalid)
  meas tran tpchk when v(ck_r)=$&vh rise=$&pchk td=100p
* setup and hold of both slaves (50 % crossings): phase a, dqs_div's slave (gates on ckd, data mk),
* phase b, dqs_lat's (the same nodes of xlb). A slave opens at its ckd rising and closes at ckd falling;
* its data mk changes once between a close and the next opening: hold = that change less the close,
* setup = the next opening less the change. Two cycles each from the third rising pad crossing (mk
* rising and falling); the next change of mk must come after the next opening (else the run is void);
* the figures are the smaller of the two cycles. Clock-to-q: r0 rising to a0's change (phase a), f0
* rising to b0's change (phase b), the mean of the two cycles.
  meas tran tx3 when v(dqs_t)=v(dqs_c) rise=3 td=100p
  meas tran tca0 when v(xdut.xda.ckd)=$&vh fall=1 td=$&tx3
  meas tran tda0 when v(xdut.xda.mk)=$&vh cross=1 td=$&tca0
  meas tran toa1 when v(xdut.xda.ckd)=$&vh rise=1 td=$&tca0
  let tda0p = tda0 + 1e-12
  meas tran tda0n when v(xdut.xda.mk)=$&vh cross=1 td=$&tda0p
  meas tran tca1 when v(xdut.xda.ckd)=$&vh fall=1 td=$&toa1
  meas tran tda1 when v(xdut.xda.mk)=$&vh cross=1 td=$&tca1
  meas tran toa2 when v(xdut.xda.ckd)=$&vh rise=1 td=$&tca1
  let tda1p = tda1 + 1e-12
  meas tran tda1n when v(xdut.xda.mk)=$&vh cross=1 td=$&tda1p
  meas tran tcb0 when v(xdut.xlb.ckd)=$&vh fall=1 td=$&tx3
  meas tran tdb0 when v(xdut.xlb.mk)=$&vh cross=1 td=$&tcb0
  meas tran tob1 when v(xdut.xlb.ckd)=$&vh rise=1 td=$&tcb0
  let tdb0p = tdb0 + 1e-12
  meas tran tdb0n when v(xdut.xlb.mk)=$&vh cross=1 td=$&tdb0p
  meas tran tcb1 when v(xdut.xlb.ckd)=$&vh fall=1 td=$&tob1
  meas tran tdb1 when v(xdut.xlb.mk)=$&vh cross=1 td=$&tcb1
  meas tran tob2 when v(xdut.xlb.ckd)=$&vh rise=1 td=$&tcb1
  let tdb1p = tdb1 + 1e-12
  meas tran tdb1n when v(xdut.xlb.mk)=$&vh cross=1 td=$&tdb1p
  let svalid = (tda0n gt toa1)*(tda1n gt toa2)*(tdb0n gt tob1)*(tdb1n gt tob2)
  let schk = 1 + 100*(1 - svalid)
  meas tran tschk when v(ck_r)=$&vh rise=$&schk td=100p
  meas tran tr0a when v(xdut.r0)=$&vh rise=1 td=$&tx3
  meas tran tqa1 when v(xdut.a0)=$&vh cross=1 td=$&tr0a
  meas tran tr0b when v(xdut.r0)=$&vh rise=1 td=$&tqa1
  meas tran tqa2 when v(xdut.a0)=$&vh cross=1 td=$&tr0b
  meas tran tf0a when v(xdut.f0)=$&vh rise=1 td=$&tx3
  meas tran tqb1 when v(xdut.b0)=$&vh cross=1 td=$&tf0a
  meas tran tf0b when v(xdut.f0)=$&vh rise=1 td=$&tqb1
  meas tran tqb2 when v(xdut.b0)=$&vh cross=1 td=$&tf0b
  meas tran vtmax max v(dqs_t) from=775p to=1400p
  meas tran vtmin min v(dqs_t) from=775p to=1400p
  let dly = (tr6 - tx6)*1e12
  let dlf = (tf6 - ty6)*1e12
  let first = (tr1 - tx1k)*1e12
  let fhr = (trf1 - tr1)*1e12
  let hr = (trf6 - tr6)*1e12
  let hf = (tff7 - tf6)*1e12
  let er = nr
  let ef = nf
  let lost = 8 - nr
  let efj = -idut*v(vdd)[0]*(tr6 - tr5)*1e15
  let ipp = (vtmax - vtmin)*1e3
  echo "delay_r_ps_c$c = $&dly"
  echo "delay_f_ps_c$c = $&dlf"
  echo "first_r_ps_c$c = $&first"
  echo "first_high_r_ps_c$c = $&fhr"
  echo "high_r_ps_c$c = $&hr"
  echo "high_f_ps_c$c = $&hf"
  echo "edges_r_c$c = $&er"
  echo "edges_f_c$c = $&ef"
  echo "lost_r_c$c = $&lost"
  let lead = dly - dlf
  let pre = (tpa2 - tpa1)*1e12
  let pro = (tpa3 - tpa2)*1e12
  let pfe = (tpb2 - tpb1)*1e12
  let pfo = (tpb3 - tpb2)*1e12
  let sua = 0.5*((toa1 - tda0) + (toa2 - tda1) - abs((toa1 - tda0) - (toa2 - tda1)))*1e12
  let hoa = 0.5*((tda0 - tca0) + (tda1 - tca1) - abs((tda0 - tca0) - (tda1 - tca1)))*1e12
  let sub = 0.5*((tob1 - tdb0) + (tob2 - tdb1) - abs((tob1 - tdb0) - (tob2 - tdb1)))*1e12
  let hob = 0.5*((tdb0 - tcb0) + (tdb1 - tcb1) - abs((tdb0 - tcb0) - (tdb1 - tcb1)))*1e12
  let cqa = 0.5*(tqa1 - tr0a + tqa2 - tr0b)*1e12
  let cqb = 0.5*(tqb1 - tf0a + tqb2 - tf0b)*1e12
  echo "energy_fj_c$c = $&efj"
  echo "lead_f_ps_c$c = $&lead"
  echo "period_r_even_ps_c$c = $&pre"
  echo "period_r_odd_ps_c$c = $&pro"
  echo "period_f_even_ps_c$c = $&pfe"
  echo "period_f_odd_ps_c$c = $&pfo"
  echo "setup_a_ps_c$c = $&sua"
  echo "hold_a_ps_c$c = $&hoa"
  echo "setup_b_ps_c$c = $&sub"
  echo "hold_b_ps_c$c = $&hob"
  echo "cq_a_ps_c$c = $&cqa"
  echo "cq_b_ps_c$c = $&cqb"
  if $c eq 0
    set dly_c0 = "$&dly"
    set pp_c0 = "$&ipp"
  end
  if $c eq 63
    set dly_c63 = "$&dly"
  end
end
* shell variables carry the figures across the runs' plots (a let vector stays in its own plot); the
* brackets make an unset one (its code's figure failed) an ngspice error, never a half expression
let range_ps = ($dly_c63) - ($dly_c0)
let input_pp_mv = ($pp_c0)
echo "range_ps = $&range_ps"
echo "input_pp_mv = $&input_pp_mv"
.endc
.end
