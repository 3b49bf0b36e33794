v {xschem version=3.4.6 file_version=1.2}
G {}
K {template="mo=4"}
V {}
S {}
E {}
T {ser_mux2: CMOS 2:1 mux, y = s ? a : b, with a two-inverter output buffer; the last serializer stage at 8 GHz.
Topology: transmission gate a -> x (MN1 gate s, MP2 gate sb), transmission gate b -> x (MN3 gate sb,
MP4 gate s), inverter x -> xb (MP5/MN6), output inverter xb -> y (MP7/MN8, m = mo).
nfin=3 gates: each is driven by a ser_latch output inverter (nfin=3); a 3-fin pair keeps the gate
resistance near that driver's so x follows within a few ps of the select edge.
nfin=4 first inverter: fan-out of about mo*4/4 into the output stage, one stage of the taper.
nfin=4, m=mo output inverter: mo=4 (default) for the last stage, which drives 18 pre-driver inputs
(18 INVx1 gates plus about 38 wire loads, some 12 fF) with 20-80 % edges near 10 ps at tt;
the tree's first and second stages use mo=1 (their load is two ser_latch d inputs).
Measured in benches/ser_mux2_tb.sp at tt (dm of the ser8to1 stage 3, select from ck_buf mo=3 behind a BUFx4 at 8 GHz,
PRBS7 at 16 Gb/s, y loaded by 18 INVx1 inputs and 19 wire loads): 0 errors in 57 bits at mid-UI; s -> y 30.3 ps rising,
25.2 ps falling, 23.4 to 31.2 ps over every edge (the a path is about 4 ps the slower: at the s rising edge sb falls
3.8 ps late, both clock phases running near 53 % duty); y 20-80 % 20.4 ps rise, 15.8 ps fall (xb 8.4 / 7.4 ps),
slower than the 10 ps estimate above; 22 mV glitch where a = b; 1.90 fJ per bit from its own supply (0.46 transitions per bit).
Wire load: x, xb and y carry wire_ff to vss.} -400 -600 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=s}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=sb}
C {opin.sym} -400 -240 0 0 {name=p5 lab=y}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=MN1 model=nmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=s}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=x}
C {asap7/pfet.sym} 200 0 0 0 {name=MP2 model=pmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=sb}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=a}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=x}
C {asap7/nfet.sym} 400 0 0 0 {name=MN3 model=nmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=sb}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=b}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=x}
C {asap7/pfet.sym} 600 0 0 0 {name=MP4 model=pmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=s}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=b}
C {lab_pin.sym} 620 30 0 0 {name=l16 lab=x}
C {asap7/pfet.sym} 800 0 0 0 {name=MP5 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=x}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l20 lab=xb}
C {asap7/nfet.sym} 1000 0 0 0 {name=MN6 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=x}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=xb}
C {lab_pin.sym} 1020 30 0 0 {name=l24 lab=vss}
C {asap7/pfet.sym} 0 200 0 0 {name=MP7 model=pmos_rvt l=20n nfin=4 m=\{mo\}}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=xb}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l28 lab=y}
C {asap7/nfet.sym} 200 200 0 0 {name=MN8 model=nmos_rvt l=20n nfin=4 m=\{mo\}}
C {lab_pin.sym} 180 200 0 0 {name=l29 lab=xb}
C {lab_pin.sym} 220 200 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 220 170 0 0 {name=l31 lab=y}
C {lab_pin.sym} 220 230 0 0 {name=l32 lab=vss}
C {asap7/cap.sym} 0 400 0 0 {name=C1 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=x}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=vss}
C {asap7/cap.sym} 120 400 0 0 {name=C2 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 120 370 0 0 {name=l35 lab=xb}
C {lab_pin.sym} 120 430 0 0 {name=l36 lab=vss}
C {asap7/cap.sym} 240 400 0 0 {name=C3 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 240 370 0 0 {name=l37 lab=y}
C {lab_pin.sym} 240 430 0 0 {name=l38 lab=vss}
