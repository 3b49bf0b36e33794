* dly_cell_tb: one phase's two delay rails of dqs_path without the receiver and the divider (per rail 10
* dly_cell, in the order and sizes of spice/dqs_path.sp, with the dqs_xc pairs between the rails), each
* rail fed through 100 ohm from a 50 % source, a burst of 4 periods of 4 GHz from 300 ps (the half-rate
* level that the rails carry: 125 ps high, 125 ps low, 10 ps edges; the two complementary), its
* static code bits from a kit TIEHI / TIELO pair (each code pin joined by 1 ohm to the tie cell its bit
* selects, by 1 Tohm to the other, so alterparam sets the code), the rails loaded by their next stage,
* the two strobe_xor cells of dqs_path with the strobes' route loads.
* Runs the chain at codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 48, 62, 63 (one .tran each, uic from
* the static levels, see the .ic lines, so no settling edge is counted).
* Windows by edge count: the input makes 4 rising edges from 300 ps and stays low; edges are counted
* from 100 ps, so the 3rd rising edge of the output belongs to the 3rd of the input whatever the
* delay; the output must give exactly 4 rising edges (edges_cC; the 4th-edge measure fails if one is
* lost, and the count is 5 if one is added; counted from 100 ps, after the local settling of the
* code nets), and the run lasts the burst plus 700 ps, more than the
* longest chain (ss, doubled wires, code 63). Each measure is cleared before it runs: a failed one
* leaves its name undefined and the figure that uses it is an ngspice error (the run is void).
* Figures: delay_ps_cC (rail r, rising edges) for each code, insertion_ps (code 0), range_ps (63 - 0),
* step_ps (range / 63), the steps at code 0->1 and at the five carries 1->2, 3->4, 7->8, 15->16,
* 31->32 and 62->63 in mean steps (step_C_lsb, C the upper code), add_err_lsb: the largest
* difference between the measured delay of codes 3, 7, 15, 31, 48, 62, 63 and the sum of their bits'
* delays (when the bits add, every other step is one of the measured ones), step_min_lsb and
* step_max_lsb over the measured steps (the target is 0.5 to 1.5), monotonic (1 when every measured
* step is positive), high_ps_c0 / high_ps_c63 (output high time, of 125 ps).
.param code=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
vdd vdd 0 {vdd}
vin ick 0 pwl(0p 0 300p 0 310p {vdd} 425p {vdd} 435p 0 550p 0 560p {vdd} 675p {vdd} 685p 0 800p 0 810p {vdd} 925p {vdd} 935p 0 1050p 0 1060p {vdd} 1175p {vdd} 1185p 0 1300p 0 2000p 0)
vinb ickb 0 pwl(0p {vdd} 300p {vdd} 310p 0 425p 0 435p {vdd} 550p {vdd} 560p 0 675p 0 685p {vdd} 800p {vdd} 810p 0 925p 0 935p {vdd} 1050p {vdd} 1060p 0 1175p 0 1185p {vdd} 1300p {vdd} 2000p {vdd})
* each rail from its source through 100 ohm (the lane's clock sources' impedance)
rs ick r0 100
rsb ickb f0 100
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
xr0 r0 r1 s3 vdd 0 dly_cell w=8 c=8 k=2
xr1 r1 r2 s5 vdd 0 dly_cell w=8 c=8 k=2
xr2 r2 r3 s4 vdd 0 dly_cell w=8 c=8 k=2
xr3 r3 r4 s5 vdd 0 dly_cell w=8 c=8 k=2
xr4 r4 r5 s2 vdd 0 dly_cell w=4 c=4 k=1
xr5 r5 r6 s5 vdd 0 dly_cell w=8 c=8 k=2
xr6 r6 r7 s4 vdd 0 dly_cell w=8 c=8 k=2
xr7 r7 r8 s5 vdd 0 dly_cell w=8 c=8 k=2
xr8 r8 r9 s1 vdd 0 dly_cell w=2 c=1.4 k=1
xr9 r9 outr s0 vdd 0 dly_cell w=1 c=0.5 k=1
cwr0 r0 0 {wire_ff*cap_scale*1f}
xf0 f0 f1 s3 vdd 0 dly_cell w=8 c=8 k=2
xf1 f1 f2 s5 vdd 0 dly_cell w=8 c=8 k=2
xf2 f2 f3 s4 vdd 0 dly_cell w=8 c=8 k=2
xf3 f3 f4 s5 vdd 0 dly_cell w=8 c=8 k=2
xf4 f4 f5 s2 vdd 0 dly_cell w=4 c=4 k=1
xf5 f5 f6 s5 vdd 0 dly_cell w=8 c=8 k=2
xf6 f6 f7 s4 vdd 0 dly_cell w=8 c=8 k=2
xf7 f7 f8 s5 vdd 0 dly_cell w=8 c=8 k=2
xf8 f8 f9 s1 vdd 0 dly_cell w=2 c=1.4 k=1
xf9 f9 outf s0 vdd 0 dly_cell w=1 c=0.5 k=1
cwf0 f0 0 {wire_ff*cap_scale*1f}
xx1 r1 f1 vdd 0 dqs_xc
xx2 r2 f2 vdd 0 dqs_xc
xx3 r3 f3 vdd 0 dqs_xc
xx4 r4 f4 vdd 0 dqs_xc
xx5 r5 f5 vdd 0 dqs_xc
xx6 r6 f6 vdd 0 dqs_xc
xx7 r7 f7 vdd 0 dqs_xc
xx8 r8 f8 vdd 0 dqs_xc
xx9 r9 f9 vdd 0 dqs_xc
xx10 outr outf vdd 0 dqs_xc
* the rails' next stage, as in dqs_path: the two strobe_xor cells, the rail pair on the top inputs of
* one and the bottom inputs of the other, the other phase's inputs tied (so each cell passes its rail),
* their outputs on the strobes' route loads
xor_r outr outf lo hi ckr vdd 0 strobe_xor
xor_f lo hi outf outr ckf vdd 0 strobe_xor
cckr ckr 0 {(10*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cckf ckf 0 {(10*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
* the run starts at the input's static level (uic with .ic on every rail node and on each cell's
* inner and switched nets: r rail low, f rail high), so no wave of settling runs down the chain;
* the operating point is not used (it does not converge with the kit's tie cells and the loaded rails)
.ic v(r0)=0 v(xr0.n1)={vdd} v(xr0.nc1)={vdd} v(xr0.nc2)=0
.ic v(r1)=0 v(xr1.n1)={vdd} v(xr1.nc1)={vdd} v(xr1.nc2)=0
.ic v(r2)=0 v(xr2.n1)={vdd} v(xr2.nc1)={vdd} v(xr2.nc2)=0
.ic v(r3)=0 v(xr3.n1)={vdd} v(xr3.nc1)={vdd} v(xr3.nc2)=0
.ic v(r4)=0 v(xr4.n1)={vdd} v(xr4.nc1)={vdd} v(xr4.nc2)=0
.ic v(r5)=0 v(xr5.n1)={vdd} v(xr5.nc1)={vdd} v(xr5.nc2)=0
.ic v(r6)=0 v(xr6.n1)={vdd} v(xr6.nc1)={vdd} v(xr6.nc2)=0
.ic v(r7)=0 v(xr7.n1)={vdd} v(xr7.nc1)={vdd} v(xr7.nc2)=0
.ic v(r8)=0 v(xr8.n1)={vdd} v(xr8.nc1)={vdd} v(xr8.nc2)=0
.ic v(r9)=0 v(xr9.n1)={vdd} v(xr9.nc1)={vdd} v(xr9.nc2)=0
.ic v(outr)=0
.ic v(f0)={vdd} v(xf0.n1)=0 v(xf0.nc1)=0 v(xf0.nc2)={vdd}
.ic v(f1)={vdd} v(xf1.n1)=0 v(xf1.nc1)=0 v(xf1.nc2)={vdd}
.ic v(f2)={vdd} v(xf2.n1)=0 v(xf2.nc1)=0 v(xf2.nc2)={vdd}
.ic v(f3)={vdd} v(xf3.n1)=0 v(xf3.nc1)=0 v(xf3.nc2)={vdd}
.ic v(f4)={vdd} v(xf4.n1)=0 v(xf4.nc1)=0 v(xf4.nc2)={vdd}
.ic v(f5)={vdd} v(xf5.n1)=0 v(xf5.nc1)=0 v(xf5.nc2)={vdd}
.ic v(f6)={vdd} v(xf6.n1)=0 v(xf6.nc1)=0 v(xf6.nc2)={vdd}
.ic v(f7)={vdd} v(xf7.n1)=0 v(xf7.nc1)=0 v(xf7.nc2)={vdd}
.ic v(f8)={vdd} v(xf8.n1)=0 v(xf8.nc1)=0 v(xf8.nc2)={vdd}
.ic v(f9)={vdd} v(xf9.n1)=0 v(xf9.nc1)=0 v(xf9.nc2)={vdd}
.ic v(outf)={vdd}
.option abstol=1e-11
* the run: the burst (4 periods of 250 ps from 300 ps), then 700 ps for the longest chain
.tran 0.5p 2000p uic
.control
set codes = ( 0 1 2 3 4 7 8 15 16 31 32 48 62 63 )
foreach c $codes
  alterparam code=$c
  reset
  let tstop = 300e-12 + 4*250e-12 + 700e-12
  tran 0.5p $&tstop uic
  let vh = 0.5*v(vdd)[0]
  unlet ti to tof to4 tol
  meas tran ti when v(r0)=$&vh rise=3 td=100p
  meas tran to when v(outr)=$&vh rise=3 td=100p
  meas tran tof when v(outr)=$&vh fall=3 td=100p
  meas tran to4 when v(outr)=$&vh rise=4 td=100p
  meas tran tol when v(outr)=$&vh rise=last td=100p
  let got4 = to4 gt 0
  let ne = 4 + (tol gt to4)
  let d = (to - ti)*1e12*got4
  set dc$c = "$&d"
  echo "delay_ps_c$c = $&d"
  echo "edges_c$c = $&ne"
  let h = (tof - to)*1e12*got4
  if $c eq 0
    set h_c0 = "$&h"
  end
  if $c eq 63
    set h_c63 = "$&h"
  end
end
* shell variables carry each code's delay across the runs' plots; the brackets make an unset one (its
* code failed) an ngspice error, so no summary figure rests on a missing delay (none is prefilled)
let d0 = ($dc0)
let insertion_ps = d0
let range_ps = ($dc63) - d0
let step_ps = range_ps/63
let bit0 = ($dc1) - d0
let bit1 = ($dc2) - d0
let bit2 = ($dc4) - d0
let bit3 = ($dc8) - d0
let bit4 = ($dc16) - d0
let bit5 = ($dc32) - d0
let step_1_lsb = (($dc1) - ($dc0))/step_ps
let step_2_lsb = (($dc2) - ($dc1))/step_ps
let step_4_lsb = (($dc4) - ($dc3))/step_ps
let step_8_lsb = (($dc8) - ($dc7))/step_ps
let step_16_lsb = (($dc16) - ($dc15))/step_ps
let step_32_lsb = (($dc32) - ($dc31))/step_ps
let step_63_lsb = (($dc63) - ($dc62))/step_ps
let smin = step_1_lsb
let smax = step_1_lsb
if step_2_lsb lt smin
  let smin = step_2_lsb
end
if step_2_lsb gt smax
  let smax = step_2_lsb
end
if step_4_lsb lt smin
  let smin = step_4_lsb
end
if step_4_lsb gt smax
  let smax = step_4_lsb
end
if step_8_lsb lt smin
  let smin = step_8_lsb
end
if step_8_lsb gt smax
  let smax = step_8_lsb
end
if step_16_lsb lt smin
  let smin = step_16_lsb
end
if step_16_lsb gt smax
  let smax = step_16_lsb
end
if step_32_lsb lt smin
  let smin = step_32_lsb
end
if step_32_lsb gt smax
  let smax = step_32_lsb
end
if step_63_lsb lt smin
  let smin = step_63_lsb
end
if step_63_lsb gt smax
  let smax = step_63_lsb
end
let aerr = 0
let ae = abs(($dc3) - d0 - (bit0 + bit1))/step_ps
if ae gt aerr
  let aerr = ae
end
let ae = abs(($dc7) - d0 - (bit0 + bit1 + bit2))/step_ps
if ae gt aerr
  let aerr = ae
end
let ae = abs(($dc15) - d0 - (bit0 + bit1 + bit2 + bit3))/step_ps
if ae gt aerr
  let aerr = ae
end
let ae = abs(($dc31) - d0 - (bit0 + bit1 + bit2 + bit3 + bit4))/step_ps
if ae gt aerr
  let aerr = ae
end
let ae = abs(($dc48) - d0 - (bit4 + bit5))/step_ps
if ae gt aerr
  let aerr = ae
end
let ae = abs(($dc62) - d0 - (bit1 + bit2 + bit3 + bit4 + bit5))/step_ps
if ae gt aerr
  let aerr = ae
end
let ae = abs(($dc63) - d0 - (bit0 + bit1 + bit2 + bit3 + bit4 + bit5))/step_ps
if ae gt aerr
  let aerr = ae
end
* every measured code enters the extremes, so a failed one leaves them undefined too
let every = 0*(step_1_lsb + step_2_lsb + step_4_lsb + step_8_lsb + step_16_lsb + step_32_lsb + step_63_lsb)
let every = every + 0*(($dc3) + ($dc7) + ($dc15) + ($dc31) + ($dc48) + ($dc62))
* new names: a failed let leaves its target's old value, so the printed figures are fresh vectors
let step_min_lsb = smin + every
let step_max_lsb = smax + every
let add_err_lsb = aerr + every
let monotonic = step_min_lsb gt 0
* shell variables carry these across the runs' plots; the brackets make an unset one an error
let high_ps_c0 = ($h_c0)
let high_ps_c63 = ($h_c63)
echo "insertion_ps = $&insertion_ps"
echo "range_ps = $&range_ps"
echo "step_ps = $&step_ps"
echo "step_1_lsb = $&step_1_lsb"
echo "step_2_lsb = $&step_2_lsb"
echo "step_4_lsb = $&step_4_lsb"
echo "step_8_lsb = $&step_8_lsb"
echo "step_16_lsb = $&step_16_lsb"
echo "step_32_lsb = $&step_32_lsb"
echo "step_63_lsb = $&step_63_lsb"
echo "add_err_lsb = $&add_err_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"
echo "monotonic = $&monotonic"
echo "high_ps_c0 = $&high_ps_c0"
echo "high_ps_c63 = $&high_ps_c63"
.endc
.end
