v {xschem version=3.4.6 file_version=1.2}
G {}
K {template="mo=4 nt=3 ntp=3"}
V {}
S {}
E {}
T {ser_mux2: CMOS 2:1 mux, y = s ? a : b, as two clocked (tri-state) inverters onto xb and an output inverter; the last serializer stage at 8 GHz.
Topology: tri-state inverter A (PMOS MPA gate a, MPSA gate sb; NMOS MNSA gate s, MNA gate a) and B (MPB gate b, MPSB gate s;
MNSB gate sb, MNB gate b) share xb = not(s ? a : b); the select devices sit next to xb, so the data devices have charged
their stack node to the rail before the select edge; output inverter xb -> y (MP7/MN8, nfin=4 each, m = mo).
Two stages from the select edge to y (the former transmission-gate mux took three: gate, inverter, inverter), and the
data pins see only gates, not the select path's charge.
Sizes (parameters mo, nt, ntp; defaults mo=4 nt=3 ntp=3):
 - nt NMOS and ntp PMOS fins in each tri-state stack. The select pins load nt + ntp fins each: the defaults keep the
   first and second stages' 6 fins a pin (their load is two ser_latch d inputs). The stage-3 muxes of ser8to1 use nt=5,
   ntp=8 (13 fins a select pin, against 6 before): xb carries the 5 x 4 + 5 x 4 fins of the output stage, and the PMOS
   stack is wider so that xb rises about as fast as it falls (with ntp=6 the rising xb, which makes y fall, was the
   slow edge: xb 23.3 ps rising against 15.1 ps falling, y's delay 22.0 / 29.5 ps rising / falling at ss in the
   ser_mux2 bench; ntp=8 moved y's falling delay in the sizing deck from 23.4 to 20.1 ps at ss).
 - nfin=4 output inverter, m = mo: mo=5 for the last stage (ser8to1's stage-3 lines; also the lane's
   DQS copies, which take the data's last-stage delay), which drives the cursor input of tx_drv (its first cursor
   buffer, ctl_inv mo=32, 64 + 64 fins, and the 5 um stub route), P and N equal since the kit's P and N fins are
   about equally strong in saturation; the tree's first and second stages use mo=1.
lvt: every device is lvt for the TX latency row (at most 90 ps at ss from this mux's select edge to the pad): lvt cuts
the last stage's select-to-y delay at ss from 26.5 / 28.2 ps (rvt, dm rising / falling) to 21.2 / 22.0 ps (sizing deck of
the stage-3 mux into tx_drv, nt=4 ntp=5). The first and second stages are the same cell.
Measured in benches/ser_mux2_tb.sp at ss (signoff sim signoff/bytepodslice.toml ser_mux2 --corner ss --at wire_ff=0.15; dm of
stage 3 into its tx_drv cursor input, select from ck_buf mo=3 behind a BUFx4, PRBS7 at 16 Gb/s): 0 errors in 56 bits;
s -> y 22.5 ps rising, 25.5 ps falling (means; 47.0 / 31.0 ps with the former mux), 13.4 to 32.1 ps over every edge
(a path 24.0 / 31.8 ps, b path 14.5 / 21.6 ps: that bench's sb lags s by 9.3 ps at the rising edge and leads it by 9.3
ps at the falling one, and each tri-state's select pair sees the skew in full); y 20-80 % 13.6 ps rise, 10.1 ps fall
(31.4 / 23.2 ps before); xb 16.9 / 15.4 ps; dm within 2.4 mV of its rail at every select edge (217 mV before); 6.5 mV
glitch where a = b; 1.32 fJ per bit from its own supply.
Wire load: pa, na, pb, nb, xb and y carry wire_ff to vss.} -400 -228 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 30 0 0 {name=p2 lab=b}
C {ipin.sym} -400 60 0 0 {name=p3 lab=s}
C {ipin.sym} -400 90 0 0 {name=p4 lab=sb}
C {opin.sym} -400 120 0 0 {name=p5 lab=y}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=MPA model=pmos_lvt l=20n nfin=\{ntp\} m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/pfet.sym} 220 0 0 0 {name=MPSA model=pmos_lvt l=20n nfin=\{ntp\} m=1}
C {lab_pin.sym} 200 0 0 0 {name=l5 lab=sb}
C {lab_pin.sym} 240 -30 0 0 {name=l6 lab=pa}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=xb}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vdd}
C {asap7/nfet.sym} 440 0 0 0 {name=MNSA model=nmos_lvt l=20n nfin=\{nt\} m=1}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=s}
C {lab_pin.sym} 460 -30 0 0 {name=l10 lab=xb}
C {lab_pin.sym} 460 30 0 0 {name=l11 lab=na}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=vss}
C {asap7/nfet.sym} 660 0 0 0 {name=MNA model=nmos_lvt l=20n nfin=\{nt\} m=1}
C {lab_pin.sym} 640 0 0 0 {name=l13 lab=a}
C {lab_pin.sym} 680 -30 0 0 {name=l14 lab=na}
C {lab_pin.sym} 680 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=vss}
C {asap7/pfet.sym} 880 0 0 0 {name=MPB model=pmos_lvt l=20n nfin=\{ntp\} m=1}
C {lab_pin.sym} 860 0 0 0 {name=l17 lab=b}
C {lab_pin.sym} 900 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 900 30 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 900 0 0 0 {name=l20 lab=vdd}
C {asap7/pfet.sym} 1100 0 0 0 {name=MPSB model=pmos_lvt l=20n nfin=\{ntp\} m=1}
C {lab_pin.sym} 1080 0 0 0 {name=l21 lab=s}
C {lab_pin.sym} 1120 -30 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 1120 30 0 0 {name=l23 lab=xb}
C {lab_pin.sym} 1120 0 0 0 {name=l24 lab=vdd}
C {asap7/nfet.sym} 0 180 0 0 {name=MNSB model=nmos_lvt l=20n nfin=\{nt\} m=1}
C {lab_pin.sym} -20 180 0 0 {name=l25 lab=sb}
C {lab_pin.sym} 20 150 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 20 210 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 20 180 0 0 {name=l28 lab=vss}
C {asap7/nfet.sym} 220 180 0 0 {name=MNB model=nmos_lvt l=20n nfin=\{nt\} m=1}
C {lab_pin.sym} 200 180 0 0 {name=l29 lab=b}
C {lab_pin.sym} 240 150 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 240 210 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 240 180 0 0 {name=l32 lab=vss}
C {asap7/pfet.sym} 440 180 0 0 {name=MP7 model=pmos_lvt l=20n nfin=4 m=\{mo\}}
C {lab_pin.sym} 420 180 0 0 {name=l33 lab=xb}
C {lab_pin.sym} 460 150 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 460 210 0 0 {name=l35 lab=y}
C {lab_pin.sym} 460 180 0 0 {name=l36 lab=vdd}
C {asap7/nfet.sym} 660 180 0 0 {name=MN8 model=nmos_lvt l=20n nfin=4 m=\{mo\}}
C {lab_pin.sym} 640 180 0 0 {name=l37 lab=xb}
C {lab_pin.sym} 680 150 0 0 {name=l38 lab=y}
C {lab_pin.sym} 680 210 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 680 180 0 0 {name=l40 lab=vss}
C {asap7/cap.sym} 880 180 0 0 {name=C1 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 880 150 0 0 {name=l41 lab=pa}
C {lab_pin.sym} 880 210 0 0 {name=l42 lab=vss}
C {asap7/cap.sym} 1100 180 0 0 {name=C2 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1100 150 0 0 {name=l43 lab=na}
C {lab_pin.sym} 1100 210 0 0 {name=l44 lab=vss}
C {asap7/cap.sym} 0 360 0 0 {name=C3 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 330 0 0 {name=l45 lab=pb}
C {lab_pin.sym} 0 390 0 0 {name=l46 lab=vss}
C {asap7/cap.sym} 220 360 0 0 {name=C4 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 220 330 0 0 {name=l47 lab=nb}
C {lab_pin.sym} 220 390 0 0 {name=l48 lab=vss}
C {asap7/cap.sym} 440 360 0 0 {name=C5 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 440 330 0 0 {name=l49 lab=xb}
C {lab_pin.sym} 440 390 0 0 {name=l50 lab=vss}
C {asap7/cap.sym} 660 360 0 0 {name=C6 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 660 330 0 0 {name=l51 lab=y}
C {lab_pin.sym} 660 390 0 0 {name=l52 lab=vss}
