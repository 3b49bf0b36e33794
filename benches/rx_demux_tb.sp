* rx_demux_tb: the fixed part of the rx_demux bench (benches/rx_demux_tb.py writes the stimulus, the
* run control and the analysis around it; this file holds the circuit).
* Included after the header, the cells, spice/dqs_path.sp and spice/rx_demux.sp.
*
* Supplies: vdd (the slice: DQS path, slicers), vdut (rx_demux alone: its energy), vbench (the bench's
* kit cells: sources, tie cells, the des8to16 input stand-ins).
vdd vdd 0 {vdd}
vdut vddd 0 {vdd}
vbench vbench 0 {vdd}
*
* ---- DQS: per line a kit BUFx4 (its input a bench source, dqsp_src / dqsn_src) into 4 kohm (the 40 ohm
* driver, scaled x100), 6 kohm to vdd (the 60 ohm ODT, scaled x100) and 16 fF at the receiver pin, as in
* benches/dqs_path_tb.sp: POD levels 0.28 / 0.70 V, the 8 GHz toggle shrunk to about 0.40..0.62 V.
xbp 0 vbench dqsp_src bp BUFx4_ASAP7_75t_R
xbn 0 vbench dqsn_src bn BUFx4_ASAP7_75t_R
rbt bp dqs_t 4k
rat vdd dqs_t 6k
cpt dqs_t 0 16f
rbc bn dqs_c 4k
rac vdd dqs_c 6k
cpc dqs_c 0 16f
* delay code dly0..dly5 (the lane's, benches/lane_codes.toml): each pin on a tie cell through 1 ohm,
* written by the bench as rdly0..rdly5
xth 0 vbench hi TIEHIx1_ASAP7_75t_R
xtl 0 vbench lo TIELOx1_ASAP7_75t_R
xdqs dqs_t dqs_c dly0 dly1 dly2 dly3 dly4 dly5 ck_r ck_f vdd 0 dqs_path
*
* ---- The slicers. In the lane ck_r and ck_f each clock one sa_slicer (rx_dq) besides the demux: xlr and
* xlf are those clock loads (inputs from a bench divider at 0.50 / 0.49 V, trims low). The data q_r and q_f
* come from two more real sa_slicers, xsr and xsf, whose clocks sck_r / sck_f come from bench sources
* behind a kit BUFx4 placed so that q_r (q_f) changes the swept launch delay after its ck_r (ck_f) edge.
* Their inputs: inp from a bench source behind a BUFx4 and the 4k / 6k POD network (0.28 / 0.70 V),
* inn the 0.49 V divider node. q_r / q_f and qb carry the wire load as in rx_dq.
rs1 vdd sp 1.37k
rs2 sp sn 68
rs3 sn 0 3.36k
xlr sp sn ck_r lo lo lo lo lo lo lqr lqrb vdd 0 sa_slicer
xlf sp sn ck_f lo lo lo lo lo lo lqf lqfb vdd 0 sa_slicer
xbsr 0 vbench sckr_src sck_r BUFx4_ASAP7_75t_R
xbsf 0 vbench sckf_src sck_f BUFx4_ASAP7_75t_R
xbdr 0 vbench dr_src dr_b BUFx4_ASAP7_75t_R
xbdf 0 vbench df_src df_b BUFx4_ASAP7_75t_R
rdr1 dr_b inr 4k
rdr2 vdd inr 6k
rdf1 df_b inf 4k
rdf2 vdd inf 6k
xsr inr sn sck_r lo lo lo lo lo lo q_r qbr vdd 0 sa_slicer
xsf inf sn sck_f lo lo lo lo lo lo q_f qbf vdd 0 sa_slicer
cwqr q_r 0 {wire_ff*cap_scale*1f}
cwqf q_f 0 {wire_ff*cap_scale*1f}
cwqbr qbr 0 {wire_ff*cap_scale*1f}
cwqbf qbf 0 {wire_ff*cap_scale*1f}
cwsr sck_r 0 {wire_ff*cap_scale*1f}
cwsf sck_f 0 {wire_ff*cap_scale*1f}
*
* ---- The demux, its outputs loading the des8to16 flops as in the lane (benches/lane.sp): one kit INVx1
* input on each of b0..b7 and eight on ck2_rx (the eight flops' clock pins).
xdut q_r q_f ck_r ck_f b0 b1 b2 b3 b4 b5 b6 b7 ck2_rx vddd 0 rx_demux
xfl0 0 vbench b0 nb0 INVx1_ASAP7_75t_R
xfl1 0 vbench b1 nb1 INVx1_ASAP7_75t_R
xfl2 0 vbench b2 nb2 INVx1_ASAP7_75t_R
xfl3 0 vbench b3 nb3 INVx1_ASAP7_75t_R
xfl4 0 vbench b4 nb4 INVx1_ASAP7_75t_R
xfl5 0 vbench b5 nb5 INVx1_ASAP7_75t_R
xfl6 0 vbench b6 nb6 INVx1_ASAP7_75t_R
xfl7 0 vbench b7 nb7 INVx1_ASAP7_75t_R
xfc0 0 vbench ck2_rx nc0 INVx1_ASAP7_75t_R
xfc1 0 vbench ck2_rx nc1 INVx1_ASAP7_75t_R
xfc2 0 vbench ck2_rx nc2 INVx1_ASAP7_75t_R
xfc3 0 vbench ck2_rx nc3 INVx1_ASAP7_75t_R
xfc4 0 vbench ck2_rx nc4 INVx1_ASAP7_75t_R
xfc5 0 vbench ck2_rx nc5 INVx1_ASAP7_75t_R
xfc6 0 vbench ck2_rx nc6 INVx1_ASAP7_75t_R
xfc7 0 vbench ck2_rx nc7 INVx1_ASAP7_75t_R
