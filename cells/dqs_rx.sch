v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dqs_rx: DQS receiver (crossed amplifiers)} -400 -400 0 0 0.3 0.3 {}
T {dqs_rx: DQS receiver, differential strobe pair to two CMOS strobes.
Topology: two crossed single-stage amplifiers (NMOS pair, PMOS mirror load, tail always on), the
first with (+dqs_t, -dqs_c) giving oa, the second with the inputs swapped giving ob; each drives an
inverter (ia, ib) and an output inverter. ck_r = not ia rises when dqs_t crosses above dqs_c, ck_f =
not ib when dqs_c crosses above dqs_t. The two halves are the same circuit with swapped inputs, so
the two rising edges sit half a DQS period apart whatever the rise/fall asymmetry of one half.
Sizing: input pair nfin=4: gm for a 100 mV differential input at 8 GHz, gate load small for the
channel (8 fins a line). Tail bias: a kit NMOS diode Mbias (nfin=1) fed from vdd by Rb = 30 kohm
(res_scale) sets nb; each tail (nfin=4) mirrors it about four times (the tail's drain sits near
0.1 V, at the edge of saturation, so the mirror is not exact): the whole receiver draws 77.7 uA at
tt, 61.8 uA at ss and 104.7 uA at ff with the bias branch, toggling at 8 GHz (current_ua of
`signoff sim signoff/bytepodslice.toml dqs_rx --corner tt`, ss, ff); with its gate on nb, not on vdd, the tail current no
longer follows the input common mode. PMOS mirror nfin=4: mirror pole well above 8 GHz, output quiescent level near
the inverter trip point so the inverter sees a centred swing. ia/ib inverters nfin=2; the nfin=1
cross-coupled inverter pair between ia and ib keeps the two paths complementary (duty cycle near
50 %). Output inverters nfin=4: each drives the first dly_cell of its delay chain (8 fins) plus wire.
Every internal and output net carries the wire load wire_ff to vss.} -400 -340 0 0 0.2 0.2 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=dqs_t}
C {ipin.sym} -400 -70 0 0 {name=p2 lab=dqs_c}
C {opin.sym} -400 -40 0 0 {name=p3 lab=ck_r}
C {opin.sym} -400 -10 0 0 {name=p4 lab=ck_f}
C {iopin.sym} -400 20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 50 0 0 {name=p6 lab=vss}
C {asap7/nfet.sym} 0 300 0 0 {name=Ma1 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=dqs_t}
C {lab_pin.sym} 20 300 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l3 lab=ma}
C {lab_pin.sym} 20 330 0 0 {name=l4 lab=ta}
C {asap7/nfet.sym} 200 300 0 0 {name=Ma2 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 180 300 0 0 {name=l5 lab=dqs_c}
C {lab_pin.sym} 220 300 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 270 0 0 {name=l7 lab=oa}
C {lab_pin.sym} 220 330 0 0 {name=l8 lab=ta}
C {asap7/nfet.sym} 400 300 0 0 {name=Mat model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 380 300 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 420 300 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l11 lab=ta}
C {lab_pin.sym} 420 330 0 0 {name=l12 lab=vss}
C {asap7/pfet.sym} 600 300 0 0 {name=Ma3 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 580 300 0 0 {name=l13 lab=ma}
C {lab_pin.sym} 620 300 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 270 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 330 0 0 {name=l16 lab=ma}
C {asap7/pfet.sym} 800 300 0 0 {name=Ma4 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 780 300 0 0 {name=l17 lab=ma}
C {lab_pin.sym} 820 300 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 330 0 0 {name=l20 lab=oa}
C {asap7/nfet.sym} 1000 300 0 0 {name=Mb1 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 980 300 0 0 {name=l21 lab=dqs_c}
C {lab_pin.sym} 1020 300 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1020 270 0 0 {name=l23 lab=mb}
C {lab_pin.sym} 1020 330 0 0 {name=l24 lab=tb}
C {asap7/nfet.sym} 1200 300 0 0 {name=Mb2 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1180 300 0 0 {name=l25 lab=dqs_t}
C {lab_pin.sym} 1220 300 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l27 lab=ob}
C {lab_pin.sym} 1220 330 0 0 {name=l28 lab=tb}
C {asap7/nfet.sym} 1400 300 0 0 {name=Mbt model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1380 300 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 1420 300 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1420 270 0 0 {name=l31 lab=tb}
C {lab_pin.sym} 1420 330 0 0 {name=l32 lab=vss}
C {asap7/pfet.sym} 1600 300 0 0 {name=Mb3 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1580 300 0 0 {name=l33 lab=mb}
C {lab_pin.sym} 1620 300 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1620 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 330 0 0 {name=l36 lab=mb}
C {asap7/pfet.sym} 1800 300 0 0 {name=Mb4 model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1780 300 0 0 {name=l37 lab=mb}
C {lab_pin.sym} 1820 300 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1820 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1820 330 0 0 {name=l40 lab=ob}
C {asap7/pfet.sym} 0 500 0 0 {name=Miap model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 500 0 0 {name=l41 lab=oa}
C {lab_pin.sym} 20 500 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 530 0 0 {name=l44 lab=ia}
C {asap7/nfet.sym} 200 500 0 0 {name=Mian model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 180 500 0 0 {name=l45 lab=oa}
C {lab_pin.sym} 220 500 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 220 470 0 0 {name=l47 lab=ia}
C {lab_pin.sym} 220 530 0 0 {name=l48 lab=vss}
C {asap7/pfet.sym} 400 500 0 0 {name=Mibp model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 380 500 0 0 {name=l49 lab=ob}
C {lab_pin.sym} 420 500 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 420 470 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 530 0 0 {name=l52 lab=ib}
C {asap7/nfet.sym} 600 500 0 0 {name=Mibn model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 580 500 0 0 {name=l53 lab=ob}
C {lab_pin.sym} 620 500 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 620 470 0 0 {name=l55 lab=ib}
C {lab_pin.sym} 620 530 0 0 {name=l56 lab=vss}
C {asap7/pfet.sym} 800 500 0 0 {name=Mxap model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 780 500 0 0 {name=l57 lab=ia}
C {lab_pin.sym} 820 500 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 820 470 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 820 530 0 0 {name=l60 lab=ib}
C {asap7/nfet.sym} 1000 500 0 0 {name=Mxan model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 980 500 0 0 {name=l61 lab=ia}
C {lab_pin.sym} 1020 500 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1020 470 0 0 {name=l63 lab=ib}
C {lab_pin.sym} 1020 530 0 0 {name=l64 lab=vss}
C {asap7/pfet.sym} 1200 500 0 0 {name=Mxbp model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1180 500 0 0 {name=l65 lab=ib}
C {lab_pin.sym} 1220 500 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1220 470 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 530 0 0 {name=l68 lab=ia}
C {asap7/nfet.sym} 1400 500 0 0 {name=Mxbn model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1380 500 0 0 {name=l69 lab=ib}
C {lab_pin.sym} 1420 500 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1420 470 0 0 {name=l71 lab=ia}
C {lab_pin.sym} 1420 530 0 0 {name=l72 lab=vss}
C {asap7/pfet.sym} 1600 500 0 0 {name=Morp model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1580 500 0 0 {name=l73 lab=ia}
C {lab_pin.sym} 1620 500 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1620 470 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1620 530 0 0 {name=l76 lab=ck_r}
C {asap7/nfet.sym} 1800 500 0 0 {name=Morn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1780 500 0 0 {name=l77 lab=ia}
C {lab_pin.sym} 1820 500 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1820 470 0 0 {name=l79 lab=ck_r}
C {lab_pin.sym} 1820 530 0 0 {name=l80 lab=vss}
C {asap7/pfet.sym} 0 700 0 0 {name=Mofp model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} -20 700 0 0 {name=l81 lab=ib}
C {lab_pin.sym} 20 700 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 20 670 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 730 0 0 {name=l84 lab=ck_f}
C {asap7/nfet.sym} 200 700 0 0 {name=Mofn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 180 700 0 0 {name=l85 lab=ib}
C {lab_pin.sym} 220 700 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 220 670 0 0 {name=l87 lab=ck_f}
C {lab_pin.sym} 220 730 0 0 {name=l88 lab=vss}
C {asap7/cap.sym} 400 700 0 0 {name=Cma value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 400 670 0 0 {name=l89 lab=ma}
C {lab_pin.sym} 400 730 0 0 {name=l90 lab=vss}
C {asap7/cap.sym} 600 700 0 0 {name=Cta value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 670 0 0 {name=l91 lab=ta}
C {lab_pin.sym} 600 730 0 0 {name=l92 lab=vss}
C {asap7/cap.sym} 800 700 0 0 {name=Coa value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 800 670 0 0 {name=l93 lab=oa}
C {lab_pin.sym} 800 730 0 0 {name=l94 lab=vss}
C {asap7/cap.sym} 1000 700 0 0 {name=Cmb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1000 670 0 0 {name=l95 lab=mb}
C {lab_pin.sym} 1000 730 0 0 {name=l96 lab=vss}
C {asap7/cap.sym} 1200 700 0 0 {name=Ctb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1200 670 0 0 {name=l97 lab=tb}
C {lab_pin.sym} 1200 730 0 0 {name=l98 lab=vss}
C {asap7/cap.sym} 1400 700 0 0 {name=Cob value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1400 670 0 0 {name=l99 lab=ob}
C {lab_pin.sym} 1400 730 0 0 {name=l100 lab=vss}
C {asap7/cap.sym} 1600 700 0 0 {name=Cia value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1600 670 0 0 {name=l101 lab=ia}
C {lab_pin.sym} 1600 730 0 0 {name=l102 lab=vss}
C {asap7/cap.sym} 1800 700 0 0 {name=Cib value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1800 670 0 0 {name=l103 lab=ib}
C {lab_pin.sym} 1800 730 0 0 {name=l104 lab=vss}
C {asap7/cap.sym} 0 900 0 0 {name=Cck_r value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 870 0 0 {name=l105 lab=ck_r}
C {lab_pin.sym} 0 930 0 0 {name=l106 lab=vss}
C {asap7/cap.sym} 200 900 0 0 {name=Cck_f value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 200 870 0 0 {name=l107 lab=ck_f}
C {lab_pin.sym} 200 930 0 0 {name=l108 lab=vss}
C {asap7/res.sym} 400 900 0 0 {name=Rb value="\{30000*res_scale\}"}
C {lab_pin.sym} 400 870 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 400 930 0 0 {name=l110 lab=nb}
C {asap7/nfet.sym} 600 900 0 0 {name=Mbias model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 900 0 0 {name=l111 lab=nb}
C {lab_pin.sym} 620 900 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 620 870 0 0 {name=l113 lab=nb}
C {lab_pin.sym} 620 930 0 0 {name=l114 lab=vss}
C {asap7/cap.sym} 800 900 0 0 {name=Cnb value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 800 870 0 0 {name=l115 lab=nb}
C {lab_pin.sym} 800 930 0 0 {name=l116 lab=vss}
