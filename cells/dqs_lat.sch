v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dqs_lat: latch of the falling-edge phase, balanced true and complement outputs} -400 -400 0 0 0.3 0.3 {}
T {dqs_lat: a static latch of the falling-strobe clock, transparent while ck is high: q = not d and qb =
not db (d and db a complementary pair), held while ck is low; its two outputs change together.
In dqs_path it makes the falling-edge phase b from the divider's pair (d = ab, db = a, clock = the
falling-strobe output of dqs_rx), so that b = a from each DQS falling edge to the next rising edge and
the XOR of a and b is the strobe again (spice/dqs_path.sp).
Topology: it is the slave of dqs_div with the gates fed from pins: ck -> cki -> ckd (local clock pair);
transmission gates d -> s and db -> sb open while ck is high; a clocked cross-coupled keeper (s -> sk ->
sb and sb -> sbk -> s, each an inverter and a transmission gate open while ck is low); q = not s and
qb = not sb. Its clock-to-q is the path of dqs_div's slave (ck -> cki -> ckd, the gate, s, the output
inverter), so a and b change the same delay after their own strobe edges.
Sizing: dqs_div's: clock inverters and data transmission gates nfin=2, keepers nfin=1, output inverters
nfin=4 (each output drives the first dly_cell of a delay rail, 8 fins, plus wire).
No reset: its state is the divider's one strobe edge later.
Every internal and output net carries the wire load wire_ff to vss.} -400 -340 0 0 0.2 0.2 {}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -100 0 0 {name=p2 lab=db}
C {ipin.sym} -400 -70 0 0 {name=p3 lab=ck}
C {opin.sym} -400 -40 0 0 {name=p4 lab=q}
C {opin.sym} -400 -10 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 20 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 50 0 0 {name=p7 lab=vss}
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
C {asap7/nfet.sym} 800 300 0 0 {name=Mts1n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 780 300 0 0 {name=l17 lab=ckd}
C {lab_pin.sym} 820 300 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l19 lab=d}
C {lab_pin.sym} 820 330 0 0 {name=l20 lab=s}
C {asap7/pfet.sym} 1000 300 0 0 {name=Mts1p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 980 300 0 0 {name=l21 lab=cki}
C {lab_pin.sym} 1020 300 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 270 0 0 {name=l23 lab=d}
C {lab_pin.sym} 1020 330 0 0 {name=l24 lab=s}
C {asap7/nfet.sym} 1200 300 0 0 {name=Mts2n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1180 300 0 0 {name=l25 lab=ckd}
C {lab_pin.sym} 1220 300 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l27 lab=db}
C {lab_pin.sym} 1220 330 0 0 {name=l28 lab=sb}
C {asap7/pfet.sym} 1400 300 0 0 {name=Mts2p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1380 300 0 0 {name=l29 lab=cki}
C {lab_pin.sym} 1420 300 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1420 270 0 0 {name=l31 lab=db}
C {lab_pin.sym} 1420 330 0 0 {name=l32 lab=sb}
C {asap7/pfet.sym} 1600 300 0 0 {name=Mks1p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1580 300 0 0 {name=l33 lab=s}
C {lab_pin.sym} 1620 300 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1620 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 330 0 0 {name=l36 lab=sk}
C {asap7/nfet.sym} 1800 300 0 0 {name=Mks1n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 300 0 0 {name=l37 lab=s}
C {lab_pin.sym} 1820 300 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1820 270 0 0 {name=l39 lab=sk}
C {lab_pin.sym} 1820 330 0 0 {name=l40 lab=vss}
C {asap7/nfet.sym} 0 500 0 0 {name=Mfs1n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 500 0 0 {name=l41 lab=cki}
C {lab_pin.sym} 20 500 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 470 0 0 {name=l43 lab=sk}
C {lab_pin.sym} 20 530 0 0 {name=l44 lab=sb}
C {asap7/pfet.sym} 200 500 0 0 {name=Mfs1p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 180 500 0 0 {name=l45 lab=ckd}
C {lab_pin.sym} 220 500 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 220 470 0 0 {name=l47 lab=sk}
C {lab_pin.sym} 220 530 0 0 {name=l48 lab=sb}
C {asap7/pfet.sym} 400 500 0 0 {name=Mks2p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 500 0 0 {name=l49 lab=sb}
C {lab_pin.sym} 420 500 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 420 470 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 530 0 0 {name=l52 lab=sbk}
C {asap7/nfet.sym} 600 500 0 0 {name=Mks2n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 500 0 0 {name=l53 lab=sb}
C {lab_pin.sym} 620 500 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 620 470 0 0 {name=l55 lab=sbk}
C {lab_pin.sym} 620 530 0 0 {name=l56 lab=vss}
C {asap7/nfet.sym} 800 500 0 0 {name=Mfs2n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 780 500 0 0 {name=l57 lab=cki}
C {lab_pin.sym} 820 500 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 820 470 0 0 {name=l59 lab=sbk}
C {lab_pin.sym} 820 530 0 0 {name=l60 lab=s}
C {asap7/pfet.sym} 1000 500 0 0 {name=Mfs2p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 980 500 0 0 {name=l61 lab=ckd}
C {lab_pin.sym} 1020 500 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1020 470 0 0 {name=l63 lab=sbk}
C {lab_pin.sym} 1020 530 0 0 {name=l64 lab=s}
C {asap7/pfet.sym} 1200 500 0 0 {name=Mqp model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1180 500 0 0 {name=l65 lab=s}
C {lab_pin.sym} 1220 500 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1220 470 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 530 0 0 {name=l68 lab=q}
C {asap7/nfet.sym} 1400 500 0 0 {name=Mqn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1380 500 0 0 {name=l69 lab=s}
C {lab_pin.sym} 1420 500 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1420 470 0 0 {name=l71 lab=q}
C {lab_pin.sym} 1420 530 0 0 {name=l72 lab=vss}
C {asap7/pfet.sym} 1600 500 0 0 {name=Mqbp model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1580 500 0 0 {name=l73 lab=sb}
C {lab_pin.sym} 1620 500 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1620 470 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1620 530 0 0 {name=l76 lab=qb}
C {asap7/nfet.sym} 1800 500 0 0 {name=Mqbn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1780 500 0 0 {name=l77 lab=sb}
C {lab_pin.sym} 1820 500 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1820 470 0 0 {name=l79 lab=qb}
C {lab_pin.sym} 1820 530 0 0 {name=l80 lab=vss}
C {asap7/cap.sym} 0 700 0 0 {name=Ccki value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 670 0 0 {name=l81 lab=cki}
C {lab_pin.sym} 0 730 0 0 {name=l82 lab=vss}
C {asap7/cap.sym} 200 700 0 0 {name=Cckd value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 200 670 0 0 {name=l83 lab=ckd}
C {lab_pin.sym} 200 730 0 0 {name=l84 lab=vss}
C {asap7/cap.sym} 400 700 0 0 {name=Cs value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 400 670 0 0 {name=l85 lab=s}
C {lab_pin.sym} 400 730 0 0 {name=l86 lab=vss}
C {asap7/cap.sym} 600 700 0 0 {name=Csb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 670 0 0 {name=l87 lab=sb}
C {lab_pin.sym} 600 730 0 0 {name=l88 lab=vss}
C {asap7/cap.sym} 800 700 0 0 {name=Csk value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 800 670 0 0 {name=l89 lab=sk}
C {lab_pin.sym} 800 730 0 0 {name=l90 lab=vss}
C {asap7/cap.sym} 1000 700 0 0 {name=Csbk value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1000 670 0 0 {name=l91 lab=sbk}
C {lab_pin.sym} 1000 730 0 0 {name=l92 lab=vss}
C {asap7/cap.sym} 1200 700 0 0 {name=Cq value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1200 670 0 0 {name=l93 lab=q}
C {lab_pin.sym} 1200 730 0 0 {name=l94 lab=vss}
C {asap7/cap.sym} 1400 700 0 0 {name=Cqb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1400 670 0 0 {name=l95 lab=qb}
C {lab_pin.sym} 1400 730 0 0 {name=l96 lab=vss}
