rx_cal bench: pad to inp delay and edges, kickback in mission and calibration, calibration DC, Vref shift, pad load
* One transient (4 ns from zero, supplies ramped over 50 ps, uic, 0.25 ps maximum step) holds three rx_cal
* instances and their fixtures; every figure is measured from it in the .control block.
* xca, mission (cal = 0 from a TIELO): the pad behind 40 ohm from a 0 / vdd source (15 ps edges, 62.5 ps bits) with
*   the 200 fF pad and 60 ohm to vddq (the ODT; vddq = vdd), so it swings 0.4 vdd .. vdd: the pattern
*   1011001011100010 twice from 250 ps, then the source held at 0 (pad low, 500 ps), vdd/2 (pad at the Vref level,
*   0.6 * vdd/2 + 0.4 vddq = 0.7 vddq, 500 ps) and vdd (pad high, 750 ps). inp feeds two sa_slicer (inp on the
*   cell's inp, inn on vref, trims 0 from a TIELO each), clocked by complementary 8 GHz pulses (10 ps edges)
*   through kit BUFx4 cells, each q into a kit INVx1.
* xcb, calibration (cal = 1 from a TIEHI): the pad idle at vddq by the 60 ohm alone (200 fF); two sa_slicer as on
*   xca, their clocks (own BUFx4 cells) the same as xca's until 1.9 ns and then both held high (both slicers
*   evaluating, latches decided), so that inp - vref settles to its DC value.
* xcc, the cell alone (cal = 0, no slicers: its inp carries only the cell's own wire load): its pad behind 40 ohm
*   with the 200 fF pad from a slow source ramp 0.25 V -> vdd (0.3 .. 2.0 ns) -> 0.25 V (2.05 .. 3.75 ns); the
*   current the cell takes is read in a 0 V ammeter between the pad node and the cell's pad pin (xcc has no
*   clock, so that current is smooth and its average exact).
* Static levels: one kit tie cell for each cal pin and one for each slicer's trims, so that no block's kick
*   reaches another through a shared tie net. A tie cell is not an ideal level: the pad's edge couples into cal
*   through the series PMOS's gate (a rise a little slower, a fall a little faster), and the slicers' evaluation
*   into their trims; the figures are with the tie cells, as rx_dq's lines are driven by cells.
* Vref: each instance has its own network from one source at 0.7 vdd (vref_dac at code 32) through
*   8.4 kohm*res_scale with 2 pF*cap_scale (the Vref DAC's Thevenin stand-in), started at its level (.ic); a
*   fourth, equal network vref_t carries nothing (the twin, a check). The wire load {wire_ff*cap_scale*1f} is on
*   every net made here; inp's, q's and qb's are the cells' own (rx_cal, sa_slicer), as in spice/rx_dq.sp.
* Figures:
* delay_rise_ps, delay_fall_ps: pad to inp at the pad's mid level (half way between its static low and high,
*   each the mean of the last 250 ps of its segment), the mean over the pattern's 9 rising and 10 falling edges.
* inp_2080_ps, pad_2080_ps: the 20-80 % times (between the same levels), the worst over those 19 edges.
* kick_mv: inp - vref 9 ps after a slicer's clock (BUFx4 output) crosses vdd/2 rising, against its value 10 ps
*   before the crossing, on xca with the pad at the Vref level: the largest in size over the 4 edges of
*   2.93 .. 3.19 ns (the segment's last 320 ps less 60 ps), with its sign.
* kick_cal_mv: the same on xcb over its 7 edges of 1.44 .. 1.88 ns (both clocks still running).
* cal_dc_uv: inp - vref on xcb, the mean over 3.49 .. 3.99 ns, 1.6 ns after its clocks stopped (settled: the
*   means of the two halves must agree within 1 uV).
* vref_shift_hi_uv: the settled Vref shift that the cell's leakage gives in mission with the pad high (clocks
*   running): the charge through a 0 V ammeter in xca's vref pin over 3.51 .. 3.88 ns (three clock periods from
*   10 ps before a ckr source edge) over the window's length, times 8.4 kohm*res_scale: the shift
*   against a copy without the cell (the slicers' own gate current on vref is not in it).
* vref_shift_cal_uv: the same for every load of xcb's vref (the cell and both slicers) over 3.49 .. 3.99 ns,
*   clocks static.
*   The networks' 11 to 24 ns time constants are far longer than the run, and the start leaves 0.5 to 1.3 mV on
*   vref, so a shift is read as a current, not waited for. The charge is the running trapezoid integ() of the
*   ammeter's current read at the window's ends: on the kick's current spikes meas integ and meas avg misread it
*   against a trapezoid of the written waveform. The uV figures need reltol 1e-4: at 1e-3 the shift moved
*   between two equal netlists by tens of uV at ss.
* The twin vref_t is a check, printed beside the figures: the whole shift of xca's vref (cell and slicers) is
*   R * mean(I) = mean(d) + tau * (d(t2) - d(t1)) / (t2 - t1), d = v(vref_a) - v(vref_t), tau = R C of the
*   network (C dd/dt = -d/R + I). It rests on cancelling the start's charge to 0.1 %, so it is only good to
*   about 2 uV at tt and ff.
* pad_load_ff: the capacitance the cell adds to the pad (xcc): at pad levels 0.30 V, 0.49 V and vdd - 0.04 V,
*   C = (I_up - I_down) / (s_up + s_down), I the ammeter current averaged over 40 ps about the level's crossing
*   and s the pad's slope over +-10 mV about it (the DC leakage cancels); pad_load_ff is the largest of the three
*   (pad_load_0v30_ff, pad_load_0v49_ff, pad_load_top_ff).
* Every measure is initialised and checked; a failed one prints an ERROR line (which voids the run in signoff)
*   and leaves its figure unprinted. A transient that ends early prints no figure.
.option abstol=1e-11 klu reltol=1e-4
.csparam vdd_c={vdd}
.csparam rth_c={8.4k*res_scale}
.csparam tau_c={8.4k*res_scale*(2p*cap_scale+wire_ff*cap_scale*1f)}
vvdd vdd 0 pwl(0 0 50p {vdd})
vvddq vddq 0 pwl(0 0 50p {vdd})
* static levels: one kit tie cell for each cal pin and one for each slicer's trims, so that no kick reaches
* another block through a shared tie net
xtlca 0 vdd cal_a TIELOx1_ASAP7_75t_R
xtlra 0 vdd lo_ra TIELOx1_ASAP7_75t_R
xtlfa 0 vdd lo_fa TIELOx1_ASAP7_75t_R
xthcb 0 vdd cal_b TIEHIx1_ASAP7_75t_R
xtlrb 0 vdd lo_rb TIELOx1_ASAP7_75t_R
xtlfb 0 vdd lo_fb TIELOx1_ASAP7_75t_R
xtlcc 0 vdd cal_c TIELOx1_ASAP7_75t_R
cwcala cal_a 0 {wire_ff*cap_scale*1f}
cwlora lo_ra 0 {wire_ff*cap_scale*1f}
cwlofa lo_fa 0 {wire_ff*cap_scale*1f}
cwcalb cal_b 0 {wire_ff*cap_scale*1f}
cwlorb lo_rb 0 {wire_ff*cap_scale*1f}
cwlofb lo_fb 0 {wire_ff*cap_scale*1f}
cwcalc cal_c 0 {wire_ff*cap_scale*1f}
* ---- Vref: one source, four equal Thevenin networks (xca's, xcb's, xcc's, the twin with nothing on it)
vvsrc vsrc 0 {0.7*vdd}
rva vsrc vref_a {8.4k*res_scale}
cva vref_a 0 {2p*cap_scale}
cwva vref_a 0 {wire_ff*cap_scale*1f}
rvb vsrc vref_b {8.4k*res_scale}
cvb vref_b 0 {2p*cap_scale}
cwvb vref_b 0 {wire_ff*cap_scale*1f}
rvc vsrc vref_c {8.4k*res_scale}
cvc vref_c 0 {2p*cap_scale}
cwvc vref_c 0 {wire_ff*cap_scale*1f}
rvt vsrc vref_t {8.4k*res_scale}
cvt vref_t 0 {2p*cap_scale}
cwvt vref_t 0 {wire_ff*cap_scale*1f}
* ---- xca: mission
vdrv drv 0 pwl(0p {vdd} 312.5p {vdd} 327.5p 0 375p 0 390p {vdd} 500p {vdd} 515p 0 625p 0 640p {vdd} 687.5p {vdd} 702.5p 0 750p 0 765p {vdd} 937.5p {vdd} 952.5p 0 1125p 0 1140p {vdd} 1187.5p {vdd} 1202.5p 0 1250p 0 1265p {vdd} 1312.5p {vdd} 1327.5p 0 1375p 0 1390p {vdd} 1500p {vdd} 1515p 0 1625p 0 1640p {vdd} 1687.5p {vdd} 1702.5p 0 1750p 0 1765p {vdd} 1937.5p {vdd} 1952.5p 0 2125p 0 2140p {vdd} 2187.5p {vdd} 2202.5p 0 2750p 0 2765p {0.5*vdd} 3250p {0.5*vdd} 3265p {vdd})
rdrv drv pad_a 40
cpad_a pad_a 0 200f
rodt_a vddq pad_a 60
cwpa pad_a 0 {wire_ff*cap_scale*1f}
* the cell's vref pin behind a 0 V ammeter (the cell's share of the Vref shift)
vamx vref_a vrefp_a 0
xca pad_a vrefp_a cal_a inp_a vdd 0 rx_cal
vckr ckr_s 0 pulse(0 {vdd} 268.25p 10p 10p 52.5p 125p)
vckf ckf_s 0 pulse({vdd} 0 268.25p 10p 10p 52.5p 125p)
xbra 0 vdd ckr_s ckr_a BUFx4_ASAP7_75t_R
xbfa 0 vdd ckf_s ckf_a BUFx4_ASAP7_75t_R
cwcra ckr_a 0 {wire_ff*cap_scale*1f}
cwcfa ckf_a 0 {wire_ff*cap_scale*1f}
xsra inp_a vref_a ckr_a lo_ra lo_ra lo_ra lo_ra lo_ra lo_ra q_ra qb_ra vdd 0 sa_slicer
xsfa inp_a vref_a ckf_a lo_fa lo_fa lo_fa lo_fa lo_fa lo_fa q_fa qb_fa vdd 0 sa_slicer
xlra 0 vdd q_ra qi_ra INVx1_ASAP7_75t_R
xlfa 0 vdd q_fa qi_fa INVx1_ASAP7_75t_R
cwqira qi_ra 0 {wire_ff*cap_scale*1f}
cwqifa qi_fa 0 {wire_ff*cap_scale*1f}
* ---- xcb: calibration; its clocks as xca's for edges 0..12, then ckr rises at edge 13 and both stay high
rodt_b vddq pad_b 60
cpad_b pad_b 0 200f
cwpb pad_b 0 {wire_ff*cap_scale*1f}
* all of vref_b's loads (the cell and both slicers' inn) behind a 0 V ammeter
vamb vref_b vrefl_b 0
xcb pad_b vrefl_b cal_b inp_b vdd 0 rx_cal
vckrb ckrb_s 0 pwl(0 0 268.25p 0 278.25p {vdd} 330.75p {vdd} 340.75p 0 393.25p 0 403.25p {vdd} 455.75p {vdd} 465.75p 0 518.25p 0 528.25p {vdd} 580.75p {vdd} 590.75p 0 643.25p 0 653.25p {vdd} 705.75p {vdd} 715.75p 0 768.25p 0 778.25p {vdd} 830.75p {vdd} 840.75p 0 893.25p 0 903.25p {vdd} 955.75p {vdd} 965.75p 0 1018.25p 0 1028.25p {vdd} 1080.75p {vdd} 1090.75p 0 1143.25p 0 1153.25p {vdd} 1205.75p {vdd} 1215.75p 0 1268.25p 0 1278.25p {vdd} 1330.75p {vdd} 1340.75p 0 1393.25p 0 1403.25p {vdd} 1455.75p {vdd} 1465.75p 0 1518.25p 0 1528.25p {vdd} 1580.75p {vdd} 1590.75p 0 1643.25p 0 1653.25p {vdd} 1705.75p {vdd} 1715.75p 0 1768.25p 0 1778.25p {vdd} 1830.75p {vdd} 1840.75p 0 1893.25p 0 1903.25p {vdd})
vckfb ckfb_s 0 pwl(0 {vdd} 268.25p {vdd} 278.25p 0 330.75p 0 340.75p {vdd} 393.25p {vdd} 403.25p 0 455.75p 0 465.75p {vdd} 518.25p {vdd} 528.25p 0 580.75p 0 590.75p {vdd} 643.25p {vdd} 653.25p 0 705.75p 0 715.75p {vdd} 768.25p {vdd} 778.25p 0 830.75p 0 840.75p {vdd} 893.25p {vdd} 903.25p 0 955.75p 0 965.75p {vdd} 1018.25p {vdd} 1028.25p 0 1080.75p 0 1090.75p {vdd} 1143.25p {vdd} 1153.25p 0 1205.75p 0 1215.75p {vdd} 1268.25p {vdd} 1278.25p 0 1330.75p 0 1340.75p {vdd} 1393.25p {vdd} 1403.25p 0 1455.75p 0 1465.75p {vdd} 1518.25p {vdd} 1528.25p 0 1580.75p 0 1590.75p {vdd} 1643.25p {vdd} 1653.25p 0 1705.75p 0 1715.75p {vdd} 1768.25p {vdd} 1778.25p 0 1830.75p 0 1840.75p {vdd})
xbrb 0 vdd ckrb_s ckr_b BUFx4_ASAP7_75t_R
xbfb 0 vdd ckfb_s ckf_b BUFx4_ASAP7_75t_R
cwcrb ckr_b 0 {wire_ff*cap_scale*1f}
cwcfb ckf_b 0 {wire_ff*cap_scale*1f}
xsrb inp_b vrefl_b ckr_b lo_rb lo_rb lo_rb lo_rb lo_rb lo_rb q_rb qb_rb vdd 0 sa_slicer
xsfb inp_b vrefl_b ckf_b lo_fb lo_fb lo_fb lo_fb lo_fb lo_fb q_fb qb_fb vdd 0 sa_slicer
xlrb 0 vdd q_rb qi_rb INVx1_ASAP7_75t_R
xlfb 0 vdd q_fb qi_fb INVx1_ASAP7_75t_R
cwqirb qi_rb 0 {wire_ff*cap_scale*1f}
cwqifb qi_fb 0 {wire_ff*cap_scale*1f}
* ---- xcc: the cell alone on a slow pad ramp, its pad current in a 0 V ammeter
vrmp rmp 0 pwl(0 0.25 300p 0.25 2000p {vdd} 2050p {vdd} 3750p 0.25)
rdrc rmp pad_c 40
cpad_c pad_c 0 200f
cwpc pad_c 0 {wire_ff*cap_scale*1f}
vamc pad_c padp_c 0
xcc padp_c vref_c cal_c inp_c vdd 0 rx_cal
.ic v(vref_a)={0.7*vdd} v(vrefp_a)={0.7*vdd} v(vref_b)={0.7*vdd} v(vrefl_b)={0.7*vdd} v(vref_c)={0.7*vdd} v(vref_t)={0.7*vdd}
.control
tran 0.25p 4n 0 0.25p uic
* the analysis's CPU time, for the log (not a figure)
rusage time
let vh = vdd_c/2
let tend = time[length(time)-1]
if tend < 3.9999e-9
  echo "ERROR: the transient ended at $&tend s, before 4 ns: no figures"
  quit
end
let dxa = v(inp_a) - v(vref_a)
let dxb = v(inp_b) - v(vrefl_b)
let dva = v(vref_a) - v(vref_t)
let iamx = i(vamx)
let iamb = i(vamb)
let iamc = i(vamc)
* ---- pad levels (xca): the means of the last 250 ps of the low and high segments
let vlo = -1
let vhi = -1
meas tran vlo avg v(pad_a) from=2.5n to=2.75n
meas tran vhi avg v(pad_a) from=3.75n to=4n
let lv_ok = 1
if (vlo < 0) | (vhi < vlo + 0.1)
  echo "ERROR: pad levels $&vlo .. $&vhi V: no edge figure"
  let lv_ok = 0
end
let vm = (vlo+vhi)/2
let v20 = vlo + 0.2*(vhi-vlo)
let v80 = vlo + 0.8*(vhi-vlo)
echo "pad levels (xca): low $&vlo V, mid $&vm V, high $&vhi V"
* ---- edges of the pattern (xca): 9 rising, 10 falling between 250 ps and 2.25 ns
let ed_ok = lv_ok
let sum_r = 0
let sum_f = 0
let t2080_inp = 0
let t2080_pad = 0
let dir = 0
while dir < 2
  let nedge = 9
  if dir = 1
    let nedge = 10
  end
  let k = 1
  while k <= nedge
    let tp = -1
    let ti = -1
    let ta = -1
    let tb = -1
    let ua = -1
    let ub = -1
    if dir = 0
      meas tran tp when v(pad_a)=$&vm rise=$&k td=250p
      let tw5 = tp - 5e-12
      let tw30 = tp - 30e-12
      let tw10 = tp - 10e-12
      meas tran ti when v(inp_a)=$&vm rise=1 td=$&tw5
      meas tran ta when v(pad_a)=$&v20 rise=1 td=$&tw30
      meas tran tb when v(pad_a)=$&v80 rise=1 td=$&tw10
      meas tran ua when v(inp_a)=$&v20 rise=1 td=$&tw30
      meas tran ub when v(inp_a)=$&v80 rise=1 td=$&tw10
    else
      meas tran tp when v(pad_a)=$&vm fall=$&k td=250p
      let tw5 = tp - 5e-12
      let tw30 = tp - 30e-12
      let tw10 = tp - 10e-12
      meas tran ti when v(inp_a)=$&vm fall=1 td=$&tw5
      meas tran ta when v(pad_a)=$&v80 fall=1 td=$&tw30
      meas tran tb when v(pad_a)=$&v20 fall=1 td=$&tw10
      meas tran ua when v(inp_a)=$&v80 fall=1 td=$&tw30
      meas tran ub when v(inp_a)=$&v20 fall=1 td=$&tw10
    end
    let dl = ti - tp
    let tpad = tb - ta
    let tinp = ub - ua
    if (tp < 250e-12) | (tp > 2.25e-9) | (dl < -5e-12) | (dl > 30e-12) | (ta > tp) | (tb < tp) | (tpad > 40e-12) | (ua > ti) | (ub < ti) | (tinp > 40e-12)
      echo "ERROR: edge $&k (direction $&dir, pad at $&tp s): delay $&dl s, 20-80 % pad $&tpad s, inp $&tinp s"
      let ed_ok = 0
    end
    if dir = 0
      let sum_r = sum_r + dl
    else
      let sum_f = sum_f + dl
    end
    if tpad > t2080_pad
      let t2080_pad = tpad
    end
    if tinp > t2080_inp
      let t2080_inp = tinp
    end
    let k = k+1
  end
  let dir = dir+1
end
let delay_rise_ps = sum_r/9*1e12
let delay_fall_ps = sum_f/10*1e12
let inp_2080_ps = t2080_inp*1e12
let pad_2080_ps = t2080_pad*1e12
* ---- kickback: inp - vref 9 ps after each rising clock crossing against 10 ps before it
* xca at the Vref level: ckf edge 21, ckr 22, ckf 22, ckr 23 (source edges 330.75 / 268.25 ps + 125 ps * n)
compose ksrc_a values 2955.75e-12 3018.25e-12 3080.75e-12 3143.25e-12
compose kisf_a values 1 0 1 0
* xcb: ckf edges 9..12 and ckr edges 10..12
compose ksrc_b values 1455.75e-12 1518.25e-12 1580.75e-12 1643.25e-12 1705.75e-12 1768.25e-12 1830.75e-12
compose kisf_b values 1 0 1 0 1 0 1
let inst = 0
while inst < 2
  let kk_ok = 1
  let worst = 0
  let nk = 4
  let w0 = 2.93e-9
  let w1 = 3.19e-9
  if inst = 1
    let nk = 7
    let w0 = 1.44e-9
    let w1 = 1.88e-9
  end
  let j = 0
  while j < nk
    let tc = -1
    let xb = -1
    let x9 = -1
    if inst = 0
      let ts = ksrc_a[j]
      if kisf_a[j] = 1
        meas tran tc when v(ckf_a)=$&vh rise=1 td=$&ts
      else
        meas tran tc when v(ckr_a)=$&vh rise=1 td=$&ts
      end
      let tbef = tc - 10e-12
      let taft = tc + 9e-12
      meas tran xb find dxa at=$&tbef
      meas tran x9 find dxa at=$&taft
    else
      let ts = ksrc_b[j]
      if kisf_b[j] = 1
        meas tran tc when v(ckf_b)=$&vh rise=1 td=$&ts
      else
        meas tran tc when v(ckr_b)=$&vh rise=1 td=$&ts
      end
      let tbef = tc - 10e-12
      let taft = tc + 9e-12
      meas tran xb find dxb at=$&tbef
      meas tran x9 find dxb at=$&taft
    end
    let dly = tc - ts
    if (tc < w0) | (tc > w1) | (dly < 0) | (dly > 40e-12) | (xb = -1) | (x9 = -1)
      echo "ERROR: kickback (instance $&inst) edge $&j: clock crossing at $&tc s"
      let kk_ok = 0
    end
    let dev = (x9 - xb)*1000
    echo "kickback (instance $&inst) at $&tc s: $&dev mV"
    if abs(dev) > abs(worst)
      let worst = dev
    end
    let j = j+1
  end
  if inst = 0
    let kick_mv = worst
    let ka_ok = kk_ok
  else
    let kick_cal_mv = worst
    let kb_ok = kk_ok
  end
  let inst = inst+1
end
* ---- calibration DC (xcb, clocks static high since 1.9 ns)
let cdm = -1
let cd1 = -1
let cd2 = -1
meas tran cdm avg dxb from=3.49n to=3.99n
meas tran cd1 avg dxb from=3.49n to=3.74n
meas tran cd2 avg dxb from=3.74n to=3.99n
let cal_dc_uv = cdm*1e6
let cdd = (cd2-cd1)*1e6
let cdc_ok = 1
if (cdm = -1) | (cd1 = -1) | (cd2 = -1) | (abs(cdd) > 1)
  echo "ERROR: calibration DC not settled: halves differ by $&cdd uV"
  let cdc_ok = 0
end
* ---- Vref shift: the charge the loads put into vref over a window (0 V ammeters; integ(), the running trapezoid:
* meas integ and meas avg misread these spiky currents) times R over the window's length
* xca, the cell's share with the pad high and the clocks running: three clock periods from 10 ps before a ckr
* source edge; xcb, every load (cell and slicers), clocks static
let qcx = integ(iamx)
let qcb = integ(iamb)
let qx1 = 1
let qx2 = 1
let qb1 = 1
let qb2 = 1
meas tran qx1 find qcx at=3.50825n
meas tran qx2 find qcx at=3.88325n
meas tran qb1 find qcb at=3.49n
meas tran qb2 find qcb at=3.99n
let vref_shift_hi_uv = -(qx2-qx1)/375e-12*rth_c*1e6
let vref_shift_cal_uv = -(qb2-qb1)/500e-12*rth_c*1e6
* the twin network, a check of the whole shift of xca's vref (cell and slicers):
* R * mean(I) = mean(d) + tau * (d(t2) - d(t1)) / (t2 - t1)
let sa = -1
let sa1 = -1
let sa2 = -1
meas tran sa avg dva from=3.50825n to=3.88325n
meas tran sa1 find dva at=3.50825n
meas tran sa2 find dva at=3.88325n
let vs_ok = 1
if (qx1 = 1) | (qx2 = 1) | (qb1 = 1) | (qb2 = 1) | (sa = -1) | (sa1 = -1) | (sa2 = -1)
  echo "ERROR: a Vref shift measure failed"
  let vs_ok = 0
end
let twa = (sa + tau_c*(sa2-sa1)/375e-12)*1e6
let vra = sa*1e6
echo "check: the whole Vref shift of xca (cell and slicers) against the twin: $&twa uV (vref - twin as run $&vra uV)"
* ---- pad load (xcc)
compose plv values 0.30 0.49 0
let plv[2] = vdd_c - 0.04
let pl = vector(3)
let pl_ok = 1
let m = 0
while m < 3
  let lvm = plv[m]
  let lva = lvm - 0.01
  let lvb = lvm + 0.01
  let tu = -1
  let tu1 = -1
  let tu2 = -1
  let tdn = -1
  let td1 = -1
  let td2 = -1
  let iu = -1
  let idn = 1
  meas tran tu when v(pad_c)=$&lvm rise=1 td=0.3n
  meas tran tu1 when v(pad_c)=$&lva rise=1 td=0.3n
  meas tran tu2 when v(pad_c)=$&lvb rise=1 td=0.3n
  meas tran tdn when v(pad_c)=$&lvm fall=1 td=2.05n
  meas tran td1 when v(pad_c)=$&lvb fall=1 td=2.05n
  meas tran td2 when v(pad_c)=$&lva fall=1 td=2.05n
  let tua = tu - 20e-12
  let tub = tu + 20e-12
  let tda = tdn - 20e-12
  let tdb = tdn + 20e-12
  meas tran iu avg iamc from=$&tua to=$&tub
  meas tran idn avg iamc from=$&tda to=$&tdb
  let su = 0.02/(tu2-tu1)
  let sd = 0.02/(td2-td1)
  let pl[m] = (iu-idn)/(su+sd)*1e15
  let plm = pl[m]
  if (tu1 < 0.3e-9) | (tu2 < tu1) | (tu > 2.0e-9) | (td1 < 2.05e-9) | (td2 < td1) | (iu <= 0) | (idn >= 0) | (plm <= 0) | (plm > 20)
    echo "ERROR: pad load at $&lvm V: currents $&iu / $&idn A, $&plm fF"
    let pl_ok = 0
  end
  let m = m+1
end
let pad_load_0v30_ff = pl[0]
let pad_load_0v49_ff = pl[1]
let pad_load_top_ff = pl[2]
let pad_load_ff = pl[0]
if pl[1] > pad_load_ff
  let pad_load_ff = pl[1]
end
if pl[2] > pad_load_ff
  let pad_load_ff = pl[2]
end
* ---- figures
if ed_ok = 1
  echo "delay_rise_ps = $&delay_rise_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
  echo "inp_2080_ps = $&inp_2080_ps"
  echo "pad_2080_ps = $&pad_2080_ps"
end
if ka_ok = 1
  echo "kick_mv = $&kick_mv"
end
if kb_ok = 1
  echo "kick_cal_mv = $&kick_cal_mv"
end
if cdc_ok = 1
  echo "cal_dc_uv = $&cal_dc_uv"
end
if vs_ok = 1
  echo "vref_shift_hi_uv = $&vref_shift_hi_uv"
  echo "vref_shift_cal_uv = $&vref_shift_cal_uv"
end
if pl_ok = 1
  echo "pad_load_ff = $&pad_load_ff"
  echo "pad_load_0v30_ff = $&pad_load_0v30_ff"
  echo "pad_load_0v49_ff = $&pad_load_0v49_ff"
  echo "pad_load_top_ff = $&pad_load_top_ff"
end
.endc
.end
