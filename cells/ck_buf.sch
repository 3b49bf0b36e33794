v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ck_buf: non-inverting clock buffer, bench clock -> one serializer tree stage.
Topology: inverter a -> n1 (MP1/MN2), inverter n1 -> y (MP3/MN4).
nfin=3 first stage: the bench clock sees about one INVx1 worth of gate, and n1 drives a fan-out of 4.
nfin=4, m=3 output stage: one clock phase of one tree stage fans out to at most 8 ser_latch clock
pins (4 fins each) and 4 ser_mux2 select pins (6 fins each), about 56 fins of gate plus wire; 12 fins
give 20-80 % edges near 8 ps at tt into that load, a small fraction of the 62.5 ps half period at 8 GHz.
Wire load: n1 and y carry wire_ff to vss.} -400 -600 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {opin.sym} -400 -360 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=MP1 model=pmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=n1}
C {asap7/nfet.sym} 200 0 0 0 {name=MN2 model=nmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=a}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 400 0 0 0 {name=MP3 model=pmos_rvt l=20n nfin=4 m=3}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=y}
C {asap7/nfet.sym} 600 0 0 0 {name=MN4 model=nmos_rvt l=20n nfin=4 m=3}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=y}
C {lab_pin.sym} 620 30 0 0 {name=l16 lab=vss}
C {asap7/cap.sym} 0 200 0 0 {name=C1 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=vss}
C {asap7/cap.sym} 120 200 0 0 {name=C2 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 120 170 0 0 {name=l19 lab=y}
C {lab_pin.sym} 120 230 0 0 {name=l20 lab=vss}
