v {xschem version=3.4.6 file_version=1.2}
G {}
K {template="w=1 c=1 k=1"}
V {}
S {}
E {}
T {dly_cell: switched-load delay cell} -400 -400 0 0 0.3 0.3 {}
T {dly_cell: switched-load delay cell, a non-inverting buffer a -> n1 -> y.
Topology: inverter a->n1, inverter n1->y; each of n1 and y carries a load capacitor of c*0.12 fF
(cap_scale) through a transmission gate (NMOS gate sel, PMOS gate selb, nfin=w each) that closes
when sel = 1. One load on the internal node and one on the output: n1 and y move in opposite
directions, so each input edge meets one rising and one falling loaded node and the cell adds the
same delay to both edges. The transmission gate (not a lone NMOS) passes both edges fully.
Parameters: w switch fins, c capacitor weight, k unit count of the switched net. A cell of weight k
stands for k unit loads in parallel (w = 4k, c = 4k: the 4-LSB unit of dqs_path), each unit with
its own short net behind its own switch, so its switched net nc carries k unit wire loads
(k*wire_ff): the k = 2 cell is then exactly twice the k = 1 cell at any wire load, which keeps the
binary carries of dqs_path even when the wire loads double. The two smallest cells (w = 1 and 2,
k = 1) keep one unit wire load and trim their c below w instead (c = 0.5 at w = 1, c = 1.4 at w = 2).
Sizing: both inverters nfin=4: the switched load of a k = 2 cell (about 1 fF a node) adds about
4.8 ps at ff and 12 ps at ss a cell (heavier nodes made the ss delay grow several times faster than
at ff and broke the strobe). Too slow at ss for a full-rate strobe: with every load on, a rail of
ten loaded cells loses any level shorter than about 85 ps at ss with doubled wire loads, so dqs_path
carries the strobe at half rate through these cells (levels of one 125 ps strobe period) and makes the
full-rate strobes again after them (spice/dqs_path.sp). Switch fins w = c: the switch's on resistance times its load stays the same for
every cell. The sel inverter nfin=1 is static.
Simulated (benches/dly_cell_tb.sp, the dqs_path chain; the figures are in spice/dqs_path.sp).
With sel = 0 the capacitor node nc is left floating behind the off switch, and it may: no delay
depends on its level while the switch is open, and when the code closes the switch the node's charge,
whatever leakage left, shares with the rail node once, on the first edge after the change, and the
node then follows the rail. Codes change only while training (the model's timing run reads each code
after its rails settle, model/blocks.py), never while data are read. A defined level (a pull-down while
sel = 0) would cost a device a load and the same one-edge disturbance at the change.
Every internal and output net carries the wire load wire_ff to vss} -400 -340 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=a}
C {opin.sym} -400 -70 0 0 {name=p2 lab=y}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=sel}
C {iopin.sym} -400 -10 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 300 0 0 {name=Map model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 270 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l4 lab=n1}
C {asap7/nfet.sym} 200 300 0 0 {name=Man model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 180 300 0 0 {name=l5 lab=a}
C {lab_pin.sym} 220 300 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 270 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 220 330 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 400 300 0 0 {name=Msp model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 300 0 0 {name=l9 lab=sel}
C {lab_pin.sym} 420 300 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 270 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 330 0 0 {name=l12 lab=selb}
C {asap7/nfet.sym} 600 300 0 0 {name=Msn model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 300 0 0 {name=l13 lab=sel}
C {lab_pin.sym} 620 300 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 620 270 0 0 {name=l15 lab=selb}
C {lab_pin.sym} 620 330 0 0 {name=l16 lab=vss}
C {asap7/nfet.sym} 800 300 0 0 {name=Mt1n model=nmos_rvt l=20n nfin=\{w\} m=1}
C {lab_pin.sym} 780 300 0 0 {name=l17 lab=sel}
C {lab_pin.sym} 820 300 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 820 330 0 0 {name=l20 lab=nc1}
C {asap7/pfet.sym} 1000 300 0 0 {name=Mt1p model=pmos_rvt l=20n nfin=\{w\} m=1}
C {lab_pin.sym} 980 300 0 0 {name=l21 lab=selb}
C {lab_pin.sym} 1020 300 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 270 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 1020 330 0 0 {name=l24 lab=nc1}
C {asap7/cap.sym} 1200 300 0 0 {name=Cl1 value="\{c*0.12*cap_scale*1f\}"}
C {lab_pin.sym} 1200 270 0 0 {name=l25 lab=nc1}
C {lab_pin.sym} 1200 330 0 0 {name=l26 lab=vss}
C {asap7/pfet.sym} 1400 300 0 0 {name=Myp model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1380 300 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 1420 300 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1420 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1420 330 0 0 {name=l30 lab=y}
C {asap7/nfet.sym} 1600 300 0 0 {name=Myn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1580 300 0 0 {name=l31 lab=n1}
C {lab_pin.sym} 1620 300 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1620 270 0 0 {name=l33 lab=y}
C {lab_pin.sym} 1620 330 0 0 {name=l34 lab=vss}
C {asap7/nfet.sym} 1800 300 0 0 {name=Mt2n model=nmos_rvt l=20n nfin=\{w\} m=1}
C {lab_pin.sym} 1780 300 0 0 {name=l35 lab=sel}
C {lab_pin.sym} 1820 300 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1820 270 0 0 {name=l37 lab=y}
C {lab_pin.sym} 1820 330 0 0 {name=l38 lab=nc2}
C {asap7/pfet.sym} 0 500 0 0 {name=Mt2p model=pmos_rvt l=20n nfin=\{w\} m=1}
C {lab_pin.sym} -20 500 0 0 {name=l39 lab=selb}
C {lab_pin.sym} 20 500 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=y}
C {lab_pin.sym} 20 530 0 0 {name=l42 lab=nc2}
C {asap7/cap.sym} 200 500 0 0 {name=Cl2 value="\{c*0.12*cap_scale*1f\}"}
C {lab_pin.sym} 200 470 0 0 {name=l43 lab=nc2}
C {lab_pin.sym} 200 530 0 0 {name=l44 lab=vss}
C {asap7/cap.sym} 400 500 0 0 {name=Cn1 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 400 470 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 400 530 0 0 {name=l46 lab=vss}
C {asap7/cap.sym} 600 500 0 0 {name=Cnc1 value="\{k*wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 470 0 0 {name=l47 lab=nc1}
C {lab_pin.sym} 600 530 0 0 {name=l48 lab=vss}
C {asap7/cap.sym} 800 500 0 0 {name=Cselb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 800 470 0 0 {name=l49 lab=selb}
C {lab_pin.sym} 800 530 0 0 {name=l50 lab=vss}
C {asap7/cap.sym} 1000 500 0 0 {name=Cy value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1000 470 0 0 {name=l51 lab=y}
C {lab_pin.sym} 1000 530 0 0 {name=l52 lab=vss}
C {asap7/cap.sym} 1200 500 0 0 {name=Cnc2 value="\{k*wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1200 470 0 0 {name=l53 lab=nc2}
C {lab_pin.sym} 1200 530 0 0 {name=l54 lab=vss}
