ser_mux2 bench: the last-stage mux (mo=5 nt=5 ntp=6) at 8 GHz select, 16 Gb/s PRBS7 out, at its ser8to1 load
* The device under test is xmm, the dm mux of ser8to1's stage 3 (spice/ser8to1.sp), on its own supply vddm.
* Stage 3 is built here as it is in the tree: c8/c8b from the tree's ck8 clock stage (ck_buf mo=1, ck_xc,
* ck_buf mo=3, ck_xc) fed through 100 ohm by pulse sources (10 ps ramps, 50 % duty, ck8b half a period after ck8), the six
* ser_latch eh el el2 ol ol2 ol3 and the three ser_mux2 mo=5 nt=5 ntp=8 dpre dm dpost on c8/c8b, so the select edges
* at the mux pins have the tree's load and rate. The stage inputs e and o are 8 Gb/s PWL sources (10 ps
* edges) behind BUFx4 cells, changing together in the middle of the c8 high phase (edge centres at
* td + 125 ps * j, the phase window of benches/ser8to1_tb.sp).
* DUT inputs: a = el (ser_latch transparent while c8 is low, ck pin on c8b), b = ol2 (ser_latch transparent
* while c8 is high, fed by ol); each changes while the mux passes the other input.
* Data: PRBS7 (x^7 + x^6 + 1, seed 0x7f, as benches/lanemeas.py prbs7), 72 bits P[n]; e carries P[2j] and
* o P[2j+1] in c8 cycle j, so dm UI 2j+2 (from the c8 rising edge of cycle j+1) = P[2j], UI 2j+3 = P[2j+1].
* Load on each of dpre, dm, dpost: its cursor input of tx_drv as spice/tx_drv.sp builds it (the 5 um stub route, the
* first cursor buffer ctl_inv mo=32, its 33 um trunk and the three second buffers ctl_inv mo=20 with their 16.5 um
* branches, route loads at 0.2 fF/um scaled with wire_ff) and the tree's own wire load on the net.
* Every net made here carries the wire load {wire_ff*cap_scale*1f}.
* Figures (from one run; the UI grid starts at the first c8 rising edge after 0.3 ns at the mux s pin):
*   errors / bits     dm sampled at mid-UI against P at the best latency, UIs compared
*   lat_ok            1 when that latency is the designed one (dm UI 2j+2 = P[2j] as above)
*   tpd_r / tpd_f     mean delay (ps) from the s edge (c8 at the mux pin, 50 %) to dm crossing 50 %, dm
*                     rising / falling, over every transition; tpd_max / tpd_min the extremes over all of them
*   tpd_ra / tpd_rb   tpd_r split by the path: dm rising to a (at s rising) or to b (at s falling);
*   tpd_fa / tpd_fb   the same for tpd_f
*   sb_lag_r          sb (c8b) falling edge minus the s (c8) rising edge at the mux pins, ps; sb_lag_f: sb rising
*                     minus s falling (near zero: the ck_xc pairs hold s and sb to one crossing)
*   tr_y / tf_y       mean 20-80 % rise and fall time (ps) of dm
*   tr_xb / tf_xb     mean 20-80 % rise and fall time (ps) of the DUT's inner net xb (its output stage's input)
*   glitch_mv         largest excursion of dm from its rail at an s edge where dm does not change (a = b)
*   rail_mv           largest distance of dm from the rail of the bit it holds, read at each compared s edge (the
*                     moment the next bit is selected): how far the last UI's swing was from complete
*   e_bit_fj          energy per UI from the DUT's own supply, fJ; tog_per_bit the transitions per UI
*                     in the same window (about one half for PRBS7)
.param t8=50p td={t8+50p}
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
vck8 ck8_src 0 pulse(0 {vdd} {t8} 10p 10p 52.5p 125p)
vck8b ck8b_src 0 pulse(0 {vdd} {t8+62.5p} 10p 10p 52.5p 125p)
* the tree's ck8 stage (spice/ser8to1.sp): 100 ohm from each source, ck_buf mo=1, ck_xc, ck_buf mo=3, ck_xc
rck8 ck8_src ck8 100
rck8b ck8b_src ck8b 100
xpc8 ck8 k8 vdd 0 ck_buf mo=1
xpc8b ck8b k8b vdd 0 ck_buf mo=1
xxk8 k8 k8b vdd 0 ck_xc nf=4
cwk8 k8 0 {wire_ff*cap_scale*1f}
cwk8b k8b 0 {wire_ff*cap_scale*1f}
xbc8 k8 c8 vdd 0 ck_buf mo=3
xbc8b k8b c8b vdd 0 ck_buf mo=3
xxc8 c8 c8b vdd 0 ck_xc nf=4
ve e_src 0 pwl(0 {0*vdd} {td+370p} {0*vdd} {td+380p} {1*vdd} {td+495p} {1*vdd} {td+505p} {0*vdd} {td+745p} {0*vdd} {td+755p} {1*vdd} {td+870p} {1*vdd} {td+880p} {0*vdd} {td+1120p} {0*vdd} {td+1130p} {1*vdd} {td+1370p} {1*vdd} {td+1380p} {0*vdd} {td+1495p} {0*vdd} {td+1505p} {1*vdd} {td+1745p} {1*vdd} {td+1755p} {0*vdd} {td+1870p} {0*vdd} {td+1880p} {1*vdd} {td+1995p} {1*vdd} {td+2005p} {0*vdd} {td+2120p} {0*vdd} {td+2130p} {1*vdd} {td+2370p} {1*vdd} {td+2380p} {0*vdd} {td+2495p} {0*vdd} {td+2505p} {1*vdd} {td+2995p} {1*vdd} {td+3005p} {0*vdd} {td+3120p} {0*vdd} {td+3130p} {1*vdd} {td+3370p} {1*vdd} {td+3380p} {0*vdd} {td+3745p} {0*vdd} {td+3755p} {1*vdd} {td+3995p} {1*vdd} {td+4005p} {0*vdd} {td+4120p} {0*vdd} {td+4130p} {1*vdd} {td+4245p} {1*vdd} {td+4255p} {0*vdd})
vo o_src 0 pwl(0 {0*vdd} {td+745p} {0*vdd} {td+755p} {1*vdd} {td+870p} {1*vdd} {td+880p} {0*vdd} {td+1495p} {0*vdd} {td+1505p} {1*vdd} {td+1745p} {1*vdd} {td+1755p} {0*vdd} {td+2245p} {0*vdd} {td+2255p} {1*vdd} {td+2370p} {1*vdd} {td+2380p} {0*vdd} {td+2495p} {0*vdd} {td+2505p} {1*vdd} {td+2620p} {1*vdd} {td+2630p} {0*vdd} {td+2995p} {0*vdd} {td+3005p} {1*vdd} {td+3495p} {1*vdd} {td+3505p} {0*vdd} {td+3745p} {0*vdd} {td+3755p} {1*vdd} {td+3870p} {1*vdd} {td+3880p} {0*vdd} {td+4245p} {0*vdd} {td+4255p} {1*vdd} {td+4370p} {1*vdd} {td+4380p} {0*vdd})
xbe 0 vdd e_src e BUFx4_ASAP7_75t_R
xbo 0 vdd o_src o BUFx4_ASAP7_75t_R
* stage 3 of ser8to1 (names as there); xmm is the device under test
xeh  e   c8  c8b eh  vdd 0 ser_latch
xel  e   c8b c8  el  vdd 0 ser_latch
xel2 el  c8  c8b el2 vdd 0 ser_latch
xol  o   c8b c8  ol  vdd 0 ser_latch
xol2 ol  c8  c8b ol2 vdd 0 ser_latch
xol3 ol2 c8b c8  ol3 vdd 0 ser_latch
xmpre  ol  eh  c8 c8b dpre  vdd  0 ser_mux2 mo=5 nt=5 ntp=8
xmm    el  ol2 c8 c8b dm    vddm 0 ser_mux2 mo=5 nt=5 ntp=8
xmpost ol3 el2 c8 c8b dpost vdd  0 ser_mux2 mo=5 nt=5 ntp=8
* the load of each of dpre, dm, dpost: its tx_drv cursor input (spice/tx_drv.sp): the 5 um stub, the first cursor
* buffer b1 (ctl_inv mo=32) with its 33 um trunk, the three b2 (ctl_inv mo=20) with their 16.5 um branches; the
* predrv pins beyond are left out (two inverters away from the mux, they do not move its output)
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
* ---- wire load on every net made here
cwck8 ck8 0 {wire_ff*cap_scale*1f}
cwck8b ck8b 0 {wire_ff*cap_scale*1f}
cwc8 c8 0 {wire_ff*cap_scale*1f}
cwc8b c8b 0 {wire_ff*cap_scale*1f}
cwe e 0 {wire_ff*cap_scale*1f}
cwo o 0 {wire_ff*cap_scale*1f}
cweh eh 0 {wire_ff*cap_scale*1f}
cwel el 0 {wire_ff*cap_scale*1f}
cwel2 el2 0 {wire_ff*cap_scale*1f}
cwol ol 0 {wire_ff*cap_scale*1f}
cwol2 ol2 0 {wire_ff*cap_scale*1f}
cwol3 ol3 0 {wire_ff*cap_scale*1f}
cwdpre dpre 0 {wire_ff*cap_scale*1f}
cwdm dm 0 {wire_ff*cap_scale*1f}
cwdpost dpost 0 {wire_ff*cap_scale*1f}
.option method=gear maxord=2
.tran 0.5p 4n 0 1p uic
.control
save v(vdd) v(dm) v(c8) v(c8b) v(ck8) v(el) v(ol2) v(xmm.xb) i(vddm)
run
compose pat values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0
meas tran vddv find v(vdd) at=1n
let vh = 0.5*vddv
let v20 = 0.2*vddv
let v80 = 0.8*vddv
let ui = 62.5e-12
let nbits = length(pat)
let tend = time[length(time)-1]
* reference: the first c8 rising edge at the mux pins after 0.3 ns (cycle kr of the sources), its falling edge
meas tran tr8 when v(c8)=$&vh rise=1 from=0.3n
meas tran tf8 when v(c8)=$&vh fall=1 from=$&tr8
let t8v = 50e-12
* the complement select at the same mux: sb's edge minus s's opposite edge (> 0: sb lags)
meas tran tbf when v(c8b)=$&vh fall=1 from=$&tr8
meas tran tbr when v(c8b)=$&vh rise=1 from=$&tr8
let sb_lag_r = 1e12*(tbf - tr8 - 125e-12*floor((tbf - tr8 + 62.5e-12)/125e-12))
let sb_lag_f = 1e12*(tbr - tf8 - 125e-12*floor((tbr - tf8 + 62.5e-12)/125e-12))
let kr = floor((tr8 - t8v)/125e-12)
* sampling phase: offset of one dm crossing from the UI grid
meas tran tx1 when v(dm)=$&vh cross=1 from=1n
let tdm0 = tx1 - tr8 - ui*floor((tx1 - tr8)/ui)
let nj = floor((tend - tr8 - tdm0 - ui)/ui)
let jv = vector(nj)
let sdm = 0*jv
let j = 0
while j lt nj
  let tsm = tr8 + j*ui + tdm0 + ui/2
  meas tran va find v(dm) at=$&tsm
  let sdm = sdm + (jv eq j)*(va gt vh)
  let j = j + 1
end
* latency search: UI j (from tr8) holds P[j - m]
let best = 100000
let bestm = 0
let bestnb = 0
let m = -30
while m lt 10
  let e = 0
  let nb = 0
  let j = 0
  while j lt nj
    let n = j - m
    if (n ge 0) & (n lt nbits)
      if sdm[j] ne pat[n]
        let e = e + 1
      end
      let nb = nb + 1
    end
    let j = j + 1
  end
  if (nb ge 40) & (e lt best)
    let best = e
    let bestm = m
    let bestnb = nb
  end
  let m = m + 1
end
let errors = best
let bits = bestnb
let lat_ui = bestm
* designed: UI j from the rising edge of cycle kr is UI 2kr + j from cycle 0, which holds P[2kr + j - 2]
let mexp = 2 - 2*kr
let lat_ok = (bestm eq mexp)
* delays, edges and glitches at every s edge of the compared UIs (UI 0 has no earlier sample)
let sr = 0
let nr = 0
let sf = 0
let nf = 0
let srt = 0
let sft = 0
let sxr = 0
let sxf = 0
let spr = 0
let npr = 0
let spf = 0
let npf = 0
let dmax = -1
let dmin = 1
let glmax = 0
let rlmax = 0
let j = 1
while j lt nj
  let n = j - bestm
  let jm1 = j - 1
  if (n ge 0) & (n lt nbits)
    let par = j - 2*floor(j/2)
    let te = tr8 + (j/2)*125e-12
    if par eq 1
      let te = tf8 + ((j-1)/2)*125e-12
    end
    let w0 = te - 5e-12
    let w1 = te + 55e-12
    meas tran vat find v(dm) at=$&te
    let rl = vat
    if sdm[jm1] gt 0.5
      let rl = vddv - vat
    end
    if rl gt rlmax
      let rlmax = rl
    end
    if sdm[j] ne sdm[jm1]
      meas tran tx when v(dm)=$&vh cross=1 from=$&w0 to=$&w1
      let dl = tx - te
      if sdm[j] gt 0.5
        meas tran t20 when v(dm)=$&v20 rise=1 from=$&w0
        meas tran t80 when v(dm)=$&v80 rise=1 from=$&t20
        meas tran tb80 when v(xmm.xb)=$&v80 fall=1 from=$&w0
        meas tran tb20 when v(xmm.xb)=$&v20 fall=1 from=$&tb80
        let sr = sr + dl
        let nr = nr + 1
        let srt = srt + t80 - t20
        let sxf = sxf + tb20 - tb80
        let spr = spr + (1 - par)*dl
        let npr = npr + 1 - par
      else
        meas tran t80 when v(dm)=$&v80 fall=1 from=$&w0
        meas tran t20 when v(dm)=$&v20 fall=1 from=$&t80
        meas tran tb20 when v(xmm.xb)=$&v20 rise=1 from=$&w0
        meas tran tb80 when v(xmm.xb)=$&v80 rise=1 from=$&tb20
        let sf = sf + dl
        let nf = nf + 1
        let sft = sft + t20 - t80
        let sxr = sxr + tb80 - tb20
        let spf = spf + (1 - par)*dl
        let npf = npf + 1 - par
      end
      if dl gt dmax
        let dmax = dl
      end
      if dl lt dmin
        let dmin = dl
      end
    else
      let g1 = te + 40e-12
      meas tran vmx max v(dm) from=$&w0 to=$&g1
      meas tran vmn min v(dm) from=$&w0 to=$&g1
      let gl = vmx
      if sdm[j] gt 0.5
        let gl = vddv - vmn
      end
      if gl gt glmax
        let glmax = gl
      end
    end
  end
  let j = j + 1
end
let tpd_r = 1e12*sr/nr
let tpd_f = 1e12*sf/nf
let tpd_max = 1e12*dmax
let tpd_min = 1e12*dmin
let tr_y = 1e12*srt/nr
let tf_y = 1e12*sft/nf
let glitch_mv = 1e3*glmax
let rail_mv = 1e3*rlmax
let tr_xb = 1e12*sxr/nf
let tf_xb = 1e12*sxf/nr
let tpd_ra = 1e12*spr/npr
let tpd_rb = 1e12*(sr - spr)/(nr - npr)
let tpd_fa = 1e12*spf/npf
let tpd_fb = 1e12*(sf - spf)/(nf - npf)
* energy of the DUT's supply over the sampled UIs
let te0 = tr8
let te1 = tr8 + nj*ui
meas tran qsup integ i(vddm) from=$&te0 to=$&te1
let e_bit_fj = -1e15*vddv*qsup/nj
let tog_per_bit = (nr + nf)/nj
echo "errors = $&errors"
echo "bits = $&bits"
echo "lat_ok = $&lat_ok"
echo "tpd_r = $&tpd_r"
echo "tpd_f = $&tpd_f"
echo "tpd_max = $&tpd_max"
echo "tpd_min = $&tpd_min"
echo "tpd_ra = $&tpd_ra"
echo "tpd_rb = $&tpd_rb"
echo "tpd_fa = $&tpd_fa"
echo "tpd_fb = $&tpd_fb"
echo "sb_lag_r = $&sb_lag_r"
echo "sb_lag_f = $&sb_lag_f"
echo "tr_y = $&tr_y"
echo "tf_y = $&tf_y"
echo "tr_xb = $&tr_xb"
echo "tf_xb = $&tf_xb"
echo "glitch_mv = $&glitch_mv"
echo "rail_mv = $&rail_mv"
echo "e_bit_fj = $&e_bit_fj"
echo "tog_per_bit = $&tog_per_bit"
.endc
.end
