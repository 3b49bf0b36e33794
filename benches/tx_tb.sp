tx bench: TX latency, last 2:1 mux select edge to the pad crossing, ser8to1 + tx_drv into the long channel
* What: the TX path of the lane as transistors, the 8:1 tree (spice/ser8to1.sp) and the driver (spice/tx_drv.sp) at the
* lane's fixed codes (benches/lane_codes.toml: pu = pd = code 80, sel_post on bits 3 and 4, no pre tap), its pad into
* the long channel's near end (channels/chan_long.sp) and the channel's far end into the ODT (spice/odt.sp at the lane's
* odt code 53, on its own supply vddqr), as in benches/lane.sp. The channel's two neighbours are quiet: 40 ohm to the
* bench's VDDQ (vtt) at the near end, 60 ohm to vtt at the far end.
* Stimulus: a PRBS7 stream at 16 Gb/s (x^7 + x^6 + 1, as benches/lanemeas.py prbs7, seed 0x69: the 0x7f sequence from its
*   bit 100 on, so that its run of seven ones and its run of six zeros fall among the measured bits), split into the eight
*   2 Gb/s words d0..d7 (slot i = d_i: bit n of the stream is d_(n mod 8) of word n div 8), each a PWL with 12 ps straight
*   edges centred on td + 500 ps * w, behind a kit BUFx4_ASAP7_75t_R on the bench supply vbench (the form of
*   benches/ser8to1_tb.sp; the PWL lines below were computed from that stream). Bits 0..15 flush the tree and let the
*   line's power-up waves pass (the far end's first wave reaches the pad at about 1 ns), bits 16..63 are measured
*   (48 bits), and 16 more carry the last measured ones through the tree.
* Clocks: 50 % pulse sources with 10 ps ramps (pulse width half a period less 10 ps), each through a 100 ohm series
*   resistor into the tree's ck pins (no kit buffer), the true phase starting to rise at t2, t4, t8 and the complement half a
*   period later: the phases of benches/ser8to1_tb.sp and the lane (t2 = 0, t4 = 200 ps, t8 = 70 ps, td = 120 ps).
* Codes: kit TIEHIx1 / TIELOx1 cells on vbench (the register outputs' stand-in), one pair for the driver, one for the ODT.
* Supplies: vdd (tree, pre-drivers, cursor buffers), vddq (the driver's legs), vddqr (the ODT), all ideal; the bench's
*   kit cells run from vbench and the neighbours' terminations from vtt, so that neither is counted in the energy.
* Measure: the UI grid is taken at the dm mux's select pin (net c8 inside ser8to1, the s pin of xmm, 50 %): UI j starts
*   at the j-th c8 crossing after its first rising one after 1 ns. dm is sampled 72.5 ps after each of those edges, and the
*   alignment of the stream on that grid must be the only one that matches every measured bit (else the run is void): so
*   each measured bit's launching edge is known, and is found again within 5 ps of its place.
*   Settled levels: the near end's plateaus, the pad's mean over the 30 ps ending 25 ps before the crossing that ends the
*   longest run of ones (seven UIs) and of zeros (six UIs) among the measured bits. With the driver matched to the line,
*   the near end is flat after its edge and these are the levels the data settles to there; the DC levels would take the
*   far end's reflection, a round trip (about 2 ns) later, which the measured bits carry as they come.
*   For every measured UI whose bit differs from the one before (21 edges, 11 rising), the latency is the pad_tx
*   crossing of vmid = (settled high + settled low) / 2 in the edge's direction, the first after the launching c8 edge,
*   minus that edge. Every crossing must lie within two UIs of its edge and after the one before, and the pad must cross
*   vmid exactly 21 times from its first measured crossing to its last: otherwise the run is void.
* Figures:
*   latency_ps                 the worst (largest) latency over every rising and falling pad transition
*   latency_rise_ps / _fall_ps the worst over the rising / falling transitions; latency_mean_ps the mean over all
*   edges / edges_rise         the count of edges measured (all, rising)
*   vhi_settled / vlo_settled  the pad's settled levels (V); vmid their mean
*   split_*_r_ps / _f_ps       means over the rising / falling edges of the latency's parts, on the path to group 5
*                              (two full slices on the main cursor): mux (c8 edge to dm, 50 %), buf (dm to the
*                              cursor buffers' output at group 5's predrv pin), pre (that pin to the gate that moves first, the
*                              turning-off one: gn5 falling for a rising pad, gp5 rising for a falling one, 50 %), drv
*                              (that gate to the pad crossing: the slices and the pad together; a leg's drain node
*                              follows the pad while the leg is off and need not cross vmid before the pad does, and
*                              the pad can cross before the other leg's gate does, the line pulling it once the old
*                              leg lets go); the parts add up to the mean latency
*   e_tx_fj_bit                energy a bit from vdd and vddq (tree, cursor buffers, pre-drivers, driver legs) over the
*                              compared bits' window; e_core_fj_bit and e_drv_fj_bit its vdd and vddq parts;
*                              e_odt_fj_bit the far end's termination (vddqr), not TX energy, for comparison
* Measured (signoff sim signoff/bytepodslice.toml tx --corner C --at wire_ff=W; about 6 CPU-minutes at ss):
*   latency_ps 56.0 at tt, 76.8 at ss, 43.3 at ff, 88.2 at ss with wire_ff = 0.30 (rising 52.9 / 70.9 / 42.1 / 80.4,
*   falling 56.0 / 76.8 / 43.3 / 88.2); split at ss, rising / falling means: mux 22.8 / 21.6, buf 16.2 / 15.8,
*   pre 23.6 / 26.6, drv 5.3 / 10.6 ps; e_tx_fj_bit 114.2 at tt (53.0 core, 61.2 driver legs), ODT 146.8.
*   The same deck on the former tree and driver (transmission-gate mux, pre-driver input inverters, one 18-way cursor net
*   without route loads) gave 84.4 ps at ss (82.5 rising, 84.4 falling).
.include spice/ser8to1.sp
.include spice/tx_drv.sp
.include spice/odt.sp
.include channels/chan_long.sp
* Clock phases as in benches/ser8to1_tb.sp and the lane (ck8 at 80 ps: at 50 % duty the tree's eh latch
* needs the e stream to change 10 ps later than at 70 ps, docs/failures.md).
.param t2=0p t4=200p t8=80p td=120p
.option method=gear maxord=2
* abstol 10 pA and KLU as in the lane deck: at the default 1 pA the static tie cells hold the step near 1 fs
* (docs/failures.md); 10 pA is far below every current here
.option abstol=1e-11 klu
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vddqr vddqr 0 {vdd}
vbench vbench 0 {vdd}
vtt vtt 0 {vdd}
* ---- clocks: 50 % pulses, 10 ps ramps, 100 ohm into the tree
vck2 ck2_src 0 pulse(0 {vdd} {t2} 10p 10p 240p 500p)
vck2b ck2b_src 0 pulse(0 {vdd} {t2+250p} 10p 10p 240p 500p)
vck4 ck4_src 0 pulse(0 {vdd} {t4} 10p 10p 115p 250p)
vck4b ck4b_src 0 pulse(0 {vdd} {t4+125p} 10p 10p 115p 250p)
vck8 ck8_src 0 pulse(0 {vdd} {t8} 10p 10p 52.5p 125p)
vck8b ck8b_src 0 pulse(0 {vdd} {t8+62.5p} 10p 10p 52.5p 125p)
rck2 ck2_src ck2 100
rck2b ck2b_src ck2b 100
rck4 ck4_src ck4 100
rck4b ck4b_src ck4b 100
rck8 ck8_src ck8 100
rck8b ck8b_src ck8b 100
* ---- data: d0..d7 words behind kit buffers
vd0 d0_src 0 pwl(0 {0*vdd} {td+994p} {0*vdd} {td+1006p} {1*vdd} {td+1994p} {1*vdd} {td+2006p} {0*vdd} {td+2494p} {0*vdd} {td+2506p} {1*vdd} {td+2994p} {1*vdd} {td+3006p} {0*vdd} {td+3994p} {0*vdd} {td+4006p} {1*vdd} {td+4494p} {1*vdd} {td+4506p} {0*vdd})
vd1 d1_src 0 pwl(0 {1*vdd} {td+494p} {1*vdd} {td+506p} {0*vdd} {td+1494p} {0*vdd} {td+1506p} {1*vdd} {td+2494p} {1*vdd} {td+2506p} {0*vdd} {td+3494p} {0*vdd} {td+3506p} {1*vdd} {td+3994p} {1*vdd} {td+4006p} {0*vdd} {td+4494p} {0*vdd} {td+4506p} {1*vdd})
vd2 d2_src 0 pwl(0 {1*vdd} {td+1994p} {1*vdd} {td+2006p} {0*vdd})
vd3 d3_src 0 pwl(0 {1*vdd} {td+994p} {1*vdd} {td+1006p} {0*vdd} {td+2994p} {0*vdd} {td+3006p} {1*vdd} {td+3494p} {1*vdd} {td+3506p} {0*vdd} {td+3994p} {0*vdd} {td+4006p} {1*vdd} {td+4494p} {1*vdd} {td+4506p} {0*vdd})
vd4 d4_src 0 pwl(0 {0*vdd} {td+994p} {0*vdd} {td+1006p} {1*vdd} {td+1494p} {1*vdd} {td+1506p} {0*vdd} {td+2994p} {0*vdd} {td+3006p} {1*vdd} {td+3494p} {1*vdd} {td+3506p} {0*vdd} {td+3994p} {0*vdd} {td+4006p} {1*vdd})
vd5 d5_src 0 pwl(0 {1*vdd} {td+494p} {1*vdd} {td+506p} {0*vdd} {td+994p} {0*vdd} {td+1006p} {1*vdd} {td+1494p} {1*vdd} {td+1506p} {0*vdd} {td+2494p} {0*vdd} {td+2506p} {1*vdd})
vd6 d6_src 0 pwl(0 {1*vdd} {td+1494p} {1*vdd} {td+1506p} {0*vdd} {td+2994p} {0*vdd} {td+3006p} {1*vdd} {td+3494p} {1*vdd} {td+3506p} {0*vdd} {td+4494p} {0*vdd} {td+4506p} {1*vdd})
vd7 d7_src 0 pwl(0 {1*vdd} {td+494p} {1*vdd} {td+506p} {0*vdd} {td+994p} {0*vdd} {td+1006p} {1*vdd} {td+1494p} {1*vdd} {td+1506p} {0*vdd} {td+1994p} {0*vdd} {td+2006p} {1*vdd} {td+2994p} {1*vdd} {td+3006p} {0*vdd} {td+3494p} {0*vdd} {td+3506p} {1*vdd})
xbd0 0 vbench d0_src d0 BUFx4_ASAP7_75t_R
xbd1 0 vbench d1_src d1 BUFx4_ASAP7_75t_R
xbd2 0 vbench d2_src d2 BUFx4_ASAP7_75t_R
xbd3 0 vbench d3_src d3 BUFx4_ASAP7_75t_R
xbd4 0 vbench d4_src d4 BUFx4_ASAP7_75t_R
xbd5 0 vbench d5_src d5 BUFx4_ASAP7_75t_R
xbd6 0 vbench d6_src d6 BUFx4_ASAP7_75t_R
xbd7 0 vbench d7_src d7 BUFx4_ASAP7_75t_R
* ---- codes: tie cells
xtiehi 0 vbench hi TIEHIx1_ASAP7_75t_R
xtielo 0 vbench lo TIELOx1_ASAP7_75t_R
xtiehio 0 vbench ohi TIEHIx1_ASAP7_75t_R
xtieloo 0 vbench olo TIELOx1_ASAP7_75t_R
* ---- the TX path: tree, driver (pu_en, pd_en, sel_pre, sel_post), channel, ODT
xser d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b dpre dm dpost vdd 0 ser8to1
xtx dpre dm dpost
+ lo lo lo hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo
+ lo lo lo hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo
+ pad_tx vdd vddq 0 tx_drv
xch pad_tx pad_rx n1_near n1_far n2_near n2_far 0 chan_long
xodt pad_rx ohi olo ohi ohi ohi ohi ohi ohi ohi olo olo olo olo olo olo olo olo olo vdd vddqr 0 odt
rn1s n1_near vtt 40
rn1t n1_far vtt 60
rn2s n2_near vtt 40
rn2t n2_far vtt 60
* ---- wire load on every net made here (pad_tx and the cursors carry theirs in tx_drv and ser8to1)
cwd0 d0 0 {wire_ff*cap_scale*1f}
cwd1 d1 0 {wire_ff*cap_scale*1f}
cwd2 d2 0 {wire_ff*cap_scale*1f}
cwd3 d3 0 {wire_ff*cap_scale*1f}
cwd4 d4 0 {wire_ff*cap_scale*1f}
cwd5 d5 0 {wire_ff*cap_scale*1f}
cwd6 d6 0 {wire_ff*cap_scale*1f}
cwd7 d7 0 {wire_ff*cap_scale*1f}
cwck2 ck2 0 {wire_ff*cap_scale*1f}
cwck2b ck2b 0 {wire_ff*cap_scale*1f}
cwck4 ck4 0 {wire_ff*cap_scale*1f}
cwck4b ck4b 0 {wire_ff*cap_scale*1f}
cwck8 ck8 0 {wire_ff*cap_scale*1f}
cwck8b ck8b 0 {wire_ff*cap_scale*1f}
cwhi hi 0 {wire_ff*cap_scale*1f}
cwlo lo 0 {wire_ff*cap_scale*1f}
cwohi ohi 0 {wire_ff*cap_scale*1f}
cwolo olo 0 {wire_ff*cap_scale*1f}
cwpadrx pad_rx 0 {wire_ff*cap_scale*1f}
.control
save v(vdd) v(dm) v(pad_tx) v(xser.c8) v(xtx.dm_a) v(xtx.gp5) v(xtx.gn5) i(vdd) i(vddq) i(vddqr)
tran 0.5p 5220p 0 1.25p uic
let tlast = time[length(time) - 1]
if tlast lt 5.22e-09 * 0.999
  echo "tx: void: the transient stopped early at $&tlast s"
  let void = tx_run_is_void
  quit
end
let bad = 0
* pat[0] is the last preamble zero (stream bit 16 - 1), pat[k + 1] the PRBS bit k (stream bit 16 + k)
compose pat values 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1
let nb = 48
let s0 = 16
let ui = 62.5e-12
meas tran vddv find v(vdd) at=1n
let vh = 0.5 * vddv
* ---- the UI grid: UI j starts at the j-th c8 crossing (rising or falling) after the first rising one after 1 ns, tr8
meas tran tr8 when v(xser.c8)=$&vh rise=1 from=1n
* dm sampled 72.5 ps after each edge; the stream's alignment m (dm UI j carries stream bit j + m) is the one
* that matches every compared bit; no other m may match them all
let nj = 64
let sdm = vector(nj)
let j = 0
while j lt nj
  let tsm = tr8 + j * ui + 72.5e-12
  meas tran va find v(dm) at=$&tsm
  let sdm[j] = (va gt vh)
  let j = j + 1
end
let nmatch = 0
let mbest = -1000
let m = -8
while m le 24
  let e = 0
  let k = 0
  while k lt nb
    let j = s0 + k - m
    if (j lt 0) | (j ge nj)
      let e = e + 1
    else
      if sdm[j] ne pat[k + 1]
        let e = e + 1
      end
    end
    let k = k + 1
  end
  if e eq 0
    let nmatch = nmatch + 1
    let mbest = m
  end
  let m = m + 1
end
if nmatch ne 1
  echo "tx: void: $&nmatch alignments of dm match the stream (one expected): tree timing"
  let bad = 1
end
* the launching edge of stream bit s is near t0 + (s - 16) UI
let t0 = tr8 + (s0 - mbest) * ui
* ---- settled levels: the pad over [tc - 55 ps, tc - 25 ps] before the crossing tc that ends the longest run of ones
* (stream bits 20..26, crossing at bit 27) and of zeros (bits 27..32, crossing at bit 33), found with
* 0.7 VDDQ (vddq = vdd here), a level between them
let vprov = 0.7 * vddv
let ta = t0 + (27 - s0) * ui
let tcf = -1
meas tran tcf when v(pad_tx)=$&vprov fall=1 from=$&ta
let ta = t0 + (33 - s0) * ui
let tcr = -1
meas tran tcr when v(pad_tx)=$&vprov rise=1 from=$&ta
let ta = tcf - 55e-12
let tb = tcf - 25e-12
meas tran vhi avg v(pad_tx) from=$&ta to=$&tb
meas tran vhimin min v(pad_tx) from=$&ta to=$&tb
let ta = tcr - 55e-12
let tb = tcr - 25e-12
meas tran vlo avg v(pad_tx) from=$&ta to=$&tb
meas tran vlomax max v(pad_tx) from=$&ta to=$&tb
let vmid = 0.5 * (vhi + vlo)
let dset = 1000 * (vhi - vhimin)
if (vlomax - vlo) gt (vhi - vhimin)
  let dset = 1000 * (vlomax - vlo)
end
echo "tx: settling check: the levels' spread over their 30 ps windows: $&dset mV (at most)"
* ---- every compared UI: the edge, the dm sample, and at a transition the crossings
let nedg = 0
let nr = 0
let lmax = -1
let lrmax = -1
let lfmax = -1
let lsum = 0
let sm_r = 0
let sb_r = 0
let sp_r = 0
let sd_r = 0
let sm_f = 0
let sb_f = 0
let sp_f = 0
let sd_f = 0
let tprev = 0
let tfirst = 0
let tlastx = 0
let tpfirst = 0
let k = 0
while k lt nb
  let tn = t0 + k * ui
  let tw = tn - 20e-12
  let te = -1
  meas tran te when v(xser.c8)=$&vh cross=1 from=$&tw
  if abs(te - tn) gt 5e-12
    echo "tx: void: c8 edge of UI $&k at $&te s, expected near $&tn s"
    let bad = 1
  end
  if k eq 0
    let tfirst = te
  end
  let bit = pat[k + 1]
  let bitp = pat[k]
  if bit ne bitp
    let tm = -1
    let tl = -1
    let tg = -1
    let tp = -1
    if bit gt 0.5
      meas tran tm when v(dm)=$&vh rise=1 from=$&te
      meas tran tl when v(xtx.dm_a)=$&vh rise=1 from=$&tm
      meas tran tg when v(xtx.gn5)=$&vh fall=1 from=$&tl
      meas tran tp when v(pad_tx)=$&vmid rise=1 from=$&te
    else
      meas tran tm when v(dm)=$&vh fall=1 from=$&te
      meas tran tl when v(xtx.dm_a)=$&vh fall=1 from=$&tm
      meas tran tg when v(xtx.gp5)=$&vh rise=1 from=$&tl
      meas tran tp when v(pad_tx)=$&vmid fall=1 from=$&te
    end
    let lat = tp - te
    if (tm le te) | (tl le tm) | (tg le tl) | (lat le 0) | (lat ge 2 * ui) | (tp le tprev)
      echo "tx: void: a crossing of UI $&k is missing or out of place (te $&te, dm $&tm, pad $&tp)"
      let bad = 1
    end
    if nedg eq 0
      let tpfirst = tp
    end
    let tprev = tp
    let tlastx = tp
    let nedg = nedg + 1
    let lsum = lsum + lat
    if lat gt lmax
      let lmax = lat
    end
    if bit gt 0.5
      let nr = nr + 1
      if lat gt lrmax
        let lrmax = lat
      end
      let sm_r = sm_r + tm - te
      let sb_r = sb_r + tl - tm
      let sp_r = sp_r + tg - tl
      let sd_r = sd_r + tp - tg
    else
      if lat gt lfmax
        let lfmax = lat
      end
      let sm_f = sm_f + tm - te
      let sb_f = sb_f + tl - tm
      let sp_f = sp_f + tg - tl
      let sd_f = sd_f + tp - tg
    end
  end
  let k = k + 1
end
let tend = t0 + nb * ui
if (nedg ne 21) | (nr ne 11)
  echo "tx: void: $&nedg edges measured ($&nr rising), 21 (11) expected"
  let bad = 1
end
* every crossing of vmid by the pad from the first compared edge to the last measured crossing
let pv = v(pad_tx)
let np = length(pv)
let npm = np - 1
let npm2 = np - 2
let tt1 = time[1,npm]
let ab1 = pv[1,npm] gt vmid
let ab0 = pv[0,npm2] gt vmid
* the window runs from 2 ps before the first measured crossing to 2 ps after the last (a time step is at most 1.25 ps,
* and a crossing is counted at the first time point past it); an unmeasured edge's crossing lies a UI or more outside
let tw0 = tpfirst - 2e-12
let tw1 = tlastx + 2e-12
let cr = (ab1 ne ab0) * (tt1 ge tw0) * (tt1 le tw1)
let ncross = floor(mean(cr) * length(cr) + 0.5)
if ncross ne 21
  echo "tx: void: the pad crosses vmid $&ncross times in the window, 21 expected"
  let bad = 1
end
* energy over the compared bits' window (nb UIs from the first compared edge)
meas tran qdd integ i(vdd) from=$&tfirst to=$&tend
meas tran qdq integ i(vddq) from=$&tfirst to=$&tend
meas tran qdr integ i(vddqr) from=$&tfirst to=$&tend
let e_core = -1e15 * vddv * qdd / nb
let e_drv = -1e15 * vddv * qdq / nb
let e_odt = -1e15 * vddv * qdr / nb
let e_tx = e_core + e_drv
let nf = nedg - nr
let latency_ps = 1e12 * lmax
let latency_rise_ps = 1e12 * lrmax
let latency_fall_ps = 1e12 * lfmax
let latency_mean_ps = 1e12 * lsum / nedg
let split_mux_r_ps = 1e12 * sm_r / nr
let split_buf_r_ps = 1e12 * sb_r / nr
let split_pre_r_ps = 1e12 * sp_r / nr
let split_drv_r_ps = 1e12 * sd_r / nr
let split_mux_f_ps = 1e12 * sm_f / nf
let split_buf_f_ps = 1e12 * sb_f / nf
let split_pre_f_ps = 1e12 * sp_f / nf
let split_drv_f_ps = 1e12 * sd_f / nf
if bad gt 0
  echo "tx: the run is void: no figures"
  let void = tx_run_is_void
  quit
end
echo "latency_ps = $&latency_ps"
echo "latency_rise_ps = $&latency_rise_ps"
echo "latency_fall_ps = $&latency_fall_ps"
echo "latency_mean_ps = $&latency_mean_ps"
echo "edges = $&nedg"
echo "edges_rise = $&nr"
echo "vhi_settled = $&vhi"
echo "vlo_settled = $&vlo"
echo "vmid = $&vmid"
echo "split_mux_r_ps = $&split_mux_r_ps"
echo "split_buf_r_ps = $&split_buf_r_ps"
echo "split_pre_r_ps = $&split_pre_r_ps"
echo "split_drv_r_ps = $&split_drv_r_ps"
echo "split_mux_f_ps = $&split_mux_f_ps"
echo "split_buf_f_ps = $&split_buf_f_ps"
echo "split_pre_f_ps = $&split_pre_f_ps"
echo "split_drv_f_ps = $&split_drv_f_ps"
echo "e_tx_fj_bit = $&e_tx"
echo "e_core_fj_bit = $&e_core"
echo "e_drv_fj_bit = $&e_drv"
echo "e_odt_fj_bit = $&e_odt"
.endc
.end
