* dqs_path_tb: DQS receiver plus the two matched delay chains: insertion delay at codes 0, 16, 32, 48, 63.
* Source (bench side, outside the IP, does not scale): per line a kit BUFx4 (pulse 0..vdd, 15 ps edges)
* into 4 kohm (the 40 ohm driver, scaled x100), 6 kohm to vdd (the 60 ohm ODT, scaled x100) and 16 fF to
* vss at the receiver pin: DC levels 0.28 V (low) and 0.70 V (high) as a POD line, and the 16 fF
* pole (with the buffer's own output resistance) that shrinks the 8 GHz toggle to about 0.40..0.62 V, as after the long channel.
* Pattern: a 450 ps preamble (dqs_t low, dqs_c high: the chains settle after the uic start), then
* dqs_t an 8 GHz square wave and dqs_c its complement.
* Code: dly0..dly5 from a kit TIEHI / TIELO pair; each code pin is joined to the tie cell its bit selects
* by 1 ohm (the other by 1 Tohm), so alterparam can set the code.
* Loads on each strobe, as in the lane: one real sa_slicer (clock pin ck; inputs at 0.50 / 0.49 V from a
* bench divider, trims tied low) and the rx_demux clock pins (ck_r: the div2 clock input and the xl0
* ser_latch ckb; ck_f: the xl0 ck), rx_demux's own cells (div2 xd4 and latch xl0) standing in for it.
* dqs_path has its own supply vdut. .tran uses uic.
* Figures per code C (edge counts from the end of the preamble, so the whole delay is measured, not its
* remainder modulo the DQS period):
*   delay_r_ps_cC  3rd rising differential crossing (dqs_t above dqs_c) to the 3rd ck_r rising edge
*   delay_f_ps_cC  3rd crossing of dqs_c above dqs_t to the 3rd ck_f rising edge
*   skew_ps_cC     delay_f - delay_r (ideal 0: ck_f rises one UI after ck_r)
*   duty_r_pct_cC, duty_f_pct_cC  high time over period of each strobe
*   energy_fj_bit_cC  dqs_path supply energy per 16 Gb/s bit while toggling
*   quiet_cC       1 when ck_r is low and ck_f high at the end of the preamble and no strobe edge
*                  comes before the first input crossing (the edge count is then exact)
* Summary: range_r_ps = delay_r(63) - delay_r(0), step_ps = range/63,
* input_hi_mv / input_lo_mv (dqs_t maximum and minimum from the 2nd crossing on, code 63 run).
.include spice/dqs_path.sp
.param code=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
vdd vdd 0 {vdd}
vdut vddd 0 {vdd}
* preamble to 450 ps, then toggling (dqs_t rises first at 450 ps)
vp ip 0 pulse(0 {vdd} 450p 15p 15p 47.5p 125p)
vn in 0 pulse({vdd} 0 450p 15p 15p 47.5p 125p)
xbp 0 vdd ip bp BUFx4_ASAP7_75t_R
xbn 0 vdd in bn BUFx4_ASAP7_75t_R
rbt bp dqs_t 4k
rat vdd dqs_t 6k
cpt dqs_t 0 16f
rbc bn dqs_c 4k
rac vdd dqs_c 6k
cpc dqs_c 0 16f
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
.tran 1p 1300p uic
.control
set codes = ( 0 16 32 48 63 )
compose dr values 0 0 0 0 0
let n = 0
foreach c $codes
  alterparam code=$c
  reset
  tran 1p 1300p uic
  let vh = 0.5*v(vdd)[0]
  meas tran tx when v(dqs_t)=v(dqs_c) rise=3 td=420p
  meas tran ty when v(dqs_c)=v(dqs_t) rise=3 td=420p
  meas tran tx1 when v(dqs_t)=v(dqs_c) rise=1 td=420p
  meas tran tr1 when v(ck_r)=$&vh rise=3 td=420p
  meas tran tf1 when v(ck_f)=$&vh rise=3 td=420p
  meas tran tra when v(ck_r)=$&vh cross=1 td=420p
  meas tran tfa when v(ck_f)=$&vh cross=1 td=420p
  meas tran vr0 find v(ck_r) at=420p
  meas tran vf0 find v(ck_f) at=420p
  meas tran tr0 when v(ck_r)=$&vh fall=1 td=$&tr1
  meas tran tr2 when v(ck_r)=$&vh rise=1 td=$&tr0
  meas tran tf0 when v(ck_f)=$&vh fall=1 td=$&tf1
  meas tran tf2 when v(ck_f)=$&vh rise=1 td=$&tf0
  meas tran idut avg i(vdut) from=$&tr1 to=$&tr2
  meas tran tx2 when v(dqs_t)=v(dqs_c) rise=2 td=420p
  meas tran vtmax max v(dqs_t) from=$&tx2 to=1300p
  meas tran vtmin min v(dqs_t) from=$&tx2 to=1300p
  let dly = (tr1 - tx)*1e12
  let dlf = (tf1 - ty)*1e12
  let skew = dlf - dly
  let dutr = (tr0 - tr1)/(tr2 - tr1)*100
  let dutf = (tf0 - tf1)/(tf2 - tf1)*100
  let efj = -idut*v(vdd)[0]/16e9*1e15
  let quiet = (vr0 lt vh) and (vf0 gt vh) and (tra gt tx1) and (tfa gt tx1)
  let dr[n] = dly
  let n = n + 1
  echo "delay_r_ps_c$c = $&dly"
  echo "delay_f_ps_c$c = $&dlf"
  echo "skew_ps_c$c = $&skew"
  echo "duty_r_pct_c$c = $&dutr"
  echo "duty_f_pct_c$c = $&dutf"
  echo "energy_fj_bit_c$c = $&efj"
  echo "quiet_c$c = $&quiet"
end
let range_r_ps = dr[4] - dr[0]
let step_ps = range_r_ps/63
let input_hi_mv = vtmax*1e3
let input_lo_mv = vtmin*1e3
echo "range_r_ps = $&range_r_ps"
echo "step_ps = $&step_ps"
echo "input_hi_mv = $&input_hi_mv"
echo "input_lo_mv = $&input_lo_mv"
.endc
.end
