odt_leg bench: impedance of the ODT pull-up leg (full, half, quarter), its match to the drv_slice pull-up, leakage off
* Three odt_leg instances (size 4, 2, 1) with en_b low, and one full drv_slice with its pull-up on for comparison, each pad
* held by its own source at VDDQ/2; a fourth odt_leg (full) with en_b high gives the off-state leakage.
* en_b comes from kit BUFx4_ASAP7_75t_R cells (one at each level). R = (VDDQ - Vpad) / I.
* Current convention: I is i(V) of the source that holds the pad, ngspice's current into the source's
* + terminal (the pad) and through it to ground, so current from vddq through the leg into the pad is
* positive (odt_full, odt_half, odt_quarter come out positive); odt_off_na = 1e9 * i(voff) keeps that
* sign: positive is net leakage current from the parked leg into the pad.
* Figures: odt_full, odt_half, odt_quarter (ohm); odt_vs_pu = odt_full / drv_slice pull-up (1 for an exact copy);
* odt_60_units = the units (full legs) that make 60 ohm at this corner, 800/60 ... = R_full / 60; odt_off_na (nA).
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vlo inlo 0 0
vhi inhi 0 {vdd}
xblo 0 vdd inlo glo BUFx4_ASAP7_75t_R
xbhi 0 vdd inhi ghi BUFx4_ASAP7_75t_R
xo4 glo o4 vddq 0 odt_leg size=4
xo2 glo o2 vddq 0 odt_leg size=2
xo1 glo o1 vddq 0 odt_leg size=1
xoff ghi ooff vddq 0 odt_leg size=4
xpu glo glo pu4 vddq 0 drv_slice size=4
vo4 o4 0 {vdd/2}
vo2 o2 0 {vdd/2}
vo1 o1 0 {vdd/2}
voff ooff 0 {vdd/2}
vpu4 pu4 0 {vdd/2}
.control
op
let vq = v(vddq)
let vp = v(o4)
let odt_full = (vq - vp) / i(vo4)
let odt_half = (vq - vp) / i(vo2)
let odt_quarter = (vq - vp) / i(vo1)
let pu_full = (vq - vp) / i(vpu4)
let odt_vs_pu = odt_full / pu_full
let odt_60_units = odt_full / 60
let odt_off_na = 1e9 * i(voff)
echo "odt_full = $&odt_full"
echo "odt_half = $&odt_half"
echo "odt_quarter = $&odt_quarter"
echo "odt_vs_pu = $&odt_vs_pu"
echo "odt_60_units = $&odt_60_units"
echo "odt_off_na = $&odt_off_na"
.endc
.end
