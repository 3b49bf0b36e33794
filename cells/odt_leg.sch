v {xschem version=3.4.6 file_version=1.2}
G {}
K {template="size=4"}
V {}
S {}
E {}
T {odt_leg: one ZQ-coded on-die termination leg to VDDQ.
PMOS MP from vddq, on while en_b is low, then RP to pad: the exact copy of the drv_slice pull-up leg (same fins and resistor),
so the pull-up ZQ code serves it, and 60 ohm is two thirds of the units of the 40 ohm setting.
size = 4 full, 2 half, 1 quarter (quarter-slice units); a full leg is about 800 ohm at tt with the pad at VDDQ/2.
MP nfin=11 m=size (44 fins full): 199 ohm at tt; RP = 2400/size ohm: 600 ohm in a full leg, three quarters of it, for linearity.
vss carries only the wire loads of xp and pad.} -400 -130 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en_b}
C {iopin.sym} -400 30 0 0 {name=p2 lab=pad}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vddq}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=MP model=pmos_rvt l=20n nfin=11 m=\{size\}}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=en_b}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vddq}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=xp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vddq}
C {asap7/res.sym} 220 0 0 0 {name=RP value="\{2400/size*res_scale\}"}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=xp}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=pad}
C {asap7/cap.sym} 440 0 0 0 {name=CXP value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 440 -30 0 0 {name=l7 lab=xp}
C {lab_pin.sym} 440 30 0 0 {name=l8 lab=vss}
C {asap7/cap.sym} 660 0 0 0 {name=CPAD value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=pad}
C {lab_pin.sym} 660 30 0 0 {name=l10 lab=vss}
