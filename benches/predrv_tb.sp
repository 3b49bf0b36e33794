predrv bench: delay, cursor-path matching and break-before-make of the dual-function pre-driver
* Three predrv (size=8, a two-full-slice group) run side by side at 16 Gb/s: xa passes the main cursor (dm),
* xb the pre cursor (sel_pre=1) and xc the post cursor (sel_post=1). The selected input of xa carries the pattern P1,
* those of xb and xc its complement (the taps invert, so d is the same bit stream on all three paths and each edge
* is compared with the same history); the unselected inputs carry a third pattern P2, so a leak of a parked path would show. Every input
* pattern comes from a PWL source (10 ps edges) behind a kit BUFx4_ASAP7_75t_R; the select and enable lines are
* static register bits, held by ctl_inv cells. Each predrv drives its real load, two full drv_slice legs (size=4 each), whose pad
* sits on the two-slice share of the lane: 600 ohm to vddq (a tenth of the 60 ohm ODT, as the group is a tenth
* of the 40 ohm driver) and 20 fF (a tenth of the 200 fF pad and ESD).
* Delay reference: every delay runs from the path's own selected cursor input pin at its predrv crossing vdd/2
* (net d1 at xa's dm; net d1b at xb's dpre and at xc's dpost) to that predrv's gp or gn crossing vdd/2 (dp_* and dn_*,
* with ti_* the input crossing). The kit buffers that make d1 and d1b are outside every delay: their arrival skew (the
* printed ti_a* minus ti_b*) drops out, and what stays is each path's delay at the edge it gets at its own pin.
* Figures (ps): tpd_gp_*, tpd_gn_* the worst (tpd_min the least) of those delays over the edges of P1 and the
* three paths; match_ps: for each of the eight P1 edges (four rising, four falling) and for gp and gn apart, the
* largest minus the smallest of the three paths' delays (the same gp or gn edge on all three, the taps getting the
* complementary input edge), and match_ps is the worst of these 16 spreads; gap50 the least time between the
* turning-off gate and the turning-on gate passing vdd/2 (gp low and gn high never together if > 0); gapvt the same
* with 0.2 V from the rail as the conduction point.
* supplies ramp up in 20 ps and the run starts from zero (uic): the operating-point solve does not converge
* with several extracted kit-cell netlists in one deck, a transient from power-up does
vdd vdd 0 pwl(0 0 20p {vdd})
vddq vddq 0 pwl(0 0 20p {vdd})
vp1 p1 0 pwl(0p 0 82.5p 0 92.5p {vdd} 145.0p {vdd} 155.0p 0 207.5p 0 217.5p {vdd} 332.5p {vdd} 342.5p 0 457.5p 0 467.5p {vdd} 645.0p {vdd} 655.0p 0 832.5p 0 842.5p {vdd} 895.0p {vdd} 905.0p 0 1082.5p 0 1092.5p {vdd} 1145.0p {vdd} 1155.0p 0 1207.5p 0 1217.5p {vdd} 1332.5p {vdd} 1342.5p 0 1457.5p 0 1467.5p {vdd} 1645.0p {vdd} 1655.0p 0 1832.5p 0 1842.5p {vdd} 1895.0p {vdd} 1905.0p 0 2082.5p 0 2092.5p {vdd} 2145.0p {vdd} 2155.0p 0 2207.5p 0 2217.5p {vdd} 2332.5p {vdd} 2342.5p 0 2457.5p 0 2467.5p {vdd} 2645.0p {vdd} 2655.0p 0 2832.5p 0 2842.5p {vdd} 2895.0p {vdd} 2905.0p 0)
vp2 p2 0 pwl(0p 0 20.0p 0 30.0p {vdd} 145.0p {vdd} 155.0p 0 332.5p 0 342.5p {vdd} 395.0p {vdd} 405.0p 0 457.5p 0 467.5p {vdd} 582.5p {vdd} 592.5p 0 645.0p 0 655.0p {vdd} 707.5p {vdd} 717.5p 0 832.5p 0 842.5p {vdd} 957.5p {vdd} 967.5p 0 1020.0p 0 1030.0p {vdd} 1145.0p {vdd} 1155.0p 0 1332.5p 0 1342.5p {vdd} 1395.0p {vdd} 1405.0p 0 1457.5p 0 1467.5p {vdd} 1582.5p {vdd} 1592.5p 0 1645.0p 0 1655.0p {vdd} 1707.5p {vdd} 1717.5p 0 1832.5p 0 1842.5p {vdd} 1957.5p {vdd} 1967.5p 0 2020.0p 0 2030.0p {vdd} 2145.0p {vdd} 2155.0p 0 2332.5p 0 2342.5p {vdd} 2395.0p {vdd} 2405.0p 0 2457.5p 0 2467.5p {vdd} 2582.5p {vdd} 2592.5p 0 2645.0p 0 2655.0p {vdd} 2707.5p {vdd} 2717.5p 0 2832.5p 0 2842.5p {vdd} 2957.5p {vdd} 2967.5p 0)
vp1b p1b 0 pwl(0p 0 20.0p 0 30.0p {vdd} 82.5p {vdd} 92.5p 0 145.0p 0 155.0p {vdd} 207.5p {vdd} 217.5p 0 332.5p 0 342.5p {vdd} 457.5p {vdd} 467.5p 0 645.0p 0 655.0p {vdd} 832.5p {vdd} 842.5p 0 895.0p 0 905.0p {vdd} 1082.5p {vdd} 1092.5p 0 1145.0p 0 1155.0p {vdd} 1207.5p {vdd} 1217.5p 0 1332.5p 0 1342.5p {vdd} 1457.5p {vdd} 1467.5p 0 1645.0p 0 1655.0p {vdd} 1832.5p {vdd} 1842.5p 0 1895.0p 0 1905.0p {vdd} 2082.5p {vdd} 2092.5p 0 2145.0p 0 2155.0p {vdd} 2207.5p {vdd} 2217.5p 0 2332.5p 0 2342.5p {vdd} 2457.5p {vdd} 2467.5p 0 2645.0p 0 2655.0p {vdd} 2832.5p {vdd} 2842.5p 0 2895.0p 0 2905.0p {vdd})
* data: one kit buffer carries P1 to xa, one its complement to xb and xc, a third P2 to the six unselected inputs
xbp1 0 vdd p1 d1 BUFx4_ASAP7_75t_R
xbp1b 0 vdd p1b d1b BUFx4_ASAP7_75t_R
xbp2 0 vdd p2 d2 BUFx4_ASAP7_75t_R
* static register lines through the control-line inverter leaf (ctl_inv), from DC levels
xien enb en vdd 0 ctl_inv
xis0 s0b s0 vdd 0 ctl_inv
xis1 s1b s1 vdd 0 ctl_inv
ven enb 0 0
vs0 s0b 0 pwl(0 0 20p {vdd})
vs1 s1b 0 0
xa d1 d2 d2 en en s0 s0 gpa gna vdd 0 predrv size=8
xb d2 d1b d2 en en s1 s0 gpb gnb vdd 0 predrv size=8
xc d2 d2 d1b en en s0 s1 gpc gnc vdd 0 predrv size=8
xs1a gpa gna pada vddq 0 drv_slice size=4
xs2a gpa gna pada vddq 0 drv_slice size=4
rta vddq pada {600*res_scale}
cta pada 0 {20e-15*cap_scale}
xs1b gpb gnb padb vddq 0 drv_slice size=4
xs2b gpb gnb padb vddq 0 drv_slice size=4
rtb vddq padb {600*res_scale}
ctb padb 0 {20e-15*cap_scale}
xs1c gpc gnc padc vddq 0 drv_slice size=4
xs2c gpc gnc padc vddq 0 drv_slice size=4
rtc vddq padc {600*res_scale}
ctc padc 0 {20e-15*cap_scale}
.tran 0.25p 2.1n uic
.meas tran ti_a1087 when v(d1)={vdd/2} rise=1 td=1067.5p
.meas tran tp_a1087 when v(gpa)={vdd/2} fall=1 td=1067.5p
.meas tran tn_a1087 when v(gna)={vdd/2} fall=1 td=1067.5p
.meas tran vo_a1087 when v(gna)=0.2 fall=1 td=1067.5p
.meas tran vn_a1087 when v(gpa)={vdd-0.2} fall=1 td=1067.5p
.meas tran g5_a1087 param='tp_a1087-tn_a1087'
.meas tran gv_a1087 param='vn_a1087-vo_a1087'
.meas tran dp_a1087 param='tp_a1087-ti_a1087'
.meas tran dn_a1087 param='tn_a1087-ti_a1087'
.meas tran ti_b1087 when v(d1b)={vdd/2} fall=1 td=1067.5p
.meas tran tp_b1087 when v(gpb)={vdd/2} fall=1 td=1067.5p
.meas tran tn_b1087 when v(gnb)={vdd/2} fall=1 td=1067.5p
.meas tran vo_b1087 when v(gnb)=0.2 fall=1 td=1067.5p
.meas tran vn_b1087 when v(gpb)={vdd-0.2} fall=1 td=1067.5p
.meas tran g5_b1087 param='tp_b1087-tn_b1087'
.meas tran gv_b1087 param='vn_b1087-vo_b1087'
.meas tran dp_b1087 param='tp_b1087-ti_b1087'
.meas tran dn_b1087 param='tn_b1087-ti_b1087'
.meas tran ti_c1087 when v(d1b)={vdd/2} fall=1 td=1067.5p
.meas tran tp_c1087 when v(gpc)={vdd/2} fall=1 td=1067.5p
.meas tran tn_c1087 when v(gnc)={vdd/2} fall=1 td=1067.5p
.meas tran vo_c1087 when v(gnc)=0.2 fall=1 td=1067.5p
.meas tran vn_c1087 when v(gpc)={vdd-0.2} fall=1 td=1067.5p
.meas tran g5_c1087 param='tp_c1087-tn_c1087'
.meas tran gv_c1087 param='vn_c1087-vo_c1087'
.meas tran dp_c1087 param='tp_c1087-ti_c1087'
.meas tran dn_c1087 param='tn_c1087-ti_c1087'
.meas tran ti_a1212 when v(d1)={vdd/2} rise=1 td=1192.5p
.meas tran tp_a1212 when v(gpa)={vdd/2} fall=1 td=1192.5p
.meas tran tn_a1212 when v(gna)={vdd/2} fall=1 td=1192.5p
.meas tran vo_a1212 when v(gna)=0.2 fall=1 td=1192.5p
.meas tran vn_a1212 when v(gpa)={vdd-0.2} fall=1 td=1192.5p
.meas tran g5_a1212 param='tp_a1212-tn_a1212'
.meas tran gv_a1212 param='vn_a1212-vo_a1212'
.meas tran dp_a1212 param='tp_a1212-ti_a1212'
.meas tran dn_a1212 param='tn_a1212-ti_a1212'
.meas tran ti_b1212 when v(d1b)={vdd/2} fall=1 td=1192.5p
.meas tran tp_b1212 when v(gpb)={vdd/2} fall=1 td=1192.5p
.meas tran tn_b1212 when v(gnb)={vdd/2} fall=1 td=1192.5p
.meas tran vo_b1212 when v(gnb)=0.2 fall=1 td=1192.5p
.meas tran vn_b1212 when v(gpb)={vdd-0.2} fall=1 td=1192.5p
.meas tran g5_b1212 param='tp_b1212-tn_b1212'
.meas tran gv_b1212 param='vn_b1212-vo_b1212'
.meas tran dp_b1212 param='tp_b1212-ti_b1212'
.meas tran dn_b1212 param='tn_b1212-ti_b1212'
.meas tran ti_c1212 when v(d1b)={vdd/2} fall=1 td=1192.5p
.meas tran tp_c1212 when v(gpc)={vdd/2} fall=1 td=1192.5p
.meas tran tn_c1212 when v(gnc)={vdd/2} fall=1 td=1192.5p
.meas tran vo_c1212 when v(gnc)=0.2 fall=1 td=1192.5p
.meas tran vn_c1212 when v(gpc)={vdd-0.2} fall=1 td=1192.5p
.meas tran g5_c1212 param='tp_c1212-tn_c1212'
.meas tran gv_c1212 param='vn_c1212-vo_c1212'
.meas tran dp_c1212 param='tp_c1212-ti_c1212'
.meas tran dn_c1212 param='tn_c1212-ti_c1212'
.meas tran ti_a1462 when v(d1)={vdd/2} rise=1 td=1442.5p
.meas tran tp_a1462 when v(gpa)={vdd/2} fall=1 td=1442.5p
.meas tran tn_a1462 when v(gna)={vdd/2} fall=1 td=1442.5p
.meas tran vo_a1462 when v(gna)=0.2 fall=1 td=1442.5p
.meas tran vn_a1462 when v(gpa)={vdd-0.2} fall=1 td=1442.5p
.meas tran g5_a1462 param='tp_a1462-tn_a1462'
.meas tran gv_a1462 param='vn_a1462-vo_a1462'
.meas tran dp_a1462 param='tp_a1462-ti_a1462'
.meas tran dn_a1462 param='tn_a1462-ti_a1462'
.meas tran ti_b1462 when v(d1b)={vdd/2} fall=1 td=1442.5p
.meas tran tp_b1462 when v(gpb)={vdd/2} fall=1 td=1442.5p
.meas tran tn_b1462 when v(gnb)={vdd/2} fall=1 td=1442.5p
.meas tran vo_b1462 when v(gnb)=0.2 fall=1 td=1442.5p
.meas tran vn_b1462 when v(gpb)={vdd-0.2} fall=1 td=1442.5p
.meas tran g5_b1462 param='tp_b1462-tn_b1462'
.meas tran gv_b1462 param='vn_b1462-vo_b1462'
.meas tran dp_b1462 param='tp_b1462-ti_b1462'
.meas tran dn_b1462 param='tn_b1462-ti_b1462'
.meas tran ti_c1462 when v(d1b)={vdd/2} fall=1 td=1442.5p
.meas tran tp_c1462 when v(gpc)={vdd/2} fall=1 td=1442.5p
.meas tran tn_c1462 when v(gnc)={vdd/2} fall=1 td=1442.5p
.meas tran vo_c1462 when v(gnc)=0.2 fall=1 td=1442.5p
.meas tran vn_c1462 when v(gpc)={vdd-0.2} fall=1 td=1442.5p
.meas tran g5_c1462 param='tp_c1462-tn_c1462'
.meas tran gv_c1462 param='vn_c1462-vo_c1462'
.meas tran dp_c1462 param='tp_c1462-ti_c1462'
.meas tran dn_c1462 param='tn_c1462-ti_c1462'
.meas tran ti_a1837 when v(d1)={vdd/2} rise=1 td=1817.5p
.meas tran tp_a1837 when v(gpa)={vdd/2} fall=1 td=1817.5p
.meas tran tn_a1837 when v(gna)={vdd/2} fall=1 td=1817.5p
.meas tran vo_a1837 when v(gna)=0.2 fall=1 td=1817.5p
.meas tran vn_a1837 when v(gpa)={vdd-0.2} fall=1 td=1817.5p
.meas tran g5_a1837 param='tp_a1837-tn_a1837'
.meas tran gv_a1837 param='vn_a1837-vo_a1837'
.meas tran dp_a1837 param='tp_a1837-ti_a1837'
.meas tran dn_a1837 param='tn_a1837-ti_a1837'
.meas tran ti_b1837 when v(d1b)={vdd/2} fall=1 td=1817.5p
.meas tran tp_b1837 when v(gpb)={vdd/2} fall=1 td=1817.5p
.meas tran tn_b1837 when v(gnb)={vdd/2} fall=1 td=1817.5p
.meas tran vo_b1837 when v(gnb)=0.2 fall=1 td=1817.5p
.meas tran vn_b1837 when v(gpb)={vdd-0.2} fall=1 td=1817.5p
.meas tran g5_b1837 param='tp_b1837-tn_b1837'
.meas tran gv_b1837 param='vn_b1837-vo_b1837'
.meas tran dp_b1837 param='tp_b1837-ti_b1837'
.meas tran dn_b1837 param='tn_b1837-ti_b1837'
.meas tran ti_c1837 when v(d1b)={vdd/2} fall=1 td=1817.5p
.meas tran tp_c1837 when v(gpc)={vdd/2} fall=1 td=1817.5p
.meas tran tn_c1837 when v(gnc)={vdd/2} fall=1 td=1817.5p
.meas tran vo_c1837 when v(gnc)=0.2 fall=1 td=1817.5p
.meas tran vn_c1837 when v(gpc)={vdd-0.2} fall=1 td=1817.5p
.meas tran g5_c1837 param='tp_c1837-tn_c1837'
.meas tran gv_c1837 param='vn_c1837-vo_c1837'
.meas tran dp_c1837 param='tp_c1837-ti_c1837'
.meas tran dn_c1837 param='tn_c1837-ti_c1837'
.meas tran ti_a1150 when v(d1)={vdd/2} fall=1 td=1130.0p
.meas tran tp_a1150 when v(gpa)={vdd/2} rise=1 td=1130.0p
.meas tran tn_a1150 when v(gna)={vdd/2} rise=1 td=1130.0p
.meas tran vo_a1150 when v(gpa)={vdd-0.2} rise=1 td=1130.0p
.meas tran vn_a1150 when v(gna)=0.2 rise=1 td=1130.0p
.meas tran g5_a1150 param='tn_a1150-tp_a1150'
.meas tran gv_a1150 param='vn_a1150-vo_a1150'
.meas tran dp_a1150 param='tp_a1150-ti_a1150'
.meas tran dn_a1150 param='tn_a1150-ti_a1150'
.meas tran ti_b1150 when v(d1b)={vdd/2} rise=1 td=1130.0p
.meas tran tp_b1150 when v(gpb)={vdd/2} rise=1 td=1130.0p
.meas tran tn_b1150 when v(gnb)={vdd/2} rise=1 td=1130.0p
.meas tran vo_b1150 when v(gpb)={vdd-0.2} rise=1 td=1130.0p
.meas tran vn_b1150 when v(gnb)=0.2 rise=1 td=1130.0p
.meas tran g5_b1150 param='tn_b1150-tp_b1150'
.meas tran gv_b1150 param='vn_b1150-vo_b1150'
.meas tran dp_b1150 param='tp_b1150-ti_b1150'
.meas tran dn_b1150 param='tn_b1150-ti_b1150'
.meas tran ti_c1150 when v(d1b)={vdd/2} rise=1 td=1130.0p
.meas tran tp_c1150 when v(gpc)={vdd/2} rise=1 td=1130.0p
.meas tran tn_c1150 when v(gnc)={vdd/2} rise=1 td=1130.0p
.meas tran vo_c1150 when v(gpc)={vdd-0.2} rise=1 td=1130.0p
.meas tran vn_c1150 when v(gnc)=0.2 rise=1 td=1130.0p
.meas tran g5_c1150 param='tn_c1150-tp_c1150'
.meas tran gv_c1150 param='vn_c1150-vo_c1150'
.meas tran dp_c1150 param='tp_c1150-ti_c1150'
.meas tran dn_c1150 param='tn_c1150-ti_c1150'
.meas tran ti_a1337 when v(d1)={vdd/2} fall=1 td=1317.5p
.meas tran tp_a1337 when v(gpa)={vdd/2} rise=1 td=1317.5p
.meas tran tn_a1337 when v(gna)={vdd/2} rise=1 td=1317.5p
.meas tran vo_a1337 when v(gpa)={vdd-0.2} rise=1 td=1317.5p
.meas tran vn_a1337 when v(gna)=0.2 rise=1 td=1317.5p
.meas tran g5_a1337 param='tn_a1337-tp_a1337'
.meas tran gv_a1337 param='vn_a1337-vo_a1337'
.meas tran dp_a1337 param='tp_a1337-ti_a1337'
.meas tran dn_a1337 param='tn_a1337-ti_a1337'
.meas tran ti_b1337 when v(d1b)={vdd/2} rise=1 td=1317.5p
.meas tran tp_b1337 when v(gpb)={vdd/2} rise=1 td=1317.5p
.meas tran tn_b1337 when v(gnb)={vdd/2} rise=1 td=1317.5p
.meas tran vo_b1337 when v(gpb)={vdd-0.2} rise=1 td=1317.5p
.meas tran vn_b1337 when v(gnb)=0.2 rise=1 td=1317.5p
.meas tran g5_b1337 param='tn_b1337-tp_b1337'
.meas tran gv_b1337 param='vn_b1337-vo_b1337'
.meas tran dp_b1337 param='tp_b1337-ti_b1337'
.meas tran dn_b1337 param='tn_b1337-ti_b1337'
.meas tran ti_c1337 when v(d1b)={vdd/2} rise=1 td=1317.5p
.meas tran tp_c1337 when v(gpc)={vdd/2} rise=1 td=1317.5p
.meas tran tn_c1337 when v(gnc)={vdd/2} rise=1 td=1317.5p
.meas tran vo_c1337 when v(gpc)={vdd-0.2} rise=1 td=1317.5p
.meas tran vn_c1337 when v(gnc)=0.2 rise=1 td=1317.5p
.meas tran g5_c1337 param='tn_c1337-tp_c1337'
.meas tran gv_c1337 param='vn_c1337-vo_c1337'
.meas tran dp_c1337 param='tp_c1337-ti_c1337'
.meas tran dn_c1337 param='tn_c1337-ti_c1337'
.meas tran ti_a1650 when v(d1)={vdd/2} fall=1 td=1630.0p
.meas tran tp_a1650 when v(gpa)={vdd/2} rise=1 td=1630.0p
.meas tran tn_a1650 when v(gna)={vdd/2} rise=1 td=1630.0p
.meas tran vo_a1650 when v(gpa)={vdd-0.2} rise=1 td=1630.0p
.meas tran vn_a1650 when v(gna)=0.2 rise=1 td=1630.0p
.meas tran g5_a1650 param='tn_a1650-tp_a1650'
.meas tran gv_a1650 param='vn_a1650-vo_a1650'
.meas tran dp_a1650 param='tp_a1650-ti_a1650'
.meas tran dn_a1650 param='tn_a1650-ti_a1650'
.meas tran ti_b1650 when v(d1b)={vdd/2} rise=1 td=1630.0p
.meas tran tp_b1650 when v(gpb)={vdd/2} rise=1 td=1630.0p
.meas tran tn_b1650 when v(gnb)={vdd/2} rise=1 td=1630.0p
.meas tran vo_b1650 when v(gpb)={vdd-0.2} rise=1 td=1630.0p
.meas tran vn_b1650 when v(gnb)=0.2 rise=1 td=1630.0p
.meas tran g5_b1650 param='tn_b1650-tp_b1650'
.meas tran gv_b1650 param='vn_b1650-vo_b1650'
.meas tran dp_b1650 param='tp_b1650-ti_b1650'
.meas tran dn_b1650 param='tn_b1650-ti_b1650'
.meas tran ti_c1650 when v(d1b)={vdd/2} rise=1 td=1630.0p
.meas tran tp_c1650 when v(gpc)={vdd/2} rise=1 td=1630.0p
.meas tran tn_c1650 when v(gnc)={vdd/2} rise=1 td=1630.0p
.meas tran vo_c1650 when v(gpc)={vdd-0.2} rise=1 td=1630.0p
.meas tran vn_c1650 when v(gnc)=0.2 rise=1 td=1630.0p
.meas tran g5_c1650 param='tn_c1650-tp_c1650'
.meas tran gv_c1650 param='vn_c1650-vo_c1650'
.meas tran dp_c1650 param='tp_c1650-ti_c1650'
.meas tran dn_c1650 param='tn_c1650-ti_c1650'
.meas tran ti_a1900 when v(d1)={vdd/2} fall=1 td=1880.0p
.meas tran tp_a1900 when v(gpa)={vdd/2} rise=1 td=1880.0p
.meas tran tn_a1900 when v(gna)={vdd/2} rise=1 td=1880.0p
.meas tran vo_a1900 when v(gpa)={vdd-0.2} rise=1 td=1880.0p
.meas tran vn_a1900 when v(gna)=0.2 rise=1 td=1880.0p
.meas tran g5_a1900 param='tn_a1900-tp_a1900'
.meas tran gv_a1900 param='vn_a1900-vo_a1900'
.meas tran dp_a1900 param='tp_a1900-ti_a1900'
.meas tran dn_a1900 param='tn_a1900-ti_a1900'
.meas tran ti_b1900 when v(d1b)={vdd/2} rise=1 td=1880.0p
.meas tran tp_b1900 when v(gpb)={vdd/2} rise=1 td=1880.0p
.meas tran tn_b1900 when v(gnb)={vdd/2} rise=1 td=1880.0p
.meas tran vo_b1900 when v(gpb)={vdd-0.2} rise=1 td=1880.0p
.meas tran vn_b1900 when v(gnb)=0.2 rise=1 td=1880.0p
.meas tran g5_b1900 param='tn_b1900-tp_b1900'
.meas tran gv_b1900 param='vn_b1900-vo_b1900'
.meas tran dp_b1900 param='tp_b1900-ti_b1900'
.meas tran dn_b1900 param='tn_b1900-ti_b1900'
.meas tran ti_c1900 when v(d1b)={vdd/2} rise=1 td=1880.0p
.meas tran tp_c1900 when v(gpc)={vdd/2} rise=1 td=1880.0p
.meas tran tn_c1900 when v(gnc)={vdd/2} rise=1 td=1880.0p
.meas tran vo_c1900 when v(gpc)={vdd-0.2} rise=1 td=1880.0p
.meas tran vn_c1900 when v(gnc)=0.2 rise=1 td=1880.0p
.meas tran g5_c1900 param='tn_c1900-tp_c1900'
.meas tran gv_c1900 param='vn_c1900-vo_c1900'
.meas tran dp_c1900 param='tp_c1900-ti_c1900'
.meas tran dn_c1900 param='tn_c1900-ti_c1900'
.meas tran tpd_gp_fall param='1e12*max(max(max(max(max(max(max(max(max(max(max(dp_a1087,dp_b1087),dp_c1087),dp_a1212),dp_b1212),dp_c1212),dp_a1462),dp_b1462),dp_c1462),dp_a1837),dp_b1837),dp_c1837)'
.meas tran tpd_gp_rise param='1e12*max(max(max(max(max(max(max(max(max(max(max(dp_a1150,dp_b1150),dp_c1150),dp_a1337),dp_b1337),dp_c1337),dp_a1650),dp_b1650),dp_c1650),dp_a1900),dp_b1900),dp_c1900)'
.meas tran tpd_gn_fall param='1e12*max(max(max(max(max(max(max(max(max(max(max(dn_a1087,dn_b1087),dn_c1087),dn_a1212),dn_b1212),dn_c1212),dn_a1462),dn_b1462),dn_c1462),dn_a1837),dn_b1837),dn_c1837)'
.meas tran tpd_gn_rise param='1e12*max(max(max(max(max(max(max(max(max(max(max(dn_a1150,dn_b1150),dn_c1150),dn_a1337),dn_b1337),dn_c1337),dn_a1650),dn_b1650),dn_c1650),dn_a1900),dn_b1900),dn_c1900)'
.meas tran tpd_min param='1e12*min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(dp_a1087,dp_b1087),dp_c1087),dp_a1212),dp_b1212),dp_c1212),dp_a1462),dp_b1462),dp_c1462),dp_a1837),dp_b1837),dp_c1837),dp_a1150),dp_b1150),dp_c1150),dp_a1337),dp_b1337),dp_c1337),dp_a1650),dp_b1650),dp_c1650),dp_a1900),dp_b1900),dp_c1900),dn_a1087),dn_b1087),dn_c1087),dn_a1212),dn_b1212),dn_c1212),dn_a1462),dn_b1462),dn_c1462),dn_a1837),dn_b1837),dn_c1837),dn_a1150),dn_b1150),dn_c1150),dn_a1337),dn_b1337),dn_c1337),dn_a1650),dn_b1650),dn_c1650),dn_a1900),dn_b1900),dn_c1900)'
.meas tran match_ps param='1e12*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max((max(max(dp_a1087,dp_b1087),dp_c1087)-min(min(dp_a1087,dp_b1087),dp_c1087)),(max(max(dn_a1087,dn_b1087),dn_c1087)-min(min(dn_a1087,dn_b1087),dn_c1087))),(max(max(dp_a1212,dp_b1212),dp_c1212)-min(min(dp_a1212,dp_b1212),dp_c1212))),(max(max(dn_a1212,dn_b1212),dn_c1212)-min(min(dn_a1212,dn_b1212),dn_c1212))),(max(max(dp_a1462,dp_b1462),dp_c1462)-min(min(dp_a1462,dp_b1462),dp_c1462))),(max(max(dn_a1462,dn_b1462),dn_c1462)-min(min(dn_a1462,dn_b1462),dn_c1462))),(max(max(dp_a1837,dp_b1837),dp_c1837)-min(min(dp_a1837,dp_b1837),dp_c1837))),(max(max(dn_a1837,dn_b1837),dn_c1837)-min(min(dn_a1837,dn_b1837),dn_c1837))),(max(max(dp_a1150,dp_b1150),dp_c1150)-min(min(dp_a1150,dp_b1150),dp_c1150))),(max(max(dn_a1150,dn_b1150),dn_c1150)-min(min(dn_a1150,dn_b1150),dn_c1150))),(max(max(dp_a1337,dp_b1337),dp_c1337)-min(min(dp_a1337,dp_b1337),dp_c1337))),(max(max(dn_a1337,dn_b1337),dn_c1337)-min(min(dn_a1337,dn_b1337),dn_c1337))),(max(max(dp_a1650,dp_b1650),dp_c1650)-min(min(dp_a1650,dp_b1650),dp_c1650))),(max(max(dn_a1650,dn_b1650),dn_c1650)-min(min(dn_a1650,dn_b1650),dn_c1650))),(max(max(dp_a1900,dp_b1900),dp_c1900)-min(min(dp_a1900,dp_b1900),dp_c1900))),(max(max(dn_a1900,dn_b1900),dn_c1900)-min(min(dn_a1900,dn_b1900),dn_c1900)))'
.meas tran gap50_ps param='1e12*min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(g5_a1087,g5_b1087),g5_c1087),g5_a1212),g5_b1212),g5_c1212),g5_a1462),g5_b1462),g5_c1462),g5_a1837),g5_b1837),g5_c1837),g5_a1150),g5_b1150),g5_c1150),g5_a1337),g5_b1337),g5_c1337),g5_a1650),g5_b1650),g5_c1650),g5_a1900),g5_b1900),g5_c1900)'
.meas tran gapvt_ps param='1e12*min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(gv_a1087,gv_b1087),gv_c1087),gv_a1212),gv_b1212),gv_c1212),gv_a1462),gv_b1462),gv_c1462),gv_a1837),gv_b1837),gv_c1837),gv_a1150),gv_b1150),gv_c1150),gv_a1337),gv_b1337),gv_c1337),gv_a1650),gv_b1650),gv_c1650),gv_a1900),gv_b1900),gv_c1900)'
.end
