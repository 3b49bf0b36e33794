zq_cmp bench: input offset and one-clock resolution of the ZQ comparator at its next stage's load
* What: the input-referred offset of zq_cmp (the input difference inp - inn at which q flips) and the smallest input
* step that it resolves in one clock against the opposite decision of the clock before (the worst case for a latch
* that remembers its last decision), at the ZQ level's levels: both inputs at VDDQ/2.
* Load and sources (as the zq level gives them, spice/zq.sp): inn from a resistor divider of two {5k*res_scale} from
* VDDQ with its {200f*cap_scale} decoupling capacitor, inp from a stimulus source behind 120 ohm (the ZQ pad at its
* crossing: the 240 ohm reference in parallel with the replica's 240 ohm); ck from a 1 GHz source (20 ps edges)
* through 100 ohm; q into a kit INVx1_ASAP7_75t_R, the stand-in for the input of the logic's synchronizer flop (a kit
* buffer on ck and a kit DFFHQNx1_ASAP7_75t_R on q, clocked by ck, each stalled the ff run's time step at a clock
* edge). Every driven net carries {wire_ff*cap_scale*1f}.
* Run 1 (offset): inp = VDDQ/2 - 4 mV rising at 0.1 mV a clock to VDDQ/2 + 4 mV (80 clocks), then falling back
* (80 clocks). Decisions are taken at each rising ck edge k (k ns) and read 0.8 ns after it; the input difference
* v(inp) - v(inn) is read 10 ps before the edge. offset_up_mv: the difference at the first edge of the rising ramp
* whose decision is 1 after a decision 0 (the first decisions fall in the reference's settling from the start); offset_dn_mv: at the first edge of the falling ramp whose decision is 0. offset_mv = their
* mean (positive: zq_hi needs inp that much above inn), hyst_mv = up - dn (the decision's memory, plus up to the
* ramp's 0.1 mV step).
* Run 2 (resolution): inp = VDDQ/2 + offset_mv +/- d, the sign changing before each clock (each decision against the
* opposite one before it), for d = 4, 2, 1, 0.5, 0.25, 0.1 mV, 14 ns each; a run passes when its 8 decisions at
* edges 6..13 ns are all right (the reference settles from the start, 0.5 ns a time constant, before edge 6). resolution_mv = the smallest d whose run and every larger d's run pass (the
* bench fails when 4 mV does not). ck_q_ps: the worst delay from ck rising (VDD/2) to q crossing VDD/2 over the
* decisions of the 4 mV run.
* Figures print only after every transient has run to its end and every decision was read.
.param ofs=0 dres=4m
.option method=gear maxord=2
.option abstol=1e-11 klu
vdd vdd 0 pwl(0 0 50p {vdd})
vddq vddq 0 pwl(0 0 50p {vdd})
vck ckin 0 pulse(0 {vdd} 1n 20p 20p 480p 1n)
rck ckin ck 100
cck ck 0 {wire_ff*cap_scale*1f}
* reference divider (as in spice/zq.sp)
rr1 vddq vref {5k*res_scale}
rr2 vref 0 {5k*res_scale}
crf vref 0 {200f*cap_scale}
cwr vref 0 {wire_ff*cap_scale*1f}
* the compared input: run 1 a ramp, run 2 a square wave around the offset (selected by mode)
.param mode=1
vramp inr 0 pwl(0 0 50p {vdd/2 - 4m} 1.5n {vdd/2 - 4m} 81.5n {vdd/2 + 4m} 161.5n {vdd/2 - 4m})
vsq ins 0 pulse({vdd/2 + ofs - dres} {vdd/2 + ofs + dres} 1.7n 20p 20p 980p 2n)
rin1 inr inp {120*(mode)+1e9*(1-mode)}
rin2 ins inp {120*(1-mode)+1e9*(mode)}
cwi inp 0 {wire_ff*cap_scale*1f}
xc inp vref ck q vdd 0 zq_cmp
xld 0 vdd q qn INVx1_ASAP7_75t_R
cwq q 0 {wire_ff*cap_scale*1f}
cwqn qn 0 {wire_ff*cap_scale*1f}
.control
set noaskquit
* ---- run 1: offset
tran 1p 162n 0 4p uic
let tlast = time[length(time) - 1]
if tlast lt 162e-9 * 0.999
  echo "zq_cmp: run 1 stopped early; no figures"
  quit
end
meas tran vsup find v(vdd) at=5n
let vh = vsup / 2
let vd = v(inp) - v(vref)
let up = 1e9
let dn = 1e9
let seen0 = 0
let k = 2
let nread = 0
while k le 161
  let tq = k * 1e-9 + 0.8e-9
  let ts = k * 1e-9 - 10e-12
  meas tran qk find v(q) at=$&tq
  meas tran dk find vd at=$&ts
  let nread = nread + 1
  if k le 81 and up gt 1e8 and seen0 gt 0.5 and qk gt vh
    let up = dk
  end
  if qk lt vh
    let seen0 = 1
  end
  if k gt 81 and dn gt 1e8 and qk lt vh
    let dn = dk
  end
  let k = k + 1
end
if up gt 1e8 or dn gt 1e8
  echo "zq_cmp: no decision change on a ramp (up $&up, dn $&dn): the offset is beyond +-4 mV or q is stuck; no figures"
  quit
end
let offs = (up + dn) / 2
let offset_up_mv = 1000 * up
let offset_dn_mv = 1000 * dn
let offset_mv = 1000 * offs
let hyst_mv = 1000 * (up - dn)
* ---- run 2: resolution, d from 4 mV down (each run is a new plot: the state is kept in shell variables)
set s_up = "$&offset_up_mv"
set s_dn = "$&offset_dn_mv"
set s_off = "$&offset_mv"
set s_hyst = "$&hyst_mv"
set s_nread = "$&nread"
set s_res = "0"
set s_still = "1"
set s_ckq = "0"
set s_first = "1"
alterparam ofs = $&offs
alterparam mode = 0
foreach dj 4m 2m 1m 0.5m 0.25m 0.1m
  alterparam dres = $dj
  reset
  tran 1p 14n 0 4p uic
  let tlast = time[length(time) - 1]
  if tlast lt 14e-9 * 0.999
    echo "zq_cmp: run 2 stopped early at d = $dj; no figures"
    quit
  end
  meas tran vsup find v(vdd) at=5n
  let vh = vsup / 2
  let ckq = $s_ckq
  let first = $s_first
  let ok = 1
  let k = 6
  while k le 13
    let tq = k * 1e-9 + 0.8e-9
    meas tran qk find v(q) at=$&tq
    let want = 1 - (k - 2 * floor(k / 2))
    if want gt 0.5 and qk lt vh
      let ok = 0
    end
    if want lt 0.5 and qk gt vh
      let ok = 0
    end
    if first gt 0.5
      let tk = k * 1e-9 - 0.1e-9
      if want gt 0.5
        meas tran tqq when v(q)=$&vh rise=1 td=$&tk
      else
        meas tran tqq when v(q)=$&vh fall=1 td=$&tk
      end
      meas tran tck when v(ck)=$&vh rise=1 td=$&tk
      let dly = tqq - tck
      if dly lt 0 or dly gt 0.9e-9
        echo "zq_cmp: clock to q at edge $&k not found ($&dly s); no figures"
        quit
      end
      if dly gt ckq
        let ckq = dly
      end
    end
    let k = k + 1
  end
  echo "zq_cmp: d = $dj V: decisions right: $&ok"
  if first gt 0.5 and ok lt 0.5
    echo "zq_cmp: 4 mV is not resolved in one clock; no figures"
    quit
  end
  let still = $s_still
  if ok lt 0.5
    let still = 0
  end
  if still gt 0.5
    set s_res = "$dj"
  end
  set s_still = "$&still"
  set s_ckq = "$&ckq"
  set s_first = "0"
end
let resolution_mv = 1000 * $s_res
let ck_q_ps = 1e12 * $s_ckq
echo "zq_cmp: $s_nread decisions read on the ramps"
echo "offset_up_mv = $s_up"
echo "offset_dn_mv = $s_dn"
echo "offset_mv = $s_off"
echo "hyst_mv = $s_hyst"
echo "resolution_mv = $&resolution_mv"
echo "ck_q_ps = $&ck_q_ps"
.endc
.end
