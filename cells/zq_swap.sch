v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zq_swap: the input swap in front of the ZQ comparator (offset cancellation by chopping): inp = swap ? b : a,
inn = swap ? a : b. The sequencer runs each ZQ search twice, once straight (swap = 0) and once swapped (swap = 1) with the
comparator's decision inverted, and averages the two codes, which cancels the comparator's input-referred offset.
Topology: four CMOS transmission gates and one inverter (MI: swapb = not swap). TA (a to inp) and TC (b to inn) are on
while swap is low (NMOS gate swapb, PMOS gate swap); TB (b to inp) and TD (a to inn) while swap is high (NMOS gate swap,
PMOS gate swapb). Each output passes through exactly one series gate in either state and carries the diffusion of two
gates (one of each select polarity), and each input drives two gates likewise: inp and inn see like impedances and like
gate couplings, so the charge that the comparator's decisions (its kickback) put on its two inputs meets like
impedances and does not turn into an offset of its own, straight or swapped.
Sizes: every gate NMOS and PMOS nmos_rvt / pmos_rvt l=20n nfin=4, as zq_mux's gates (a few kilohm on: the comparator
input is a FinFET gate and draws no DC current, so only settling matters, well under a nanosecond against the
sequencer's settle wait; the swap is static through a search); MI nfin=2 / 2 (static select).
Wire load on swapb, inp and inn.} -400 -186 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 30 0 0 {name=p2 lab=b}
C {ipin.sym} -400 60 0 0 {name=p3 lab=swap}
C {opin.sym} -400 90 0 0 {name=p4 lab=inp}
C {opin.sym} -400 120 0 0 {name=p5 lab=inn}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vss}
C {asap7/pfet.sym} 0 600 0 0 {name=MIP model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 600 0 0 {name=l1 lab=swap}
C {lab_pin.sym} 20 630 0 0 {name=l2 lab=swapb}
C {lab_pin.sym} 20 570 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 300 600 0 0 {name=MIN model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 280 600 0 0 {name=l5 lab=swap}
C {lab_pin.sym} 320 570 0 0 {name=l6 lab=swapb}
C {lab_pin.sym} 320 630 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l8 lab=vss}
C {asap7/nfet.sym} 600 600 0 0 {name=MTAN model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 580 600 0 0 {name=l9 lab=swapb}
C {lab_pin.sym} 620 570 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 620 630 0 0 {name=l11 lab=a}
C {lab_pin.sym} 620 600 0 0 {name=l12 lab=vss}
C {asap7/pfet.sym} 900 600 0 0 {name=MTAP model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 880 600 0 0 {name=l13 lab=swap}
C {lab_pin.sym} 920 630 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 920 570 0 0 {name=l15 lab=a}
C {lab_pin.sym} 920 600 0 0 {name=l16 lab=vdd}
C {asap7/nfet.sym} 1200 600 0 0 {name=MTBN model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1180 600 0 0 {name=l17 lab=swap}
C {lab_pin.sym} 1220 570 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 1220 630 0 0 {name=l19 lab=b}
C {lab_pin.sym} 1220 600 0 0 {name=l20 lab=vss}
C {asap7/pfet.sym} 1500 600 0 0 {name=MTBP model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1480 600 0 0 {name=l21 lab=swapb}
C {lab_pin.sym} 1520 630 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 1520 570 0 0 {name=l23 lab=b}
C {lab_pin.sym} 1520 600 0 0 {name=l24 lab=vdd}
C {asap7/nfet.sym} 1800 600 0 0 {name=MTCN model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1780 600 0 0 {name=l25 lab=swapb}
C {lab_pin.sym} 1820 570 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 1820 630 0 0 {name=l27 lab=b}
C {lab_pin.sym} 1820 600 0 0 {name=l28 lab=vss}
C {asap7/pfet.sym} 2100 600 0 0 {name=MTCP model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2080 600 0 0 {name=l29 lab=swap}
C {lab_pin.sym} 2120 630 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 2120 570 0 0 {name=l31 lab=b}
C {lab_pin.sym} 2120 600 0 0 {name=l32 lab=vdd}
C {asap7/nfet.sym} 2400 600 0 0 {name=MTDN model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2380 600 0 0 {name=l33 lab=swap}
C {lab_pin.sym} 2420 570 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 2420 630 0 0 {name=l35 lab=a}
C {lab_pin.sym} 2420 600 0 0 {name=l36 lab=vss}
C {asap7/pfet.sym} 2700 600 0 0 {name=MTDP model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2680 600 0 0 {name=l37 lab=swapb}
C {lab_pin.sym} 2720 630 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 2720 570 0 0 {name=l39 lab=a}
C {lab_pin.sym} 2720 600 0 0 {name=l40 lab=vdd}
C {asap7/cap.sym} 0 800 0 0 {name=CSWAPB value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 770 0 0 {name=l41 lab=swapb}
C {lab_pin.sym} 0 830 0 0 {name=l42 lab=vss}
C {asap7/cap.sym} 300 800 0 0 {name=CINP value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 300 770 0 0 {name=l43 lab=inp}
C {lab_pin.sym} 300 830 0 0 {name=l44 lab=vss}
C {asap7/cap.sym} 600 800 0 0 {name=CINN value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 770 0 0 {name=l45 lab=inn}
C {lab_pin.sym} 600 830 0 0 {name=l46 lab=vss}
