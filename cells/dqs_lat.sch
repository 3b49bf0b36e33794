v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dqs_lat: latch of the falling-edge phase, matched to dqs_div's slave, balanced true and complement outputs} -400 -400 0 0 0.3 0.3 {}
T {dqs_lat: a static latch of the falling-strobe clock, transparent while ck is high: q = d and qb = db
(d and db a complementary pair), held while ck is low; its two outputs change together.
In dqs_path it makes the falling-edge phase b from the divider's pair (d = a, db = ab, clock = the
falling-strobe output of dqs_rx), so that b = a from each DQS falling edge to the next rising edge and
the XOR of a and b is the strobe again (spice/dqs_path.sp).
Topology: dqs_div with its master's inverters fed from the pins. ck -> cki -> ckd (local clock pair).
Input stage: two inverters d -> mk and db -> mbk (dqs_div's master inverters m -> mk, mb -> mbk).
Slave: transmission gates mk -> s and mbk -> sb open while ck is high; a clocked cross-coupled keeper
(s -> sk -> sb and sb -> sbk -> s, each an inverter and a transmission gate open while ck is low);
q = not s and qb = not sb. Replica of dqs_div's master, which carries no signal the latch uses: two
transmission gates open while ck is low, qb -> m and q -> mb, two weak keeper gates open while ck is
high, mk -> mb and mbk -> m, and two inverters on m and mb (outputs mr, mbr) in place of the master
inverters' inputs; and one inverter on each output (outputs qr, qbr).
Why matched: the two half-rate phases' edges are made by two slaves, a's in dqs_div on ck = r0 and b's
here on ck = f0, and ck_r's edges come from a, ck_f's from b (spice/dqs_path.sp), so any difference
between the two slaves' paths is a lead of ck_f against ck_r that one delay code for all four rails
keeps. Fed straight from dqs_div's nfin=4 outputs (with their rail loads behind them) and with half of
dqs_div's gates on its clock pair, this latch's slave was the faster: r0 to a 43.4 ps, f0 to b 38.3 ps at
ss with doubled wire loads (the dqs_path bench), and ck_f rose 3.3 to 7.3 ps early. Here each device of
the clock-to-output path sees what its counterpart in dqs_div sees: the slave's gates are driven by
nfin=2 inverters that carry a weak keeper gate into a master node, as dqs_div's mk and mbk; the clock
pair drives the same gates (master, keepers, slave); each output drives its own master gate, as
dqs_div's does, and one nfin=2 inverter (qr, qbr), the load that dqs_lat's input inverters put on
dqs_div's outputs. The replica's nodes m, mb follow qb, q while ck is low and mk, mbk while ck is high,
the values they hold at each switch, so the replica adds no fight that dqs_div does not have.
The input stage reads d continuously: d has settled (dqs_div's clock-to-q after r0, plus one inverter)
before f0 opens the slave one UI after r0, and if d comes late the edge of b comes late, never wrong.
The dqs_path bench prints the setup and hold of both slaves (setup_a, hold_a, setup_b, hold_b).
Sizing (dqs_div's, device for device): clock inverters, the input inverters, the replica master gates and
its inverters and the slave's transmission gates nfin=2; keepers and the slave's keeper inverters nfin=1
(weak, and off while their gates write); output inverters nfin=4 (each output drives the first
dly_cell of a delay rail, 8 fins, a replica master gate, the load inverter and wire); the load
inverters qr, qbr nfin=2 (dqs_lat's input inverters).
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
C {asap7/pfet.sym} 800 300 0 0 {name=Mkm1p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 780 300 0 0 {name=l17 lab=d}
C {lab_pin.sym} 820 300 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 330 0 0 {name=l20 lab=mk}
C {asap7/nfet.sym} 1000 300 0 0 {name=Mkm1n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 980 300 0 0 {name=l21 lab=d}
C {lab_pin.sym} 1020 300 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1020 270 0 0 {name=l23 lab=mk}
C {lab_pin.sym} 1020 330 0 0 {name=l24 lab=vss}
C {asap7/pfet.sym} 1200 300 0 0 {name=Mkm2p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1180 300 0 0 {name=l25 lab=db}
C {lab_pin.sym} 1220 300 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1220 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 330 0 0 {name=l28 lab=mbk}
C {asap7/nfet.sym} 1400 300 0 0 {name=Mkm2n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1380 300 0 0 {name=l29 lab=db}
C {lab_pin.sym} 1420 300 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1420 270 0 0 {name=l31 lab=mbk}
C {lab_pin.sym} 1420 330 0 0 {name=l32 lab=vss}
C {asap7/nfet.sym} 1600 300 0 0 {name=Mtm1n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1580 300 0 0 {name=l33 lab=cki}
C {lab_pin.sym} 1620 300 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1620 270 0 0 {name=l35 lab=qb}
C {lab_pin.sym} 1620 330 0 0 {name=l36 lab=m}
C {asap7/pfet.sym} 1800 300 0 0 {name=Mtm1p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1780 300 0 0 {name=l37 lab=ckd}
C {lab_pin.sym} 1820 300 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1820 270 0 0 {name=l39 lab=qb}
C {lab_pin.sym} 1820 330 0 0 {name=l40 lab=m}
C {asap7/nfet.sym} 0 500 0 0 {name=Mtm2n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 500 0 0 {name=l41 lab=cki}
C {lab_pin.sym} 20 500 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 470 0 0 {name=l43 lab=q}
C {lab_pin.sym} 20 530 0 0 {name=l44 lab=mb}
C {asap7/pfet.sym} 200 500 0 0 {name=Mtm2p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 180 500 0 0 {name=l45 lab=ckd}
C {lab_pin.sym} 220 500 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 220 470 0 0 {name=l47 lab=q}
C {lab_pin.sym} 220 530 0 0 {name=l48 lab=mb}
C {asap7/nfet.sym} 400 500 0 0 {name=Mfm1n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 500 0 0 {name=l49 lab=ckd}
C {lab_pin.sym} 420 500 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 420 470 0 0 {name=l51 lab=mk}
C {lab_pin.sym} 420 530 0 0 {name=l52 lab=mb}
C {asap7/pfet.sym} 600 500 0 0 {name=Mfm1p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 500 0 0 {name=l53 lab=cki}
C {lab_pin.sym} 620 500 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 620 470 0 0 {name=l55 lab=mk}
C {lab_pin.sym} 620 530 0 0 {name=l56 lab=mb}
C {asap7/nfet.sym} 800 500 0 0 {name=Mfm2n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 780 500 0 0 {name=l57 lab=ckd}
C {lab_pin.sym} 820 500 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 820 470 0 0 {name=l59 lab=mbk}
C {lab_pin.sym} 820 530 0 0 {name=l60 lab=m}
C {asap7/pfet.sym} 1000 500 0 0 {name=Mfm2p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 980 500 0 0 {name=l61 lab=cki}
C {lab_pin.sym} 1020 500 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1020 470 0 0 {name=l63 lab=mbk}
C {lab_pin.sym} 1020 530 0 0 {name=l64 lab=m}
C {asap7/pfet.sym} 1200 500 0 0 {name=Mrm1p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1180 500 0 0 {name=l65 lab=m}
C {lab_pin.sym} 1220 500 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1220 470 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 530 0 0 {name=l68 lab=mr}
C {asap7/nfet.sym} 1400 500 0 0 {name=Mrm1n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1380 500 0 0 {name=l69 lab=m}
C {lab_pin.sym} 1420 500 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1420 470 0 0 {name=l71 lab=mr}
C {lab_pin.sym} 1420 530 0 0 {name=l72 lab=vss}
C {asap7/pfet.sym} 1600 500 0 0 {name=Mrm2p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1580 500 0 0 {name=l73 lab=mb}
C {lab_pin.sym} 1620 500 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1620 470 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1620 530 0 0 {name=l76 lab=mbr}
C {asap7/nfet.sym} 1800 500 0 0 {name=Mrm2n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1780 500 0 0 {name=l77 lab=mb}
C {lab_pin.sym} 1820 500 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1820 470 0 0 {name=l79 lab=mbr}
C {lab_pin.sym} 1820 530 0 0 {name=l80 lab=vss}
C {asap7/nfet.sym} 0 700 0 0 {name=Mts1n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 700 0 0 {name=l81 lab=ckd}
C {lab_pin.sym} 20 700 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 20 670 0 0 {name=l83 lab=mk}
C {lab_pin.sym} 20 730 0 0 {name=l84 lab=s}
C {asap7/pfet.sym} 200 700 0 0 {name=Mts1p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 180 700 0 0 {name=l85 lab=cki}
C {lab_pin.sym} 220 700 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 220 670 0 0 {name=l87 lab=mk}
C {lab_pin.sym} 220 730 0 0 {name=l88 lab=s}
C {asap7/nfet.sym} 400 700 0 0 {name=Mts2n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 380 700 0 0 {name=l89 lab=ckd}
C {lab_pin.sym} 420 700 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 420 670 0 0 {name=l91 lab=mbk}
C {lab_pin.sym} 420 730 0 0 {name=l92 lab=sb}
C {asap7/pfet.sym} 600 700 0 0 {name=Mts2p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 580 700 0 0 {name=l93 lab=cki}
C {lab_pin.sym} 620 700 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 620 670 0 0 {name=l95 lab=mbk}
C {lab_pin.sym} 620 730 0 0 {name=l96 lab=sb}
C {asap7/pfet.sym} 800 700 0 0 {name=Mks1p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 780 700 0 0 {name=l97 lab=s}
C {lab_pin.sym} 820 700 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 820 670 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 820 730 0 0 {name=l100 lab=sk}
C {asap7/nfet.sym} 1000 700 0 0 {name=Mks1n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 980 700 0 0 {name=l101 lab=s}
C {lab_pin.sym} 1020 700 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1020 670 0 0 {name=l103 lab=sk}
C {lab_pin.sym} 1020 730 0 0 {name=l104 lab=vss}
C {asap7/nfet.sym} 1200 700 0 0 {name=Mfs1n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1180 700 0 0 {name=l105 lab=cki}
C {lab_pin.sym} 1220 700 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1220 670 0 0 {name=l107 lab=sk}
C {lab_pin.sym} 1220 730 0 0 {name=l108 lab=sb}
C {asap7/pfet.sym} 1400 700 0 0 {name=Mfs1p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1380 700 0 0 {name=l109 lab=ckd}
C {lab_pin.sym} 1420 700 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1420 670 0 0 {name=l111 lab=sk}
C {lab_pin.sym} 1420 730 0 0 {name=l112 lab=sb}
C {asap7/pfet.sym} 1600 700 0 0 {name=Mks2p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1580 700 0 0 {name=l113 lab=sb}
C {lab_pin.sym} 1620 700 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1620 670 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1620 730 0 0 {name=l116 lab=sbk}
C {asap7/nfet.sym} 1800 700 0 0 {name=Mks2n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 700 0 0 {name=l117 lab=sb}
C {lab_pin.sym} 1820 700 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1820 670 0 0 {name=l119 lab=sbk}
C {lab_pin.sym} 1820 730 0 0 {name=l120 lab=vss}
C {asap7/nfet.sym} 0 900 0 0 {name=Mfs2n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 900 0 0 {name=l121 lab=cki}
C {lab_pin.sym} 20 900 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 20 870 0 0 {name=l123 lab=sbk}
C {lab_pin.sym} 20 930 0 0 {name=l124 lab=s}
C {asap7/pfet.sym} 200 900 0 0 {name=Mfs2p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 180 900 0 0 {name=l125 lab=ckd}
C {lab_pin.sym} 220 900 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 220 870 0 0 {name=l127 lab=sbk}
C {lab_pin.sym} 220 930 0 0 {name=l128 lab=s}
C {asap7/pfet.sym} 400 900 0 0 {name=Mqp model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 380 900 0 0 {name=l129 lab=s}
C {lab_pin.sym} 420 900 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 420 870 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 420 930 0 0 {name=l132 lab=q}
C {asap7/nfet.sym} 600 900 0 0 {name=Mqn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 580 900 0 0 {name=l133 lab=s}
C {lab_pin.sym} 620 900 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 620 870 0 0 {name=l135 lab=q}
C {lab_pin.sym} 620 930 0 0 {name=l136 lab=vss}
C {asap7/pfet.sym} 800 900 0 0 {name=Mqbp model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 780 900 0 0 {name=l137 lab=sb}
C {lab_pin.sym} 820 900 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 820 870 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 820 930 0 0 {name=l140 lab=qb}
C {asap7/nfet.sym} 1000 900 0 0 {name=Mqbn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 980 900 0 0 {name=l141 lab=sb}
C {lab_pin.sym} 1020 900 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1020 870 0 0 {name=l143 lab=qb}
C {lab_pin.sym} 1020 930 0 0 {name=l144 lab=vss}
C {asap7/pfet.sym} 1200 900 0 0 {name=Mrqp model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1180 900 0 0 {name=l145 lab=q}
C {lab_pin.sym} 1220 900 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1220 870 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1220 930 0 0 {name=l148 lab=qr}
C {asap7/nfet.sym} 1400 900 0 0 {name=Mrqn model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1380 900 0 0 {name=l149 lab=q}
C {lab_pin.sym} 1420 900 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1420 870 0 0 {name=l151 lab=qr}
C {lab_pin.sym} 1420 930 0 0 {name=l152 lab=vss}
C {asap7/pfet.sym} 1600 900 0 0 {name=Mrqbp model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1580 900 0 0 {name=l153 lab=qb}
C {lab_pin.sym} 1620 900 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1620 870 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1620 930 0 0 {name=l156 lab=qbr}
C {asap7/nfet.sym} 1800 900 0 0 {name=Mrqbn model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1780 900 0 0 {name=l157 lab=qb}
C {lab_pin.sym} 1820 900 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 1820 870 0 0 {name=l159 lab=qbr}
C {lab_pin.sym} 1820 930 0 0 {name=l160 lab=vss}
C {asap7/cap.sym} 0 1200 0 0 {name=Ccki value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 1170 0 0 {name=l161 lab=cki}
C {lab_pin.sym} 0 1230 0 0 {name=l162 lab=vss}
C {asap7/cap.sym} 200 1200 0 0 {name=Cckd value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 200 1170 0 0 {name=l163 lab=ckd}
C {lab_pin.sym} 200 1230 0 0 {name=l164 lab=vss}
C {asap7/cap.sym} 400 1200 0 0 {name=Cm value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 400 1170 0 0 {name=l165 lab=m}
C {lab_pin.sym} 400 1230 0 0 {name=l166 lab=vss}
C {asap7/cap.sym} 600 1200 0 0 {name=Cmb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 1170 0 0 {name=l167 lab=mb}
C {lab_pin.sym} 600 1230 0 0 {name=l168 lab=vss}
C {asap7/cap.sym} 800 1200 0 0 {name=Cmk value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 800 1170 0 0 {name=l169 lab=mk}
C {lab_pin.sym} 800 1230 0 0 {name=l170 lab=vss}
C {asap7/cap.sym} 1000 1200 0 0 {name=Cmbk value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1000 1170 0 0 {name=l171 lab=mbk}
C {lab_pin.sym} 1000 1230 0 0 {name=l172 lab=vss}
C {asap7/cap.sym} 1200 1200 0 0 {name=Cmr value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1200 1170 0 0 {name=l173 lab=mr}
C {lab_pin.sym} 1200 1230 0 0 {name=l174 lab=vss}
C {asap7/cap.sym} 1400 1200 0 0 {name=Cmbr value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1400 1170 0 0 {name=l175 lab=mbr}
C {lab_pin.sym} 1400 1230 0 0 {name=l176 lab=vss}
C {asap7/cap.sym} 1600 1200 0 0 {name=Cs value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1600 1170 0 0 {name=l177 lab=s}
C {lab_pin.sym} 1600 1230 0 0 {name=l178 lab=vss}
C {asap7/cap.sym} 1800 1200 0 0 {name=Csb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1800 1170 0 0 {name=l179 lab=sb}
C {lab_pin.sym} 1800 1230 0 0 {name=l180 lab=vss}
C {asap7/cap.sym} 0 1400 0 0 {name=Csk value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 1370 0 0 {name=l181 lab=sk}
C {lab_pin.sym} 0 1430 0 0 {name=l182 lab=vss}
C {asap7/cap.sym} 200 1400 0 0 {name=Csbk value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 200 1370 0 0 {name=l183 lab=sbk}
C {lab_pin.sym} 200 1430 0 0 {name=l184 lab=vss}
C {asap7/cap.sym} 400 1400 0 0 {name=Cq value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 400 1370 0 0 {name=l185 lab=q}
C {lab_pin.sym} 400 1430 0 0 {name=l186 lab=vss}
C {asap7/cap.sym} 600 1400 0 0 {name=Cqb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 1370 0 0 {name=l187 lab=qb}
C {lab_pin.sym} 600 1430 0 0 {name=l188 lab=vss}
C {asap7/cap.sym} 800 1400 0 0 {name=Cqr value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 800 1370 0 0 {name=l189 lab=qr}
C {lab_pin.sym} 800 1430 0 0 {name=l190 lab=vss}
C {asap7/cap.sym} 1000 1400 0 0 {name=Cqbr value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1000 1370 0 0 {name=l191 lab=qbr}
C {lab_pin.sym} 1000 1430 0 0 {name=l192 lab=vss}
