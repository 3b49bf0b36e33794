v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_cal: the receiver's offset-calibration switch between the DQ pad and the slicers' inp (the slicers' inn is vref).
Mission (cal = 0): inp follows the pad through a series transmission gate. Calibration (cal = 1, the sequencer's
trim_cal): the series gate is off and a shunt transmission gate holds inp at vref, so both inputs of both slicers sit
at the Vref level, the level they decide at in mission, whatever the pad does, and each slicer's decision is the sign
of its own offset at the trim under test. cal is a static register line (on only during the trims).
Topology: MSN (gate calb) and MSP (gate cal), series gate pad - inp, on at cal = 0; MHN (gate cal) and MHP (gate calb),
shunt gate inp - vref, on at cal = 1; MIP / MIN, the inverter cal -> calb inside the cell. Wire load on inp and calb.
Why transmission gates: the pad swings from VDDQ down to about 0.28 V and vref sits near 0.49 V with vdd = 0.665 V at
ss; the PMOS passes the upper levels and vref, the NMOS the low ones, and neither alone the whole range.
Why series and shunt alike (lvt nfin=8 all four): inp then has the same source resistance in both modes. The slicers'
kickback at their clock edges lands on inp behind the gate (on the pad it was swamped by the 200 fF pad); it lasts
while a slicer evaluates and raises the mission threshold by several mV, and with equal gates the calibration sees
the same kickback, so the trim made at cal = 1 cancels it (it uses that much of the trim's range).
Why lvt: with the pad at VDDQ the off shunt PMOS sits at Vsg = 0 and leaks into vref (in calibration the off series
PMOS leaks into inp the same way); slvt leaks several times as much a fin at ss, lvt keeps the Vref shift and the
calibration's inp - vref in the uV (figures below). Why nfin=8: the smallest lvt gate whose pad-to-inp delay stays
within a few ps at ss and whose kickback has died out before the other slicer decides 62.5 ps later; a larger gate
lowers the kickback and the delay but adds leakage into vref and pad load in proportion. The inverter is lvt nfin=2
as ctl_inv: calb drives 16 gate fins, and a mode change is static (a training's trims).
Measured (signoff sim signoff/bytepodslice.toml rx_cal --corner tt,ss,ff on a clean clone of 8f84f11; benches/rx_cal_tb.sp
gives the definitions; the cell with two sa_slicer on inp and vref, the pad behind 40 ohm with 200 fF and a 60 ohm ODT
stand-in, cal and the trims from kit tie cells), ss / tt / ff:
- pad to inp at the pad's mid level: 4.51 / 4.09 / 3.34 ps rising, 4.86 / 3.34 / 2.56 ps falling; inp's 20-80 %
  time 16.0 / 13.9 / 13.0 ps against the pad's 10.5 ps.
- kickback, inp - vref 9 ps after a slicer's clock crosses vdd/2, the pad at the Vref level: -21.1 / -10.0 / +3.7 mV
  in mission, -21.1 / -9.9 / +3.8 mV in calibration (the pad idle at vddq): the trim sees mission's kickback.
- calibration: inp - vref 60.8 / 0.97 / 0.03 uV (the off series gate's leakage through the shunt gate).
- leakage into vref: +349 / +6.7 / +0.14 uV in mission with the pad high (the off shunt gate), +335 / +6.7 / +0.60 uV
  in calibration, through the DAC's 8.4 kohm stand-in.
- pad load: 1.09 / 1.18 / 1.31 fF at most over the pad's swing (against the lane's 200 fF pad).
The slicer bench measures the thresholds through this cell, in mission and on the calibration path
(benches/slicer_bench.py).
Not measured: the cell's own mismatch (the slicer bench's draws are on the slicers), layout.} -400 -1040 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=pad}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 80 0 0 {name=p3 lab=cal}
C {opin.sym} -400 120 0 0 {name=p4 lab=inp}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=MSN model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=calb}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=pad}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/pfet.sym} 300 0 0 0 {name=MSP model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=cal}
C {lab_pin.sym} 320 -30 0 0 {name=l6 lab=pad}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {asap7/nfet.sym} 600 0 0 0 {name=MHN model=nmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=cal}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vref}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {asap7/pfet.sym} 900 0 0 0 {name=MHP model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=calb}
C {lab_pin.sym} 920 -30 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vref}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {asap7/pfet.sym} 1200 0 0 0 {name=MIP model=pmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=cal}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=calb}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {asap7/nfet.sym} 1500 0 0 0 {name=MIN model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=cal}
C {lab_pin.sym} 1520 -30 0 0 {name=l22 lab=calb}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {asap7/cap.sym} 1800 0 0 0 {name=CINP value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1800 -30 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 1800 30 0 0 {name=l26 lab=vss}
C {asap7/cap.sym} 2100 0 0 0 {name=CCALB value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2100 -30 0 0 {name=l27 lab=calb}
C {lab_pin.sym} 2100 30 0 0 {name=l28 lab=vss}
