* tx_drv: the segmented, constant-impedance POD driver of one DQ bit with its 3-tap FFE (hand-written level, leaf instances only).
*
* 18 dual-function pre-drivers (predrv) drive 33 resistor-plus-FinFET slices (drv_slice): 31 full, one half, one quarter.
* Each side takes an 18-bit hybrid code: bit 0 drives the quarter slice, bit 1 the half, bit 2 one full slice (binary),
* bits 3..17 two full slices each (the thermometer of the 7-bit ZQ code C >> 3); enabled units = C / 4, 0 .. 31.75.
* pu_en<i> enables the pull-up legs of group i (predrv en_p), pd_en<i> the pull-down legs (en_n); sel_pre<i> / sel_post<i>
* give group i the inverted pre- or post-cursor instead of the main cursor, so the FFE taps are a share of the calibrated
* units and the output impedance stays that of the enabled units whatever the data (the tap weight is the share of units).
* A full leg is about 800 ohm at tt with the pad at VDDQ/2: code 80 (20 units) is 40 ohm at tt. Measured
* (benches/tx_drv_tb.sp, pad held at VDDQ/2): at tt code 80 gives 39.97 ohm pull-up and 39.95 ohm
* pull-down, code 53 60.33 and 60.31 ohm (the codes nearest 40 and 60 ohm), R * code constant within 0.01 % from code 40 to
* 80; at ss code 80 gives 52.47 and 50.86 ohm, code 53 79.19 and 76.78 ohm (the ZQ search sets the code there). The
* cursor buffers left these within 0.1 % (signoff sim signoff/bytepodslice.toml tx_drv --corner tt, and --corner ss).
* sel_post<i> = 1 gives group i the inverted post cursor, not dpost, where dpost = bit n-1 while dm = bit n. With f the
* post units' share of the enabled units the pad carries the taps (1 - f) : -f (the steady high and low levels move
* toward each other, the eye centre stays), and the peak-to-peak de-emphasis is 20 log10(1 / (1 - 2 f)). Measured
* (benches/deemph_tb.sp, code 80 into 60 ohm to VDDQ, no channel): bit 3 (f = 10 %) 1.88 dB at tt, 1.86 dB at ss,
* bits 3, 4 (20 %) 4.34 / 4.30 dB, bits 3, 4, 5 (30 %) 7.83 / 7.78 dB, against 1.94, 4.44 and 7.96 dB nominal.
* The enables are register paths, slower than the data path: a two-slice group's pull-up had not turned on 40 ps after
* its pu_en bit changed and was settled before 92 ps (benches/tx_drv_tb.sp, tt, before the cursor buffers were added;
* the enable path did not change).
* Group sizes (predrv size, in quarter-slice units): 1, 2, 4, then 8 for bits 3..17.
*
* Cursor distribution (each of dpre, dm, dpost feeds 18 predrv pins). Floorplan estimate: the 33 slices stand in one row
* along the pad at a pitch of 1.5 um (a full slice's 44 + 32 fins are about 0.6 um of gates at the kit's 54 nm gate
* pitch in 4-fin fingers, beside them its two resistors and its share of the pre-driver; the half and quarter slices take
* a pitch each), a row of 33 x 1.5 = 49.5 um, about one pad pitch; the serializer's last stage sits 5 um from the row's
* middle. Wire capacitance: 0.2 fF/um, an assumption (the kit's documents under $PDK_ROOT/asap7/docs are the design rule
* manual, which gives widths and pitches but no capacitance; 0.2 fF/um is the usual figure for a minimum-width lower-metal
* line between neighbours), at wire_ff = 0.15 and scaled with wire_ff (and cap_scale), so the doubled-wire runs double it.
* Per cursor c:
*   stub    c (the port) from the mux to b1 at the row's middle, 5 um:                         1.0 fF  (crs)
*   b1      ctl_inv mo=32 (64 + 64 fins) at the row's middle, c -> c_t
*   trunk   c_t from b1 to the three b2 at 1/6, 1/2 and 5/6 of the row, 2 x 16.5 um:            6.6 fF  (crt)
*   b2      ctl_inv mo=20 (40 + 40 fins), one per third of the row, c_t -> c_a, c_b, c_c
*   branch  each c_r along its third of the row, 16.5 um:                                      3.3 fF  (crb)
*   region a = groups 0..6 (0.25 + 0.5 + 1 + 8 slices, pins of 3 x 12 + 4 x 24 fins), b = groups 7..12 (12 slices,
*   6 x 24 fins), c = groups 13..17 (10 slices, 5 x 24 fins).
* 54.5 um and 10.9 fF of route a cursor in all, against the 18 wire loads (2.7 fF) of the former single-net fan-out,
* which loaded the mux with 18 pre-driver input inverters. b1 and b2 invert twice, so each predrv pin carries its cursor
* in its own polarity. Sizes: b1 drives 6.6 fF and three b2 inputs (about 11 fF), b2 its 3.3 fF branch and up to 132 pin
* fins (about 7 fF): a stage effort near 3 each with the mux's mo=5 output stage ahead (sizing deck at ss: b1 8.7 /
* 8.9 ps and b2 7.4 / 7.1 ps rising / falling). ctl_inv's text gives the reason for its lvt.
* Long nets, by length at the same 0.2 fF/um (scaled with wire_ff): the pad row, 49.5 um, 9.9 fF at wire_ff = 0.15, of
* which each of the 33 drv_slice cells carries one unit wire load on its pad pin and cpad the rest (66 - 33 units);
* the gp / gn route of a two-slice group (groups 3..17) spans two slice pitches, 3 um, 0.6 fF, of which the predrv
* carries one unit on its output and cgp / cgn the other three; a one-slice group (0..2) sits in one pitch, 1.5 um,
* 0.3 fF: the predrv's unit and one here. Each ctl_inv carries its output's own unit; the route loads above are
* on the cursor nets.
.subckt tx_drv dpre dm dpost
+ pu_en0 pu_en1 pu_en2 pu_en3 pu_en4 pu_en5 pu_en6 pu_en7 pu_en8 pu_en9 pu_en10 pu_en11 pu_en12 pu_en13 pu_en14 pu_en15 pu_en16 pu_en17
+ pd_en0 pd_en1 pd_en2 pd_en3 pd_en4 pd_en5 pd_en6 pd_en7 pd_en8 pd_en9 pd_en10 pd_en11 pd_en12 pd_en13 pd_en14 pd_en15 pd_en16 pd_en17
+ sel_pre0 sel_pre1 sel_pre2 sel_pre3 sel_pre4 sel_pre5 sel_pre6 sel_pre7 sel_pre8 sel_pre9 sel_pre10 sel_pre11 sel_pre12 sel_pre13 sel_pre14 sel_pre15 sel_pre16 sel_pre17
+ sel_post0 sel_post1 sel_post2 sel_post3 sel_post4 sel_post5 sel_post6 sel_post7 sel_post8 sel_post9 sel_post10 sel_post11 sel_post12 sel_post13 sel_post14 sel_post15 sel_post16 sel_post17
+ pad vdd vddq vss
* ---- cursor distribution: per cursor, b1 at the row's middle, then one b2 per third of the row
xb1dm dm dm_t vdd vss ctl_inv mo=32
xb2dma dm_t dm_a vdd vss ctl_inv mo=20
xb2dmb dm_t dm_b vdd vss ctl_inv mo=20
xb2dmc dm_t dm_c vdd vss ctl_inv mo=20
xb1dpre dpre dpre_t vdd vss ctl_inv mo=32
xb2dprea dpre_t dpre_a vdd vss ctl_inv mo=20
xb2dpreb dpre_t dpre_b vdd vss ctl_inv mo=20
xb2dprec dpre_t dpre_c vdd vss ctl_inv mo=20
xb1dpost dpost dpost_t vdd vss ctl_inv mo=32
xb2dposta dpost_t dpost_a vdd vss ctl_inv mo=20
xb2dpostb dpost_t dpost_b vdd vss ctl_inv mo=20
xb2dpostc dpost_t dpost_c vdd vss ctl_inv mo=20
* ---- route loads (0.2 fF/um at wire_ff = 0.15, scaled with wire_ff and cap_scale): stub 5 um on each cursor
* input, trunk 33 um on each b1 output, branch 16.5 um on each b2 output
crsdm dm vss {5*0.2/0.15*wire_ff*cap_scale*1f}
crtdm dm_t vss {33*0.2/0.15*wire_ff*cap_scale*1f}
crbdma dm_a vss {16.5*0.2/0.15*wire_ff*cap_scale*1f}
crbdmb dm_b vss {16.5*0.2/0.15*wire_ff*cap_scale*1f}
crbdmc dm_c vss {16.5*0.2/0.15*wire_ff*cap_scale*1f}
crsdpre dpre vss {5*0.2/0.15*wire_ff*cap_scale*1f}
crtdpre dpre_t vss {33*0.2/0.15*wire_ff*cap_scale*1f}
crbdprea dpre_a vss {16.5*0.2/0.15*wire_ff*cap_scale*1f}
crbdpreb dpre_b vss {16.5*0.2/0.15*wire_ff*cap_scale*1f}
crbdprec dpre_c vss {16.5*0.2/0.15*wire_ff*cap_scale*1f}
crsdpost dpost vss {5*0.2/0.15*wire_ff*cap_scale*1f}
crtdpost dpost_t vss {33*0.2/0.15*wire_ff*cap_scale*1f}
crbdposta dpost_a vss {16.5*0.2/0.15*wire_ff*cap_scale*1f}
crbdpostb dpost_b vss {16.5*0.2/0.15*wire_ff*cap_scale*1f}
crbdpostc dpost_c vss {16.5*0.2/0.15*wire_ff*cap_scale*1f}
* ---- the 18 slice groups: region a = groups 0..6, b = 7..12, c = 13..17
xpd0 dm_a dpre_a dpost_a pu_en0 pd_en0 sel_pre0 sel_post0 gp0 gn0 vdd vss predrv size=1
xsl0 gp0 gn0 pad vddq vss drv_slice size=1
cgp0 gp0 vss {(1.5*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn0 gn0 vss {(1.5*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd1 dm_a dpre_a dpost_a pu_en1 pd_en1 sel_pre1 sel_post1 gp1 gn1 vdd vss predrv size=2
xsl1 gp1 gn1 pad vddq vss drv_slice size=2
cgp1 gp1 vss {(1.5*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn1 gn1 vss {(1.5*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd2 dm_a dpre_a dpost_a pu_en2 pd_en2 sel_pre2 sel_post2 gp2 gn2 vdd vss predrv size=4
xsl2 gp2 gn2 pad vddq vss drv_slice size=4
cgp2 gp2 vss {(1.5*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn2 gn2 vss {(1.5*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd3 dm_a dpre_a dpost_a pu_en3 pd_en3 sel_pre3 sel_post3 gp3 gn3 vdd vss predrv size=8
xsl3a gp3 gn3 pad vddq vss drv_slice size=4
xsl3b gp3 gn3 pad vddq vss drv_slice size=4
cgp3 gp3 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn3 gn3 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd4 dm_a dpre_a dpost_a pu_en4 pd_en4 sel_pre4 sel_post4 gp4 gn4 vdd vss predrv size=8
xsl4a gp4 gn4 pad vddq vss drv_slice size=4
xsl4b gp4 gn4 pad vddq vss drv_slice size=4
cgp4 gp4 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn4 gn4 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd5 dm_a dpre_a dpost_a pu_en5 pd_en5 sel_pre5 sel_post5 gp5 gn5 vdd vss predrv size=8
xsl5a gp5 gn5 pad vddq vss drv_slice size=4
xsl5b gp5 gn5 pad vddq vss drv_slice size=4
cgp5 gp5 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn5 gn5 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd6 dm_a dpre_a dpost_a pu_en6 pd_en6 sel_pre6 sel_post6 gp6 gn6 vdd vss predrv size=8
xsl6a gp6 gn6 pad vddq vss drv_slice size=4
xsl6b gp6 gn6 pad vddq vss drv_slice size=4
cgp6 gp6 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn6 gn6 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd7 dm_b dpre_b dpost_b pu_en7 pd_en7 sel_pre7 sel_post7 gp7 gn7 vdd vss predrv size=8
xsl7a gp7 gn7 pad vddq vss drv_slice size=4
xsl7b gp7 gn7 pad vddq vss drv_slice size=4
cgp7 gp7 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn7 gn7 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd8 dm_b dpre_b dpost_b pu_en8 pd_en8 sel_pre8 sel_post8 gp8 gn8 vdd vss predrv size=8
xsl8a gp8 gn8 pad vddq vss drv_slice size=4
xsl8b gp8 gn8 pad vddq vss drv_slice size=4
cgp8 gp8 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn8 gn8 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd9 dm_b dpre_b dpost_b pu_en9 pd_en9 sel_pre9 sel_post9 gp9 gn9 vdd vss predrv size=8
xsl9a gp9 gn9 pad vddq vss drv_slice size=4
xsl9b gp9 gn9 pad vddq vss drv_slice size=4
cgp9 gp9 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn9 gn9 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd10 dm_b dpre_b dpost_b pu_en10 pd_en10 sel_pre10 sel_post10 gp10 gn10 vdd vss predrv size=8
xsl10a gp10 gn10 pad vddq vss drv_slice size=4
xsl10b gp10 gn10 pad vddq vss drv_slice size=4
cgp10 gp10 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn10 gn10 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd11 dm_b dpre_b dpost_b pu_en11 pd_en11 sel_pre11 sel_post11 gp11 gn11 vdd vss predrv size=8
xsl11a gp11 gn11 pad vddq vss drv_slice size=4
xsl11b gp11 gn11 pad vddq vss drv_slice size=4
cgp11 gp11 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn11 gn11 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd12 dm_b dpre_b dpost_b pu_en12 pd_en12 sel_pre12 sel_post12 gp12 gn12 vdd vss predrv size=8
xsl12a gp12 gn12 pad vddq vss drv_slice size=4
xsl12b gp12 gn12 pad vddq vss drv_slice size=4
cgp12 gp12 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn12 gn12 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd13 dm_c dpre_c dpost_c pu_en13 pd_en13 sel_pre13 sel_post13 gp13 gn13 vdd vss predrv size=8
xsl13a gp13 gn13 pad vddq vss drv_slice size=4
xsl13b gp13 gn13 pad vddq vss drv_slice size=4
cgp13 gp13 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn13 gn13 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd14 dm_c dpre_c dpost_c pu_en14 pd_en14 sel_pre14 sel_post14 gp14 gn14 vdd vss predrv size=8
xsl14a gp14 gn14 pad vddq vss drv_slice size=4
xsl14b gp14 gn14 pad vddq vss drv_slice size=4
cgp14 gp14 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn14 gn14 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd15 dm_c dpre_c dpost_c pu_en15 pd_en15 sel_pre15 sel_post15 gp15 gn15 vdd vss predrv size=8
xsl15a gp15 gn15 pad vddq vss drv_slice size=4
xsl15b gp15 gn15 pad vddq vss drv_slice size=4
cgp15 gp15 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn15 gn15 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd16 dm_c dpre_c dpost_c pu_en16 pd_en16 sel_pre16 sel_post16 gp16 gn16 vdd vss predrv size=8
xsl16a gp16 gn16 pad vddq vss drv_slice size=4
xsl16b gp16 gn16 pad vddq vss drv_slice size=4
cgp16 gp16 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn16 gn16 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
xpd17 dm_c dpre_c dpost_c pu_en17 pd_en17 sel_pre17 sel_post17 gp17 gn17 vdd vss predrv size=8
xsl17a gp17 gn17 pad vddq vss drv_slice size=4
xsl17b gp17 gn17 pad vddq vss drv_slice size=4
cgp17 gp17 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cgn17 gn17 vss {(3*0.2/0.15 - 1)*wire_ff*cap_scale*1f}
cpad pad vss {(49.5*0.2/0.15 - 33)*wire_ff*cap_scale*1f}
.ends tx_drv
