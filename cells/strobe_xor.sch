v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe_xor: XOR of two complementary half-rate phases, one strobe of dqs_path} -400 -400 0 0 0.3 0.3 {}
T {strobe_xor: y = a XOR b from the true and complement of both inputs: a dual-rail complex gate and an output inverter.
Topology: x = not (a.bb + ab.b), y = not x. Pull-down: two NMOS branches to vss, a over bb and ab over
b. Pull-up: two PMOS branches from vdd, a over b (node p1) and ab over bb (node p2), which is the
complement of the pull-down only because ab = not a and bb = not b. With the branches in that form a
and ab sit in the same place of both networks, and so do b and bb: the change of a phase turns off the
top PMOS of one branch and turns on the top NMOS of the other whichever way it goes. (An AOI22 pull-up,
a || bb in series with ab || b, put a on the vdd side and ab on the output side: the strobes of the two
directions of a phase then came 40.6 and 36.5 ps after their rails at ss with doubled wire loads, on a
scratch copy of the dqs_path bench's run.) With complementary rails every change
of y is one NMOS branch turning on or off: y rises when the top input of a branch (a or ab) rises
with the bottom one on, and falls when a bottom input (b or bb) turns its branch off. dqs_path uses two
cells: ck_r = a XOR b with the rising-edge phase on the top inputs, ck_f = b XOR (not a) with the
falling-edge phase on the top inputs, so both strobes rise through the same devices in the same place
of the stack, and every rail loads one top and one bottom input.
Sizing: gate devices nfin=4 (each branch a two-high stack of 4 fins, an equivalent 2-fin pull): x
drives only the output inverter's 16 fins plus wire. Output inverter nfin=8 (PMOS and NMOS): y is the
strobe that clocks the DQ bit's two slicers (34 clock fins each, cells/sa_slicer.sch), the demux's
clock pins and its route (spice/dqs_path.sp); the rail cells before it (dly_cell nfin=4) are not asked
to drive that load.
Every internal and output net carries the wire load wire_ff to vss.} -400 -340 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -70 0 0 {name=p2 lab=ab}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=b}
C {ipin.sym} -400 -10 0 0 {name=p4 lab=bb}
C {opin.sym} -400 20 0 0 {name=p5 lab=y}
C {iopin.sym} -400 50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p7 lab=vss}
C {asap7/nfet.sym} 0 300 0 0 {name=Mn1 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 300 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 330 0 0 {name=l4 lab=n1}
C {asap7/nfet.sym} 200 300 0 0 {name=Mn2 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 180 300 0 0 {name=l5 lab=bb}
C {lab_pin.sym} 220 300 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 270 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 220 330 0 0 {name=l8 lab=vss}
C {asap7/nfet.sym} 400 300 0 0 {name=Mn3 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 380 300 0 0 {name=l9 lab=ab}
C {lab_pin.sym} 420 300 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l11 lab=x}
C {lab_pin.sym} 420 330 0 0 {name=l12 lab=n2}
C {asap7/nfet.sym} 600 300 0 0 {name=Mn4 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 580 300 0 0 {name=l13 lab=b}
C {lab_pin.sym} 620 300 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 620 270 0 0 {name=l15 lab=n2}
C {lab_pin.sym} 620 330 0 0 {name=l16 lab=vss}
C {asap7/pfet.sym} 800 300 0 0 {name=Mp1 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 780 300 0 0 {name=l17 lab=a}
C {lab_pin.sym} 820 300 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 330 0 0 {name=l20 lab=p1}
C {asap7/pfet.sym} 1000 300 0 0 {name=Mp2 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 980 300 0 0 {name=l21 lab=b}
C {lab_pin.sym} 1020 300 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1020 270 0 0 {name=l23 lab=p1}
C {lab_pin.sym} 1020 330 0 0 {name=l24 lab=x}
C {asap7/pfet.sym} 1200 300 0 0 {name=Mp3 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1180 300 0 0 {name=l25 lab=ab}
C {lab_pin.sym} 1220 300 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1220 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 330 0 0 {name=l28 lab=p2}
C {asap7/pfet.sym} 1400 300 0 0 {name=Mp4 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1380 300 0 0 {name=l29 lab=bb}
C {lab_pin.sym} 1420 300 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1420 270 0 0 {name=l31 lab=p2}
C {lab_pin.sym} 1420 330 0 0 {name=l32 lab=x}
C {asap7/pfet.sym} 1600 300 0 0 {name=Myp model=pmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1580 300 0 0 {name=l33 lab=x}
C {lab_pin.sym} 1620 300 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1620 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 330 0 0 {name=l36 lab=y}
C {asap7/nfet.sym} 1800 300 0 0 {name=Myn model=nmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1780 300 0 0 {name=l37 lab=x}
C {lab_pin.sym} 1820 300 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1820 270 0 0 {name=l39 lab=y}
C {lab_pin.sym} 1820 330 0 0 {name=l40 lab=vss}
C {asap7/cap.sym} 0 500 0 0 {name=Cx value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 470 0 0 {name=l41 lab=x}
C {lab_pin.sym} 0 530 0 0 {name=l42 lab=vss}
C {asap7/cap.sym} 200 500 0 0 {name=Cn1 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 200 470 0 0 {name=l43 lab=n1}
C {lab_pin.sym} 200 530 0 0 {name=l44 lab=vss}
C {asap7/cap.sym} 400 500 0 0 {name=Cn2 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 400 470 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 400 530 0 0 {name=l46 lab=vss}
C {asap7/cap.sym} 600 500 0 0 {name=Cp1 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 470 0 0 {name=l47 lab=p1}
C {lab_pin.sym} 600 530 0 0 {name=l48 lab=vss}
C {asap7/cap.sym} 800 500 0 0 {name=Cy value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 800 470 0 0 {name=l49 lab=y}
C {lab_pin.sym} 800 530 0 0 {name=l50 lab=vss}
C {asap7/cap.sym} 1000 500 0 0 {name=Cp2 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1000 470 0 0 {name=l61 lab=p2}
C {lab_pin.sym} 1000 530 0 0 {name=l62 lab=vss}
