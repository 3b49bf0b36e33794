* rx_dq: one DQ receiver: ZQ-coded ODT to VDDQ, Vref DAC, an offset-calibration switch and two StrongARM slicers (rising and falling strobe).
* Instances of leaves (vref_dac, rx_cal, sa_slicer from cells/) and of the odt level; each net made here carries one unit
* wire load, the driving cell's own where a leaf drives it (the Vref DAC's output, the slicers' input inp, the slicers'
* outputs), else one here.
* Needs spice/odt.sp: this file does not .include it. A deck (bench or lane) includes spice/odt.sp and then
*   spice/rx_dq.sp, as benches/lane.py does, so odt is defined once for the DQ pad and the DQS lines.
* ODT: xodt, the odt subcircuit of spice/odt.sp (33 odt_leg in the driver's hybrid code, 31.75 full units;
*   odt_en active high, ctl_inv on vddq per bit). Its internal nets are xrx.xodt.en_b0..17.
* Vref: vref_dac from vref_code0..5 (code0 = LSB; code 0 = 0.500 vddq, step vddq/160, code 63 = 0.894 vddq) on
*   net vref (probe v(xrx.vref) for the instance xrx of the lane); vref = vddq * (80 + code) / 160, code 32 = 0.490 V at vddq = 0.7 V.
*   Initial condition: a deck that runs .tran ... uic gives .ic v(xrx.vref) = vddq * (80 + code) / 160 (the node,
*   2 pF inside vref_dac behind the ladder and its transmission-gate tree, settles far slower than a run lasts).
*   Everything else settles within the first clock period. A deck starts from zero with uic: the operating point of
*   the lane's extracted kit cells does not converge (benches/lane.py). The slicers' trim is switched fingers of the
*   input pair (cells/sa_slicer.sch: on each side five binary groups of nfin=1 fingers, drains on x1 or x2,
*   each in series with two NMOS switches down to the tail and its source clamped to vdd by two PMOS when off).
* Offset calibration: xcal (cells/rx_cal.sch) makes the slicers' positive input inp (probe v(xrx.inp)). trim_cal = 0
*   (mission): inp follows the pad through its series transmission gate, a few ps behind it, and carries the slicers'
*   own kickback at their clock edges (cells/rx_cal.sch gives both); the lane reads its eye at the pad, and the
*   aperture delay is measured from the pad's crossing (benches/aperture.py). trim_cal = 1 (the sequencer's offset trim): the series gate is off and the shunt gate holds inp at vref, so
*   both inputs of both slicers sit at the Vref level, the level they decide at in mission, whatever the pad does;
*   each slicer's decision is then the sign of its own offset at the trim under test. trim_cal is a register output
*   (rtl/seq.sv), static outside the trims.
* Slicers: xsr on ck_r (DQS rising), xsf on ck_f (complement strobe: fires on its own rising edge);
*   inp = the calibration switch's output, inn = vref; trim_r0..4 / trim_f0..4 magnitude (binary), trim_r5 / trim_f5 sign
*   (sign 1 moves the input-referred offset up). q_r/q_f change at their clock rising edge + clock-to-q and
*   hold until the next rising edge of the same clock + clock-to-q (cells/sa_slicer.sch: 36.8 ps worst
*   at tt and 52.0 ps at ss, the latter from the log of a voided run). qb outputs stay inside.
.subckt rx_dq pad odt_en0 odt_en1 odt_en2 odt_en3 odt_en4 odt_en5 odt_en6 odt_en7 odt_en8 odt_en9 odt_en10 odt_en11 odt_en12 odt_en13 odt_en14 odt_en15 odt_en16 odt_en17 vref_code0 vref_code1 vref_code2 vref_code3 vref_code4 vref_code5 trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_r5 trim_f0 trim_f1 trim_f2 trim_f3 trim_f4 trim_f5 trim_cal ck_r ck_f q_r q_f vdd vddq vss
xodt pad odt_en0 odt_en1 odt_en2 odt_en3 odt_en4 odt_en5 odt_en6 odt_en7 odt_en8 odt_en9 odt_en10 odt_en11 odt_en12 odt_en13 odt_en14 odt_en15 odt_en16 odt_en17 vdd vddq vss odt
xvref vref_code0 vref_code1 vref_code2 vref_code3 vref_code4 vref_code5 vref vddq vss vref_dac
xcal pad vref trim_cal inp vdd vss rx_cal
xsr inp vref ck_r trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_r5 q_r qb_r vdd vss sa_slicer
xsf inp vref ck_f trim_f0 trim_f1 trim_f2 trim_f3 trim_f4 trim_f5 q_f qb_f vdd vss sa_slicer
* the one net made here that no leaf drives: the pad wire (the 200 fF pad and ESD belong to the channel)
cw_pad pad vss {wire_ff*cap_scale*1f}
.ends rx_dq
