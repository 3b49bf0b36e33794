* tx_drv: the segmented, constant-impedance POD driver of one DQ bit with its 3-tap FFE (hand-written level, leaf instances only).
*
* 18 dual-function pre-drivers (predrv) drive 33 resistor-plus-FinFET slices (drv_slice): 31 full, one half, one quarter.
* Each side takes an 18-bit hybrid code: bit 0 drives the quarter slice, bit 1 the half, bit 2 one full slice (binary),
* bits 3..17 two full slices each (the thermometer of the 7-bit ZQ code C >> 3); enabled units = C / 4, 0 .. 31.75.
* pu_en<i> enables the pull-up legs of group i (predrv en_p), pd_en<i> the pull-down legs (en_n); sel_pre<i> / sel_post<i>
* give group i the inverted pre- or post-cursor instead of the main cursor, so the FFE taps are a share of the calibrated
* units and the output impedance stays that of the enabled units whatever the data (the tap weight is the share of units).
* A full leg is about 800 ohm at tt with the pad at VDDQ/2: code 80 (20 units) is 40 ohm at tt. Measured
* (benches/tx_drv_tb.sp, tt, pad held at VDDQ/2): code 80 gives 39.97 ohm pull-up and 39.95 ohm pull-down, code 53
* 60.33 and 60.31 ohm (the codes nearest 40 and 60 ohm); R * code is constant within 0.01 % from code 40 to 82.
* sel_post<i> = 1 gives group i the inverted post cursor, not dpost, where dpost = bit n-1 while dm = bit n. With f the
* post units' share of the enabled units the pad carries the taps (1 - f) : -f (the steady high and low levels move
* toward each other, the eye centre stays), and the peak-to-peak de-emphasis is 20 log10(1 / (1 - 2 f)). Measured
* (benches/deemph_tb.sp, tt, code 80 into 60 ohm to VDDQ, no channel): bit 3 (f = 10 %) 1.88 dB, bits 3, 4 (20 %)
* 4.34 dB, bits 3, 4, 5 (30 %) 7.83 dB, against 1.94, 4.44 and 7.96 dB nominal.
* The enables are register paths, slower than the data path: a two-slice group's pull-up had not turned on 40 ps after
* its pu_en bit changed and was settled before 92 ps (benches/tx_drv_tb.sp, tt).
* Group sizes (predrv size, in quarter-slice units): 1, 2, 4, then 8 for bits 3..17.
* Wire load: one {wire_ff*cap_scale*1f} on each gp/gn route made here and on the pad net; the cursor inputs are loaded
* by their driver (18 predrv inputs of 2x3 fins each on each cursor net).
.subckt tx_drv dpre dm dpost
+ pu_en0 pu_en1 pu_en2 pu_en3 pu_en4 pu_en5 pu_en6 pu_en7 pu_en8 pu_en9 pu_en10 pu_en11 pu_en12 pu_en13 pu_en14 pu_en15 pu_en16 pu_en17
+ pd_en0 pd_en1 pd_en2 pd_en3 pd_en4 pd_en5 pd_en6 pd_en7 pd_en8 pd_en9 pd_en10 pd_en11 pd_en12 pd_en13 pd_en14 pd_en15 pd_en16 pd_en17
+ sel_pre0 sel_pre1 sel_pre2 sel_pre3 sel_pre4 sel_pre5 sel_pre6 sel_pre7 sel_pre8 sel_pre9 sel_pre10 sel_pre11 sel_pre12 sel_pre13 sel_pre14 sel_pre15 sel_pre16 sel_pre17
+ sel_post0 sel_post1 sel_post2 sel_post3 sel_post4 sel_post5 sel_post6 sel_post7 sel_post8 sel_post9 sel_post10 sel_post11 sel_post12 sel_post13 sel_post14 sel_post15 sel_post16 sel_post17
+ pad vdd vddq vss
xpd0 dm dpre dpost pu_en0 pd_en0 sel_pre0 sel_post0 gp0 gn0 vdd vss predrv size=1
xsl0 gp0 gn0 pad vddq vss drv_slice size=1
cgp0 gp0 vss {wire_ff*cap_scale*1f}
cgn0 gn0 vss {wire_ff*cap_scale*1f}
xpd1 dm dpre dpost pu_en1 pd_en1 sel_pre1 sel_post1 gp1 gn1 vdd vss predrv size=2
xsl1 gp1 gn1 pad vddq vss drv_slice size=2
cgp1 gp1 vss {wire_ff*cap_scale*1f}
cgn1 gn1 vss {wire_ff*cap_scale*1f}
xpd2 dm dpre dpost pu_en2 pd_en2 sel_pre2 sel_post2 gp2 gn2 vdd vss predrv size=4
xsl2 gp2 gn2 pad vddq vss drv_slice size=4
cgp2 gp2 vss {wire_ff*cap_scale*1f}
cgn2 gn2 vss {wire_ff*cap_scale*1f}
xpd3 dm dpre dpost pu_en3 pd_en3 sel_pre3 sel_post3 gp3 gn3 vdd vss predrv size=8
xsl3a gp3 gn3 pad vddq vss drv_slice size=4
xsl3b gp3 gn3 pad vddq vss drv_slice size=4
cgp3 gp3 vss {wire_ff*cap_scale*1f}
cgn3 gn3 vss {wire_ff*cap_scale*1f}
xpd4 dm dpre dpost pu_en4 pd_en4 sel_pre4 sel_post4 gp4 gn4 vdd vss predrv size=8
xsl4a gp4 gn4 pad vddq vss drv_slice size=4
xsl4b gp4 gn4 pad vddq vss drv_slice size=4
cgp4 gp4 vss {wire_ff*cap_scale*1f}
cgn4 gn4 vss {wire_ff*cap_scale*1f}
xpd5 dm dpre dpost pu_en5 pd_en5 sel_pre5 sel_post5 gp5 gn5 vdd vss predrv size=8
xsl5a gp5 gn5 pad vddq vss drv_slice size=4
xsl5b gp5 gn5 pad vddq vss drv_slice size=4
cgp5 gp5 vss {wire_ff*cap_scale*1f}
cgn5 gn5 vss {wire_ff*cap_scale*1f}
xpd6 dm dpre dpost pu_en6 pd_en6 sel_pre6 sel_post6 gp6 gn6 vdd vss predrv size=8
xsl6a gp6 gn6 pad vddq vss drv_slice size=4
xsl6b gp6 gn6 pad vddq vss drv_slice size=4
cgp6 gp6 vss {wire_ff*cap_scale*1f}
cgn6 gn6 vss {wire_ff*cap_scale*1f}
xpd7 dm dpre dpost pu_en7 pd_en7 sel_pre7 sel_post7 gp7 gn7 vdd vss predrv size=8
xsl7a gp7 gn7 pad vddq vss drv_slice size=4
xsl7b gp7 gn7 pad vddq vss drv_slice size=4
cgp7 gp7 vss {wire_ff*cap_scale*1f}
cgn7 gn7 vss {wire_ff*cap_scale*1f}
xpd8 dm dpre dpost pu_en8 pd_en8 sel_pre8 sel_post8 gp8 gn8 vdd vss predrv size=8
xsl8a gp8 gn8 pad vddq vss drv_slice size=4
xsl8b gp8 gn8 pad vddq vss drv_slice size=4
cgp8 gp8 vss {wire_ff*cap_scale*1f}
cgn8 gn8 vss {wire_ff*cap_scale*1f}
xpd9 dm dpre dpost pu_en9 pd_en9 sel_pre9 sel_post9 gp9 gn9 vdd vss predrv size=8
xsl9a gp9 gn9 pad vddq vss drv_slice size=4
xsl9b gp9 gn9 pad vddq vss drv_slice size=4
cgp9 gp9 vss {wire_ff*cap_scale*1f}
cgn9 gn9 vss {wire_ff*cap_scale*1f}
xpd10 dm dpre dpost pu_en10 pd_en10 sel_pre10 sel_post10 gp10 gn10 vdd vss predrv size=8
xsl10a gp10 gn10 pad vddq vss drv_slice size=4
xsl10b gp10 gn10 pad vddq vss drv_slice size=4
cgp10 gp10 vss {wire_ff*cap_scale*1f}
cgn10 gn10 vss {wire_ff*cap_scale*1f}
xpd11 dm dpre dpost pu_en11 pd_en11 sel_pre11 sel_post11 gp11 gn11 vdd vss predrv size=8
xsl11a gp11 gn11 pad vddq vss drv_slice size=4
xsl11b gp11 gn11 pad vddq vss drv_slice size=4
cgp11 gp11 vss {wire_ff*cap_scale*1f}
cgn11 gn11 vss {wire_ff*cap_scale*1f}
xpd12 dm dpre dpost pu_en12 pd_en12 sel_pre12 sel_post12 gp12 gn12 vdd vss predrv size=8
xsl12a gp12 gn12 pad vddq vss drv_slice size=4
xsl12b gp12 gn12 pad vddq vss drv_slice size=4
cgp12 gp12 vss {wire_ff*cap_scale*1f}
cgn12 gn12 vss {wire_ff*cap_scale*1f}
xpd13 dm dpre dpost pu_en13 pd_en13 sel_pre13 sel_post13 gp13 gn13 vdd vss predrv size=8
xsl13a gp13 gn13 pad vddq vss drv_slice size=4
xsl13b gp13 gn13 pad vddq vss drv_slice size=4
cgp13 gp13 vss {wire_ff*cap_scale*1f}
cgn13 gn13 vss {wire_ff*cap_scale*1f}
xpd14 dm dpre dpost pu_en14 pd_en14 sel_pre14 sel_post14 gp14 gn14 vdd vss predrv size=8
xsl14a gp14 gn14 pad vddq vss drv_slice size=4
xsl14b gp14 gn14 pad vddq vss drv_slice size=4
cgp14 gp14 vss {wire_ff*cap_scale*1f}
cgn14 gn14 vss {wire_ff*cap_scale*1f}
xpd15 dm dpre dpost pu_en15 pd_en15 sel_pre15 sel_post15 gp15 gn15 vdd vss predrv size=8
xsl15a gp15 gn15 pad vddq vss drv_slice size=4
xsl15b gp15 gn15 pad vddq vss drv_slice size=4
cgp15 gp15 vss {wire_ff*cap_scale*1f}
cgn15 gn15 vss {wire_ff*cap_scale*1f}
xpd16 dm dpre dpost pu_en16 pd_en16 sel_pre16 sel_post16 gp16 gn16 vdd vss predrv size=8
xsl16a gp16 gn16 pad vddq vss drv_slice size=4
xsl16b gp16 gn16 pad vddq vss drv_slice size=4
cgp16 gp16 vss {wire_ff*cap_scale*1f}
cgn16 gn16 vss {wire_ff*cap_scale*1f}
xpd17 dm dpre dpost pu_en17 pd_en17 sel_pre17 sel_post17 gp17 gn17 vdd vss predrv size=8
xsl17a gp17 gn17 pad vddq vss drv_slice size=4
xsl17b gp17 gn17 pad vddq vss drv_slice size=4
cgp17 gp17 vss {wire_ff*cap_scale*1f}
cgn17 gn17 vss {wire_ff*cap_scale*1f}
cpad pad vss {wire_ff*cap_scale*1f}
.ends tx_drv
