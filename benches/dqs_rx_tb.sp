* dqs_rx_tb: DQS receiver with a POD-like differential 8 GHz strobe.
* Source (bench side, outside the IP, does not scale): per line the driver's pull-up/pull-down as a
* pulse source between 0 and vdd with 15 ps edges behind 40 ohm (the 40 ohm driver), the 60 ohm ODT
* to vdd and 2.5 pF to vss at the pad: DC levels 0.28 V and 0.70 V as a POD line, and a single pole of
* 24 ohm x 2.5 pF = 60 ps whose loss at 8 GHz is the long channel's 10 dB (the same source as
* benches/dqs_path_tb.sp); the pads start at their DC levels (.ic).
* Load: each output drives the first cell of its delay chain as in dqs_path (dly_cell w=8 c=8 k=2) and
* the dqs_xc pair between the two outputs, as in dqs_path.
* dqs_rx has its own supply vdut (bias and switching current).
* Figures: input crossing to strobe rising edge delay for each output, duty cycles, skew of the
* ck_f edge from its ideal place (one UI after ck_r), input swing while toggling, supply current (bias
* branch included) and energy per bit at 16 Gb/s.
* .tran uses uic (start from zero, no operating point).
vdd vdd 0 {vdd}
vdut vddd 0 {vdd}
vp ip 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
vn in 0 pulse({vdd} 0 100p 15p 15p 47.5p 125p)
rbt ip dqs_t 40
rat vdd dqs_t 60
cpt dqs_t 0 2.5p
rbc in dqs_c 40
rac vdd dqs_c 60
cpc dqs_c 0 2.5p
.ic v(dqs_t)={0.4*vdd} v(dqs_c)={vdd}
xdut dqs_t dqs_c ck_r ck_f vddd 0 dqs_rx
xlr1 ck_r lr1 0 vdd 0 dly_cell w=8 c=8 k=2
xlf1 ck_f lf1 0 vdd 0 dly_cell w=8 c=8 k=2
xxl ck_r ck_f vdd 0 dqs_xc
cwl1 lr1 0 {wire_ff*cap_scale*1f}
cwl2 lf1 0 {wire_ff*cap_scale*1f}
.tran 0.5p 1100p uic
.control
run
unlet tx ty tr1 tf1 tr0 tr2 tf0 tf2 vtmax vtmin idut
let vh = 0.5*v(vdd)[0]
meas tran tx when v(dqs_t)=v(dqs_c) rise=4
meas tran ty when v(dqs_c)=v(dqs_t) rise=4
meas tran tr1 when v(ck_r)=$&vh rise=1 td=$&tx
meas tran tf1 when v(ck_f)=$&vh rise=1 td=$&ty
meas tran tr0 when v(ck_r)=$&vh fall=1 td=$&tr1
meas tran tr2 when v(ck_r)=$&vh rise=1 td=$&tr0
meas tran tf0 when v(ck_f)=$&vh fall=1 td=$&tf1
meas tran tf2 when v(ck_f)=$&vh rise=1 td=$&tf0
meas tran vtmax max v(dqs_t) from=400p to=1100p
meas tran vtmin min v(dqs_t) from=400p to=1100p
meas tran idut avg i(vdut) from=$&tr1 to=$&tf2
let delay_r_ps = (tr1 - tx)*1e12
let delay_f_ps = (tf1 - ty)*1e12
let duty_r_pct = (tr0 - tr1)/(tr2 - tr1)*100
let duty_f_pct = (tf0 - tf1)/(tf2 - tf1)*100
let skew_ps = (tf1 - tr1)*1e12 - (ty - tx)*1e12
let input_pp_mv = (vtmax - vtmin)*1e3
let current_ua = -idut*1e6
let energy_fj_bit = -idut*v(vdd)[0]/16e9*1e15
echo "delay_r_ps = $&delay_r_ps"
echo "delay_f_ps = $&delay_f_ps"
echo "duty_r_pct = $&duty_r_pct"
echo "duty_f_pct = $&duty_f_pct"
echo "skew_ps = $&skew_ps"
let input_hi_mv = vtmax*1e3
let input_lo_mv = vtmin*1e3
echo "input_pp_mv = $&input_pp_mv"
echo "input_hi_mv = $&input_hi_mv"
echo "input_lo_mv = $&input_lo_mv"
echo "current_ua = $&current_ua"
echo "energy_fj_bit = $&energy_fj_bit"
.endc
.end
