v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe_inv: static CMOS inverter, the local complement of one slicer strobe (ck_r or ck_f) inside rx_demux.
The demux's retiming latches (ser_latch, transparent while ck is high) need the complement of their own strobe:
ck_r and ck_f are two separately delayed strobes, not a true/complement pair, so each is inverted here and
never stands in for the other's complement.
nfin=2 each: it drives at most two ser_latch clock pins (one 3-fin input device and one 1-fin keeper device
each, 8 fins) plus wire, and adds 4 fins to its strobe; its delay (a few ps) is the extra hold time of the
latch it closes (the latch's ckb pin is the strobe itself, which turns the pull-up off at once; the
pull-down turns off one inverter delay later).
Wire load on y.} -400 -150 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {opin.sym} -400 30 0 0 {name=p2 lab=y}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=MP model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 220 0 0 0 {name=MN model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 200 0 0 0 {name=l5 lab=a}
C {lab_pin.sym} 240 -30 0 0 {name=l6 lab=y}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vss}
C {asap7/cap.sym} 440 0 0 0 {name=CY value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 440 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 440 30 0 0 {name=l10 lab=vss}
