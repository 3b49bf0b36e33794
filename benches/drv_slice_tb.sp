drv_slice bench: pull-up and pull-down leg impedance of the full, half and quarter slice
* Six drv_slice instances: for each size (4 full, 2 half, 1 quarter) one with its pull-up leg on (gp = gn = 0) and one
* with its pull-down leg on (gp = gn = vdd); four more full ones with the pad at 0.25 and 0.75 VDDQ. The gates are static, held by kit BUFx4_ASAP7_75t_R cells (one at each level).
* Each pad is held by its own source at a fraction of VDDQ (VDDQ/2 for the figures), and the leg current is read
* through it: R_pu = (VDDQ - Vpad) / I, R_pd = Vpad / I.
* Figures (ohm): pu_full, pd_full, pu_half, pd_half, pu_quarter, pd_quarter at VDDQ/2; the ratios half/full and
* quarter/full (2 and 4 for an exactly scaled code); and the linearity of the full leg: R at 0.25 VDDQ and 0.75 VDDQ
* over R at VDDQ/2 (pu_lin_lo, pu_lin_hi, pd_lin_lo, pd_lin_hi).
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vlo inlo 0 0
vhi inhi 0 {vdd}
xblo 0 vdd inlo glo BUFx4_ASAP7_75t_R
xbhi 0 vdd inhi ghi BUFx4_ASAP7_75t_R
xpu4 glo glo pu4 vddq 0 drv_slice size=4
xpd4 ghi ghi pd4 vddq 0 drv_slice size=4
xpu2 glo glo pu2 vddq 0 drv_slice size=2
xpd2 ghi ghi pd2 vddq 0 drv_slice size=2
xpu1 glo glo pu1 vddq 0 drv_slice size=1
xpd1 ghi ghi pd1 vddq 0 drv_slice size=1
vpu4 pu4 0 {vdd/2}
vpd4 pd4 0 {vdd/2}
vpu2 pu2 0 {vdd/2}
vpd2 pd2 0 {vdd/2}
vpu1 pu1 0 {vdd/2}
vpd1 pd1 0 {vdd/2}
* full legs with the pad at 0.25 and 0.75 VDDQ, for the linearity figures
xpul glo glo pul vddq 0 drv_slice size=4
xpuh glo glo puh vddq 0 drv_slice size=4
xpdl ghi ghi pdl vddq 0 drv_slice size=4
xpdh ghi ghi pdh vddq 0 drv_slice size=4
vpul pul 0 {vdd/4}
vpuh puh 0 {3*vdd/4}
vpdl pdl 0 {vdd/4}
vpdh pdh 0 {3*vdd/4}
.control
op
let vq = v(vddq)
let vp = v(pu4)
let pu_full = (vq - vp) / i(vpu4)
let pd_full = -vp / i(vpd4)
let pu_half = (vq - vp) / i(vpu2)
let pd_half = -vp / i(vpd2)
let pu_quarter = (vq - vp) / i(vpu1)
let pd_quarter = -vp / i(vpd1)
let pu_ratio_half = pu_half / pu_full
let pd_ratio_half = pd_half / pd_full
let pu_ratio_quarter = pu_quarter / pu_full
let pd_ratio_quarter = pd_quarter / pd_full
echo "pu_full = $&pu_full"
echo "pd_full = $&pd_full"
echo "pu_half = $&pu_half"
echo "pd_half = $&pd_half"
echo "pu_quarter = $&pu_quarter"
echo "pd_quarter = $&pd_quarter"
echo "pu_ratio_half = $&pu_ratio_half"
echo "pd_ratio_half = $&pd_ratio_half"
echo "pu_ratio_quarter = $&pu_ratio_quarter"
echo "pd_ratio_quarter = $&pd_ratio_quarter"
let pu_lin_lo = (vq - v(pul)) / i(vpul) / pu_full
let pu_lin_hi = (vq - v(puh)) / i(vpuh) / pu_full
let pd_lin_lo = -v(pdl) / i(vpdl) / pd_full
let pd_lin_hi = -v(pdh) / i(vpdh) / pd_full
echo "pu_lin_lo = $&pu_lin_lo"
echo "pu_lin_hi = $&pu_lin_hi"
echo "pd_lin_lo = $&pd_lin_lo"
echo "pd_lin_hi = $&pd_lin_hi"
.endc
.end
