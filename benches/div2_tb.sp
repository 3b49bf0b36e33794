* div2_tb: divide-by-two at 8 GHz. Clock: 8 GHz pulse behind a kit BUFx4 (real edges, real source
* impedance). Load: what div2 xd4 drives in rx_demux: ten ser_latch clock pins on each of q and qb
* (five latches with ck = q, ckb = qb and five with ck = qb, ckb = q) and the next div2 on q.
* Power-up state by .ic on the slave node s (s = 0: q starts high). .tran uses uic.
* Figures: q period and duty cycle, ck rising edge to q edge delay (rising and falling q), q/qb crossing
* skew, q2's duty cycle (ck2_rx in rx_demux), and the time of eight q periods and four periods of the
* next divider (2000 ps each when both divide by two). Every figure is made of measures counted in edges:
* a measure that does not trigger is an ngspice error, and the run is void.
vdd vdd 0 {vdd}
vck ick 0 pulse(0 {vdd} 100p 10p 10p 52.5p 125p)
xs 0 vdd ick ck BUFx4_ASAP7_75t_R
xdut ck q qb vdd 0 div2
xn q q2 q2b vdd 0 div2
xl1 q  q  qb l1  vdd 0 ser_latch
xl2 q  q  qb l2  vdd 0 ser_latch
xl3 q  q  qb l3  vdd 0 ser_latch
xl4 q  q  qb l4  vdd 0 ser_latch
xl5 q  q  qb l5  vdd 0 ser_latch
xl6 q  qb q  l6  vdd 0 ser_latch
xl7 q  qb q  l7  vdd 0 ser_latch
xl8 q  qb q  l8  vdd 0 ser_latch
xl9 q  qb q  l9  vdd 0 ser_latch
xl10 q qb q  l10 vdd 0 ser_latch
xm1 q2 q2 q2b m1 vdd 0 ser_latch
xm2 q2 q2 q2b m2 vdd 0 ser_latch
xm3 q2 q2 q2b m3 vdd 0 ser_latch
xm4 q2 q2 q2b m4 vdd 0 ser_latch
xm5 q2 q2 q2b m5 vdd 0 ser_latch
xm6 q2 q2 q2b m6 vdd 0 ser_latch
xm7 q2 q2 q2b m7 vdd 0 ser_latch
xm8 q2 q2 q2b m8 vdd 0 ser_latch
xm9 q2 q2 q2b m9 vdd 0 ser_latch
xm10 q2 q2 q2b m10 vdd 0 ser_latch
xm11 q2 q2b q2 m11 vdd 0 ser_latch
xm12 q2 q2b q2 m12 vdd 0 ser_latch
xm13 q2 q2b q2 m13 vdd 0 ser_latch
xm14 q2 q2b q2 m14 vdd 0 ser_latch
xm15 q2 q2b q2 m15 vdd 0 ser_latch
xm16 q2 q2b q2 m16 vdd 0 ser_latch
xm17 q2 q2b q2 m17 vdd 0 ser_latch
xm18 q2 q2b q2 m18 vdd 0 ser_latch
xm19 q2 q2b q2 m19 vdd 0 ser_latch
xm20 q2 q2b q2 m20 vdd 0 ser_latch
xf0 0 vdd q2 nf0 INVx1_ASAP7_75t_R
xf1 0 vdd q2 nf1 INVx1_ASAP7_75t_R
xf2 0 vdd q2 nf2 INVx1_ASAP7_75t_R
xf3 0 vdd q2 nf3 INVx1_ASAP7_75t_R
xf4 0 vdd q2 nf4 INVx1_ASAP7_75t_R
xf5 0 vdd q2 nf5 INVx1_ASAP7_75t_R
xf6 0 vdd q2 nf6 INVx1_ASAP7_75t_R
xf7 0 vdd q2 nf7 INVx1_ASAP7_75t_R
.ic v(xdut.s)=0 v(xn.s)=0
.option abstol=1e-11
.tran 0.5p 3000p uic
.control
run
let vh = 0.5*v(vdd)[0]
meas tran t1 when v(q)=$&vh rise=3
meas tran t2 when v(q)=$&vh rise=4
meas tran tf when v(q)=$&vh fall=1 td=$&t1
meas tran tc when v(ck)=$&vh rise=1 td=$&t1
let tcs = t1 - 0.1e-9
meas tran tck when v(ck)=$&vh rise=1 td=$&tcs
let tqs = t1 - 50e-12
meas tran tb when v(qb)=$&vh fall=1 td=$&tqs
let period_ps = (t2 - t1)*1e12
let duty_pct = (tf - t1)/(t2 - t1)*100
let ck_to_q_ps = (t1 - tck)*1e12
let q_qb_skew_ps = (tb - t1)*1e12
let tcs2 = tf - 0.1e-9
meas tran tckf when v(ck)=$&vh rise=1 td=$&tcs2
let ck_to_qfall_ps = (tf - tckf)*1e12
echo "period_ps = $&period_ps"
echo "duty_pct = $&duty_pct"
echo "ck_to_q_ps = $&ck_to_q_ps"
echo "q_qb_skew_ps = $&q_qb_skew_ps"
echo "ck_to_qfall_ps = $&ck_to_qfall_ps"
meas tran u1 when v(q2)=$&vh rise=3
meas tran u2 when v(q2)=$&vh rise=4
meas tran uf when v(q2)=$&vh fall=1 td=$&u1
let duty2_pct = (uf - u1)/(u2 - u1)*100
echo "duty2_pct = $&duty2_pct"
* division check: eight q periods and four q2 periods must each span exactly 16 ck periods (2000 ps)
meas tran qa when v(q)=$&vh rise=2
meas tran qz when v(q)=$&vh rise=10
meas tran pa when v(q2)=$&vh rise=2
meas tran pz when v(q2)=$&vh rise=6
let q_8per_ps = (qz - qa)*1e12
let q2_4per_ps = (pz - pa)*1e12
echo "q_8periods_ps = $&q_8per_ps"
echo "q2_4periods_ps = $&q2_4per_ps"
.endc
.end
