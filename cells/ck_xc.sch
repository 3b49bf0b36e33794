v {xschem version=3.4.6 file_version=1.2}
G {}
K {template="nf=4"}
V {}
S {}
E {}
T {ck_xc: cross-coupled inverter pair that holds a true/complement clock pair to one crossing.
Topology: inverter p -> n (MP1/MN2) and inverter n -> p (MP3/MN4), every device nfin = nf, m = 1.
It sits between the two outputs of a pair of ck_buf cells (one on the true clock phase, one on the
complement). While both nets switch together it only adds its gate and drain load. When one net
switches first, its inverter starts pulling the other net in the same direction and the other net's
inverter holds the early one back, so both cross near the middle of the two edges: the pair's
crossing follows the differential crossing of the two phases, and an error in the duty cycle that
both phases share (a source at 52 %, a buffer whose rise and fall delays differ) cancels. Each clock
stage of spice/ser8to1.sp has two of these in series.
nf sets the pair's strength against the ck_buf output that drives the same net (4 fins times its mo).
nf=4 at the first coupled net k of each stage, where a ck_buf mo=1 (4 fins) drives: the pair is as strong as
the buffer. Weaker, the early edge runs ahead; stronger, the nets latch and need both phases to flip them.
In a sizing sweep at ss (two coupled stages into a lumped 42-fin load, a 10 ps true/complement skew at the
input, as a 52 % ck2 source gives) nf = 3, 4, 5 there left 1.0, 0.65 and 0.48 ps of skew, against 12 ps with
no coupling; 4 flips at every corner (tt, ss, ff, also with doubled wires) at less load than 5.
nf = 4 mo / 3 at the stage outputs (the clock pins): a third of the stage buffer (5 for mo=4, 3 for mo=2,
4 for mo=3), enough to take out that buffer's own 1.8 point duty error at ss (0.65 ps left with 4 against
0.87 ps with 3 in the same sweep), weak enough that the 20-80 % rise at the ck8 pins stays at 8 ps at ss
(6.6 ps without it).
Figures: benches/ck_buf_tb.sp (the ck8 and ck2 stages) and benches/ser8to1_tb.sp (the whole tree).
Wire load: p and n carry wire_ff to vss.} -400 -640 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=p}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=n}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=MP1 model=pmos_rvt l=20n nfin=\{nf\} m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=p}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=n}
C {asap7/nfet.sym} 200 0 0 0 {name=MN2 model=nmos_rvt l=20n nfin=\{nf\} m=1}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=p}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=n}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 400 0 0 0 {name=MP3 model=pmos_rvt l=20n nfin=\{nf\} m=1}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=n}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=p}
C {asap7/nfet.sym} 600 0 0 0 {name=MN4 model=nmos_rvt l=20n nfin=\{nf\} m=1}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=n}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=p}
C {lab_pin.sym} 620 30 0 0 {name=l16 lab=vss}
C {asap7/cap.sym} 0 200 0 0 {name=C1 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=p}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=vss}
C {asap7/cap.sym} 120 200 0 0 {name=C2 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 120 170 0 0 {name=l19 lab=n}
C {lab_pin.sym} 120 230 0 0 {name=l20 lab=vss}
