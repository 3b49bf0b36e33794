v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ser_latch: static transparent-high latch, q = d while ck is high, held while ck is low.
Topology: clocked-inverter input stage (d -> x, enabled by ck/ckb), inverter x -> q, and a weak
clocked-inverter keeper q -> x enabled while ck is low (ckb high). Clock devices sit next to x so
that d may settle the stack nodes before the window opens.
nfin=3 input stack (MP1/MP2, MN3/MN4): a two-high stack that charges x, the output inverter gate
and the keeper drain within about a third of the 62.5 ps window at 8 GHz, ss corner.
nfin=3 output inverter (MP5/MN6): drives one ser_mux2 data input or one ser_latch d input plus wire.
nfin=1 keeper (MP7..MN10): holds x against leakage at 125 C; it is off while transparent, so it
never fights the input stage and costs no d-to-q delay beyond its drain capacitance.
Wire load: every internal net and q carry wire_ff to vss.} -400 -600 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=ck}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ckb}
C {opin.sym} -400 -280 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=MP1 model=pmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=d}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=n1}
C {asap7/pfet.sym} 200 0 0 0 {name=MP2 model=pmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=x}
C {asap7/nfet.sym} 400 0 0 0 {name=MN3 model=nmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=x}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=n2}
C {asap7/nfet.sym} 600 0 0 0 {name=MN4 model=nmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=d}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=n2}
C {lab_pin.sym} 620 30 0 0 {name=l16 lab=vss}
C {asap7/pfet.sym} 800 0 0 0 {name=MP5 model=pmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=x}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l20 lab=q}
C {asap7/nfet.sym} 1000 0 0 0 {name=MN6 model=nmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=x}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=q}
C {lab_pin.sym} 1020 30 0 0 {name=l24 lab=vss}
C {asap7/pfet.sym} 0 200 0 0 {name=MP7 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=q}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l28 lab=n3}
C {asap7/pfet.sym} 200 200 0 0 {name=MP8 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 180 200 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 220 200 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 220 170 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 220 230 0 0 {name=l32 lab=x}
C {asap7/nfet.sym} 400 200 0 0 {name=MN9 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 200 0 0 {name=l33 lab=ckb}
C {lab_pin.sym} 420 200 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 420 170 0 0 {name=l35 lab=x}
C {lab_pin.sym} 420 230 0 0 {name=l36 lab=n4}
C {asap7/nfet.sym} 600 200 0 0 {name=MN10 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 200 0 0 {name=l37 lab=q}
C {lab_pin.sym} 620 200 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 620 170 0 0 {name=l39 lab=n4}
C {lab_pin.sym} 620 230 0 0 {name=l40 lab=vss}
C {asap7/cap.sym} 0 400 0 0 {name=C1 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 370 0 0 {name=l41 lab=x}
C {lab_pin.sym} 0 430 0 0 {name=l42 lab=vss}
C {asap7/cap.sym} 120 400 0 0 {name=C2 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 120 370 0 0 {name=l43 lab=q}
C {lab_pin.sym} 120 430 0 0 {name=l44 lab=vss}
C {asap7/cap.sym} 240 400 0 0 {name=C3 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 240 370 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 240 430 0 0 {name=l46 lab=vss}
C {asap7/cap.sym} 360 400 0 0 {name=C4 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 360 370 0 0 {name=l47 lab=n2}
C {lab_pin.sym} 360 430 0 0 {name=l48 lab=vss}
C {asap7/cap.sym} 480 400 0 0 {name=C5 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 480 370 0 0 {name=l49 lab=n3}
C {lab_pin.sym} 480 430 0 0 {name=l50 lab=vss}
C {asap7/cap.sym} 600 400 0 0 {name=C6 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 370 0 0 {name=l51 lab=n4}
C {lab_pin.sym} 600 430 0 0 {name=l52 lab=vss}
