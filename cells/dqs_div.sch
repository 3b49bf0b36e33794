v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dqs_div: divide-by-two with balanced true and complement outputs} -400 -400 0 0 0.3 0.3 {}
T {dqs_div: divide-by-two of the rising-strobe clock, a static master-slave flip-flop on the rising edge
of ck with its true and complement outputs fed back, whose two outputs change together.
Topology: ck -> cki -> ckd (local clock pair). Master: two transmission gates open while ck is low,
qb -> m and q -> mb; two inverters m -> mk and mb -> mbk, whose outputs close a cross-coupled keeper
through two weak transmission gates open while ck is high (mk -> mb, mbk -> m) and feed the slave; each
master inverter reads its node through two delay inverters (m -> md -> me -> mk, mb -> mbd -> mbe -> mbk). Slave:
two transmission gates open while ck is high, mk -> s and mbk -> sb (mk = mb, mbk = m), and a clocked
cross-coupled keeper (s -> sk -> sb and sb -> sbk -> s, each an inverter and a transmission gate open
while ck is low). The slave reads the master through driven nodes: read straight from m and mb, held
only by the weak keeper, its gates shared charge with s and sb and the clock-to-q grew to 55 to 71 ps at
ss with doubled wire loads, a different figure at each edge. Outputs q = not s and qb = not sb: one inverter each from two nodes that the slave's gates drive at
the same instant, so q and qb change together. q toggles after every rising edge of ck.
Why not div2: div2 makes sb from s with an inverter, so its qb comes one inverter after q; through the
delay rails of dqs_path that skew (10 ps at ss with doubled wire loads, scratch copies of the dqs_path
bench's run) made the strobes of the two
directions of a phase alternate by about 7 ps (docs/failures.md, "RX demux and DQS path"). Each output here also
meets one master transmission gate, so the two carry the same load.
Why the delay inverters (the slave's hold): at the falling edge of ck the master's NMOS gates open on cki,
one inverter before the slave's NMOS gates close on ckd, so the master's new level races through the slave
before it closes. With m driving the master inverters directly that race left a hold of 2.2 ps at ff
(the dqs_path bench with the byte's draws; 1.8 to 2.5 ps over eight mismatch seeds; 5.1 ps at ss, 3.4 ps
at tt). The two inverters add their delay to the race, not to the slave's path: the slave still reads
nfin=2 inverters that carry a keeper gate and the same load, as dqs_lat's input inverters, so the match
of the two phases stands (r0 to a within 0.1 ps of before). They take as much from the master's setup
before the next rising edge: hold 8.4 ps at ff and 27.2 ps at ss with doubled wire loads, setup 46.5 and
19.4 ps there (2.2 / 8.1 and 52.8 / 38.6 before; every delay here is three times as long at ss 0.30 fF
as at ff, so a hold bought at ff costs three times as much setup there; docs/failures.md).
No reset: the two states are the same cycle shifted by one strobe; dqs_path needs no given state.
Sizing: clock inverters, data transmission gates and the master's inverters mk, mbk nfin=2; the delay
inverters nfin=2: the first (md, mbd) so that m and mb carry the load they carried with the master inverters on
them (dqs_lat's replica inverters copy it), the second (me, mbe) because at nfin=1 the pair took 25 ps of the
master's setup at ss with doubled wire loads for 7 ps of hold at ff (docs/failures.md); keeper
gates and the slave's keeper inverters nfin=1 (weak, and off while their gates write); output inverters nfin=4: each output drives
the first dly_cell of a delay rail (two nfin=4 gates, 8 fins), a master gate of its own and one input
inverter of dqs_lat (nfin=2) plus wire. dqs_lat, which makes the other half-rate phase, copies this
cell device for device along the slave's path, so that both phases' edges come through the same
drive and load (dqs_lat's text).
Every internal and output net carries the wire load wire_ff to vss.} -400 -340 0 0 0.2 0.2 {}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=ck}
C {opin.sym} -400 -100 0 0 {name=p2 lab=q}
C {opin.sym} -400 -70 0 0 {name=p3 lab=qb}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -10 0 0 {name=p5 lab=vss}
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
C {asap7/nfet.sym} 800 300 0 0 {name=Mtm1n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 780 300 0 0 {name=l17 lab=cki}
C {lab_pin.sym} 820 300 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l19 lab=qb}
C {lab_pin.sym} 820 330 0 0 {name=l20 lab=m}
C {asap7/pfet.sym} 1000 300 0 0 {name=Mtm1p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 980 300 0 0 {name=l21 lab=ckd}
C {lab_pin.sym} 1020 300 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 270 0 0 {name=l23 lab=qb}
C {lab_pin.sym} 1020 330 0 0 {name=l24 lab=m}
C {asap7/nfet.sym} 1200 300 0 0 {name=Mtm2n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1180 300 0 0 {name=l25 lab=cki}
C {lab_pin.sym} 1220 300 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l27 lab=q}
C {lab_pin.sym} 1220 330 0 0 {name=l28 lab=mb}
C {asap7/pfet.sym} 1400 300 0 0 {name=Mtm2p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1380 300 0 0 {name=l29 lab=ckd}
C {lab_pin.sym} 1420 300 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1420 270 0 0 {name=l31 lab=q}
C {lab_pin.sym} 1420 330 0 0 {name=l32 lab=mb}
C {asap7/pfet.sym} 1600 300 0 0 {name=Mkm1p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1580 300 0 0 {name=l33 lab=me}
C {lab_pin.sym} 1620 300 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1620 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 330 0 0 {name=l36 lab=mk}
C {asap7/nfet.sym} 1800 300 0 0 {name=Mkm1n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1780 300 0 0 {name=l37 lab=me}
C {lab_pin.sym} 1820 300 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1820 270 0 0 {name=l39 lab=mk}
C {lab_pin.sym} 1820 330 0 0 {name=l40 lab=vss}
C {asap7/nfet.sym} 0 500 0 0 {name=Mfm1n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 500 0 0 {name=l41 lab=ckd}
C {lab_pin.sym} 20 500 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 470 0 0 {name=l43 lab=mk}
C {lab_pin.sym} 20 530 0 0 {name=l44 lab=mb}
C {asap7/pfet.sym} 200 500 0 0 {name=Mfm1p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 180 500 0 0 {name=l45 lab=cki}
C {lab_pin.sym} 220 500 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 220 470 0 0 {name=l47 lab=mk}
C {lab_pin.sym} 220 530 0 0 {name=l48 lab=mb}
C {asap7/pfet.sym} 400 500 0 0 {name=Mkm2p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 380 500 0 0 {name=l49 lab=mbe}
C {lab_pin.sym} 420 500 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 420 470 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 530 0 0 {name=l52 lab=mbk}
C {asap7/nfet.sym} 600 500 0 0 {name=Mkm2n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 580 500 0 0 {name=l53 lab=mbe}
C {lab_pin.sym} 620 500 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 620 470 0 0 {name=l55 lab=mbk}
C {lab_pin.sym} 620 530 0 0 {name=l56 lab=vss}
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
C {asap7/nfet.sym} 1200 500 0 0 {name=Mts1n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1180 500 0 0 {name=l65 lab=ckd}
C {lab_pin.sym} 1220 500 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1220 470 0 0 {name=l67 lab=mk}
C {lab_pin.sym} 1220 530 0 0 {name=l68 lab=s}
C {asap7/pfet.sym} 1400 500 0 0 {name=Mts1p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1380 500 0 0 {name=l69 lab=cki}
C {lab_pin.sym} 1420 500 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1420 470 0 0 {name=l71 lab=mk}
C {lab_pin.sym} 1420 530 0 0 {name=l72 lab=s}
C {asap7/nfet.sym} 1600 500 0 0 {name=Mts2n model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1580 500 0 0 {name=l73 lab=ckd}
C {lab_pin.sym} 1620 500 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1620 470 0 0 {name=l75 lab=mbk}
C {lab_pin.sym} 1620 530 0 0 {name=l76 lab=sb}
C {asap7/pfet.sym} 1800 500 0 0 {name=Mts2p model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1780 500 0 0 {name=l77 lab=cki}
C {lab_pin.sym} 1820 500 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1820 470 0 0 {name=l79 lab=mbk}
C {lab_pin.sym} 1820 530 0 0 {name=l80 lab=sb}
C {asap7/pfet.sym} 0 700 0 0 {name=Mks1p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 700 0 0 {name=l81 lab=s}
C {lab_pin.sym} 20 700 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 20 670 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 730 0 0 {name=l84 lab=sk}
C {asap7/nfet.sym} 200 700 0 0 {name=Mks1n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 180 700 0 0 {name=l85 lab=s}
C {lab_pin.sym} 220 700 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 220 670 0 0 {name=l87 lab=sk}
C {lab_pin.sym} 220 730 0 0 {name=l88 lab=vss}
C {asap7/nfet.sym} 400 700 0 0 {name=Mfs1n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 700 0 0 {name=l89 lab=cki}
C {lab_pin.sym} 420 700 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 420 670 0 0 {name=l91 lab=sk}
C {lab_pin.sym} 420 730 0 0 {name=l92 lab=sb}
C {asap7/pfet.sym} 600 700 0 0 {name=Mfs1p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 700 0 0 {name=l93 lab=ckd}
C {lab_pin.sym} 620 700 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 620 670 0 0 {name=l95 lab=sk}
C {lab_pin.sym} 620 730 0 0 {name=l96 lab=sb}
C {asap7/pfet.sym} 800 700 0 0 {name=Mks2p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 780 700 0 0 {name=l97 lab=sb}
C {lab_pin.sym} 820 700 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 820 670 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 820 730 0 0 {name=l100 lab=sbk}
C {asap7/nfet.sym} 1000 700 0 0 {name=Mks2n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 980 700 0 0 {name=l101 lab=sb}
C {lab_pin.sym} 1020 700 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1020 670 0 0 {name=l103 lab=sbk}
C {lab_pin.sym} 1020 730 0 0 {name=l104 lab=vss}
C {asap7/nfet.sym} 1200 700 0 0 {name=Mfs2n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1180 700 0 0 {name=l105 lab=cki}
C {lab_pin.sym} 1220 700 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1220 670 0 0 {name=l107 lab=sbk}
C {lab_pin.sym} 1220 730 0 0 {name=l108 lab=s}
C {asap7/pfet.sym} 1400 700 0 0 {name=Mfs2p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1380 700 0 0 {name=l109 lab=ckd}
C {lab_pin.sym} 1420 700 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1420 670 0 0 {name=l111 lab=sbk}
C {lab_pin.sym} 1420 730 0 0 {name=l112 lab=s}
C {asap7/pfet.sym} 1600 700 0 0 {name=Mqp model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1580 700 0 0 {name=l113 lab=s}
C {lab_pin.sym} 1620 700 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1620 670 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1620 730 0 0 {name=l116 lab=q}
C {asap7/nfet.sym} 1800 700 0 0 {name=Mqn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1780 700 0 0 {name=l117 lab=s}
C {lab_pin.sym} 1820 700 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1820 670 0 0 {name=l119 lab=q}
C {lab_pin.sym} 1820 730 0 0 {name=l120 lab=vss}
C {asap7/pfet.sym} 0 900 0 0 {name=Mqbp model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} -20 900 0 0 {name=l121 lab=sb}
C {lab_pin.sym} 20 900 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 20 870 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l124 lab=qb}
C {asap7/nfet.sym} 200 900 0 0 {name=Mqbn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 180 900 0 0 {name=l125 lab=sb}
C {lab_pin.sym} 220 900 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 220 870 0 0 {name=l127 lab=qb}
C {lab_pin.sym} 220 930 0 0 {name=l128 lab=vss}
C {asap7/cap.sym} 400 900 0 0 {name=Ccki value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 400 870 0 0 {name=l129 lab=cki}
C {lab_pin.sym} 400 930 0 0 {name=l130 lab=vss}
C {asap7/cap.sym} 600 900 0 0 {name=Cckd value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 870 0 0 {name=l131 lab=ckd}
C {lab_pin.sym} 600 930 0 0 {name=l132 lab=vss}
C {asap7/cap.sym} 800 900 0 0 {name=Cm value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 800 870 0 0 {name=l133 lab=m}
C {lab_pin.sym} 800 930 0 0 {name=l134 lab=vss}
C {asap7/cap.sym} 1000 900 0 0 {name=Cmb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1000 870 0 0 {name=l135 lab=mb}
C {lab_pin.sym} 1000 930 0 0 {name=l136 lab=vss}
C {asap7/cap.sym} 1200 900 0 0 {name=Cmk value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1200 870 0 0 {name=l137 lab=mk}
C {lab_pin.sym} 1200 930 0 0 {name=l138 lab=vss}
C {asap7/cap.sym} 1400 900 0 0 {name=Cmbk value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1400 870 0 0 {name=l139 lab=mbk}
C {lab_pin.sym} 1400 930 0 0 {name=l140 lab=vss}
C {asap7/cap.sym} 1600 900 0 0 {name=Cs value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1600 870 0 0 {name=l141 lab=s}
C {lab_pin.sym} 1600 930 0 0 {name=l142 lab=vss}
C {asap7/cap.sym} 1800 900 0 0 {name=Csb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1800 870 0 0 {name=l143 lab=sb}
C {lab_pin.sym} 1800 930 0 0 {name=l144 lab=vss}
C {asap7/cap.sym} 0 1100 0 0 {name=Csk value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 1070 0 0 {name=l145 lab=sk}
C {lab_pin.sym} 0 1130 0 0 {name=l146 lab=vss}
C {asap7/cap.sym} 200 1100 0 0 {name=Csbk value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 200 1070 0 0 {name=l147 lab=sbk}
C {lab_pin.sym} 200 1130 0 0 {name=l148 lab=vss}
C {asap7/cap.sym} 400 1100 0 0 {name=Cq value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 400 1070 0 0 {name=l149 lab=q}
C {lab_pin.sym} 400 1130 0 0 {name=l150 lab=vss}
C {asap7/cap.sym} 600 1100 0 0 {name=Cqb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 1070 0 0 {name=l151 lab=qb}
C {lab_pin.sym} 600 1130 0 0 {name=l152 lab=vss}
C {asap7/pfet.sym} 0 1300 0 0 {name=Md1mp model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 1300 0 0 {name=l153 lab=m}
C {lab_pin.sym} 20 1300 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 20 1270 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 20 1330 0 0 {name=l156 lab=md}
C {asap7/nfet.sym} 200 1300 0 0 {name=Md1mn model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 180 1300 0 0 {name=l157 lab=m}
C {lab_pin.sym} 220 1300 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 220 1270 0 0 {name=l159 lab=md}
C {lab_pin.sym} 220 1330 0 0 {name=l160 lab=vss}
C {asap7/pfet.sym} 400 1300 0 0 {name=Md2mp model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 380 1300 0 0 {name=l161 lab=md}
C {lab_pin.sym} 420 1300 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 420 1270 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 420 1330 0 0 {name=l164 lab=me}
C {asap7/nfet.sym} 600 1300 0 0 {name=Md2mn model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 580 1300 0 0 {name=l165 lab=md}
C {lab_pin.sym} 620 1300 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 620 1270 0 0 {name=l167 lab=me}
C {lab_pin.sym} 620 1330 0 0 {name=l168 lab=vss}
C {asap7/pfet.sym} 800 1300 0 0 {name=Md1mbp model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 780 1300 0 0 {name=l169 lab=mb}
C {lab_pin.sym} 820 1300 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 820 1270 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 820 1330 0 0 {name=l172 lab=mbd}
C {asap7/nfet.sym} 1000 1300 0 0 {name=Md1mbn model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 980 1300 0 0 {name=l173 lab=mb}
C {lab_pin.sym} 1020 1300 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1020 1270 0 0 {name=l175 lab=mbd}
C {lab_pin.sym} 1020 1330 0 0 {name=l176 lab=vss}
C {asap7/pfet.sym} 1200 1300 0 0 {name=Md2mbp model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1180 1300 0 0 {name=l177 lab=mbd}
C {lab_pin.sym} 1220 1300 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1220 1270 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1220 1330 0 0 {name=l180 lab=mbe}
C {asap7/nfet.sym} 1400 1300 0 0 {name=Md2mbn model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1380 1300 0 0 {name=l181 lab=mbd}
C {lab_pin.sym} 1420 1300 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1420 1270 0 0 {name=l183 lab=mbe}
C {lab_pin.sym} 1420 1330 0 0 {name=l184 lab=vss}
C {asap7/cap.sym} 0 1500 0 0 {name=Cmd value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 1470 0 0 {name=l185 lab=md}
C {lab_pin.sym} 0 1530 0 0 {name=l186 lab=vss}
C {asap7/cap.sym} 200 1500 0 0 {name=Cme value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 200 1470 0 0 {name=l187 lab=me}
C {lab_pin.sym} 200 1530 0 0 {name=l188 lab=vss}
C {asap7/cap.sym} 400 1500 0 0 {name=Cmbd value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 400 1470 0 0 {name=l189 lab=mbd}
C {lab_pin.sym} 400 1530 0 0 {name=l190 lab=vss}
C {asap7/cap.sym} 600 1500 0 0 {name=Cmbe value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 1470 0 0 {name=l191 lab=mbe}
C {lab_pin.sym} 600 1530 0 0 {name=l192 lab=vss}
