v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zq_mux: the ZQ comparator's input network: the select of the compared node and the VDDQ/2 reference.
Select: y = sel ? b : a through two CMOS transmission gates (TA on while sel is low, TB while sel is high; selb from the
inverter MI). Reference: vref from two equal resistors R1 (vddq to vref) and R2 (vref to vss) of 5 kohm, spread together
by res_scale (their ratio, and so vref, does not move with it), with CD = 200 fF (cap_scale) to vss; yr = vref through a
transmission gate that is always on (TR, NMOS gate at vdd, PMOS gate at vss) beside an always-off one (TD, both ends on
vref), so that the comparator's reference input sees the same series gate and the same two gates of diffusion as the
selected input: the charge that its decisions and the select put on its two inputs meets like impedances.
Reference sizes: 5 kohm each, 70 uA from VDDQ at 0.7 V and a 2.5 kohm source, whose drop from the comparator's gate
current is under 0.2 mV (0.18 mV at tt, read in a scratch run of benches/zq_cmp_tb.sp's deck, the same divider); 200 fF, a 0.5 ns time constant with
the 2.5 kohm, so the comparator's kickback meets 200 fF and has settled within the clock's half period.
Sizes: every gate NMOS and PMOS nfin=4 (a few kilohm on: the comparator input is a FinFET gate and draws no DC current,
so only settling matters, well under a nanosecond against the sequencer's settle wait); MI nfin=2 / 2 (static select).
Wire load on selb, vref, y and yr.} -400 -164 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 30 0 0 {name=p2 lab=b}
C {ipin.sym} -400 60 0 0 {name=p3 lab=sel}
C {opin.sym} -400 90 0 0 {name=p4 lab=y}
C {opin.sym} -400 120 0 0 {name=p5 lab=yr}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vddq}
C {iopin.sym} -400 210 0 0 {name=p8 lab=vss}
C {asap7/pfet.sym} 0 600 0 0 {name=MIP model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 600 0 0 {name=l1 lab=sel}
C {lab_pin.sym} 20 630 0 0 {name=l2 lab=selb}
C {lab_pin.sym} 20 570 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 300 600 0 0 {name=MIN model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 280 600 0 0 {name=l5 lab=sel}
C {lab_pin.sym} 320 570 0 0 {name=l6 lab=selb}
C {lab_pin.sym} 320 630 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l8 lab=vss}
C {asap7/nfet.sym} 600 600 0 0 {name=MTAN model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 580 600 0 0 {name=l9 lab=selb}
C {lab_pin.sym} 620 570 0 0 {name=l10 lab=y}
C {lab_pin.sym} 620 630 0 0 {name=l11 lab=a}
C {lab_pin.sym} 620 600 0 0 {name=l12 lab=vss}
C {asap7/pfet.sym} 900 600 0 0 {name=MTAP model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 880 600 0 0 {name=l13 lab=sel}
C {lab_pin.sym} 920 630 0 0 {name=l14 lab=y}
C {lab_pin.sym} 920 570 0 0 {name=l15 lab=a}
C {lab_pin.sym} 920 600 0 0 {name=l16 lab=vdd}
C {asap7/nfet.sym} 1200 600 0 0 {name=MTBN model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1180 600 0 0 {name=l17 lab=sel}
C {lab_pin.sym} 1220 570 0 0 {name=l18 lab=y}
C {lab_pin.sym} 1220 630 0 0 {name=l19 lab=b}
C {lab_pin.sym} 1220 600 0 0 {name=l20 lab=vss}
C {asap7/pfet.sym} 1500 600 0 0 {name=MTBP model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1480 600 0 0 {name=l21 lab=selb}
C {lab_pin.sym} 1520 630 0 0 {name=l22 lab=y}
C {lab_pin.sym} 1520 570 0 0 {name=l23 lab=b}
C {lab_pin.sym} 1520 600 0 0 {name=l24 lab=vdd}
C {asap7/nfet.sym} 1800 600 0 0 {name=MTRN model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1780 600 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1820 570 0 0 {name=l26 lab=yr}
C {lab_pin.sym} 1820 630 0 0 {name=l27 lab=vref}
C {lab_pin.sym} 1820 600 0 0 {name=l28 lab=vss}
C {asap7/pfet.sym} 2100 600 0 0 {name=MTRP model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2080 600 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2120 630 0 0 {name=l30 lab=yr}
C {lab_pin.sym} 2120 570 0 0 {name=l31 lab=vref}
C {lab_pin.sym} 2120 600 0 0 {name=l32 lab=vdd}
C {asap7/nfet.sym} 2400 600 0 0 {name=MTDN model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2380 600 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 2420 570 0 0 {name=l34 lab=yr}
C {lab_pin.sym} 2420 630 0 0 {name=l35 lab=vref}
C {lab_pin.sym} 2420 600 0 0 {name=l36 lab=vss}
C {asap7/pfet.sym} 2700 600 0 0 {name=MTDP model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2680 600 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 2720 630 0 0 {name=l38 lab=yr}
C {lab_pin.sym} 2720 570 0 0 {name=l39 lab=vref}
C {lab_pin.sym} 2720 600 0 0 {name=l40 lab=vdd}
C {asap7/res.sym} 3000 600 0 0 {name=R1 value="\{5k*res_scale\}"}
C {lab_pin.sym} 3000 570 0 0 {name=l41 lab=vddq}
C {lab_pin.sym} 3000 630 0 0 {name=l42 lab=vref}
C {asap7/res.sym} 0 800 0 0 {name=R2 value="\{5k*res_scale\}"}
C {lab_pin.sym} 0 770 0 0 {name=l43 lab=vref}
C {lab_pin.sym} 0 830 0 0 {name=l44 lab=vss}
C {asap7/cap.sym} 300 800 0 0 {name=CD value="\{200f*cap_scale\}"}
C {lab_pin.sym} 300 770 0 0 {name=l45 lab=vref}
C {lab_pin.sym} 300 830 0 0 {name=l46 lab=vss}
C {asap7/cap.sym} 600 800 0 0 {name=CVREF value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 770 0 0 {name=l47 lab=vref}
C {lab_pin.sym} 600 830 0 0 {name=l48 lab=vss}
C {asap7/cap.sym} 900 800 0 0 {name=CSELB value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 900 770 0 0 {name=l49 lab=selb}
C {lab_pin.sym} 900 830 0 0 {name=l50 lab=vss}
C {asap7/cap.sym} 1200 800 0 0 {name=CY value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1200 770 0 0 {name=l51 lab=y}
C {lab_pin.sym} 1200 830 0 0 {name=l52 lab=vss}
C {asap7/cap.sym} 1500 800 0 0 {name=CYR value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1500 770 0 0 {name=l53 lab=yr}
C {lab_pin.sym} 1500 830 0 0 {name=l54 lab=vss}
