v {xschem version=3.4.6 file_version=1.2}
G {}
K {template="mo=3"}
V {}
S {}
E {}
T {ck_buf: non-inverting clock buffer, bench clock -> one serializer tree stage.
Topology: inverter a -> n1 (MP1/MN2), inverter n1 -> y (MP3/MN4, m = mo).
nfin=3 first stage: the bench clock sees about one INVx1 worth of gate (the BUFx4 source drives it).
nfin=4, m=mo output stage, sized for the stage it clocks. Each clock phase of a tree stage loads every
ser_latch of the stage with 4 fins (ck pin: 3 + 1 fins; ckb pin: 3 + 1 fins) and every ser_mux2 of the
stage with 6 fins (s or sb: 3 + 3 fins). In ser8to1: ck2 stage 8 latches + 4 muxes = 56 fins (mo=4),
ck4 stage 4 latches + 2 muxes = 28 fins (mo=2), ck8 stage 6 latches + 3 muxes = 42 fins (mo=3, the default).
Every stage thus sees 3.5 fins of gate per output fin: the three stages have about the same delay
and edge rate, so their relative phases track over the corners. n1 drives 8 mo fins from 6 fins.
Measured in benches/ck_buf_tb.sp at tt (8 GHz, BUFx4 source, at the ser8to1 stage-3 load of c8: 6 latches, 3 muxes
with their own loads): mo=3 a -> y 13.3 ps rising, 14.4 ps falling; y 20-80 % 4.7 ps rise, 4.1 ps fall; duty 53.1 % at y
for 52.2 % at a (the buffer adds 0.9 points); 1.91 fJ per cycle from its own supply. mo=4 at the stage-1 load of c2
(8 latches, 4 muxes mo=1), 2 GHz: 14.4 / 15.8 ps, 4.6 / 4.1 ps, duty 50.8 % for 50.5 % at a, 1.98 fJ per cycle.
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
C {asap7/pfet.sym} 400 0 0 0 {name=MP3 model=pmos_rvt l=20n nfin=4 m=\{mo\}}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=y}
C {asap7/nfet.sym} 600 0 0 0 {name=MN4 model=nmos_rvt l=20n nfin=4 m=\{mo\}}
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
