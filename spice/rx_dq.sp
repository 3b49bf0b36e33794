* rx_dq: one DQ receiver: ZQ-coded ODT to VDDQ, Vref DAC and two StrongARM slicers (rising and falling strobe).
* Leaf instances only (odt_leg, ctl_inv, vref_dac, sa_slicer from cells/); wire loads on the nets made here.
* ODT: 33 odt_leg on pad. odt_en bit 0 -> one quarter leg (size=1), bit 1 -> one half leg (size=2),
*   bit 2 -> one full leg (size=4), bits 3..17 -> two full legs each (thermometer), 31.75 full units in all.
*   odt_en is active high; a ctl_inv per bit makes the leg enable en_b (active low). ctl_inv runs from vddq
*   so en_b reaches vddq and parks the pull-up leg fully off.
* Vref: vref_dac from vref_code0..5 (code 0 = 0.500 vddq, step vddq/160, code 63 = 0.894 vddq) on net vref.
* Slicers: xsr on ck_r (DQS rising), xsf on ck_f (complement strobe: fires on its own rising edge);
*   inp = pad, inn = vref; trim_r0..4 / trim_f0..4 magnitude (binary), trim_r5 / trim_f5 sign
*   (sign 1 moves the input-referred offset up). q_r/q_f change at their clock rising edge + clock-to-q and
*   hold until the next rising edge of the same clock + clock-to-q (see sa_slicer). qb outputs stay inside.
.subckt rx_dq pad odt_en0 odt_en1 odt_en2 odt_en3 odt_en4 odt_en5 odt_en6 odt_en7 odt_en8 odt_en9 odt_en10 odt_en11 odt_en12 odt_en13 odt_en14 odt_en15 odt_en16 odt_en17 vref_code0 vref_code1 vref_code2 vref_code3 vref_code4 vref_code5 trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_r5 trim_f0 trim_f1 trim_f2 trim_f3 trim_f4 trim_f5 ck_r ck_f q_r q_f vdd vddq vss
xinv0 odt_en0 en_b0 vddq vss ctl_inv
xinv1 odt_en1 en_b1 vddq vss ctl_inv
xinv2 odt_en2 en_b2 vddq vss ctl_inv
xinv3 odt_en3 en_b3 vddq vss ctl_inv
xinv4 odt_en4 en_b4 vddq vss ctl_inv
xinv5 odt_en5 en_b5 vddq vss ctl_inv
xinv6 odt_en6 en_b6 vddq vss ctl_inv
xinv7 odt_en7 en_b7 vddq vss ctl_inv
xinv8 odt_en8 en_b8 vddq vss ctl_inv
xinv9 odt_en9 en_b9 vddq vss ctl_inv
xinv10 odt_en10 en_b10 vddq vss ctl_inv
xinv11 odt_en11 en_b11 vddq vss ctl_inv
xinv12 odt_en12 en_b12 vddq vss ctl_inv
xinv13 odt_en13 en_b13 vddq vss ctl_inv
xinv14 odt_en14 en_b14 vddq vss ctl_inv
xinv15 odt_en15 en_b15 vddq vss ctl_inv
xinv16 odt_en16 en_b16 vddq vss ctl_inv
xinv17 odt_en17 en_b17 vddq vss ctl_inv
xodt0 en_b0 pad vddq vss odt_leg size=1
xodt1 en_b1 pad vddq vss odt_leg size=2
xodt2 en_b2 pad vddq vss odt_leg size=4
xodt3a en_b3 pad vddq vss odt_leg size=4
xodt3b en_b3 pad vddq vss odt_leg size=4
xodt4a en_b4 pad vddq vss odt_leg size=4
xodt4b en_b4 pad vddq vss odt_leg size=4
xodt5a en_b5 pad vddq vss odt_leg size=4
xodt5b en_b5 pad vddq vss odt_leg size=4
xodt6a en_b6 pad vddq vss odt_leg size=4
xodt6b en_b6 pad vddq vss odt_leg size=4
xodt7a en_b7 pad vddq vss odt_leg size=4
xodt7b en_b7 pad vddq vss odt_leg size=4
xodt8a en_b8 pad vddq vss odt_leg size=4
xodt8b en_b8 pad vddq vss odt_leg size=4
xodt9a en_b9 pad vddq vss odt_leg size=4
xodt9b en_b9 pad vddq vss odt_leg size=4
xodt10a en_b10 pad vddq vss odt_leg size=4
xodt10b en_b10 pad vddq vss odt_leg size=4
xodt11a en_b11 pad vddq vss odt_leg size=4
xodt11b en_b11 pad vddq vss odt_leg size=4
xodt12a en_b12 pad vddq vss odt_leg size=4
xodt12b en_b12 pad vddq vss odt_leg size=4
xodt13a en_b13 pad vddq vss odt_leg size=4
xodt13b en_b13 pad vddq vss odt_leg size=4
xodt14a en_b14 pad vddq vss odt_leg size=4
xodt14b en_b14 pad vddq vss odt_leg size=4
xodt15a en_b15 pad vddq vss odt_leg size=4
xodt15b en_b15 pad vddq vss odt_leg size=4
xodt16a en_b16 pad vddq vss odt_leg size=4
xodt16b en_b16 pad vddq vss odt_leg size=4
xodt17a en_b17 pad vddq vss odt_leg size=4
xodt17b en_b17 pad vddq vss odt_leg size=4
xvref vref_code0 vref_code1 vref_code2 vref_code3 vref_code4 vref_code5 vref vddq vss vref_dac
xsr pad vref ck_r trim_r0 trim_r1 trim_r2 trim_r3 trim_r4 trim_r5 q_r qb_r vdd vss sa_slicer
xsf pad vref ck_f trim_f0 trim_f1 trim_f2 trim_f3 trim_f4 trim_f5 q_f qb_f vdd vss sa_slicer
* wire loads of the nets made at this level (pad: the pad wire; the 200 fF pad and ESD belong to the channel)
cw_pad pad vss {wire_ff*cap_scale*1f}
cw_vref vref vss {wire_ff*cap_scale*1f}
cw_qb_r qb_r vss {wire_ff*cap_scale*1f}
cw_qb_f qb_f vss {wire_ff*cap_scale*1f}
cw_en_b0 en_b0 vss {wire_ff*cap_scale*1f}
cw_en_b1 en_b1 vss {wire_ff*cap_scale*1f}
cw_en_b2 en_b2 vss {wire_ff*cap_scale*1f}
cw_en_b3 en_b3 vss {wire_ff*cap_scale*1f}
cw_en_b4 en_b4 vss {wire_ff*cap_scale*1f}
cw_en_b5 en_b5 vss {wire_ff*cap_scale*1f}
cw_en_b6 en_b6 vss {wire_ff*cap_scale*1f}
cw_en_b7 en_b7 vss {wire_ff*cap_scale*1f}
cw_en_b8 en_b8 vss {wire_ff*cap_scale*1f}
cw_en_b9 en_b9 vss {wire_ff*cap_scale*1f}
cw_en_b10 en_b10 vss {wire_ff*cap_scale*1f}
cw_en_b11 en_b11 vss {wire_ff*cap_scale*1f}
cw_en_b12 en_b12 vss {wire_ff*cap_scale*1f}
cw_en_b13 en_b13 vss {wire_ff*cap_scale*1f}
cw_en_b14 en_b14 vss {wire_ff*cap_scale*1f}
cw_en_b15 en_b15 vss {wire_ff*cap_scale*1f}
cw_en_b16 en_b16 vss {wire_ff*cap_scale*1f}
cw_en_b17 en_b17 vss {wire_ff*cap_scale*1f}
.ends rx_dq
