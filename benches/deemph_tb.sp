deemph bench: post-cursor de-emphasis of the whole driver (tx_drv) at code 80, four sel_post settings in one transient
* What: the pad levels and the de-emphasis of tx_drv at pu = pd = code 80 (20 full units, 40 ohm at tt) for four
* sel_post settings: N = 0 none; N = 1 bit 3 (2 of the 20 full units on the inverted post cursor, f = 10 %);
* N = 2 bits 3, 4 (f = 20 %); N = 3 bits 3, 4, 5 (f = 30 %). sel_pre is off in all four.
* Load: each setting is its own tx_drv instance (xd0..xd3) with its own pad (pad0..pad3) into a 60 ohm termination
* to VDDQ, an ideal {60*res_scale} resistor that stands in for the far end's ODT: the driver drives a 40 ohm-ish POD
* load the way the lane uses it, without the channel (the pad, ESD and line belong to the channel model and to the
* lane bench), so each UI's level is the driver's divider level and can be read at the UI's middle.
* Stimulus: dpre, dm and dpost as the ser8to1 outputs give them (dpre = bit n+1, dm = bit n, dpost = bit n-1 during
* UI n; 62.5 ps UI, 12 ps edges), each from one PWL source behind a kit BUFx4_ASAP7_75t_R per instance (the stand-in
* for the serializer's output stage), so that each buffer carries its real load, the cursor input of one tx_drv (its
* 5 um stub route and first cursor buffer, spice/tx_drv.sp), and a {wire_ff*cap_scale*1f} wire. The four instances see the same stimulus. Pattern from 200 ps: a
* preamble of zeros, then 1111 0000 1 (the long runs give a transition UI and a steady UI on each level).
* Register bits (pu_en, pd_en bits 3..12 high, the rest low; sel_post as above) are static levels behind kit
* BUFx4_ASAP7_75t_R cells. Supplies ramp in 20 ps and the run starts from zero (uic: the operating point of the
* extracted kit cells does not converge); gear, maximum step 1 ps, abstol 10 pA.
* How: per pad, tr and tf are the rising and falling crossings of 0.7 * VDDQ (the eye centre, 0.49 V at tt) of the
* 1111 and the 0000 runs. The levels are read half a UI after each crossing (the transition UI's middle) and 3.5 UI
* after it (the 4th UI of the run: steady): vhi_tr_N, vhi_st_N, vlo_tr_N, vlo_st_N (V).
* Figures per setting N:
*   deemph_db_N      = 20 log10((vhi_tr - vlo_tr) / (vhi_st - vlo_st)), peak-to-peak transition over steady swing;
*   deemph_nom_db_N  = 20 log10(1 / (1 - 2 f)), f = post units / 20: its nominal, and deemph_err_db_N the difference;
*   deemph_vddq_db_N = 20 log10((VDDQ - vlo_tr) / (VDDQ - vlo_st)), the low level's swing against the termination's
*                      high level; its nominal is 20 log10(1 / (1 - f)), deemph_vddq_nom_db_N. The two differ because
*                      the post units also pull the steady high level down from VDDQ (by f of the swing), so the
*                      low-side swing alone sees 1 / (1 - f), about half the dB of the peak-to-peak ratio
*                      1 / (1 - 2 f), which is the one of the FFE taps (1 - f) : -f that the receiver sees.
*   deemph_err_db    = the worst |deemph_err_db_N| over the settings whose nominal is within 0..6 dB (N = 0, 1, 2).
* A settling check (not a figure) compares the preamble's steady low level with vlo_st_N.
* Figures print only after the whole transient has run to its end and every crossing was found.
.include spice/tx_drv.sp
.option method=gear maxord=2
* abstol 10 pA and KLU as in the lane deck: at the default 1 pA the kit cells whose inputs sit still (the register
* buffers) hold the step near 1 fs (docs/failures.md); 10 pA is far below every current here
.option abstol=1e-11 klu
vdd vdd 0 pwl(0 0 20p {vdd})
vddq vddq 0 pwl(0 0 20p {vdd})
* static register bits: a high and a low level, each a DC level (it follows the supply) behind a kit buffer
vshi shi 0 pwl(0 0 20p {vdd})
vslo slo 0 0
xbhi 0 vdd shi hi BUFx4_ASAP7_75t_R
xblo 0 vdd slo lo BUFx4_ASAP7_75t_R
chi hi 0 {wire_ff*cap_scale*1f}
clo lo 0 {wire_ff*cap_scale*1f}
* the three cursors of the serializer (dpre = bit n+1, dm = bit n, dpost = bit n-1), 62.5 ps UI, 12 ps edges
vpre spre 0 pwl(0 0 20p 0 137.5p 0 149.5p {vdd} 387.5p {vdd} 399.5p 0 637.5p 0 649.5p {vdd} 700p {vdd} 712p 0)
vm sm 0 pwl(0 0 20p 0 200p 0 212p {vdd} 450p {vdd} 462p 0 700p 0 712p {vdd} 762.5p {vdd} 774.5p 0)
vpost spost 0 pwl(0 0 20p 0 262.5p 0 274.5p {vdd} 512.5p {vdd} 524.5p 0 762.5p 0 774.5p {vdd} 825p {vdd} 837p 0)
* the four settings: a buffer per cursor, the driver, its 60 ohm termination to VDDQ
* setting 0: no sel_post bit (0 of 20 full units on the post cursor)
xbpre0 0 vdd spre dpre0 BUFx4_ASAP7_75t_R
xbm0 0 vdd sm dm0 BUFx4_ASAP7_75t_R
xbpost0 0 vdd spost dpost0 BUFx4_ASAP7_75t_R
cwdpre0 dpre0 0 {wire_ff*cap_scale*1f}
cwdm0 dm0 0 {wire_ff*cap_scale*1f}
cwdpost0 dpost0 0 {wire_ff*cap_scale*1f}
xd0 dpre0 dm0 dpost0
+ lo lo lo hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo
+ lo lo lo hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ pad0 vdd vddq 0 tx_drv
rt0 vddq pad0 {60*res_scale}
* setting 1: sel_post on bit 3 (2 of 20 full units on the post cursor)
xbpre1 0 vdd spre dpre1 BUFx4_ASAP7_75t_R
xbm1 0 vdd sm dm1 BUFx4_ASAP7_75t_R
xbpost1 0 vdd spost dpost1 BUFx4_ASAP7_75t_R
cwdpre1 dpre1 0 {wire_ff*cap_scale*1f}
cwdm1 dm1 0 {wire_ff*cap_scale*1f}
cwdpost1 dpost1 0 {wire_ff*cap_scale*1f}
xd1 dpre1 dm1 dpost1
+ lo lo lo hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo
+ lo lo lo hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ pad1 vdd vddq 0 tx_drv
rt1 vddq pad1 {60*res_scale}
* setting 2: sel_post on bits 3, 4 (4 of 20 full units on the post cursor)
xbpre2 0 vdd spre dpre2 BUFx4_ASAP7_75t_R
xbm2 0 vdd sm dm2 BUFx4_ASAP7_75t_R
xbpost2 0 vdd spost dpost2 BUFx4_ASAP7_75t_R
cwdpre2 dpre2 0 {wire_ff*cap_scale*1f}
cwdm2 dm2 0 {wire_ff*cap_scale*1f}
cwdpost2 dpost2 0 {wire_ff*cap_scale*1f}
xd2 dpre2 dm2 dpost2
+ lo lo lo hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo
+ lo lo lo hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo
+ pad2 vdd vddq 0 tx_drv
rt2 vddq pad2 {60*res_scale}
* setting 3: sel_post on bits 3, 4, 5 (6 of 20 full units on the post cursor)
xbpre3 0 vdd spre dpre3 BUFx4_ASAP7_75t_R
xbm3 0 vdd sm dm3 BUFx4_ASAP7_75t_R
xbpost3 0 vdd spost dpost3 BUFx4_ASAP7_75t_R
cwdpre3 dpre3 0 {wire_ff*cap_scale*1f}
cwdm3 dm3 0 {wire_ff*cap_scale*1f}
cwdpost3 dpost3 0 {wire_ff*cap_scale*1f}
xd3 dpre3 dm3 dpost3
+ lo lo lo hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo
+ lo lo lo hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo
+ pad3 vdd vddq 0 tx_drv
rt3 vddq pad3 {60*res_scale}
.control
tran 1p 900p 0 1p uic
let tlast = time[length(time) - 1]
if tlast lt 900e-12 * 0.999
  echo "deemph: the transient stopped early; no figures"
  quit
end
let ui = 62.5e-12
meas tran vq find v(vddq) at=700p
let vth = 0.7 * vq
let nok = 0
let errmax = 0
let k = 0
while k lt 4
  set n = "$&k"
  let f = 0.1 * k
  let tr = -1
  meas tran tr when v(pad$n)=$&vth rise=1 td=180p
  let tf = -1
  if tr gt 200e-12 and tr lt 300e-12
    meas tran tf when v(pad$n)=$&vth fall=1 td=$&tr
  end
  if tf gt tr + 3.5 * ui and tf lt tr + 4.5 * ui
    let nok = nok + 1
    let t1 = tr + 0.5 * ui
    let t2 = tr + 3.5 * ui
    let t3 = tf + 0.5 * ui
    let t4 = tf + 3.5 * ui
    let t0 = tr - 0.5 * ui
    meas tran vh1 find v(pad$n) at=$&t1
    meas tran vh2 find v(pad$n) at=$&t2
    meas tran vl1 find v(pad$n) at=$&t3
    meas tran vl2 find v(pad$n) at=$&t4
    meas tran vl0 find v(pad$n) at=$&t0
    let db = 20 * log10((vh1 - vl1) / (vh2 - vl2))
    let nom = 20 * log10(1 / (1 - 2 * f))
    let err = db - nom
    let dbq = 20 * log10((vq - vl1) / (vq - vl2))
    let nomq = 20 * log10(1 / (1 - f))
    if k lt 3 and abs(err) gt errmax
      let errmax = abs(err)
    end
    let dset = 1000 * (vl2 - vl0)
    echo "vhi_tr_$n = $&vh1"
    echo "vhi_st_$n = $&vh2"
    echo "vlo_tr_$n = $&vl1"
    echo "vlo_st_$n = $&vl2"
    echo "deemph_db_$n = $&db"
    echo "deemph_nom_db_$n = $&nom"
    echo "deemph_err_db_$n = $&err"
    echo "deemph_vddq_db_$n = $&dbq"
    echo "deemph_vddq_nom_db_$n = $&nomq"
    echo "deemph: setting $n: steady low after the run minus the preamble's: $&dset mV"
  else
    echo "deemph: setting $n: pad crossings not found (tr $&tr, tf $&tf); no figures for it"
  end
  let k = k + 1
end
if nok eq 4
  echo "deemph_err_db = $&errmax"
end
.endc
.end
