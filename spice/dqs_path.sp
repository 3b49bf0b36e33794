* dqs_path: DQS receiver plus two matched switched-load delay chains (one for ck_r, one for ck_f).
* Ports: dqs_t dqs_c dly0..dly5 ck_r ck_f vdd vss (blocks.md).
* Leaf instances only: one dqs_rx, 2 x 17 dly_cell. Both chains take the same 6-bit code, so ck_r and
* ck_f keep their half-period (1 UI) spacing at every code.
* Chain (per strobe), in signal order: dly0 -> one cell w=1 c=0.6; dly1 -> one cell w=2 c=1.4; dly2 -> one cell w=4;
* dly3 -> two cells w=4; dly4 -> four cells w=4; dly5 -> eight cells w=4. The bits above dly2 are built
* from identical w=4 cells (not from w=8/16 cells) because a cell's added delay is a + b*w with a
* constant part a (the wire load of its two switched nodes): with equal cells every carry compares
* 2^k identical cells against the lower bits; the two smallest cells carry less capacitor than their
* switch weight (c < w) so that each carry, where one cell fewer is enabled, still steps up (simulated at
* tt by benches/dly_cell_tb.sp: every carry 1->2, 3->4, 7->8, 15->16, 31->32 steps up, the smallest 0.46 ps
* at 31->32 against a 1.93 ps mean step; ss and ff carries not simulated). The last cell of each chain
* drives the strobe output (one sa_slicer clock input plus the rx_demux clock pins).
* Simulated (benches/dqs_path_tb.sp, POD-like 0.40..0.62 V strobe): DQS crossing to ck_r rising
* 181 ps at code 0 to 302 ps at code 63 at tt (range 121 ps), 129 to 205 ps at ff (range 76 ps >= 1 UI).
* Nets made here (dqs_rx outputs and the links between cells) carry the wire load wire_ff.
.subckt dqs_path dqs_t dqs_c dly0 dly1 dly2 dly3 dly4 dly5 ck_r ck_f vdd vss
xrx dqs_t dqs_c r0 f0 vdd vss dqs_rx
xr0 r0 r1 dly0 vdd vss dly_cell w=1 c=0.6
xr1 r1 r2 dly1 vdd vss dly_cell w=2 c=1.4
xr2 r2 r3 dly2 vdd vss dly_cell w=4 c=4
xr3 r3 r4 dly3 vdd vss dly_cell w=4 c=4
xr4 r4 r5 dly3 vdd vss dly_cell w=4 c=4
xr5 r5 r6 dly4 vdd vss dly_cell w=4 c=4
xr6 r6 r7 dly4 vdd vss dly_cell w=4 c=4
xr7 r7 r8 dly4 vdd vss dly_cell w=4 c=4
xr8 r8 r9 dly4 vdd vss dly_cell w=4 c=4
xr9 r9 r10 dly5 vdd vss dly_cell w=4 c=4
xr10 r10 r11 dly5 vdd vss dly_cell w=4 c=4
xr11 r11 r12 dly5 vdd vss dly_cell w=4 c=4
xr12 r12 r13 dly5 vdd vss dly_cell w=4 c=4
xr13 r13 r14 dly5 vdd vss dly_cell w=4 c=4
xr14 r14 r15 dly5 vdd vss dly_cell w=4 c=4
xr15 r15 r16 dly5 vdd vss dly_cell w=4 c=4
xr16 r16 ck_r dly5 vdd vss dly_cell w=4 c=4
cwr0 r0 vss {wire_ff*cap_scale*1f}
cwr1 r1 vss {wire_ff*cap_scale*1f}
cwr2 r2 vss {wire_ff*cap_scale*1f}
cwr3 r3 vss {wire_ff*cap_scale*1f}
cwr4 r4 vss {wire_ff*cap_scale*1f}
cwr5 r5 vss {wire_ff*cap_scale*1f}
cwr6 r6 vss {wire_ff*cap_scale*1f}
cwr7 r7 vss {wire_ff*cap_scale*1f}
cwr8 r8 vss {wire_ff*cap_scale*1f}
cwr9 r9 vss {wire_ff*cap_scale*1f}
cwr10 r10 vss {wire_ff*cap_scale*1f}
cwr11 r11 vss {wire_ff*cap_scale*1f}
cwr12 r12 vss {wire_ff*cap_scale*1f}
cwr13 r13 vss {wire_ff*cap_scale*1f}
cwr14 r14 vss {wire_ff*cap_scale*1f}
cwr15 r15 vss {wire_ff*cap_scale*1f}
cwr16 r16 vss {wire_ff*cap_scale*1f}
xf0 f0 f1 dly0 vdd vss dly_cell w=1 c=0.6
xf1 f1 f2 dly1 vdd vss dly_cell w=2 c=1.4
xf2 f2 f3 dly2 vdd vss dly_cell w=4 c=4
xf3 f3 f4 dly3 vdd vss dly_cell w=4 c=4
xf4 f4 f5 dly3 vdd vss dly_cell w=4 c=4
xf5 f5 f6 dly4 vdd vss dly_cell w=4 c=4
xf6 f6 f7 dly4 vdd vss dly_cell w=4 c=4
xf7 f7 f8 dly4 vdd vss dly_cell w=4 c=4
xf8 f8 f9 dly4 vdd vss dly_cell w=4 c=4
xf9 f9 f10 dly5 vdd vss dly_cell w=4 c=4
xf10 f10 f11 dly5 vdd vss dly_cell w=4 c=4
xf11 f11 f12 dly5 vdd vss dly_cell w=4 c=4
xf12 f12 f13 dly5 vdd vss dly_cell w=4 c=4
xf13 f13 f14 dly5 vdd vss dly_cell w=4 c=4
xf14 f14 f15 dly5 vdd vss dly_cell w=4 c=4
xf15 f15 f16 dly5 vdd vss dly_cell w=4 c=4
xf16 f16 ck_f dly5 vdd vss dly_cell w=4 c=4
cwf0 f0 vss {wire_ff*cap_scale*1f}
cwf1 f1 vss {wire_ff*cap_scale*1f}
cwf2 f2 vss {wire_ff*cap_scale*1f}
cwf3 f3 vss {wire_ff*cap_scale*1f}
cwf4 f4 vss {wire_ff*cap_scale*1f}
cwf5 f5 vss {wire_ff*cap_scale*1f}
cwf6 f6 vss {wire_ff*cap_scale*1f}
cwf7 f7 vss {wire_ff*cap_scale*1f}
cwf8 f8 vss {wire_ff*cap_scale*1f}
cwf9 f9 vss {wire_ff*cap_scale*1f}
cwf10 f10 vss {wire_ff*cap_scale*1f}
cwf11 f11 vss {wire_ff*cap_scale*1f}
cwf12 f12 vss {wire_ff*cap_scale*1f}
cwf13 f13 vss {wire_ff*cap_scale*1f}
cwf14 f14 vss {wire_ff*cap_scale*1f}
cwf15 f15 vss {wire_ff*cap_scale*1f}
cwf16 f16 vss {wire_ff*cap_scale*1f}
.ends dqs_path
