tx_drv bench: pull-up and pull-down impedance of the whole driver over the 7-bit side code
* What: the output impedance of tx_drv (18 predrv + 33 drv_slice) at the pad at VDDQ/2, pull-up and pull-down, at
* the codes around the 40 ohm and 60 ohm settings.
* Load and how: two tx_drv instances with static data. xdu holds dm = dpre = dpost high, so its enabled pull-up legs
* conduct; xdd holds them low, so its enabled pull-down legs conduct; every sel_pre/sel_post is low (main cursor)
* and the unused side's enables are low. Each pad is held at VDDQ/2 by its own source, the instrument (the point at
* which the specification sets the impedance), and the leg current is read through it:
* R_pu = (VDDQ - Vpad) / I, R_pd = Vpad / I.
* Code sweep: one transient steps the 7-bit code of both sides together through 40, 51..56 and 78..82 (12 codes):
* code 40 for the first 150 ps (power-up), then one code every 120 ps (the register bits change in 5 ps). The enable
* path is slow: in a run of this deck at tt with 60 ps steps, a two-slice group's pull-up had not turned on 40 ps
* after its enable changed and R was still 3 ohm high at 58 ps, so each step is 120 ps long. The current is read 2 ps
* before each step ends; a check (not a figure) prints the worst change of R over the step's last 28 ps.
* The code sets the 18-bit hybrid side code as the alu gives it: bit 0 = quarter slice, bit 1 = half, bit 2 = one
* full slice (the code's low three bits), bits 3..17 = the thermometer of code >> 3 (two full slices each). Each enable
* is a PWL level behind a kit BUFx4_ASAP7_75t_R, the register's stand-in; the static data and select levels are DC
* levels behind kit buffers too; each of those nets carries {wire_ff*cap_scale*1f}.
* Supplies ramp up in 20 ps and the run starts from zero (uic: the operating point of the extracted kit cells does
* not converge); gear, maximum step 1 ps, abstol 10 pA.
* Figures (ohm): pu_ohm_cNN / pd_ohm_cNN at each code stepped; the codes nearest 40 and 60 ohm among them on each side
* with their impedance (pu40_code, pu40_ohm, pd40_code, pd40_ohm, pu60_code, pu60_ohm, pd60_code, pd60_ohm);
* the code's linearity pu_code_lin = R(c=80) * 80 / (R(c=40) * 40) (1 for an exactly linear code), pd_code_lin
* the same. Figures print only after the whole transient has run to its end.
.include spice/tx_drv.sp
.option method=gear maxord=2
* abstol 10 pA and KLU as in the lane deck: at the default 1 pA the kit cells whose inputs sit still (the register
* buffers, static within each step) hold the step near 1 fs (docs/failures.md); 10 pA is far below the leg currents
.option abstol=1e-11 klu
vdd vdd 0 pwl(0 0 20p {vdd})
vddq vddq 0 pwl(0 0 20p {vdd})
* static data and unused controls: a high and a low level, each a DC level (it follows the supply) behind a kit buffer
vshi shi 0 pwl(0 0 20p {vdd})
vslo slo 0 0
xbhi 0 vdd shi hi BUFx4_ASAP7_75t_R
xblo 0 vdd slo lo BUFx4_ASAP7_75t_R
chi hi 0 {wire_ff*cap_scale*1f}
clo lo 0 {wire_ff*cap_scale*1f}
* the two 18-bit side codes (step k: code 40, 51, 52, 53, 54, 55, 56, 78, 79, 80, 81, 82), each bit a PWL level behind a
* kit buffer
vpuc0 puc0 0 pwl(0 0 20p 0 150p 0 155p {vdd} 270p {vdd} 275p 0 390p 0 395p {vdd} 510p {vdd} 515p 0 630p 0 635p {vdd}
+ 750p {vdd} 755p 0 990p 0 995p {vdd} 1110p {vdd} 1115p 0 1230p 0 1235p {vdd} 1350p {vdd} 1355p 0)
vpuc1 puc1 0 pwl(0 0 20p 0 150p 0 155p {vdd} 270p {vdd} 275p 0 510p 0 515p {vdd} 750p {vdd} 755p 0 870p 0 875p {vdd}
+ 1110p {vdd} 1115p 0 1350p 0 1355p {vdd})
vpuc2 puc2 0 pwl(0 0 20p 0 270p 0 275p {vdd} 750p {vdd} 755p 0 870p 0 875p {vdd} 1110p {vdd} 1115p 0)
vpuc3 puc3 0 pwl(0 0 20p {vdd})
vpuc4 puc4 0 pwl(0 0 20p {vdd})
vpuc5 puc5 0 pwl(0 0 20p {vdd})
vpuc6 puc6 0 pwl(0 0 20p {vdd})
vpuc7 puc7 0 pwl(0 0 20p {vdd})
vpuc8 puc8 0 pwl(0 0 20p 0 150p 0 155p {vdd})
vpuc9 puc9 0 pwl(0 0 20p 0 750p 0 755p {vdd})
vpuc10 puc10 0 pwl(0 0 20p 0 870p 0 875p {vdd})
vpuc11 puc11 0 pwl(0 0 20p 0 870p 0 875p {vdd})
vpuc12 puc12 0 pwl(0 0 20p 0 1110p 0 1115p {vdd})
vpuc13 puc13 0 pwl(0 0 20p 0)
vpuc14 puc14 0 pwl(0 0 20p 0)
vpuc15 puc15 0 pwl(0 0 20p 0)
vpuc16 puc16 0 pwl(0 0 20p 0)
vpuc17 puc17 0 pwl(0 0 20p 0)
xbpu0 0 vdd puc0 pu_en0 BUFx4_ASAP7_75t_R
xbpu1 0 vdd puc1 pu_en1 BUFx4_ASAP7_75t_R
xbpu2 0 vdd puc2 pu_en2 BUFx4_ASAP7_75t_R
xbpu3 0 vdd puc3 pu_en3 BUFx4_ASAP7_75t_R
xbpu4 0 vdd puc4 pu_en4 BUFx4_ASAP7_75t_R
xbpu5 0 vdd puc5 pu_en5 BUFx4_ASAP7_75t_R
xbpu6 0 vdd puc6 pu_en6 BUFx4_ASAP7_75t_R
xbpu7 0 vdd puc7 pu_en7 BUFx4_ASAP7_75t_R
xbpu8 0 vdd puc8 pu_en8 BUFx4_ASAP7_75t_R
xbpu9 0 vdd puc9 pu_en9 BUFx4_ASAP7_75t_R
xbpu10 0 vdd puc10 pu_en10 BUFx4_ASAP7_75t_R
xbpu11 0 vdd puc11 pu_en11 BUFx4_ASAP7_75t_R
xbpu12 0 vdd puc12 pu_en12 BUFx4_ASAP7_75t_R
xbpu13 0 vdd puc13 pu_en13 BUFx4_ASAP7_75t_R
xbpu14 0 vdd puc14 pu_en14 BUFx4_ASAP7_75t_R
xbpu15 0 vdd puc15 pu_en15 BUFx4_ASAP7_75t_R
xbpu16 0 vdd puc16 pu_en16 BUFx4_ASAP7_75t_R
xbpu17 0 vdd puc17 pu_en17 BUFx4_ASAP7_75t_R
vpdc0 pdc0 0 pwl(0 0 20p 0 150p 0 155p {vdd} 270p {vdd} 275p 0 390p 0 395p {vdd} 510p {vdd} 515p 0 630p 0 635p {vdd}
+ 750p {vdd} 755p 0 990p 0 995p {vdd} 1110p {vdd} 1115p 0 1230p 0 1235p {vdd} 1350p {vdd} 1355p 0)
vpdc1 pdc1 0 pwl(0 0 20p 0 150p 0 155p {vdd} 270p {vdd} 275p 0 510p 0 515p {vdd} 750p {vdd} 755p 0 870p 0 875p {vdd}
+ 1110p {vdd} 1115p 0 1350p 0 1355p {vdd})
vpdc2 pdc2 0 pwl(0 0 20p 0 270p 0 275p {vdd} 750p {vdd} 755p 0 870p 0 875p {vdd} 1110p {vdd} 1115p 0)
vpdc3 pdc3 0 pwl(0 0 20p {vdd})
vpdc4 pdc4 0 pwl(0 0 20p {vdd})
vpdc5 pdc5 0 pwl(0 0 20p {vdd})
vpdc6 pdc6 0 pwl(0 0 20p {vdd})
vpdc7 pdc7 0 pwl(0 0 20p {vdd})
vpdc8 pdc8 0 pwl(0 0 20p 0 150p 0 155p {vdd})
vpdc9 pdc9 0 pwl(0 0 20p 0 750p 0 755p {vdd})
vpdc10 pdc10 0 pwl(0 0 20p 0 870p 0 875p {vdd})
vpdc11 pdc11 0 pwl(0 0 20p 0 870p 0 875p {vdd})
vpdc12 pdc12 0 pwl(0 0 20p 0 1110p 0 1115p {vdd})
vpdc13 pdc13 0 pwl(0 0 20p 0)
vpdc14 pdc14 0 pwl(0 0 20p 0)
vpdc15 pdc15 0 pwl(0 0 20p 0)
vpdc16 pdc16 0 pwl(0 0 20p 0)
vpdc17 pdc17 0 pwl(0 0 20p 0)
xbpd0 0 vdd pdc0 pd_en0 BUFx4_ASAP7_75t_R
xbpd1 0 vdd pdc1 pd_en1 BUFx4_ASAP7_75t_R
xbpd2 0 vdd pdc2 pd_en2 BUFx4_ASAP7_75t_R
xbpd3 0 vdd pdc3 pd_en3 BUFx4_ASAP7_75t_R
xbpd4 0 vdd pdc4 pd_en4 BUFx4_ASAP7_75t_R
xbpd5 0 vdd pdc5 pd_en5 BUFx4_ASAP7_75t_R
xbpd6 0 vdd pdc6 pd_en6 BUFx4_ASAP7_75t_R
xbpd7 0 vdd pdc7 pd_en7 BUFx4_ASAP7_75t_R
xbpd8 0 vdd pdc8 pd_en8 BUFx4_ASAP7_75t_R
xbpd9 0 vdd pdc9 pd_en9 BUFx4_ASAP7_75t_R
xbpd10 0 vdd pdc10 pd_en10 BUFx4_ASAP7_75t_R
xbpd11 0 vdd pdc11 pd_en11 BUFx4_ASAP7_75t_R
xbpd12 0 vdd pdc12 pd_en12 BUFx4_ASAP7_75t_R
xbpd13 0 vdd pdc13 pd_en13 BUFx4_ASAP7_75t_R
xbpd14 0 vdd pdc14 pd_en14 BUFx4_ASAP7_75t_R
xbpd15 0 vdd pdc15 pd_en15 BUFx4_ASAP7_75t_R
xbpd16 0 vdd pdc16 pd_en16 BUFx4_ASAP7_75t_R
xbpd17 0 vdd pdc17 pd_en17 BUFx4_ASAP7_75t_R
cwpu0 pu_en0 0 {wire_ff*cap_scale*1f}
cwpu1 pu_en1 0 {wire_ff*cap_scale*1f}
cwpu2 pu_en2 0 {wire_ff*cap_scale*1f}
cwpu3 pu_en3 0 {wire_ff*cap_scale*1f}
cwpu4 pu_en4 0 {wire_ff*cap_scale*1f}
cwpu5 pu_en5 0 {wire_ff*cap_scale*1f}
cwpu6 pu_en6 0 {wire_ff*cap_scale*1f}
cwpu7 pu_en7 0 {wire_ff*cap_scale*1f}
cwpu8 pu_en8 0 {wire_ff*cap_scale*1f}
cwpu9 pu_en9 0 {wire_ff*cap_scale*1f}
cwpu10 pu_en10 0 {wire_ff*cap_scale*1f}
cwpu11 pu_en11 0 {wire_ff*cap_scale*1f}
cwpu12 pu_en12 0 {wire_ff*cap_scale*1f}
cwpu13 pu_en13 0 {wire_ff*cap_scale*1f}
cwpu14 pu_en14 0 {wire_ff*cap_scale*1f}
cwpu15 pu_en15 0 {wire_ff*cap_scale*1f}
cwpu16 pu_en16 0 {wire_ff*cap_scale*1f}
cwpu17 pu_en17 0 {wire_ff*cap_scale*1f}
cwpd0 pd_en0 0 {wire_ff*cap_scale*1f}
cwpd1 pd_en1 0 {wire_ff*cap_scale*1f}
cwpd2 pd_en2 0 {wire_ff*cap_scale*1f}
cwpd3 pd_en3 0 {wire_ff*cap_scale*1f}
cwpd4 pd_en4 0 {wire_ff*cap_scale*1f}
cwpd5 pd_en5 0 {wire_ff*cap_scale*1f}
cwpd6 pd_en6 0 {wire_ff*cap_scale*1f}
cwpd7 pd_en7 0 {wire_ff*cap_scale*1f}
cwpd8 pd_en8 0 {wire_ff*cap_scale*1f}
cwpd9 pd_en9 0 {wire_ff*cap_scale*1f}
cwpd10 pd_en10 0 {wire_ff*cap_scale*1f}
cwpd11 pd_en11 0 {wire_ff*cap_scale*1f}
cwpd12 pd_en12 0 {wire_ff*cap_scale*1f}
cwpd13 pd_en13 0 {wire_ff*cap_scale*1f}
cwpd14 pd_en14 0 {wire_ff*cap_scale*1f}
cwpd15 pd_en15 0 {wire_ff*cap_scale*1f}
cwpd16 pd_en16 0 {wire_ff*cap_scale*1f}
cwpd17 pd_en17 0 {wire_ff*cap_scale*1f}
* the pull-up instance (data high) and the pull-down instance (data low)
xdu hi hi hi
+ pu_en0 pu_en1 pu_en2 pu_en3 pu_en4 pu_en5 pu_en6 pu_en7 pu_en8 pu_en9 pu_en10 pu_en11 pu_en12 pu_en13 pu_en14 pu_en15 pu_en16 pu_en17
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ padu vdd vddq 0 tx_drv
xdd lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ pd_en0 pd_en1 pd_en2 pd_en3 pd_en4 pd_en5 pd_en6 pd_en7 pd_en8 pd_en9 pd_en10 pd_en11 pd_en12 pd_en13 pd_en14 pd_en15 pd_en16 pd_en17
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ padd vdd vddq 0 tx_drv
* the instruments: each pad held at VDDQ/2 (it follows the supply ramp)
vpadu padu 0 pwl(0 0 20p {vdd/2})
vpadd padd 0 pwl(0 0 20p {vdd/2})
.control
tran 1p 1470p 0 1p uic
let tlast = time[length(time) - 1]
if tlast lt 1470e-12 * 0.999
  echo "tx_drv: the transient stopped early; no figures"
  quit
end
compose cl values 40 51 52 53 54 55 56 78 79 80 81 82
let nc = length(cl)
let e_pu40 = 1e9
let e_pd40 = 1e9
let e_pu60 = 1e9
let e_pd60 = 1e9
let pu_c40 = 0
let pu_c80 = 0
let pd_c40 = 0
let pd_c80 = 0
let dmax = 0
let k = 0
while k lt nc
  let c = cl[k]
  let te = (150 + 120 * k) * 1e-12
  let ts = te - 2e-12
  let tc = te - 30e-12
  meas tran vqs find v(vddq) at=$&ts
  meas tran vus find v(padu) at=$&ts
  meas tran vds find v(padd) at=$&ts
  meas tran ius find i(vpadu) at=$&ts
  meas tran ids find i(vpadd) at=$&ts
  meas tran iuc find i(vpadu) at=$&tc
  meas tran idc find i(vpadd) at=$&tc
  let rpu = (vqs - vus) / ius
  let rpd = -vds / ids
  let rpuc = (vqs - vus) / iuc
  let rpdc = -vds / idc
  if abs(rpuc - rpu) gt dmax
    let dmax = abs(rpuc - rpu)
  end
  if abs(rpdc - rpd) gt dmax
    let dmax = abs(rpdc - rpd)
  end
  if abs(rpu - 40) lt e_pu40
    let e_pu40 = abs(rpu - 40)
    let pu40_code = c
    let pu40_ohm = rpu
  end
  if abs(rpd - 40) lt e_pd40
    let e_pd40 = abs(rpd - 40)
    let pd40_code = c
    let pd40_ohm = rpd
  end
  if abs(rpu - 60) lt e_pu60
    let e_pu60 = abs(rpu - 60)
    let pu60_code = c
    let pu60_ohm = rpu
  end
  if abs(rpd - 60) lt e_pd60
    let e_pd60 = abs(rpd - 60)
    let pd60_code = c
    let pd60_ohm = rpd
  end
  if c eq 40
    let pu_c40 = rpu
    let pd_c40 = rpd
  end
  if c eq 80
    let pu_c80 = rpu
    let pd_c80 = rpd
  end
  set cs = "$&c"
  echo "pu_ohm_c$cs = $&rpu"
  echo "pd_ohm_c$cs = $&rpd"
  let k = k + 1
end
echo "tx_drv: worst change of R over the last 28 ps of a step: $&dmax ohm"
if pu_c40 gt 0 and pu_c80 gt 0 and pd_c40 gt 0 and pd_c80 gt 0
  let pu_code_lin = pu_c80 * 80 / (pu_c40 * 40)
  let pd_code_lin = pd_c80 * 80 / (pd_c40 * 40)
  echo "pu_code_lin = $&pu_code_lin"
  echo "pd_code_lin = $&pd_code_lin"
end
echo "pu40_code = $&pu40_code"
echo "pu40_ohm = $&pu40_ohm"
echo "pd40_code = $&pd40_code"
echo "pd40_ohm = $&pd40_ohm"
echo "pu60_code = $&pu60_code"
echo "pu60_ohm = $&pu60_ohm"
echo "pd60_code = $&pd60_code"
echo "pd60_ohm = $&pd60_ohm"
.endc
.end
