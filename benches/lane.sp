* bytepodslice lane top: one DQ bit and its DQS pair, TX through the long channel to RX.
* Included by benches/lane.py after the header, the cells, the levels in spice/ and the channel; the
* bench's sources (data, clocks, neighbours, code tie cells) come after it, from lane.py.
*
* Supplies: the IP's core (vdd) and driver/ODT (vddq) rails, one source a block so that the lane's
* energy splits by block (benches/lane.py ENERGY_BLOCKS reads each source's current; their sum is the
* lane's energy). All sit at the one supply value {vdd}: the chip's supplies, ideal sources.
*   DQ:  vdd_ser     the 8:1 serializer tree with its clock stages (xser)
*        vdd_txpre   the DQ driver's pre-drivers and tap selects (xtx, vdd pin)
*        vddq_txdrv  the DQ driver's slices (xtx, vddq pin)
*        vdd_rx      the slicers with their trims and the 1:8 demux (xrx and xdmx, vdd pins)
*        vddq_rx     the DQ's ODT legs with their enables, and the Vref DAC (xrx, vddq pin): the
*                    termination current of a driven low flows from here
*   DQS: vdd_dqstx   the pair's clock stages, muxes and the two drivers' pre-drivers
*        vddq_dqstx  the two DQS drivers' slices
*        vddq_dqsodt the pair's ODT legs (their vdd pins on vdd_dqsrx, which the odt level leaves unused)
*        vdd_dqsrx   the DQS receiver, dividers and delay lines (xdqs)
* vbench for the bench's kit cells (sources, tie cells, the demux's flop loads) and vtt, the
* neighbours' far-end termination rail, so that neither is counted.
Vvdd_ser vdd_ser 0 {vdd}
Vvdd_txpre vdd_txpre 0 {vdd}
Vvddq_txdrv vddq_txdrv 0 {vdd}
Vvdd_rx vdd_rx 0 {vdd}
Vvddq_rx vddq_rx 0 {vdd}
Vvdd_dqstx vdd_dqstx 0 {vdd}
Vvddq_dqstx vddq_dqstx 0 {vdd}
Vvddq_dqsodt vddq_dqsodt 0 {vdd}
Vvdd_dqsrx vdd_dqsrx 0 {vdd}
Vbench vbench 0 {vdd}
Vtt vtt 0 {vdd}
*
* ---- TX: 8:1 tree, pre-drivers and the POD driver (its FFE a share of the slices)
xser d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b dpre dm dpost vdd_ser 0 ser8to1
xtx dpre dm dpost pu_en0 pu_en1 pu_en2 pu_en3 pu_en4 pu_en5 pu_en6 pu_en7 pu_en8 pu_en9 pu_en10 pu_en11 pu_en12 pu_en13 pu_en14 pu_en15 pu_en16 pu_en17 pd_en0 pd_en1 pd_en2 pd_en3 pd_en4 pd_en5 pd_en6 pd_en7 pd_en8 pd_en9 pd_en10 pd_en11 pd_en12 pd_en13 pd_en14 pd_en15 pd_en16 pd_en17 sel_pre0 sel_pre1 sel_pre2 sel_pre3 sel_pre4 sel_pre5 sel_pre6 sel_pre7 sel_pre8 sel_pre9 sel_pre10 sel_pre11 sel_pre12 sel_pre13 sel_pre14 sel_pre15 sel_pre16 sel_pre17 sel_post0 sel_post1 sel_post2 sel_post3 sel_post4 sel_post5 sel_post6 sel_post7 sel_post8 sel_post9 sel_post10 sel_post11 sel_post12 sel_post13 sel_post14 sel_post15 sel_post16 sel_post17 pad_tx vdd_txpre vddq_txdrv 0 tx_drv
*
* ---- the long channel, with the DQ's two neighbours
xch pad_tx pad_rx n1_near n1_far n2_near n2_far 0 chan_long
*
* ---- RX: ODT, Vref DAC, the two slicers, and the 1:8 demux. Its outputs load the des8to16 flops:
* each flop's D pin and clock pin stands as one kit INVx1 input (the flop's first gate), as in the
* rx_demux bench; the extracted flop itself would cost 24 devices and 786 parasitics each.
xrx pad_rx odt_en0 odt_en1 odt_en2 odt_en3 odt_en4 odt_en5 odt_en6 odt_en7 odt_en8 odt_en9 odt_en10 odt_en11 odt_en12 odt_en13 odt_en14 odt_en15 odt_en16 odt_en17 vref_code0 vref_code1 vref_code2 vref_code3 vref_code4 vref_code5 trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_r5 trim_f0 trim_f1 trim_f2 trim_f3 trim_f4 trim_f5 trim_cal ck_r ck_f q_r q_f vdd_rx vddq_rx 0 rx_dq
xdmx q_r q_f ck_r ck_f b0 b1 b2 b3 b4 b5 b6 b7 ck2_rx vdd_rx 0 rx_demux
xfl0 0 vbench b0 ff_d0 INVx1_ASAP7_75t_R
xfl1 0 vbench b1 ff_d1 INVx1_ASAP7_75t_R
xfl2 0 vbench b2 ff_d2 INVx1_ASAP7_75t_R
xfl3 0 vbench b3 ff_d3 INVx1_ASAP7_75t_R
xfl4 0 vbench b4 ff_d4 INVx1_ASAP7_75t_R
xfl5 0 vbench b5 ff_d5 INVx1_ASAP7_75t_R
xfl6 0 vbench b6 ff_d6 INVx1_ASAP7_75t_R
xfl7 0 vbench b7 ff_d7 INVx1_ASAP7_75t_R
xfc0 0 vbench ck2_rx ff_c0 INVx1_ASAP7_75t_R
xfc1 0 vbench ck2_rx ff_c1 INVx1_ASAP7_75t_R
xfc2 0 vbench ck2_rx ff_c2 INVx1_ASAP7_75t_R
xfc3 0 vbench ck2_rx ff_c3 INVx1_ASAP7_75t_R
xfc4 0 vbench ck2_rx ff_c4 INVx1_ASAP7_75t_R
xfc5 0 vbench ck2_rx ff_c5 INVx1_ASAP7_75t_R
xfc6 0 vbench ck2_rx ff_c6 INVx1_ASAP7_75t_R
xfc7 0 vbench ck2_rx ff_c7 INVx1_ASAP7_75t_R
*
* ---- DQS: a differential pair. Each line is a copy of the TX driver fed by a ser_mux2 on ck8
* (a = 1, b = 0 gives ck8 itself: 1010 at 16 Gb/s), the data's stage-3 mux (mo=5 nt=5 ntp=8), so
* the strobe has the data's last-stage delay. The copies' taps are off: sel_pre and sel_post low,
* and their dpre and dpost inputs held low, so each mux carries one cursor input's load, as the
* data's dm mux does. The pair rides one long channel as victim and neighbour 1 (coupled like a
* routed pair), with neighbour 2 an aggressor; ODT on both lines; then the receiver and the delay lines.
* The DQS muxes' clock stage is the tree's ck8 stage (spice/ser8to1.sp): a ck_buf mo=1 on each phase,
* a ck_xc across them, the stage ck_buf mo=3 and a ck_xc at the mux pins, so the strobe's duty is
* held to the pair's crossing as the data's is. Wire load on every net made here.
xpkd ck8 k8_dqs vdd_dqstx 0 ck_buf mo=1
xpkdb ck8b k8b_dqs vdd_dqstx 0 ck_buf mo=1
xxkd k8_dqs k8b_dqs vdd_dqstx 0 ck_xc nf=4
xckd k8_dqs ck8_dqs vdd_dqstx 0 ck_buf mo=3
xckdb k8b_dqs ck8b_dqs vdd_dqstx 0 ck_buf mo=3
xxcd ck8_dqs ck8b_dqs vdd_dqstx 0 ck_xc nf=4
cwk8d k8_dqs 0 {wire_ff*cap_scale*1f}
cwk8bd k8b_dqs 0 {wire_ff*cap_scale*1f}
cwc8d ck8_dqs 0 {wire_ff*cap_scale*1f}
cwc8bd ck8b_dqs 0 {wire_ff*cap_scale*1f}
cwdt dqs_d_t 0 {wire_ff*cap_scale*1f}
cwdc dqs_d_c 0 {wire_ff*cap_scale*1f}
xmdt vdd_dqstx 0 ck8_dqs ck8b_dqs dqs_d_t vdd_dqstx 0 ser_mux2 mo=5 nt=5 ntp=8
xmdc 0 vdd_dqstx ck8_dqs ck8b_dqs dqs_d_c vdd_dqstx 0 ser_mux2 mo=5 nt=5 ntp=8
xtxt dqs_tap_off dqs_d_t dqs_tap_off pu_en0 pu_en1 pu_en2 pu_en3 pu_en4 pu_en5 pu_en6 pu_en7 pu_en8 pu_en9 pu_en10 pu_en11 pu_en12 pu_en13 pu_en14 pu_en15 pu_en16 pu_en17 pd_en0 pd_en1 pd_en2 pd_en3 pd_en4 pd_en5 pd_en6 pd_en7 pd_en8 pd_en9 pd_en10 pd_en11 pd_en12 pd_en13 pd_en14 pd_en15 pd_en16 pd_en17 dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_t_tx vdd_dqstx vddq_dqstx 0 tx_drv
xtxc dqs_tap_off dqs_d_c dqs_tap_off pu_en0 pu_en1 pu_en2 pu_en3 pu_en4 pu_en5 pu_en6 pu_en7 pu_en8 pu_en9 pu_en10 pu_en11 pu_en12 pu_en13 pu_en14 pu_en15 pu_en16 pu_en17 pd_en0 pd_en1 pd_en2 pd_en3 pd_en4 pd_en5 pd_en6 pd_en7 pd_en8 pd_en9 pd_en10 pd_en11 pd_en12 pd_en13 pd_en14 pd_en15 pd_en16 pd_en17 dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_tap_off dqs_c_tx vdd_dqstx vddq_dqstx 0 tx_drv
xchd dqs_t_tx dqs_t_rx dqs_c_tx dqs_c_rx n3_near n3_far 0 chan_long
xodtt dqs_t_rx odt_en0 odt_en1 odt_en2 odt_en3 odt_en4 odt_en5 odt_en6 odt_en7 odt_en8 odt_en9 odt_en10 odt_en11 odt_en12 odt_en13 odt_en14 odt_en15 odt_en16 odt_en17 vdd_dqsrx vddq_dqsodt 0 odt
xodtc dqs_c_rx odt_en0 odt_en1 odt_en2 odt_en3 odt_en4 odt_en5 odt_en6 odt_en7 odt_en8 odt_en9 odt_en10 odt_en11 odt_en12 odt_en13 odt_en14 odt_en15 odt_en16 odt_en17 vdd_dqsrx vddq_dqsodt 0 odt
xdqs dqs_t_rx dqs_c_rx dly0 dly1 dly2 dly3 dly4 dly5 ck_r ck_f vdd_dqsrx 0 dqs_path
