ck_buf bench: the ck8 and ck2 clock stages of ser8to1 at their tree loads, from 50 % and 52 % sources
* A clock stage is what spice/ser8to1.sp builds for each bench clock pair (xpc8 .. xxc8 for ck8): a ck_buf mo=1 on
* each phase (a -> k, ab -> kb), a ck_xc nf=4 across k/kb, the stage's ck_buf on each phase (k -> y, kb -> yb, mo as
* in the tree) and a ck_xc across y/yb at the latch and mux clock pins (nf = 4 mo / 3). The subcircuit ckstage below
* holds those six instances and the wire on k and kb; y and yb carry the tree's wire load here.
* Sources (the form every bench of the tree uses): per phase a pulse with 10 ps 0-100 % ramps, the complement
* exactly half a period later, each through rck = 100 ohm (a clock distribution buffer's output impedance) into the
* stage's input net, which carries one wire load. Duty 50 % (pulse width = half period - 10 ps), and, for the copies
* named x, 52 % (pulse width + 2 % of the period on both phases): a source 2 points off, which the stage must correct.
* Copies: s8 (ck8, 8 GHz, mo=3, nf=4) and s8x (the same from a 52 % source), s2 (ck2, 2 GHz, mo=4, nf=5) and s2x.
* s8 and s2 run from their own supplies (vdd8, vdd2) so that the stage's clock energy is measured alone.
* Load of the ck8 stage (load3): stage 3 of ser8to1 as it is there: six ser_latch (ck pins of eh, el2, ol2 and ckb
*   pins of el, ol, ol3 on y), three ser_mux2 mo=4 (s pins on y). The stage input e is tied high (TIEHIx1) and o low
*   (TIELOx1): the latches hold, and every mux output toggles at the clock rate (a and b differ), the stage's heaviest
*   activity. Each mux output carries its real load, 18 pre-driver cursor inputs as in benches/ser8to1_tb.sp
*   (18 INVx1_ASAP7_75t_R, one wire load on each INVx1 output) and 18 route-stub wire loads besides its own.
* Load of the ck2 stage (load1): stage 1 of ser8to1: eight ser_latch (ck pins of l0 l2 l1 l3, ckb pins of l4 l6
*   l5 l7 on y), four ser_mux2 mo=1 (s pins). The b-input data d0 d2 d1 d3 are tied low and the a-input data d4 d6 d5
*   d7 high, so the four mux outputs toggle at 2 GHz. Each mux output drives its ser8to1 load, one stage-2 ser_latch
*   d input (held opaque: ck pin tied low, ckb pin high).
* Every net made here carries the wire load {wire_ff*cap_scale*1f}.
* Figures (ps unless named otherwise) of s8, then of s2 (prefix ck2_), then the 52 % copies (prefix x8_, x2_). Each is
* the mean over whole cycles from 0.5 ns (15 cycles of ck8, 4 of ck2):
*   tpd_r / tpd_f     a -> y delay through the stage, 50 % to 50 %, at the a rising / falling edge
*   tr_y / tf_y       20-80 % rise and fall time at y (the ser_latch / ser_mux2 clock pins)
*   duty_y_pct        high time of y at 50 % over the period, in %; duty_yb_pct the same of yb
*   skew_r_ps         y rising minus yb falling crossing (50 %); skew_f_ps y falling minus yb rising
*   skew_max_ps       the largest |skew| over every edge of the window
*   duty_a_pct        duty at the stage input a (after the 100 ohm, for reference)
*   e_cyc_fj          energy per clock cycle from the stage's own supply (its six cells), fJ
*   dm_swing_v        swing of the stage-3 mux output dm over the window (ck2_p04_swing_v: p04), which shows
*                     that the load muxes toggle as intended
* Every figure rests on its measures (a failed one voids the run) and a check at the end prints an ngspice error
* when a figure is nonsense (no edge found in its window, a duty outside 35..65 %, an edge or skew outside 0..40 ps).
.param t8=50p t2=0p rck=100 dx=0.02
vdd vdd 0 {vdd}
* own supplies of the two stages under test at 50 %
vdd8 vdd8 0 {vdd}
vdd2 vdd2 0 {vdd}
* ---- the clock stage, as in spice/ser8to1.sp
.subckt ckstage a ab y yb vdd vss mo=3 nf=4
xpa a  k  vdd vss ck_buf mo=1
xpb ab kb vdd vss ck_buf mo=1
xxk k  kb vdd vss ck_xc nf=4
xba k  y  vdd vss ck_buf mo={mo}
xbb kb yb vdd vss ck_buf mo={mo}
xxc y  yb vdd vss ck_xc nf={nf}
cwk k vss {wire_ff*cap_scale*1f}
cwkb kb vss {wire_ff*cap_scale*1f}
.ends ckstage
* ---- stage 3 of ser8to1 (names as there) with its pre-driver loads, clocked by c8 = y, c8b = yb
.subckt load3 c8 c8b vdd vss
xte vss vdd e TIEHIx1_ASAP7_75t_R
xto vss vdd o TIELOx1_ASAP7_75t_R
xeh  e   c8  c8b eh  vdd vss ser_latch
xel  e   c8b c8  el  vdd vss ser_latch
xel2 el  c8  c8b el2 vdd vss ser_latch
xol  o   c8b c8  ol  vdd vss ser_latch
xol2 ol  c8  c8b ol2 vdd vss ser_latch
xol3 ol2 c8b c8  ol3 vdd vss ser_latch
xmpre  ol  eh  c8 c8b dpre  vdd vss ser_mux2 mo=4
xmm    el  ol2 c8 c8b dm    vdd vss ser_mux2 mo=4
xmpost ol3 el2 c8 c8b dpost vdd vss ser_mux2 mo=4
* 18 pre-driver cursor inputs on dpre, 18 route stubs
xidpre0 vss vdd dpre ndpre0 INVx1_ASAP7_75t_R
xidpre1 vss vdd dpre ndpre1 INVx1_ASAP7_75t_R
xidpre2 vss vdd dpre ndpre2 INVx1_ASAP7_75t_R
xidpre3 vss vdd dpre ndpre3 INVx1_ASAP7_75t_R
xidpre4 vss vdd dpre ndpre4 INVx1_ASAP7_75t_R
xidpre5 vss vdd dpre ndpre5 INVx1_ASAP7_75t_R
xidpre6 vss vdd dpre ndpre6 INVx1_ASAP7_75t_R
xidpre7 vss vdd dpre ndpre7 INVx1_ASAP7_75t_R
xidpre8 vss vdd dpre ndpre8 INVx1_ASAP7_75t_R
xidpre9 vss vdd dpre ndpre9 INVx1_ASAP7_75t_R
xidpre10 vss vdd dpre ndpre10 INVx1_ASAP7_75t_R
xidpre11 vss vdd dpre ndpre11 INVx1_ASAP7_75t_R
xidpre12 vss vdd dpre ndpre12 INVx1_ASAP7_75t_R
xidpre13 vss vdd dpre ndpre13 INVx1_ASAP7_75t_R
xidpre14 vss vdd dpre ndpre14 INVx1_ASAP7_75t_R
xidpre15 vss vdd dpre ndpre15 INVx1_ASAP7_75t_R
xidpre16 vss vdd dpre ndpre16 INVx1_ASAP7_75t_R
xidpre17 vss vdd dpre ndpre17 INVx1_ASAP7_75t_R
crdpre0 dpre vss {wire_ff*cap_scale*1f}
crdpre1 dpre vss {wire_ff*cap_scale*1f}
crdpre2 dpre vss {wire_ff*cap_scale*1f}
crdpre3 dpre vss {wire_ff*cap_scale*1f}
crdpre4 dpre vss {wire_ff*cap_scale*1f}
crdpre5 dpre vss {wire_ff*cap_scale*1f}
crdpre6 dpre vss {wire_ff*cap_scale*1f}
crdpre7 dpre vss {wire_ff*cap_scale*1f}
crdpre8 dpre vss {wire_ff*cap_scale*1f}
crdpre9 dpre vss {wire_ff*cap_scale*1f}
crdpre10 dpre vss {wire_ff*cap_scale*1f}
crdpre11 dpre vss {wire_ff*cap_scale*1f}
crdpre12 dpre vss {wire_ff*cap_scale*1f}
crdpre13 dpre vss {wire_ff*cap_scale*1f}
crdpre14 dpre vss {wire_ff*cap_scale*1f}
crdpre15 dpre vss {wire_ff*cap_scale*1f}
crdpre16 dpre vss {wire_ff*cap_scale*1f}
crdpre17 dpre vss {wire_ff*cap_scale*1f}
cndpre0 ndpre0 vss {wire_ff*cap_scale*1f}
cndpre1 ndpre1 vss {wire_ff*cap_scale*1f}
cndpre2 ndpre2 vss {wire_ff*cap_scale*1f}
cndpre3 ndpre3 vss {wire_ff*cap_scale*1f}
cndpre4 ndpre4 vss {wire_ff*cap_scale*1f}
cndpre5 ndpre5 vss {wire_ff*cap_scale*1f}
cndpre6 ndpre6 vss {wire_ff*cap_scale*1f}
cndpre7 ndpre7 vss {wire_ff*cap_scale*1f}
cndpre8 ndpre8 vss {wire_ff*cap_scale*1f}
cndpre9 ndpre9 vss {wire_ff*cap_scale*1f}
cndpre10 ndpre10 vss {wire_ff*cap_scale*1f}
cndpre11 ndpre11 vss {wire_ff*cap_scale*1f}
cndpre12 ndpre12 vss {wire_ff*cap_scale*1f}
cndpre13 ndpre13 vss {wire_ff*cap_scale*1f}
cndpre14 ndpre14 vss {wire_ff*cap_scale*1f}
cndpre15 ndpre15 vss {wire_ff*cap_scale*1f}
cndpre16 ndpre16 vss {wire_ff*cap_scale*1f}
cndpre17 ndpre17 vss {wire_ff*cap_scale*1f}
* 18 pre-driver cursor inputs on dm, 18 route stubs
xidm0 vss vdd dm ndm0 INVx1_ASAP7_75t_R
xidm1 vss vdd dm ndm1 INVx1_ASAP7_75t_R
xidm2 vss vdd dm ndm2 INVx1_ASAP7_75t_R
xidm3 vss vdd dm ndm3 INVx1_ASAP7_75t_R
xidm4 vss vdd dm ndm4 INVx1_ASAP7_75t_R
xidm5 vss vdd dm ndm5 INVx1_ASAP7_75t_R
xidm6 vss vdd dm ndm6 INVx1_ASAP7_75t_R
xidm7 vss vdd dm ndm7 INVx1_ASAP7_75t_R
xidm8 vss vdd dm ndm8 INVx1_ASAP7_75t_R
xidm9 vss vdd dm ndm9 INVx1_ASAP7_75t_R
xidm10 vss vdd dm ndm10 INVx1_ASAP7_75t_R
xidm11 vss vdd dm ndm11 INVx1_ASAP7_75t_R
xidm12 vss vdd dm ndm12 INVx1_ASAP7_75t_R
xidm13 vss vdd dm ndm13 INVx1_ASAP7_75t_R
xidm14 vss vdd dm ndm14 INVx1_ASAP7_75t_R
xidm15 vss vdd dm ndm15 INVx1_ASAP7_75t_R
xidm16 vss vdd dm ndm16 INVx1_ASAP7_75t_R
xidm17 vss vdd dm ndm17 INVx1_ASAP7_75t_R
crdm0 dm vss {wire_ff*cap_scale*1f}
crdm1 dm vss {wire_ff*cap_scale*1f}
crdm2 dm vss {wire_ff*cap_scale*1f}
crdm3 dm vss {wire_ff*cap_scale*1f}
crdm4 dm vss {wire_ff*cap_scale*1f}
crdm5 dm vss {wire_ff*cap_scale*1f}
crdm6 dm vss {wire_ff*cap_scale*1f}
crdm7 dm vss {wire_ff*cap_scale*1f}
crdm8 dm vss {wire_ff*cap_scale*1f}
crdm9 dm vss {wire_ff*cap_scale*1f}
crdm10 dm vss {wire_ff*cap_scale*1f}
crdm11 dm vss {wire_ff*cap_scale*1f}
crdm12 dm vss {wire_ff*cap_scale*1f}
crdm13 dm vss {wire_ff*cap_scale*1f}
crdm14 dm vss {wire_ff*cap_scale*1f}
crdm15 dm vss {wire_ff*cap_scale*1f}
crdm16 dm vss {wire_ff*cap_scale*1f}
crdm17 dm vss {wire_ff*cap_scale*1f}
cndm0 ndm0 vss {wire_ff*cap_scale*1f}
cndm1 ndm1 vss {wire_ff*cap_scale*1f}
cndm2 ndm2 vss {wire_ff*cap_scale*1f}
cndm3 ndm3 vss {wire_ff*cap_scale*1f}
cndm4 ndm4 vss {wire_ff*cap_scale*1f}
cndm5 ndm5 vss {wire_ff*cap_scale*1f}
cndm6 ndm6 vss {wire_ff*cap_scale*1f}
cndm7 ndm7 vss {wire_ff*cap_scale*1f}
cndm8 ndm8 vss {wire_ff*cap_scale*1f}
cndm9 ndm9 vss {wire_ff*cap_scale*1f}
cndm10 ndm10 vss {wire_ff*cap_scale*1f}
cndm11 ndm11 vss {wire_ff*cap_scale*1f}
cndm12 ndm12 vss {wire_ff*cap_scale*1f}
cndm13 ndm13 vss {wire_ff*cap_scale*1f}
cndm14 ndm14 vss {wire_ff*cap_scale*1f}
cndm15 ndm15 vss {wire_ff*cap_scale*1f}
cndm16 ndm16 vss {wire_ff*cap_scale*1f}
cndm17 ndm17 vss {wire_ff*cap_scale*1f}
* 18 pre-driver cursor inputs on dpost, 18 route stubs
xidpost0 vss vdd dpost ndpost0 INVx1_ASAP7_75t_R
xidpost1 vss vdd dpost ndpost1 INVx1_ASAP7_75t_R
xidpost2 vss vdd dpost ndpost2 INVx1_ASAP7_75t_R
xidpost3 vss vdd dpost ndpost3 INVx1_ASAP7_75t_R
xidpost4 vss vdd dpost ndpost4 INVx1_ASAP7_75t_R
xidpost5 vss vdd dpost ndpost5 INVx1_ASAP7_75t_R
xidpost6 vss vdd dpost ndpost6 INVx1_ASAP7_75t_R
xidpost7 vss vdd dpost ndpost7 INVx1_ASAP7_75t_R
xidpost8 vss vdd dpost ndpost8 INVx1_ASAP7_75t_R
xidpost9 vss vdd dpost ndpost9 INVx1_ASAP7_75t_R
xidpost10 vss vdd dpost ndpost10 INVx1_ASAP7_75t_R
xidpost11 vss vdd dpost ndpost11 INVx1_ASAP7_75t_R
xidpost12 vss vdd dpost ndpost12 INVx1_ASAP7_75t_R
xidpost13 vss vdd dpost ndpost13 INVx1_ASAP7_75t_R
xidpost14 vss vdd dpost ndpost14 INVx1_ASAP7_75t_R
xidpost15 vss vdd dpost ndpost15 INVx1_ASAP7_75t_R
xidpost16 vss vdd dpost ndpost16 INVx1_ASAP7_75t_R
xidpost17 vss vdd dpost ndpost17 INVx1_ASAP7_75t_R
crdpost0 dpost vss {wire_ff*cap_scale*1f}
crdpost1 dpost vss {wire_ff*cap_scale*1f}
crdpost2 dpost vss {wire_ff*cap_scale*1f}
crdpost3 dpost vss {wire_ff*cap_scale*1f}
crdpost4 dpost vss {wire_ff*cap_scale*1f}
crdpost5 dpost vss {wire_ff*cap_scale*1f}
crdpost6 dpost vss {wire_ff*cap_scale*1f}
crdpost7 dpost vss {wire_ff*cap_scale*1f}
crdpost8 dpost vss {wire_ff*cap_scale*1f}
crdpost9 dpost vss {wire_ff*cap_scale*1f}
crdpost10 dpost vss {wire_ff*cap_scale*1f}
crdpost11 dpost vss {wire_ff*cap_scale*1f}
crdpost12 dpost vss {wire_ff*cap_scale*1f}
crdpost13 dpost vss {wire_ff*cap_scale*1f}
crdpost14 dpost vss {wire_ff*cap_scale*1f}
crdpost15 dpost vss {wire_ff*cap_scale*1f}
crdpost16 dpost vss {wire_ff*cap_scale*1f}
crdpost17 dpost vss {wire_ff*cap_scale*1f}
cndpost0 ndpost0 vss {wire_ff*cap_scale*1f}
cndpost1 ndpost1 vss {wire_ff*cap_scale*1f}
cndpost2 ndpost2 vss {wire_ff*cap_scale*1f}
cndpost3 ndpost3 vss {wire_ff*cap_scale*1f}
cndpost4 ndpost4 vss {wire_ff*cap_scale*1f}
cndpost5 ndpost5 vss {wire_ff*cap_scale*1f}
cndpost6 ndpost6 vss {wire_ff*cap_scale*1f}
cndpost7 ndpost7 vss {wire_ff*cap_scale*1f}
cndpost8 ndpost8 vss {wire_ff*cap_scale*1f}
cndpost9 ndpost9 vss {wire_ff*cap_scale*1f}
cndpost10 ndpost10 vss {wire_ff*cap_scale*1f}
cndpost11 ndpost11 vss {wire_ff*cap_scale*1f}
cndpost12 ndpost12 vss {wire_ff*cap_scale*1f}
cndpost13 ndpost13 vss {wire_ff*cap_scale*1f}
cndpost14 ndpost14 vss {wire_ff*cap_scale*1f}
cndpost15 ndpost15 vss {wire_ff*cap_scale*1f}
cndpost16 ndpost16 vss {wire_ff*cap_scale*1f}
cndpost17 ndpost17 vss {wire_ff*cap_scale*1f}
cwe e vss {wire_ff*cap_scale*1f}
cwo o vss {wire_ff*cap_scale*1f}
cweh eh vss {wire_ff*cap_scale*1f}
cwel el vss {wire_ff*cap_scale*1f}
cwel2 el2 vss {wire_ff*cap_scale*1f}
cwol ol vss {wire_ff*cap_scale*1f}
cwol2 ol2 vss {wire_ff*cap_scale*1f}
cwol3 ol3 vss {wire_ff*cap_scale*1f}
cwdpre dpre vss {wire_ff*cap_scale*1f}
cwdm dm vss {wire_ff*cap_scale*1f}
cwdpost dpost vss {wire_ff*cap_scale*1f}
.ends load3
* ---- stage 1 of ser8to1 (names as there), clocked by c2 = y, c2b = yb, with its stage-2 latch loads
.subckt load1 c2 c2b vdd vss
xt0 vss vdd d0 TIELOx1_ASAP7_75t_R
xt2 vss vdd d2 TIELOx1_ASAP7_75t_R
xt1 vss vdd d1 TIELOx1_ASAP7_75t_R
xt3 vss vdd d3 TIELOx1_ASAP7_75t_R
xt4 vss vdd d4 TIEHIx1_ASAP7_75t_R
xt6 vss vdd d6 TIEHIx1_ASAP7_75t_R
xt5 vss vdd d5 TIEHIx1_ASAP7_75t_R
xt7 vss vdd d7 TIEHIx1_ASAP7_75t_R
xl0 d0 c2  c2b q0 vdd vss ser_latch
xl4 d4 c2b c2  q4 vdd vss ser_latch
xl2 d2 c2  c2b q2 vdd vss ser_latch
xl6 d6 c2b c2  q6 vdd vss ser_latch
xl1 d1 c2  c2b q1 vdd vss ser_latch
xl5 d5 c2b c2  q5 vdd vss ser_latch
xl3 d3 c2  c2b q3 vdd vss ser_latch
xl7 d7 c2b c2  q7 vdd vss ser_latch
xm04 q4 q0 c2 c2b p04 vdd vss ser_mux2 mo=1
xm26 q6 q2 c2 c2b p26 vdd vss ser_mux2 mo=1
xm15 q5 q1 c2 c2b p15 vdd vss ser_mux2 mo=1
xm37 q7 q3 c2 c2b p37 vdd vss ser_mux2 mo=1
* their load: the stage-2 latch d inputs, held opaque by tie cells on their clock pins
xtcl vss vdd ckl TIELOx1_ASAP7_75t_R
xtch vss vdd ckh TIEHIx1_ASAP7_75t_R
xr04 p04 ckl ckh r04 vdd vss ser_latch
xr26 p26 ckl ckh r26 vdd vss ser_latch
xr15 p15 ckl ckh r15 vdd vss ser_latch
xr37 p37 ckl ckh r37 vdd vss ser_latch
cwd0 d0 vss {wire_ff*cap_scale*1f}
cwd1 d1 vss {wire_ff*cap_scale*1f}
cwd2 d2 vss {wire_ff*cap_scale*1f}
cwd3 d3 vss {wire_ff*cap_scale*1f}
cwd4 d4 vss {wire_ff*cap_scale*1f}
cwd5 d5 vss {wire_ff*cap_scale*1f}
cwd6 d6 vss {wire_ff*cap_scale*1f}
cwd7 d7 vss {wire_ff*cap_scale*1f}
cwq0 q0 vss {wire_ff*cap_scale*1f}
cwq1 q1 vss {wire_ff*cap_scale*1f}
cwq2 q2 vss {wire_ff*cap_scale*1f}
cwq3 q3 vss {wire_ff*cap_scale*1f}
cwq4 q4 vss {wire_ff*cap_scale*1f}
cwq5 q5 vss {wire_ff*cap_scale*1f}
cwq6 q6 vss {wire_ff*cap_scale*1f}
cwq7 q7 vss {wire_ff*cap_scale*1f}
cwp04 p04 vss {wire_ff*cap_scale*1f}
cwp26 p26 vss {wire_ff*cap_scale*1f}
cwp15 p15 vss {wire_ff*cap_scale*1f}
cwp37 p37 vss {wire_ff*cap_scale*1f}
cwr04 r04 vss {wire_ff*cap_scale*1f}
cwr26 r26 vss {wire_ff*cap_scale*1f}
cwr15 r15 vss {wire_ff*cap_scale*1f}
cwr37 r37 vss {wire_ff*cap_scale*1f}
cwckl ckl vss {wire_ff*cap_scale*1f}
cwckh ckh vss {wire_ff*cap_scale*1f}
.ends load1
* ---- the four copies: sources, 100 ohm, input wire, the stage, its load, the wire on its outputs
vck8 ck8_src 0 pulse(0 {vdd} {t8} 10p 10p {62.5p-10p} 125p)
vck8b ck8b_src 0 pulse(0 {vdd} {t8+62.5p} 10p 10p {62.5p-10p} 125p)
rck8 ck8_src ck8 {rck}
rck8b ck8b_src ck8b {rck}
cwck8 ck8 0 {wire_ff*cap_scale*1f}
cwck8b ck8b 0 {wire_ff*cap_scale*1f}
xs8 ck8 ck8b c8 c8b vdd8 0 ckstage mo=3 nf=4
xl8 c8 c8b vdd 0 load3
cwc8 c8 0 {wire_ff*cap_scale*1f}
cwc8b c8b 0 {wire_ff*cap_scale*1f}
vck8x ck8x_src 0 pulse(0 {vdd} {t8} 10p 10p {62.5p-10p+dx*125p} 125p)
vck8xb ck8xb_src 0 pulse(0 {vdd} {t8+62.5p} 10p 10p {62.5p-10p+dx*125p} 125p)
rck8x ck8x_src ck8x {rck}
rck8xb ck8xb_src ck8xb {rck}
cwck8x ck8x 0 {wire_ff*cap_scale*1f}
cwck8xb ck8xb 0 {wire_ff*cap_scale*1f}
xs8x ck8x ck8xb c8x c8xb vdd 0 ckstage mo=3 nf=4
xl8x c8x c8xb vdd 0 load3
cwc8x c8x 0 {wire_ff*cap_scale*1f}
cwc8xb c8xb 0 {wire_ff*cap_scale*1f}
vck2 ck2_src 0 pulse(0 {vdd} {t2} 10p 10p {250.0p-10p} 500p)
vck2b ck2b_src 0 pulse(0 {vdd} {t2+250.0p} 10p 10p {250.0p-10p} 500p)
rck2 ck2_src ck2 {rck}
rck2b ck2b_src ck2b {rck}
cwck2 ck2 0 {wire_ff*cap_scale*1f}
cwck2b ck2b 0 {wire_ff*cap_scale*1f}
xs2 ck2 ck2b c2 c2b vdd2 0 ckstage mo=4 nf=5
xl2 c2 c2b vdd 0 load1
cwc2 c2 0 {wire_ff*cap_scale*1f}
cwc2b c2b 0 {wire_ff*cap_scale*1f}
vck2x ck2x_src 0 pulse(0 {vdd} {t2} 10p 10p {250.0p-10p+dx*500p} 500p)
vck2xb ck2xb_src 0 pulse(0 {vdd} {t2+250.0p} 10p 10p {250.0p-10p+dx*500p} 500p)
rck2x ck2x_src ck2x {rck}
rck2xb ck2xb_src ck2xb {rck}
cwck2x ck2x 0 {wire_ff*cap_scale*1f}
cwck2xb ck2xb 0 {wire_ff*cap_scale*1f}
xs2x ck2x ck2xb c2x c2xb vdd 0 ckstage mo=4 nf=5
xl2x c2x c2xb vdd 0 load1
cwc2x c2x 0 {wire_ff*cap_scale*1f}
cwc2xb c2xb 0 {wire_ff*cap_scale*1f}
.option method=gear maxord=2 abstol=1e-11
.tran 0.5p 2.8n 0 1p uic
.control
save v(vdd) v(ck8) v(c8) v(c8b) v(ck8x) v(c8x) v(c8xb) v(ck2) v(c2) v(c2b) v(ck2x) v(c2x) v(c2xb) v(xl8.dm) v(xl2.p04) i(vdd8) i(vdd2)
run
meas tran vddv find v(vdd) at=1n
let vh = 0.5*vddv
let v20 = 0.2*vddv
let v80 = 0.8*vddv
* k = 0: s8, 1: s2, 2: s8x, 3: s2x
let k = 0
while k lt 4
  if k eq 0
    set na = ck8
    set ny = c8
    set nyb = c8b
  end
  if k eq 1
    set na = ck2
    set ny = c2
    set nyb = c2b
  end
  if k eq 2
    set na = ck8x
    set ny = c8x
    set nyb = c8xb
  end
  if k eq 3
    set na = ck2x
    set ny = c2x
    set nyb = c2xb
  end
  let per = 125e-12
  let ncyc = 15
  if (k eq 1) | (k eq 3)
    let per = 500e-12
    let ncyc = 4
  end
  let sdr = 0
  let sdf = 0
  let srt = 0
  let stf = 0
  let shi = 0
  let shb = 0
  let sha = 0
  let skr = 0
  let skf = 0
  let skm = 0
  let c = 0
  while c lt ncyc
    let t0 = 0.5e-9 + c*per
    meas tran tar when v($na)=$&vh rise=1 from=$&t0
    meas tran tyr when v($ny)=$&vh rise=1 from=$&tar
    meas tran taf when v($na)=$&vh fall=1 from=$&tar
    meas tran tyf when v($ny)=$&vh fall=1 from=$&taf
    let tw = tyr - per/4
    meas tran tbf when v($nyb)=$&vh fall=1 from=$&tw
    let tw = tyf - per/4
    meas tran tbr when v($nyb)=$&vh rise=1 from=$&tw
    meas tran tbf2 when v($nyb)=$&vh fall=1 from=$&tbr
    let tw = tyr - per/8
    meas tran ty20 when v($ny)=$&v20 rise=1 from=$&tw
    meas tran ty80 when v($ny)=$&v80 rise=1 from=$&ty20
    let tw = tyf - per/8
    meas tran tyf80 when v($ny)=$&v80 fall=1 from=$&tw
    meas tran tyf20 when v($ny)=$&v20 fall=1 from=$&tyf80
    let sdr = sdr + tyr - tar
    let sdf = sdf + tyf - taf
    let srt = srt + ty80 - ty20
    let stf = stf + tyf20 - tyf80
    let shi = shi + tyf - tyr
    let shb = shb + tbf2 - tbr
    let sha = sha + taf - tar
    let skr = skr + tyr - tbf
    let skf = skf + tyf - tbr
    let a1 = abs(tyr - tbf)
    let a2 = abs(tyf - tbr)
    if a1 gt skm
      let skm = a1
    end
    if a2 gt skm
      let skm = a2
    end
    let c = c + 1
  end
  let te0 = 0.5e-9
  let te1 = 0.5e-9 + ncyc*per
  let tpd_r = 1e12*sdr/ncyc
  let tpd_f = 1e12*sdf/ncyc
  let tr_y = 1e12*srt/ncyc
  let tf_y = 1e12*stf/ncyc
  let duty_y_pct = 100*shi/(ncyc*per)
  let duty_yb_pct = 100*shb/(ncyc*per)
  let duty_a_pct = 100*sha/(ncyc*per)
  let skew_r_ps = 1e12*skr/ncyc
  let skew_f_ps = 1e12*skf/ncyc
  let skew_max_ps = 1e12*skm
  if (duty_y_pct lt 35) | (duty_y_pct gt 65) | (duty_yb_pct lt 35) | (duty_yb_pct gt 65)
    echo "Error: ck_buf_tb: a clock duty outside 35..65 % at copy $&k"
  end
  if (tpd_r lt 0) | (tpd_f lt 0) | (tpd_r gt 100) | (tpd_f gt 100)
    echo "Error: ck_buf_tb: a stage delay outside 0..100 ps at copy $&k"
  end
  if (tr_y le 0) | (tf_y le 0) | (tr_y gt 40) | (tf_y gt 40) | (skew_max_ps gt 40)
    echo "Error: ck_buf_tb: an edge or a skew outside 0..40 ps at copy $&k"
  end
  if k eq 0
    echo "tpd_r = $&tpd_r"
    echo "tpd_f = $&tpd_f"
    echo "tr_y = $&tr_y"
    echo "tf_y = $&tf_y"
    echo "duty_y_pct = $&duty_y_pct"
    echo "duty_yb_pct = $&duty_yb_pct"
    echo "skew_r_ps = $&skew_r_ps"
    echo "skew_f_ps = $&skew_f_ps"
    echo "skew_max_ps = $&skew_max_ps"
    echo "duty_a_pct = $&duty_a_pct"
  end
  if k eq 1
    echo "ck2_tpd_r = $&tpd_r"
    echo "ck2_tpd_f = $&tpd_f"
    echo "ck2_tr_y = $&tr_y"
    echo "ck2_tf_y = $&tf_y"
    echo "ck2_duty_y_pct = $&duty_y_pct"
    echo "ck2_duty_yb_pct = $&duty_yb_pct"
    echo "ck2_skew_r_ps = $&skew_r_ps"
    echo "ck2_skew_f_ps = $&skew_f_ps"
    echo "ck2_skew_max_ps = $&skew_max_ps"
    echo "ck2_duty_a_pct = $&duty_a_pct"
  end
  if k eq 2
    echo "x8_tpd_r = $&tpd_r"
    echo "x8_tpd_f = $&tpd_f"
    echo "x8_tr_y = $&tr_y"
    echo "x8_tf_y = $&tf_y"
    echo "x8_duty_y_pct = $&duty_y_pct"
    echo "x8_duty_yb_pct = $&duty_yb_pct"
    echo "x8_skew_r_ps = $&skew_r_ps"
    echo "x8_skew_f_ps = $&skew_f_ps"
    echo "x8_skew_max_ps = $&skew_max_ps"
    echo "x8_duty_a_pct = $&duty_a_pct"
  end
  if k eq 3
    echo "x2_tpd_r = $&tpd_r"
    echo "x2_tpd_f = $&tpd_f"
    echo "x2_tr_y = $&tr_y"
    echo "x2_tf_y = $&tf_y"
    echo "x2_duty_y_pct = $&duty_y_pct"
    echo "x2_duty_yb_pct = $&duty_yb_pct"
    echo "x2_skew_r_ps = $&skew_r_ps"
    echo "x2_skew_f_ps = $&skew_f_ps"
    echo "x2_skew_max_ps = $&skew_max_ps"
    echo "x2_duty_a_pct = $&duty_a_pct"
  end
  if k lt 2
    if k eq 0
      meas tran qsup integ i(vdd8) from=$&te0 to=$&te1
      meas tran vlmax max v(xl8.dm) from=$&te0 to=$&te1
      meas tran vlmin min v(xl8.dm) from=$&te0 to=$&te1
    else
      meas tran qsup integ i(vdd2) from=$&te0 to=$&te1
      meas tran vlmax max v(xl2.p04) from=$&te0 to=$&te1
      meas tran vlmin min v(xl2.p04) from=$&te0 to=$&te1
    end
    let load_swing_v = vlmax - vlmin
    let e_cyc_fj = -1e15*vddv*qsup/ncyc
    if (e_cyc_fj le 0) | (e_cyc_fj gt 200) | (load_swing_v lt 0.5*vddv)
      echo "Error: ck_buf_tb: stage energy outside 0..200 fJ or load mux not toggling at copy $&k"
    end
    if k eq 0
      echo "e_cyc_fj = $&e_cyc_fj"
      echo "dm_swing_v = $&load_swing_v"
    else
      echo "ck2_e_cyc_fj = $&e_cyc_fj"
      echo "ck2_p04_swing_v = $&load_swing_v"
    end
  end
  let k = k + 1
end
.endc
.end
