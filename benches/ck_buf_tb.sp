ck_buf bench: the ck8 clock buffer (mo=3) at 8 GHz and the ck2 buffer (mo=4) at 2 GHz at their ser8to1 loads
* Each buffer under test (xdut8, xdut2) is the ck_buf of the true clock phase of its ser8to1 stage (xbc8, xbc2 in
* spice/ser8to1.sp), on its own supply (vdd8, vdd2) so that its energy is measured alone. Its input a comes from
* a pulse source (10 ps ramps, 50 % duty) behind a kit BUFx4_ASAP7_75t_R. The complement phase is built the
* same way (source half a period later, BUFx4, ck_buf of the same size, on vdd), so every latch and mux of
* the stage is clocked as in the tree.
* Load of c8 (the ck8 phase): stage 3 of ser8to1 as it is there: six ser_latch (ck pins of eh, el2, ol2 and ckb
*   pins of el, ol, ol3 on c8), three ser_mux2 mo=4 (s pins on c8), and the tree's wire load on c8. The stage
*   input e is tied high (TIEHIx1) and o low (TIELOx1): the latches hold, and every mux output toggles at the
*   clock rate (a and b differ), the stage's heaviest activity. Each mux output carries its real load, 18
*   pre-driver cursor inputs as in benches/ser8to1_tb.sp (18 INVx1_ASAP7_75t_R, the predrv input inverter's
*   3 + 3 fins, one wire load on each INVx1 output) and 18 route-stub wire loads besides the tree's own.
* Load of c2 (the ck2 phase): stage 1 of ser8to1: eight ser_latch (ck pins of l0 l2 l1 l3, ckb pins of l4 l6
*   l5 l7), four ser_mux2 mo=1 (s pins), and the wire on c2. The b-input data d0 d2 d1 d3 are tied low and the
*   a-input data d4 d6 d5 d7 high (one tie cell each), so the four mux outputs toggle at 2 GHz. Each mux output
*   drives its ser8to1 load, one stage-2 ser_latch d input (held opaque: ck pin tied low, ckb pin high).
* Every net made here carries the wire load {wire_ff*cap_scale*1f}.
* Figures (ps unless named otherwise), ck8 buffer then ck2 buffer (prefix ck2_), each the mean over the cycles
* from 0.5 ns (15 cycles of ck8, 4 of ck2):
*   tpd_r / tpd_f     a -> y delay, 50 % to 50 %, rising and falling
*   tr_y / tf_y       20-80 % rise and fall time at y (the ser_latch / ser_mux2 clock pins)
*   duty_y_pct        high time of y at 50 % over the period, in %
*   e_cyc_fj          energy per clock cycle from the buffer's own supply, fJ
*   tr_a / tf_a       20-80 % edges at a (the BUFx4 output, for reference)
*   duty_a_pct        duty cycle at a (the source is 50 %; the BUFx4's unequal rise and fall delays move it)
*   dm_swing_v        swing of the stage-3 mux output dm over the window (ck2_p04_swing_v: p04), which shows
*                     that the load muxes toggle as intended
.param t8=50p t2=0p
vdd vdd 0 {vdd}
* own supplies of the two buffers under test
vdd8 vdd8 0 {vdd}
vdd2 vdd2 0 {vdd}
* ---- ck8: sources, kit buffers, the buffer under test and the complement buffer
vck8 ck8_src 0 pulse(0 {vdd} {t8} 10p 10p 52.5p 125p)
vck8b ck8b_src 0 pulse(0 {vdd} {t8+62.5p} 10p 10p 52.5p 125p)
xbck8 0 vdd ck8_src ck8 BUFx4_ASAP7_75t_R
xbck8b 0 vdd ck8b_src ck8b BUFx4_ASAP7_75t_R
xdut8 ck8 c8 vdd8 0 ck_buf mo=3
xbc8b ck8b c8b vdd 0 ck_buf mo=3
* stage 3 of ser8to1 (names as there)
xte 0 vdd e TIEHIx1_ASAP7_75t_R
xto 0 vdd o TIELOx1_ASAP7_75t_R
xeh  e   c8  c8b eh  vdd 0 ser_latch
xel  e   c8b c8  el  vdd 0 ser_latch
xel2 el  c8  c8b el2 vdd 0 ser_latch
xol  o   c8b c8  ol  vdd 0 ser_latch
xol2 ol  c8  c8b ol2 vdd 0 ser_latch
xol3 ol2 c8b c8  ol3 vdd 0 ser_latch
xmpre  ol  eh  c8 c8b dpre  vdd 0 ser_mux2 mo=4
xmm    el  ol2 c8 c8b dm    vdd 0 ser_mux2 mo=4
xmpost ol3 el2 c8 c8b dpost vdd 0 ser_mux2 mo=4
* 18 pre-driver cursor inputs on dpre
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
* 18 pre-driver cursor inputs on dm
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
* 18 pre-driver cursor inputs on dpost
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
* ---- ck2: sources, kit buffers, the buffer under test and the complement buffer
vck2 ck2_src 0 pulse(0 {vdd} {t2} 10p 10p 240p 500p)
vck2b ck2b_src 0 pulse(0 {vdd} {t2+250p} 10p 10p 240p 500p)
xbck2 0 vdd ck2_src ck2 BUFx4_ASAP7_75t_R
xbck2b 0 vdd ck2b_src ck2b BUFx4_ASAP7_75t_R
xdut2 ck2 c2 vdd2 0 ck_buf mo=4
xbc2b ck2b c2b vdd 0 ck_buf mo=4
* stage 1 of ser8to1 (names as there); b-input data low, a-input data high
xt0 0 vdd d0 TIELOx1_ASAP7_75t_R
xt2 0 vdd d2 TIELOx1_ASAP7_75t_R
xt1 0 vdd d1 TIELOx1_ASAP7_75t_R
xt3 0 vdd d3 TIELOx1_ASAP7_75t_R
xt4 0 vdd d4 TIEHIx1_ASAP7_75t_R
xt6 0 vdd d6 TIEHIx1_ASAP7_75t_R
xt5 0 vdd d5 TIEHIx1_ASAP7_75t_R
xt7 0 vdd d7 TIEHIx1_ASAP7_75t_R
xl0 d0 c2  c2b q0 vdd 0 ser_latch
xl4 d4 c2b c2  q4 vdd 0 ser_latch
xl2 d2 c2  c2b q2 vdd 0 ser_latch
xl6 d6 c2b c2  q6 vdd 0 ser_latch
xl1 d1 c2  c2b q1 vdd 0 ser_latch
xl5 d5 c2b c2  q5 vdd 0 ser_latch
xl3 d3 c2  c2b q3 vdd 0 ser_latch
xl7 d7 c2b c2  q7 vdd 0 ser_latch
xm04 q4 q0 c2 c2b p04 vdd 0 ser_mux2 mo=1
xm26 q6 q2 c2 c2b p26 vdd 0 ser_mux2 mo=1
xm15 q5 q1 c2 c2b p15 vdd 0 ser_mux2 mo=1
xm37 q7 q3 c2 c2b p37 vdd 0 ser_mux2 mo=1
* their load: the stage-2 latch d inputs, held opaque by tie cells on their clock pins
xtcl 0 vdd ckl TIELOx1_ASAP7_75t_R
xtch 0 vdd ckh TIEHIx1_ASAP7_75t_R
xr04 p04 ckl ckh r04 vdd 0 ser_latch
xr26 p26 ckl ckh r26 vdd 0 ser_latch
xr15 p15 ckl ckh r15 vdd 0 ser_latch
xr37 p37 ckl ckh r37 vdd 0 ser_latch
* ---- wire load on every net made here
cwck8 ck8 0 {wire_ff*cap_scale*1f}
cwck8b ck8b 0 {wire_ff*cap_scale*1f}
cwc8 c8 0 {wire_ff*cap_scale*1f}
cwc8b c8b 0 {wire_ff*cap_scale*1f}
cwe e 0 {wire_ff*cap_scale*1f}
cwo o 0 {wire_ff*cap_scale*1f}
cweh eh 0 {wire_ff*cap_scale*1f}
cwel el 0 {wire_ff*cap_scale*1f}
cwel2 el2 0 {wire_ff*cap_scale*1f}
cwol ol 0 {wire_ff*cap_scale*1f}
cwol2 ol2 0 {wire_ff*cap_scale*1f}
cwol3 ol3 0 {wire_ff*cap_scale*1f}
cwdpre dpre 0 {wire_ff*cap_scale*1f}
cwdm dm 0 {wire_ff*cap_scale*1f}
cwdpost dpost 0 {wire_ff*cap_scale*1f}
cwck2 ck2 0 {wire_ff*cap_scale*1f}
cwck2b ck2b 0 {wire_ff*cap_scale*1f}
cwc2 c2 0 {wire_ff*cap_scale*1f}
cwc2b c2b 0 {wire_ff*cap_scale*1f}
cwd0 d0 0 {wire_ff*cap_scale*1f}
cwd1 d1 0 {wire_ff*cap_scale*1f}
cwd2 d2 0 {wire_ff*cap_scale*1f}
cwd3 d3 0 {wire_ff*cap_scale*1f}
cwd4 d4 0 {wire_ff*cap_scale*1f}
cwd5 d5 0 {wire_ff*cap_scale*1f}
cwd6 d6 0 {wire_ff*cap_scale*1f}
cwd7 d7 0 {wire_ff*cap_scale*1f}
cwq0 q0 0 {wire_ff*cap_scale*1f}
cwq1 q1 0 {wire_ff*cap_scale*1f}
cwq2 q2 0 {wire_ff*cap_scale*1f}
cwq3 q3 0 {wire_ff*cap_scale*1f}
cwq4 q4 0 {wire_ff*cap_scale*1f}
cwq5 q5 0 {wire_ff*cap_scale*1f}
cwq6 q6 0 {wire_ff*cap_scale*1f}
cwq7 q7 0 {wire_ff*cap_scale*1f}
cwp04 p04 0 {wire_ff*cap_scale*1f}
cwp26 p26 0 {wire_ff*cap_scale*1f}
cwp15 p15 0 {wire_ff*cap_scale*1f}
cwp37 p37 0 {wire_ff*cap_scale*1f}
cwr04 r04 0 {wire_ff*cap_scale*1f}
cwr26 r26 0 {wire_ff*cap_scale*1f}
cwr15 r15 0 {wire_ff*cap_scale*1f}
cwr37 r37 0 {wire_ff*cap_scale*1f}
cwckl ckl 0 {wire_ff*cap_scale*1f}
cwckh ckh 0 {wire_ff*cap_scale*1f}
.option method=gear maxord=2
.tran 0.5p 2.6n 0 1p uic
.control
save v(vdd) v(ck8) v(c8) v(ck2) v(c2) v(dm) v(p04) i(vdd8) i(vdd2)
run
meas tran vddv find v(vdd) at=1n
let vh = 0.5*vddv
let v20 = 0.2*vddv
let v80 = 0.8*vddv
* k = 0: ck8 buffer (a = ck8, y = c8), k = 1: ck2 buffer (a = ck2, y = c2)
let k = 0
while k lt 2
  if k eq 0
    let per = 125e-12
    let ncyc = 15
  else
    let per = 500e-12
    let ncyc = 4
  end
  let sdr = 0
  let sdf = 0
  let srt = 0
  let stf = 0
  let sta = 0
  let stfa = 0
  let shi = 0
  let sha = 0
  let c = 0
  while c lt ncyc
    let t0 = 0.5e-9 + c*per
    if k eq 0
      meas tran tar when v(ck8)=$&vh rise=1 from=$&t0
      meas tran tyr when v(c8)=$&vh rise=1 from=$&tar
      meas tran taf when v(ck8)=$&vh fall=1 from=$&tar
      meas tran tyf when v(c8)=$&vh fall=1 from=$&taf
      let ty0 = tar - per/8
      meas tran ty20 when v(c8)=$&v20 rise=1 from=$&ty0
      meas tran ty80 when v(c8)=$&v80 rise=1 from=$&ty20
      let ty0 = taf - per/8
      meas tran tyf80 when v(c8)=$&v80 fall=1 from=$&ty0
      meas tran tyf20 when v(c8)=$&v20 fall=1 from=$&tyf80
      let ta0 = tar - per/4
      meas tran ta20 when v(ck8)=$&v20 rise=1 from=$&ta0
      meas tran ta80 when v(ck8)=$&v80 rise=1 from=$&ta20
      let ta0 = taf - per/4
      meas tran taf80 when v(ck8)=$&v80 fall=1 from=$&ta0
      meas tran taf20 when v(ck8)=$&v20 fall=1 from=$&taf80
    else
      meas tran tar when v(ck2)=$&vh rise=1 from=$&t0
      meas tran tyr when v(c2)=$&vh rise=1 from=$&tar
      meas tran taf when v(ck2)=$&vh fall=1 from=$&tar
      meas tran tyf when v(c2)=$&vh fall=1 from=$&taf
      let ty0 = tar - per/8
      meas tran ty20 when v(c2)=$&v20 rise=1 from=$&ty0
      meas tran ty80 when v(c2)=$&v80 rise=1 from=$&ty20
      let ty0 = taf - per/8
      meas tran tyf80 when v(c2)=$&v80 fall=1 from=$&ty0
      meas tran tyf20 when v(c2)=$&v20 fall=1 from=$&tyf80
      let ta0 = tar - per/4
      meas tran ta20 when v(ck2)=$&v20 rise=1 from=$&ta0
      meas tran ta80 when v(ck2)=$&v80 rise=1 from=$&ta20
      let ta0 = taf - per/4
      meas tran taf80 when v(ck2)=$&v80 fall=1 from=$&ta0
      meas tran taf20 when v(ck2)=$&v20 fall=1 from=$&taf80
    end
    let sdr = sdr + tyr - tar
    let sdf = sdf + tyf - taf
    let srt = srt + ty80 - ty20
    let stf = stf + tyf20 - tyf80
    let sta = sta + ta80 - ta20
    let stfa = stfa + taf20 - taf80
    let shi = shi + tyf - tyr
    let sha = sha + taf - tar
    let c = c + 1
  end
  let te0 = 0.5e-9
  let te1 = 0.5e-9 + ncyc*per
  if k eq 0
    meas tran qsup integ i(vdd8) from=$&te0 to=$&te1
    meas tran vlmax max v(dm) from=$&te0 to=$&te1
    meas tran vlmin min v(dm) from=$&te0 to=$&te1
  else
    meas tran qsup integ i(vdd2) from=$&te0 to=$&te1
    meas tran vlmax max v(p04) from=$&te0 to=$&te1
    meas tran vlmin min v(p04) from=$&te0 to=$&te1
  end
  let load_swing_v = vlmax - vlmin
  let tpd_r = 1e12*sdr/ncyc
  let tpd_f = 1e12*sdf/ncyc
  let tr_y = 1e12*srt/ncyc
  let tf_y = 1e12*stf/ncyc
  let tr_a = 1e12*sta/ncyc
  let tf_a = 1e12*stfa/ncyc
  let duty_y_pct = 100*shi/(ncyc*per)
  let duty_a_pct = 100*sha/(ncyc*per)
  let e_cyc_fj = -1e15*vddv*qsup/ncyc
  if k eq 0
    echo "tpd_r = $&tpd_r"
    echo "tpd_f = $&tpd_f"
    echo "tr_y = $&tr_y"
    echo "tf_y = $&tf_y"
    echo "duty_y_pct = $&duty_y_pct"
    echo "e_cyc_fj = $&e_cyc_fj"
    echo "tr_a = $&tr_a"
    echo "duty_a_pct = $&duty_a_pct"
    echo "dm_swing_v = $&load_swing_v"
    echo "tf_a = $&tf_a"
  else
    echo "ck2_tpd_r = $&tpd_r"
    echo "ck2_tpd_f = $&tpd_f"
    echo "ck2_tr_y = $&tr_y"
    echo "ck2_tf_y = $&tf_y"
    echo "ck2_duty_y_pct = $&duty_y_pct"
    echo "ck2_e_cyc_fj = $&e_cyc_fj"
    echo "ck2_tr_a = $&tr_a"
    echo "ck2_duty_a_pct = $&duty_a_pct"
    echo "ck2_p04_swing_v = $&load_swing_v"
    echo "ck2_tf_a = $&tf_a"
  end
  let k = k + 1
end
.endc
.end
