ser_latch bench: clock-to-q, d-to-q, setup and hold at 8 GHz
* ser_latch (transparent while ck is high) clocked at 8 GHz (125 ps) through the tree's own clock
* path: for ck and for ckb a 50 % pulse source (10 ps 0-100 % ramps, ckb half a period after ck) through
* 100 ohm (the clock distribution buffer's output impedance), then the ck8 clock stage of spice/ser8to1.sp
* (a ck_buf mo=1 on each phase, a ck_xc across them, a ck_buf mo=3 on each phase, a ck_xc across ck/ckb).
* Data come from PWL sources (10 ps ramps) behind kit BUFx4_ASAP7_75t_R cells (they stand for RTL flops).
* Every net made here carries the wire load {wire_ff*cap_scale*1f}.
* Load on every latch output: one ser_mux2 data input with that input selected (its transmission gate
* on, the heavier of the two loads a latch drives in ser8to1) and the mux's own output net.
* Clock edges at the sources: ck rises at 85 + 125 k ps and falls at 147.5 + 125 k ps (mid-ramp); the
*   clock stage's delay (about 30 to 40 ps) puts the pin edges where the former 18 ps path put them 20 ps later.
* XA: d changes while ck is low (clock-to-q at the next rising ck edge) and while ck is high (d-to-q
*   through the open latch), both polarities.
* XS: d rises at source time ts; the latch closes on the ck falling edge at 522.5 ps (source). A
*   bisection on ts finds the last d arrival that is still captured: setup_ps is the time from d
*   (50 %) to the closing ck edge (50 %) at the latch pins.
* XH: d falls at source time th around the same closing edge; a bisection finds the earliest fall
*   that leaves the old 1 held: hold_ps is the time from the closing ck edge to d at the pins
*   (negative: d may fall before the edge).
* What is read: tcl is the closing edge at the latch pins, v(ck) falling through vdd/2 (the 4th ck
*   fall after 50 ps), measured in the first run (the clock path is the same in every run). Each
*   setup and hold run reads its latch output (qs or qh) at tcl + 25 ps and at tcl + 50 ps; the run
*   passes when both readings are at least 0.9 vdd (the captured 1 in XS, the held 1 in XH), that is
*   a full level, not a mid-rail value still on its way. Both readings lie in the same low (opaque)
*   phase: the first run measures the next opening edge (v(ck) rising and v(ckb) falling through
*   vdd/2 after tcl) and v(ck), v(ckb) at tcl + 50 ps, prints them, and skips both bisections
*   (setup_ps and hold_ps stay at 1000) unless tcl + 50 ps is at least 3 ps before both opening
*   crossings with ck below 0.1 vdd and ckb above 0.9 vdd there. Bisection: 7 runs each, 70 ps
*   start interval (d's source time from tcl - 72 ps to tcl - 2 ps: d reaches the pins some 27 ps after
*   its source time at ss, so d at the pins from about 45 ps before to 25 ps after the closing edge),
*   0.55 ps resolution. A figure left at 1000 (or at an end of the interval) is a failed search.
* Figures in ps: tcq_r, tcq_f, td2q_r, td2q_f, setup_ps, hold_ps, ck_slew_ps (20-80 % at a latch pin).
* Every .tran uses uic: from the operating point the transient crawled (no 950 ps run ended within the
* 30 minute bench limit at tt). From the uic start the kit buffers and the clock stage settle with a glitch (ck, d
* and q cross vdd/2 in the first 15 ps, qa stays high until the first transparent phase), so edge
* counts start at td=50p on ck and d and at td=240p on qa (after that phase, before qa's first change).
* Vectors that must outlive the first run's plot (every tran makes a new one) are made in the const
* plot before it.
.param ts=520p th=560p
vdd vdd 0 {vdd}
vck ck_src 0 pulse(0 {vdd} 80p 10p 10p 52.5p 125p)
vckb ckb_src 0 pulse(0 {vdd} 142.5p 10p 10p 52.5p 125p)
rck ck_src ck_in 100
rckb ckb_src ckb_in 100
* the ck8 clock stage of spice/ser8to1.sp (xpc8 .. xxc8 there); here it carries three latch clock pins a phase
* (ck_buf's own bench loads it with its full fanout)
xpck  ck_in  k  vdd 0 ck_buf mo=1
xpckb ckb_in kb vdd 0 ck_buf mo=1
xxk   k      kb vdd 0 ck_xc nf=4
xck   k      ck  vdd 0 ck_buf mo=3
xckb  kb     ckb vdd 0 ck_buf mo=3
xxc   ck     ckb vdd 0 ck_xc nf=4
vda da_src 0 pwl(0 0 190p 0 200p {vdd} 440p {vdd} 450p 0 620p 0 630p {vdd} 870p {vdd} 880p 0)
xbda 0 vdd da_src da BUFx4_ASAP7_75t_R
xa da ck ckb qa vdd 0 ser_latch
xla qa 0 vdd 0 ya vdd 0 ser_mux2 mo=1
vds ds_src 0 pwl(0 0 {ts-5p} 0 {ts+5p} {vdd})
xbds 0 vdd ds_src ds BUFx4_ASAP7_75t_R
xs ds ck ckb qs vdd 0 ser_latch
xls qs 0 vdd 0 ys vdd 0 ser_mux2 mo=1
vdh dh_src 0 pwl(0 {vdd} {th-5p} {vdd} {th+5p} 0)
xbdh 0 vdd dh_src dh BUFx4_ASAP7_75t_R
xh dh ck ckb qh vdd 0 ser_latch
xlh qh 0 vdd 0 yh vdd 0 ser_mux2 mo=1
* ---- wire load on every net made here
cwck_in ck_in 0 {wire_ff*cap_scale*1f}
cwckb_in ckb_in 0 {wire_ff*cap_scale*1f}
cwk k 0 {wire_ff*cap_scale*1f}
cwkb kb 0 {wire_ff*cap_scale*1f}
cwck ck 0 {wire_ff*cap_scale*1f}
cwckb ckb 0 {wire_ff*cap_scale*1f}
cwda da 0 {wire_ff*cap_scale*1f}
cwqa qa 0 {wire_ff*cap_scale*1f}
cwya ya 0 {wire_ff*cap_scale*1f}
cwds ds 0 {wire_ff*cap_scale*1f}
cwqs qs 0 {wire_ff*cap_scale*1f}
cwys ys 0 {wire_ff*cap_scale*1f}
cwdh dh 0 {wire_ff*cap_scale*1f}
cwqh qh 0 {wire_ff*cap_scale*1f}
cwyh yh 0 {wire_ff*cap_scale*1f}
.tran 0.5p 950p uic
.control
set vh = 0.35
let tcq_r = 0
let tcq_f = 0
let td2q_r = 0
let td2q_f = 0
let ck_slew_ps = 0
let tcl = 0
let lo = 0
let hi = 0
let mid = 0
let n = 0
let setup_ps = 1000
let hold_ps = 1000
let topen = 0
let topenb = 0
let tr1 = 0
let tr2 = 0
let vfull = 0
let vck_r2 = 1
let vckb_r2 = 0
let rd_ok = 0
let td = 0
let q1 = -1
let q2 = -1
run
let vh = vdd/2
meas tran tckr when v(ck)=vh rise=2 td=50p
meas tran tqr when v(qa)=vh rise=1 td=240p
let tcq_r = (tqr - tckr)*1e12
meas tran tckr4 when v(ck)=vh rise=4 td=50p
meas tran tqf when v(qa)=vh fall=1 td=240p
let tcq_f = (tqf - tckr4)*1e12
meas tran tdr when v(da)=vh rise=2 td=50p
meas tran tqr2 when v(qa)=vh rise=2 td=240p
let td2q_r = (tqr2 - tdr)*1e12
meas tran tdf when v(da)=vh fall=2 td=50p
meas tran tqf2 when v(qa)=vh fall=2 td=240p
let td2q_f = (tqf2 - tdf)*1e12
meas tran t20 when v(ck)=0.14 rise=3 td=50p
meas tran t80 when v(ck)=0.56 rise=3 td=50p
let ck_slew_ps = (t80 - t20)*1e12
* the closing edge at the pins (fixed by the clock path, the same in every run)
meas tran tcl when v(ck)=vh fall=4 td=50p
let tcl_ps = tcl*1e12
echo "closing ck edge at the pins = $&tcl_ps ps"
* the two reading times, and the check that both lie before the next opening edge at the pins
let vfull = 0.9*v(vdd)[0]
let tr1 = tcl + 25e-12
let tr2 = tcl + 50e-12
meas tran topen when v(ck)=vh rise=1 td=$&tcl
meas tran topenb when v(ckb)=vh fall=1 td=$&tcl
meas tran vck_r2 find v(ck) at=$&tr2
meas tran vckb_r2 find v(ckb) at=$&tr2
let open_ps = topen*1e12
let openb_ps = topenb*1e12
let tr1_ps = tr1*1e12
let tr2_ps = tr2*1e12
echo "q read at $&tr1_ps ps and $&tr2_ps ps; next opening edge at $&open_ps ps (ck), $&openb_ps ps (ckb)"
echo "at the second reading ck = $&vck_r2 V, ckb = $&vckb_r2 V"
if (tr2 < topen - 3e-12) & (tr2 < topenb - 3e-12) & (vck_r2 < 0.1*v(vdd)[0]) & (vckb_r2 > vfull)
  let rd_ok = 1
else
  echo "ERROR: the second q reading is not inside the low phase; setup and hold not run"
end
* setup bisection: lo fails (too late), hi passes; ts is the source time of d's rise
let lo = tcl - 2e-12
let hi = tcl - 72e-12
let setup_ps = 1000
let n = 0
if rd_ok < 1
  let n = 7
end
while n < 7
  let mid = (lo + hi)/2
  alterparam ts = $&mid
  reset
  tran 0.5p 660p uic
  let td = 0
  let q1 = -1
  let q2 = -1
  meas tran td when v(ds)=0.35 rise=1 td=50p
  meas tran q1 find v(qs) at=$&tr1
  meas tran q2 find v(qs) at=$&tr2
  let off = (tcl - td)*1e12
  if (td > 0) & (q1 >= vfull) & (q2 >= vfull)
    let hi = mid
    let setup_ps = off
  else
    let lo = mid
  end
  echo "setup run $&n: d to closing edge $&off ps, q $&q1 V then $&q2 V"
  let n = n + 1
end
* hold bisection: lo fails (too early), hi passes; th is the source time of d's fall
let lo = tcl - 72e-12
let hi = tcl - 2e-12
let hold_ps = 1000
let n = 0
if rd_ok < 1
  let n = 7
end
while n < 7
  let mid = (lo + hi)/2
  alterparam th = $&mid
  reset
  tran 0.5p 660p uic
  let td = 0
  let q1 = -1
  let q2 = -1
  meas tran td when v(dh)=0.35 fall=1 td=50p
  meas tran q1 find v(qh) at=$&tr1
  meas tran q2 find v(qh) at=$&tr2
  let off = (td - tcl)*1e12
  if (td > 0) & (q1 >= vfull) & (q2 >= vfull)
    let hi = mid
    let hold_ps = off
  else
    let lo = mid
  end
  echo "hold run $&n: closing edge to d $&off ps, q $&q1 V then $&q2 V"
  let n = n + 1
end
echo "tcq_r = $&tcq_r"
echo "tcq_f = $&tcq_f"
echo "td2q_r = $&td2q_r"
echo "td2q_f = $&td2q_f"
echo "ck_slew_ps = $&ck_slew_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
.endc
.end
