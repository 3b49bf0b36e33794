v {xschem version=3.4.6 file_version=1.2}
G {}
K {template="size=4"}
V {}
S {}
E {}
T {drv_slice: one segment of the segmented POD driver (pull-up and pull-down legs).
Pull-up: PMOS MP from vddq, on while gp is low, then RP to pad. Pull-down: NMOS MN to vss, on while gn is high, then RN to pad.
size = 4 full, 2 half, 1 quarter slice (in quarter-slice units); a full leg is about 800 ohm at tt with the pad at VDDQ/2,
so 20 enabled units give 40 ohm at the nominal 7-bit code 80 and codes 0..127 cover the ss and ff corners.
RP = RN = 2400/size ohm (600 ohm in a full leg): about three quarters of the leg, so the leg stays linear over the swing.
MN nfin=8 m=size (32 fins full): 199 ohm at tt with 0.09 V across it, the remaining quarter of the 800 ohm leg.
MP nfin=11 m=size (44 fins full): 199 ohm at tt, the PMOS fin being about 1.4x weaker than the NMOS fin.
Half and quarter legs scale fins and resistor together (m and 2400/size), so every unit has the same V-I shape and the code is linear.
The FinFETs sit on the supply side and the resistors on the pad side: the drain junctions hang behind the resistors, off the pad.
Wire load on xp, xn and pad.} -400 -186 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=gp}
C {ipin.sym} -400 30 0 0 {name=p2 lab=gn}
C {iopin.sym} -400 60 0 0 {name=p3 lab=pad}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vddq}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=MP model=pmos_rvt l=20n nfin=11 m=\{size\}}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=gp}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vddq}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=xp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vddq}
C {asap7/res.sym} 220 0 0 0 {name=RP value="\{2400/size*res_scale\}"}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=xp}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=pad}
C {asap7/nfet.sym} 440 0 0 0 {name=MN model=nmos_rvt l=20n nfin=8 m=\{size\}}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 460 -30 0 0 {name=l8 lab=xn}
C {lab_pin.sym} 460 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=vss}
C {asap7/res.sym} 660 0 0 0 {name=RN value="\{2400/size*res_scale\}"}
C {lab_pin.sym} 660 -30 0 0 {name=l11 lab=xn}
C {lab_pin.sym} 660 30 0 0 {name=l12 lab=pad}
C {asap7/cap.sym} 880 0 0 0 {name=CXP value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 880 -30 0 0 {name=l13 lab=xp}
C {lab_pin.sym} 880 30 0 0 {name=l14 lab=vss}
C {asap7/cap.sym} 1100 0 0 0 {name=CXN value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 lab=xn}
C {lab_pin.sym} 1100 30 0 0 {name=l16 lab=vss}
C {asap7/cap.sym} 0 180 0 0 {name=CPAD value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 150 0 0 {name=l17 lab=pad}
C {lab_pin.sym} 0 210 0 0 {name=l18 lab=vss}
