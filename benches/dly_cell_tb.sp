* dly_cell_tb: the dqs_dly chain of dqs_path (17 dly_cell: dly0 w=1 c=0.6, dly1 w=2 c=1.4, dly2 w=4, dly3 2 x w=4,
* dly4 4 x w=4, dly5 8 x w=4), its 8 GHz strobe from a kit BUFx4, its static code bits from a kit TIEHI /
* TIELO pair (each code pin joined by 1 ohm to the tie cell its bit selects, by 1 Tohm to the other, so
* alterparam sets the code), loaded by one sa_slicer clock input (its clock devices as a stand-in: tail
* NMOS nfin=16 and four reset PMOS nfin=2, about 1 fF) plus wire.
* Runs the chain at code 0, at each single bit (1, 2, 4, 8, 16, 32) and at codes 3, 7, 15, 31 and 63 (one
* .tran each, uic). Figures: insertion delay at code 0, range (code 63 - code 0), mean step (range/63),
* each bit's added delay, the smallest carry margin min_k (D_k - sum_{j<k} D_j) (the code is monotonic
* over all 64 codes when this is positive and bits add: add_err_ps = D(63) - D(0) - sum D_k checks it),
* the steps at the five carries 1->2, 3->4, 7->8, 15->16, 31->32, simulated directly (monotonic = 1 when all
* of these and the carry margin are positive), and the rise-minus-fall delay difference at code 63 (duty-cycle change of the chain).
.param code=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
vdd vdd 0 {vdd}
vin ick 0 pulse(0 {vdd} 300p 10p 10p 52.5p 125p)
xs 0 vdd ick a0 BUFx4_ASAP7_75t_R
xth 0 vdd hi TIEHIx1_ASAP7_75t_R
xtl 0 vdd lo TIELOx1_ASAP7_75t_R
rh0 hi s0 {1+1e12*(1-b0)}
rl0 lo s0 {1+1e12*b0}
rh1 hi s1 {1+1e12*(1-b1)}
rl1 lo s1 {1+1e12*b1}
rh2 hi s2 {1+1e12*(1-b2)}
rl2 lo s2 {1+1e12*b2}
rh3 hi s3 {1+1e12*(1-b3)}
rl3 lo s3 {1+1e12*b3}
rh4 hi s4 {1+1e12*(1-b4)}
rl4 lo s4 {1+1e12*b4}
rh5 hi s5 {1+1e12*(1-b5)}
rl5 lo s5 {1+1e12*b5}
x0 a0 a1 s0 vdd 0 dly_cell w=1 c=0.6
x1 a1 a2 s1 vdd 0 dly_cell w=2 c=1.4
x2 a2 a3 s2 vdd 0 dly_cell w=4 c=4
x3 a3 a4 s3 vdd 0 dly_cell w=4 c=4
x4 a4 a5 s3 vdd 0 dly_cell w=4 c=4
x5 a5 a6 s4 vdd 0 dly_cell w=4 c=4
x6 a6 a7 s4 vdd 0 dly_cell w=4 c=4
x7 a7 a8 s4 vdd 0 dly_cell w=4 c=4
x8 a8 a9 s4 vdd 0 dly_cell w=4 c=4
x9 a9 a10 s5 vdd 0 dly_cell w=4 c=4
x10 a10 a11 s5 vdd 0 dly_cell w=4 c=4
x11 a11 a12 s5 vdd 0 dly_cell w=4 c=4
x12 a12 a13 s5 vdd 0 dly_cell w=4 c=4
x13 a13 a14 s5 vdd 0 dly_cell w=4 c=4
x14 a14 a15 s5 vdd 0 dly_cell w=4 c=4
x15 a15 a16 s5 vdd 0 dly_cell w=4 c=4
x16 a16 out s5 vdd 0 dly_cell w=4 c=4
cw0 a0 0 {wire_ff*cap_scale*1f}
cw1 a1 0 {wire_ff*cap_scale*1f}
cw2 a2 0 {wire_ff*cap_scale*1f}
cw3 a3 0 {wire_ff*cap_scale*1f}
cw4 a4 0 {wire_ff*cap_scale*1f}
cw5 a5 0 {wire_ff*cap_scale*1f}
cw6 a6 0 {wire_ff*cap_scale*1f}
cw7 a7 0 {wire_ff*cap_scale*1f}
cw8 a8 0 {wire_ff*cap_scale*1f}
cw9 a9 0 {wire_ff*cap_scale*1f}
cw10 a10 0 {wire_ff*cap_scale*1f}
cw11 a11 0 {wire_ff*cap_scale*1f}
cw12 a12 0 {wire_ff*cap_scale*1f}
cw13 a13 0 {wire_ff*cap_scale*1f}
cw14 a14 0 {wire_ff*cap_scale*1f}
cw15 a15 0 {wire_ff*cap_scale*1f}
cw16 a16 0 {wire_ff*cap_scale*1f}
* sa_slicer clock input stand-in (the slicer's own clock devices)
nlt 0 out 0 0 nmos_rvt l=20n nfin=16
nlp1 vdd out vdd vdd pmos_rvt l=20n nfin=2
nlp2 vdd out vdd vdd pmos_rvt l=20n nfin=2
nlp3 vdd out vdd vdd pmos_rvt l=20n nfin=2
nlp4 vdd out vdd vdd pmos_rvt l=20n nfin=2
cwo out 0 {wire_ff*cap_scale*1f}
.tran 0.5p 1000p uic
.control
set codes = ( 0 1 2 4 8 16 32 31 63 7 15 3 )
compose dr values 0 0 0 0 0 0 0 0 0 0 0 0
compose df values 0 0 0 0 0 0 0 0 0 0 0 0
let n = 0
foreach c $codes
  alterparam code=$c
  reset
  tran 0.5p 1000p uic
  let vh = 0.5*v(vdd)[0]
  meas tran tr trig v(a0) val=$&vh rise=3 td=250p targ v(out) val=$&vh rise=3 td=250p
  meas tran tf trig v(a0) val=$&vh fall=3 td=250p targ v(out) val=$&vh fall=3 td=250p
  let dr[n] = tr
  let df[n] = tf
  echo "code $c: rise $&tr fall $&tf"
  let n = n + 1
end
let d0_ps = dr[0]*1e12
let range_ps = (dr[8] - dr[0])*1e12
let step_ps = range_ps/63
let sum = 0
let marg = 1
let k = 1
while k < 7
  let dk = dr[k] - dr[0]
  let m = (dk - sum)*1e12
  if k eq 1
    let marg = m
  end
  if m lt marg
    let marg = m
  end
  let sum = sum + dk
  let k = k + 1
end
let add_err_ps = range_ps - sum*1e12
let d31_32_ps = (dr[6] - dr[7])*1e12
let bit0_ps = (dr[1]-dr[0])*1e12
let bit1_ps = (dr[2]-dr[0])*1e12
let bit2_ps = (dr[3]-dr[0])*1e12
let bit3_ps = (dr[4]-dr[0])*1e12
let bit4_ps = (dr[5]-dr[0])*1e12
let bit5_ps = (dr[6]-dr[0])*1e12
let rf63_ps = (dr[8]-df[8])*1e12
let d7_8_ps = (dr[4] - dr[9])*1e12
let d15_16_ps = (dr[5] - dr[10])*1e12
let d1_2_ps = (dr[2] - dr[1])*1e12
let d3_4_ps = (dr[3] - dr[11])*1e12
let worst = marg
if d7_8_ps lt worst
  let worst = d7_8_ps
end
if d1_2_ps lt worst
  let worst = d1_2_ps
end
if d3_4_ps lt worst
  let worst = d3_4_ps
end
if d15_16_ps lt worst
  let worst = d15_16_ps
end
if d31_32_ps lt worst
  let worst = d31_32_ps
end
let monotonic = worst gt 0
echo "insertion_ps = $&d0_ps"
echo "range_ps = $&range_ps"
echo "step_ps = $&step_ps"
echo "bit0_ps = $&bit0_ps"
echo "bit1_ps = $&bit1_ps"
echo "bit2_ps = $&bit2_ps"
echo "bit3_ps = $&bit3_ps"
echo "bit4_ps = $&bit4_ps"
echo "bit5_ps = $&bit5_ps"
echo "carry_margin_ps = $&marg"
echo "add_err_ps = $&add_err_ps"
echo "step_1_2_ps = $&d1_2_ps"
echo "step_3_4_ps = $&d3_4_ps"
echo "step_7_8_ps = $&d7_8_ps"
echo "step_15_16_ps = $&d15_16_ps"
echo "step_31_32_ps = $&d31_32_ps"
echo "worst_step_ps = $&worst"
echo "rise_fall_63_ps = $&rf63_ps"
echo "monotonic = $&monotonic"
.endc
.end
