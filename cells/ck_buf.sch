v {xschem version=3.4.6 file_version=1.2}
G {}
K {template="mo=3"}
V {}
S {}
E {}
T {ck_buf: non-inverting clock buffer, one phase of one serializer clock stage.
Topology: inverter a -> n1 (MP1/MN2), inverter n1 -> y (MP3/MN4, m = mo).
Use in spice/ser8to1.sp: every clock stage has two ck_buf on each phase. The pre-buffer (mo=1) takes the
bench clock (100 ohm source) to the coupled net k, where a ck_xc nf=4 ties it to the complement phase's
k; the stage buffer (mo of the stage) drives the latch and mux clock pins, where a second ck_xc
(nf = 4 mo / 3) ties it to the complement's pins. The buffer alone keeps its unequal rise and fall
(it moved the duty by 1.8 points at ss); the coupled pairs take that out (cells/ck_xc.sch).
nfin=3 first stage: the clock source sees about one INVx1 worth of gate (3 + 3 fins), so the 100 ohm
source's RC is well under 1 ps.
nfin=4, m=mo output stage, sized for what it drives. Each clock phase of a tree stage loads every
ser_latch of the stage with 4 fins (ck pin: 3 + 1 fins; ckb pin: 3 + 1 fins) and every ser_mux2 of the
stage with 6 fins (s or sb: 3 + 3 fins). In ser8to1: ck2 stage 8 latches + 4 muxes = 56 fins (mo=4),
ck4 stage 4 latches + 2 muxes = 28 fins (mo=2), ck8 stage 6 latches + 3 muxes = 42 fins (mo=3, the default).
Every stage thus sees 3.5 fins of gate per output fin: the three stages have about the same delay
and edge rate, so their relative phases track over the corners. n1 drives 8 mo fins from 6 fins.
The pre-buffer (mo=1) drives the stage buffer's 6 input fins and the ck_xc nf=4 (8 gate and 8 drain fins).
Measured in benches/ck_buf_tb.sp (signoff sim signoff/bytepodslice.toml ck_buf --corner ss), the ck8 stage
(two mo=1, two mo=3, two ck_xc) at the ser8to1 stage-3 load, 8 GHz, 50 % source through 100 ohm, ss:
ck8 -> c8 39.0 ps rising, 39.2 ps falling; c8 20-80 % 8.0 ps rise, 6.9 ps fall; duty 50.19 % (c8),
50.20 % (c8b); largest true/complement skew 0.46 ps; from a 52 % source 50.27 % and 0.55 ps; 6.89 fJ per
cycle for the stage's six cells. The ck2 stage (mo=4, ck_xc nf=5) at the stage-1 load, 2 GHz, ss:
40.8 / 41.5 ps, 8.0 / 7.0 ps, duty 50.15 %, skew 1.39 ps; from a 52 % source 50.20 % and 1.65 ps; 8.09 fJ
per cycle. At tt (--corner tt): ck8 stage 28.2 / 28.1 ps, 5.4 / 4.8 ps, duty 49.96 %, skew 0.20 ps, 52 % source
50.03 % and 0.25 ps, 7.79 fJ per cycle; ck2 stage 29.6 / 29.8 ps, duty 50.03 %, skew 0.74 ps (52 %: 0.97 ps).
Before the coupled stages (one ck_buf a phase behind a BUFx4), at ss: c8 at 58.3 % duty for 56.4 % at a.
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
