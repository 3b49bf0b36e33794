tx_drv bench: pull-up and pull-down impedance of the whole driver over the 7-bit side code
* Two tx_drv instances with static data: xdu holds dm = dpre = dpost high (a TIEHIx1 cell), so its enabled pull-up
* legs conduct, and xdd holds them low (a TIELOx1 cell), so its enabled pull-down legs conduct; every sel_pre/sel_post
* is tied low (main cursor) and the unused side's enables are tied low. Each pad is held at VDDQ/2 by its own source,
* the instrument, and the leg current is read through it: R_pu = (VDDQ - Vpad) / I, R_pd = Vpad / I.
* The 7-bit codes cu (pull-up) and cd (pull-down) set the 18-bit hybrid side code as the alu gives it: bit 0 = quarter
* slice, bit 1 = half, bit 2 = one full slice (binary, the code's low three bits), bits 3..17 = the thermometer of
* code >> 3 (two full slices each). Each enable is a DC level behind a kit BUFx4_ASAP7_75t_R, the register's stand-in.
* The control loop steps the code from 24 to 127 (alterparam, reset, op) with pull-up and pull-down at the same code.
* Figures (ohm): pu_ohm_cNN / pd_ohm_cNN at the codes 24, 32, ..., 120 and 127; the codes nearest 40 and 60 ohm on each
* side with their impedance (pu40_code, pu40_ohm, pd40_code, pd40_ohm, pu60_code, pu60_ohm, pd60_code, pd60_ohm);
* the linearity of the code: pu_ohm_c80 * 80 / (pu_ohm_c40 * 40) (pu_code_lin, pd_code_lin; 1 for an exactly linear code).
* The figures print once, after the whole loop.
.include spice/tx_drv.sp
.param cu = 80
.param cd = 80
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
* static data and unused controls from kit tie cells
xthi 0 vdd hi TIEHIx1_ASAP7_75t_R
xtlo 0 vdd lo TIELOx1_ASAP7_75t_R
* the two 18-bit side codes, each bit a DC level behind a kit buffer
vpuc0 puc0 0 {vdd*(floor(cu/1)-2*floor(cu/2))}
vpuc1 puc1 0 {vdd*(floor(cu/2)-2*floor(cu/4))}
vpuc2 puc2 0 {vdd*(floor(cu/4)-2*floor(cu/8))}
vpuc3 puc3 0 {(floor(cu/8) >= 1) ? vdd : 0}
vpuc4 puc4 0 {(floor(cu/8) >= 2) ? vdd : 0}
vpuc5 puc5 0 {(floor(cu/8) >= 3) ? vdd : 0}
vpuc6 puc6 0 {(floor(cu/8) >= 4) ? vdd : 0}
vpuc7 puc7 0 {(floor(cu/8) >= 5) ? vdd : 0}
vpuc8 puc8 0 {(floor(cu/8) >= 6) ? vdd : 0}
vpuc9 puc9 0 {(floor(cu/8) >= 7) ? vdd : 0}
vpuc10 puc10 0 {(floor(cu/8) >= 8) ? vdd : 0}
vpuc11 puc11 0 {(floor(cu/8) >= 9) ? vdd : 0}
vpuc12 puc12 0 {(floor(cu/8) >= 10) ? vdd : 0}
vpuc13 puc13 0 {(floor(cu/8) >= 11) ? vdd : 0}
vpuc14 puc14 0 {(floor(cu/8) >= 12) ? vdd : 0}
vpuc15 puc15 0 {(floor(cu/8) >= 13) ? vdd : 0}
vpuc16 puc16 0 {(floor(cu/8) >= 14) ? vdd : 0}
vpuc17 puc17 0 {(floor(cu/8) >= 15) ? vdd : 0}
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
vpdc0 pdc0 0 {vdd*(floor(cd/1)-2*floor(cd/2))}
vpdc1 pdc1 0 {vdd*(floor(cd/2)-2*floor(cd/4))}
vpdc2 pdc2 0 {vdd*(floor(cd/4)-2*floor(cd/8))}
vpdc3 pdc3 0 {(floor(cd/8) >= 1) ? vdd : 0}
vpdc4 pdc4 0 {(floor(cd/8) >= 2) ? vdd : 0}
vpdc5 pdc5 0 {(floor(cd/8) >= 3) ? vdd : 0}
vpdc6 pdc6 0 {(floor(cd/8) >= 4) ? vdd : 0}
vpdc7 pdc7 0 {(floor(cd/8) >= 5) ? vdd : 0}
vpdc8 pdc8 0 {(floor(cd/8) >= 6) ? vdd : 0}
vpdc9 pdc9 0 {(floor(cd/8) >= 7) ? vdd : 0}
vpdc10 pdc10 0 {(floor(cd/8) >= 8) ? vdd : 0}
vpdc11 pdc11 0 {(floor(cd/8) >= 9) ? vdd : 0}
vpdc12 pdc12 0 {(floor(cd/8) >= 10) ? vdd : 0}
vpdc13 pdc13 0 {(floor(cd/8) >= 11) ? vdd : 0}
vpdc14 pdc14 0 {(floor(cd/8) >= 12) ? vdd : 0}
vpdc15 pdc15 0 {(floor(cd/8) >= 13) ? vdd : 0}
vpdc16 pdc16 0 {(floor(cd/8) >= 14) ? vdd : 0}
vpdc17 pdc17 0 {(floor(cd/8) >= 15) ? vdd : 0}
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
* the instruments: each pad held at VDDQ/2
vpadu padu 0 {vdd/2}
vpadd padd 0 {vdd/2}
.control
let cstart = 24
let cstop = 30
let c = cstart
let e_pu40 = 1e9
let e_pd40 = 1e9
let e_pu60 = 1e9
let e_pd60 = 1e9
let sel = 0
let nok = 0
while c le cstop
  alterparam cu = $&c
  alterparam cd = $&c
  reset
  op
  let rpu = (v(vddq) - v(padu)) / i(vpadu)
  let rpd = -v(padd) / i(vpadd)
  let nok = nok + 1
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
  let m8 = c - 8 * floor(c / 8)
  if m8 eq 0 or c eq 127
    let sel = sel + 1
    set cname = "$&c"
    let pu_sel_{$cname} = rpu
    let pd_sel_{$cname} = rpd
  end
  let c = c + 1
end
echo "codes_run = $&nok"
foreach cc 24 32 40 48 56 64 72 80 88 96 104 112 120 127
  echo "pu_ohm_c$cc = $&pu_sel_{$cc}"
  echo "pd_ohm_c$cc = $&pd_sel_{$cc}"
end
let pu_code_lin = pu_c80 * 80 / (pu_c40 * 40)
let pd_code_lin = pd_c80 * 80 / (pd_c40 * 40)
echo "pu_code_lin = $&pu_code_lin"
echo "pd_code_lin = $&pd_code_lin"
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
