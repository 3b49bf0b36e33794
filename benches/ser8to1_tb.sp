ser8to1 bench: the whole TX serializer tree, PRBS7 at 16 Gb/s on dm, dpre and dpost
* The tree (spice/ser8to1.sp) with bench clocks from pulse sources through 100 ohm and data from PWL
* sources behind kit BUFx4_ASAP7_75t_R cells, each output loaded by 18 pre-driver cursor inputs. The tree
* runs from its own supply vddt (its energy); the bench cells and the loads from vdd.
* Data: PRBS7 (x^7 + x^6 + 1, seed 0x7f, as benches/lanemeas.py prbs7 and the lane's DQ_SEED), 112 bits
*   = 14 words of 500 ps; bit n of the 16 Gb/s stream is d_(n mod 8) of word n div 8 (slot i = d_i).
*   Each d_i is a PWL with 12 ps straight edges centred on td + 500 ps * w (the form of lane.py's
*   pwl_text: word w is held from td + 500 w to td + 500 (w+1); word 0 from t = 0).
* Clocks: pulse sources with 10 ps 0-100 % ramps, 50 % duty (pulse width = half period - 10 ps), the
*   true phase starting to rise at t2, t4, t8 (the 50 % point 5 ps later), the complement exactly half a
*   period later, each through rck = 100 ohm (a clock distribution buffer's output impedance; the tree's
*   clock input is one 3 + 3 fin inverter, so the RC is well under 1 ps and the edge is the source's)
*   into the tree's clock port, which carries one wire load. No kit buffer: a BUFx4 moved the duty by
*   6 points at ss (its rise and fall delays differ), which is not a property of the tree.
*   Phases (see the figures below): t2 = 0, t4 = t2 + 200 ps (mod 250), t8 = t4 + 5 ps (mod 125),
*   td = t2 + 120 ps. Checked windows are given in the report and the lane bench comment. t8 was
*   t4 - 5 ps while c8 ran at 58 % duty: its long high phase hid a race (e changes in the c8 high phase
*   and must pass the eh latch before c8 falls). At 50 % duty that left 22 ps for the race at ss with
*   doubled wires and dpre failed (10 errors, eh late); t8 10 ps later gives e 10 ps more: off8_ps
*   is then 15 ps at ss (22.5 with doubled wires) and eh_margin_ps 4.8 ps at ss with doubled wires.
* Load on each of dpre, dm, dpost: its next stage as spice/tx_drv.sp draws it: the 5 um route to the
*   row's middle, the b1 buffer (ctl_inv mo=32), b1's 33 um trunk and the three b2 buffers (ctl_inv
*   mo=20) with their 16.5 um branches (route capacitance 0.2 fF/um, scaled with wire_ff as in tx_drv);
*   the b2 outputs drive no pre-driver here (benches/tx_tb.sp has the whole driver).
* Figures (all from one run, printed at the end):
*   errors / bits       dm sampled at mid-UI against the pattern at the best latency, bits compared
*   pre_errors          dpre at UI j against dm at UI j+1 (dpre one UI earlier), over the same UIs
*   post_errors         dpost at UI j against dm at UI j-1
*   lat_ui              the dm UI (from the reference c8 rising edge, UI 0) holding pattern bit 0
*   lat_d0_ps           from a d-word change (source PWL edge centre) to the dm crossing that starts its d0 UI
*   tc8_dm_r/f_ps       mean delay from the c8 edge at the mux select pins (50 %) to dm crossing (rise/fall)
*   tck8_dm_ps          mean delay from the ck8 port edge (50 %, the tree's input) to the dm crossing,
*   tck8_dm_max_ps      and the worst (largest) one
*   skew_pre_ps / skew_post_ps  mean crossing delay of dpre / dpost minus that of dm (same edges)
*   skew_max_ps         largest |mean delay difference| between any two outputs, rise and fall apart
*   spread_ps           largest minus smallest crossing delay over every edge of all three outputs
*   off2_ps             d0 at the port minus the last c2 rising edge at the latch pins (window 0..250 ps);
*                       its edges are counted from 200 ps (d0) and 300 ps (c2), past the power-up glitches of uic
*   off4_ps             p04 change minus the last c4 rising edge at the pins (window 0..125 ps)
*   off8_ps             e change minus the last c8 rising edge at the pins (window 0..62.5 ps)
*   eh_margin_ps        c8 falling edge minus the eh (dpre's b input) crossing: the critical race
*   cN_duty_pct, cNb_duty_pct   duty of each clock at the latch and mux pins (N = 8, 4, 2), mean over whole
*                       cycles from 2 ns to the end of the run less two cycles (42 of c8, 20 of c4, 9 of c2)
*   cN_dduty_pct        duty read at the crossings of the pair (middle of the true and complement edges)
*   cN_skew_r_ps / cN_skew_f_ps  true minus complement crossing at the true rising / falling edge (mean),
*   cN_skew_max_ps      and the largest |skew| over every edge of the window
*   cN_tr_ps / cN_tf_ps 20-80 % rise and fall time of the true clock at the pins
*   ui_even_ps / ui_odd_ps  mean width of the single-bit UIs on dm between two 50 % crossings, started by a
*                       rising (even) or falling (odd) c8 edge; ui_even_n / ui_odd_n how many
*   alt_ps, alt_clk_ps, alt_mux_ps  the alternation ui_even - ui_odd, the clock's share and the mux's
*   tc8re_dm_ps / tc8fe_dm_ps  mean delay from the rising / falling c8 edge to the dm crossings it launches
*   e_bit_fj            the tree's energy per bit from vddt, over 12 words (96 UIs) from 1 ns
* Each figure rests on its measures (a failed one voids the run: every measured name is used again), and
* the checks at the end print an ngspice error when a figure is nonsense (no latency found, an output
* without edges, a delay outside 0..100 ps, a duty outside 35..65 %, an edge or skew outside 0..40 ps,
* a UI outside 20..105 ps, too few single-bit UIs, an energy outside 0..2000 fJ a bit).
.include spice/ser8to1.sp
.param t2=0p t4=200p t8=80p td=120p rck=100
vdd vdd 0 {vdd}
* the tree's own supply, for its energy
vddt vddt 0 {vdd}
vck2 ck2_src 0 pulse(0 {vdd} {t2} 10p 10p {250p-10p} 500p)
vck2b ck2b_src 0 pulse(0 {vdd} {t2+250p} 10p 10p {250p-10p} 500p)
vck4 ck4_src 0 pulse(0 {vdd} {t4} 10p 10p {125p-10p} 250p)
vck4b ck4b_src 0 pulse(0 {vdd} {t4+125p} 10p 10p {125p-10p} 250p)
vck8 ck8_src 0 pulse(0 {vdd} {t8} 10p 10p {62.5p-10p} 125p)
vck8b ck8b_src 0 pulse(0 {vdd} {t8+62.5p} 10p 10p {62.5p-10p} 125p)
rck2 ck2_src ck2 {rck}
rck2b ck2b_src ck2b {rck}
rck4 ck4_src ck4 {rck}
rck4b ck4b_src ck4b {rck}
rck8 ck8_src ck8 {rck}
rck8b ck8b_src ck8b {rck}
cwck2 ck2 0 {wire_ff*cap_scale*1f}
cwck2b ck2b 0 {wire_ff*cap_scale*1f}
cwck4 ck4 0 {wire_ff*cap_scale*1f}
cwck4b ck4b 0 {wire_ff*cap_scale*1f}
cwck8 ck8 0 {wire_ff*cap_scale*1f}
cwck8b ck8b 0 {wire_ff*cap_scale*1f}
vd0 d0_src 0 pwl(0 {0*vdd} {td+1494p} {0*vdd} {td+1506p} {1*vdd} {td+1994p} {1*vdd} {td+2006p} {0*vdd} {td+2494p} {0*vdd} {td+2506p} {1*vdd} {td+2994p} {1*vdd} {td+3006p} {0*vdd} {td+4494p} {0*vdd} {td+4506p} {1*vdd} {td+6494p} {1*vdd} {td+6506p} {0*vdd})
vd1 d1_src 0 pwl(0 {0*vdd} {td+1494p} {0*vdd} {td+1506p} {1*vdd} {td+1994p} {1*vdd} {td+2006p} {0*vdd} {td+2494p} {0*vdd} {td+2506p} {1*vdd} {td+3494p} {1*vdd} {td+3506p} {0*vdd} {td+4494p} {0*vdd} {td+4506p} {1*vdd} {td+5994p} {1*vdd} {td+6006p} {0*vdd} {td+6494p} {0*vdd} {td+6506p} {1*vdd})
vd2 d2_src 0 pwl(0 {0*vdd} {td+994p} {0*vdd} {td+1006p} {1*vdd} {td+3494p} {1*vdd} {td+3506p} {0*vdd} {td+3994p} {0*vdd} {td+4006p} {1*vdd} {td+4494p} {1*vdd} {td+4506p} {0*vdd} {td+6494p} {0*vdd} {td+6506p} {1*vdd})
vd3 d3_src 0 pwl(0 {0*vdd} {td+1494p} {0*vdd} {td+1506p} {1*vdd} {td+1994p} {1*vdd} {td+2006p} {0*vdd} {td+2994p} {0*vdd} {td+3006p} {1*vdd} {td+3494p} {1*vdd} {td+3506p} {0*vdd} {td+4494p} {0*vdd} {td+4506p} {1*vdd} {td+5494p} {1*vdd} {td+5506p} {0*vdd} {td+5994p} {0*vdd} {td+6006p} {1*vdd})
vd4 d4_src 0 pwl(0 {0*vdd} {td+494p} {0*vdd} {td+506p} {1*vdd} {td+1494p} {1*vdd} {td+1506p} {0*vdd} {td+1994p} {0*vdd} {td+2006p} {1*vdd} {td+3994p} {1*vdd} {td+4006p} {0*vdd} {td+4494p} {0*vdd} {td+4506p} {1*vdd} {td+5494p} {1*vdd} {td+5506p} {0*vdd})
vd5 d5_src 0 pwl(0 {0*vdd} {td+494p} {0*vdd} {td+506p} {1*vdd} {td+994p} {1*vdd} {td+1006p} {0*vdd} {td+1994p} {0*vdd} {td+2006p} {1*vdd} {td+2494p} {1*vdd} {td+2506p} {0*vdd} {td+2994p} {0*vdd} {td+3006p} {1*vdd} {td+4494p} {1*vdd} {td+4506p} {0*vdd} {td+4994p} {0*vdd} {td+5006p} {1*vdd} {td+6494p} {1*vdd} {td+6506p} {0*vdd})
vd6 d6_src 0 pwl(0 {1*vdd} {td+494p} {1*vdd} {td+506p} {0*vdd} {td+1494p} {0*vdd} {td+1506p} {1*vdd} {td+1994p} {1*vdd} {td+2006p} {0*vdd} {td+2494p} {0*vdd} {td+2506p} {1*vdd} {td+2994p} {1*vdd} {td+3006p} {0*vdd} {td+3494p} {0*vdd} {td+3506p} {1*vdd} {td+3994p} {1*vdd} {td+4006p} {0*vdd} {td+4494p} {0*vdd} {td+4506p} {1*vdd})
vd7 d7_src 0 pwl(0 {0*vdd} {td+2994p} {0*vdd} {td+3006p} {1*vdd} {td+3494p} {1*vdd} {td+3506p} {0*vdd} {td+5994p} {0*vdd} {td+6006p} {1*vdd})
xbd0 0 vdd d0_src d0 BUFx4_ASAP7_75t_R
xbd1 0 vdd d1_src d1 BUFx4_ASAP7_75t_R
xbd2 0 vdd d2_src d2 BUFx4_ASAP7_75t_R
xbd3 0 vdd d3_src d3 BUFx4_ASAP7_75t_R
xbd4 0 vdd d4_src d4 BUFx4_ASAP7_75t_R
xbd5 0 vdd d5_src d5 BUFx4_ASAP7_75t_R
xbd6 0 vdd d6_src d6 BUFx4_ASAP7_75t_R
xbd7 0 vdd d7_src d7 BUFx4_ASAP7_75t_R
xdut d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b dpre dm dpost vddt 0 ser8to1
* ---- load: each output's next stage in tx_drv (spice/tx_drv.sp): its route to the row's middle,
* the b1 buffer (ctl_inv mo=32), b1's trunk and the three b2 buffers (ctl_inv mo=20) with their branches
crsdpre dpre 0 {5*0.2/0.15*wire_ff*cap_scale*1f}
xb1dpre dpre dpre_t vdd 0 ctl_inv mo=32
crtdpre dpre_t 0 {33*0.2/0.15*wire_ff*cap_scale*1f}
xb2dprea dpre_t dpre_a vdd 0 ctl_inv mo=20
crbdprea dpre_a 0 {16.5*0.2/0.15*wire_ff*cap_scale*1f}
xb2dpreb dpre_t dpre_b vdd 0 ctl_inv mo=20
crbdpreb dpre_b 0 {16.5*0.2/0.15*wire_ff*cap_scale*1f}
xb2dprec dpre_t dpre_c vdd 0 ctl_inv mo=20
crbdprec dpre_c 0 {16.5*0.2/0.15*wire_ff*cap_scale*1f}
crsdm dm 0 {5*0.2/0.15*wire_ff*cap_scale*1f}
xb1dm dm dm_t vdd 0 ctl_inv mo=32
crtdm dm_t 0 {33*0.2/0.15*wire_ff*cap_scale*1f}
xb2dma dm_t dm_a vdd 0 ctl_inv mo=20
crbdma dm_a 0 {16.5*0.2/0.15*wire_ff*cap_scale*1f}
xb2dmb dm_t dm_b vdd 0 ctl_inv mo=20
crbdmb dm_b 0 {16.5*0.2/0.15*wire_ff*cap_scale*1f}
xb2dmc dm_t dm_c vdd 0 ctl_inv mo=20
crbdmc dm_c 0 {16.5*0.2/0.15*wire_ff*cap_scale*1f}
crsdpost dpost 0 {5*0.2/0.15*wire_ff*cap_scale*1f}
xb1dpost dpost dpost_t vdd 0 ctl_inv mo=32
crtdpost dpost_t 0 {33*0.2/0.15*wire_ff*cap_scale*1f}
xb2dposta dpost_t dpost_a vdd 0 ctl_inv mo=20
crbdposta dpost_a 0 {16.5*0.2/0.15*wire_ff*cap_scale*1f}
xb2dpostb dpost_t dpost_b vdd 0 ctl_inv mo=20
crbdpostb dpost_b 0 {16.5*0.2/0.15*wire_ff*cap_scale*1f}
xb2dpostc dpost_t dpost_c vdd 0 ctl_inv mo=20
crbdpostc dpost_c 0 {16.5*0.2/0.15*wire_ff*cap_scale*1f}
.option method=gear maxord=2 abstol=1e-11
.tran 0.5p 7.6n 0 1p uic
.control
save v(vdd) v(dm) v(dpre) v(dpost) v(ck8) v(ck8_src) v(d0) v(d0_src) v(xdut.c8) v(xdut.c8b) v(xdut.c2) v(xdut.c2b) v(xdut.c4) v(xdut.c4b) v(xdut.e) v(xdut.p04) v(xdut.eh) i(vddt)
run
let vh = 0.5*v(vdd)[0]
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
let ui = 62.5e-12
let tend = time[length(time)-1]
compose pat values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1
let nbits = length(pat)
let nbm1 = nbits - 1
* reference edges: c8 at the mux select pins, ck8 at the tree's port, ck8 at the source
meas tran tr8 when v(xdut.c8)=$&vh rise=3
meas tran tf8 when v(xdut.c8)=$&vh fall=3
meas tran tr8p when v(ck8)=$&vh rise=3
meas tran tf8p when v(ck8)=$&vh fall=3
meas tran tr8s when v(ck8_src)=$&vh rise=3
meas tran tf8s when v(ck8_src)=$&vh fall=3
* sampling phase on dm from one crossing
meas tran tx1 when v(dm)=$&vh cross=1 from=2.5n
let tdm0 = tx1 - tr8 - ui*floor((tx1 - tr8)/ui)
* mid-UI samples of the three outputs; UI j starts at the c8 edge tr8 + j*ui (even j rising)
let nj = floor((tend - tr8 - tdm0 - ui)/ui)
let jv = vector(nj)
let sdm = 0*jv
let spre = 0*jv
let spost = 0*jv
let j = 0
while j lt nj
  let tsm = tr8 + j*ui + tdm0 + ui/2
  meas tran va find v(dm) at=$&tsm
  meas tran vb find v(dpre) at=$&tsm
  meas tran vc find v(dpost) at=$&tsm
  let sdm = sdm + (jv eq j)*(va gt vh)
  let spre = spre + (jv eq j)*(vb gt vh)
  let spost = spost + (jv eq j)*(vc gt vh)
  let j = j + 1
end
* latency search: dm UI j holds pattern bit j - m; words 0 and 1 (pipeline flush) are not compared
let best = 100000
let bestm = 0
let bestnb = 0
let m = -8
while m lt 40
  let e = 0
  let nb = 0
  let j = 0
  while j lt nj
    let n = j - m
    if (n ge 16) & (n lt nbits)
      if sdm[j] ne pat[n]
        let e = e + 1
      end
      let nb = nb + 1
    end
    let j = j + 1
  end
  if (nb ge 64) & (e lt best)
    let best = e
    let bestm = m
    let bestnb = nb
  end
  let m = m + 1
end
let errors = best
let bits = bestnb
let lat_ui = bestm
* dpre one UI earlier (bit n+1 at UI j), dpost one UI later (bit n-1), over the same UIs
let pre_errors = 0
let post_errors = 0
let j = 0
while j lt nj
  let n = j - bestm
  let np1 = n + 1
  let nm1 = n - 1
  if (n ge 16) & (n lt nbm1)
    if spre[j] ne pat[np1]
      let pre_errors = pre_errors + 1
    end
    if spost[j] ne pat[nm1]
      let post_errors = post_errors + 1
    end
  end
  let j = j + 1
end
* crossing delays from the launching c8 edge (pins) at every transition of each output, each looked for
* from 5 ps before that edge to 60 ps after it (the next edge is 62.5 ps later)
let txv = 0*jv
let sde = vector(2)*0
let nde = vector(2)*0
let sr = vector(3)*0
let nr = vector(3)*0
let sf = vector(3)*0
let nf = vector(3)*0
let dmax = -1
let dmin = 1
let dmmax = -1
let k = 0
while k lt 3
  if k eq 0
    let sv = spre
  end
  if k eq 1
    let sv = sdm
  end
  if k eq 2
    let sv = spost
  end
  let j = 1
  while j lt nj
    let n = j - bestm
    let jm1 = j - 1
    if (n ge 16) & (n lt nbm1) & (sv[j] ne sv[jm1])
      let par = j - 2*floor(j/2)
      let te = tr8 + (j/2)*125e-12
      if par eq 1
        let te = tf8 + ((j-1)/2)*125e-12
      end
      let w0 = te - 5e-12
      let w1 = te + 60e-12
      if k eq 0
        meas tran tx when v(dpre)=$&vh cross=1 from=$&w0 to=$&w1
      end
      if k eq 1
        meas tran tx when v(dm)=$&vh cross=1 from=$&w0 to=$&w1
      end
      if k eq 2
        meas tran tx when v(dpost)=$&vh cross=1 from=$&w0 to=$&w1
      end
      let dl = tx - te
      let msk = (vector(3) eq k)
      if sv[j] gt 0.5
        let sr = sr + msk*dl
        let nr = nr + msk
      else
        let sf = sf + msk*dl
        let nf = nf + msk
      end
      if dl gt dmax
        let dmax = dl
      end
      if dl lt dmin
        let dmin = dl
      end
      if (k eq 1) & (dl gt dmmax)
        let dmmax = dl
      end
      if k eq 1
        let txv = txv + (jv eq j)*tx
        let pm = (vector(2) eq par)
        let sde = sde + pm*dl
        let nde = nde + pm
      end
    end
    let j = j + 1
  end
  let k = k + 1
end
let mr = sr/nr
let mf = sf/nf
let tc8_pre_r_ps = mr[0]*1e12
let tc8_pre_f_ps = mf[0]*1e12
let tc8_dm_r_ps = mr[1]*1e12
let tc8_dm_f_ps = mf[1]*1e12
let tc8_post_r_ps = mr[2]*1e12
let tc8_post_f_ps = mf[2]*1e12
let mall = (sr + sf)/(nr + nf)
let skew_pre_ps = (mall[0] - mall[1])*1e12
let skew_post_ps = (mall[2] - mall[1])*1e12
let skr = vecmax(mr) - vecmin(mr)
let skf = vecmax(mf) - vecmin(mf)
let skew_max_ps = 1e12*skr
if skf gt skr
  let skew_max_ps = 1e12*skf
end
let spread_ps = (dmax - dmin)*1e12
* from the ck8 port: the c8 pin edge minus the port edge (rise and fall apart)
let bufr = tr8 - tr8p
let buff = tf8 - tf8p
let tck8_dm_ps = 1e12*(nr[1]*(mr[1] + bufr) + nf[1]*(mf[1] + buff))/(nr[1] + nf[1])
let bufm = bufr
if buff gt bufr
  let bufm = buff
end
let tck8_dm_max_ps = 1e12*(dmmax + bufm)
* latency: d0 of word w leaves dm at UI j = 8w + lat_ui; its launching c8 edge and the source edge
let par = bestm - 2*floor(bestm/2)
let tel = tr8 + (bestm/2)*125e-12
let tsl = tr8s + (bestm/2)*125e-12
let d0_edge_rise = 1
if par eq 1
  let tel = tf8 + ((bestm-1)/2)*125e-12
  let tsl = tf8s + ((bestm-1)/2)*125e-12
  let d0_edge_rise = 0
end
* the source PWL edge centre of word 0 is at td (the first d0 edge is word 3's, at td + 1500 ps)
meas tran tdsrc when v(d0_src)=$&vh cross=1
let tdw0 = tdsrc - 1500e-12
let lat_d0_ps = 1e12*(tel + mr[1]*(1 - par) + mf[1]*par - tdw0)
let d0_launch_src_ps = 1e12*(tsl - tdw0)
* timing inside the tree (phase windows)
meas tran tdd when v(d0)=$&vh cross=1 td=200p
meas tran tr2 when v(xdut.c2)=$&vh rise=1 td=300p
let off2_ps = 1e12*(tdd - tr2 - 500e-12*floor((tdd - tr2)/500e-12))
meas tran tr4 when v(xdut.c4)=$&vh rise=2
meas tran tpa when v(xdut.p04)=$&vh cross=1 from=2n
meas tran tpb when v(xdut.p04)=$&vh cross=2 from=2n
let off4a_ps = 1e12*(tpa - tr4 - 250e-12*floor((tpa - tr4)/250e-12))
let off4b_ps = 1e12*(tpb - tr4 - 250e-12*floor((tpb - tr4)/250e-12))
meas tran tea when v(xdut.e)=$&vh cross=1 from=2n
meas tran teb when v(xdut.e)=$&vh cross=2 from=2n
let off8a_ps = 1e12*(tea - tr8 - 125e-12*floor((tea - tr8)/125e-12))
let off8b_ps = 1e12*(teb - tr8 - 125e-12*floor((teb - tr8)/125e-12))
meas tran teh when v(xdut.eh)=$&vh cross=1 from=2n
let eh_margin_ps = 1e12*(tf8 + 125e-12*ceil((teh - tf8)/125e-12) - teh)
* c8/c8b at the latch and mux pins: c8 high time, c8b high time, the true/complement crossing
* skew at the c8 rising and falling edges (c8 minus c8b), 20-80 % edges of c8; over whole cycles from 2 ns
let per = 125e-12
let ncyc = floor((tend - 2e-9)/per) - 2
if ncyc lt 8
  echo "Error: ser8to1_tb: only $&ncyc cycles of c8 in the run"
end
let shp = 0
let shn = 0
let skr = 0
let skf = 0
let skm = 0
let shd = 0
let str = 0
let stf = 0
let c = 0
while c lt ncyc
  let t0 = 2e-9 + c*per
  meas tran tpr when v(xdut.c8)=$&vh rise=1 from=$&t0
  meas tran tpf when v(xdut.c8)=$&vh fall=1 from=$&tpr
  let tw = tpr - per/4
  meas tran tnf when v(xdut.c8b)=$&vh fall=1 from=$&tw
  let tw = tpf - per/4
  meas tran tnr when v(xdut.c8b)=$&vh rise=1 from=$&tw
  meas tran tnf2 when v(xdut.c8b)=$&vh fall=1 from=$&tnr
  let tw = tpr - per/8
  meas tran t20 when v(xdut.c8)=$&v20 rise=1 from=$&tw
  meas tran t80 when v(xdut.c8)=$&v80 rise=1 from=$&t20
  let tw = tpf - per/8
  meas tran tf80 when v(xdut.c8)=$&v80 fall=1 from=$&tw
  meas tran tf20 when v(xdut.c8)=$&v20 fall=1 from=$&tf80
  let shp = shp + tpf - tpr
  let shn = shn + tnf2 - tnr
  let skr = skr + tpr - tnf
  let skf = skf + tpf - tnr
  let shd = shd + (tpf + tnr - tpr - tnf)/2
  let a1 = abs(tpr - tnf)
  let a2 = abs(tpf - tnr)
  if a1 gt skm
    let skm = a1
  end
  if a2 gt skm
    let skm = a2
  end
  let str = str + t80 - t20
  let stf = stf + tf20 - tf80
  let c = c + 1
end
let c8_duty_pct = 100*shp/(ncyc*per)
let c8b_duty_pct = 100*shn/(ncyc*per)
let c8_skew_r_ps = 1e12*skr/ncyc
let c8_skew_f_ps = 1e12*skf/ncyc
let c8_skew_max_ps = 1e12*skm
let c8_tr_ps = 1e12*str/ncyc
let c8_tf_ps = 1e12*stf/ncyc
let c8_dduty_pct = 100*shd/(ncyc*per)

* c4/c4b at the latch and mux pins: c4 high time, c4b high time, the true/complement crossing
* skew at the c4 rising and falling edges (c4 minus c4b), 20-80 % edges of c4; over whole cycles from 2 ns
let per = 250e-12
let ncyc = floor((tend - 2e-9)/per) - 2
if ncyc lt 8
  echo "Error: ser8to1_tb: only $&ncyc cycles of c4 in the run"
end
let shp = 0
let shn = 0
let skr = 0
let skf = 0
let skm = 0
let shd = 0
let str = 0
let stf = 0
let c = 0
while c lt ncyc
  let t0 = 2e-9 + c*per
  meas tran tpr when v(xdut.c4)=$&vh rise=1 from=$&t0
  meas tran tpf when v(xdut.c4)=$&vh fall=1 from=$&tpr
  let tw = tpr - per/4
  meas tran tnf when v(xdut.c4b)=$&vh fall=1 from=$&tw
  let tw = tpf - per/4
  meas tran tnr when v(xdut.c4b)=$&vh rise=1 from=$&tw
  meas tran tnf2 when v(xdut.c4b)=$&vh fall=1 from=$&tnr
  let tw = tpr - per/8
  meas tran t20 when v(xdut.c4)=$&v20 rise=1 from=$&tw
  meas tran t80 when v(xdut.c4)=$&v80 rise=1 from=$&t20
  let tw = tpf - per/8
  meas tran tf80 when v(xdut.c4)=$&v80 fall=1 from=$&tw
  meas tran tf20 when v(xdut.c4)=$&v20 fall=1 from=$&tf80
  let shp = shp + tpf - tpr
  let shn = shn + tnf2 - tnr
  let skr = skr + tpr - tnf
  let skf = skf + tpf - tnr
  let shd = shd + (tpf + tnr - tpr - tnf)/2
  let a1 = abs(tpr - tnf)
  let a2 = abs(tpf - tnr)
  if a1 gt skm
    let skm = a1
  end
  if a2 gt skm
    let skm = a2
  end
  let str = str + t80 - t20
  let stf = stf + tf20 - tf80
  let c = c + 1
end
let c4_duty_pct = 100*shp/(ncyc*per)
let c4b_duty_pct = 100*shn/(ncyc*per)
let c4_skew_r_ps = 1e12*skr/ncyc
let c4_skew_f_ps = 1e12*skf/ncyc
let c4_skew_max_ps = 1e12*skm
let c4_tr_ps = 1e12*str/ncyc
let c4_tf_ps = 1e12*stf/ncyc
let c4_dduty_pct = 100*shd/(ncyc*per)

* c2/c2b at the latch and mux pins: c2 high time, c2b high time, the true/complement crossing
* skew at the c2 rising and falling edges (c2 minus c2b), 20-80 % edges of c2; over whole cycles from 2 ns
let per = 500e-12
let ncyc = floor((tend - 2e-9)/per) - 2
if ncyc lt 8
  echo "Error: ser8to1_tb: only $&ncyc cycles of c2 in the run"
end
let shp = 0
let shn = 0
let skr = 0
let skf = 0
let skm = 0
let shd = 0
let str = 0
let stf = 0
let c = 0
while c lt ncyc
  let t0 = 2e-9 + c*per
  meas tran tpr when v(xdut.c2)=$&vh rise=1 from=$&t0
  meas tran tpf when v(xdut.c2)=$&vh fall=1 from=$&tpr
  let tw = tpr - per/4
  meas tran tnf when v(xdut.c2b)=$&vh fall=1 from=$&tw
  let tw = tpf - per/4
  meas tran tnr when v(xdut.c2b)=$&vh rise=1 from=$&tw
  meas tran tnf2 when v(xdut.c2b)=$&vh fall=1 from=$&tnr
  let tw = tpr - per/8
  meas tran t20 when v(xdut.c2)=$&v20 rise=1 from=$&tw
  meas tran t80 when v(xdut.c2)=$&v80 rise=1 from=$&t20
  let tw = tpf - per/8
  meas tran tf80 when v(xdut.c2)=$&v80 fall=1 from=$&tw
  meas tran tf20 when v(xdut.c2)=$&v20 fall=1 from=$&tf80
  let shp = shp + tpf - tpr
  let shn = shn + tnf2 - tnr
  let skr = skr + tpr - tnf
  let skf = skf + tpf - tnr
  let shd = shd + (tpf + tnr - tpr - tnf)/2
  let a1 = abs(tpr - tnf)
  let a2 = abs(tpf - tnr)
  if a1 gt skm
    let skm = a1
  end
  if a2 gt skm
    let skm = a2
  end
  let str = str + t80 - t20
  let stf = stf + tf20 - tf80
  let c = c + 1
end
let c2_duty_pct = 100*shp/(ncyc*per)
let c2b_duty_pct = 100*shn/(ncyc*per)
let c2_skew_r_ps = 1e12*skr/ncyc
let c2_skew_f_ps = 1e12*skf/ncyc
let c2_skew_max_ps = 1e12*skm
let c2_tr_ps = 1e12*str/ncyc
let c2_tf_ps = 1e12*stf/ncyc
let c2_dduty_pct = 100*shd/(ncyc*per)
* alternate UIs on dm: the width of each single-bit UI between two dm crossings, split by the c8 edge
* that starts it (even UI: rising, odd UI: falling). ui_even_ps - ui_odd_ps is the alternation:
* alt_clk_ps = 2 * (high time) - 125 ps is the part of the clock, its duty at the mux pins read at the
* crossings of the pair (the middle of the c8 rising and c8b falling edge, and of c8 falling, c8b rising:
* c8_dduty_pct), alt_mux_ps = the rest, from the mux's unequal delays after the rising and the falling
* select edge and its answer to any skew between s and sb
* (tc8re_dm_ps / tc8fe_dm_ps: mean delay from the rising / falling c8 edge to every dm crossing it launches).
let sue = 0
let nue = 0
let suo = 0
let nuo = 0
let j = 1
while j lt nj - 1
  let jp1 = j + 1
  if (txv[j] gt 0) & (txv[jp1] gt 0)
    let w = txv[jp1] - txv[j]
    if j - 2*floor(j/2) eq 0
      let sue = sue + w
      let nue = nue + 1
    else
      let suo = suo + w
      let nuo = nuo + 1
    end
  end
  let j = j + 1
end
if (nue lt 4) | (nuo lt 4) | (nde[0] lt 4) | (nde[1] lt 4)
  echo "Error: ser8to1_tb: too few single-bit UIs ($&nue even, $&nuo odd) or dm edges"
end
let ui_even_ps = 1e12*sue/nue
let ui_odd_ps = 1e12*suo/nuo
let ui_even_n = nue
let ui_odd_n = nuo
let alt_ps = ui_even_ps - ui_odd_ps
let alt_clk_ps = 1.25*(2*c8_dduty_pct - 100)
let alt_mux_ps = alt_ps - alt_clk_ps
let tc8re_dm_ps = 1e12*sde[0]/nde[0]
let tc8fe_dm_ps = 1e12*sde[1]/nde[1]
* the tree's energy per bit: charge from its own supply over 12 whole words (96 UIs) from 1 ns
meas tran qtree integ i(vddt) from=1e-9 to=7e-9
let e_bit_fj = -1e15*v(vdd)[0]*qtree/96
echo "errors = $&errors"
echo "bits = $&bits"
echo "pre_errors = $&pre_errors"
echo "post_errors = $&post_errors"
echo "lat_ui = $&lat_ui"
echo "lat_d0_ps = $&lat_d0_ps"
echo "d0_edge_rise = $&d0_edge_rise"
echo "d0_launch_src_ps = $&d0_launch_src_ps"
echo "tc8_dm_r_ps = $&tc8_dm_r_ps"
echo "tc8_dm_f_ps = $&tc8_dm_f_ps"
echo "tc8_pre_r_ps = $&tc8_pre_r_ps"
echo "tc8_pre_f_ps = $&tc8_pre_f_ps"
echo "tc8_post_r_ps = $&tc8_post_r_ps"
echo "tc8_post_f_ps = $&tc8_post_f_ps"
echo "tck8_dm_ps = $&tck8_dm_ps"
echo "tck8_dm_max_ps = $&tck8_dm_max_ps"
echo "skew_pre_ps = $&skew_pre_ps"
echo "skew_post_ps = $&skew_post_ps"
echo "skew_max_ps = $&skew_max_ps"
echo "spread_ps = $&spread_ps"
echo "off2_ps = $&off2_ps"
echo "off4a_ps = $&off4a_ps"
echo "off4b_ps = $&off4b_ps"
echo "off8a_ps = $&off8a_ps"
echo "off8b_ps = $&off8b_ps"
echo "eh_margin_ps = $&eh_margin_ps"
echo "c8_duty_pct = $&c8_duty_pct"
echo "c8_dduty_pct = $&c8_dduty_pct"
echo "c8b_duty_pct = $&c8b_duty_pct"
echo "c8_skew_r_ps = $&c8_skew_r_ps"
echo "c8_skew_f_ps = $&c8_skew_f_ps"
echo "c8_skew_max_ps = $&c8_skew_max_ps"
echo "c8_tr_ps = $&c8_tr_ps"
echo "c8_tf_ps = $&c8_tf_ps"
echo "c4_duty_pct = $&c4_duty_pct"
echo "c4_dduty_pct = $&c4_dduty_pct"
echo "c4b_duty_pct = $&c4b_duty_pct"
echo "c4_skew_r_ps = $&c4_skew_r_ps"
echo "c4_skew_f_ps = $&c4_skew_f_ps"
echo "c4_skew_max_ps = $&c4_skew_max_ps"
echo "c4_tr_ps = $&c4_tr_ps"
echo "c4_tf_ps = $&c4_tf_ps"
echo "c2_duty_pct = $&c2_duty_pct"
echo "c2_dduty_pct = $&c2_dduty_pct"
echo "c2b_duty_pct = $&c2b_duty_pct"
echo "c2_skew_r_ps = $&c2_skew_r_ps"
echo "c2_skew_f_ps = $&c2_skew_f_ps"
echo "c2_skew_max_ps = $&c2_skew_max_ps"
echo "c2_tr_ps = $&c2_tr_ps"
echo "c2_tf_ps = $&c2_tf_ps"
echo "ui_even_ps = $&ui_even_ps"
echo "ui_odd_ps = $&ui_odd_ps"
echo "ui_even_n = $&ui_even_n"
echo "ui_odd_n = $&ui_odd_n"
echo "alt_ps = $&alt_ps"
echo "alt_clk_ps = $&alt_clk_ps"
echo "alt_mux_ps = $&alt_mux_ps"
echo "tc8re_dm_ps = $&tc8re_dm_ps"
echo "tc8fe_dm_ps = $&tc8fe_dm_ps"
echo "e_bit_fj = $&e_bit_fj"
* nonsense checks: a figure outside these bounds is a measure that caught the wrong edge, not a result
if (bits lt 64) | (errors gt bits) | (lat_ui lt -8) | (lat_ui gt 39)
  echo "Error: ser8to1_tb: no latency gives a comparison (errors $&errors, bits $&bits)"
end
if (vecmin(nr) lt 1) | (vecmin(nf) lt 1)
  echo "Error: ser8to1_tb: an output has no rising or no falling crossing"
end
if (dmin lt 0) | (dmax gt 100e-12)
  echo "Error: ser8to1_tb: a crossing delay outside 0..100 ps ($&dmin, $&dmax)"
end
let dset = vector(6)
let dset[0] = c8_duty_pct
let dset[1] = c8b_duty_pct
let dset[2] = c4_duty_pct
let dset[3] = c4b_duty_pct
let dset[4] = c2_duty_pct
let dset[5] = c2b_duty_pct
if (vecmin(dset) lt 35) | (vecmax(dset) gt 65)
  echo "Error: ser8to1_tb: a clock duty outside 35..65 %"
end
let eset = vector(9)
let eset[0] = c8_tr_ps
let eset[1] = c8_tf_ps
let eset[2] = c4_tr_ps
let eset[3] = c4_tf_ps
let eset[4] = c2_tr_ps
let eset[5] = c2_tf_ps
let eset[6] = abs(c8_skew_max_ps)
let eset[7] = abs(c4_skew_max_ps)
let eset[8] = abs(c2_skew_max_ps)
if (vecmin(eset) lt 0) | (vecmax(eset) gt 40)
  echo "Error: ser8to1_tb: a clock edge or skew outside 0..40 ps"
end
if (ui_even_ps lt 20) | (ui_even_ps gt 105) | (ui_odd_ps lt 20) | (ui_odd_ps gt 105)
  echo "Error: ser8to1_tb: a UI width outside 20..105 ps ($&ui_even_ps, $&ui_odd_ps)"
end
if (e_bit_fj le 0) | (e_bit_fj gt 2000)
  echo "Error: ser8to1_tb: tree energy per bit outside 0..2000 fJ ($&e_bit_fj)"
end
.endc
.end
