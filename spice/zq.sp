* zq: ZQ calibration level (hand-written, leaf instances only): the pull-up replica against the external 240 ohm on
* zq_pad, the pull-down replica against a copy of the pull-up replica on the internal node nd, the VDDQ/2 reference, the
* input select, the comparator's input swap and the comparator.
*
* Ports: zq_pad (the 240 ohm reference to vss is outside, on the board), zq_code0..6 (the 7-bit code under test,
* binary: on the pad replica's pull-up and on the node's pull-down), pu_code0..6 (the pull-up copy's code, binary: on
* the node copy's pull-up), zq_sel, zq_swap, ck (the sequencer's clock), zq_hi (the comparator's decision), vdd, vddq,
* vss. Each code pin takes the byte_top port of its name (rtl/byte_top.sv: zq_code, the code under test; pu_code, the
* last good pull-up code, which is the pull-up search's result while the pull-down search runs), bit b on pin <b>.
* Ports changed from the zq row of "bytepodslice: blocks and ports" (SPICE above them), and why: that row's pu_code0..6
* and pd_code0..6 become zq_code0..6 and pu_code0..6. The pull-down is matched against a copy of the pull-up at the
* pull-up code already found while the pad replica is idle, and the pull-up is searched on the pad replica while the
* copy is idle, so the pad replica and the copy take their codes on pins of their own; the search's code under test
* goes to whichever replica its search runs on, the pad's pull-up or the node's pull-down (zq_sel picks which node is
* compared), so one code pin set serves both. With zq_code at 0 (the sequencer's value outside the ZQ searches) every
* replica leg on the pad and every pull-down leg on nd is off, so the level draws no static current between
* calibrations. zq_sel picks the compared node (0: zq_pad, the pull-up search; 1: nd, the pull-down search). The
* sequencer reads the decision at both ends of each search's range, code 0 included, so a select decoded from the
* codes would read the pad at the pull-down search's first end; the sequencer (rtl/seq.sv) drives zq_sel.
* zq_swap (after zq_sel) exchanges the comparator's two inputs (cells/zq_swap.sch), offset cancellation by chopping:
* the comparator carries a fixed-seed mismatch offset (about -11 mV on the byte's copy, 5 codes of the pull-up search),
* so the sequencer runs each ZQ search twice, once straight (zq_swap = 0) and once with zq_swap = 1, where the comparator
* compares the reference against the selected node and the sequencer inverts that search's decision; the mean of the two
* searches' codes cancels the comparator's input-referred offset. The sequencer (rtl/seq.sv) drives zq_swap.
*
* zq_rep: the replica legs, one zq_leg group per code bit b (size s = 2^b quarter-slice units: bit b carries
* 2^b / 4 driver slices, the driver's hybrid code with its thermometer groups of two full slices written in binary; the
* static legs of equal parallel groups are the same circuit). Each group is the driver's group of the same size scaled
* to six times its resistance (cells/zq_leg.sch): resistors 14400 / s ohm and round(11 s / 6) PMOS, round(8 s / 6) NMOS
* fins. So at any code C the replica's resistance is six times the driver's at the same code (the driver being C / 4
* full legs of drv_slice), and the pull-up crossing of 240 ohm gives the driver its 40 ohm; the pull-down replica,
* matched to a copy of that pull-up replica, gives the pull-down 40 ohm at its code.
*   pad side: xpu<b> pull-up legs (gp<b> = not zq_code<b>) on zq_pad, their pull-down FinFETs held off (gn at vss);
*   node side: xnd<b> on nd, pull-up legs on gc<b> = not pu_code<b> (the copy at the pull-up code), pull-down legs
*   on gn<b> = zq_code<b> (buffered).
* Gate drive: zq_code<b> -> ctl_inv -> gp<b> (the pad replica's PMOS gates: up to 117 fins) and zq_code<b> -> ctl_inv
* -> ctl_inv -> gn<b> (the node's NMOS gates: up to 85 fins); pu_code<b> -> ctl_inv -> gc<b> (the copy's PMOS gates: up
* to 117 fins). Static code lines; the sequencer waits 128 clocks after a code change before it reads the comparator.
*
* zq: zq_rep; zq_mux, which makes the reference VDDQ / 2 (two equal resistors of {5k*res_scale} and {200f*cap_scale}
* of decoupling, its text gives the sizes), selects zq_pad (zq_sel = 0) or nd (zq_sel = 1) onto the comparator's inp
* and takes the reference through its matched always-on gate (its outputs cin, the selected node, and cref, the reference);
* zq_swap passes them straight (zq_swap = 0: cp = cin, cn = cref) or exchanged (zq_swap = 1: cp = cref, cn = cin), through
* one transmission gate on either output, so both comparator inputs keep like impedances; zq_cmp (inp = cp, inn = cn)
* gives zq_hi = 1 when cp is above cn. Straight, zq_hi = 1 when the selected node is above VDDQ/2: on the pad, the pull-up
* replica is stronger than 240 ohm; on nd, the pull-down replica is weaker than the pull-up copy. Swapped, zq_hi is the
* inverse (plus the comparator's offset with the opposite sign), which the sequencer inverts back.
* Figures: benches/zq_bench.py (replica resistance against code, the crossing codes, the level's decisions through the
* mux and comparator), benches/zq_cmp_tb.sp (the comparator), benches/zq_loop.py (byte_top's sequencer closed around
* this level through its pins). Measured (signoff sim signoff/bytepodslice.toml zq --corner tt,ss,ff on a clean clone
* of d976d2f): the pull-up replica meets 240 ohm nearest at code 80 / 105 / 61 and the
* pull-down against it at 80 / 102 / 62 (tt / ss / ff); code 127 reads 198.17 ohm at ss and code 40 365.99 ohm at ff,
* so the range holds at both ends; at the codes on either side of each crossing the level's decisions through zq_mux
* and zq_cmp are right wherever the table puts the node 0.5 mV or more from VDDQ/2.
* Wire load: one {wire_ff*cap_scale*1f} on each net made here: the driving leaf's own where a leaf drives it (the
* gate lines, the reference, the mux outputs, the swap's select and outputs), else one here (nd, zq_pad).

.subckt zq_rep zq_pad nd zq_code0 zq_code1 zq_code2 zq_code3 zq_code4 zq_code5 zq_code6
+ pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pu_code6 vdd vddq vss
* bit 0: 1 quarter units (0.25 driver slices): pf 2 (11 s / 6 = 1.83), nf 1 (8 s / 6 = 1.33)
xgp0 zq_code0 gp0 vdd vss ctl_inv mo=1
xgc0 pu_code0 gc0 vdd vss ctl_inv mo=1
xgna0 zq_code0 gnb0 vdd vss ctl_inv mo=1
xgn0 gnb0 gn0 vdd vss ctl_inv mo=1
xpu0 gp0 vss zq_pad vddq vss zq_leg size=1 pf=2 nf=1
xnd0 gc0 gn0 nd vddq vss zq_leg size=1 pf=2 nf=1
* bit 1: 2 quarter units (0.5 driver slices): pf 4 (11 s / 6 = 3.67), nf 3 (8 s / 6 = 2.67)
xgp1 zq_code1 gp1 vdd vss ctl_inv mo=1
xgc1 pu_code1 gc1 vdd vss ctl_inv mo=1
xgna1 zq_code1 gnb1 vdd vss ctl_inv mo=1
xgn1 gnb1 gn1 vdd vss ctl_inv mo=1
xpu1 gp1 vss zq_pad vddq vss zq_leg size=2 pf=4 nf=3
xnd1 gc1 gn1 nd vddq vss zq_leg size=2 pf=4 nf=3
* bit 2: 4 quarter units (1 driver slices): pf 7 (11 s / 6 = 7.33), nf 5 (8 s / 6 = 5.33)
xgp2 zq_code2 gp2 vdd vss ctl_inv mo=1
xgc2 pu_code2 gc2 vdd vss ctl_inv mo=1
xgna2 zq_code2 gnb2 vdd vss ctl_inv mo=1
xgn2 gnb2 gn2 vdd vss ctl_inv mo=1
xpu2 gp2 vss zq_pad vddq vss zq_leg size=4 pf=7 nf=5
xnd2 gc2 gn2 nd vddq vss zq_leg size=4 pf=7 nf=5
* bit 3: 8 quarter units (2 driver slices): pf 15 (11 s / 6 = 14.67), nf 11 (8 s / 6 = 10.67)
xgp3 zq_code3 gp3 vdd vss ctl_inv mo=1
xgc3 pu_code3 gc3 vdd vss ctl_inv mo=1
xgna3 zq_code3 gnb3 vdd vss ctl_inv mo=1
xgn3 gnb3 gn3 vdd vss ctl_inv mo=1
xpu3 gp3 vss zq_pad vddq vss zq_leg size=8 pf=15 nf=11
xnd3 gc3 gn3 nd vddq vss zq_leg size=8 pf=15 nf=11
* bit 4: 16 quarter units (4 driver slices): pf 29 (11 s / 6 = 29.33), nf 21 (8 s / 6 = 21.33)
xgp4 zq_code4 gp4 vdd vss ctl_inv mo=1
xgc4 pu_code4 gc4 vdd vss ctl_inv mo=1
xgna4 zq_code4 gnb4 vdd vss ctl_inv mo=1
xgn4 gnb4 gn4 vdd vss ctl_inv mo=1
xpu4 gp4 vss zq_pad vddq vss zq_leg size=16 pf=29 nf=21
xnd4 gc4 gn4 nd vddq vss zq_leg size=16 pf=29 nf=21
* bit 5: 32 quarter units (8 driver slices): pf 59 (11 s / 6 = 58.67), nf 43 (8 s / 6 = 42.67)
xgp5 zq_code5 gp5 vdd vss ctl_inv mo=1
xgc5 pu_code5 gc5 vdd vss ctl_inv mo=1
xgna5 zq_code5 gnb5 vdd vss ctl_inv mo=1
xgn5 gnb5 gn5 vdd vss ctl_inv mo=1
xpu5 gp5 vss zq_pad vddq vss zq_leg size=32 pf=59 nf=43
xnd5 gc5 gn5 nd vddq vss zq_leg size=32 pf=59 nf=43
* bit 6: 64 quarter units (16 driver slices): pf 117 (11 s / 6 = 117.33), nf 85 (8 s / 6 = 85.33)
xgp6 zq_code6 gp6 vdd vss ctl_inv mo=1
xgc6 pu_code6 gc6 vdd vss ctl_inv mo=1
xgna6 zq_code6 gnb6 vdd vss ctl_inv mo=1
xgn6 gnb6 gn6 vdd vss ctl_inv mo=1
xpu6 gp6 vss zq_pad vddq vss zq_leg size=64 pf=117 nf=85
xnd6 gc6 gn6 nd vddq vss zq_leg size=64 pf=117 nf=85
cnd nd vss {wire_ff*cap_scale*1f}
cpad zq_pad vss {wire_ff*cap_scale*1f}
.ends zq_rep

.subckt zq zq_pad zq_code0 zq_code1 zq_code2 zq_code3 zq_code4 zq_code5 zq_code6
+ pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pu_code6 zq_sel zq_swap ck zq_hi vdd vddq vss
xrep zq_pad nd zq_code0 zq_code1 zq_code2 zq_code3 zq_code4 zq_code5 zq_code6
+ pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pu_code6 vdd vddq vss zq_rep
xmux zq_pad nd zq_sel cin cref vdd vddq vss zq_mux
xswp cin cref zq_swap cp cn vdd vss zq_swap
xcmp cp cn ck zq_hi vdd vss zq_cmp
.ends zq
