sa_slicer bench: 5 mV alternating input at 8 GHz, resolution, clock to q, vref kickback, energy, ck pin charge
* Topology: pulse -> BUFx4 (kit) -> 0 V ammeter -> ck pin. inp: PWL source behind 40 ohm with the 200 fF pad
* cap (the channel end), alternating vref +/- 5 mV every clock period (the hardest pattern for decision memory).
* inn: the real vref_dac at code 32 (vdd*112/160 = 0.49 V at 0.7 V), its 2 pF decap (inside vref_dac) on vref. Codes and trims
* are tied by kit TIEHI/TIELO cells. q and qb are each loaded by two INVx2 inputs (the rx demux latch inputs).
* The slicer runs from its own supply source vsl, so its energy per decision is measured alone.
* Decisions: ck rising edges 2..8 (the first edge after t=0 is left out). Threshold vdd/2 everywhere.
.param vcm={vdd*112/160} dvin=0.005
.csparam vdd_c={vdd}
vdd vdd 0 {vdd}
vsl vsl 0 {vdd}
xth 0 vdd hi TIEHIx1_ASAP7_75t_R
xtl 0 vdd lo TIELOx1_ASAP7_75t_R
xv lo lo lo lo lo hi vref vdd 0 vref_dac
vck ck0 0 pulse(0 {vdd} 20p 8p 8p 54.5p 125p)
xb 0 vdd ck0 ckb BUFx4_ASAP7_75t_R
cwk ckb 0 {wire_ff*cap_scale*1f}
vam ckb ck 0
vin src 0 pwl(0.0p {vcm+dvin} 72.5p {vcm+dvin} 82.5p {vcm-dvin} 197.5p {vcm-dvin} 207.5p {vcm+dvin} 322.5p {vcm+dvin} 332.5p {vcm-dvin} 447.5p {vcm-dvin} 457.5p {vcm+dvin} 572.5p {vcm+dvin} 582.5p {vcm-dvin} 697.5p {vcm-dvin} 707.5p {vcm+dvin} 822.5p {vcm+dvin} 832.5p {vcm-dvin} 947.5p {vcm-dvin} 957.5p {vcm+dvin})
rs src inp 40
cpad inp 0 200f
xs inp vref ck lo lo lo lo lo lo q qb vsl 0 sa_slicer
xl1 0 vdd q l1 INVx2_ASAP7_75t_R
xl2 0 vdd q l2 INVx2_ASAP7_75t_R
xl3 0 vdd qb l3 INVx2_ASAP7_75t_R
xl4 0 vdd qb l4 INVx2_ASAP7_75t_R
* The operating point of the trim varactors (gate on x, source and drain tied) is singular in ngspice's
* BSIM-CMG at Vgs = Vds = 0, so the run starts from initial conditions (uic): the inputs, vref and the
* precharged nodes are set, the rest settle before the first decision at about 30 ps.
.ic v(inp)={vcm+dvin} v(vref)={vcm} v(q)=0 v(qb)={vdd}
.tran 0.25p 1100p uic
.control
tran 0.25p 1100p uic
let vh=vdd_c/2
let tres=0
let tcq=0
let tcqmin=1
let errs=0
let k=2
while k < 9
  meas tran tck when v(ck)=$&vh rise=$&k
  meas tran tq when v(q)=$&vh cross=1 td=$&tck
  meas tran tqb when v(qb)=$&vh cross=1 td=$&tck
  meas tran to1 when v(xs.o1)=$&vh fall=1 td=$&tck
  meas tran to2 when v(xs.o2)=$&vh fall=1 td=$&tck
  let tdec=to1
  if to2 < to1
    let tdec=to2
  end
  let tslow=tq
  let tfast=tqb
  if tqb > tq
    let tslow=tqb
    let tfast=tq
  end
  if tdec-tck > tres
    let tres=tdec-tck
  end
  if tslow-tck > tcq
    let tcq=tslow-tck
  end
  if tfast-tck < tcqmin
    let tcqmin=tfast-tck
  end
  let tat=tslow+10e-12
  meas tran qv find v(q) at=$&tat
  let want=0
  if floor(k/2)*2 = k
    let want=1
  end
  let got=0
  if qv > vh
    let got=1
  end
  if got <> want
    let errs=errs+1
  end
  let k=k+1
end
meas tran tc2 when v(ck)=$&vh rise=2
meas tran tc8 when v(ck)=$&vh rise=8
meas tran isl integ i(vsl) from=$&tc2 to=$&tc8
meas tran vrmax max v(vref) from=$&tc2 to=$&tc8
meas tran vrmin min v(vref) from=$&tc2 to=$&tc8
let ta=tc2-20e-12
let tb=tc2+40e-12
let tcc=tc2+100e-12
meas tran qck integ i(vam) from=$&ta to=$&tb
meas tran qckf integ i(vam) from=$&tb to=$&tcc
let t_res_ps=tres*1e12
let t_cq_ps=tcq*1e12
let t_cq_min_ps=tcqmin*1e12
let energy_fj=-isl*vdd_c/6*1e15
let kick_mv=(vrmax-vrmin)*1000
let ck_cin_ff=qck/vdd_c*1e15
let ck_cin_fall_ff=-qckf/vdd_c*1e15
echo "t_res_ps = $&t_res_ps"
echo "t_cq_ps = $&t_cq_ps"
echo "t_cq_min_ps = $&t_cq_min_ps"
echo "errors = $&errs"
echo "decisions = 7"
echo "energy_fj = $&energy_fj"
echo "vref_kick_mv = $&kick_mv"
echo "ck_cin_ff = $&ck_cin_ff"
echo "ck_cin_fall_ff = $&ck_cin_fall_ff"
.endc
.end
