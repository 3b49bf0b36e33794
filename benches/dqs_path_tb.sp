* dqs_path_tb: the whole DQS path (dqs_rx, two dly_cell chains, dqs_xc pairs) from the pad to the
* slicer and demux clock pins, at codes 0, 32, 63: insertion delay, range, duty cycle of ck_r and
* ck_f, edge counts of a burst that starts after a static level, energy per strobe period.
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
* (at tt's operating point as fractions of vdd) and every rail, inner and switched net of the chains
* (ck_r rail low, ck_f rail high), so no wave of settling runs down the chain and no settling edge is
* counted; what is left settles locally within tens of ps, and every edge is counted from 100 ps. (An
* operating point is not used: it does not converge at ff with the slicer and demux loads.)
* Windows by edge count: the k-th rising crossing of the pad pair is matched with the k-th ck_r rising
* edge; the run lasts the burst (nburst = 8 periods from 400 ps) plus 800 ps, more than the longest
* path (ss, doubled wires, code 63), and a path longer than that fails the 8th-edge measure (void).
* Each measure is cleared before it runs, so a measure that fails leaves its name undefined and the
* figure that uses it is an ngspice error (the run is void), never a stale value. Every figure of a
* code depends on the 8th-edge measures of both outputs, so a lost edge voids the run.
* Figures per code C:
*   delay_r_ps_cC    pad crossing (dqs_t above dqs_c) to ck_r rising, edge 6 of 8 (settled)
*   delay_f_ps_cC    pad crossing (dqs_c above dqs_t) to ck_f rising, edge 6
*   first_r_ps_cC    the same for edge 1, the first after the preamble
*   first_high_r_ps_cC  high time of the first ck_r pulse (the narrowest: the line starts from its DC level)
*   high_r_ps_cC, high_f_ps_cC   high time of ck_r (rise 6 to fall 6) and of ck_f (rise 6 to fall 7), of 125 ps
*   edges_r_cC, edges_f_cC   rising edges of ck_r and ck_f after 100 ps (8 expected; the measure of the
*                   8th edge fails if one is lost, and the count is 8+1 if any edge follows it)
*   energy_fj_cC     dqs_path supply energy over one strobe period (125 ps, two bits) while toggling
* Summary: range_ps = delay_r(63) - delay_r(0); input_pp_mv, the pad pair's swing while toggling (code 0).
.include spice/dqs_path.sp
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
* the two sa_slicer clock loads (real cells; slicer inputs from a bench divider, trims low)
rs1 vdd sp 1.37k
rs2 sp sn 68
rs3 sn 0 3.36k
xsr sp sn ck_r lo lo lo lo lo lo qr qrb vdd 0 sa_slicer
xsf sp sn ck_f lo lo lo lo lo lo qf qfb vdd 0 sa_slicer
* rx_demux clock pins: div2 xd4 (ck = ck_r) and latch xl0 (ck = ck_f, ckb = ck_r)
xdv ck_r c4 c4b vdd 0 div2
xl0 qr ck_f ck_r l0 vdd 0 ser_latch
.ic v(xdv.s)=0
.ic v(hi)={vdd} v(lo)=0 v(d0)={vdd*b0} v(d1)={vdd*b1} v(d2)={vdd*b2} v(d3)={vdd*b3} v(d4)={vdd*b4} v(d5)={vdd*b5}
.ic v(xdut.xrx.ma)={0.62*vdd} v(xdut.xrx.ta)=0 v(xdut.xrx.oa)=0 v(xdut.xrx.nb)={0.64*vdd} v(xdut.xrx.mb)={0.35*vdd}
.ic v(xdut.xrx.tb)={0.25*vdd} v(xdut.xrx.ob)={vdd} v(xdut.xrx.ia)={vdd} v(xdut.xrx.ib)=0
.ic v(xdut.r0)=0 v(xdut.xr0.n1)={vdd} v(xdut.xr0.nc1)={vdd} v(xdut.xr0.nc2)=0
.ic v(xdut.r1)=0 v(xdut.xr1.n1)={vdd} v(xdut.xr1.nc1)={vdd} v(xdut.xr1.nc2)=0
.ic v(xdut.r2)=0 v(xdut.xr2.n1)={vdd} v(xdut.xr2.nc1)={vdd} v(xdut.xr2.nc2)=0
.ic v(xdut.r3)=0 v(xdut.xr3.n1)={vdd} v(xdut.xr3.nc1)={vdd} v(xdut.xr3.nc2)=0
.ic v(xdut.r4)=0 v(xdut.xr4.n1)={vdd} v(xdut.xr4.nc1)={vdd} v(xdut.xr4.nc2)=0
.ic v(xdut.r5)=0 v(xdut.xr5.n1)={vdd} v(xdut.xr5.nc1)={vdd} v(xdut.xr5.nc2)=0
.ic v(xdut.r6)=0 v(xdut.xr6.n1)={vdd} v(xdut.xr6.nc1)={vdd} v(xdut.xr6.nc2)=0
.ic v(xdut.r7)=0 v(xdut.xr7.n1)={vdd} v(xdut.xr7.nc1)={vdd} v(xdut.xr7.nc2)=0
.ic v(xdut.r8)=0 v(xdut.xr8.n1)={vdd} v(xdut.xr8.nc1)={vdd} v(xdut.xr8.nc2)=0
.ic v(xdut.r9)=0 v(xdut.xr9.n1)={vdd} v(xdut.xr9.nc1)={vdd} v(xdut.xr9.nc2)=0
.ic v(xdut.f0)={vdd} v(xdut.xf0.n1)=0 v(xdut.xf0.nc1)=0 v(xdut.xf0.nc2)={vdd}
.ic v(xdut.f1)={vdd} v(xdut.xf1.n1)=0 v(xdut.xf1.nc1)=0 v(xdut.xf1.nc2)={vdd}
.ic v(xdut.f2)={vdd} v(xdut.xf2.n1)=0 v(xdut.xf2.nc1)=0 v(xdut.xf2.nc2)={vdd}
.ic v(xdut.f3)={vdd} v(xdut.xf3.n1)=0 v(xdut.xf3.nc1)=0 v(xdut.xf3.nc2)={vdd}
.ic v(xdut.f4)={vdd} v(xdut.xf4.n1)=0 v(xdut.xf4.nc1)=0 v(xdut.xf4.nc2)={vdd}
.ic v(xdut.f5)={vdd} v(xdut.xf5.n1)=0 v(xdut.xf5.nc1)=0 v(xdut.xf5.nc2)={vdd}
.ic v(xdut.f6)={vdd} v(xdut.xf6.n1)=0 v(xdut.xf6.nc1)=0 v(xdut.xf6.nc2)={vdd}
.ic v(xdut.f7)={vdd} v(xdut.xf7.n1)=0 v(xdut.xf7.nc1)=0 v(xdut.xf7.nc2)={vdd}
.ic v(xdut.f8)={vdd} v(xdut.xf8.n1)=0 v(xdut.xf8.nc1)=0 v(xdut.xf8.nc2)={vdd}
.ic v(xdut.f9)={vdd} v(xdut.xf9.n1)=0 v(xdut.xf9.nc1)=0 v(xdut.xf9.nc2)={vdd}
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
  unlet tx1 tx6 ty6 tr1 trf1 tr6 tf6 trf6 tff7 tr5 trl tfl trn tfn idut vtmax vtmin
  meas tran tx1 when v(dqs_t)=v(dqs_c) rise=1 td=100p
  meas tran tx6 when v(dqs_t)=v(dqs_c) rise=6 td=100p
  meas tran ty6 when v(dqs_c)=v(dqs_t) rise=6 td=100p
  meas tran tr1 when v(ck_r)=$&vh rise=1 td=100p
  meas tran trf1 when v(ck_r)=$&vh fall=1 td=100p
  meas tran tr5 when v(ck_r)=$&vh rise=5 td=100p
  meas tran tr6 when v(ck_r)=$&vh rise=6 td=100p
  meas tran trf6 when v(ck_r)=$&vh fall=6 td=100p
  meas tran tf6 when v(ck_f)=$&vh rise=6 td=100p
  meas tran tff7 when v(ck_f)=$&vh fall=7 td=100p
  meas tran trn when v(ck_r)=$&vh rise=8 td=100p
  meas tran tfn when v(ck_f)=$&vh rise=8 td=100p
  meas tran trl when v(ck_r)=$&vh rise=last td=100p
  meas tran tfl when v(ck_f)=$&vh rise=last td=100p
  meas tran idut avg i(vdut) from=$&tr5 to=$&tr6
  meas tran vtmax max v(dqs_t) from=775p to=1400p
  meas tran vtmin min v(dqs_t) from=775p to=1400p
  let got8 = (trn gt 0)*(tfn gt 0)
  let dly = (tr6 - tx6)*1e12*got8
  let dlf = (tf6 - ty6)*1e12*got8
  let first = (tr1 - tx1)*1e12*got8
  let fhr = (trf1 - tr1)*1e12*got8
  let hr = (trf6 - tr6)*1e12*got8
  let hf = (tff7 - tf6)*1e12*got8
  let er = 8 + (trl gt trn)
  let ef = 8 + (tfl gt tfn)
  let efj = -idut*v(vdd)[0]*(tr6 - tr5)*1e15*got8
  let ipp = (vtmax - vtmin)*1e3
  echo "delay_r_ps_c$c = $&dly"
  echo "delay_f_ps_c$c = $&dlf"
  echo "first_r_ps_c$c = $&first"
  echo "first_high_r_ps_c$c = $&fhr"
  echo "high_r_ps_c$c = $&hr"
  echo "high_f_ps_c$c = $&hf"
  echo "edges_r_c$c = $&er"
  echo "edges_f_c$c = $&ef"
  echo "energy_fj_c$c = $&efj"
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
