v {xschem version=3.4.6 file_version=1.2}
G {}
K {template="mo=1"}
V {}
S {}
E {}
T {ctl_inv: CMOS inverter, mo parallel copies of an lvt nfin=2 PMOS MP and nfin=2 NMOS MN (mo=1 by default).
Uses and sizes:
 - control lines (ODT enables, parking levels, the benches' register stand-ins), mo=1: the lines are static
   (register driven), so the smallest balanced inverter is enough; it drives one odt_leg gate (up to 44 PMOS fins)
   within a few tens of ps, far inside a register update.
 - the cursor buffers of tx_drv, on the data path (spice/tx_drv.sp gives each mo there): a 2+2 fin unit, P and N
   alike because the kit's P and N fins are about equally strong in saturation, so that the buffered cursors keep
   their rise and fall delays equal (sizing deck at ss: 8.7 / 8.9 ps and 7.4 / 7.1 ps rising / falling for the two
   buffer stages, mo=32 and 20).
lvt, for the cursor buffers: they are two of the seven stages between the last mux's select edge and the pad, which the
TX latency row bounds at 90 ps at ss; an FO4 inverter at ss is 9.0 ps in lvt against 11.4 ps in rvt (3-fin chain, no
wire), and the two buffer stages took 19.2 / 19.3 ps in lvt against 25.3 / 25.5 ps in rvt (rising / falling, mo=20 and
14, sizing deck of the stage-3 mux into tx_drv at ss). The control-line uses are static, where lvt costs only the leakage of 4 fins an inverter.
Wire load on y.} -400 -144 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {opin.sym} -400 30 0 0 {name=p2 lab=y}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=MP model=pmos_lvt l=20n nfin=2 m=\{mo\}}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 220 0 0 0 {name=MN model=nmos_lvt l=20n nfin=2 m=\{mo\}}
C {lab_pin.sym} 200 0 0 0 {name=l5 lab=a}
C {lab_pin.sym} 240 -30 0 0 {name=l6 lab=y}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vss}
C {asap7/cap.sym} 440 0 0 0 {name=CY value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 440 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 440 30 0 0 {name=l10 lab=vss}
