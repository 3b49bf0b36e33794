ser8to1 bench: the whole TX serializer tree, PRBS7 at 16 Gb/s on dm, dpre and dpost
* The tree (spice/ser8to1.sp) with bench clocks and data from pulse/PWL sources behind kit
* BUFx4_ASAP7_75t_R cells, each output loaded by 18 pre-driver cursor inputs.
* Data: PRBS7 (x^7 + x^6 + 1, seed 0x7f, as benches/lanemeas.py prbs7 and the lane's DQ_SEED), 112 bits
*   = 14 words of 500 ps; bit n of the 16 Gb/s stream is d_(n mod 8) of word n div 8 (slot i = d_i).
*   Each d_i is a PWL with 12 ps straight edges centred on td + 500 ps * w (the form of lane.py's
*   pwl_text: word w is held from td + 500 w to td + 500 (w+1); word 0 from t = 0).
* Clocks: pulse sources with 10 ps ramps, 50 % duty (pulse width = half period - 10 ps), the true
*   phase starting to rise at t2, t4, t8 (the 50 % point 5 ps later), the complement half a period
*   later (the form of lane.py's clock sources), each behind its own BUFx4.
*   Phases (see the figures below): t2 = 0, t4 = t2 + 200 ps (mod 250), t8 = t4 - 5 ps (mod 125),
*   td = t2 + 120 ps. Checked windows are given in the report and the lane bench comment.
* Load on each of dpre, dm, dpost: 18 kit INVx1_ASAP7_75t_R inputs. Each predrv cursor input
*   (cells/predrv.sch, inverters IM, IR, IQ) is one inverter of nfin=3 PMOS + nfin=3 NMOS, which is
*   exactly the INVx1's devices; each INVx1 output carries one wire load (the predrv's internal net)
*   and each output net 18 wire loads (one route stub per pre-driver) besides the one in ser8to1.
* Figures (all from one run, printed at the end):
*   errors / bits       dm sampled at mid-UI against the pattern at the best latency, bits compared
*   pre_errors          dpre at UI j against dm at UI j+1 (dpre one UI earlier), over the same UIs
*   post_errors         dpost at UI j against dm at UI j-1
*   lat_ui              the dm UI (from the reference c8 rising edge, UI 0) holding pattern bit 0
*   lat_d0_ps           from a d-word change (source PWL edge centre) to the dm crossing that starts its d0 UI
*   tc8_dm_r/f_ps       mean delay from the c8 edge at the mux select pins (50 %) to dm crossing (rise/fall)
*   tck8_dm_ps          mean delay from the ck8 port edge (50 %, the tree's input) to the dm crossing,
*   tck8_dm_max_ps      and the worst (largest) one
*   skew_pre_ps / skew_post_ps  mean crossing delay of dpre / dpost minus that of dm (same edges)
*   skew_max_ps         largest |mean delay difference| between any two outputs, rise and fall apart
*   spread_ps           largest minus smallest crossing delay over every edge of all three outputs
*   off2_ps             d0 at the port minus the last c2 rising edge at the latch pins (window 0..250 ps);
*                       its edges are counted from 200 ps (d0) and 300 ps (c2), past the power-up glitches of uic
*   off4_ps             p04 change minus the last c4 rising edge at the pins (window 0..125 ps)
*   off8_ps             e change minus the last c8 rising edge at the pins (window 0..62.5 ps)
*   eh_margin_ps        c8 falling edge minus the eh (dpre's b input) crossing: the critical race
.include spice/ser8to1.sp
.param t2=0p t4=200p t8=70p td=120p
vdd vdd 0 {vdd}
vck2 ck2_src 0 pulse(0 {vdd} {t2} 10p 10p 240p 500p)
vck2b ck2b_src 0 pulse(0 {vdd} {t2+250p} 10p 10p 240p 500p)
vck4 ck4_src 0 pulse(0 {vdd} {t4} 10p 10p 115p 250p)
vck4b ck4b_src 0 pulse(0 {vdd} {t4+125p} 10p 10p 115p 250p)
vck8 ck8_src 0 pulse(0 {vdd} {t8} 10p 10p 52.5p 125p)
vck8b ck8b_src 0 pulse(0 {vdd} {t8+62.5p} 10p 10p 52.5p 125p)
xbck2 0 vdd ck2_src ck2 BUFx4_ASAP7_75t_R
xbck2b 0 vdd ck2b_src ck2b BUFx4_ASAP7_75t_R
xbck4 0 vdd ck4_src ck4 BUFx4_ASAP7_75t_R
xbck4b 0 vdd ck4b_src ck4b BUFx4_ASAP7_75t_R
xbck8 0 vdd ck8_src ck8 BUFx4_ASAP7_75t_R
xbck8b 0 vdd ck8b_src ck8b BUFx4_ASAP7_75t_R
vd0 d0_src 0 pwl(0 {0*vdd} {td+1494p} {0*vdd} {td+1506p} {1*vdd} {td+1994p} {1*vdd} {td+2006p} {0*vdd} {td+2494p} {0*vdd} {td+2506p} {1*vdd} {td+2994p} {1*vdd} {td+3006p} {0*vdd} {td+4494p} {0*vdd} {td+4506p} {1*vdd} {td+6494p} {1*vdd} {td+6506p} {0*vdd})
vd1 d1_src 0 pwl(0 {0*vdd} {td+1494p} {0*vdd} {td+1506p} {1*vdd} {td+1994p} {1*vdd} {td+2006p} {0*vdd} {td+2494p} {0*vdd} {td+2506p} {1*vdd} {td+3494p} {1*vdd} {td+3506p} {0*vdd} {td+4494p} {0*vdd} {td+4506p} {1*vdd} {td+5994p} {1*vdd} {td+6006p} {0*vdd} {td+6494p} {0*vdd} {td+6506p} {1*vdd})
vd2 d2_src 0 pwl(0 {0*vdd} {td+994p} {0*vdd} {td+1006p} {1*vdd} {td+3494p} {1*vdd} {td+3506p} {0*vdd} {td+3994p} {0*vdd} {td+4006p} {1*vdd} {td+4494p} {1*vdd} {td+4506p} {0*vdd} {td+6494p} {0*vdd} {td+6506p} {1*vdd})
vd3 d3_src 0 pwl(0 {0*vdd} {td+1494p} {0*vdd} {td+1506p} {1*vdd} {td+1994p} {1*vdd} {td+2006p} {0*vdd} {td+2994p} {0*vdd} {td+3006p} {1*vdd} {td+3494p} {1*vdd} {td+3506p} {0*vdd} {td+4494p} {0*vdd} {td+4506p} {1*vdd} {td+5494p} {1*vdd} {td+5506p} {0*vdd} {td+5994p} {0*vdd} {td+6006p} {1*vdd})
vd4 d4_src 0 pwl(0 {0*vdd} {td+494p} {0*vdd} {td+506p} {1*vdd} {td+1494p} {1*vdd} {td+1506p} {0*vdd} {td+1994p} {0*vdd} {td+2006p} {1*vdd} {td+3994p} {1*vdd} {td+4006p} {0*vdd} {td+4494p} {0*vdd} {td+4506p} {1*vdd} {td+5494p} {1*vdd} {td+5506p} {0*vdd})
vd5 d5_src 0 pwl(0 {0*vdd} {td+494p} {0*vdd} {td+506p} {1*vdd} {td+994p} {1*vdd} {td+1006p} {0*vdd} {td+1994p} {0*vdd} {td+2006p} {1*vdd} {td+2494p} {1*vdd} {td+2506p} {0*vdd} {td+2994p} {0*vdd} {td+3006p} {1*vdd} {td+4494p} {1*vdd} {td+4506p} {0*vdd} {td+4994p} {0*vdd} {td+5006p} {1*vdd} {td+6494p} {1*vdd} {td+6506p} {0*vdd})
vd6 d6_src 0 pwl(0 {1*vdd} {td+494p} {1*vdd} {td+506p} {0*vdd} {td+1494p} {0*vdd} {td+1506p} {1*vdd} {td+1994p} {1*vdd} {td+2006p} {0*vdd} {td+2494p} {0*vdd} {td+2506p} {1*vdd} {td+2994p} {1*vdd} {td+3006p} {0*vdd} {td+3494p} {0*vdd} {td+3506p} {1*vdd} {td+3994p} {1*vdd} {td+4006p} {0*vdd} {td+4494p} {0*vdd} {td+4506p} {1*vdd})
vd7 d7_src 0 pwl(0 {0*vdd} {td+2994p} {0*vdd} {td+3006p} {1*vdd} {td+3494p} {1*vdd} {td+3506p} {0*vdd} {td+5994p} {0*vdd} {td+6006p} {1*vdd})
xbd0 0 vdd d0_src d0 BUFx4_ASAP7_75t_R
xbd1 0 vdd d1_src d1 BUFx4_ASAP7_75t_R
xbd2 0 vdd d2_src d2 BUFx4_ASAP7_75t_R
xbd3 0 vdd d3_src d3 BUFx4_ASAP7_75t_R
xbd4 0 vdd d4_src d4 BUFx4_ASAP7_75t_R
xbd5 0 vdd d5_src d5 BUFx4_ASAP7_75t_R
xbd6 0 vdd d6_src d6 BUFx4_ASAP7_75t_R
xbd7 0 vdd d7_src d7 BUFx4_ASAP7_75t_R
xdut d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b dpre dm dpost vdd 0 ser8to1
* ---- load: 18 pre-driver cursor inputs (INVx1) and their wire on each output
xidpre0 0 vdd dpre ndpre0 INVx1_ASAP7_75t_R
xidpre1 0 vdd dpre ndpre1 INVx1_ASAP7_75t_R
xidpre2 0 vdd dpre ndpre2 INVx1_ASAP7_75t_R
xidpre3 0 vdd dpre ndpre3 INVx1_ASAP7_75t_R
xidpre4 0 vdd dpre ndpre4 INVx1_ASAP7_75t_R
xidpre5 0 vdd dpre ndpre5 INVx1_ASAP7_75t_R
xidpre6 0 vdd dpre ndpre6 INVx1_ASAP7_75t_R
xidpre7 0 vdd dpre ndpre7 INVx1_ASAP7_75t_R
xidpre8 0 vdd dpre ndpre8 INVx1_ASAP7_75t_R
xidpre9 0 vdd dpre ndpre9 INVx1_ASAP7_75t_R
xidpre10 0 vdd dpre ndpre10 INVx1_ASAP7_75t_R
xidpre11 0 vdd dpre ndpre11 INVx1_ASAP7_75t_R
xidpre12 0 vdd dpre ndpre12 INVx1_ASAP7_75t_R
xidpre13 0 vdd dpre ndpre13 INVx1_ASAP7_75t_R
xidpre14 0 vdd dpre ndpre14 INVx1_ASAP7_75t_R
xidpre15 0 vdd dpre ndpre15 INVx1_ASAP7_75t_R
xidpre16 0 vdd dpre ndpre16 INVx1_ASAP7_75t_R
xidpre17 0 vdd dpre ndpre17 INVx1_ASAP7_75t_R
crdpre0 dpre 0 {wire_ff*cap_scale*1f}
crdpre1 dpre 0 {wire_ff*cap_scale*1f}
crdpre2 dpre 0 {wire_ff*cap_scale*1f}
crdpre3 dpre 0 {wire_ff*cap_scale*1f}
crdpre4 dpre 0 {wire_ff*cap_scale*1f}
crdpre5 dpre 0 {wire_ff*cap_scale*1f}
crdpre6 dpre 0 {wire_ff*cap_scale*1f}
crdpre7 dpre 0 {wire_ff*cap_scale*1f}
crdpre8 dpre 0 {wire_ff*cap_scale*1f}
crdpre9 dpre 0 {wire_ff*cap_scale*1f}
crdpre10 dpre 0 {wire_ff*cap_scale*1f}
crdpre11 dpre 0 {wire_ff*cap_scale*1f}
crdpre12 dpre 0 {wire_ff*cap_scale*1f}
crdpre13 dpre 0 {wire_ff*cap_scale*1f}
crdpre14 dpre 0 {wire_ff*cap_scale*1f}
crdpre15 dpre 0 {wire_ff*cap_scale*1f}
crdpre16 dpre 0 {wire_ff*cap_scale*1f}
crdpre17 dpre 0 {wire_ff*cap_scale*1f}
cndpre0 ndpre0 0 {wire_ff*cap_scale*1f}
cndpre1 ndpre1 0 {wire_ff*cap_scale*1f}
cndpre2 ndpre2 0 {wire_ff*cap_scale*1f}
cndpre3 ndpre3 0 {wire_ff*cap_scale*1f}
cndpre4 ndpre4 0 {wire_ff*cap_scale*1f}
cndpre5 ndpre5 0 {wire_ff*cap_scale*1f}
cndpre6 ndpre6 0 {wire_ff*cap_scale*1f}
cndpre7 ndpre7 0 {wire_ff*cap_scale*1f}
cndpre8 ndpre8 0 {wire_ff*cap_scale*1f}
cndpre9 ndpre9 0 {wire_ff*cap_scale*1f}
cndpre10 ndpre10 0 {wire_ff*cap_scale*1f}
cndpre11 ndpre11 0 {wire_ff*cap_scale*1f}
cndpre12 ndpre12 0 {wire_ff*cap_scale*1f}
cndpre13 ndpre13 0 {wire_ff*cap_scale*1f}
cndpre14 ndpre14 0 {wire_ff*cap_scale*1f}
cndpre15 ndpre15 0 {wire_ff*cap_scale*1f}
cndpre16 ndpre16 0 {wire_ff*cap_scale*1f}
cndpre17 ndpre17 0 {wire_ff*cap_scale*1f}
xidm0 0 vdd dm ndm0 INVx1_ASAP7_75t_R
xidm1 0 vdd dm ndm1 INVx1_ASAP7_75t_R
xidm2 0 vdd dm ndm2 INVx1_ASAP7_75t_R
xidm3 0 vdd dm ndm3 INVx1_ASAP7_75t_R
xidm4 0 vdd dm ndm4 INVx1_ASAP7_75t_R
xidm5 0 vdd dm ndm5 INVx1_ASAP7_75t_R
xidm6 0 vdd dm ndm6 INVx1_ASAP7_75t_R
xidm7 0 vdd dm ndm7 INVx1_ASAP7_75t_R
xidm8 0 vdd dm ndm8 INVx1_ASAP7_75t_R
xidm9 0 vdd dm ndm9 INVx1_ASAP7_75t_R
xidm10 0 vdd dm ndm10 INVx1_ASAP7_75t_R
xidm11 0 vdd dm ndm11 INVx1_ASAP7_75t_R
xidm12 0 vdd dm ndm12 INVx1_ASAP7_75t_R
xidm13 0 vdd dm ndm13 INVx1_ASAP7_75t_R
xidm14 0 vdd dm ndm14 INVx1_ASAP7_75t_R
xidm15 0 vdd dm ndm15 INVx1_ASAP7_75t_R
xidm16 0 vdd dm ndm16 INVx1_ASAP7_75t_R
xidm17 0 vdd dm ndm17 INVx1_ASAP7_75t_R
crdm0 dm 0 {wire_ff*cap_scale*1f}
crdm1 dm 0 {wire_ff*cap_scale*1f}
crdm2 dm 0 {wire_ff*cap_scale*1f}
crdm3 dm 0 {wire_ff*cap_scale*1f}
crdm4 dm 0 {wire_ff*cap_scale*1f}
crdm5 dm 0 {wire_ff*cap_scale*1f}
crdm6 dm 0 {wire_ff*cap_scale*1f}
crdm7 dm 0 {wire_ff*cap_scale*1f}
crdm8 dm 0 {wire_ff*cap_scale*1f}
crdm9 dm 0 {wire_ff*cap_scale*1f}
crdm10 dm 0 {wire_ff*cap_scale*1f}
crdm11 dm 0 {wire_ff*cap_scale*1f}
crdm12 dm 0 {wire_ff*cap_scale*1f}
crdm13 dm 0 {wire_ff*cap_scale*1f}
crdm14 dm 0 {wire_ff*cap_scale*1f}
crdm15 dm 0 {wire_ff*cap_scale*1f}
crdm16 dm 0 {wire_ff*cap_scale*1f}
crdm17 dm 0 {wire_ff*cap_scale*1f}
cndm0 ndm0 0 {wire_ff*cap_scale*1f}
cndm1 ndm1 0 {wire_ff*cap_scale*1f}
cndm2 ndm2 0 {wire_ff*cap_scale*1f}
cndm3 ndm3 0 {wire_ff*cap_scale*1f}
cndm4 ndm4 0 {wire_ff*cap_scale*1f}
cndm5 ndm5 0 {wire_ff*cap_scale*1f}
cndm6 ndm6 0 {wire_ff*cap_scale*1f}
cndm7 ndm7 0 {wire_ff*cap_scale*1f}
cndm8 ndm8 0 {wire_ff*cap_scale*1f}
cndm9 ndm9 0 {wire_ff*cap_scale*1f}
cndm10 ndm10 0 {wire_ff*cap_scale*1f}
cndm11 ndm11 0 {wire_ff*cap_scale*1f}
cndm12 ndm12 0 {wire_ff*cap_scale*1f}
cndm13 ndm13 0 {wire_ff*cap_scale*1f}
cndm14 ndm14 0 {wire_ff*cap_scale*1f}
cndm15 ndm15 0 {wire_ff*cap_scale*1f}
cndm16 ndm16 0 {wire_ff*cap_scale*1f}
cndm17 ndm17 0 {wire_ff*cap_scale*1f}
xidpost0 0 vdd dpost ndpost0 INVx1_ASAP7_75t_R
xidpost1 0 vdd dpost ndpost1 INVx1_ASAP7_75t_R
xidpost2 0 vdd dpost ndpost2 INVx1_ASAP7_75t_R
xidpost3 0 vdd dpost ndpost3 INVx1_ASAP7_75t_R
xidpost4 0 vdd dpost ndpost4 INVx1_ASAP7_75t_R
xidpost5 0 vdd dpost ndpost5 INVx1_ASAP7_75t_R
xidpost6 0 vdd dpost ndpost6 INVx1_ASAP7_75t_R
xidpost7 0 vdd dpost ndpost7 INVx1_ASAP7_75t_R
xidpost8 0 vdd dpost ndpost8 INVx1_ASAP7_75t_R
xidpost9 0 vdd dpost ndpost9 INVx1_ASAP7_75t_R
xidpost10 0 vdd dpost ndpost10 INVx1_ASAP7_75t_R
xidpost11 0 vdd dpost ndpost11 INVx1_ASAP7_75t_R
xidpost12 0 vdd dpost ndpost12 INVx1_ASAP7_75t_R
xidpost13 0 vdd dpost ndpost13 INVx1_ASAP7_75t_R
xidpost14 0 vdd dpost ndpost14 INVx1_ASAP7_75t_R
xidpost15 0 vdd dpost ndpost15 INVx1_ASAP7_75t_R
xidpost16 0 vdd dpost ndpost16 INVx1_ASAP7_75t_R
xidpost17 0 vdd dpost ndpost17 INVx1_ASAP7_75t_R
crdpost0 dpost 0 {wire_ff*cap_scale*1f}
crdpost1 dpost 0 {wire_ff*cap_scale*1f}
crdpost2 dpost 0 {wire_ff*cap_scale*1f}
crdpost3 dpost 0 {wire_ff*cap_scale*1f}
crdpost4 dpost 0 {wire_ff*cap_scale*1f}
crdpost5 dpost 0 {wire_ff*cap_scale*1f}
crdpost6 dpost 0 {wire_ff*cap_scale*1f}
crdpost7 dpost 0 {wire_ff*cap_scale*1f}
crdpost8 dpost 0 {wire_ff*cap_scale*1f}
crdpost9 dpost 0 {wire_ff*cap_scale*1f}
crdpost10 dpost 0 {wire_ff*cap_scale*1f}
crdpost11 dpost 0 {wire_ff*cap_scale*1f}
crdpost12 dpost 0 {wire_ff*cap_scale*1f}
crdpost13 dpost 0 {wire_ff*cap_scale*1f}
crdpost14 dpost 0 {wire_ff*cap_scale*1f}
crdpost15 dpost 0 {wire_ff*cap_scale*1f}
crdpost16 dpost 0 {wire_ff*cap_scale*1f}
crdpost17 dpost 0 {wire_ff*cap_scale*1f}
cndpost0 ndpost0 0 {wire_ff*cap_scale*1f}
cndpost1 ndpost1 0 {wire_ff*cap_scale*1f}
cndpost2 ndpost2 0 {wire_ff*cap_scale*1f}
cndpost3 ndpost3 0 {wire_ff*cap_scale*1f}
cndpost4 ndpost4 0 {wire_ff*cap_scale*1f}
cndpost5 ndpost5 0 {wire_ff*cap_scale*1f}
cndpost6 ndpost6 0 {wire_ff*cap_scale*1f}
cndpost7 ndpost7 0 {wire_ff*cap_scale*1f}
cndpost8 ndpost8 0 {wire_ff*cap_scale*1f}
cndpost9 ndpost9 0 {wire_ff*cap_scale*1f}
cndpost10 ndpost10 0 {wire_ff*cap_scale*1f}
cndpost11 ndpost11 0 {wire_ff*cap_scale*1f}
cndpost12 ndpost12 0 {wire_ff*cap_scale*1f}
cndpost13 ndpost13 0 {wire_ff*cap_scale*1f}
cndpost14 ndpost14 0 {wire_ff*cap_scale*1f}
cndpost15 ndpost15 0 {wire_ff*cap_scale*1f}
cndpost16 ndpost16 0 {wire_ff*cap_scale*1f}
cndpost17 ndpost17 0 {wire_ff*cap_scale*1f}
.option method=gear maxord=2 abstol=1e-11
.tran 0.5p 7.6n 0 1p uic
.control
save v(vdd) v(dm) v(dpre) v(dpost) v(ck8) v(ck8_src) v(d0) v(d0_src) v(xdut.c8) v(xdut.c2) v(xdut.c4) v(xdut.e) v(xdut.p04) v(xdut.eh)
run
let vh = 0.5*v(vdd)[0]
let ui = 62.5e-12
let tend = time[length(time)-1]
compose pat values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1
let nbits = length(pat)
let nbm1 = nbits - 1
* reference edges: c8 at the mux select pins, ck8 at the tree's port, ck8 at the source
meas tran tr8 when v(xdut.c8)=$&vh rise=3
meas tran tf8 when v(xdut.c8)=$&vh fall=3
meas tran tr8p when v(ck8)=$&vh rise=3
meas tran tf8p when v(ck8)=$&vh fall=3
meas tran tr8s when v(ck8_src)=$&vh rise=3
meas tran tf8s when v(ck8_src)=$&vh fall=3
* sampling phase on dm from one crossing
meas tran tx1 when v(dm)=$&vh cross=1 from=2.5n
let tdm0 = tx1 - tr8 - ui*floor((tx1 - tr8)/ui)
* mid-UI samples of the three outputs; UI j starts at the c8 edge tr8 + j*ui (even j rising)
let nj = floor((tend - tr8 - tdm0 - ui)/ui)
let jv = vector(nj)
let sdm = 0*jv
let spre = 0*jv
let spost = 0*jv
let j = 0
while j lt nj
  let tsm = tr8 + j*ui + tdm0 + ui/2
  meas tran va find v(dm) at=$&tsm
  meas tran vb find v(dpre) at=$&tsm
  meas tran vc find v(dpost) at=$&tsm
  let sdm = sdm + (jv eq j)*(va gt vh)
  let spre = spre + (jv eq j)*(vb gt vh)
  let spost = spost + (jv eq j)*(vc gt vh)
  let j = j + 1
end
* latency search: dm UI j holds pattern bit j - m; words 0 and 1 (pipeline flush) are not compared
let best = 100000
let bestm = 0
let bestnb = 0
let m = -8
while m lt 40
  let e = 0
  let nb = 0
  let j = 0
  while j lt nj
    let n = j - m
    if (n ge 16) & (n lt nbits)
      if sdm[j] ne pat[n]
        let e = e + 1
      end
      let nb = nb + 1
    end
    let j = j + 1
  end
  if (nb ge 64) & (e lt best)
    let best = e
    let bestm = m
    let bestnb = nb
  end
  let m = m + 1
end
let errors = best
let bits = bestnb
let lat_ui = bestm
* dpre one UI earlier (bit n+1 at UI j), dpost one UI later (bit n-1), over the same UIs
let pre_errors = 0
let post_errors = 0
let j = 0
while j lt nj
  let n = j - bestm
  let np1 = n + 1
  let nm1 = n - 1
  if (n ge 16) & (n lt nbm1)
    if spre[j] ne pat[np1]
      let pre_errors = pre_errors + 1
    end
    if spost[j] ne pat[nm1]
      let post_errors = post_errors + 1
    end
  end
  let j = j + 1
end
* crossing delays from the launching c8 edge (pins) at every transition of each output
let sr = vector(3)*0
let nr = vector(3)*0
let sf = vector(3)*0
let nf = vector(3)*0
let dmax = -1
let dmin = 1
let dmmax = -1
let k = 0
while k lt 3
  if k eq 0
    let sv = spre
  end
  if k eq 1
    let sv = sdm
  end
  if k eq 2
    let sv = spost
  end
  let j = 1
  while j lt nj
    let n = j - bestm
    let jm1 = j - 1
    if (n ge 16) & (n lt nbm1) & (sv[j] ne sv[jm1])
      let par = j - 2*floor(j/2)
      let te = tr8 + (j/2)*125e-12
      if par eq 1
        let te = tf8 + ((j-1)/2)*125e-12
      end
      let w0 = te - 5e-12
      let w1 = te + 55e-12
      if k eq 0
        meas tran tx when v(dpre)=$&vh cross=1 from=$&w0 to=$&w1
      end
      if k eq 1
        meas tran tx when v(dm)=$&vh cross=1 from=$&w0 to=$&w1
      end
      if k eq 2
        meas tran tx when v(dpost)=$&vh cross=1 from=$&w0 to=$&w1
      end
      let dl = tx - te
      let msk = (vector(3) eq k)
      if sv[j] gt 0.5
        let sr = sr + msk*dl
        let nr = nr + msk
      else
        let sf = sf + msk*dl
        let nf = nf + msk
      end
      if dl gt dmax
        let dmax = dl
      end
      if dl lt dmin
        let dmin = dl
      end
      if (k eq 1) & (dl gt dmmax)
        let dmmax = dl
      end
    end
    let j = j + 1
  end
  let k = k + 1
end
let mr = sr/nr
let mf = sf/nf
let tc8_pre_r_ps = mr[0]*1e12
let tc8_pre_f_ps = mf[0]*1e12
let tc8_dm_r_ps = mr[1]*1e12
let tc8_dm_f_ps = mf[1]*1e12
let tc8_post_r_ps = mr[2]*1e12
let tc8_post_f_ps = mf[2]*1e12
let mall = (sr + sf)/(nr + nf)
let skew_pre_ps = (mall[0] - mall[1])*1e12
let skew_post_ps = (mall[2] - mall[1])*1e12
let skr = vecmax(mr) - vecmin(mr)
let skf = vecmax(mf) - vecmin(mf)
let skew_max_ps = 1e12*skr
if skf gt skr
  let skew_max_ps = 1e12*skf
end
let spread_ps = (dmax - dmin)*1e12
* from the ck8 port: the c8 pin edge minus the port edge (rise and fall apart)
let bufr = tr8 - tr8p
let buff = tf8 - tf8p
let tck8_dm_ps = 1e12*(nr[1]*(mr[1] + bufr) + nf[1]*(mf[1] + buff))/(nr[1] + nf[1])
let bufm = bufr
if buff gt bufr
  let bufm = buff
end
let tck8_dm_max_ps = 1e12*(dmmax + bufm)
* latency: d0 of word w leaves dm at UI j = 8w + lat_ui; its launching c8 edge and the source edge
let par = bestm - 2*floor(bestm/2)
let tel = tr8 + (bestm/2)*125e-12
let tsl = tr8s + (bestm/2)*125e-12
let d0_edge_rise = 1
if par eq 1
  let tel = tf8 + ((bestm-1)/2)*125e-12
  let tsl = tf8s + ((bestm-1)/2)*125e-12
  let d0_edge_rise = 0
end
* the source PWL edge centre of word 0 is at td (the first d0 edge is word 3's, at td + 1500 ps)
meas tran tdsrc when v(d0_src)=$&vh cross=1
let tdw0 = tdsrc - 1500e-12
let lat_d0_ps = 1e12*(tel + mr[1]*(1 - par) + mf[1]*par - tdw0)
let d0_launch_src_ps = 1e12*(tsl - tdw0)
* timing inside the tree (phase windows)
meas tran tdd when v(d0)=$&vh cross=1 td=200p
meas tran tr2 when v(xdut.c2)=$&vh rise=1 td=300p
let off2_ps = 1e12*(tdd - tr2 - 500e-12*floor((tdd - tr2)/500e-12))
meas tran tr4 when v(xdut.c4)=$&vh rise=2
meas tran tpa when v(xdut.p04)=$&vh cross=1 from=2n
meas tran tpb when v(xdut.p04)=$&vh cross=2 from=2n
let off4a_ps = 1e12*(tpa - tr4 - 250e-12*floor((tpa - tr4)/250e-12))
let off4b_ps = 1e12*(tpb - tr4 - 250e-12*floor((tpb - tr4)/250e-12))
meas tran tea when v(xdut.e)=$&vh cross=1 from=2n
meas tran teb when v(xdut.e)=$&vh cross=2 from=2n
let off8a_ps = 1e12*(tea - tr8 - 125e-12*floor((tea - tr8)/125e-12))
let off8b_ps = 1e12*(teb - tr8 - 125e-12*floor((teb - tr8)/125e-12))
meas tran teh when v(xdut.eh)=$&vh cross=1 from=2n
let eh_margin_ps = 1e12*(tf8 + 125e-12*ceil((teh - tf8)/125e-12) - teh)
echo "errors = $&errors"
echo "bits = $&bits"
echo "pre_errors = $&pre_errors"
echo "post_errors = $&post_errors"
echo "lat_ui = $&lat_ui"
echo "lat_d0_ps = $&lat_d0_ps"
echo "d0_edge_rise = $&d0_edge_rise"
echo "d0_launch_src_ps = $&d0_launch_src_ps"
echo "tc8_dm_r_ps = $&tc8_dm_r_ps"
echo "tc8_dm_f_ps = $&tc8_dm_f_ps"
echo "tc8_pre_r_ps = $&tc8_pre_r_ps"
echo "tc8_pre_f_ps = $&tc8_pre_f_ps"
echo "tc8_post_r_ps = $&tc8_post_r_ps"
echo "tc8_post_f_ps = $&tc8_post_f_ps"
echo "tck8_dm_ps = $&tck8_dm_ps"
echo "tck8_dm_max_ps = $&tck8_dm_max_ps"
echo "skew_pre_ps = $&skew_pre_ps"
echo "skew_post_ps = $&skew_post_ps"
echo "skew_max_ps = $&skew_max_ps"
echo "spread_ps = $&spread_ps"
echo "off2_ps = $&off2_ps"
echo "off4a_ps = $&off4a_ps"
echo "off4b_ps = $&off4b_ps"
echo "off8a_ps = $&off8a_ps"
echo "off8b_ps = $&off8b_ps"
echo "eh_margin_ps = $&eh_margin_ps"
.endc
.end
