v {xschem version=3.4.6 file_version=1.2}
G {}
K {template="size=8 pf=15 nf=11"}
V {}
S {}
E {}
T {zq_leg: one replica group of the ZQ level: a pull-up leg (PMOS MP from vddq, on while gp is low, then RP to pad) and a
pull-down leg (NMOS MN to vss, on while gn is high, then RN to pad), the driver slice's legs (drv_slice) scaled to six
times their resistance.
Scaling. A driver group of size s quarter-slice units (drv_slice: PMOS 11 s fins, NMOS 8 s fins, resistors 2400 / s ohm)
has the replica group of the same s with resistors 6 x 2400 / s = 14400 / s ohm and FinFETs of a sixth of the fins,
rounded: pf = round(11 s / 6), nf = round(8 s / 6) (nfin = pf, nf). Resistor and FinFET each carry six
times the driver's voltage share at the same code, so the replica at the code that meets 240 ohm puts the driver at
40 ohm, and both follow res_scale and the FinFET corner alike. The rounding moves the FinFET part of a group by at most
2.3 % (PMOS) and 3.1 % (NMOS) for s >= 8, and by 4.5 to 25 % in the three smallest groups, which carry at most 7 of
the code's quarter units, while the FinFET is about a quarter of the leg. Measured at code 80: the replica reads 240.13 / 240.14 ohm (pull-up / pull-down) at tt
and 315.26 / 305.84 ohm at ss (zq bench, signoff sim signoff/bytepodslice.toml zq, commit 83b9e6c) against six times
tx_drv's 39.97 / 39.95 and 52.47 / 50.86 ohm (tx_drv bench, commit f864f67): 0.13 to 0.22 % above.
Parameters: size (s), pf, nf; spice/zq.sp sets them per code bit.
FinFETs on the supply side, resistors on the pad side, as in drv_slice. Wire load on xp, xn and pad.} -400 -176 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=gp}
C {ipin.sym} -400 30 0 0 {name=p2 lab=gn}
C {iopin.sym} -400 60 0 0 {name=p3 lab=pad}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vddq}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 600 0 0 {name=MP model=pmos_rvt l=20n nfin=\{pf\} m=1}
C {lab_pin.sym} -20 600 0 0 {name=l1 lab=gp}
C {lab_pin.sym} 20 630 0 0 {name=l2 lab=xp}
C {lab_pin.sym} 20 570 0 0 {name=l3 lab=vddq}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=vddq}
C {asap7/res.sym} 300 600 0 0 {name=RP value="\{14400/size*res_scale\}"}
C {lab_pin.sym} 300 570 0 0 {name=l5 lab=xp}
C {lab_pin.sym} 300 630 0 0 {name=l6 lab=pad}
C {asap7/nfet.sym} 600 600 0 0 {name=MN model=nmos_rvt l=20n nfin=\{nf\} m=1}
C {lab_pin.sym} 580 600 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 620 570 0 0 {name=l8 lab=xn}
C {lab_pin.sym} 620 630 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l10 lab=vss}
C {asap7/res.sym} 900 600 0 0 {name=RN value="\{14400/size*res_scale\}"}
C {lab_pin.sym} 900 570 0 0 {name=l11 lab=xn}
C {lab_pin.sym} 900 630 0 0 {name=l12 lab=pad}
C {asap7/cap.sym} 1200 600 0 0 {name=CXP value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1200 570 0 0 {name=l13 lab=xp}
C {lab_pin.sym} 1200 630 0 0 {name=l14 lab=vss}
C {asap7/cap.sym} 1500 600 0 0 {name=CXN value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1500 570 0 0 {name=l15 lab=xn}
C {lab_pin.sym} 1500 630 0 0 {name=l16 lab=vss}
C {asap7/cap.sym} 1800 600 0 0 {name=CPAD value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1800 570 0 0 {name=l17 lab=pad}
C {lab_pin.sym} 1800 630 0 0 {name=l18 lab=vss}
