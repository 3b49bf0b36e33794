vref_dac bench: DC transfer at 12 of the 64 codes: range, step, INL and DNL (endpoint line), ladder current
* Codes run (one operating point each; the 12 took 32 s at tt here, all 64 took about 4 minutes):
*   0 1 15 16 31 32 33 34 47 48 62 63: both ends (range, the endpoint line), the bit-0 step at the bottom and
*   top, the three carries of the upper bits (15-16, 31-32, 47-48: where a tree or ladder error shows), and
*   32..34 around the receive eye centre (0.49 V and 0.50 V at 0.7 V).
* step_mv = (v(63) - v(0)) / 63. INL: the worst |deviation from the endpoint line| over the 12 codes run.
* DNL: the worst |step / lsb - 1| over the adjacent pairs run (0-1, 15-16, 31-32, 32-33, 33-34, 47-48, 62-63),
*   not over all 63 steps. code_0v49 / code_0v50: the nearest code on the measured endpoint line.
* Each code pin is driven by a kit BUFx4 from a DC source (0 or vdd, set per code by alterparam). vref is loaded
* by the input devices of the two slicers it feeds (NMOS nfin=10 each, gate on vref, the slicer M2, biased
* from vdd through 20 kohm so that the device conducts as in the slicer); the
* slicer itself is not used here because with its former trim varactors ngspice's operating point was
* singular (docs/failures.md, Receiver). The slicer's trim is now switched fingers of the input pair
* (cells/sa_slicer.sch), and its fingers gated by inn add to vref's load beyond M2's; this bench has not been
* changed or run since, nor the operating point tried with the slicer itself.
* vddq comes from its own source so the ladder current is measured alone. Settling is not measured.
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
.csparam vdd_c={vdd}
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vc0 s0 0 {b0*vdd}
vc1 s1 0 {b1*vdd}
vc2 s2 0 {b2*vdd}
vc3 s3 0 {b3*vdd}
vc4 s4 0 {b4*vdd}
vc5 s5 0 {b5*vdd}
xb0 0 vdd s0 c0 BUFx4_ASAP7_75t_R
xb1 0 vdd s1 c1 BUFx4_ASAP7_75t_R
xb2 0 vdd s2 c2 BUFx4_ASAP7_75t_R
xb3 0 vdd s3 c3 BUFx4_ASAP7_75t_R
xb4 0 vdd s4 c4 BUFx4_ASAP7_75t_R
xb5 0 vdd s5 c5 BUFx4_ASAP7_75t_R
xd c0 c1 c2 c3 c4 c5 vref vddq 0 vref_dac
Nl1 vdd vref t1 0 nmos_rvt l=20n nfin=10
Nl2 vdd vref t2 0 nmos_rvt l=20n nfin=10
rl1 t1 0 {20k*res_scale}
rl2 t2 0 {20k*res_scale}
.control
setplot const
compose codes values 0 1 15 16 31 32 33 34 47 48 62 63
let n=length(codes)
let v=vector(n)
let iq=0
let i=0
while i < n
  setplot const
  let bb=codes[i]
  let j=0
  while j < 6
    let bit=bb-2*floor(bb/2)
    alterparam b$&j = $&bit
    let bb=floor(bb/2)
    let j=j+1
  end
  reset
  op
  let const.v[const.i]=v(vref)
  let const.iq=-i(vddq)
  setplot const
  let i=i+1
end
let lsb=(v[n-1]-v[0])/(codes[n-1]-codes[0])
let inl=0
let dnl=0
let k=0
while k < n
  let e=abs((v[k]-v[0])/lsb-(codes[k]-codes[0]))
  if e > inl
    let inl=e
  end
  if k > 0
    if codes[k]-codes[k-1] = 1
      let d=abs((v[k]-v[k-1])/lsb-1)
      if d > dnl
        let dnl=d
      end
    end
  end
  let k=k+1
end
let vmin_v=v[0]
let vmax_v=v[n-1]
let step_mv=lsb*1000
let lo_frac=v[0]/vdd_c
let hi_frac=v[n-1]/vdd_c
let code32_v=v[5]
let code33_v=v[6]
let code34_v=v[7]
let c049=floor((0.49-v[0])/lsb+0.5)
let c050=floor((0.50-v[0])/lsb+0.5)
let iladder_ua=iq*1e6
echo "vref_min_v = $&vmin_v"
echo "vref_max_v = $&vmax_v"
echo "vref_code32_v = $&code32_v"
echo "vref_code33_v = $&code33_v"
echo "vref_code34_v = $&code34_v"
echo "code_0v49 = $&c049"
echo "code_0v50 = $&c050"
echo "range_lo_frac = $&lo_frac"
echo "range_hi_frac = $&hi_frac"
echo "step_mv = $&step_mv"
echo "inl_lsb = $&inl"
echo "dnl_lsb = $&dnl"
echo "codes_run = $&n"
echo "ladder_ua = $&iladder_ua"
.endc
.end
