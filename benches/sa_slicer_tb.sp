sa_slicer bench: offset-trim transfer, clock to q, decision memory and energy, clocked as the lane's slicers are
* Clock: the strobe's last stage of spice/dqs_path.sp, a strobe_xor fed with the two half-rate phases (true and
*   complement, 4 GHz pulse sources with 10 ps edges through 100 ohm, b a quarter period after a), and the
*   strobe's 10 um route load; it drives ck through a 0 V ammeter, with the rx_demux divider (div2) on the same
*   strobe net as in the lane.
* inp: pad side, a PWL source behind 40 ohm with the 200 fF pad; inn: the real vref_dac at code 32
*   (vdd*112/160), its 2 pF decap inside. q: the two rx_demux latch inputs a slicer output drives (ser_latch
*   d, on the divider's clocks). trim0..4 and trim_sign: PWL sources behind kit BUFx4 cells.
* Slots: slot s (0-based) decides at ck rising edge s+1; its input level (lvS+1, mV from vdd*112/160) and its
*   code (cmS+1 magnitude, csS+1 sign) are applied 40 ps after the edge before (10 ps ramp), 85 ps ahead.
*   The first ck edge (tsh) is measured by a first run, so the slots follow the chain's delay at each corner.
* Thresholds: bisection on the input level, one test a slot a run, levels rewritten with alterparam.
*   Phase A (5 runs, 9 slots): code 0 after a 1 (+100 mV before) and after a 0 (-100 mV before), code +31,
*   code -31. Phase B (5 runs, 25 slots): the same and codes -30 -16 -15 -8 -7 -2 -1 1 2 7 8 15 16 30, each
*   in a +-3 mV window around phase A (codes 0, +-31) or the straight line between code 0 and +-31; one
*   sign change inside the list. Threshold = mid-bracket + (vdd*112/160 - mean vref), i.e. inp - vref.
*   A threshold outside its window voids the run. Resolution: 6/16 mV in phase B.
* Steps measured: 0-1, 1-2, 7-8, 15-16, 30-31 on each sign (every carry size but 3-4, and both ends);
*   step_min_ratio / step_max_ratio = worst step over that sign's mean step (trim range / 31); the
*   thresholds over every measured code must rise with the code (monotonic).
* Phase C (one run): codes +31, -31, 0, each with inputs threshold +10, -10, +150, -150 mV in turn (every
*   decision flips q): tcq = ck 50 % to the later of q, qb 50 %; energy = vsl charge over those 12
*   decisions times vdd / 12; vref kick = vref peak to peak over them; ck_cin_ff = charge into ck over one
*   rising edge / vdd.
* hysteresis_mv = |threshold after a 1 - threshold after a 0| at code 0.
* Any failed measure or check (an edge, a reading, a window, a decision, monotonicity) prints no figure.
* .tran uses uic (the kit's extracted cells make the operating point fail); .option abstol=1e-11 against the
*   1 fs steps that static kit cells cause (docs/failures.md).
* Phase 0 runs 1500 ps: six strobe edges must fit after the first, which comes about 230 ps in.
* Figures at tt (signoff sim signoff/bytepodslice.toml sa_slicer --corner tt, about 12 CPU minutes on a
*   loaded machine): offset0_mv 0.34, trim_pos_mv 77.9, trim_neg_mv 84.9, step_min_ratio 0.25 (30-31),
*   step_max_ratio 2.93 (15-16), tcq_ps 36.8, hysteresis_mv 0.75, energy_fj 7.08, vref_kick_mv 0.25,
*   ck_cin_ff 1.56. At ss the run is void (code +16 outside its +-7 mV window: the binary bits are
*   uneven, see cells/sa_slicer.sch); its log: trim +92.0 / -104.7 mV, 15-16 step 2.7 times the mean,
*   clock to q 52.0 ps worst, decision memory 3.0 mV.
.option abstol=1e-11 klu
.param vcm={vdd*112/160} tsh=250e-12
.param lv1=-100 lv2=-100 lv3=-100 lv4=-100 lv5=-100 lv6=-100 lv7=-100 lv8=-100 lv9=-100 lv10=-100 lv11=-100 lv12=-100 lv13=-100 lv14=-100 lv15=-100 lv16=-100 lv17=-100 lv18=-100 lv19=-100 lv20=-100 lv21=-100 lv22=-100 lv23=-100 lv24=-100 lv25=-100
.param cm1=0 cm2=0 cm3=0 cm4=0 cm5=0 cm6=0 cm7=0 cm8=0 cm9=0 cm10=0 cm11=0 cm12=0 cm13=0 cm14=0 cm15=0 cm16=0 cm17=0 cm18=0 cm19=0 cm20=0 cm21=0 cm22=0 cm23=0 cm24=0 cm25=0
.param cs1=0 cs2=0 cs3=0 cs4=0 cs5=0 cs6=0 cs7=0 cs8=0 cs9=0 cs10=0 cs11=0 cs12=0 cs13=0 cs14=0 cs15=0 cs16=0 cs17=0 cs18=0 cs19=0 cs20=0 cs21=0 cs22=0 cs23=0 cs24=0 cs25=0
.csparam vdd_c={vdd}
.csparam vcm_c={vcm}
vdd vdd 0 {vdd}
vsl vsl 0 {vdd}
xth 0 vdd hi TIEHIx1_ASAP7_75t_R
xtl 0 vdd lo TIELOx1_ASAP7_75t_R
xv lo lo lo lo lo hi vref vdd 0 vref_dac
* clock: the strobe's last stage and route as in spice/dqs_path.sp
* the two half-rate phases a / ab and b / bb as the delay rails give them (4 GHz, b a quarter period after
* a), each from its source through 100 ohm, into the XOR gate that makes the strobe from them: ck rises
* at each a edge and falls at each b edge, as ck_r does in the lane (the first edge 230 ps in, after the
* uic start has settled)
vcka cka 0 pulse(0 {vdd} 220p 10p 10p 115p 250p)
vckab ckab 0 pulse({vdd} 0 220p 10p 10p 115p 250p)
vckb ckb 0 pulse(0 {vdd} 282.5p 10p 10p 115p 250p)
vckbb ckbb 0 pulse({vdd} 0 282.5p 10p 10p 115p 250p)
rcka cka c_a 100
rckab ckab c_ab 100
rckb ckb c_b 100
rckbb ckbb c_bb 100
cwca c_a 0 {wire_ff*cap_scale*1f}
cwcab c_ab 0 {wire_ff*cap_scale*1f}
cwcb c_b 0 {wire_ff*cap_scale*1f}
cwcbb c_bb 0 {wire_ff*cap_scale*1f}
xckx c_a c_ab c_b c_bb ckc vdd 0 strobe_xor
cckc ckc 0 {(10*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
* the rx_demux clock load on the strobe (its divider), and the 0 V ammeter into the slicer's ck pin
xd ckc k4 k4b vdd 0 div2
cwk4 k4 0 {wire_ff*cap_scale*1f}
cwk4b k4b 0 {wire_ff*cap_scale*1f}
vam ckc ck 0
* inp: pad side, 40 ohm and the 200 fF pad; one level a ck period (slot k decides at ck rise k)
vin src 0 pwl(0 {vcm+lv1*1e-3} {tsh+40e-12} {vcm+lv1*1e-3} {tsh+50e-12} {vcm+lv2*1e-3} {tsh+165e-12} {vcm+lv2*1e-3} {tsh+175e-12} {vcm+lv3*1e-3} {tsh+290e-12} {vcm+lv3*1e-3} {tsh+300e-12} {vcm+lv4*1e-3} {tsh+415e-12} {vcm+lv4*1e-3} {tsh+425e-12} {vcm+lv5*1e-3} {tsh+540e-12} {vcm+lv5*1e-3} {tsh+550e-12} {vcm+lv6*1e-3} {tsh+665e-12} {vcm+lv6*1e-3} {tsh+675e-12} {vcm+lv7*1e-3} {tsh+790e-12} {vcm+lv7*1e-3} {tsh+800e-12} {vcm+lv8*1e-3} {tsh+915e-12} {vcm+lv8*1e-3} {tsh+925e-12} {vcm+lv9*1e-3} {tsh+1040e-12} {vcm+lv9*1e-3} {tsh+1050e-12} {vcm+lv10*1e-3} {tsh+1165e-12} {vcm+lv10*1e-3} {tsh+1175e-12} {vcm+lv11*1e-3} {tsh+1290e-12} {vcm+lv11*1e-3} {tsh+1300e-12} {vcm+lv12*1e-3} {tsh+1415e-12} {vcm+lv12*1e-3} {tsh+1425e-12} {vcm+lv13*1e-3} {tsh+1540e-12} {vcm+lv13*1e-3} {tsh+1550e-12} {vcm+lv14*1e-3} {tsh+1665e-12} {vcm+lv14*1e-3} {tsh+1675e-12} {vcm+lv15*1e-3} {tsh+1790e-12} {vcm+lv15*1e-3} {tsh+1800e-12} {vcm+lv16*1e-3} {tsh+1915e-12} {vcm+lv16*1e-3} {tsh+1925e-12} {vcm+lv17*1e-3} {tsh+2040e-12} {vcm+lv17*1e-3} {tsh+2050e-12} {vcm+lv18*1e-3} {tsh+2165e-12} {vcm+lv18*1e-3} {tsh+2175e-12} {vcm+lv19*1e-3} {tsh+2290e-12} {vcm+lv19*1e-3} {tsh+2300e-12} {vcm+lv20*1e-3} {tsh+2415e-12} {vcm+lv20*1e-3} {tsh+2425e-12} {vcm+lv21*1e-3} {tsh+2540e-12} {vcm+lv21*1e-3} {tsh+2550e-12} {vcm+lv22*1e-3} {tsh+2665e-12} {vcm+lv22*1e-3} {tsh+2675e-12} {vcm+lv23*1e-3} {tsh+2790e-12} {vcm+lv23*1e-3} {tsh+2800e-12} {vcm+lv24*1e-3} {tsh+2915e-12} {vcm+lv24*1e-3} {tsh+2925e-12} {vcm+lv25*1e-3})
rs src inp 40
cpad inp 0 200f
* trim code: one code a slot, from PWL sources behind kit BUFx4 cells, changing with the input
vt0 t0s 0 pwl(0 {vdd*(floor(cm1/1)-2*floor(cm1/2))} {tsh+40e-12} {vdd*(floor(cm1/1)-2*floor(cm1/2))} {tsh+50e-12} {vdd*(floor(cm2/1)-2*floor(cm2/2))} {tsh+165e-12} {vdd*(floor(cm2/1)-2*floor(cm2/2))} {tsh+175e-12} {vdd*(floor(cm3/1)-2*floor(cm3/2))} {tsh+290e-12} {vdd*(floor(cm3/1)-2*floor(cm3/2))} {tsh+300e-12} {vdd*(floor(cm4/1)-2*floor(cm4/2))} {tsh+415e-12} {vdd*(floor(cm4/1)-2*floor(cm4/2))} {tsh+425e-12} {vdd*(floor(cm5/1)-2*floor(cm5/2))} {tsh+540e-12} {vdd*(floor(cm5/1)-2*floor(cm5/2))} {tsh+550e-12} {vdd*(floor(cm6/1)-2*floor(cm6/2))} {tsh+665e-12} {vdd*(floor(cm6/1)-2*floor(cm6/2))} {tsh+675e-12} {vdd*(floor(cm7/1)-2*floor(cm7/2))} {tsh+790e-12} {vdd*(floor(cm7/1)-2*floor(cm7/2))} {tsh+800e-12} {vdd*(floor(cm8/1)-2*floor(cm8/2))} {tsh+915e-12} {vdd*(floor(cm8/1)-2*floor(cm8/2))} {tsh+925e-12} {vdd*(floor(cm9/1)-2*floor(cm9/2))} {tsh+1040e-12} {vdd*(floor(cm9/1)-2*floor(cm9/2))} {tsh+1050e-12} {vdd*(floor(cm10/1)-2*floor(cm10/2))} {tsh+1165e-12} {vdd*(floor(cm10/1)-2*floor(cm10/2))} {tsh+1175e-12} {vdd*(floor(cm11/1)-2*floor(cm11/2))} {tsh+1290e-12} {vdd*(floor(cm11/1)-2*floor(cm11/2))} {tsh+1300e-12} {vdd*(floor(cm12/1)-2*floor(cm12/2))} {tsh+1415e-12} {vdd*(floor(cm12/1)-2*floor(cm12/2))} {tsh+1425e-12} {vdd*(floor(cm13/1)-2*floor(cm13/2))} {tsh+1540e-12} {vdd*(floor(cm13/1)-2*floor(cm13/2))} {tsh+1550e-12} {vdd*(floor(cm14/1)-2*floor(cm14/2))} {tsh+1665e-12} {vdd*(floor(cm14/1)-2*floor(cm14/2))} {tsh+1675e-12} {vdd*(floor(cm15/1)-2*floor(cm15/2))} {tsh+1790e-12} {vdd*(floor(cm15/1)-2*floor(cm15/2))} {tsh+1800e-12} {vdd*(floor(cm16/1)-2*floor(cm16/2))} {tsh+1915e-12} {vdd*(floor(cm16/1)-2*floor(cm16/2))} {tsh+1925e-12} {vdd*(floor(cm17/1)-2*floor(cm17/2))} {tsh+2040e-12} {vdd*(floor(cm17/1)-2*floor(cm17/2))} {tsh+2050e-12} {vdd*(floor(cm18/1)-2*floor(cm18/2))} {tsh+2165e-12} {vdd*(floor(cm18/1)-2*floor(cm18/2))} {tsh+2175e-12} {vdd*(floor(cm19/1)-2*floor(cm19/2))} {tsh+2290e-12} {vdd*(floor(cm19/1)-2*floor(cm19/2))} {tsh+2300e-12} {vdd*(floor(cm20/1)-2*floor(cm20/2))} {tsh+2415e-12} {vdd*(floor(cm20/1)-2*floor(cm20/2))} {tsh+2425e-12} {vdd*(floor(cm21/1)-2*floor(cm21/2))} {tsh+2540e-12} {vdd*(floor(cm21/1)-2*floor(cm21/2))} {tsh+2550e-12} {vdd*(floor(cm22/1)-2*floor(cm22/2))} {tsh+2665e-12} {vdd*(floor(cm22/1)-2*floor(cm22/2))} {tsh+2675e-12} {vdd*(floor(cm23/1)-2*floor(cm23/2))} {tsh+2790e-12} {vdd*(floor(cm23/1)-2*floor(cm23/2))} {tsh+2800e-12} {vdd*(floor(cm24/1)-2*floor(cm24/2))} {tsh+2915e-12} {vdd*(floor(cm24/1)-2*floor(cm24/2))} {tsh+2925e-12} {vdd*(floor(cm25/1)-2*floor(cm25/2))})
xbt0 0 vdd t0s trim0 BUFx4_ASAP7_75t_R
cwt0 trim0 0 {wire_ff*cap_scale*1f}
vt1 t1s 0 pwl(0 {vdd*(floor(cm1/2)-2*floor(cm1/4))} {tsh+40e-12} {vdd*(floor(cm1/2)-2*floor(cm1/4))} {tsh+50e-12} {vdd*(floor(cm2/2)-2*floor(cm2/4))} {tsh+165e-12} {vdd*(floor(cm2/2)-2*floor(cm2/4))} {tsh+175e-12} {vdd*(floor(cm3/2)-2*floor(cm3/4))} {tsh+290e-12} {vdd*(floor(cm3/2)-2*floor(cm3/4))} {tsh+300e-12} {vdd*(floor(cm4/2)-2*floor(cm4/4))} {tsh+415e-12} {vdd*(floor(cm4/2)-2*floor(cm4/4))} {tsh+425e-12} {vdd*(floor(cm5/2)-2*floor(cm5/4))} {tsh+540e-12} {vdd*(floor(cm5/2)-2*floor(cm5/4))} {tsh+550e-12} {vdd*(floor(cm6/2)-2*floor(cm6/4))} {tsh+665e-12} {vdd*(floor(cm6/2)-2*floor(cm6/4))} {tsh+675e-12} {vdd*(floor(cm7/2)-2*floor(cm7/4))} {tsh+790e-12} {vdd*(floor(cm7/2)-2*floor(cm7/4))} {tsh+800e-12} {vdd*(floor(cm8/2)-2*floor(cm8/4))} {tsh+915e-12} {vdd*(floor(cm8/2)-2*floor(cm8/4))} {tsh+925e-12} {vdd*(floor(cm9/2)-2*floor(cm9/4))} {tsh+1040e-12} {vdd*(floor(cm9/2)-2*floor(cm9/4))} {tsh+1050e-12} {vdd*(floor(cm10/2)-2*floor(cm10/4))} {tsh+1165e-12} {vdd*(floor(cm10/2)-2*floor(cm10/4))} {tsh+1175e-12} {vdd*(floor(cm11/2)-2*floor(cm11/4))} {tsh+1290e-12} {vdd*(floor(cm11/2)-2*floor(cm11/4))} {tsh+1300e-12} {vdd*(floor(cm12/2)-2*floor(cm12/4))} {tsh+1415e-12} {vdd*(floor(cm12/2)-2*floor(cm12/4))} {tsh+1425e-12} {vdd*(floor(cm13/2)-2*floor(cm13/4))} {tsh+1540e-12} {vdd*(floor(cm13/2)-2*floor(cm13/4))} {tsh+1550e-12} {vdd*(floor(cm14/2)-2*floor(cm14/4))} {tsh+1665e-12} {vdd*(floor(cm14/2)-2*floor(cm14/4))} {tsh+1675e-12} {vdd*(floor(cm15/2)-2*floor(cm15/4))} {tsh+1790e-12} {vdd*(floor(cm15/2)-2*floor(cm15/4))} {tsh+1800e-12} {vdd*(floor(cm16/2)-2*floor(cm16/4))} {tsh+1915e-12} {vdd*(floor(cm16/2)-2*floor(cm16/4))} {tsh+1925e-12} {vdd*(floor(cm17/2)-2*floor(cm17/4))} {tsh+2040e-12} {vdd*(floor(cm17/2)-2*floor(cm17/4))} {tsh+2050e-12} {vdd*(floor(cm18/2)-2*floor(cm18/4))} {tsh+2165e-12} {vdd*(floor(cm18/2)-2*floor(cm18/4))} {tsh+2175e-12} {vdd*(floor(cm19/2)-2*floor(cm19/4))} {tsh+2290e-12} {vdd*(floor(cm19/2)-2*floor(cm19/4))} {tsh+2300e-12} {vdd*(floor(cm20/2)-2*floor(cm20/4))} {tsh+2415e-12} {vdd*(floor(cm20/2)-2*floor(cm20/4))} {tsh+2425e-12} {vdd*(floor(cm21/2)-2*floor(cm21/4))} {tsh+2540e-12} {vdd*(floor(cm21/2)-2*floor(cm21/4))} {tsh+2550e-12} {vdd*(floor(cm22/2)-2*floor(cm22/4))} {tsh+2665e-12} {vdd*(floor(cm22/2)-2*floor(cm22/4))} {tsh+2675e-12} {vdd*(floor(cm23/2)-2*floor(cm23/4))} {tsh+2790e-12} {vdd*(floor(cm23/2)-2*floor(cm23/4))} {tsh+2800e-12} {vdd*(floor(cm24/2)-2*floor(cm24/4))} {tsh+2915e-12} {vdd*(floor(cm24/2)-2*floor(cm24/4))} {tsh+2925e-12} {vdd*(floor(cm25/2)-2*floor(cm25/4))})
xbt1 0 vdd t1s trim1 BUFx4_ASAP7_75t_R
cwt1 trim1 0 {wire_ff*cap_scale*1f}
vt2 t2s 0 pwl(0 {vdd*(floor(cm1/4)-2*floor(cm1/8))} {tsh+40e-12} {vdd*(floor(cm1/4)-2*floor(cm1/8))} {tsh+50e-12} {vdd*(floor(cm2/4)-2*floor(cm2/8))} {tsh+165e-12} {vdd*(floor(cm2/4)-2*floor(cm2/8))} {tsh+175e-12} {vdd*(floor(cm3/4)-2*floor(cm3/8))} {tsh+290e-12} {vdd*(floor(cm3/4)-2*floor(cm3/8))} {tsh+300e-12} {vdd*(floor(cm4/4)-2*floor(cm4/8))} {tsh+415e-12} {vdd*(floor(cm4/4)-2*floor(cm4/8))} {tsh+425e-12} {vdd*(floor(cm5/4)-2*floor(cm5/8))} {tsh+540e-12} {vdd*(floor(cm5/4)-2*floor(cm5/8))} {tsh+550e-12} {vdd*(floor(cm6/4)-2*floor(cm6/8))} {tsh+665e-12} {vdd*(floor(cm6/4)-2*floor(cm6/8))} {tsh+675e-12} {vdd*(floor(cm7/4)-2*floor(cm7/8))} {tsh+790e-12} {vdd*(floor(cm7/4)-2*floor(cm7/8))} {tsh+800e-12} {vdd*(floor(cm8/4)-2*floor(cm8/8))} {tsh+915e-12} {vdd*(floor(cm8/4)-2*floor(cm8/8))} {tsh+925e-12} {vdd*(floor(cm9/4)-2*floor(cm9/8))} {tsh+1040e-12} {vdd*(floor(cm9/4)-2*floor(cm9/8))} {tsh+1050e-12} {vdd*(floor(cm10/4)-2*floor(cm10/8))} {tsh+1165e-12} {vdd*(floor(cm10/4)-2*floor(cm10/8))} {tsh+1175e-12} {vdd*(floor(cm11/4)-2*floor(cm11/8))} {tsh+1290e-12} {vdd*(floor(cm11/4)-2*floor(cm11/8))} {tsh+1300e-12} {vdd*(floor(cm12/4)-2*floor(cm12/8))} {tsh+1415e-12} {vdd*(floor(cm12/4)-2*floor(cm12/8))} {tsh+1425e-12} {vdd*(floor(cm13/4)-2*floor(cm13/8))} {tsh+1540e-12} {vdd*(floor(cm13/4)-2*floor(cm13/8))} {tsh+1550e-12} {vdd*(floor(cm14/4)-2*floor(cm14/8))} {tsh+1665e-12} {vdd*(floor(cm14/4)-2*floor(cm14/8))} {tsh+1675e-12} {vdd*(floor(cm15/4)-2*floor(cm15/8))} {tsh+1790e-12} {vdd*(floor(cm15/4)-2*floor(cm15/8))} {tsh+1800e-12} {vdd*(floor(cm16/4)-2*floor(cm16/8))} {tsh+1915e-12} {vdd*(floor(cm16/4)-2*floor(cm16/8))} {tsh+1925e-12} {vdd*(floor(cm17/4)-2*floor(cm17/8))} {tsh+2040e-12} {vdd*(floor(cm17/4)-2*floor(cm17/8))} {tsh+2050e-12} {vdd*(floor(cm18/4)-2*floor(cm18/8))} {tsh+2165e-12} {vdd*(floor(cm18/4)-2*floor(cm18/8))} {tsh+2175e-12} {vdd*(floor(cm19/4)-2*floor(cm19/8))} {tsh+2290e-12} {vdd*(floor(cm19/4)-2*floor(cm19/8))} {tsh+2300e-12} {vdd*(floor(cm20/4)-2*floor(cm20/8))} {tsh+2415e-12} {vdd*(floor(cm20/4)-2*floor(cm20/8))} {tsh+2425e-12} {vdd*(floor(cm21/4)-2*floor(cm21/8))} {tsh+2540e-12} {vdd*(floor(cm21/4)-2*floor(cm21/8))} {tsh+2550e-12} {vdd*(floor(cm22/4)-2*floor(cm22/8))} {tsh+2665e-12} {vdd*(floor(cm22/4)-2*floor(cm22/8))} {tsh+2675e-12} {vdd*(floor(cm23/4)-2*floor(cm23/8))} {tsh+2790e-12} {vdd*(floor(cm23/4)-2*floor(cm23/8))} {tsh+2800e-12} {vdd*(floor(cm24/4)-2*floor(cm24/8))} {tsh+2915e-12} {vdd*(floor(cm24/4)-2*floor(cm24/8))} {tsh+2925e-12} {vdd*(floor(cm25/4)-2*floor(cm25/8))})
xbt2 0 vdd t2s trim2 BUFx4_ASAP7_75t_R
cwt2 trim2 0 {wire_ff*cap_scale*1f}
vt3 t3s 0 pwl(0 {vdd*(floor(cm1/8)-2*floor(cm1/16))} {tsh+40e-12} {vdd*(floor(cm1/8)-2*floor(cm1/16))} {tsh+50e-12} {vdd*(floor(cm2/8)-2*floor(cm2/16))} {tsh+165e-12} {vdd*(floor(cm2/8)-2*floor(cm2/16))} {tsh+175e-12} {vdd*(floor(cm3/8)-2*floor(cm3/16))} {tsh+290e-12} {vdd*(floor(cm3/8)-2*floor(cm3/16))} {tsh+300e-12} {vdd*(floor(cm4/8)-2*floor(cm4/16))} {tsh+415e-12} {vdd*(floor(cm4/8)-2*floor(cm4/16))} {tsh+425e-12} {vdd*(floor(cm5/8)-2*floor(cm5/16))} {tsh+540e-12} {vdd*(floor(cm5/8)-2*floor(cm5/16))} {tsh+550e-12} {vdd*(floor(cm6/8)-2*floor(cm6/16))} {tsh+665e-12} {vdd*(floor(cm6/8)-2*floor(cm6/16))} {tsh+675e-12} {vdd*(floor(cm7/8)-2*floor(cm7/16))} {tsh+790e-12} {vdd*(floor(cm7/8)-2*floor(cm7/16))} {tsh+800e-12} {vdd*(floor(cm8/8)-2*floor(cm8/16))} {tsh+915e-12} {vdd*(floor(cm8/8)-2*floor(cm8/16))} {tsh+925e-12} {vdd*(floor(cm9/8)-2*floor(cm9/16))} {tsh+1040e-12} {vdd*(floor(cm9/8)-2*floor(cm9/16))} {tsh+1050e-12} {vdd*(floor(cm10/8)-2*floor(cm10/16))} {tsh+1165e-12} {vdd*(floor(cm10/8)-2*floor(cm10/16))} {tsh+1175e-12} {vdd*(floor(cm11/8)-2*floor(cm11/16))} {tsh+1290e-12} {vdd*(floor(cm11/8)-2*floor(cm11/16))} {tsh+1300e-12} {vdd*(floor(cm12/8)-2*floor(cm12/16))} {tsh+1415e-12} {vdd*(floor(cm12/8)-2*floor(cm12/16))} {tsh+1425e-12} {vdd*(floor(cm13/8)-2*floor(cm13/16))} {tsh+1540e-12} {vdd*(floor(cm13/8)-2*floor(cm13/16))} {tsh+1550e-12} {vdd*(floor(cm14/8)-2*floor(cm14/16))} {tsh+1665e-12} {vdd*(floor(cm14/8)-2*floor(cm14/16))} {tsh+1675e-12} {vdd*(floor(cm15/8)-2*floor(cm15/16))} {tsh+1790e-12} {vdd*(floor(cm15/8)-2*floor(cm15/16))} {tsh+1800e-12} {vdd*(floor(cm16/8)-2*floor(cm16/16))} {tsh+1915e-12} {vdd*(floor(cm16/8)-2*floor(cm16/16))} {tsh+1925e-12} {vdd*(floor(cm17/8)-2*floor(cm17/16))} {tsh+2040e-12} {vdd*(floor(cm17/8)-2*floor(cm17/16))} {tsh+2050e-12} {vdd*(floor(cm18/8)-2*floor(cm18/16))} {tsh+2165e-12} {vdd*(floor(cm18/8)-2*floor(cm18/16))} {tsh+2175e-12} {vdd*(floor(cm19/8)-2*floor(cm19/16))} {tsh+2290e-12} {vdd*(floor(cm19/8)-2*floor(cm19/16))} {tsh+2300e-12} {vdd*(floor(cm20/8)-2*floor(cm20/16))} {tsh+2415e-12} {vdd*(floor(cm20/8)-2*floor(cm20/16))} {tsh+2425e-12} {vdd*(floor(cm21/8)-2*floor(cm21/16))} {tsh+2540e-12} {vdd*(floor(cm21/8)-2*floor(cm21/16))} {tsh+2550e-12} {vdd*(floor(cm22/8)-2*floor(cm22/16))} {tsh+2665e-12} {vdd*(floor(cm22/8)-2*floor(cm22/16))} {tsh+2675e-12} {vdd*(floor(cm23/8)-2*floor(cm23/16))} {tsh+2790e-12} {vdd*(floor(cm23/8)-2*floor(cm23/16))} {tsh+2800e-12} {vdd*(floor(cm24/8)-2*floor(cm24/16))} {tsh+2915e-12} {vdd*(floor(cm24/8)-2*floor(cm24/16))} {tsh+2925e-12} {vdd*(floor(cm25/8)-2*floor(cm25/16))})
xbt3 0 vdd t3s trim3 BUFx4_ASAP7_75t_R
cwt3 trim3 0 {wire_ff*cap_scale*1f}
vt4 t4s 0 pwl(0 {vdd*(floor(cm1/16)-2*floor(cm1/32))} {tsh+40e-12} {vdd*(floor(cm1/16)-2*floor(cm1/32))} {tsh+50e-12} {vdd*(floor(cm2/16)-2*floor(cm2/32))} {tsh+165e-12} {vdd*(floor(cm2/16)-2*floor(cm2/32))} {tsh+175e-12} {vdd*(floor(cm3/16)-2*floor(cm3/32))} {tsh+290e-12} {vdd*(floor(cm3/16)-2*floor(cm3/32))} {tsh+300e-12} {vdd*(floor(cm4/16)-2*floor(cm4/32))} {tsh+415e-12} {vdd*(floor(cm4/16)-2*floor(cm4/32))} {tsh+425e-12} {vdd*(floor(cm5/16)-2*floor(cm5/32))} {tsh+540e-12} {vdd*(floor(cm5/16)-2*floor(cm5/32))} {tsh+550e-12} {vdd*(floor(cm6/16)-2*floor(cm6/32))} {tsh+665e-12} {vdd*(floor(cm6/16)-2*floor(cm6/32))} {tsh+675e-12} {vdd*(floor(cm7/16)-2*floor(cm7/32))} {tsh+790e-12} {vdd*(floor(cm7/16)-2*floor(cm7/32))} {tsh+800e-12} {vdd*(floor(cm8/16)-2*floor(cm8/32))} {tsh+915e-12} {vdd*(floor(cm8/16)-2*floor(cm8/32))} {tsh+925e-12} {vdd*(floor(cm9/16)-2*floor(cm9/32))} {tsh+1040e-12} {vdd*(floor(cm9/16)-2*floor(cm9/32))} {tsh+1050e-12} {vdd*(floor(cm10/16)-2*floor(cm10/32))} {tsh+1165e-12} {vdd*(floor(cm10/16)-2*floor(cm10/32))} {tsh+1175e-12} {vdd*(floor(cm11/16)-2*floor(cm11/32))} {tsh+1290e-12} {vdd*(floor(cm11/16)-2*floor(cm11/32))} {tsh+1300e-12} {vdd*(floor(cm12/16)-2*floor(cm12/32))} {tsh+1415e-12} {vdd*(floor(cm12/16)-2*floor(cm12/32))} {tsh+1425e-12} {vdd*(floor(cm13/16)-2*floor(cm13/32))} {tsh+1540e-12} {vdd*(floor(cm13/16)-2*floor(cm13/32))} {tsh+1550e-12} {vdd*(floor(cm14/16)-2*floor(cm14/32))} {tsh+1665e-12} {vdd*(floor(cm14/16)-2*floor(cm14/32))} {tsh+1675e-12} {vdd*(floor(cm15/16)-2*floor(cm15/32))} {tsh+1790e-12} {vdd*(floor(cm15/16)-2*floor(cm15/32))} {tsh+1800e-12} {vdd*(floor(cm16/16)-2*floor(cm16/32))} {tsh+1915e-12} {vdd*(floor(cm16/16)-2*floor(cm16/32))} {tsh+1925e-12} {vdd*(floor(cm17/16)-2*floor(cm17/32))} {tsh+2040e-12} {vdd*(floor(cm17/16)-2*floor(cm17/32))} {tsh+2050e-12} {vdd*(floor(cm18/16)-2*floor(cm18/32))} {tsh+2165e-12} {vdd*(floor(cm18/16)-2*floor(cm18/32))} {tsh+2175e-12} {vdd*(floor(cm19/16)-2*floor(cm19/32))} {tsh+2290e-12} {vdd*(floor(cm19/16)-2*floor(cm19/32))} {tsh+2300e-12} {vdd*(floor(cm20/16)-2*floor(cm20/32))} {tsh+2415e-12} {vdd*(floor(cm20/16)-2*floor(cm20/32))} {tsh+2425e-12} {vdd*(floor(cm21/16)-2*floor(cm21/32))} {tsh+2540e-12} {vdd*(floor(cm21/16)-2*floor(cm21/32))} {tsh+2550e-12} {vdd*(floor(cm22/16)-2*floor(cm22/32))} {tsh+2665e-12} {vdd*(floor(cm22/16)-2*floor(cm22/32))} {tsh+2675e-12} {vdd*(floor(cm23/16)-2*floor(cm23/32))} {tsh+2790e-12} {vdd*(floor(cm23/16)-2*floor(cm23/32))} {tsh+2800e-12} {vdd*(floor(cm24/16)-2*floor(cm24/32))} {tsh+2915e-12} {vdd*(floor(cm24/16)-2*floor(cm24/32))} {tsh+2925e-12} {vdd*(floor(cm25/16)-2*floor(cm25/32))})
xbt4 0 vdd t4s trim4 BUFx4_ASAP7_75t_R
cwt4 trim4 0 {wire_ff*cap_scale*1f}
vts tss 0 pwl(0 {vdd*cs1} {tsh+40e-12} {vdd*cs1} {tsh+50e-12} {vdd*cs2} {tsh+165e-12} {vdd*cs2} {tsh+175e-12} {vdd*cs3} {tsh+290e-12} {vdd*cs3} {tsh+300e-12} {vdd*cs4} {tsh+415e-12} {vdd*cs4} {tsh+425e-12} {vdd*cs5} {tsh+540e-12} {vdd*cs5} {tsh+550e-12} {vdd*cs6} {tsh+665e-12} {vdd*cs6} {tsh+675e-12} {vdd*cs7} {tsh+790e-12} {vdd*cs7} {tsh+800e-12} {vdd*cs8} {tsh+915e-12} {vdd*cs8} {tsh+925e-12} {vdd*cs9} {tsh+1040e-12} {vdd*cs9} {tsh+1050e-12} {vdd*cs10} {tsh+1165e-12} {vdd*cs10} {tsh+1175e-12} {vdd*cs11} {tsh+1290e-12} {vdd*cs11} {tsh+1300e-12} {vdd*cs12} {tsh+1415e-12} {vdd*cs12} {tsh+1425e-12} {vdd*cs13} {tsh+1540e-12} {vdd*cs13} {tsh+1550e-12} {vdd*cs14} {tsh+1665e-12} {vdd*cs14} {tsh+1675e-12} {vdd*cs15} {tsh+1790e-12} {vdd*cs15} {tsh+1800e-12} {vdd*cs16} {tsh+1915e-12} {vdd*cs16} {tsh+1925e-12} {vdd*cs17} {tsh+2040e-12} {vdd*cs17} {tsh+2050e-12} {vdd*cs18} {tsh+2165e-12} {vdd*cs18} {tsh+2175e-12} {vdd*cs19} {tsh+2290e-12} {vdd*cs19} {tsh+2300e-12} {vdd*cs20} {tsh+2415e-12} {vdd*cs20} {tsh+2425e-12} {vdd*cs21} {tsh+2540e-12} {vdd*cs21} {tsh+2550e-12} {vdd*cs22} {tsh+2665e-12} {vdd*cs22} {tsh+2675e-12} {vdd*cs23} {tsh+2790e-12} {vdd*cs23} {tsh+2800e-12} {vdd*cs24} {tsh+2915e-12} {vdd*cs24} {tsh+2925e-12} {vdd*cs25})
xbts 0 vdd tss trims BUFx4_ASAP7_75t_R
cwts trims 0 {wire_ff*cap_scale*1f}
xs inp vref ck trim0 trim1 trim2 trim3 trim4 trims q qb vsl 0 sa_slicer
* q: the two rx_demux latch inputs a slicer output drives (q_f: xfa, xfb on the divided clocks)
xla q k4 k4b la vdd 0 ser_latch
xlb q k4b k4 lb vdd 0 ser_latch
cwla la 0 {wire_ff*cap_scale*1f}
cwlb lb 0 {wire_ff*cap_scale*1f}
.ic v(vref)={vdd*112/160} v(inp)={vdd*112/160-0.1} v(xd.s)=0
.tran 2p 1500p uic
.control
* Every vector that must outlive a run lives in the const plot (name P...): each reset and tran
* makes a new plot, and only const stays visible from it.
let Pvh = vdd_c/2
let Pnerr = vector(2)*0
let Ptper = 125e-12
let Ptfirst = vector(2)*0
let Pphase = vector(2)*0
let Pnsl = vector(2)*0
let Pnit = vector(2)*0
let Ptstop = vector(2)*0
let Pit = vector(2)*0
let Pdvr = vector(2)*0
let Plo = vector(25)
let Phi = vector(25)
let Plo0 = vector(25)
let Phi0 = vector(25)
let Pthr = vector(25)
let Ptc = vector(63)
let Phave = vector(63)*0
compose Pscode values 0 0 0 0 0 31 31 (-31) (-31) (-30) (-30) (-16) (-16) (-15) (-15) (-1) (-1) 1 1 15 15 16 16 30 30
compose Psfix values 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose Pccode values 0 31 31 31 31 31 (-31) (-31) (-31) (-31) (-31) 0 0 0 0 0 0
compose Pcdel values 0 (-150) 10 (-10) 150 (-150) (-150) 10 (-10) 150 (-150) (-150) 10 (-10) 150 (-150) 0
compose Pcmeas values 0 0 1 1 1 1 0 1 1 1 1 0 1 1 1 1 0
compose Psfixlv values (-100) 100 0 (-100) 0 (-150) 0 (-150) 0 (-150) 0 (-150) 0 (-150) 0 (-150) 0 (-150) 0 (-150) 0 (-150) 0 (-150) 0
* ---- phase 0: where the strobe chain puts the first ck edge at the slicer, and that it passes every pulse
tran 2p 1500p uic
let tf1 = -1
meas tran tf1 when v(ck)=$&Pvh rise=1
let k = 1
while k < 6
  let ta = -1
  let tb = -1
  let tf = -1
  let kn = k+1
  meas tran ta when v(ck)=$&Pvh rise=$&k
  meas tran tb when v(ck)=$&Pvh rise=$&kn
  meas tran tf when v(ck)=$&Pvh fall=1 td=$&ta
  let per = (tb-ta)*1e12
  let hi_ps = (tf-ta)*1e12
  if (ta < 0) | (tb < 0) | (tf < 0) | (abs(per-125) > 3) | (hi_ps < 50) | (hi_ps > 75)
    echo "ERROR: strobe chain: edge $&k period $&per ps, high $&hi_ps ps"
    let Pnerr[0] = Pnerr[0]+1
  end
  let k = k+1
end
let Ptfirst[0] = tf1
if tf1 < 0
  let Pnerr[0] = Pnerr[0]+1
end
let tfs = Ptfirst[0]
echo "strobe: first ck rising edge at $&tfs s; ck high $&hi_ps ps"
alterparam tsh = $&tfs
* slot tables (Pscode, Psfix, Psfixlv above; slot s decides at ck rising edge s+1; codes signed, + is
* trim_sign = 1): 0 start (-100 mV), 1 +100 mV, 2 test code 0 after a 1, 3 -100 mV, 4 test code 0 after
* a 0, then each code as a settling slot (-150 mV, the code already set: a newly enabled trim unit needs
* one evaluation to bring its finger source down from vdd) and its test: +31, -31 (phase A, 9 slots),
* then -30 -16 -15 -1 1 15 16 30 (phase B, 25 slots). Every test follows a decision 0.
let Plo[2] = -6
let Phi[2] = 6
let Plo[4] = -6
let Phi[4] = 6
let Plo[6] = 55
let Phi[6] = 130
let Plo[8] = -130
let Phi[8] = -55
let s = 0
while s < 25
  let pi = s+1
  let cmag = abs(Pscode[s])
  let csg = 0
  if Pscode[s] > 0
    let csg = 1
  end
  alterparam cm$&pi = $&cmag
  alterparam cs$&pi = $&csg
  let s = s+1
end
let Pphase[0] = 1
while Pphase[0] < 3
  if Pphase[0] = 1
    let Pnsl[0] = 9
    let Pnit[0] = 5
  else
    let Pnsl[0] = 25
    let Pnit[0] = 5
  end
  let s = 0
  while s < Pnsl[0]
    let Plo0[s] = Plo[s]
    let Phi0[s] = Phi[s]
    let s = s+1
  end
  let Ptstop[0] = Ptfirst[0] + (Pnsl[0]-1)*Ptper + 120e-12
  let Pit[0] = 0
  while Pit[0] < Pnit[0]
    let s = 0
    while s < Pnsl[0]
      let pi = s+1
      let val = Psfixlv[s]
      if Psfix[s] = 0
        let val = (Plo[s]+Phi[s])/2
      end
      alterparam lv$&pi = $&val
      let s = s+1
    end
    reset
    let tsp = Ptstop[0]
    tran 2p $&tsp uic
    let s = 0
    while s < Pnsl[0]
      if Psfix[s] = 0
        let ed = s+1
        let tk = -1
        let qv = -10
        meas tran tk when v(ck)=$&Pvh rise=$&ed
        let tr = tk + 115e-12
        meas tran qv find v(q) at=$&tr
        if (tk < 0) | (qv < -1)
          echo "ERROR: slot $&s: no ck edge or no q reading"
          let Pnerr[0] = Pnerr[0]+1
        end
        let val = (Plo[s]+Phi[s])/2
        if qv > Pvh
          let Phi[s] = val
        else
          let Plo[s] = val
        end
      end
      let s = s+1
    end
    let Pit[0] = Pit[0]+1
  end
  let tv1 = Ptfirst[0]
  let tv2 = Ptstop[0] - 10e-12
  let vrav = 0
  meas tran vrav avg v(vref) from=$&tv1 to=$&tv2
  let Pdvr[0] = (vcm_c - vrav)*1000
  let s = 0
  while s < Pnsl[0]
    if Psfix[s] = 0
      if (Plo[s] <= Plo0[s]) | (Phi[s] >= Phi0[s])
        let ph = Pphase[0]
        echo "ERROR: phase $&ph slot $&s: the threshold lies outside its window"
        let Pnerr[0] = Pnerr[0]+1
      end
      let Pthr[s] = (Plo[s]+Phi[s])/2 + Pdvr[0]
    end
    let s = s+1
  end
  if Pphase[0] = 1
* phase B windows: +-3 mV around phase A, +-7 mV around the straight line between codes 0 and +-31
    let t0 = Pthr[4]
    let s = 2
    while s < 9
      if Psfix[s] = 0
        let Plo[s] = Pthr[s] - Pdvr[0] - 3
        let Phi[s] = Pthr[s] - Pdvr[0] + 3
      end
      let s = s+1
    end
    let s = 9
    while s < 25
      let c = Pscode[s]
      let pr = t0 + c/31*(Pthr[6]-t0)
      if c < 0
        let pr = t0 - c/31*(Pthr[8]-t0)
      end
      let Plo[s] = pr - Pdvr[0] - 7
      let Phi[s] = pr - Pdvr[0] + 7
      let s = s+1
    end
    let e2 = Pthr[2]
    let e4 = Pthr[4]
    let e5 = Pthr[6]
    let e6 = Pthr[8]
    echo "phase A: code 0 after 1: $&e2 mV, after 0: $&e4 mV; +31: $&e5 mV; -31: $&e6 mV"
  end
  let Pphase[0] = Pphase[0]+1
end
* thresholds by code: index = code + 31 (only the measured codes are filled)
let Ptc[31] = Pthr[4]
let Phave[31] = 1
let s = 5
while s < 25
  if Psfix[s] = 0
    let ix = Pscode[s]+31
    let Ptc[ix] = Pthr[s]
    let Phave[ix] = 1
  end
  let s = s+1
end
* ---- phase C: clock to q (10 mV and 150 mV from the threshold, both directions, codes +31, -31, 0), energy
let s = 0
while s < 25
  let pi = s+1
  let cmag = 0
  let csg = 0
  let val = -100
  if s < 17
    let cmag = abs(Pccode[s])
    if Pccode[s] > 0
      let csg = 1
    end
    if (s > 0) & (s < 16)
      let ix = Pccode[s]+31
      let val = Ptc[ix] - Pdvr[0] + Pcdel[s]
    end
  end
  alterparam cm$&pi = $&cmag
  alterparam cs$&pi = $&csg
  alterparam lv$&pi = $&val
  let s = s+1
end
let Ptstop[0] = Ptfirst[0] + 16*Ptper + 120e-12
reset
let tsp = Ptstop[0]
tran 2p $&tsp uic
let tcq = 0
let tcq10 = 0
let tcqbig = 0
let s = 1
while s < 16
  if Pcmeas[s] > 0
  let ed = s+1
  let tk = -1
  let tq = -1
  let tqb = -1
  let qv = -10
  meas tran tk when v(ck)=$&Pvh rise=$&ed
  meas tran tq when v(q)=$&Pvh cross=1 td=$&tk
  meas tran tqb when v(qb)=$&Pvh cross=1 td=$&tk
  let tr = tk + 115e-12
  meas tran qv find v(q) at=$&tr
  let want = 0
  if Pcdel[s] > 0
    let want = 1
  end
  let got = 0
  if qv > Pvh
    let got = 1
  end
  let tslow = tq
  if tqb > tq
    let tslow = tqb
  end
  let d = (tslow-tk)*1e12
  if (tk < 0) | (tq < tk) | (tqb < tk) | (got <> want) | (d > 115)
    echo "ERROR: phase C slot $&s: no clean decision (q $&qv V, clock to q $&d ps)"
    let Pnerr[0] = Pnerr[0]+1
  end
  let e1 = Pccode[s]
  let e2 = Pcdel[s]
  echo "code $&e1, $&e2 mV from the threshold: clock to q $&d ps"
  if d > tcq
    let tcq = d
  end
  if (abs(Pcdel[s]) < 20) & (d > tcq10)
    let tcq10 = d
  end
  if (abs(Pcdel[s]) > 20) & (d > tcqbig)
    let tcqbig = d
  end
  end
  let s = s+1
end
let te1 = -1
let te2 = -1
meas tran te1 when v(ck)=$&Pvh rise=13
meas tran te2 when v(ck)=$&Pvh rise=17
let isl = 0
let vrmax = 0
let vrmin = 0
meas tran isl integ i(vsl) from=$&te1 to=$&te2
meas tran vrmax max v(vref) from=$&te1 to=$&te2
meas tran vrmin min v(vref) from=$&te1 to=$&te2
let tca = te1-30e-12
let tcb = te1+30e-12
let qck = 0
meas tran qck integ i(vam) from=$&tca to=$&tcb
if (te1 < 0) | (te2 < te1) | (isl >= 0) | (qck <= 0)
  let Pnerr[0] = Pnerr[0]+1
end
let energy_fj = -isl*vdd_c/4*1e15
let vref_kick_mv = (vrmax-vrmin)*1000
let ck_cin_ff = qck/vdd_c*1e15
* ---- trim figures (thresholds are inp - vref in mV)
let t0 = Pthr[4]
let offset0_mv = (Pthr[2]+Pthr[4])/2
let hys = Pthr[2]-Pthr[4]
let hysteresis_mv = abs(hys)
let trim_pos_mv = Pthr[6]-t0
let trim_neg_mv = t0-Pthr[8]
let mpos = trim_pos_mv/31
let mneg = trim_neg_mv/31
let rmin = 100
let rmax = -100
let nst = 0
let ix = 0
while ix < 62
  if (Phave[ix] > 0) & (Phave[ix+1] > 0)
    let st = Ptc[ix+1]-Ptc[ix]
    let r = st/mpos
    if ix < 31
      let r = st/mneg
    end
    let cd = ix-31
    let cn = ix-30
    echo "step code $&cd to $&cn: $&st mV, $&r of the mean step"
    if r < rmin
      let rmin = r
    end
    if r > rmax
      let rmax = r
    end
    let nst = nst+1
  end
  let ix = ix+1
end
if nst < 6
  let Pnerr[0] = Pnerr[0]+1
end
* monotonic over every measured code, both signs
let ix = 0
let prev = -1e9
while ix < 63
  if Phave[ix] > 0
    if Ptc[ix] <= prev
      echo "ERROR: thresholds not monotonic at code index $&ix"
      let Pnerr[0] = Pnerr[0]+1
    end
    let prev = Ptc[ix]
  end
  let ix = ix+1
end
if Pnerr[0] > 0
  let ne = Pnerr[0]
  echo "sa_slicer: $&ne failed measures or checks; no figures"
  quit
end
let ratio = trim_pos_mv/trim_neg_mv
let thr_p31_mv = Pthr[6]
let thr_n31_mv = Pthr[8]
let step_min_ratio = rmin
let step_max_ratio = rmax
let tcq_ps = tcq
let tcq_10mv_ps = tcq10
let tcq_big_ps = tcqbig
let ix = 0
while ix < 63
  if Phave[ix] > 0
    let cd = ix-31
    let e1 = Ptc[ix]
    echo "threshold at code $&cd: $&e1 mV"
  end
  let ix = ix+1
end
echo "decision memory: after a 1 minus after a 0, code 0: $&hys mV"
echo "offset0_mv = $&offset0_mv"
echo "thr_p31_mv = $&thr_p31_mv"
echo "thr_n31_mv = $&thr_n31_mv"
echo "trim_pos_mv = $&trim_pos_mv"
echo "trim_neg_mv = $&trim_neg_mv"
echo "trim_sign_ratio = $&ratio"
echo "step_mean_pos_mv = $&mpos"
echo "step_mean_neg_mv = $&mneg"
echo "step_min_ratio = $&step_min_ratio"
echo "step_max_ratio = $&step_max_ratio"
echo "tcq_ps = $&tcq_ps"
echo "tcq_10mv_ps = $&tcq_10mv_ps"
echo "tcq_big_ps = $&tcq_big_ps"
echo "hysteresis_mv = $&hysteresis_mv"
echo "energy_fj = $&energy_fj"
echo "vref_kick_mv = $&vref_kick_mv"
echo "ck_cin_ff = $&ck_cin_ff"
.endc
.end
