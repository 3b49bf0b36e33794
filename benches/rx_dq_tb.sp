rx_dq bench: ODT impedance at the 60 ohm code, both slicers on a 16 Gb/s pattern at the pad
.include spice/odt.sp
.include spice/rx_dq.sp
* rx_dq.sp instantiates odt (spice/odt.sp) without including it: a deck includes both, odt.sp first.
* xa: pad driven by a PWL source (0 / vdd, 8 ps edges) behind 40 ohm with the 200 fF pad cap: with the 60 ohm ODT
*   the pad swings between vddq and about 0.28 V, as a 40 ohm POD driver gives at DC. Bits are 62.5 ps long;
*   ck_r (rising) samples the even bits, ck_f (its complement) the odd ones; the pattern starts 20 ps late so
*   the strobe (source edge + BUFx4 delay) sits inside its bit at tt (11 ps before mid-bit) and ss (4 ps after).
*   Clocks: pulse sources behind kit BUFx4 cells. Codes, ODT enables, trims and trim_cal (0: mission): kit TIEHI/TIELO cells.
*   vref code 32 (0.49 V at 0.7 V). q_r and q_f are each loaded by two INVx2 inputs (the rx demux latches).
* xz: a second rx_dq with its pad held at vdd/2 by an ideal source (the impedance measurement), clocks low:
*   ODT impedance = (vddq - vdd/2) / I, at the same 60 ohm code (ZQ code 53: bits 0, 2 and 3..8 on).
* The first ck_r/ck_f crossing at t = 0 (buffers leaving their initial condition) is skipped: rise = 2 onward.
* The run starts from initial conditions (uic): with the slicers' former trim varactors ngspice's operating
* point was singular (docs/failures.md, Receiver). The trim is now switched fingers of the input pair
* (cells/sa_slicer.sch); this bench has not been run since that change, nor its operating point tried.
.csparam vdd_c={vdd}
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
xth 0 vdd hi TIEHIx1_ASAP7_75t_R
xtl 0 vdd lo TIELOx1_ASAP7_75t_R
vckr ckr0 0 pulse(0 {vdd} 27.2p 8p 8p 54.5p 125p)
vckf ckf0 0 pulse({vdd} 0 27.2p 8p 8p 54.5p 125p)
xbr 0 vdd ckr0 ck_r BUFx4_ASAP7_75t_R
xbf 0 vdd ckf0 ck_f BUFx4_ASAP7_75t_R
cwr ck_r 0 {wire_ff*cap_scale*1f}
cwf ck_f 0 {wire_ff*cap_scale*1f}
vd src 0 pwl(0 {vdd} 78.5p {vdd} 86.5p 0 141.0p 0 149.0p {vdd} 203.5p {vdd} 211.5p {vdd} 266.0p {vdd} 274.0p 0 328.5p 0 336.5p 0 391.0p 0 399.0p {vdd} 453.5p {vdd} 461.5p 0 516.0p 0 524.0p {vdd} 578.5p {vdd} 586.5p {vdd} 641.0p {vdd} 649.0p {vdd} 703.5p {vdd} 711.5p 0 766.0p 0 774.0p 0 828.5p 0 836.5p 0 891.0p 0 899.0p {vdd} 953.5p {vdd} 961.5p 0)
rs src pad 40
cpad pad 0 200f
xa pad hi lo hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo ck_r ck_f q_r q_f vdd vddq 0 rx_dq
xl1 0 vdd q_r l1 INVx2_ASAP7_75t_R
xl2 0 vdd q_r l2 INVx2_ASAP7_75t_R
xl3 0 vdd q_f l3 INVx2_ASAP7_75t_R
xl4 0 vdd q_f l4 INVx2_ASAP7_75t_R
vz padz 0 {vdd/2}
xz padz hi lo hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo qz_r qz_f vdd vddq 0 rx_dq
.ic v(xa.vref)={vdd*112/160} v(xz.vref)={vdd*112/160} v(pad)={vdd}
.control
tran 0.5p 1150p uic
let vh=vdd_c/2
* expected: ck_r edge n samples bit 2(n-1), ck_f edge n bit 2(n-1)+1 of the pattern 1011001011100010
compose wr values 1 1 0 1 1 1 0
compose wf values 0 1 0 0 1 0 0
let errs=0
let k=1
while k < 8
  let kk=k+1
  meas tran tr when v(ck_r)=$&vh rise=$&kk
  meas tran tf when v(ck_f)=$&vh rise=$&kk
  let ar=tr+110e-12
  let af=tf+110e-12
  meas tran qr find v(q_r) at=$&ar
  meas tran qf find v(q_f) at=$&af
  let gr=0
  let gf=0
  if qr > vh
    let gr=1
  end
  if qf > vh
    let gf=1
  end
  if gr <> wr[k-1]
    let errs=errs+1
  end
  if gf <> wf[k-1]
    let errs=errs+1
  end
  let k=k+1
end
echo "errors = $&errs"
echo "decisions = 14"
meas tran iz find i(vz) at=1100p
let z=(vdd_c-vdd_c/2)/iz
echo "odt60_ohm = $&z"
.endc
.end
