* dqs_path_tb: DQS receiver plus the two matched delay chains, at codes 0, 32 and 63.
* Source: as dqs_rx_tb (per line a kit BUFx4 into 4k / 1089 / 3267 ohm and 20 fF: 0.45-0.55 V at 8 GHz).
* Code: static levels through 1 kohm (about a kit buffer's output resistance; kit buffers with static
* inputs make this kit's transient crawl). Loads on each strobe: one sa_slicer clock input (its clock
* devices as a stand-in: tail NMOS nfin=16, four reset PMOS nfin=2) and the rx_demux clock pins
* (ck_r: one div2 clock input and one ser_latch ckb; ck_f: one ser_latch ck), with rx_demux's xl0 latch.
* dqs_path has its own supply vdut. .tran uses uic.
* Figures per code C: input crossing to the next ck_r rising edge (phase_ps_cC, the insertion delay modulo
* the 125 ps DQS period), ck_f rising edge minus ck_r rising edge minus the input's own half period
* (skew_ps_cC, ideal 0), ck_r and ck_f duty cycles, energy per bit of dqs_path at 16 Gb/s (energy_fj_bit_cC).
.include spice/dqs_path.sp
.param code=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
vdd vdd 0 {vdd}
vdut vddd 0 {vdd}
vp ip 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
vn in 0 pulse({vdd} 0 100p 15p 15p 47.5p 125p)
xbp 0 vdd ip bp BUFx4_ASAP7_75t_R
xbn 0 vdd in bn BUFx4_ASAP7_75t_R
rbt bp dqs_t 4k
rat vdd dqs_t 1089
rct dqs_t 0 3267
cpt dqs_t 0 20f
rbc bn dqs_c 4k
rac vdd dqs_c 1089
rcc dqs_c 0 3267
cpc dqs_c 0 20f
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}
vc4 c4 0 {b4*vdd}
vc5 c5 0 {b5*vdd}
rc0 c0 d0 1k
rc1 c1 d1 1k
rc2 c2 d2 1k
rc3 c3 d3 1k
rc4 c4 d4 1k
rc5 c5 d5 1k
xdut dqs_t dqs_c d0 d1 d2 d3 d4 d5 ck_r ck_f vddd 0 dqs_path
* sa_slicer clock stand-ins
nrt 0 ck_r 0 0 nmos_rvt l=20n nfin=16
nrp vdd ck_r vdd vdd pmos_rvt l=20n nfin=2 m=4
nft 0 ck_f 0 0 nmos_rvt l=20n nfin=16
nfp vdd ck_f vdd vdd pmos_rvt l=20n nfin=2 m=4
* rx_demux clock pins
xdv ck_r c4 c4b vdd 0 div2
xl0 0 ck_f ck_r l0 vdd 0 ser_latch
.ic v(xdv.s)=0
.tran 0.5p 1300p uic
.control
set codes = ( 0 32 63 )
foreach c $codes
  alterparam code=$c
  reset
  tran 0.5p 1300p uic
  let vh = 0.5*v(vdd)[0]
  meas tran tx when v(dqs_t)=v(dqs_c) rise=6
  meas tran ty when v(dqs_c)=v(dqs_t) rise=1 td=$&tx
  meas tran tr1 when v(ck_r)=$&vh rise=1 td=$&tx
  meas tran tf1 when v(ck_f)=$&vh rise=1 td=$&tr1
  meas tran tr0 when v(ck_r)=$&vh fall=1 td=$&tr1
  meas tran tr2 when v(ck_r)=$&vh rise=1 td=$&tr0
  meas tran tf0 when v(ck_f)=$&vh fall=1 td=$&tf1
  meas tran tf2 when v(ck_f)=$&vh rise=1 td=$&tf0
  meas tran idut avg i(vdut) from=$&tr1 to=$&tr2
  let dly = (tr1 - tx)*1e12
  let skew = (tf1 - tr1 - (ty - tx))*1e12
  let dutr = (tr0 - tr1)/(tr2 - tr1)*100
  let dutf = (tf0 - tf1)/(tf2 - tf1)*100
  let efj = -idut*v(vdd)[0]/16e9*1e15
  echo "phase_ps_c$c = $&dly"
  echo "skew_ps_c$c = $&skew"
  echo "duty_r_pct_c$c = $&dutr"
  echo "duty_f_pct_c$c = $&dutf"
  echo "energy_fj_bit_c$c = $&efj"
end
.endc
.end
