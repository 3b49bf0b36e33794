v {xschem version=3.4.6 file_version=1.2}
G {}
K {template="dv_in1=0 dv_in2=0 dv_ln1=0 dv_ln2=0 dv_lp1=0 dv_lp2=0 dv_po1=0 dv_po2=0 dv_px1=0 dv_px2=0"}
V {}
S {}
E {}
T {sa_slicer: StrongARM latch, two buffer stages, driven set-reset output with a weak keeper, and a
binary offset trim made of switched fractions of the input pair.
Evaluate on ck high, precharge on ck low. q = 1 when inp > inn (plus the trim) at the rising edge of ck;
q and qb hold from the decision to the next one (a full clock period, NRZ for the rx demux latches).
Core: Mt tail (ck); M1/M2 NMOS input pair (inp, inn) to the integrating nodes x1/x2; M3/M4 NMOS and
M5/M6 PMOS cross-coupled pair on o1/o2; M7/M8 precharge o1/o2, M9/M10 precharge x1/x2 to vdd.
inp > inn discharges x1 first, o1 falls, q rises.
Sizes: Mt nfin=24 and M1/M2 nfin=10: NMOS pair for the 0.47..0.51 V POD input common mode; the tail
current against the x-node load (the pair's and the trim fingers' drains) sets the integration, and
with the latch (M3/M4 nfin=5, M5/M6 nfin=3) the decision. A larger tail or latch gained under 1 ps at ss
(o1 falls 30 ps after ck at ss for 10 mV); M7/M8 nfin=3 and M9/M10 nfin=2 restore o and x within the
60 ps low phase at ss.
Output: o1 -> Mb1 inverter -> s1 -> Mc1 inverter -> t1; o2 likewise to s2, t2. q is pulled up by Mqp
(gate t1) and down by Mqn (gate s2); qb up by Mqbp (gate t2) and down by Mqbn (gate s1). In precharge
s = 0 and t = vdd, so every driver is off and the keeper Mk1/Mk2 (two nfin=1 inverters, q <-> qb)
holds the state. The driver transistors see the held state (q, qb) on their drains: a driver gate tied
to o1/o2 loads the latch nodes by a capacitance that depends on the previous decision, so only the
buffers Mb (whose outputs s return to 0 every cycle) touch o1/o2. Mb: nfin=1 N / 4 P, a high trip point
so that s rises early while o falls; Mc: nfin=4 N / 1 P, t falls early; drivers nfin=6 P / 4 N against
the nfin=1 keeper and the two demux latch inputs on q.
Trim: five binary bits on each side, unit = one finger (nfin=1, l=20n) with its drain on x1 (side 1)
or x2 (side 2), in series with two NMOS switches (gate trim_j, then gate trim_sign for side 2 or its
inverse sgnb for side 1) down to the tail; bit j is that unit with m = 2^j. When a unit is off, two
nfin=1 PMOS (gate trim_j and gate trim_sign or sgnb) hold its finger source at vdd: the finger is then
firmly off and its source node does not move with the decisions. A finger source left floating (switch at
the tail, no clamp) charged and discharged with x from decision to decision and gave a decision memory
of more than 5 mV; switches on top of the finger (drain on x) could not recharge through the NMOS switch
and gave decisions that alternated near the threshold.
The trim adds input-pair width to one side, so its strength follows the input pair over process,
supply and temperature (the same device at the same bias), not a capacitance whose effect depends on
the integration trajectory. trim_sign = 1 enables side 2 (x2: threshold moves up, inp must exceed inn by
more); trim_sign = 0 enables side 1 (threshold moves down).
Side 2 fingers take their gate from inn. On side 1, a finger gated by inp makes the pair wider on the
moving input, and with inn fixed that moves the threshold less than the same width on side 2 (the
drain current grows faster than linearly with the gate voltage); a finger gated by inn adds the
current without the input's transconductance and moves it more. Side 1 mixes the two: bit 0 inp, bit 1
one of each, bits 2..4 three quarters inp and one quarter inn (m = 3/1, 6/2, 12/4); both signs then
reach the same range within the figures below.
Range from the size: a unit against the pair (nfin=10) is about the 1/31 step. Raw offset (scratch run,
8 fixed seeds numpy default_rng(1..8), delvtrand 12 mV sigma on M1..M10, code 0): sigma 24.9 mV at ss
(rms 23.9, worst 60.6), 24.1 mV at tt (worst 59.4); the input pair alone gives 17 mV (seed 3 puts 55 mV
on it), so +-3 sigma is about +-75 mV.
Measured (benches/sa_slicer_tb.sp, signoff sim signoff/bytepodslice.toml sa_slicer --corner tt):
trim +77.9 / -84.9 mV, clock to q 36.8 ps worst (10 mV, code +31), decision memory 0.75 mV, 7.1 fJ a
toggling decision, ck pin 1.56 fF. At ss the same bench voids its run (code +16 lies more than 7 mV
off the straight line); its log gives trim +92.0 / -104.7 mV, clock to q 52.0 ps worst (10 mV, code +31;
49.7 ps at code 0), decision memory 3.0 mV (a decision repeats more easily), 4.7 fJ.
Not met: even steps. Each bit's two inner nodes carry one wire load and the clamp diffusion whatever
its m, so small bits are weaker a unit and bit 4 stronger: the 15-16 step is 2.9 (tt) and 2.7 (ss)
times the mean step and the 30-31 step 0.3 times; monotonic at every measured code. Identical units
(clamps m = 2^j and one wire load on each unit's two inner nets) were tried and even out the bits, but
a unit is then weaker: signoff sim signoff/bytepodslice.toml sa_slicer --corner tt gave +56 / -58.5 mV
(code +31 at the bottom of its window, so the run is void) against the +-75 mV needed. A stronger unit
(switches or finger nfin=2) restores the range but the transfer compresses, because the trim only widens
one side of a pair that shares one tail: in a scratch threshold sweep at tt the 30-31 step is 0.16 (finger
and switches nfin=2), 0.32 (switches nfin=2) and 0.45 (nfin=1) of the 0-1 step, while steps within
0.5..1.5 of the mean need about 0.47 or more (for a logarithmic transfer).
Even steps with this range need a trim whose transfer is linear, not only identical units.
sgnb inverter nfin=4: it drives the side-1 switch gates (31 fins) and clamps.
Mismatch: instance parameters dv_* (volts) set delvtrand of the matched devices M1..M10 (bench use);
the slicer bench draws its own on a renamed copy (benches/mismatch.py lists the matched devices:
M1..M10 and the trim units of both sides). Over its 20 seeds (signoff sim signoff/bytepodslice.toml
slicer, docs/history.md, the slicer section, names the commit): raw sigma 20.3 mV at tt and 20.5 mV at ss, worst offset after
the logic trim search 3.8 mV at tt and 5.2 mV at ss. Polarity: a positive code moves the offset down.
Wire load on every internal net and on q, qb.} -400 -400 0 0 0.2 0.2 {}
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
C {asap7/nfet.sym} 0 800 0 0 {name=Mt model=nmos_rvt l=20n nfin=24 m=1}
C {lab_pin.sym} -20 800 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 20 770 0 0 {name=l2 lab=tail}
C {lab_pin.sym} 20 830 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l4 lab=vss}
C {asap7/nfet.sym} 300 800 0 0 {name=M1 model="nmos_rvt delvtrand=\{dv_in1\}" l=20n nfin=10 m=1}
C {lab_pin.sym} 280 800 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 320 770 0 0 {name=l6 lab=x1}
C {lab_pin.sym} 320 830 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 800 0 0 {name=l8 lab=vss}
C {asap7/nfet.sym} 600 800 0 0 {name=M2 model="nmos_rvt delvtrand=\{dv_in2\}" l=20n nfin=10 m=1}
C {lab_pin.sym} 580 800 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 620 770 0 0 {name=l10 lab=x2}
C {lab_pin.sym} 620 830 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 620 800 0 0 {name=l12 lab=vss}
C {asap7/nfet.sym} 900 800 0 0 {name=M3 model="nmos_rvt delvtrand=\{dv_ln1\}" l=20n nfin=5 m=1}
C {lab_pin.sym} 880 800 0 0 {name=l13 lab=o2}
C {lab_pin.sym} 920 770 0 0 {name=l14 lab=o1}
C {lab_pin.sym} 920 830 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 920 800 0 0 {name=l16 lab=vss}
C {asap7/nfet.sym} 1200 800 0 0 {name=M4 model="nmos_rvt delvtrand=\{dv_ln2\}" l=20n nfin=5 m=1}
C {lab_pin.sym} 1180 800 0 0 {name=l17 lab=o1}
C {lab_pin.sym} 1220 770 0 0 {name=l18 lab=o2}
C {lab_pin.sym} 1220 830 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 1220 800 0 0 {name=l20 lab=vss}
C {asap7/pfet.sym} 1500 800 0 0 {name=M5 model="pmos_rvt delvtrand=\{dv_lp1\}" l=20n nfin=3 m=1}
C {lab_pin.sym} 1480 800 0 0 {name=l21 lab=o2}
C {lab_pin.sym} 1520 830 0 0 {name=l22 lab=o1}
C {lab_pin.sym} 1520 770 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 800 0 0 {name=l24 lab=vdd}
C {asap7/pfet.sym} 1800 800 0 0 {name=M6 model="pmos_rvt delvtrand=\{dv_lp2\}" l=20n nfin=3 m=1}
C {lab_pin.sym} 1780 800 0 0 {name=l25 lab=o1}
C {lab_pin.sym} 1820 830 0 0 {name=l26 lab=o2}
C {lab_pin.sym} 1820 770 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 800 0 0 {name=l28 lab=vdd}
C {asap7/pfet.sym} 2100 800 0 0 {name=M7 model="pmos_rvt delvtrand=\{dv_po1\}" l=20n nfin=3 m=1}
C {lab_pin.sym} 2080 800 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 2120 830 0 0 {name=l30 lab=o1}
C {lab_pin.sym} 2120 770 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 800 0 0 {name=l32 lab=vdd}
C {asap7/pfet.sym} 2400 800 0 0 {name=M8 model="pmos_rvt delvtrand=\{dv_po2\}" l=20n nfin=3 m=1}
C {lab_pin.sym} 2380 800 0 0 {name=l33 lab=ck}
C {lab_pin.sym} 2420 830 0 0 {name=l34 lab=o2}
C {lab_pin.sym} 2420 770 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2420 800 0 0 {name=l36 lab=vdd}
C {asap7/pfet.sym} 2700 800 0 0 {name=M9 model="pmos_rvt delvtrand=\{dv_px1\}" l=20n nfin=2 m=1}
C {lab_pin.sym} 2680 800 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 2720 830 0 0 {name=l38 lab=x1}
C {lab_pin.sym} 2720 770 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2720 800 0 0 {name=l40 lab=vdd}
C {asap7/pfet.sym} 3000 800 0 0 {name=M10 model="pmos_rvt delvtrand=\{dv_px2\}" l=20n nfin=2 m=1}
C {lab_pin.sym} 2980 800 0 0 {name=l41 lab=ck}
C {lab_pin.sym} 3020 830 0 0 {name=l42 lab=x2}
C {lab_pin.sym} 3020 770 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 3020 800 0 0 {name=l44 lab=vdd}
C {asap7/nfet.sym} 3300 800 0 0 {name=Msgn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3280 800 0 0 {name=l45 lab=trim_sign}
C {lab_pin.sym} 3320 770 0 0 {name=l46 lab=sgnb}
C {lab_pin.sym} 3320 830 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 3320 800 0 0 {name=l48 lab=vss}
C {asap7/pfet.sym} 0 1000 0 0 {name=Msgp model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} -20 1000 0 0 {name=l49 lab=trim_sign}
C {lab_pin.sym} 20 1030 0 0 {name=l50 lab=sgnb}
C {lab_pin.sym} 20 970 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l52 lab=vdd}
C {asap7/nfet.sym} 300 1000 0 0 {name=Mf10 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 280 1000 0 0 {name=l53 lab=inp}
C {lab_pin.sym} 320 970 0 0 {name=l54 lab=x1}
C {lab_pin.sym} 320 1030 0 0 {name=l55 lab=a10}
C {lab_pin.sym} 320 1000 0 0 {name=l56 lab=vss}
C {asap7/nfet.sym} 600 1000 0 0 {name=Mw10 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 1000 0 0 {name=l57 lab=trim0}
C {lab_pin.sym} 620 970 0 0 {name=l58 lab=a10}
C {lab_pin.sym} 620 1030 0 0 {name=l59 lab=b10}
C {lab_pin.sym} 620 1000 0 0 {name=l60 lab=vss}
C {asap7/nfet.sym} 900 1000 0 0 {name=Ms10 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 880 1000 0 0 {name=l61 lab=sgnb}
C {lab_pin.sym} 920 970 0 0 {name=l62 lab=b10}
C {lab_pin.sym} 920 1030 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 920 1000 0 0 {name=l64 lab=vss}
C {asap7/pfet.sym} 1200 1000 0 0 {name=Mpw10 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1180 1000 0 0 {name=l65 lab=trim0}
C {lab_pin.sym} 1220 1030 0 0 {name=l66 lab=a10}
C {lab_pin.sym} 1220 970 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l68 lab=vdd}
C {asap7/pfet.sym} 1500 1000 0 0 {name=Mps10 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1480 1000 0 0 {name=l69 lab=sgnb}
C {lab_pin.sym} 1520 1030 0 0 {name=l70 lab=a10}
C {lab_pin.sym} 1520 970 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1520 1000 0 0 {name=l72 lab=vdd}
C {asap7/nfet.sym} 1800 1000 0 0 {name=Mf11 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 1000 0 0 {name=l73 lab=inp}
C {lab_pin.sym} 1820 970 0 0 {name=l74 lab=x1}
C {lab_pin.sym} 1820 1030 0 0 {name=l75 lab=a11}
C {lab_pin.sym} 1820 1000 0 0 {name=l76 lab=vss}
C {asap7/nfet.sym} 2100 1000 0 0 {name=Mg11 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2080 1000 0 0 {name=l77 lab=inn}
C {lab_pin.sym} 2120 970 0 0 {name=l78 lab=x1}
C {lab_pin.sym} 2120 1030 0 0 {name=l79 lab=a11}
C {lab_pin.sym} 2120 1000 0 0 {name=l80 lab=vss}
C {asap7/nfet.sym} 2400 1000 0 0 {name=Mw11 model=nmos_rvt l=20n nfin=1 m=2}
C {lab_pin.sym} 2380 1000 0 0 {name=l81 lab=trim1}
C {lab_pin.sym} 2420 970 0 0 {name=l82 lab=a11}
C {lab_pin.sym} 2420 1030 0 0 {name=l83 lab=b11}
C {lab_pin.sym} 2420 1000 0 0 {name=l84 lab=vss}
C {asap7/nfet.sym} 2700 1000 0 0 {name=Ms11 model=nmos_rvt l=20n nfin=1 m=2}
C {lab_pin.sym} 2680 1000 0 0 {name=l85 lab=sgnb}
C {lab_pin.sym} 2720 970 0 0 {name=l86 lab=b11}
C {lab_pin.sym} 2720 1030 0 0 {name=l87 lab=tail}
C {lab_pin.sym} 2720 1000 0 0 {name=l88 lab=vss}
C {asap7/pfet.sym} 3000 1000 0 0 {name=Mpw11 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2980 1000 0 0 {name=l89 lab=trim1}
C {lab_pin.sym} 3020 1030 0 0 {name=l90 lab=a11}
C {lab_pin.sym} 3020 970 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 3020 1000 0 0 {name=l92 lab=vdd}
C {asap7/pfet.sym} 3300 1000 0 0 {name=Mps11 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3280 1000 0 0 {name=l93 lab=sgnb}
C {lab_pin.sym} 3320 1030 0 0 {name=l94 lab=a11}
C {lab_pin.sym} 3320 970 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 3320 1000 0 0 {name=l96 lab=vdd}
C {asap7/nfet.sym} 0 1200 0 0 {name=Mf12 model=nmos_rvt l=20n nfin=1 m=3}
C {lab_pin.sym} -20 1200 0 0 {name=l97 lab=inp}
C {lab_pin.sym} 20 1170 0 0 {name=l98 lab=x1}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=a12}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
C {asap7/nfet.sym} 300 1200 0 0 {name=Mg12 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 280 1200 0 0 {name=l101 lab=inn}
C {lab_pin.sym} 320 1170 0 0 {name=l102 lab=x1}
C {lab_pin.sym} 320 1230 0 0 {name=l103 lab=a12}
C {lab_pin.sym} 320 1200 0 0 {name=l104 lab=vss}
C {asap7/nfet.sym} 600 1200 0 0 {name=Mw12 model=nmos_rvt l=20n nfin=1 m=4}
C {lab_pin.sym} 580 1200 0 0 {name=l105 lab=trim2}
C {lab_pin.sym} 620 1170 0 0 {name=l106 lab=a12}
C {lab_pin.sym} 620 1230 0 0 {name=l107 lab=b12}
C {lab_pin.sym} 620 1200 0 0 {name=l108 lab=vss}
C {asap7/nfet.sym} 900 1200 0 0 {name=Ms12 model=nmos_rvt l=20n nfin=1 m=4}
C {lab_pin.sym} 880 1200 0 0 {name=l109 lab=sgnb}
C {lab_pin.sym} 920 1170 0 0 {name=l110 lab=b12}
C {lab_pin.sym} 920 1230 0 0 {name=l111 lab=tail}
C {lab_pin.sym} 920 1200 0 0 {name=l112 lab=vss}
C {asap7/pfet.sym} 1200 1200 0 0 {name=Mpw12 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1180 1200 0 0 {name=l113 lab=trim2}
C {lab_pin.sym} 1220 1230 0 0 {name=l114 lab=a12}
C {lab_pin.sym} 1220 1170 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l116 lab=vdd}
C {asap7/pfet.sym} 1500 1200 0 0 {name=Mps12 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1480 1200 0 0 {name=l117 lab=sgnb}
C {lab_pin.sym} 1520 1230 0 0 {name=l118 lab=a12}
C {lab_pin.sym} 1520 1170 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1520 1200 0 0 {name=l120 lab=vdd}
C {asap7/nfet.sym} 1800 1200 0 0 {name=Mf13 model=nmos_rvt l=20n nfin=1 m=6}
C {lab_pin.sym} 1780 1200 0 0 {name=l121 lab=inp}
C {lab_pin.sym} 1820 1170 0 0 {name=l122 lab=x1}
C {lab_pin.sym} 1820 1230 0 0 {name=l123 lab=a13}
C {lab_pin.sym} 1820 1200 0 0 {name=l124 lab=vss}
C {asap7/nfet.sym} 2100 1200 0 0 {name=Mg13 model=nmos_rvt l=20n nfin=1 m=2}
C {lab_pin.sym} 2080 1200 0 0 {name=l125 lab=inn}
C {lab_pin.sym} 2120 1170 0 0 {name=l126 lab=x1}
C {lab_pin.sym} 2120 1230 0 0 {name=l127 lab=a13}
C {lab_pin.sym} 2120 1200 0 0 {name=l128 lab=vss}
C {asap7/nfet.sym} 2400 1200 0 0 {name=Mw13 model=nmos_rvt l=20n nfin=1 m=8}
C {lab_pin.sym} 2380 1200 0 0 {name=l129 lab=trim3}
C {lab_pin.sym} 2420 1170 0 0 {name=l130 lab=a13}
C {lab_pin.sym} 2420 1230 0 0 {name=l131 lab=b13}
C {lab_pin.sym} 2420 1200 0 0 {name=l132 lab=vss}
C {asap7/nfet.sym} 2700 1200 0 0 {name=Ms13 model=nmos_rvt l=20n nfin=1 m=8}
C {lab_pin.sym} 2680 1200 0 0 {name=l133 lab=sgnb}
C {lab_pin.sym} 2720 1170 0 0 {name=l134 lab=b13}
C {lab_pin.sym} 2720 1230 0 0 {name=l135 lab=tail}
C {lab_pin.sym} 2720 1200 0 0 {name=l136 lab=vss}
C {asap7/pfet.sym} 3000 1200 0 0 {name=Mpw13 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2980 1200 0 0 {name=l137 lab=trim3}
C {lab_pin.sym} 3020 1230 0 0 {name=l138 lab=a13}
C {lab_pin.sym} 3020 1170 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 3020 1200 0 0 {name=l140 lab=vdd}
C {asap7/pfet.sym} 3300 1200 0 0 {name=Mps13 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 3280 1200 0 0 {name=l141 lab=sgnb}
C {lab_pin.sym} 3320 1230 0 0 {name=l142 lab=a13}
C {lab_pin.sym} 3320 1170 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 3320 1200 0 0 {name=l144 lab=vdd}
C {asap7/nfet.sym} 0 1400 0 0 {name=Mf14 model=nmos_rvt l=20n nfin=1 m=12}
C {lab_pin.sym} -20 1400 0 0 {name=l145 lab=inp}
C {lab_pin.sym} 20 1370 0 0 {name=l146 lab=x1}
C {lab_pin.sym} 20 1430 0 0 {name=l147 lab=a14}
C {lab_pin.sym} 20 1400 0 0 {name=l148 lab=vss}
C {asap7/nfet.sym} 300 1400 0 0 {name=Mg14 model=nmos_rvt l=20n nfin=1 m=4}
C {lab_pin.sym} 280 1400 0 0 {name=l149 lab=inn}
C {lab_pin.sym} 320 1370 0 0 {name=l150 lab=x1}
C {lab_pin.sym} 320 1430 0 0 {name=l151 lab=a14}
C {lab_pin.sym} 320 1400 0 0 {name=l152 lab=vss}
C {asap7/nfet.sym} 600 1400 0 0 {name=Mw14 model=nmos_rvt l=20n nfin=1 m=16}
C {lab_pin.sym} 580 1400 0 0 {name=l153 lab=trim4}
C {lab_pin.sym} 620 1370 0 0 {name=l154 lab=a14}
C {lab_pin.sym} 620 1430 0 0 {name=l155 lab=b14}
C {lab_pin.sym} 620 1400 0 0 {name=l156 lab=vss}
C {asap7/nfet.sym} 900 1400 0 0 {name=Ms14 model=nmos_rvt l=20n nfin=1 m=16}
C {lab_pin.sym} 880 1400 0 0 {name=l157 lab=sgnb}
C {lab_pin.sym} 920 1370 0 0 {name=l158 lab=b14}
C {lab_pin.sym} 920 1430 0 0 {name=l159 lab=tail}
C {lab_pin.sym} 920 1400 0 0 {name=l160 lab=vss}
C {asap7/pfet.sym} 1200 1400 0 0 {name=Mpw14 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1180 1400 0 0 {name=l161 lab=trim4}
C {lab_pin.sym} 1220 1430 0 0 {name=l162 lab=a14}
C {lab_pin.sym} 1220 1370 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1220 1400 0 0 {name=l164 lab=vdd}
C {asap7/pfet.sym} 1500 1400 0 0 {name=Mps14 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1480 1400 0 0 {name=l165 lab=sgnb}
C {lab_pin.sym} 1520 1430 0 0 {name=l166 lab=a14}
C {lab_pin.sym} 1520 1370 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1520 1400 0 0 {name=l168 lab=vdd}
C {asap7/nfet.sym} 1800 1400 0 0 {name=Mf20 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 1400 0 0 {name=l169 lab=inn}
C {lab_pin.sym} 1820 1370 0 0 {name=l170 lab=x2}
C {lab_pin.sym} 1820 1430 0 0 {name=l171 lab=a20}
C {lab_pin.sym} 1820 1400 0 0 {name=l172 lab=vss}
C {asap7/nfet.sym} 2100 1400 0 0 {name=Mw20 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2080 1400 0 0 {name=l173 lab=trim0}
C {lab_pin.sym} 2120 1370 0 0 {name=l174 lab=a20}
C {lab_pin.sym} 2120 1430 0 0 {name=l175 lab=b20}
C {lab_pin.sym} 2120 1400 0 0 {name=l176 lab=vss}
C {asap7/nfet.sym} 2400 1400 0 0 {name=Ms20 model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2380 1400 0 0 {name=l177 lab=trim_sign}
C {lab_pin.sym} 2420 1370 0 0 {name=l178 lab=b20}
C {lab_pin.sym} 2420 1430 0 0 {name=l179 lab=tail}
C {lab_pin.sym} 2420 1400 0 0 {name=l180 lab=vss}
C {asap7/pfet.sym} 2700 1400 0 0 {name=Mpw20 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2680 1400 0 0 {name=l181 lab=trim0}
C {lab_pin.sym} 2720 1430 0 0 {name=l182 lab=a20}
C {lab_pin.sym} 2720 1370 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 2720 1400 0 0 {name=l184 lab=vdd}
C {asap7/pfet.sym} 3000 1400 0 0 {name=Mps20 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2980 1400 0 0 {name=l185 lab=trim_sign}
C {lab_pin.sym} 3020 1430 0 0 {name=l186 lab=a20}
C {lab_pin.sym} 3020 1370 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 3020 1400 0 0 {name=l188 lab=vdd}
C {asap7/nfet.sym} 3300 1400 0 0 {name=Mf21 model=nmos_rvt l=20n nfin=1 m=2}
C {lab_pin.sym} 3280 1400 0 0 {name=l189 lab=inn}
C {lab_pin.sym} 3320 1370 0 0 {name=l190 lab=x2}
C {lab_pin.sym} 3320 1430 0 0 {name=l191 lab=a21}
C {lab_pin.sym} 3320 1400 0 0 {name=l192 lab=vss}
C {asap7/nfet.sym} 0 1600 0 0 {name=Mw21 model=nmos_rvt l=20n nfin=1 m=2}
C {lab_pin.sym} -20 1600 0 0 {name=l193 lab=trim1}
C {lab_pin.sym} 20 1570 0 0 {name=l194 lab=a21}
C {lab_pin.sym} 20 1630 0 0 {name=l195 lab=b21}
C {lab_pin.sym} 20 1600 0 0 {name=l196 lab=vss}
C {asap7/nfet.sym} 300 1600 0 0 {name=Ms21 model=nmos_rvt l=20n nfin=1 m=2}
C {lab_pin.sym} 280 1600 0 0 {name=l197 lab=trim_sign}
C {lab_pin.sym} 320 1570 0 0 {name=l198 lab=b21}
C {lab_pin.sym} 320 1630 0 0 {name=l199 lab=tail}
C {lab_pin.sym} 320 1600 0 0 {name=l200 lab=vss}
C {asap7/pfet.sym} 600 1600 0 0 {name=Mpw21 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 1600 0 0 {name=l201 lab=trim1}
C {lab_pin.sym} 620 1630 0 0 {name=l202 lab=a21}
C {lab_pin.sym} 620 1570 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 620 1600 0 0 {name=l204 lab=vdd}
C {asap7/pfet.sym} 900 1600 0 0 {name=Mps21 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 880 1600 0 0 {name=l205 lab=trim_sign}
C {lab_pin.sym} 920 1630 0 0 {name=l206 lab=a21}
C {lab_pin.sym} 920 1570 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 920 1600 0 0 {name=l208 lab=vdd}
C {asap7/nfet.sym} 1200 1600 0 0 {name=Mf22 model=nmos_rvt l=20n nfin=1 m=4}
C {lab_pin.sym} 1180 1600 0 0 {name=l209 lab=inn}
C {lab_pin.sym} 1220 1570 0 0 {name=l210 lab=x2}
C {lab_pin.sym} 1220 1630 0 0 {name=l211 lab=a22}
C {lab_pin.sym} 1220 1600 0 0 {name=l212 lab=vss}
C {asap7/nfet.sym} 1500 1600 0 0 {name=Mw22 model=nmos_rvt l=20n nfin=1 m=4}
C {lab_pin.sym} 1480 1600 0 0 {name=l213 lab=trim2}
C {lab_pin.sym} 1520 1570 0 0 {name=l214 lab=a22}
C {lab_pin.sym} 1520 1630 0 0 {name=l215 lab=b22}
C {lab_pin.sym} 1520 1600 0 0 {name=l216 lab=vss}
C {asap7/nfet.sym} 1800 1600 0 0 {name=Ms22 model=nmos_rvt l=20n nfin=1 m=4}
C {lab_pin.sym} 1780 1600 0 0 {name=l217 lab=trim_sign}
C {lab_pin.sym} 1820 1570 0 0 {name=l218 lab=b22}
C {lab_pin.sym} 1820 1630 0 0 {name=l219 lab=tail}
C {lab_pin.sym} 1820 1600 0 0 {name=l220 lab=vss}
C {asap7/pfet.sym} 2100 1600 0 0 {name=Mpw22 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2080 1600 0 0 {name=l221 lab=trim2}
C {lab_pin.sym} 2120 1630 0 0 {name=l222 lab=a22}
C {lab_pin.sym} 2120 1570 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 2120 1600 0 0 {name=l224 lab=vdd}
C {asap7/pfet.sym} 2400 1600 0 0 {name=Mps22 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2380 1600 0 0 {name=l225 lab=trim_sign}
C {lab_pin.sym} 2420 1630 0 0 {name=l226 lab=a22}
C {lab_pin.sym} 2420 1570 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 2420 1600 0 0 {name=l228 lab=vdd}
C {asap7/nfet.sym} 2700 1600 0 0 {name=Mf23 model=nmos_rvt l=20n nfin=1 m=8}
C {lab_pin.sym} 2680 1600 0 0 {name=l229 lab=inn}
C {lab_pin.sym} 2720 1570 0 0 {name=l230 lab=x2}
C {lab_pin.sym} 2720 1630 0 0 {name=l231 lab=a23}
C {lab_pin.sym} 2720 1600 0 0 {name=l232 lab=vss}
C {asap7/nfet.sym} 3000 1600 0 0 {name=Mw23 model=nmos_rvt l=20n nfin=1 m=8}
C {lab_pin.sym} 2980 1600 0 0 {name=l233 lab=trim3}
C {lab_pin.sym} 3020 1570 0 0 {name=l234 lab=a23}
C {lab_pin.sym} 3020 1630 0 0 {name=l235 lab=b23}
C {lab_pin.sym} 3020 1600 0 0 {name=l236 lab=vss}
C {asap7/nfet.sym} 3300 1600 0 0 {name=Ms23 model=nmos_rvt l=20n nfin=1 m=8}
C {lab_pin.sym} 3280 1600 0 0 {name=l237 lab=trim_sign}
C {lab_pin.sym} 3320 1570 0 0 {name=l238 lab=b23}
C {lab_pin.sym} 3320 1630 0 0 {name=l239 lab=tail}
C {lab_pin.sym} 3320 1600 0 0 {name=l240 lab=vss}
C {asap7/pfet.sym} 0 1800 0 0 {name=Mpw23 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 1800 0 0 {name=l241 lab=trim3}
C {lab_pin.sym} 20 1830 0 0 {name=l242 lab=a23}
C {lab_pin.sym} 20 1770 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l244 lab=vdd}
C {asap7/pfet.sym} 300 1800 0 0 {name=Mps23 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 280 1800 0 0 {name=l245 lab=trim_sign}
C {lab_pin.sym} 320 1830 0 0 {name=l246 lab=a23}
C {lab_pin.sym} 320 1770 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 320 1800 0 0 {name=l248 lab=vdd}
C {asap7/nfet.sym} 600 1800 0 0 {name=Mf24 model=nmos_rvt l=20n nfin=1 m=16}
C {lab_pin.sym} 580 1800 0 0 {name=l249 lab=inn}
C {lab_pin.sym} 620 1770 0 0 {name=l250 lab=x2}
C {lab_pin.sym} 620 1830 0 0 {name=l251 lab=a24}
C {lab_pin.sym} 620 1800 0 0 {name=l252 lab=vss}
C {asap7/nfet.sym} 900 1800 0 0 {name=Mw24 model=nmos_rvt l=20n nfin=1 m=16}
C {lab_pin.sym} 880 1800 0 0 {name=l253 lab=trim4}
C {lab_pin.sym} 920 1770 0 0 {name=l254 lab=a24}
C {lab_pin.sym} 920 1830 0 0 {name=l255 lab=b24}
C {lab_pin.sym} 920 1800 0 0 {name=l256 lab=vss}
C {asap7/nfet.sym} 1200 1800 0 0 {name=Ms24 model=nmos_rvt l=20n nfin=1 m=16}
C {lab_pin.sym} 1180 1800 0 0 {name=l257 lab=trim_sign}
C {lab_pin.sym} 1220 1770 0 0 {name=l258 lab=b24}
C {lab_pin.sym} 1220 1830 0 0 {name=l259 lab=tail}
C {lab_pin.sym} 1220 1800 0 0 {name=l260 lab=vss}
C {asap7/pfet.sym} 1500 1800 0 0 {name=Mpw24 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1480 1800 0 0 {name=l261 lab=trim4}
C {lab_pin.sym} 1520 1830 0 0 {name=l262 lab=a24}
C {lab_pin.sym} 1520 1770 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 1520 1800 0 0 {name=l264 lab=vdd}
C {asap7/pfet.sym} 1800 1800 0 0 {name=Mps24 model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1780 1800 0 0 {name=l265 lab=trim_sign}
C {lab_pin.sym} 1820 1830 0 0 {name=l266 lab=a24}
C {lab_pin.sym} 1820 1770 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1820 1800 0 0 {name=l268 lab=vdd}
C {asap7/nfet.sym} 2100 1800 0 0 {name=Mb1n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2080 1800 0 0 {name=l269 lab=o1}
C {lab_pin.sym} 2120 1770 0 0 {name=l270 lab=s1}
C {lab_pin.sym} 2120 1830 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 2120 1800 0 0 {name=l272 lab=vss}
C {asap7/pfet.sym} 2400 1800 0 0 {name=Mb1p model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2380 1800 0 0 {name=l273 lab=o1}
C {lab_pin.sym} 2420 1830 0 0 {name=l274 lab=s1}
C {lab_pin.sym} 2420 1770 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 2420 1800 0 0 {name=l276 lab=vdd}
C {asap7/nfet.sym} 2700 1800 0 0 {name=Mb2n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2680 1800 0 0 {name=l277 lab=o2}
C {lab_pin.sym} 2720 1770 0 0 {name=l278 lab=s2}
C {lab_pin.sym} 2720 1830 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 2720 1800 0 0 {name=l280 lab=vss}
C {asap7/pfet.sym} 3000 1800 0 0 {name=Mb2p model=pmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 2980 1800 0 0 {name=l281 lab=o2}
C {lab_pin.sym} 3020 1830 0 0 {name=l282 lab=s2}
C {lab_pin.sym} 3020 1770 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 3020 1800 0 0 {name=l284 lab=vdd}
C {asap7/nfet.sym} 3300 1800 0 0 {name=Mc1n model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 3280 1800 0 0 {name=l285 lab=s1}
C {lab_pin.sym} 3320 1770 0 0 {name=l286 lab=t1}
C {lab_pin.sym} 3320 1830 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 3320 1800 0 0 {name=l288 lab=vss}
C {asap7/pfet.sym} 0 2000 0 0 {name=Mc1p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 2000 0 0 {name=l289 lab=s1}
C {lab_pin.sym} 20 2030 0 0 {name=l290 lab=t1}
C {lab_pin.sym} 20 1970 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l292 lab=vdd}
C {asap7/nfet.sym} 300 2000 0 0 {name=Mc2n model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 280 2000 0 0 {name=l293 lab=s2}
C {lab_pin.sym} 320 1970 0 0 {name=l294 lab=t2}
C {lab_pin.sym} 320 2030 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 320 2000 0 0 {name=l296 lab=vss}
C {asap7/pfet.sym} 600 2000 0 0 {name=Mc2p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 2000 0 0 {name=l297 lab=s2}
C {lab_pin.sym} 620 2030 0 0 {name=l298 lab=t2}
C {lab_pin.sym} 620 1970 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 620 2000 0 0 {name=l300 lab=vdd}
C {asap7/pfet.sym} 900 2000 0 0 {name=Mqp model=pmos_rvt l=20n nfin=6 m=1}
C {lab_pin.sym} 880 2000 0 0 {name=l301 lab=t1}
C {lab_pin.sym} 920 2030 0 0 {name=l302 lab=q}
C {lab_pin.sym} 920 1970 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 920 2000 0 0 {name=l304 lab=vdd}
C {asap7/nfet.sym} 1200 2000 0 0 {name=Mqn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1180 2000 0 0 {name=l305 lab=s2}
C {lab_pin.sym} 1220 1970 0 0 {name=l306 lab=q}
C {lab_pin.sym} 1220 2030 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l308 lab=vss}
C {asap7/pfet.sym} 1500 2000 0 0 {name=Mqbp model=pmos_rvt l=20n nfin=6 m=1}
C {lab_pin.sym} 1480 2000 0 0 {name=l309 lab=t2}
C {lab_pin.sym} 1520 2030 0 0 {name=l310 lab=qb}
C {lab_pin.sym} 1520 1970 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 1520 2000 0 0 {name=l312 lab=vdd}
C {asap7/nfet.sym} 1800 2000 0 0 {name=Mqbn model=nmos_rvt l=20n nfin=4 m=1}
C {lab_pin.sym} 1780 2000 0 0 {name=l313 lab=s1}
C {lab_pin.sym} 1820 1970 0 0 {name=l314 lab=qb}
C {lab_pin.sym} 1820 2030 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 1820 2000 0 0 {name=l316 lab=vss}
C {asap7/pfet.sym} 2100 2000 0 0 {name=Mk1p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2080 2000 0 0 {name=l317 lab=q}
C {lab_pin.sym} 2120 2030 0 0 {name=l318 lab=qb}
C {lab_pin.sym} 2120 1970 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 2120 2000 0 0 {name=l320 lab=vdd}
C {asap7/nfet.sym} 2400 2000 0 0 {name=Mk1n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2380 2000 0 0 {name=l321 lab=q}
C {lab_pin.sym} 2420 1970 0 0 {name=l322 lab=qb}
C {lab_pin.sym} 2420 2030 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 2420 2000 0 0 {name=l324 lab=vss}
C {asap7/pfet.sym} 2700 2000 0 0 {name=Mk2p model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2680 2000 0 0 {name=l325 lab=qb}
C {lab_pin.sym} 2720 2030 0 0 {name=l326 lab=q}
C {lab_pin.sym} 2720 1970 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 2720 2000 0 0 {name=l328 lab=vdd}
C {asap7/nfet.sym} 3000 2000 0 0 {name=Mk2n model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 2980 2000 0 0 {name=l329 lab=qb}
C {lab_pin.sym} 3020 1970 0 0 {name=l330 lab=q}
C {lab_pin.sym} 3020 2030 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 3020 2000 0 0 {name=l332 lab=vss}
C {asap7/cap.sym} 3300 2000 0 0 {name=Cw0 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 3300 1970 0 0 {name=l333 lab=tail}
C {lab_pin.sym} 3300 2030 0 0 {name=l334 lab=vss}
C {asap7/cap.sym} 0 2200 0 0 {name=Cw1 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 2170 0 0 {name=l335 lab=x1}
C {lab_pin.sym} 0 2230 0 0 {name=l336 lab=vss}
C {asap7/cap.sym} 300 2200 0 0 {name=Cw2 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 300 2170 0 0 {name=l337 lab=x2}
C {lab_pin.sym} 300 2230 0 0 {name=l338 lab=vss}
C {asap7/cap.sym} 600 2200 0 0 {name=Cw3 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 2170 0 0 {name=l339 lab=o1}
C {lab_pin.sym} 600 2230 0 0 {name=l340 lab=vss}
C {asap7/cap.sym} 900 2200 0 0 {name=Cw4 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 900 2170 0 0 {name=l341 lab=o2}
C {lab_pin.sym} 900 2230 0 0 {name=l342 lab=vss}
C {asap7/cap.sym} 1200 2200 0 0 {name=Cw5 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1200 2170 0 0 {name=l343 lab=s1}
C {lab_pin.sym} 1200 2230 0 0 {name=l344 lab=vss}
C {asap7/cap.sym} 1500 2200 0 0 {name=Cw6 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1500 2170 0 0 {name=l345 lab=s2}
C {lab_pin.sym} 1500 2230 0 0 {name=l346 lab=vss}
C {asap7/cap.sym} 1800 2200 0 0 {name=Cw7 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1800 2170 0 0 {name=l347 lab=t1}
C {lab_pin.sym} 1800 2230 0 0 {name=l348 lab=vss}
C {asap7/cap.sym} 2100 2200 0 0 {name=Cw8 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2100 2170 0 0 {name=l349 lab=t2}
C {lab_pin.sym} 2100 2230 0 0 {name=l350 lab=vss}
C {asap7/cap.sym} 2400 2200 0 0 {name=Cw9 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2400 2170 0 0 {name=l351 lab=q}
C {lab_pin.sym} 2400 2230 0 0 {name=l352 lab=vss}
C {asap7/cap.sym} 2700 2200 0 0 {name=Cw10 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2700 2170 0 0 {name=l353 lab=qb}
C {lab_pin.sym} 2700 2230 0 0 {name=l354 lab=vss}
C {asap7/cap.sym} 3000 2200 0 0 {name=Cw11 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 3000 2170 0 0 {name=l355 lab=sgnb}
C {lab_pin.sym} 3000 2230 0 0 {name=l356 lab=vss}
C {asap7/cap.sym} 3300 2200 0 0 {name=Cw12 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 3300 2170 0 0 {name=l357 lab=a10}
C {lab_pin.sym} 3300 2230 0 0 {name=l358 lab=vss}
C {asap7/cap.sym} 0 2400 0 0 {name=Cw13 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 2370 0 0 {name=l359 lab=b10}
C {lab_pin.sym} 0 2430 0 0 {name=l360 lab=vss}
C {asap7/cap.sym} 300 2400 0 0 {name=Cw14 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 300 2370 0 0 {name=l361 lab=a11}
C {lab_pin.sym} 300 2430 0 0 {name=l362 lab=vss}
C {asap7/cap.sym} 600 2400 0 0 {name=Cw15 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 2370 0 0 {name=l363 lab=b11}
C {lab_pin.sym} 600 2430 0 0 {name=l364 lab=vss}
C {asap7/cap.sym} 900 2400 0 0 {name=Cw16 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 900 2370 0 0 {name=l365 lab=a12}
C {lab_pin.sym} 900 2430 0 0 {name=l366 lab=vss}
C {asap7/cap.sym} 1200 2400 0 0 {name=Cw17 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1200 2370 0 0 {name=l367 lab=b12}
C {lab_pin.sym} 1200 2430 0 0 {name=l368 lab=vss}
C {asap7/cap.sym} 1500 2400 0 0 {name=Cw18 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1500 2370 0 0 {name=l369 lab=a13}
C {lab_pin.sym} 1500 2430 0 0 {name=l370 lab=vss}
C {asap7/cap.sym} 1800 2400 0 0 {name=Cw19 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1800 2370 0 0 {name=l371 lab=b13}
C {lab_pin.sym} 1800 2430 0 0 {name=l372 lab=vss}
C {asap7/cap.sym} 2100 2400 0 0 {name=Cw20 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2100 2370 0 0 {name=l373 lab=a14}
C {lab_pin.sym} 2100 2430 0 0 {name=l374 lab=vss}
C {asap7/cap.sym} 2400 2400 0 0 {name=Cw21 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2400 2370 0 0 {name=l375 lab=b14}
C {lab_pin.sym} 2400 2430 0 0 {name=l376 lab=vss}
C {asap7/cap.sym} 2700 2400 0 0 {name=Cw22 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 2700 2370 0 0 {name=l377 lab=a20}
C {lab_pin.sym} 2700 2430 0 0 {name=l378 lab=vss}
C {asap7/cap.sym} 3000 2400 0 0 {name=Cw23 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 3000 2370 0 0 {name=l379 lab=b20}
C {lab_pin.sym} 3000 2430 0 0 {name=l380 lab=vss}
C {asap7/cap.sym} 3300 2400 0 0 {name=Cw24 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 3300 2370 0 0 {name=l381 lab=a21}
C {lab_pin.sym} 3300 2430 0 0 {name=l382 lab=vss}
C {asap7/cap.sym} 0 2600 0 0 {name=Cw25 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 0 2570 0 0 {name=l383 lab=b21}
C {lab_pin.sym} 0 2630 0 0 {name=l384 lab=vss}
C {asap7/cap.sym} 300 2600 0 0 {name=Cw26 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 300 2570 0 0 {name=l385 lab=a22}
C {lab_pin.sym} 300 2630 0 0 {name=l386 lab=vss}
C {asap7/cap.sym} 600 2600 0 0 {name=Cw27 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 600 2570 0 0 {name=l387 lab=b22}
C {lab_pin.sym} 600 2630 0 0 {name=l388 lab=vss}
C {asap7/cap.sym} 900 2600 0 0 {name=Cw28 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 900 2570 0 0 {name=l389 lab=a23}
C {lab_pin.sym} 900 2630 0 0 {name=l390 lab=vss}
C {asap7/cap.sym} 1200 2600 0 0 {name=Cw29 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1200 2570 0 0 {name=l391 lab=b23}
C {lab_pin.sym} 1200 2630 0 0 {name=l392 lab=vss}
C {asap7/cap.sym} 1500 2600 0 0 {name=Cw30 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1500 2570 0 0 {name=l393 lab=a24}
C {lab_pin.sym} 1500 2630 0 0 {name=l394 lab=vss}
C {asap7/cap.sym} 1800 2600 0 0 {name=Cw31 value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 1800 2570 0 0 {name=l395 lab=b24}
C {lab_pin.sym} 1800 2630 0 0 {name=l396 lab=vss}
