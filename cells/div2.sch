v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: divide-by-two (master-slave, qb fed back)} -400 -400 0 0 0.3 0.3 {}
T {div2: divide-by-two, a static master-slave flip-flop on the rising edge of ck with qb fed back to d.
Topology: ck -> cki -> ckd (local clock pair). Master: transmission gate qb -> m, open while ck is low;
m -> mb inverter; weak feedback mb -> mf -> m through a transmission gate open while ck is high.
Slave: transmission gate mb -> s, open while ck is high; s -> sb; weak feedback sb -> sf -> s open
while ck is low. Outputs q = not s and qb = not sb, one inverter each from the two slave nodes, so
q and qb are one inverter each from s and sb. sb is one inverter after s, yet qb does not lag q: benches/div2_tb.sp at tt
measures q_qb_skew_ps = -3.48 at a rising q edge (qb falls 3.5 ps before q rises, so s -> q is slower than s -> sb -> qb);
the falling q edge is not measured there. q toggles after every rising edge of ck.
No reset: the power-up state is set by .ic on the slave node s (s = 0 gives q high; reference state).
Sizing: clock inverters and data transmission gates nfin=2, latch feedback nfin=1 (weak keeper,
overwritten by the nfin=2 gates), output inverters nfin=4: each output drives the rx_demux latch
clock pins (up to about 20 pins of 4 fins) and the next divider.
Every internal and output net carries the wire load wire_ff to vss.} -400 -340 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=ck}
C {opin.sym} -400 -70 0 0 {name=p2 lab=q}
C {opin.sym} -400 -40 0 0 {name=p3 lab=qb}
C {iopin.sym} -400 -10 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 300 0 0 {name=Mc1p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 20 300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 270 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l4 lab=cki}
C {asap7/nfet.sym} 200 300 0 0 {name=Mc1n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 180 300 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 220 300 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 270 0 0 {name=l7 lab=cki}
C {lab_pin.sym} 220 330 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 400 300 0 0 {name=Mc2p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 380 300 0 0 {name=l9 lab=cki}
C {lab_pin.sym} 420 300 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 270 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 330 0 0 {name=l12 lab=ckd}
C {asap7/nfet.sym} 600 300 0 0 {name=Mc2n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 580 300 0 0 {name=l13 lab=cki}
C {lab_pin.sym} 620 300 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 620 270 0 0 {name=l15 lab=ckd}
C {lab_pin.sym} 620 330 0 0 {name=l16 lab=vss}
C {asap7/nfet.sym} 800 300 0 0 {name=Mtmn model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 780 300 0 0 {name=l17 lab=cki}
C {lab_pin.sym} 820 300 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l19 lab=qb}
C {lab_pin.sym} 820 330 0 0 {name=l20 lab=m}
C {asap7/pfet.sym} 1000 300 0 0 {name=Mtmp model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 980 300 0 0 {name=l21 lab=ckd}
C {lab_pin.sym} 1020 300 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 270 0 0 {name=l23 lab=qb}
C {lab_pin.sym} 1020 330 0 0 {name=l24 lab=m}
C {asap7/pfet.sym} 1200 300 0 0 {name=Mm1p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1180 300 0 0 {name=l25 lab=m}
C {lab_pin.sym} 1220 300 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1220 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 330 0 0 {name=l28 lab=mb}
C {asap7/nfet.sym} 1400 300 0 0 {name=Mm1n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1380 300 0 0 {name=l29 lab=m}
C {lab_pin.sym} 1420 300 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1420 270 0 0 {name=l31 lab=mb}
C {lab_pin.sym} 1420 330 0 0 {name=l32 lab=vss}
C {asap7/pfet.sym} 1600 300 0 0 {name=Mm2p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1580 300 0 0 {name=l33 lab=mb}
C {lab_pin.sym} 1620 300 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1620 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 330 0 0 {name=l36 lab=mf}
C {asap7/nfet.sym} 1800 300 0 0 {name=Mm2n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 300 0 0 {name=l37 lab=mb}
C {lab_pin.sym} 1820 300 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1820 270 0 0 {name=l39 lab=mf}
C {lab_pin.sym} 1820 330 0 0 {name=l40 lab=vss}
C {asap7/nfet.sym} 0 500 0 0 {name=Mfmn model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 500 0 0 {name=l41 lab=ckd}
C {lab_pin.sym} 20 500 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 470 0 0 {name=l43 lab=mf}
C {lab_pin.sym} 20 530 0 0 {name=l44 lab=m}
C {asap7/pfet.sym} 200 500 0 0 {name=Mfmp model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 180 500 0 0 {name=l45 lab=cki}
C {lab_pin.sym} 220 500 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 220 470 0 0 {name=l47 lab=mf}
C {lab_pin.sym} 220 530 0 0 {name=l48 lab=m}
C {asap7/nfet.sym} 400 500 0 0 {name=Mtsn model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 380 500 0 0 {name=l49 lab=ckd}
C {lab_pin.sym} 420 500 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 420 470 0 0 {name=l51 lab=mb}
C {lab_pin.sym} 420 530 0 0 {name=l52 lab=s}
C {asap7/pfet.sym} 600 500 0 0 {name=Mtsp model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 580 500 0 0 {name=l53 lab=cki}
C {lab_pin.sym} 620 500 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 620 470 0 0 {name=l55 lab=mb}
C {lab_pin.sym} 620 530 0 0 {name=l56 lab=s}
C {asap7/pfet.sym} 800 500 0 0 {name=Ms1p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 780 500 0 0 {name=l57 lab=s}
C {lab_pin.sym} 820 500 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 820 470 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 820 530 0 0 {name=l60 lab=sb}
C {asap7/nfet.sym} 1000 500 0 0 {name=Ms1n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 980 500 0 0 {name=l61 lab=s}
C {lab_pin.sym} 1020 500 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1020 470 0 0 {name=l63 lab=sb}
C {lab_pin.sym} 1020 530 0 0 {name=l64 lab=vss}
C {asap7/pfet.sym} 1200 500 0 0 {name=Ms2p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1180 500 0 0 {name=l65 lab=sb}
C {lab_pin.sym} 1220 500 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1220 470 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 530 0 0 {name=l68 lab=sf}
C {asap7/nfet.sym} 1400 500 0 0 {name=Ms2n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1380 500 0 0 {name=l69 lab=sb}
C {lab_pin.sym} 1420 500 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1420 470 0 0 {name=l71 lab=sf}
C {lab_pin.sym} 1420 530 0 0 {name=l72 lab=vss}
C {asap7/nfet.sym} 1600 500 0 0 {name=Mfsn model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1580 500 0 0 {name=l73 lab=cki}
C {lab_pin.sym} 1620 500 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1620 470 0 0 {name=l75 lab=sf}
C {lab_pin.sym} 1620 530 0 0 {name=l76 lab=s}
C {asap7/pfet.sym} 1800 500 0 0 {name=Mfsp model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 500 0 0 {name=l77 lab=ckd}
C {lab_pin.sym} 1820 500 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1820 470 0 0 {name=l79 lab=sf}
C {lab_pin.sym} 1820 530 0 0 {name=l80 lab=s}
C {asap7/pfet.sym} 0 700 0 0 {name=Mqp model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} -20 700 0 0 {name=l81 lab=s}
C {lab_pin.sym} 20 700 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 20 670 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 730 0 0 {name=l84 lab=q}
C {asap7/nfet.sym} 200 700 0 0 {name=Mqn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 180 700 0 0 {name=l85 lab=s}
C {lab_pin.sym} 220 700 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 220 670 0 0 {name=l87 lab=q}
C {lab_pin.sym} 220 730 0 0 {name=l88 lab=vss}
C {asap7/pfet.sym} 400 700 0 0 {name=Mqbp model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 380 700 0 0 {name=l89 lab=sb}
C {lab_pin.sym} 420 700 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 420 670 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 420 730 0 0 {name=l92 lab=qb}
C {asap7/nfet.sym} 600 700 0 0 {name=Mqbn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 580 700 0 0 {name=l93 lab=sb}
C {lab_pin.sym} 620 700 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 620 670 0 0 {name=l95 lab=qb}
C {lab_pin.sym} 620 730 0 0 {name=l96 lab=vss}
C {asap7/cap.sym} 800 700 0 0 {name=Ccki value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 800 670 0 0 {name=l97 lab=cki}
C {lab_pin.sym} 800 730 0 0 {name=l98 lab=vss}
C {asap7/cap.sym} 1000 700 0 0 {name=Cckd value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1000 670 0 0 {name=l99 lab=ckd}
C {lab_pin.sym} 1000 730 0 0 {name=l100 lab=vss}
C {asap7/cap.sym} 1200 700 0 0 {name=Cm value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1200 670 0 0 {name=l101 lab=m}
C {lab_pin.sym} 1200 730 0 0 {name=l102 lab=vss}
C {asap7/cap.sym} 1400 700 0 0 {name=Cmb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1400 670 0 0 {name=l103 lab=mb}
C {lab_pin.sym} 1400 730 0 0 {name=l104 lab=vss}
C {asap7/cap.sym} 1600 700 0 0 {name=Cmf value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1600 670 0 0 {name=l105 lab=mf}
C {lab_pin.sym} 1600 730 0 0 {name=l106 lab=vss}
C {asap7/cap.sym} 1800 700 0 0 {name=Cs value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1800 670 0 0 {name=l107 lab=s}
C {lab_pin.sym} 1800 730 0 0 {name=l108 lab=vss}
C {asap7/cap.sym} 0 900 0 0 {name=Csb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 870 0 0 {name=l109 lab=sb}
C {lab_pin.sym} 0 930 0 0 {name=l110 lab=vss}
C {asap7/cap.sym} 200 900 0 0 {name=Csf value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 200 870 0 0 {name=l111 lab=sf}
C {lab_pin.sym} 200 930 0 0 {name=l112 lab=vss}
C {asap7/cap.sym} 400 900 0 0 {name=Cq value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 400 870 0 0 {name=l113 lab=q}
C {lab_pin.sym} 400 930 0 0 {name=l114 lab=vss}
C {asap7/cap.sym} 600 900 0 0 {name=Cqb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 870 0 0 {name=l115 lab=qb}
C {lab_pin.sym} 600 930 0 0 {name=l116 lab=vss}
