ser_latch bench: clock-to-q, d-to-q, setup and hold at 8 GHz
* ser_latch (transparent while ck is high) clocked at 8 GHz (125 ps) through the tree's own clock
* path: a pulse source (10 ps ramps) behind a kit BUFx4_ASAP7_75t_R, then a ck_buf, for ck and for
* ckb. Data come from PWL sources (10 ps ramps) behind kit BUFx4_ASAP7_75t_R cells.
* Load on every latch output: one ser_mux2 data input with that input selected (its transmission gate
* on, the heavier of the two loads a latch drives in ser8to1) and the mux's own output net.
* Clock edges at the sources: ck rises at 105 + 125 k ps and falls at 167.5 + 125 k ps (mid-ramp).
* XA: d changes while ck is low (clock-to-q at the next rising ck edge) and while ck is high (d-to-q
*   through the open latch), both polarities.
* XS: d rises at source time ts; the latch closes on the ck falling edge at 542.5 ps (source). A
*   bisection on ts finds the last d arrival that is still held: setup_ps is the time from d (50 %)
*   to the closing ck edge (50 %) at the latch pins.
* XH: d falls at source time th after the same closing edge; a bisection finds the earliest fall that
*   leaves the old 1 held: hold_ps is the time from the closing ck edge to d at the pins (negative:
*   d may fall before the edge).
* A run passes when q is beyond vdd/2 on the correct side 60 ps after the closing edge and still is
* at the end of the low phase. Bisection: 7 runs each, 40 ps start interval, 0.3 ps resolution.
* Figures in ps: tcq_r, tcq_f, td2q_r, td2q_f, setup_ps, hold_ps, ck_slew_ps (20-80 % at a latch pin).
.param ts=520p th=560p
vdd vdd 0 {vdd}
vck ck_src 0 pulse(0 {vdd} 100p 10p 10p 52.5p 125p)
vckb ckb_src 0 pulse({vdd} 0 100p 10p 10p 52.5p 125p)
xbck 0 vdd ck_src ck_bx BUFx4_ASAP7_75t_R
xbckb 0 vdd ckb_src ckb_bx BUFx4_ASAP7_75t_R
* each ck_buf pair here carries three latch clock pins; ck_buf's own bench loads it with its full fanout
xck ck_bx ck vdd 0 ck_buf
xckb ckb_bx ckb vdd 0 ck_buf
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
.tran 0.5p 950p
.control
set vh = 0.35
run
let vh = vdd/2
meas tran tckr when v(ck)=vh rise=2
meas tran tqr when v(qa)=vh rise=1
let tcq_r = (tqr - tckr)*1e12
meas tran tckr4 when v(ck)=vh rise=4
meas tran tqf when v(qa)=vh fall=1
let tcq_f = (tqf - tckr4)*1e12
meas tran tdr when v(da)=vh rise=2
meas tran tqr2 when v(qa)=vh rise=2
let td2q_r = (tqr2 - tdr)*1e12
meas tran tdf when v(da)=vh fall=2
meas tran tqf2 when v(qa)=vh fall=2
let td2q_f = (tqf2 - tdf)*1e12
meas tran t20 when v(ck)=0.14 rise=3
meas tran t80 when v(ck)=0.56 rise=3
let ck_slew_ps = (t80 - t20)*1e12
* the closing edge at the pins (fixed by the clock path, the same in every run)
meas tran tcl when v(ck)=vh fall=4
let tcl_ps = tcl*1e12
echo "closing ck edge at the pins = $&tcl_ps ps"
* setup bisection: lo fails (too late), hi passes; ts is the source time of d's rise
let lo = 560e-12
let hi = 520e-12
let setup_ps = 1000
let n = 0
while n < 7
  let mid = (lo + hi)/2
  alterparam ts = $&mid
  reset
  tran 0.5p 660p
  meas tran td when v(ds)=0.35 rise=1
  meas tran q1 find v(qs) at=603p
  meas tran q2 find v(qs) at=655p
  let off = (tcl - td)*1e12
  if (q1 > 0.35) & (q2 > 0.35)
    let hi = mid
    let setup_ps = off
  else
    let lo = mid
  end
  echo "setup run $&n: d to closing edge $&off ps, q $&q1 V then $&q2 V"
  let n = n + 1
end
* hold bisection: lo fails (too early), hi passes; th is the source time of d's fall
let lo = 520e-12
let hi = 560e-12
let hold_ps = 1000
let n = 0
while n < 7
  let mid = (lo + hi)/2
  alterparam th = $&mid
  reset
  tran 0.5p 660p
  meas tran td when v(dh)=0.35 fall=1
  meas tran q1 find v(qh) at=603p
  meas tran q2 find v(qh) at=655p
  let off = (td - tcl)*1e12
  if (q1 > 0.35) & (q2 > 0.35)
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
