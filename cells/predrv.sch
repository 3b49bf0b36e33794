v {xschem version=3.4.6 file_version=1.2}
G {}
K {template="size=8"}
V {}
S {}
E {}
T {predrv: dual-function pre-driver of one slice group (size in quarter-slice units: 8 = two full slices, 4 = one, 2 = half, 1 = quarter).
d = sel_pre ? not dpre : (sel_post ? not dpost : dm);  gp = not(d and en_p);  gn = (not d) and en_n.
Data path, four stages from each cursor input to gp and gn:
 1. one inverter per cursor (IM, IR, IQ; nfin=3): each cursor net sees the same 2x3 fins per predrv (18 predrv share a net),
    and the three paths start alike.
 2. onto db (= not d): the main cursor through the transmission gate TM (PMOS nfin=3, NMOS nfin=1, on for sm; the PMOS carries the rising edge in full), the pre and post cursors through
    the tri-state inverters R and Q (stacks of PMOS nfin=5 and NMOS nfin=5; enable devices next to db so that a parked path shares no
    charge onto db). The gate is non-inverting and the tri-state inverting, which gives the tap cursors their inversion; gate and
    tri-state were sized in the predrv bench so that the three paths' delays to gp and gn
    agree within 3.5 ps at tt (benches/predrv_tb.sp, match_ps: worst of 8 edges on gp and gn, each from
    its own cursor pin). The worst edge is gp falling (main 35.7 ps, pre 32.2, post 32.7): the main cursor's db
    falls through TM's 1-fin NMOS, whose slow tail delays the NOR's series PMOS by about 5 ps; a wider TM NMOS
    is the next step (not yet run). 3.5 ps is 6 % of a UI and the same on every slice group.
 3. NOR2 GP (db, enpb) -> gpi = d and en_p, NAND2 GN (db, en_n) -> gni = not(not d and en_n), m = max(1, size/4) so that size 8 has
    the fan-out of size 4. NOR: series PMOS nfin=4, NMOS nfin=4; NAND: series NMOS nfin=3, PMOS nfin=3.
 4. final inverters FP -> gp and FN -> gn, m = size, driving size x 11 PMOS (gp) or size x 8 NMOS (gn) fins of drv_slice:
    a stage effort near 3 at every size, so every group switches at the same time.
Break-before-make (the leg is switched off fast and on slower, so gp low and gn high never overlap):
 off: gp rises through FP's PMOS nfin=4 after the NOR's parallel NMOS (nfin=4) pulls gpi down;
      gn falls through FN's NMOS nfin=3 after the NAND's parallel PMOS (nfin=3) pulls gni up.
 on:  gp falls through FP's NMOS nfin=2 after gpi rises through the NOR's series PMOS;
      gn rises through FN's PMOS nfin=2 after gni falls through the NAND's series NMOS.
 The predrv bench measures the margin at vdd/2 (gap50) and at 0.2 V from the rails (gapvt) at tt, ss and ff.
Static decode (register-driven, not timing-critical; the gates that hold the select devices' gates are nfin=2, so that
the swing of db coupled through those devices does not move them): sm = nor(sel_pre, sel_post) selects the main cursor, sel_pre the pre
cursor (it has priority), sq = nor(sel_pre, not sel_post) the post cursor; spb, smb, sqb are their complements; enpb = not en_p.
en_p low parks gp high, en_n low parks gn low, whatever the data.
Wire load on every internal net and on gp and gn.} -400 -396 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=dm}
C {ipin.sym} -400 30 0 0 {name=p2 lab=dpre}
C {ipin.sym} -400 60 0 0 {name=p3 lab=dpost}
C {ipin.sym} -400 90 0 0 {name=p4 lab=en_p}
C {ipin.sym} -400 120 0 0 {name=p5 lab=en_n}
C {ipin.sym} -400 150 0 0 {name=p6 lab=sel_pre}
C {ipin.sym} -400 180 0 0 {name=p7 lab=sel_post}
C {opin.sym} -400 210 0 0 {name=p8 lab=gp}
C {opin.sym} -400 240 0 0 {name=p9 lab=gn}
C {iopin.sym} -400 270 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p11 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=MPSP model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=sel_pre}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=spb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 220 0 0 0 {name=MNSP model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 200 0 0 0 {name=l5 lab=sel_pre}
C {lab_pin.sym} 240 -30 0 0 {name=l6 lab=spb}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 440 0 0 0 {name=MPSQ model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=sel_post}
C {lab_pin.sym} 460 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 460 30 0 0 {name=l11 lab=sqn}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 660 0 0 0 {name=MNSQ model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 640 0 0 0 {name=l13 lab=sel_post}
C {lab_pin.sym} 680 -30 0 0 {name=l14 lab=sqn}
C {lab_pin.sym} 680 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=vss}
C {asap7/pfet.sym} 880 0 0 0 {name=MPASM model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 860 0 0 0 {name=l17 lab=sel_pre}
C {lab_pin.sym} 900 -30 0 0 {name=l18 lab=smx}
C {lab_pin.sym} 900 30 0 0 {name=l19 lab=sm}
C {lab_pin.sym} 900 0 0 0 {name=l20 lab=vdd}
C {asap7/pfet.sym} 1100 0 0 0 {name=MPBSM model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1080 0 0 0 {name=l21 lab=sel_post}
C {lab_pin.sym} 1120 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1120 30 0 0 {name=l23 lab=smx}
C {lab_pin.sym} 1120 0 0 0 {name=l24 lab=vdd}
C {asap7/nfet.sym} 0 180 0 0 {name=MNASM model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 180 0 0 {name=l25 lab=sel_pre}
C {lab_pin.sym} 20 150 0 0 {name=l26 lab=sm}
C {lab_pin.sym} 20 210 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 180 0 0 {name=l28 lab=vss}
C {asap7/nfet.sym} 220 180 0 0 {name=MNBSM model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 200 180 0 0 {name=l29 lab=sel_post}
C {lab_pin.sym} 240 150 0 0 {name=l30 lab=sm}
C {lab_pin.sym} 240 210 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 240 180 0 0 {name=l32 lab=vss}
C {asap7/pfet.sym} 440 180 0 0 {name=MPSMB model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 420 180 0 0 {name=l33 lab=sm}
C {lab_pin.sym} 460 150 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 460 210 0 0 {name=l35 lab=smb}
C {lab_pin.sym} 460 180 0 0 {name=l36 lab=vdd}
C {asap7/nfet.sym} 660 180 0 0 {name=MNSMB model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 640 180 0 0 {name=l37 lab=sm}
C {lab_pin.sym} 680 150 0 0 {name=l38 lab=smb}
C {lab_pin.sym} 680 210 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 680 180 0 0 {name=l40 lab=vss}
C {asap7/pfet.sym} 880 180 0 0 {name=MPASQ model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 860 180 0 0 {name=l41 lab=sel_pre}
C {lab_pin.sym} 900 150 0 0 {name=l42 lab=sqx}
C {lab_pin.sym} 900 210 0 0 {name=l43 lab=sq}
C {lab_pin.sym} 900 180 0 0 {name=l44 lab=vdd}
C {asap7/pfet.sym} 1100 180 0 0 {name=MPBSQ model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1080 180 0 0 {name=l45 lab=sqn}
C {lab_pin.sym} 1120 150 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1120 210 0 0 {name=l47 lab=sqx}
C {lab_pin.sym} 1120 180 0 0 {name=l48 lab=vdd}
C {asap7/nfet.sym} 0 360 0 0 {name=MNASQ model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 360 0 0 {name=l49 lab=sel_pre}
C {lab_pin.sym} 20 330 0 0 {name=l50 lab=sq}
C {lab_pin.sym} 20 390 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l52 lab=vss}
C {asap7/nfet.sym} 220 360 0 0 {name=MNBSQ model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 200 360 0 0 {name=l53 lab=sqn}
C {lab_pin.sym} 240 330 0 0 {name=l54 lab=sq}
C {lab_pin.sym} 240 390 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 240 360 0 0 {name=l56 lab=vss}
C {asap7/pfet.sym} 440 360 0 0 {name=MPSQB model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 420 360 0 0 {name=l57 lab=sq}
C {lab_pin.sym} 460 330 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 460 390 0 0 {name=l59 lab=sqb}
C {lab_pin.sym} 460 360 0 0 {name=l60 lab=vdd}
C {asap7/nfet.sym} 660 360 0 0 {name=MNSQB model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 640 360 0 0 {name=l61 lab=sq}
C {lab_pin.sym} 680 330 0 0 {name=l62 lab=sqb}
C {lab_pin.sym} 680 390 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 680 360 0 0 {name=l64 lab=vss}
C {asap7/pfet.sym} 880 360 0 0 {name=MPEP model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 860 360 0 0 {name=l65 lab=en_p}
C {lab_pin.sym} 900 330 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 900 390 0 0 {name=l67 lab=enpb}
C {lab_pin.sym} 900 360 0 0 {name=l68 lab=vdd}
C {asap7/nfet.sym} 1100 360 0 0 {name=MNEP model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1080 360 0 0 {name=l69 lab=en_p}
C {lab_pin.sym} 1120 330 0 0 {name=l70 lab=enpb}
C {lab_pin.sym} 1120 390 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1120 360 0 0 {name=l72 lab=vss}
C {asap7/pfet.sym} 0 540 0 0 {name=MPIM model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} -20 540 0 0 {name=l73 lab=dm}
C {lab_pin.sym} 20 510 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 20 570 0 0 {name=l75 lab=xm}
C {lab_pin.sym} 20 540 0 0 {name=l76 lab=vdd}
C {asap7/nfet.sym} 220 540 0 0 {name=MNIM model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 200 540 0 0 {name=l77 lab=dm}
C {lab_pin.sym} 240 510 0 0 {name=l78 lab=xm}
C {lab_pin.sym} 240 570 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 240 540 0 0 {name=l80 lab=vss}
C {asap7/pfet.sym} 440 540 0 0 {name=MPIR model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 420 540 0 0 {name=l81 lab=dpre}
C {lab_pin.sym} 460 510 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 460 570 0 0 {name=l83 lab=xr}
C {lab_pin.sym} 460 540 0 0 {name=l84 lab=vdd}
C {asap7/nfet.sym} 660 540 0 0 {name=MNIR model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 640 540 0 0 {name=l85 lab=dpre}
C {lab_pin.sym} 680 510 0 0 {name=l86 lab=xr}
C {lab_pin.sym} 680 570 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 680 540 0 0 {name=l88 lab=vss}
C {asap7/pfet.sym} 880 540 0 0 {name=MPIQ model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 860 540 0 0 {name=l89 lab=dpost}
C {lab_pin.sym} 900 510 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 900 570 0 0 {name=l91 lab=xq}
C {lab_pin.sym} 900 540 0 0 {name=l92 lab=vdd}
C {asap7/nfet.sym} 1100 540 0 0 {name=MNIQ model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 1080 540 0 0 {name=l93 lab=dpost}
C {lab_pin.sym} 1120 510 0 0 {name=l94 lab=xq}
C {lab_pin.sym} 1120 570 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1120 540 0 0 {name=l96 lab=vss}
C {asap7/nfet.sym} 0 720 0 0 {name=MNTM model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 720 0 0 {name=l97 lab=sm}
C {lab_pin.sym} 20 690 0 0 {name=l98 lab=xm}
C {lab_pin.sym} 20 750 0 0 {name=l99 lab=db}
C {lab_pin.sym} 20 720 0 0 {name=l100 lab=vss}
C {asap7/pfet.sym} 220 720 0 0 {name=MPTM model=pmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 200 720 0 0 {name=l101 lab=smb}
C {lab_pin.sym} 240 690 0 0 {name=l102 lab=xm}
C {lab_pin.sym} 240 750 0 0 {name=l103 lab=db}
C {lab_pin.sym} 240 720 0 0 {name=l104 lab=vdd}
C {asap7/pfet.sym} 440 720 0 0 {name=MPDR model=pmos_lvt l=20n nfin=5 m=1}
C {lab_pin.sym} 420 720 0 0 {name=l105 lab=xr}
C {lab_pin.sym} 460 690 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 460 750 0 0 {name=l107 lab=tpR}
C {lab_pin.sym} 460 720 0 0 {name=l108 lab=vdd}
C {asap7/pfet.sym} 660 720 0 0 {name=MPER model=pmos_lvt l=20n nfin=5 m=1}
C {lab_pin.sym} 640 720 0 0 {name=l109 lab=spb}
C {lab_pin.sym} 680 690 0 0 {name=l110 lab=tpR}
C {lab_pin.sym} 680 750 0 0 {name=l111 lab=db}
C {lab_pin.sym} 680 720 0 0 {name=l112 lab=vdd}
C {asap7/nfet.sym} 880 720 0 0 {name=MNER model=nmos_lvt l=20n nfin=5 m=1}
C {lab_pin.sym} 860 720 0 0 {name=l113 lab=sel_pre}
C {lab_pin.sym} 900 690 0 0 {name=l114 lab=db}
C {lab_pin.sym} 900 750 0 0 {name=l115 lab=tnR}
C {lab_pin.sym} 900 720 0 0 {name=l116 lab=vss}
C {asap7/nfet.sym} 1100 720 0 0 {name=MNDR model=nmos_lvt l=20n nfin=5 m=1}
C {lab_pin.sym} 1080 720 0 0 {name=l117 lab=xr}
C {lab_pin.sym} 1120 690 0 0 {name=l118 lab=tnR}
C {lab_pin.sym} 1120 750 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1120 720 0 0 {name=l120 lab=vss}
C {asap7/pfet.sym} 0 900 0 0 {name=MPDQ model=pmos_lvt l=20n nfin=5 m=1}
C {lab_pin.sym} -20 900 0 0 {name=l121 lab=xq}
C {lab_pin.sym} 20 870 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l123 lab=tpQ}
C {lab_pin.sym} 20 900 0 0 {name=l124 lab=vdd}
C {asap7/pfet.sym} 220 900 0 0 {name=MPEQ model=pmos_lvt l=20n nfin=5 m=1}
C {lab_pin.sym} 200 900 0 0 {name=l125 lab=sqb}
C {lab_pin.sym} 240 870 0 0 {name=l126 lab=tpQ}
C {lab_pin.sym} 240 930 0 0 {name=l127 lab=db}
C {lab_pin.sym} 240 900 0 0 {name=l128 lab=vdd}
C {asap7/nfet.sym} 440 900 0 0 {name=MNEQ model=nmos_lvt l=20n nfin=5 m=1}
C {lab_pin.sym} 420 900 0 0 {name=l129 lab=sq}
C {lab_pin.sym} 460 870 0 0 {name=l130 lab=db}
C {lab_pin.sym} 460 930 0 0 {name=l131 lab=tnQ}
C {lab_pin.sym} 460 900 0 0 {name=l132 lab=vss}
C {asap7/nfet.sym} 660 900 0 0 {name=MNDQ model=nmos_lvt l=20n nfin=5 m=1}
C {lab_pin.sym} 640 900 0 0 {name=l133 lab=xq}
C {lab_pin.sym} 680 870 0 0 {name=l134 lab=tnQ}
C {lab_pin.sym} 680 930 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 680 900 0 0 {name=l136 lab=vss}
C {asap7/pfet.sym} 880 900 0 0 {name=MPAGP model=pmos_lvt l=20n nfin=4 m=\{max(1,size/4)\}}
C {lab_pin.sym} 860 900 0 0 {name=l137 lab=db}
C {lab_pin.sym} 900 870 0 0 {name=l138 lab=gpx}
C {lab_pin.sym} 900 930 0 0 {name=l139 lab=gpi}
C {lab_pin.sym} 900 900 0 0 {name=l140 lab=vdd}
C {asap7/pfet.sym} 1100 900 0 0 {name=MPBGP model=pmos_lvt l=20n nfin=4 m=\{max(1,size/4)\}}
C {lab_pin.sym} 1080 900 0 0 {name=l141 lab=enpb}
C {lab_pin.sym} 1120 870 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1120 930 0 0 {name=l143 lab=gpx}
C {lab_pin.sym} 1120 900 0 0 {name=l144 lab=vdd}
C {asap7/nfet.sym} 0 1080 0 0 {name=MNAGP model=nmos_lvt l=20n nfin=4 m=\{max(1,size/4)\}}
C {lab_pin.sym} -20 1080 0 0 {name=l145 lab=db}
C {lab_pin.sym} 20 1050 0 0 {name=l146 lab=gpi}
C {lab_pin.sym} 20 1110 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 1080 0 0 {name=l148 lab=vss}
C {asap7/nfet.sym} 220 1080 0 0 {name=MNBGP model=nmos_lvt l=20n nfin=4 m=\{max(1,size/4)\}}
C {lab_pin.sym} 200 1080 0 0 {name=l149 lab=enpb}
C {lab_pin.sym} 240 1050 0 0 {name=l150 lab=gpi}
C {lab_pin.sym} 240 1110 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 240 1080 0 0 {name=l152 lab=vss}
C {asap7/pfet.sym} 440 1080 0 0 {name=MPAGN model=pmos_lvt l=20n nfin=3 m=\{max(1,size/4)\}}
C {lab_pin.sym} 420 1080 0 0 {name=l153 lab=db}
C {lab_pin.sym} 460 1050 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 460 1110 0 0 {name=l155 lab=gni}
C {lab_pin.sym} 460 1080 0 0 {name=l156 lab=vdd}
C {asap7/pfet.sym} 660 1080 0 0 {name=MPBGN model=pmos_lvt l=20n nfin=3 m=\{max(1,size/4)\}}
C {lab_pin.sym} 640 1080 0 0 {name=l157 lab=en_n}
C {lab_pin.sym} 680 1050 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 680 1110 0 0 {name=l159 lab=gni}
C {lab_pin.sym} 680 1080 0 0 {name=l160 lab=vdd}
C {asap7/nfet.sym} 880 1080 0 0 {name=MNAGN model=nmos_lvt l=20n nfin=3 m=\{max(1,size/4)\}}
C {lab_pin.sym} 860 1080 0 0 {name=l161 lab=db}
C {lab_pin.sym} 900 1050 0 0 {name=l162 lab=gni}
C {lab_pin.sym} 900 1110 0 0 {name=l163 lab=gnx}
C {lab_pin.sym} 900 1080 0 0 {name=l164 lab=vss}
C {asap7/nfet.sym} 1100 1080 0 0 {name=MNBGN model=nmos_lvt l=20n nfin=3 m=\{max(1,size/4)\}}
C {lab_pin.sym} 1080 1080 0 0 {name=l165 lab=en_n}
C {lab_pin.sym} 1120 1050 0 0 {name=l166 lab=gnx}
C {lab_pin.sym} 1120 1110 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1120 1080 0 0 {name=l168 lab=vss}
C {asap7/pfet.sym} 0 1260 0 0 {name=MPFP model=pmos_lvt l=20n nfin=4 m=\{size\}}
C {lab_pin.sym} -20 1260 0 0 {name=l169 lab=gpi}
C {lab_pin.sym} 20 1230 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 20 1290 0 0 {name=l171 lab=gp}
C {lab_pin.sym} 20 1260 0 0 {name=l172 lab=vdd}
C {asap7/nfet.sym} 220 1260 0 0 {name=MNFP model=nmos_lvt l=20n nfin=2 m=\{size\}}
C {lab_pin.sym} 200 1260 0 0 {name=l173 lab=gpi}
C {lab_pin.sym} 240 1230 0 0 {name=l174 lab=gp}
C {lab_pin.sym} 240 1290 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 240 1260 0 0 {name=l176 lab=vss}
C {asap7/pfet.sym} 440 1260 0 0 {name=MPFN model=pmos_lvt l=20n nfin=2 m=\{size\}}
C {lab_pin.sym} 420 1260 0 0 {name=l177 lab=gni}
C {lab_pin.sym} 460 1230 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 460 1290 0 0 {name=l179 lab=gn}
C {lab_pin.sym} 460 1260 0 0 {name=l180 lab=vdd}
C {asap7/nfet.sym} 660 1260 0 0 {name=MNFN model=nmos_lvt l=20n nfin=3 m=\{size\}}
C {lab_pin.sym} 640 1260 0 0 {name=l181 lab=gni}
C {lab_pin.sym} 680 1230 0 0 {name=l182 lab=gn}
C {lab_pin.sym} 680 1290 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 680 1260 0 0 {name=l184 lab=vss}
C {asap7/cap.sym} 880 1260 0 0 {name=CSPB value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 880 1230 0 0 {name=l185 lab=spb}
C {lab_pin.sym} 880 1290 0 0 {name=l186 lab=vss}
C {asap7/cap.sym} 1100 1260 0 0 {name=CSQN value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1100 1230 0 0 {name=l187 lab=sqn}
C {lab_pin.sym} 1100 1290 0 0 {name=l188 lab=vss}
C {asap7/cap.sym} 0 1440 0 0 {name=CSM value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 1410 0 0 {name=l189 lab=sm}
C {lab_pin.sym} 0 1470 0 0 {name=l190 lab=vss}
C {asap7/cap.sym} 220 1440 0 0 {name=CSMX value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 220 1410 0 0 {name=l191 lab=smx}
C {lab_pin.sym} 220 1470 0 0 {name=l192 lab=vss}
C {asap7/cap.sym} 440 1440 0 0 {name=CSMB value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 440 1410 0 0 {name=l193 lab=smb}
C {lab_pin.sym} 440 1470 0 0 {name=l194 lab=vss}
C {asap7/cap.sym} 660 1440 0 0 {name=CSQ value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 660 1410 0 0 {name=l195 lab=sq}
C {lab_pin.sym} 660 1470 0 0 {name=l196 lab=vss}
C {asap7/cap.sym} 880 1440 0 0 {name=CSQX value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 880 1410 0 0 {name=l197 lab=sqx}
C {lab_pin.sym} 880 1470 0 0 {name=l198 lab=vss}
C {asap7/cap.sym} 1100 1440 0 0 {name=CSQB value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1100 1410 0 0 {name=l199 lab=sqb}
C {lab_pin.sym} 1100 1470 0 0 {name=l200 lab=vss}
C {asap7/cap.sym} 0 1620 0 0 {name=CENPB value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 1590 0 0 {name=l201 lab=enpb}
C {lab_pin.sym} 0 1650 0 0 {name=l202 lab=vss}
C {asap7/cap.sym} 220 1620 0 0 {name=CXM value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 220 1590 0 0 {name=l203 lab=xm}
C {lab_pin.sym} 220 1650 0 0 {name=l204 lab=vss}
C {asap7/cap.sym} 440 1620 0 0 {name=CXR value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 440 1590 0 0 {name=l205 lab=xr}
C {lab_pin.sym} 440 1650 0 0 {name=l206 lab=vss}
C {asap7/cap.sym} 660 1620 0 0 {name=CXQ value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 660 1590 0 0 {name=l207 lab=xq}
C {lab_pin.sym} 660 1650 0 0 {name=l208 lab=vss}
C {asap7/cap.sym} 880 1620 0 0 {name=CDB value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 880 1590 0 0 {name=l209 lab=db}
C {lab_pin.sym} 880 1650 0 0 {name=l210 lab=vss}
C {asap7/cap.sym} 1100 1620 0 0 {name=CTPR value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1100 1590 0 0 {name=l211 lab=tpR}
C {lab_pin.sym} 1100 1650 0 0 {name=l212 lab=vss}
C {asap7/cap.sym} 0 1800 0 0 {name=CTNR value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 1770 0 0 {name=l213 lab=tnR}
C {lab_pin.sym} 0 1830 0 0 {name=l214 lab=vss}
C {asap7/cap.sym} 220 1800 0 0 {name=CTPQ value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 220 1770 0 0 {name=l215 lab=tpQ}
C {lab_pin.sym} 220 1830 0 0 {name=l216 lab=vss}
C {asap7/cap.sym} 440 1800 0 0 {name=CTNQ value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 440 1770 0 0 {name=l217 lab=tnQ}
C {lab_pin.sym} 440 1830 0 0 {name=l218 lab=vss}
C {asap7/cap.sym} 660 1800 0 0 {name=CGPI value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 660 1770 0 0 {name=l219 lab=gpi}
C {lab_pin.sym} 660 1830 0 0 {name=l220 lab=vss}
C {asap7/cap.sym} 880 1800 0 0 {name=CGPX value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 880 1770 0 0 {name=l221 lab=gpx}
C {lab_pin.sym} 880 1830 0 0 {name=l222 lab=vss}
C {asap7/cap.sym} 1100 1800 0 0 {name=CGNI value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1100 1770 0 0 {name=l223 lab=gni}
C {lab_pin.sym} 1100 1830 0 0 {name=l224 lab=vss}
C {asap7/cap.sym} 0 1980 0 0 {name=CGNX value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 1950 0 0 {name=l225 lab=gnx}
C {lab_pin.sym} 0 2010 0 0 {name=l226 lab=vss}
C {asap7/cap.sym} 220 1980 0 0 {name=CGP value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 220 1950 0 0 {name=l227 lab=gp}
C {lab_pin.sym} 220 2010 0 0 {name=l228 lab=vss}
C {asap7/cap.sym} 440 1980 0 0 {name=CGN value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 440 1950 0 0 {name=l229 lab=gn}
C {lab_pin.sym} 440 2010 0 0 {name=l230 lab=vss}
