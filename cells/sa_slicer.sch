v {xschem version=3.4.6 file_version=1.2}
G {}
K {template="dv_in1=0 dv_in2=0 dv_ln1=0 dv_ln2=0 dv_lp1=0 dv_lp2=0 dv_po1=0 dv_po2=0 dv_px1=0 dv_px2=0"}
V {}
S {}
E {}
T {sa_slicer: StrongARM latch, output buffers, NOR SR latch, capacitive offset trim.
Evaluate on ck high, precharge on ck low. q = 1 when inp > inn at the rising edge of ck; q and qb hold
from the decision until the next decision (a full clock period).
Core: Mt tail (ck); M1/M2 NMOS input pair (inp, inn) to the integrating nodes x1/x2; M3/M4 NMOS and M5/M6 PMOS
cross-coupled pair on o1/o2; M7/M8 precharge o1/o2, M9/M10 precharge x1/x2 to vdd.
nfin=16 tail: sets the integration current against the trim varactor load on x1/x2 (latch decision about 22 ps at tt).
nfin=10 input pair: gm for the 0.45..0.55 V input common mode (NMOS: the POD input sits high).
nfin=4 NMOS / nfin=3 PMOS latch: regeneration speed against the buffer and wire load on o1/o2.
nfin=2 precharge of o1/o2 and of x1/x2: both restored within the 62.5 ps low phase at ss.
Buffers Mb1..Mb4 (inverters, nfin=2 N / 3 P) isolate o1/o2 from the SR latch: a gate tied directly to the
latch state loads o1/o2 unequally and gave a decision memory (hysteresis) larger than 20 mV.
NOR SR latch Mr1..Mr8 (nfin=3 N, nfin=8 series P: q drives the demux latch inputs): both inputs low in precharge, so q/qb hold.
Direct pull-ups Mu1/Mu2 (nfin=8, one device): t1 = inverted s1 (Mc1/Mc2, nfin=2 N / 3 P, the Mb buffer size), t2 = inverted s2
(Mc3/Mc4); Mu1 pulls q up as soon as s1 rises (at the same time as Mr7 pulls qb down), Mu2 pulls qb up on s2. Without them
the rising output waited for the falling one and then charged through the two series PMOS of the NOR: the slow edge was
19 ps (tt) / 29 ps (ss) behind the fast one (t_cq 63.9 / 89.3 ps). Both t1, t2 are high in precharge (Mu off), so the NOR
alone holds the state; only the side that resolves turns its Mu on, and its opposite NMOS (Mr3 or Mr7) stays off: no fight
but with Mr4/Mr8 until the falling output has fallen. Mc* sit on s1/s2 (not on o1/o2), so o1/o2 keep their equal loading.
Trim: binary NMOS varactors Mvp0..4 on x1 and Mvn0..4 on x2 (gate on x, source and drain tied to a control
node vpk/vnk; nfin=2,4,8,16,32). A varactor adds its gate capacitance while its control is low (channel
inverted while x is above a threshold, the integration phase) and little while it is high. Control low when
the bit is 1 and trim_sign selects its side: NAND2 (Mg*) then two inverters (Mh*, the last sized 1,1,2,4,8
to the varactor) so both sides' controls have the same drive in every state; a NAND2 output straight on the
varactor gave a sign-dependent offset of about 4 mV at code 0 (its pull-up strength depends on which input
is low). trim_sign = 1 loads x1 and moves the input-referred offset up (inp must exceed inn by more),
trim_sign = 0 loads x2 and moves it down. A switched ideal capacitor behind a PMOS was tried first: the wire
load of each switch node (0.15 fF) swamped a 50 aF unit and gave an 11 mV, nonlinear first step. Both sides are built alike, so
code 0 with either sign has the same parasitics (a single shared trim bus gave a 20-50 mV systematic offset).
Mismatch: instance parameters dv_* (volts) set delvtrand of the matched devices M1..M10 (bench use).
Wire load on every internal net and on q, qb.} -400 -200 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trim0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim4}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trim_sign}
C {opin.sym} -400 360 0 0 {name=p10 lab=q}
C {opin.sym} -400 400 0 0 {name=p11 lab=qb}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=Mt model=nmos_rvt l=20n nfin=16 m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=tail}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/nfet.sym} 300 0 0 0 {name=M1 model="nmos_rvt delvtrand=\{dv_in1\}" l=20n nfin=10 m=1}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 320 -30 0 0 {name=l6 lab=x1}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {asap7/nfet.sym} 600 0 0 0 {name=M2 model="nmos_rvt delvtrand=\{dv_in2\}" l=20n nfin=10 m=1}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=x2}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {asap7/nfet.sym} 900 0 0 0 {name=M3 model="nmos_rvt delvtrand=\{dv_ln1\}" l=20n nfin=4 m=1}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=o2}
C {lab_pin.sym} 920 -30 0 0 {name=l14 lab=o1}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {asap7/nfet.sym} 1200 0 0 0 {name=M4 model="nmos_rvt delvtrand=\{dv_ln2\}" l=20n nfin=4 m=1}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=o1}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 lab=o2}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {asap7/pfet.sym} 1500 0 0 0 {name=M5 model="pmos_rvt delvtrand=\{dv_lp1\}" l=20n nfin=3 m=1}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=o2}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=o1}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
C {asap7/pfet.sym} 1800 0 0 0 {name=M6 model="pmos_rvt delvtrand=\{dv_lp2\}" l=20n nfin=3 m=1}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=o1}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=o2}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
C {asap7/pfet.sym} 2100 0 0 0 {name=M7 model="pmos_rvt delvtrand=\{dv_po1\}" l=20n nfin=2 m=1}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 2120 30 0 0 {name=l30 lab=o1}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
C {asap7/pfet.sym} 2400 0 0 0 {name=M8 model="pmos_rvt delvtrand=\{dv_po2\}" l=20n nfin=2 m=1}
C {lab_pin.sym} 2380 0 0 0 {name=l33 lab=ck}
C {lab_pin.sym} 2420 30 0 0 {name=l34 lab=o2}
C {lab_pin.sym} 2420 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l36 lab=vdd}
C {asap7/pfet.sym} 2700 0 0 0 {name=M9 model="pmos_rvt delvtrand=\{dv_px1\}" l=20n nfin=2 m=1}
C {lab_pin.sym} 2680 0 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 2720 30 0 0 {name=l38 lab=x1}
C {lab_pin.sym} 2720 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2720 0 0 0 {name=l40 lab=vdd}
C {asap7/pfet.sym} 3000 0 0 0 {name=M10 model="pmos_rvt delvtrand=\{dv_px2\}" l=20n nfin=2 m=1}
C {lab_pin.sym} 2980 0 0 0 {name=l41 lab=ck}
C {lab_pin.sym} 3020 30 0 0 {name=l42 lab=x2}
C {lab_pin.sym} 3020 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l44 lab=vdd}
C {asap7/nfet.sym} 3300 0 0 0 {name=Mb1 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 3280 0 0 0 {name=l45 lab=o1}
C {lab_pin.sym} 3320 -30 0 0 {name=l46 lab=s1}
C {lab_pin.sym} 3320 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 3320 0 0 0 {name=l48 lab=vss}
C {asap7/pfet.sym} 0 200 0 0 {name=Mb2 model=pmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} -20 200 0 0 {name=l49 lab=o1}
C {lab_pin.sym} 20 230 0 0 {name=l50 lab=s1}
C {lab_pin.sym} 20 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l52 lab=vdd}
C {asap7/nfet.sym} 300 200 0 0 {name=Mb3 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 280 200 0 0 {name=l53 lab=o2}
C {lab_pin.sym} 320 170 0 0 {name=l54 lab=s2}
C {lab_pin.sym} 320 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l56 lab=vss}
C {asap7/pfet.sym} 600 200 0 0 {name=Mb4 model=pmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 580 200 0 0 {name=l57 lab=o2}
C {lab_pin.sym} 620 230 0 0 {name=l58 lab=s2}
C {lab_pin.sym} 620 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l60 lab=vdd}
C {asap7/pfet.sym} 900 200 0 0 {name=Mr1 model=pmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 880 200 0 0 {name=l61 lab=s2}
C {lab_pin.sym} 920 230 0 0 {name=l62 lab=mq}
C {lab_pin.sym} 920 170 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l64 lab=vdd}
C {asap7/pfet.sym} 1200 200 0 0 {name=Mr2 model=pmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1180 200 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 1220 230 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1220 170 0 0 {name=l67 lab=mq}
C {lab_pin.sym} 1220 200 0 0 {name=l68 lab=vdd}
C {asap7/nfet.sym} 1500 200 0 0 {name=Mr3 model=nmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 1480 200 0 0 {name=l69 lab=s2}
C {lab_pin.sym} 1520 170 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1520 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l72 lab=vss}
C {asap7/nfet.sym} 1800 200 0 0 {name=Mr4 model=nmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 1780 200 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 1820 170 0 0 {name=l74 lab=q}
C {lab_pin.sym} 1820 230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l76 lab=vss}
C {asap7/pfet.sym} 2100 200 0 0 {name=Mr5 model=pmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 2080 200 0 0 {name=l77 lab=s1}
C {lab_pin.sym} 2120 230 0 0 {name=l78 lab=mqb}
C {lab_pin.sym} 2120 170 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2120 200 0 0 {name=l80 lab=vdd}
C {asap7/pfet.sym} 2400 200 0 0 {name=Mr6 model=pmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 2380 200 0 0 {name=l81 lab=q}
C {lab_pin.sym} 2420 230 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 2420 170 0 0 {name=l83 lab=mqb}
C {lab_pin.sym} 2420 200 0 0 {name=l84 lab=vdd}
C {asap7/nfet.sym} 2700 200 0 0 {name=Mr7 model=nmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 2680 200 0 0 {name=l85 lab=s1}
C {lab_pin.sym} 2720 170 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 2720 230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2720 200 0 0 {name=l88 lab=vss}
C {asap7/nfet.sym} 3000 200 0 0 {name=Mr8 model=nmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 2980 200 0 0 {name=l89 lab=q}
C {lab_pin.sym} 3020 170 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 3020 230 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 3020 200 0 0 {name=l92 lab=vss}
C {asap7/nfet.sym} 3300 200 0 0 {name=Msg1 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3280 200 0 0 {name=l93 lab=trim_sign}
C {lab_pin.sym} 3320 170 0 0 {name=l94 lab=sgnb}
C {lab_pin.sym} 3320 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 3320 200 0 0 {name=l96 lab=vss}
C {asap7/pfet.sym} 0 400 0 0 {name=Msg2 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 400 0 0 {name=l97 lab=trim_sign}
C {lab_pin.sym} 20 430 0 0 {name=l98 lab=sgnb}
C {lab_pin.sym} 20 370 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l100 lab=vdd}
C {asap7/pfet.sym} 300 400 0 0 {name=Mgp0a model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 280 400 0 0 {name=l101 lab=trim0}
C {lab_pin.sym} 320 430 0 0 {name=l102 lab=gp0}
C {lab_pin.sym} 320 370 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l104 lab=vdd}
C {asap7/pfet.sym} 600 400 0 0 {name=Mgp0b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 400 0 0 {name=l105 lab=trim_sign}
C {lab_pin.sym} 620 430 0 0 {name=l106 lab=gp0}
C {lab_pin.sym} 620 370 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l108 lab=vdd}
C {asap7/nfet.sym} 900 400 0 0 {name=Mgp0c model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 880 400 0 0 {name=l109 lab=trim0}
C {lab_pin.sym} 920 370 0 0 {name=l110 lab=gp0}
C {lab_pin.sym} 920 430 0 0 {name=l111 lab=mp0}
C {lab_pin.sym} 920 400 0 0 {name=l112 lab=vss}
C {asap7/nfet.sym} 1200 400 0 0 {name=Mgp0d model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1180 400 0 0 {name=l113 lab=trim_sign}
C {lab_pin.sym} 1220 370 0 0 {name=l114 lab=mp0}
C {lab_pin.sym} 1220 430 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l116 lab=vss}
C {asap7/nfet.sym} 1500 400 0 0 {name=Mhp0a model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1480 400 0 0 {name=l117 lab=gp0}
C {lab_pin.sym} 1520 370 0 0 {name=l118 lab=ap0}
C {lab_pin.sym} 1520 430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l120 lab=vss}
C {asap7/pfet.sym} 1800 400 0 0 {name=Mhp0b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 400 0 0 {name=l121 lab=gp0}
C {lab_pin.sym} 1820 430 0 0 {name=l122 lab=ap0}
C {lab_pin.sym} 1820 370 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l124 lab=vdd}
C {asap7/nfet.sym} 2100 400 0 0 {name=Mhp0c model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2080 400 0 0 {name=l125 lab=ap0}
C {lab_pin.sym} 2120 370 0 0 {name=l126 lab=vp0}
C {lab_pin.sym} 2120 430 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l128 lab=vss}
C {asap7/pfet.sym} 2400 400 0 0 {name=Mhp0d model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2380 400 0 0 {name=l129 lab=ap0}
C {lab_pin.sym} 2420 430 0 0 {name=l130 lab=vp0}
C {lab_pin.sym} 2420 370 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2420 400 0 0 {name=l132 lab=vdd}
C {asap7/nfet.sym} 2700 400 0 0 {name=Mvp0 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2680 400 0 0 {name=l133 lab=x1}
C {lab_pin.sym} 2720 370 0 0 {name=l134 lab=vp0}
C {lab_pin.sym} 2720 430 0 0 {name=l135 lab=vp0}
C {lab_pin.sym} 2720 400 0 0 {name=l136 lab=vss}
C {asap7/pfet.sym} 3000 400 0 0 {name=Mgn0a model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2980 400 0 0 {name=l137 lab=trim0}
C {lab_pin.sym} 3020 430 0 0 {name=l138 lab=gn0}
C {lab_pin.sym} 3020 370 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 3020 400 0 0 {name=l140 lab=vdd}
C {asap7/pfet.sym} 3300 400 0 0 {name=Mgn0b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3280 400 0 0 {name=l141 lab=sgnb}
C {lab_pin.sym} 3320 430 0 0 {name=l142 lab=gn0}
C {lab_pin.sym} 3320 370 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 3320 400 0 0 {name=l144 lab=vdd}
C {asap7/nfet.sym} 0 600 0 0 {name=Mgn0c model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 600 0 0 {name=l145 lab=trim0}
C {lab_pin.sym} 20 570 0 0 {name=l146 lab=gn0}
C {lab_pin.sym} 20 630 0 0 {name=l147 lab=mn0}
C {lab_pin.sym} 20 600 0 0 {name=l148 lab=vss}
C {asap7/nfet.sym} 300 600 0 0 {name=Mgn0d model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 280 600 0 0 {name=l149 lab=sgnb}
C {lab_pin.sym} 320 570 0 0 {name=l150 lab=mn0}
C {lab_pin.sym} 320 630 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l152 lab=vss}
C {asap7/nfet.sym} 600 600 0 0 {name=Mhn0a model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 600 0 0 {name=l153 lab=gn0}
C {lab_pin.sym} 620 570 0 0 {name=l154 lab=an0}
C {lab_pin.sym} 620 630 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l156 lab=vss}
C {asap7/pfet.sym} 900 600 0 0 {name=Mhn0b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 880 600 0 0 {name=l157 lab=gn0}
C {lab_pin.sym} 920 630 0 0 {name=l158 lab=an0}
C {lab_pin.sym} 920 570 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l160 lab=vdd}
C {asap7/nfet.sym} 1200 600 0 0 {name=Mhn0c model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1180 600 0 0 {name=l161 lab=an0}
C {lab_pin.sym} 1220 570 0 0 {name=l162 lab=vn0}
C {lab_pin.sym} 1220 630 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l164 lab=vss}
C {asap7/pfet.sym} 1500 600 0 0 {name=Mhn0d model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1480 600 0 0 {name=l165 lab=an0}
C {lab_pin.sym} 1520 630 0 0 {name=l166 lab=vn0}
C {lab_pin.sym} 1520 570 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1520 600 0 0 {name=l168 lab=vdd}
C {asap7/nfet.sym} 1800 600 0 0 {name=Mvn0 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1780 600 0 0 {name=l169 lab=x2}
C {lab_pin.sym} 1820 570 0 0 {name=l170 lab=vn0}
C {lab_pin.sym} 1820 630 0 0 {name=l171 lab=vn0}
C {lab_pin.sym} 1820 600 0 0 {name=l172 lab=vss}
C {asap7/pfet.sym} 2100 600 0 0 {name=Mgp1a model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2080 600 0 0 {name=l173 lab=trim1}
C {lab_pin.sym} 2120 630 0 0 {name=l174 lab=gp1}
C {lab_pin.sym} 2120 570 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 2120 600 0 0 {name=l176 lab=vdd}
C {asap7/pfet.sym} 2400 600 0 0 {name=Mgp1b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2380 600 0 0 {name=l177 lab=trim_sign}
C {lab_pin.sym} 2420 630 0 0 {name=l178 lab=gp1}
C {lab_pin.sym} 2420 570 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 2420 600 0 0 {name=l180 lab=vdd}
C {asap7/nfet.sym} 2700 600 0 0 {name=Mgp1c model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2680 600 0 0 {name=l181 lab=trim1}
C {lab_pin.sym} 2720 570 0 0 {name=l182 lab=gp1}
C {lab_pin.sym} 2720 630 0 0 {name=l183 lab=mp1}
C {lab_pin.sym} 2720 600 0 0 {name=l184 lab=vss}
C {asap7/nfet.sym} 3000 600 0 0 {name=Mgp1d model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2980 600 0 0 {name=l185 lab=trim_sign}
C {lab_pin.sym} 3020 570 0 0 {name=l186 lab=mp1}
C {lab_pin.sym} 3020 630 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 3020 600 0 0 {name=l188 lab=vss}
C {asap7/nfet.sym} 3300 600 0 0 {name=Mhp1a model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3280 600 0 0 {name=l189 lab=gp1}
C {lab_pin.sym} 3320 570 0 0 {name=l190 lab=ap1}
C {lab_pin.sym} 3320 630 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 3320 600 0 0 {name=l192 lab=vss}
C {asap7/pfet.sym} 0 800 0 0 {name=Mhp1b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 800 0 0 {name=l193 lab=gp1}
C {lab_pin.sym} 20 830 0 0 {name=l194 lab=ap1}
C {lab_pin.sym} 20 770 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l196 lab=vdd}
C {asap7/nfet.sym} 300 800 0 0 {name=Mhp1c model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 280 800 0 0 {name=l197 lab=ap1}
C {lab_pin.sym} 320 770 0 0 {name=l198 lab=vp1}
C {lab_pin.sym} 320 830 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l200 lab=vss}
C {asap7/pfet.sym} 600 800 0 0 {name=Mhp1d model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 800 0 0 {name=l201 lab=ap1}
C {lab_pin.sym} 620 830 0 0 {name=l202 lab=vp1}
C {lab_pin.sym} 620 770 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l204 lab=vdd}
C {asap7/nfet.sym} 900 800 0 0 {name=Mvp1 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 880 800 0 0 {name=l205 lab=x1}
C {lab_pin.sym} 920 770 0 0 {name=l206 lab=vp1}
C {lab_pin.sym} 920 830 0 0 {name=l207 lab=vp1}
C {lab_pin.sym} 920 800 0 0 {name=l208 lab=vss}
C {asap7/pfet.sym} 1200 800 0 0 {name=Mgn1a model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1180 800 0 0 {name=l209 lab=trim1}
C {lab_pin.sym} 1220 830 0 0 {name=l210 lab=gn1}
C {lab_pin.sym} 1220 770 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l212 lab=vdd}
C {asap7/pfet.sym} 1500 800 0 0 {name=Mgn1b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1480 800 0 0 {name=l213 lab=sgnb}
C {lab_pin.sym} 1520 830 0 0 {name=l214 lab=gn1}
C {lab_pin.sym} 1520 770 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1520 800 0 0 {name=l216 lab=vdd}
C {asap7/nfet.sym} 1800 800 0 0 {name=Mgn1c model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 800 0 0 {name=l217 lab=trim1}
C {lab_pin.sym} 1820 770 0 0 {name=l218 lab=gn1}
C {lab_pin.sym} 1820 830 0 0 {name=l219 lab=mn1}
C {lab_pin.sym} 1820 800 0 0 {name=l220 lab=vss}
C {asap7/nfet.sym} 2100 800 0 0 {name=Mgn1d model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2080 800 0 0 {name=l221 lab=sgnb}
C {lab_pin.sym} 2120 770 0 0 {name=l222 lab=mn1}
C {lab_pin.sym} 2120 830 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2120 800 0 0 {name=l224 lab=vss}
C {asap7/nfet.sym} 2400 800 0 0 {name=Mhn1a model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2380 800 0 0 {name=l225 lab=gn1}
C {lab_pin.sym} 2420 770 0 0 {name=l226 lab=an1}
C {lab_pin.sym} 2420 830 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 2420 800 0 0 {name=l228 lab=vss}
C {asap7/pfet.sym} 2700 800 0 0 {name=Mhn1b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2680 800 0 0 {name=l229 lab=gn1}
C {lab_pin.sym} 2720 830 0 0 {name=l230 lab=an1}
C {lab_pin.sym} 2720 770 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 2720 800 0 0 {name=l232 lab=vdd}
C {asap7/nfet.sym} 3000 800 0 0 {name=Mhn1c model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2980 800 0 0 {name=l233 lab=an1}
C {lab_pin.sym} 3020 770 0 0 {name=l234 lab=vn1}
C {lab_pin.sym} 3020 830 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 3020 800 0 0 {name=l236 lab=vss}
C {asap7/pfet.sym} 3300 800 0 0 {name=Mhn1d model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3280 800 0 0 {name=l237 lab=an1}
C {lab_pin.sym} 3320 830 0 0 {name=l238 lab=vn1}
C {lab_pin.sym} 3320 770 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 3320 800 0 0 {name=l240 lab=vdd}
C {asap7/nfet.sym} 0 1000 0 0 {name=Mvn1 model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} -20 1000 0 0 {name=l241 lab=x2}
C {lab_pin.sym} 20 970 0 0 {name=l242 lab=vn1}
C {lab_pin.sym} 20 1030 0 0 {name=l243 lab=vn1}
C {lab_pin.sym} 20 1000 0 0 {name=l244 lab=vss}
C {asap7/pfet.sym} 300 1000 0 0 {name=Mgp2a model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 280 1000 0 0 {name=l245 lab=trim2}
C {lab_pin.sym} 320 1030 0 0 {name=l246 lab=gp2}
C {lab_pin.sym} 320 970 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l248 lab=vdd}
C {asap7/pfet.sym} 600 1000 0 0 {name=Mgp2b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 1000 0 0 {name=l249 lab=trim_sign}
C {lab_pin.sym} 620 1030 0 0 {name=l250 lab=gp2}
C {lab_pin.sym} 620 970 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l252 lab=vdd}
C {asap7/nfet.sym} 900 1000 0 0 {name=Mgp2c model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 880 1000 0 0 {name=l253 lab=trim2}
C {lab_pin.sym} 920 970 0 0 {name=l254 lab=gp2}
C {lab_pin.sym} 920 1030 0 0 {name=l255 lab=mp2}
C {lab_pin.sym} 920 1000 0 0 {name=l256 lab=vss}
C {asap7/nfet.sym} 1200 1000 0 0 {name=Mgp2d model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1180 1000 0 0 {name=l257 lab=trim_sign}
C {lab_pin.sym} 1220 970 0 0 {name=l258 lab=mp2}
C {lab_pin.sym} 1220 1030 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l260 lab=vss}
C {asap7/nfet.sym} 1500 1000 0 0 {name=Mhp2a model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1480 1000 0 0 {name=l261 lab=gp2}
C {lab_pin.sym} 1520 970 0 0 {name=l262 lab=ap2}
C {lab_pin.sym} 1520 1030 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l264 lab=vss}
C {asap7/pfet.sym} 1800 1000 0 0 {name=Mhp2b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 1000 0 0 {name=l265 lab=gp2}
C {lab_pin.sym} 1820 1030 0 0 {name=l266 lab=ap2}
C {lab_pin.sym} 1820 970 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1820 1000 0 0 {name=l268 lab=vdd}
C {asap7/nfet.sym} 2100 1000 0 0 {name=Mhp2c model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2080 1000 0 0 {name=l269 lab=ap2}
C {lab_pin.sym} 2120 970 0 0 {name=l270 lab=vp2}
C {lab_pin.sym} 2120 1030 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 2120 1000 0 0 {name=l272 lab=vss}
C {asap7/pfet.sym} 2400 1000 0 0 {name=Mhp2d model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 2380 1000 0 0 {name=l273 lab=ap2}
C {lab_pin.sym} 2420 1030 0 0 {name=l274 lab=vp2}
C {lab_pin.sym} 2420 970 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 2420 1000 0 0 {name=l276 lab=vdd}
C {asap7/nfet.sym} 2700 1000 0 0 {name=Mvp2 model=nmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 2680 1000 0 0 {name=l277 lab=x1}
C {lab_pin.sym} 2720 970 0 0 {name=l278 lab=vp2}
C {lab_pin.sym} 2720 1030 0 0 {name=l279 lab=vp2}
C {lab_pin.sym} 2720 1000 0 0 {name=l280 lab=vss}
C {asap7/pfet.sym} 3000 1000 0 0 {name=Mgn2a model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2980 1000 0 0 {name=l281 lab=trim2}
C {lab_pin.sym} 3020 1030 0 0 {name=l282 lab=gn2}
C {lab_pin.sym} 3020 970 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 3020 1000 0 0 {name=l284 lab=vdd}
C {asap7/pfet.sym} 3300 1000 0 0 {name=Mgn2b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3280 1000 0 0 {name=l285 lab=sgnb}
C {lab_pin.sym} 3320 1030 0 0 {name=l286 lab=gn2}
C {lab_pin.sym} 3320 970 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 3320 1000 0 0 {name=l288 lab=vdd}
C {asap7/nfet.sym} 0 1200 0 0 {name=Mgn2c model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 1200 0 0 {name=l289 lab=trim2}
C {lab_pin.sym} 20 1170 0 0 {name=l290 lab=gn2}
C {lab_pin.sym} 20 1230 0 0 {name=l291 lab=mn2}
C {lab_pin.sym} 20 1200 0 0 {name=l292 lab=vss}
C {asap7/nfet.sym} 300 1200 0 0 {name=Mgn2d model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 280 1200 0 0 {name=l293 lab=sgnb}
C {lab_pin.sym} 320 1170 0 0 {name=l294 lab=mn2}
C {lab_pin.sym} 320 1230 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l296 lab=vss}
C {asap7/nfet.sym} 600 1200 0 0 {name=Mhn2a model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 1200 0 0 {name=l297 lab=gn2}
C {lab_pin.sym} 620 1170 0 0 {name=l298 lab=an2}
C {lab_pin.sym} 620 1230 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l300 lab=vss}
C {asap7/pfet.sym} 900 1200 0 0 {name=Mhn2b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 880 1200 0 0 {name=l301 lab=gn2}
C {lab_pin.sym} 920 1230 0 0 {name=l302 lab=an2}
C {lab_pin.sym} 920 1170 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 920 1200 0 0 {name=l304 lab=vdd}
C {asap7/nfet.sym} 1200 1200 0 0 {name=Mhn2c model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1180 1200 0 0 {name=l305 lab=an2}
C {lab_pin.sym} 1220 1170 0 0 {name=l306 lab=vn2}
C {lab_pin.sym} 1220 1230 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l308 lab=vss}
C {asap7/pfet.sym} 1500 1200 0 0 {name=Mhn2d model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 1480 1200 0 0 {name=l309 lab=an2}
C {lab_pin.sym} 1520 1230 0 0 {name=l310 lab=vn2}
C {lab_pin.sym} 1520 1170 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 1520 1200 0 0 {name=l312 lab=vdd}
C {asap7/nfet.sym} 1800 1200 0 0 {name=Mvn2 model=nmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1780 1200 0 0 {name=l313 lab=x2}
C {lab_pin.sym} 1820 1170 0 0 {name=l314 lab=vn2}
C {lab_pin.sym} 1820 1230 0 0 {name=l315 lab=vn2}
C {lab_pin.sym} 1820 1200 0 0 {name=l316 lab=vss}
C {asap7/pfet.sym} 2100 1200 0 0 {name=Mgp3a model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2080 1200 0 0 {name=l317 lab=trim3}
C {lab_pin.sym} 2120 1230 0 0 {name=l318 lab=gp3}
C {lab_pin.sym} 2120 1170 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 2120 1200 0 0 {name=l320 lab=vdd}
C {asap7/pfet.sym} 2400 1200 0 0 {name=Mgp3b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2380 1200 0 0 {name=l321 lab=trim_sign}
C {lab_pin.sym} 2420 1230 0 0 {name=l322 lab=gp3}
C {lab_pin.sym} 2420 1170 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 2420 1200 0 0 {name=l324 lab=vdd}
C {asap7/nfet.sym} 2700 1200 0 0 {name=Mgp3c model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2680 1200 0 0 {name=l325 lab=trim3}
C {lab_pin.sym} 2720 1170 0 0 {name=l326 lab=gp3}
C {lab_pin.sym} 2720 1230 0 0 {name=l327 lab=mp3}
C {lab_pin.sym} 2720 1200 0 0 {name=l328 lab=vss}
C {asap7/nfet.sym} 3000 1200 0 0 {name=Mgp3d model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2980 1200 0 0 {name=l329 lab=trim_sign}
C {lab_pin.sym} 3020 1170 0 0 {name=l330 lab=mp3}
C {lab_pin.sym} 3020 1230 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 3020 1200 0 0 {name=l332 lab=vss}
C {asap7/nfet.sym} 3300 1200 0 0 {name=Mhp3a model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3280 1200 0 0 {name=l333 lab=gp3}
C {lab_pin.sym} 3320 1170 0 0 {name=l334 lab=ap3}
C {lab_pin.sym} 3320 1230 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 3320 1200 0 0 {name=l336 lab=vss}
C {asap7/pfet.sym} 0 1400 0 0 {name=Mhp3b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 1400 0 0 {name=l337 lab=gp3}
C {lab_pin.sym} 20 1430 0 0 {name=l338 lab=ap3}
C {lab_pin.sym} 20 1370 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l340 lab=vdd}
C {asap7/nfet.sym} 300 1400 0 0 {name=Mhp3c model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 280 1400 0 0 {name=l341 lab=ap3}
C {lab_pin.sym} 320 1370 0 0 {name=l342 lab=vp3}
C {lab_pin.sym} 320 1430 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l344 lab=vss}
C {asap7/pfet.sym} 600 1400 0 0 {name=Mhp3d model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 580 1400 0 0 {name=l345 lab=ap3}
C {lab_pin.sym} 620 1430 0 0 {name=l346 lab=vp3}
C {lab_pin.sym} 620 1370 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 620 1400 0 0 {name=l348 lab=vdd}
C {asap7/nfet.sym} 900 1400 0 0 {name=Mvp3 model=nmos_rvt l=20n nfin=16 m=1}
C {lab_pin.sym} 880 1400 0 0 {name=l349 lab=x1}
C {lab_pin.sym} 920 1370 0 0 {name=l350 lab=vp3}
C {lab_pin.sym} 920 1430 0 0 {name=l351 lab=vp3}
C {lab_pin.sym} 920 1400 0 0 {name=l352 lab=vss}
C {asap7/pfet.sym} 1200 1400 0 0 {name=Mgn3a model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1180 1400 0 0 {name=l353 lab=trim3}
C {lab_pin.sym} 1220 1430 0 0 {name=l354 lab=gn3}
C {lab_pin.sym} 1220 1370 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 1220 1400 0 0 {name=l356 lab=vdd}
C {asap7/pfet.sym} 1500 1400 0 0 {name=Mgn3b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1480 1400 0 0 {name=l357 lab=sgnb}
C {lab_pin.sym} 1520 1430 0 0 {name=l358 lab=gn3}
C {lab_pin.sym} 1520 1370 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} 1520 1400 0 0 {name=l360 lab=vdd}
C {asap7/nfet.sym} 1800 1400 0 0 {name=Mgn3c model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 1400 0 0 {name=l361 lab=trim3}
C {lab_pin.sym} 1820 1370 0 0 {name=l362 lab=gn3}
C {lab_pin.sym} 1820 1430 0 0 {name=l363 lab=mn3}
C {lab_pin.sym} 1820 1400 0 0 {name=l364 lab=vss}
C {asap7/nfet.sym} 2100 1400 0 0 {name=Mgn3d model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2080 1400 0 0 {name=l365 lab=sgnb}
C {lab_pin.sym} 2120 1370 0 0 {name=l366 lab=mn3}
C {lab_pin.sym} 2120 1430 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 2120 1400 0 0 {name=l368 lab=vss}
C {asap7/nfet.sym} 2400 1400 0 0 {name=Mhn3a model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2380 1400 0 0 {name=l369 lab=gn3}
C {lab_pin.sym} 2420 1370 0 0 {name=l370 lab=an3}
C {lab_pin.sym} 2420 1430 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 2420 1400 0 0 {name=l372 lab=vss}
C {asap7/pfet.sym} 2700 1400 0 0 {name=Mhn3b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2680 1400 0 0 {name=l373 lab=gn3}
C {lab_pin.sym} 2720 1430 0 0 {name=l374 lab=an3}
C {lab_pin.sym} 2720 1370 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} 2720 1400 0 0 {name=l376 lab=vdd}
C {asap7/nfet.sym} 3000 1400 0 0 {name=Mhn3c model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2980 1400 0 0 {name=l377 lab=an3}
C {lab_pin.sym} 3020 1370 0 0 {name=l378 lab=vn3}
C {lab_pin.sym} 3020 1430 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 3020 1400 0 0 {name=l380 lab=vss}
C {asap7/pfet.sym} 3300 1400 0 0 {name=Mhn3d model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3280 1400 0 0 {name=l381 lab=an3}
C {lab_pin.sym} 3320 1430 0 0 {name=l382 lab=vn3}
C {lab_pin.sym} 3320 1370 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} 3320 1400 0 0 {name=l384 lab=vdd}
C {asap7/nfet.sym} 0 1600 0 0 {name=Mvn3 model=nmos_rvt l=20n nfin=16 m=1}
C {lab_pin.sym} -20 1600 0 0 {name=l385 lab=x2}
C {lab_pin.sym} 20 1570 0 0 {name=l386 lab=vn3}
C {lab_pin.sym} 20 1630 0 0 {name=l387 lab=vn3}
C {lab_pin.sym} 20 1600 0 0 {name=l388 lab=vss}
C {asap7/pfet.sym} 300 1600 0 0 {name=Mgp4a model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 280 1600 0 0 {name=l389 lab=trim4}
C {lab_pin.sym} 320 1630 0 0 {name=l390 lab=gp4}
C {lab_pin.sym} 320 1570 0 0 {name=l391 lab=vdd}
C {lab_pin.sym} 320 1600 0 0 {name=l392 lab=vdd}
C {asap7/pfet.sym} 600 1600 0 0 {name=Mgp4b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 1600 0 0 {name=l393 lab=trim_sign}
C {lab_pin.sym} 620 1630 0 0 {name=l394 lab=gp4}
C {lab_pin.sym} 620 1570 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 620 1600 0 0 {name=l396 lab=vdd}
C {asap7/nfet.sym} 900 1600 0 0 {name=Mgp4c model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 880 1600 0 0 {name=l397 lab=trim4}
C {lab_pin.sym} 920 1570 0 0 {name=l398 lab=gp4}
C {lab_pin.sym} 920 1630 0 0 {name=l399 lab=mp4}
C {lab_pin.sym} 920 1600 0 0 {name=l400 lab=vss}
C {asap7/nfet.sym} 1200 1600 0 0 {name=Mgp4d model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1180 1600 0 0 {name=l401 lab=trim_sign}
C {lab_pin.sym} 1220 1570 0 0 {name=l402 lab=mp4}
C {lab_pin.sym} 1220 1630 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l404 lab=vss}
C {asap7/nfet.sym} 1500 1600 0 0 {name=Mhp4a model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1480 1600 0 0 {name=l405 lab=gp4}
C {lab_pin.sym} 1520 1570 0 0 {name=l406 lab=ap4}
C {lab_pin.sym} 1520 1630 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l408 lab=vss}
C {asap7/pfet.sym} 1800 1600 0 0 {name=Mhp4b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 1600 0 0 {name=l409 lab=gp4}
C {lab_pin.sym} 1820 1630 0 0 {name=l410 lab=ap4}
C {lab_pin.sym} 1820 1570 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 1820 1600 0 0 {name=l412 lab=vdd}
C {asap7/nfet.sym} 2100 1600 0 0 {name=Mhp4c model=nmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 2080 1600 0 0 {name=l413 lab=ap4}
C {lab_pin.sym} 2120 1570 0 0 {name=l414 lab=vp4}
C {lab_pin.sym} 2120 1630 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 2120 1600 0 0 {name=l416 lab=vss}
C {asap7/pfet.sym} 2400 1600 0 0 {name=Mhp4d model=pmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 2380 1600 0 0 {name=l417 lab=ap4}
C {lab_pin.sym} 2420 1630 0 0 {name=l418 lab=vp4}
C {lab_pin.sym} 2420 1570 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 2420 1600 0 0 {name=l420 lab=vdd}
C {asap7/nfet.sym} 2700 1600 0 0 {name=Mvp4 model=nmos_rvt l=20n nfin=32 m=1}
C {lab_pin.sym} 2680 1600 0 0 {name=l421 lab=x1}
C {lab_pin.sym} 2720 1570 0 0 {name=l422 lab=vp4}
C {lab_pin.sym} 2720 1630 0 0 {name=l423 lab=vp4}
C {lab_pin.sym} 2720 1600 0 0 {name=l424 lab=vss}
C {asap7/pfet.sym} 3000 1600 0 0 {name=Mgn4a model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2980 1600 0 0 {name=l425 lab=trim4}
C {lab_pin.sym} 3020 1630 0 0 {name=l426 lab=gn4}
C {lab_pin.sym} 3020 1570 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 3020 1600 0 0 {name=l428 lab=vdd}
C {asap7/pfet.sym} 3300 1600 0 0 {name=Mgn4b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3280 1600 0 0 {name=l429 lab=sgnb}
C {lab_pin.sym} 3320 1630 0 0 {name=l430 lab=gn4}
C {lab_pin.sym} 3320 1570 0 0 {name=l431 lab=vdd}
C {lab_pin.sym} 3320 1600 0 0 {name=l432 lab=vdd}
C {asap7/nfet.sym} 0 1800 0 0 {name=Mgn4c model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 1800 0 0 {name=l433 lab=trim4}
C {lab_pin.sym} 20 1770 0 0 {name=l434 lab=gn4}
C {lab_pin.sym} 20 1830 0 0 {name=l435 lab=mn4}
C {lab_pin.sym} 20 1800 0 0 {name=l436 lab=vss}
C {asap7/nfet.sym} 300 1800 0 0 {name=Mgn4d model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 280 1800 0 0 {name=l437 lab=sgnb}
C {lab_pin.sym} 320 1770 0 0 {name=l438 lab=mn4}
C {lab_pin.sym} 320 1830 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 320 1800 0 0 {name=l440 lab=vss}
C {asap7/nfet.sym} 600 1800 0 0 {name=Mhn4a model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 1800 0 0 {name=l441 lab=gn4}
C {lab_pin.sym} 620 1770 0 0 {name=l442 lab=an4}
C {lab_pin.sym} 620 1830 0 0 {name=l443 lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=l444 lab=vss}
C {asap7/pfet.sym} 900 1800 0 0 {name=Mhn4b model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 880 1800 0 0 {name=l445 lab=gn4}
C {lab_pin.sym} 920 1830 0 0 {name=l446 lab=an4}
C {lab_pin.sym} 920 1770 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 920 1800 0 0 {name=l448 lab=vdd}
C {asap7/nfet.sym} 1200 1800 0 0 {name=Mhn4c model=nmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1180 1800 0 0 {name=l449 lab=an4}
C {lab_pin.sym} 1220 1770 0 0 {name=l450 lab=vn4}
C {lab_pin.sym} 1220 1830 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l452 lab=vss}
C {asap7/pfet.sym} 1500 1800 0 0 {name=Mhn4d model=pmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1480 1800 0 0 {name=l453 lab=an4}
C {lab_pin.sym} 1520 1830 0 0 {name=l454 lab=vn4}
C {lab_pin.sym} 1520 1770 0 0 {name=l455 lab=vdd}
C {lab_pin.sym} 1520 1800 0 0 {name=l456 lab=vdd}
C {asap7/nfet.sym} 1800 1800 0 0 {name=Mvn4 model=nmos_rvt l=20n nfin=32 m=1}
C {lab_pin.sym} 1780 1800 0 0 {name=l457 lab=x2}
C {lab_pin.sym} 1820 1770 0 0 {name=l458 lab=vn4}
C {lab_pin.sym} 1820 1830 0 0 {name=l459 lab=vn4}
C {lab_pin.sym} 1820 1800 0 0 {name=l460 lab=vss}
C {asap7/cap.sym} 2100 1800 0 0 {name=Cw0 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2100 1770 0 0 {name=l461 lab=tail}
C {lab_pin.sym} 2100 1830 0 0 {name=l462 lab=vss}
C {asap7/cap.sym} 2400 1800 0 0 {name=Cw1 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2400 1770 0 0 {name=l463 lab=x1}
C {lab_pin.sym} 2400 1830 0 0 {name=l464 lab=vss}
C {asap7/cap.sym} 2700 1800 0 0 {name=Cw2 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2700 1770 0 0 {name=l465 lab=x2}
C {lab_pin.sym} 2700 1830 0 0 {name=l466 lab=vss}
C {asap7/cap.sym} 3000 1800 0 0 {name=Cw3 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 3000 1770 0 0 {name=l467 lab=o1}
C {lab_pin.sym} 3000 1830 0 0 {name=l468 lab=vss}
C {asap7/cap.sym} 3300 1800 0 0 {name=Cw4 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 3300 1770 0 0 {name=l469 lab=o2}
C {lab_pin.sym} 3300 1830 0 0 {name=l470 lab=vss}
C {asap7/cap.sym} 0 2000 0 0 {name=Cw5 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 1970 0 0 {name=l471 lab=s1}
C {lab_pin.sym} 0 2030 0 0 {name=l472 lab=vss}
C {asap7/cap.sym} 300 2000 0 0 {name=Cw6 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 300 1970 0 0 {name=l473 lab=s2}
C {lab_pin.sym} 300 2030 0 0 {name=l474 lab=vss}
C {asap7/cap.sym} 600 2000 0 0 {name=Cw7 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 1970 0 0 {name=l475 lab=mq}
C {lab_pin.sym} 600 2030 0 0 {name=l476 lab=vss}
C {asap7/cap.sym} 900 2000 0 0 {name=Cw8 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 900 1970 0 0 {name=l477 lab=mqb}
C {lab_pin.sym} 900 2030 0 0 {name=l478 lab=vss}
C {asap7/cap.sym} 1200 2000 0 0 {name=Cw9 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1200 1970 0 0 {name=l479 lab=q}
C {lab_pin.sym} 1200 2030 0 0 {name=l480 lab=vss}
C {asap7/cap.sym} 1500 2000 0 0 {name=Cw10 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1500 1970 0 0 {name=l481 lab=qb}
C {lab_pin.sym} 1500 2030 0 0 {name=l482 lab=vss}
C {asap7/cap.sym} 1800 2000 0 0 {name=Cw11 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1800 1970 0 0 {name=l483 lab=sgnb}
C {lab_pin.sym} 1800 2030 0 0 {name=l484 lab=vss}
C {asap7/cap.sym} 2100 2000 0 0 {name=Cw12 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2100 1970 0 0 {name=l485 lab=gp0}
C {lab_pin.sym} 2100 2030 0 0 {name=l486 lab=vss}
C {asap7/cap.sym} 2400 2000 0 0 {name=Cw13 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2400 1970 0 0 {name=l487 lab=mp0}
C {lab_pin.sym} 2400 2030 0 0 {name=l488 lab=vss}
C {asap7/cap.sym} 2700 2000 0 0 {name=Cw14 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2700 1970 0 0 {name=l489 lab=ap0}
C {lab_pin.sym} 2700 2030 0 0 {name=l490 lab=vss}
C {asap7/cap.sym} 3000 2000 0 0 {name=Cw15 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 3000 1970 0 0 {name=l491 lab=vp0}
C {lab_pin.sym} 3000 2030 0 0 {name=l492 lab=vss}
C {asap7/cap.sym} 3300 2000 0 0 {name=Cw16 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 3300 1970 0 0 {name=l493 lab=gn0}
C {lab_pin.sym} 3300 2030 0 0 {name=l494 lab=vss}
C {asap7/cap.sym} 0 2200 0 0 {name=Cw17 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 2170 0 0 {name=l495 lab=mn0}
C {lab_pin.sym} 0 2230 0 0 {name=l496 lab=vss}
C {asap7/cap.sym} 300 2200 0 0 {name=Cw18 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 300 2170 0 0 {name=l497 lab=an0}
C {lab_pin.sym} 300 2230 0 0 {name=l498 lab=vss}
C {asap7/cap.sym} 600 2200 0 0 {name=Cw19 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 2170 0 0 {name=l499 lab=vn0}
C {lab_pin.sym} 600 2230 0 0 {name=l500 lab=vss}
C {asap7/cap.sym} 900 2200 0 0 {name=Cw20 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 900 2170 0 0 {name=l501 lab=gp1}
C {lab_pin.sym} 900 2230 0 0 {name=l502 lab=vss}
C {asap7/cap.sym} 1200 2200 0 0 {name=Cw21 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1200 2170 0 0 {name=l503 lab=mp1}
C {lab_pin.sym} 1200 2230 0 0 {name=l504 lab=vss}
C {asap7/cap.sym} 1500 2200 0 0 {name=Cw22 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1500 2170 0 0 {name=l505 lab=ap1}
C {lab_pin.sym} 1500 2230 0 0 {name=l506 lab=vss}
C {asap7/cap.sym} 1800 2200 0 0 {name=Cw23 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1800 2170 0 0 {name=l507 lab=vp1}
C {lab_pin.sym} 1800 2230 0 0 {name=l508 lab=vss}
C {asap7/cap.sym} 2100 2200 0 0 {name=Cw24 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2100 2170 0 0 {name=l509 lab=gn1}
C {lab_pin.sym} 2100 2230 0 0 {name=l510 lab=vss}
C {asap7/cap.sym} 2400 2200 0 0 {name=Cw25 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2400 2170 0 0 {name=l511 lab=mn1}
C {lab_pin.sym} 2400 2230 0 0 {name=l512 lab=vss}
C {asap7/cap.sym} 2700 2200 0 0 {name=Cw26 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2700 2170 0 0 {name=l513 lab=an1}
C {lab_pin.sym} 2700 2230 0 0 {name=l514 lab=vss}
C {asap7/cap.sym} 3000 2200 0 0 {name=Cw27 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 3000 2170 0 0 {name=l515 lab=vn1}
C {lab_pin.sym} 3000 2230 0 0 {name=l516 lab=vss}
C {asap7/cap.sym} 3300 2200 0 0 {name=Cw28 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 3300 2170 0 0 {name=l517 lab=gp2}
C {lab_pin.sym} 3300 2230 0 0 {name=l518 lab=vss}
C {asap7/cap.sym} 0 2400 0 0 {name=Cw29 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 2370 0 0 {name=l519 lab=mp2}
C {lab_pin.sym} 0 2430 0 0 {name=l520 lab=vss}
C {asap7/cap.sym} 300 2400 0 0 {name=Cw30 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 300 2370 0 0 {name=l521 lab=ap2}
C {lab_pin.sym} 300 2430 0 0 {name=l522 lab=vss}
C {asap7/cap.sym} 600 2400 0 0 {name=Cw31 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 2370 0 0 {name=l523 lab=vp2}
C {lab_pin.sym} 600 2430 0 0 {name=l524 lab=vss}
C {asap7/cap.sym} 900 2400 0 0 {name=Cw32 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 900 2370 0 0 {name=l525 lab=gn2}
C {lab_pin.sym} 900 2430 0 0 {name=l526 lab=vss}
C {asap7/cap.sym} 1200 2400 0 0 {name=Cw33 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1200 2370 0 0 {name=l527 lab=mn2}
C {lab_pin.sym} 1200 2430 0 0 {name=l528 lab=vss}
C {asap7/cap.sym} 1500 2400 0 0 {name=Cw34 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1500 2370 0 0 {name=l529 lab=an2}
C {lab_pin.sym} 1500 2430 0 0 {name=l530 lab=vss}
C {asap7/cap.sym} 1800 2400 0 0 {name=Cw35 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1800 2370 0 0 {name=l531 lab=vn2}
C {lab_pin.sym} 1800 2430 0 0 {name=l532 lab=vss}
C {asap7/cap.sym} 2100 2400 0 0 {name=Cw36 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2100 2370 0 0 {name=l533 lab=gp3}
C {lab_pin.sym} 2100 2430 0 0 {name=l534 lab=vss}
C {asap7/cap.sym} 2400 2400 0 0 {name=Cw37 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2400 2370 0 0 {name=l535 lab=mp3}
C {lab_pin.sym} 2400 2430 0 0 {name=l536 lab=vss}
C {asap7/cap.sym} 2700 2400 0 0 {name=Cw38 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2700 2370 0 0 {name=l537 lab=ap3}
C {lab_pin.sym} 2700 2430 0 0 {name=l538 lab=vss}
C {asap7/cap.sym} 3000 2400 0 0 {name=Cw39 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 3000 2370 0 0 {name=l539 lab=vp3}
C {lab_pin.sym} 3000 2430 0 0 {name=l540 lab=vss}
C {asap7/cap.sym} 3300 2400 0 0 {name=Cw40 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 3300 2370 0 0 {name=l541 lab=gn3}
C {lab_pin.sym} 3300 2430 0 0 {name=l542 lab=vss}
C {asap7/cap.sym} 0 2600 0 0 {name=Cw41 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 2570 0 0 {name=l543 lab=mn3}
C {lab_pin.sym} 0 2630 0 0 {name=l544 lab=vss}
C {asap7/cap.sym} 300 2600 0 0 {name=Cw42 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 300 2570 0 0 {name=l545 lab=an3}
C {lab_pin.sym} 300 2630 0 0 {name=l546 lab=vss}
C {asap7/cap.sym} 600 2600 0 0 {name=Cw43 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 2570 0 0 {name=l547 lab=vn3}
C {lab_pin.sym} 600 2630 0 0 {name=l548 lab=vss}
C {asap7/cap.sym} 900 2600 0 0 {name=Cw44 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 900 2570 0 0 {name=l549 lab=gp4}
C {lab_pin.sym} 900 2630 0 0 {name=l550 lab=vss}
C {asap7/cap.sym} 1200 2600 0 0 {name=Cw45 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1200 2570 0 0 {name=l551 lab=mp4}
C {lab_pin.sym} 1200 2630 0 0 {name=l552 lab=vss}
C {asap7/cap.sym} 1500 2600 0 0 {name=Cw46 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1500 2570 0 0 {name=l553 lab=ap4}
C {lab_pin.sym} 1500 2630 0 0 {name=l554 lab=vss}
C {asap7/cap.sym} 1800 2600 0 0 {name=Cw47 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1800 2570 0 0 {name=l555 lab=vp4}
C {lab_pin.sym} 1800 2630 0 0 {name=l556 lab=vss}
C {asap7/cap.sym} 2100 2600 0 0 {name=Cw48 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2100 2570 0 0 {name=l557 lab=gn4}
C {lab_pin.sym} 2100 2630 0 0 {name=l558 lab=vss}
C {asap7/cap.sym} 2400 2600 0 0 {name=Cw49 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2400 2570 0 0 {name=l559 lab=mn4}
C {lab_pin.sym} 2400 2630 0 0 {name=l560 lab=vss}
C {asap7/cap.sym} 2700 2600 0 0 {name=Cw50 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2700 2570 0 0 {name=l561 lab=an4}
C {lab_pin.sym} 2700 2630 0 0 {name=l562 lab=vss}
C {asap7/cap.sym} 3000 2600 0 0 {name=Cw51 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 3000 2570 0 0 {name=l563 lab=vn4}
C {lab_pin.sym} 3000 2630 0 0 {name=l564 lab=vss}
C {asap7/nfet.sym} 0 3000 0 0 {name=Mc1 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 3000 0 0 {name=l601 lab=s1}
C {lab_pin.sym} 20 2970 0 0 {name=l602 lab=t1}
C {lab_pin.sym} 20 3030 0 0 {name=l603 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l604 lab=vss}
C {asap7/pfet.sym} 300 3000 0 0 {name=Mc2 model=pmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 280 3000 0 0 {name=l605 lab=s1}
C {lab_pin.sym} 320 3030 0 0 {name=l606 lab=t1}
C {lab_pin.sym} 320 2970 0 0 {name=l607 lab=vdd}
C {lab_pin.sym} 320 3000 0 0 {name=l608 lab=vdd}
C {asap7/pfet.sym} 600 3000 0 0 {name=Mu1 model=pmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 580 3000 0 0 {name=l609 lab=t1}
C {lab_pin.sym} 620 3030 0 0 {name=l610 lab=q}
C {lab_pin.sym} 620 2970 0 0 {name=l611 lab=vdd}
C {lab_pin.sym} 620 3000 0 0 {name=l612 lab=vdd}
C {asap7/nfet.sym} 900 3000 0 0 {name=Mc3 model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 880 3000 0 0 {name=l613 lab=s2}
C {lab_pin.sym} 920 2970 0 0 {name=l614 lab=t2}
C {lab_pin.sym} 920 3030 0 0 {name=l615 lab=vss}
C {lab_pin.sym} 920 3000 0 0 {name=l616 lab=vss}
C {asap7/pfet.sym} 1200 3000 0 0 {name=Mc4 model=pmos_rvt l=20n nfin=3 m=1}
C {lab_pin.sym} 1180 3000 0 0 {name=l617 lab=s2}
C {lab_pin.sym} 1220 3030 0 0 {name=l618 lab=t2}
C {lab_pin.sym} 1220 2970 0 0 {name=l619 lab=vdd}
C {lab_pin.sym} 1220 3000 0 0 {name=l620 lab=vdd}
C {asap7/pfet.sym} 1500 3000 0 0 {name=Mu2 model=pmos_rvt l=20n nfin=8 m=1}
C {lab_pin.sym} 1480 3000 0 0 {name=l621 lab=t2}
C {lab_pin.sym} 1520 3030 0 0 {name=l622 lab=qb}
C {lab_pin.sym} 1520 2970 0 0 {name=l623 lab=vdd}
C {lab_pin.sym} 1520 3000 0 0 {name=l624 lab=vdd}
C {asap7/cap.sym} 0 3200 0 0 {name=Cw52 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 3170 0 0 {name=l625 lab=t1}
C {lab_pin.sym} 0 3230 0 0 {name=l626 lab=vss}
C {asap7/cap.sym} 300 3200 0 0 {name=Cw53 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 300 3170 0 0 {name=l627 lab=t2}
C {lab_pin.sym} 300 3230 0 0 {name=l628 lab=vss}
