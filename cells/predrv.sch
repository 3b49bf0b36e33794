v {xschem version=3.4.6 file_version=1.2}
G {}
K {template="size=8"}
V {}
S {}
E {}
T {predrv: dual-function pre-driver of one slice group (size in quarter-slice units: 8 = two full slices, 4 = one, 2 = half, 1 = quarter).
d = sel_pre ? not dpre : (sel_post ? not dpost : dm);  gp = not(d and en_p);  gn = (not d) and en_n.
Data path, three stages from each cursor pin to gp and gn, no inverter ahead of the cursor select (the former design had one
per cursor, four stages in all); the cursor pins come from tx_drv's local cursor buffers (ctl_inv, one per third of the row):
 1. onto db (= not d): the main cursor through the tri-state inverter M (stacks of PMOS nfin=6 and NMOS nfin=6, the select
    devices MPEM/MNEM next to db so that a parked path shares no charge onto db), the pre and post cursors through the
    transmission gates TR and TQ (PMOS and NMOS nfin=3). The tri-state inverts and the gate does not, which gives the tap
    cursors their inversion. A tap pin thus drives db through its gate when selected: its buffer is the same one that
    drives the main pins. m = max(1, size/4) here and in stage 2, so that size 8 has the fan-out of size 4.
 2. NOR2 GP (db, enpb) -> gpi = d and en_p: series PMOS nfin=7, parallel NMOS nfin=6; NAND2 GN (db, en_n) -> gni:
    series NMOS nfin=5, parallel PMOS nfin=6. Each gate's series edge turns a leg on and its parallel edge turns the
    other leg off: the parallel devices are the stronger, which orders the two legs (below).
 3. final inverters FP -> gp (PMOS nfin=4, NMOS nfin=3) and FN -> gn (PMOS nfin=3, NMOS nfin=4), m = size, driving
    size x 11 PMOS (gp) or size x 8 NMOS (gn) fins of drv_slice: a stage effort near 3 at every size. The device that
    turns its leg off (FP's PMOS, FN's NMOS) has the 4 fins, the one that turns it on 3.
Break-before-make (the leg is switched off before the other is switched on, so gp low and gn high never overlap):
 off: gp rises through FP's PMOS after the NOR's parallel NMOS pulls gpi down; gn falls through FN's NMOS after the NAND's
      parallel PMOS pulls gni up.
 on:  gp falls through FP's NMOS after gpi rises through the NOR's series PMOS; gn rises through FN's PMOS after gni falls
      through the NAND's series NMOS.
 Stages 2 and 3 both favour the off edge; the predrv bench measures the margin at vdd/2 (gap50) and at 0.2 V from the
 rails (gapvt) at tt, ss and ff. With the off and on devices of equal strength (NOR 8 / 4, NAND 6 / 4 fins, FP 3 / 4,
 FN 4 / 3) the margin was gone (-4.7 ps at vdd/2, -8.4 ps at 0.2 V, predrv bench at ss); with off devices two and one fins
 the wider it is 4.8 / 4.7 ps and 1.8 / 1.5 ps (pad rising / falling, sizing deck at ss) for about 2.8 ps of latency.
lvt: the 20 devices of the data path (stages 1 to 3) are lvt for the TX latency row (at most 90 ps at ss from the last mux's
select edge to the pad): in the sizing deck at ss (the stage-3 mux into tx_drv, the lane's codes, stage-2 and 3 sizes of the equal-strength trial above) its three stages took 24.4 / 27.0 ps
(to gp falling / gn rising) in lvt against 32.0 / 34.7 ps in rvt, 7.6 ps of the row's 90. The static decode (18 devices) is rvt.
Static decode (register-driven, not timing-critical; the gates that hold the select devices' gates are nfin=2, so that
the swing of db coupled through those devices does not move them): sm = nor(sel_pre, sel_post) selects the main cursor,
sel_pre the pre cursor (it has priority), sq = nor(sel_pre, not sel_post) the post cursor; spb, smb, sqb are their
complements; enpb = not en_p. en_p low parks gp high, en_n low parks gn low, whatever the data.
Measured in benches/predrv_tb.sp (size 8 into two full slices, cursors from kit BUFx4 cells; signoff sim
signoff/bytepodslice.toml predrv --corner tt, ss, ff): worst delay from the selected cursor pin to gp / gn 23.8 ps at tt,
31.7 ps at ss, 18.7 ps at ff (gn rising, the on edge of a falling pad; the former design 46.9 ps at ss); match_ps (the
three cursor paths' spread, worst of 16 edges) 4.3 / 5.9 / 3.3 ps at tt / ss / ff, the tap paths (a transmission gate,
no gain stage) being the earlier; gap50 3.1 / 4.7 / 2.2 ps and gapvt 1.0 / 1.6 / 0.6 ps, both positive at every corner.
Wire load on every internal net and on gp and gn.} -400 -282 0 0 0.2 0.2 {}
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
C {asap7/pfet.sym} 0 540 0 0 {name=MPDM model=pmos_lvt l=20n nfin=6 m=\{max(1,size/4)\}}
C {lab_pin.sym} -20 540 0 0 {name=l73 lab=dm}
C {lab_pin.sym} 20 510 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 20 570 0 0 {name=l75 lab=tpM}
C {lab_pin.sym} 20 540 0 0 {name=l76 lab=vdd}
C {asap7/pfet.sym} 220 540 0 0 {name=MPEM model=pmos_lvt l=20n nfin=6 m=\{max(1,size/4)\}}
C {lab_pin.sym} 200 540 0 0 {name=l77 lab=smb}
C {lab_pin.sym} 240 510 0 0 {name=l78 lab=tpM}
C {lab_pin.sym} 240 570 0 0 {name=l79 lab=db}
C {lab_pin.sym} 240 540 0 0 {name=l80 lab=vdd}
C {asap7/nfet.sym} 440 540 0 0 {name=MNEM model=nmos_lvt l=20n nfin=6 m=\{max(1,size/4)\}}
C {lab_pin.sym} 420 540 0 0 {name=l81 lab=sm}
C {lab_pin.sym} 460 510 0 0 {name=l82 lab=db}
C {lab_pin.sym} 460 570 0 0 {name=l83 lab=tnM}
C {lab_pin.sym} 460 540 0 0 {name=l84 lab=vss}
C {asap7/nfet.sym} 660 540 0 0 {name=MNDM model=nmos_lvt l=20n nfin=6 m=\{max(1,size/4)\}}
C {lab_pin.sym} 640 540 0 0 {name=l85 lab=dm}
C {lab_pin.sym} 680 510 0 0 {name=l86 lab=tnM}
C {lab_pin.sym} 680 570 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 680 540 0 0 {name=l88 lab=vss}
C {asap7/nfet.sym} 880 540 0 0 {name=MNTR model=nmos_lvt l=20n nfin=3 m=\{max(1,size/4)\}}
C {lab_pin.sym} 860 540 0 0 {name=l89 lab=sel_pre}
C {lab_pin.sym} 900 510 0 0 {name=l90 lab=dpre}
C {lab_pin.sym} 900 570 0 0 {name=l91 lab=db}
C {lab_pin.sym} 900 540 0 0 {name=l92 lab=vss}
C {asap7/pfet.sym} 1100 540 0 0 {name=MPTR model=pmos_lvt l=20n nfin=3 m=\{max(1,size/4)\}}
C {lab_pin.sym} 1080 540 0 0 {name=l93 lab=spb}
C {lab_pin.sym} 1120 510 0 0 {name=l94 lab=dpre}
C {lab_pin.sym} 1120 570 0 0 {name=l95 lab=db}
C {lab_pin.sym} 1120 540 0 0 {name=l96 lab=vdd}
C {asap7/nfet.sym} 0 720 0 0 {name=MNTQ model=nmos_lvt l=20n nfin=3 m=\{max(1,size/4)\}}
C {lab_pin.sym} -20 720 0 0 {name=l97 lab=sq}
C {lab_pin.sym} 20 690 0 0 {name=l98 lab=dpost}
C {lab_pin.sym} 20 750 0 0 {name=l99 lab=db}
C {lab_pin.sym} 20 720 0 0 {name=l100 lab=vss}
C {asap7/pfet.sym} 220 720 0 0 {name=MPTQ model=pmos_lvt l=20n nfin=3 m=\{max(1,size/4)\}}
C {lab_pin.sym} 200 720 0 0 {name=l101 lab=sqb}
C {lab_pin.sym} 240 690 0 0 {name=l102 lab=dpost}
C {lab_pin.sym} 240 750 0 0 {name=l103 lab=db}
C {lab_pin.sym} 240 720 0 0 {name=l104 lab=vdd}
C {asap7/pfet.sym} 440 720 0 0 {name=MPAGP model=pmos_lvt l=20n nfin=7 m=\{max(1,size/4)\}}
C {lab_pin.sym} 420 720 0 0 {name=l105 lab=db}
C {lab_pin.sym} 460 690 0 0 {name=l106 lab=gpx}
C {lab_pin.sym} 460 750 0 0 {name=l107 lab=gpi}
C {lab_pin.sym} 460 720 0 0 {name=l108 lab=vdd}
C {asap7/pfet.sym} 660 720 0 0 {name=MPBGP model=pmos_lvt l=20n nfin=7 m=\{max(1,size/4)\}}
C {lab_pin.sym} 640 720 0 0 {name=l109 lab=enpb}
C {lab_pin.sym} 680 690 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 680 750 0 0 {name=l111 lab=gpx}
C {lab_pin.sym} 680 720 0 0 {name=l112 lab=vdd}
C {asap7/nfet.sym} 880 720 0 0 {name=MNAGP model=nmos_lvt l=20n nfin=6 m=\{max(1,size/4)\}}
C {lab_pin.sym} 860 720 0 0 {name=l113 lab=db}
C {lab_pin.sym} 900 690 0 0 {name=l114 lab=gpi}
C {lab_pin.sym} 900 750 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 900 720 0 0 {name=l116 lab=vss}
C {asap7/nfet.sym} 1100 720 0 0 {name=MNBGP model=nmos_lvt l=20n nfin=6 m=\{max(1,size/4)\}}
C {lab_pin.sym} 1080 720 0 0 {name=l117 lab=enpb}
C {lab_pin.sym} 1120 690 0 0 {name=l118 lab=gpi}
C {lab_pin.sym} 1120 750 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1120 720 0 0 {name=l120 lab=vss}
C {asap7/pfet.sym} 0 900 0 0 {name=MPAGN model=pmos_lvt l=20n nfin=6 m=\{max(1,size/4)\}}
C {lab_pin.sym} -20 900 0 0 {name=l121 lab=db}
C {lab_pin.sym} 20 870 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l123 lab=gni}
C {lab_pin.sym} 20 900 0 0 {name=l124 lab=vdd}
C {asap7/pfet.sym} 220 900 0 0 {name=MPBGN model=pmos_lvt l=20n nfin=6 m=\{max(1,size/4)\}}
C {lab_pin.sym} 200 900 0 0 {name=l125 lab=en_n}
C {lab_pin.sym} 240 870 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 240 930 0 0 {name=l127 lab=gni}
C {lab_pin.sym} 240 900 0 0 {name=l128 lab=vdd}
C {asap7/nfet.sym} 440 900 0 0 {name=MNAGN model=nmos_lvt l=20n nfin=5 m=\{max(1,size/4)\}}
C {lab_pin.sym} 420 900 0 0 {name=l129 lab=db}
C {lab_pin.sym} 460 870 0 0 {name=l130 lab=gni}
C {lab_pin.sym} 460 930 0 0 {name=l131 lab=gnx}
C {lab_pin.sym} 460 900 0 0 {name=l132 lab=vss}
C {asap7/nfet.sym} 660 900 0 0 {name=MNBGN model=nmos_lvt l=20n nfin=5 m=\{max(1,size/4)\}}
C {lab_pin.sym} 640 900 0 0 {name=l133 lab=en_n}
C {lab_pin.sym} 680 870 0 0 {name=l134 lab=gnx}
C {lab_pin.sym} 680 930 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 680 900 0 0 {name=l136 lab=vss}
C {asap7/pfet.sym} 880 900 0 0 {name=MPFP model=pmos_lvt l=20n nfin=4 m=\{size\}}
C {lab_pin.sym} 860 900 0 0 {name=l137 lab=gpi}
C {lab_pin.sym} 900 870 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 900 930 0 0 {name=l139 lab=gp}
C {lab_pin.sym} 900 900 0 0 {name=l140 lab=vdd}
C {asap7/nfet.sym} 1100 900 0 0 {name=MNFP model=nmos_lvt l=20n nfin=3 m=\{size\}}
C {lab_pin.sym} 1080 900 0 0 {name=l141 lab=gpi}
C {lab_pin.sym} 1120 870 0 0 {name=l142 lab=gp}
C {lab_pin.sym} 1120 930 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1120 900 0 0 {name=l144 lab=vss}
C {asap7/pfet.sym} 0 1080 0 0 {name=MPFN model=pmos_lvt l=20n nfin=3 m=\{size\}}
C {lab_pin.sym} -20 1080 0 0 {name=l145 lab=gni}
C {lab_pin.sym} 20 1050 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 20 1110 0 0 {name=l147 lab=gn}
C {lab_pin.sym} 20 1080 0 0 {name=l148 lab=vdd}
C {asap7/nfet.sym} 220 1080 0 0 {name=MNFN model=nmos_lvt l=20n nfin=4 m=\{size\}}
C {lab_pin.sym} 200 1080 0 0 {name=l149 lab=gni}
C {lab_pin.sym} 240 1050 0 0 {name=l150 lab=gn}
C {lab_pin.sym} 240 1110 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 240 1080 0 0 {name=l152 lab=vss}
C {asap7/cap.sym} 440 1080 0 0 {name=CSPB value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 440 1050 0 0 {name=l153 lab=spb}
C {lab_pin.sym} 440 1110 0 0 {name=l154 lab=vss}
C {asap7/cap.sym} 660 1080 0 0 {name=CSQN value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 660 1050 0 0 {name=l155 lab=sqn}
C {lab_pin.sym} 660 1110 0 0 {name=l156 lab=vss}
C {asap7/cap.sym} 880 1080 0 0 {name=CSM value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 880 1050 0 0 {name=l157 lab=sm}
C {lab_pin.sym} 880 1110 0 0 {name=l158 lab=vss}
C {asap7/cap.sym} 1100 1080 0 0 {name=CSMX value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1100 1050 0 0 {name=l159 lab=smx}
C {lab_pin.sym} 1100 1110 0 0 {name=l160 lab=vss}
C {asap7/cap.sym} 0 1260 0 0 {name=CSMB value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 1230 0 0 {name=l161 lab=smb}
C {lab_pin.sym} 0 1290 0 0 {name=l162 lab=vss}
C {asap7/cap.sym} 220 1260 0 0 {name=CSQ value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 220 1230 0 0 {name=l163 lab=sq}
C {lab_pin.sym} 220 1290 0 0 {name=l164 lab=vss}
C {asap7/cap.sym} 440 1260 0 0 {name=CSQX value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 440 1230 0 0 {name=l165 lab=sqx}
C {lab_pin.sym} 440 1290 0 0 {name=l166 lab=vss}
C {asap7/cap.sym} 660 1260 0 0 {name=CSQB value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 660 1230 0 0 {name=l167 lab=sqb}
C {lab_pin.sym} 660 1290 0 0 {name=l168 lab=vss}
C {asap7/cap.sym} 880 1260 0 0 {name=CENPB value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 880 1230 0 0 {name=l169 lab=enpb}
C {lab_pin.sym} 880 1290 0 0 {name=l170 lab=vss}
C {asap7/cap.sym} 1100 1260 0 0 {name=CDB value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1100 1230 0 0 {name=l171 lab=db}
C {lab_pin.sym} 1100 1290 0 0 {name=l172 lab=vss}
C {asap7/cap.sym} 0 1440 0 0 {name=CTPM value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 1410 0 0 {name=l173 lab=tpM}
C {lab_pin.sym} 0 1470 0 0 {name=l174 lab=vss}
C {asap7/cap.sym} 220 1440 0 0 {name=CTNM value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 220 1410 0 0 {name=l175 lab=tnM}
C {lab_pin.sym} 220 1470 0 0 {name=l176 lab=vss}
C {asap7/cap.sym} 440 1440 0 0 {name=CGPI value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 440 1410 0 0 {name=l177 lab=gpi}
C {lab_pin.sym} 440 1470 0 0 {name=l178 lab=vss}
C {asap7/cap.sym} 660 1440 0 0 {name=CGPX value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 660 1410 0 0 {name=l179 lab=gpx}
C {lab_pin.sym} 660 1470 0 0 {name=l180 lab=vss}
C {asap7/cap.sym} 880 1440 0 0 {name=CGNI value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 880 1410 0 0 {name=l181 lab=gni}
C {lab_pin.sym} 880 1470 0 0 {name=l182 lab=vss}
C {asap7/cap.sym} 1100 1440 0 0 {name=CGNX value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1100 1410 0 0 {name=l183 lab=gnx}
C {lab_pin.sym} 1100 1470 0 0 {name=l184 lab=vss}
C {asap7/cap.sym} 0 1620 0 0 {name=CGP value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 1590 0 0 {name=l185 lab=gp}
C {lab_pin.sym} 0 1650 0 0 {name=l186 lab=vss}
C {asap7/cap.sym} 220 1620 0 0 {name=CGN value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 220 1590 0 0 {name=l187 lab=gn}
C {lab_pin.sym} 220 1650 0 0 {name=l188 lab=vss}
