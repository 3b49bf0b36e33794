v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zq_cmp: clocked comparator of the ZQ level: q = 1 when inp > inn at the rising edge of ck (zq_hi: the compared
node above VDDQ/2). PMOS-input StrongARM latch, then two inverters and a NAND set-reset latch that holds q for a whole clock.
Topology. ckb = not ck (inverter MCI). Evaluate while ck is high: the tail MT (PMOS, gate ckb) feeds the PMOS input pair
M1 (inp) / M2 (inn) onto the integrating nodes x1 / x2; the cross-coupled PMOS M3 / M4 (sources on x1 / x2) and NMOS M5 / M6
regenerate on o1 / o2. Reset while ck is low: NMOS M7..M10 (gate ckb) pull o1, o2, x1, x2 to vss. inp above inn: M2
conducts more, x2 and o2 rise first, o2 ends high and o1 low. o1 and o2 each drive one inverter (MB1 -> rb, MB2 -> sb), so
the latch nodes carry equal loads whatever the held state; sb low sets q, rb low resets it (NAND pair MS / MR), and in
reset both are high and the NAND latch holds.
Why PMOS inputs: the compared levels sit at VDDQ/2 (0.33 V at ss with VDDQ 0.665 V); a PMOS pair there has about
0.3 V of source-gate drive under a tail at vdd, an NMOS pair would have its source near 0.1 V over vss with no room for a
tail. lvt input pair for the margin at ss and 125 C.
Sizes: M1 / M2 pmos_lvt nfin=8: input transconductance against the x and o loads, so that a 0.1 mV input resolves
within the half period; MT pmos_rvt nfin=8: tail under the pair, the pair in saturation at ss; M3 / M4 pmos_rvt nfin=4
and M5 / M6 nmos_rvt nfin=4: regeneration of o1 / o2 well inside the 500 ps evaluation at a 1 GHz clock; M7..M10
nmos_rvt nfin=2: reset of x and o within the low half period; MB inverters nfin=2 N / 2 P; NAND latch nfin=2 each,
driving the next stage's input (the logic's synchronizer flop, a kit cell in the bench). MCI nfin=3 / 3: ckb drives
the tail and the four reset gates (about 16 fins).
The comparator draws no static current: the ZQ search may clock it on every cycle of the sequencer.
Measured (benches/zq_cmp_tb.sp; signoff sim signoff/bytepodslice.toml zq_cmp --corner tt, ss, ff at commit 83b9e6c):
offset -0.277 / -0.223 / -0.398 mV, hysteresis -0.002 / 0.099 / -0.002 mV (within the ramp's 0.1 mV step), every
alternating step down to 0.25 mV resolved in one clock against the opposite decision (0.1 mV fails: the offset is read
in 0.1 mV steps), clock to q 64.0 / 87.0 / 47.2 ps at tt / ss / ff. The offset is a seventh of the 2.2 mV that one
code moves the ZQ pad at code 80.
Wire load on every internal net and on q.} -400 -296 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 30 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 60 0 0 {name=p3 lab=ck}
C {opin.sym} -400 90 0 0 {name=p4 lab=q}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 600 0 0 {name=MCIP model=pmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} -20 600 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 20 630 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 20 570 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 300 600 0 0 {name=MCIN model=nmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 280 600 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 320 570 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 320 630 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 600 600 0 0 {name=MT model=pmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 580 600 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 620 630 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 620 570 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l12 lab=vdd}
C {asap7/pfet.sym} 900 600 0 0 {name=M1 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 880 600 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 920 630 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 920 570 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 920 600 0 0 {name=l16 lab=vdd}
C {asap7/pfet.sym} 1200 600 0 0 {name=M2 model=pmos_lvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1180 600 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 1220 630 0 0 {name=l18 lab=x2}
C {lab_pin.sym} 1220 570 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1220 600 0 0 {name=l20 lab=vdd}
C {asap7/pfet.sym} 1500 600 0 0 {name=M3 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1480 600 0 0 {name=l21 lab=o2}
C {lab_pin.sym} 1520 630 0 0 {name=l22 lab=o1}
C {lab_pin.sym} 1520 570 0 0 {name=l23 lab=x1}
C {lab_pin.sym} 1520 600 0 0 {name=l24 lab=vdd}
C {asap7/pfet.sym} 1800 600 0 0 {name=M4 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1780 600 0 0 {name=l25 lab=o1}
C {lab_pin.sym} 1820 630 0 0 {name=l26 lab=o2}
C {lab_pin.sym} 1820 570 0 0 {name=l27 lab=x2}
C {lab_pin.sym} 1820 600 0 0 {name=l28 lab=vdd}
C {asap7/nfet.sym} 2100 600 0 0 {name=M5 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2080 600 0 0 {name=l29 lab=o2}
C {lab_pin.sym} 2120 570 0 0 {name=l30 lab=o1}
C {lab_pin.sym} 2120 630 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l32 lab=vss}
C {asap7/nfet.sym} 2400 600 0 0 {name=M6 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2380 600 0 0 {name=l33 lab=o1}
C {lab_pin.sym} 2420 570 0 0 {name=l34 lab=o2}
C {lab_pin.sym} 2420 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l36 lab=vss}
C {asap7/nfet.sym} 2700 600 0 0 {name=M7 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2680 600 0 0 {name=l37 lab=ckb}
C {lab_pin.sym} 2720 570 0 0 {name=l38 lab=o1}
C {lab_pin.sym} 2720 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2720 600 0 0 {name=l40 lab=vss}
C {asap7/nfet.sym} 3000 600 0 0 {name=M8 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2980 600 0 0 {name=l41 lab=ckb}
C {lab_pin.sym} 3020 570 0 0 {name=l42 lab=o2}
C {lab_pin.sym} 3020 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 3020 600 0 0 {name=l44 lab=vss}
C {asap7/nfet.sym} 0 800 0 0 {name=M9 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 800 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} 20 770 0 0 {name=l46 lab=x1}
C {lab_pin.sym} 20 830 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l48 lab=vss}
C {asap7/nfet.sym} 300 800 0 0 {name=M10 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 280 800 0 0 {name=l49 lab=ckb}
C {lab_pin.sym} 320 770 0 0 {name=l50 lab=x2}
C {lab_pin.sym} 320 830 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l52 lab=vss}
C {asap7/pfet.sym} 600 800 0 0 {name=MB1P model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 580 800 0 0 {name=l53 lab=o1}
C {lab_pin.sym} 620 830 0 0 {name=l54 lab=rb}
C {lab_pin.sym} 620 770 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l56 lab=vdd}
C {asap7/nfet.sym} 900 800 0 0 {name=MB1N model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 880 800 0 0 {name=l57 lab=o1}
C {lab_pin.sym} 920 770 0 0 {name=l58 lab=rb}
C {lab_pin.sym} 920 830 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l60 lab=vss}
C {asap7/pfet.sym} 1200 800 0 0 {name=MB2P model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1180 800 0 0 {name=l61 lab=o2}
C {lab_pin.sym} 1220 830 0 0 {name=l62 lab=sb}
C {lab_pin.sym} 1220 770 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l64 lab=vdd}
C {asap7/nfet.sym} 1500 800 0 0 {name=MB2N model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1480 800 0 0 {name=l65 lab=o2}
C {lab_pin.sym} 1520 770 0 0 {name=l66 lab=sb}
C {lab_pin.sym} 1520 830 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l68 lab=vss}
C {asap7/pfet.sym} 1800 800 0 0 {name=MSP1 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1780 800 0 0 {name=l69 lab=sb}
C {lab_pin.sym} 1820 830 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1820 770 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1820 800 0 0 {name=l72 lab=vdd}
C {asap7/pfet.sym} 2100 800 0 0 {name=MSP2 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2080 800 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 2120 830 0 0 {name=l74 lab=q}
C {lab_pin.sym} 2120 770 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2120 800 0 0 {name=l76 lab=vdd}
C {asap7/nfet.sym} 2400 800 0 0 {name=MSN1 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2380 800 0 0 {name=l77 lab=sb}
C {lab_pin.sym} 2420 770 0 0 {name=l78 lab=q}
C {lab_pin.sym} 2420 830 0 0 {name=l79 lab=ns}
C {lab_pin.sym} 2420 800 0 0 {name=l80 lab=vss}
C {asap7/nfet.sym} 2700 800 0 0 {name=MSN2 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2680 800 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 2720 770 0 0 {name=l82 lab=ns}
C {lab_pin.sym} 2720 830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2720 800 0 0 {name=l84 lab=vss}
C {asap7/pfet.sym} 3000 800 0 0 {name=MRP1 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2980 800 0 0 {name=l85 lab=rb}
C {lab_pin.sym} 3020 830 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 3020 770 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 3020 800 0 0 {name=l88 lab=vdd}
C {asap7/pfet.sym} 0 1000 0 0 {name=MRP2 model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 1000 0 0 {name=l89 lab=q}
C {lab_pin.sym} 20 1030 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 20 970 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l92 lab=vdd}
C {asap7/nfet.sym} 300 1000 0 0 {name=MRN1 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 280 1000 0 0 {name=l93 lab=rb}
C {lab_pin.sym} 320 970 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 320 1030 0 0 {name=l95 lab=nr}
C {lab_pin.sym} 320 1000 0 0 {name=l96 lab=vss}
C {asap7/nfet.sym} 600 1000 0 0 {name=MRN2 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 580 1000 0 0 {name=l97 lab=q}
C {lab_pin.sym} 620 970 0 0 {name=l98 lab=nr}
C {lab_pin.sym} 620 1030 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l100 lab=vss}
C {asap7/cap.sym} 900 1000 0 0 {name=CW_ckb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 900 970 0 0 {name=l101 lab=ckb}
C {lab_pin.sym} 900 1030 0 0 {name=l102 lab=vss}
C {asap7/cap.sym} 1200 1000 0 0 {name=CW_tail value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1200 970 0 0 {name=l103 lab=tail}
C {lab_pin.sym} 1200 1030 0 0 {name=l104 lab=vss}
C {asap7/cap.sym} 1500 1000 0 0 {name=CW_x1 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1500 970 0 0 {name=l105 lab=x1}
C {lab_pin.sym} 1500 1030 0 0 {name=l106 lab=vss}
C {asap7/cap.sym} 1800 1000 0 0 {name=CW_x2 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1800 970 0 0 {name=l107 lab=x2}
C {lab_pin.sym} 1800 1030 0 0 {name=l108 lab=vss}
C {asap7/cap.sym} 2100 1000 0 0 {name=CW_o1 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2100 970 0 0 {name=l109 lab=o1}
C {lab_pin.sym} 2100 1030 0 0 {name=l110 lab=vss}
C {asap7/cap.sym} 2400 1000 0 0 {name=CW_o2 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2400 970 0 0 {name=l111 lab=o2}
C {lab_pin.sym} 2400 1030 0 0 {name=l112 lab=vss}
C {asap7/cap.sym} 2700 1000 0 0 {name=CW_rb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2700 970 0 0 {name=l113 lab=rb}
C {lab_pin.sym} 2700 1030 0 0 {name=l114 lab=vss}
C {asap7/cap.sym} 3000 1000 0 0 {name=CW_sb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 3000 970 0 0 {name=l115 lab=sb}
C {lab_pin.sym} 3000 1030 0 0 {name=l116 lab=vss}
C {asap7/cap.sym} 0 1200 0 0 {name=CW_ns value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 1170 0 0 {name=l117 lab=ns}
C {lab_pin.sym} 0 1230 0 0 {name=l118 lab=vss}
C {asap7/cap.sym} 300 1200 0 0 {name=CW_nr value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 300 1170 0 0 {name=l119 lab=nr}
C {lab_pin.sym} 300 1230 0 0 {name=l120 lab=vss}
C {asap7/cap.sym} 600 1200 0 0 {name=CW_q value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 1170 0 0 {name=l121 lab=q}
C {lab_pin.sym} 600 1230 0 0 {name=l122 lab=vss}
C {asap7/cap.sym} 900 1200 0 0 {name=CW_qb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 900 1170 0 0 {name=l123 lab=qb}
C {lab_pin.sym} 900 1230 0 0 {name=l124 lab=vss}
