* rx_demux_tb: 1:8 receive demultiplexer with a known 16 Gb/s pattern (PRBS7 bits split into the
* ck_r stream q_r and the ck_f stream q_f), strobes and data from kit buffers with real edges.
* Strobes: 8 GHz complementary pulses behind BUFx4 (ck_r source edge k at 100 ps + k*125 ps, ck_f 62.5 ps
* later). Strobe numbering: ck_r edge 0 is the first ck_r rising edge after the uic start (about 110 ps),
* ck_f edge k the ck_f rising edge 62.5 ps after ck_r edge k.
* Data: q_r bit k leaves its PWL source tq after ck_r source edge k (8 ps ramp), q_f bit k tq after ck_f
* source edge k, both behind a BUFx4: the slicers' clock-to-q. tq = 18 ps (default) gives a launch delay
* of about 20 ps at the rx_demux pins (printed: launch_r_ps, launch_f_ps, 50 % of q to 50 % of its strobe).
* The window of launch delay over which the demux still reads every bit is found by rerunning with
* --at tq=... (see the figures in the report of this deck's last characterisation).
* Loads: b0..b7 and ck2_rx each drive a kit INVx1 (the des8to16 flop input it feeds); rx_demux has its
* own supply vdut (energy).
* Reference divider state: .ic v(xdut.xd4.s)=0 v(xdut.xd2.s)=0. With uic, c4 (the xd2 clock) starts at
* 0 V and rises at power-up, so xd2 toggles once at t = 0 and ck2_rx falls once at about 64 ps before any
* strobe: that power-up fall is ck2_rx falling edge 1 in this deck's count.
* The deck reads b0..b7 at each ck2_rx falling edge j from the 3rd on and compares them with pattern
* word j-3 (bits 8(j-3) .. 8(j-3)+7 in time order): errors counts the wrong bits, bits the bits compared.
* Figures besides errors/bits: energy_fj_bit; word0_read_ps (time of the falling edge that reads word 0,
* strobes ck_r/ck_f edges 0..3); ck2_rise_ps (the ck2_rx rising edge 250 ps before it) and
* ck2_from_ckr5_ps (that rise minus ck_r edge 5, the ck_r edge whose divider chain makes it);
* b_from_ck2_min_ps / b_from_ck2_max_ps (earliest and latest b change after its ck2_rx rising edge, over the
* words read) and b_valid_before_read_ps (the read edge minus the latest b change: the setup slack offered).
* .tran uses uic (start from zero, no operating point: the kit's extracted cells make the op solver fail).
.include spice/rx_demux.sp
vdd vdd 0 {vdd}
vdut vddd 0 {vdd}
vckr ickr 0 pulse(0 {vdd} 100p 8p 8p 54.5p 125p)
vckf ickf 0 pulse({vdd} 0 100p 8p 8p 54.5p 125p)
xbr 0 vdd ickr ck_r BUFx4_ASAP7_75t_R
xbf 0 vdd ickf ck_f BUFx4_ASAP7_75t_R
* q_r/q_f pattern: PRBS7 (x^7+x^6+1, seed 0x7f), bit 2k on q_r (strobe: ck_r rising edge k), bit 2k+1 on q_f
* (ck_f rising edge k), 60 bits written, 56 compared; S = 00000010000011000010100011110010001011001110101001111101000011100010010011011010
vqr dqr 0 pwl(0p {0*vdd} 415p {0*vdd} 423p {1*vdd} 540p {1*vdd} 548p {0*vdd} 790p {0*vdd} 798p {1*vdd} 915p {1*vdd} 923p {0*vdd} 1165p {0*vdd} 1173p {1*vdd} 1415p {1*vdd} 1423p {0*vdd} 1540p {0*vdd} 1548p {1*vdd} 1790p {1*vdd} 1798p {0*vdd} 1915p {0*vdd} 1923p {1*vdd} 2040p {1*vdd} 2048p {0*vdd} 2165p {0*vdd} 2173p {1*vdd} 2415p {1*vdd} 2423p {0*vdd} 2540p {0*vdd} 2548p {1*vdd} 3040p {1*vdd} 3048p {0*vdd} 3165p {0*vdd} 3173p {1*vdd} 3415p {1*vdd} 3423p {0*vdd}) td={tq+60p}
vqf dqf 0 pwl(0p {0*vdd} 852.5p {0*vdd} 860.5p {1*vdd} 977.5p {1*vdd} 985.5p {0*vdd} 1602.5p {0*vdd} 1610.5p {1*vdd} 1852.5p {1*vdd} 1860.5p {0*vdd} 2352.5p {0*vdd} 2360.5p {1*vdd} 2477.5p {1*vdd} 2485.5p {0*vdd} 2602.5p {0*vdd} 2610.5p {1*vdd} 2727.5p {1*vdd} 2735.5p {0*vdd} 3102.5p {0*vdd} 3110.5p {1*vdd} 3602.5p {1*vdd} 3610.5p {0*vdd}) td={tq+60p}
xbqr 0 vdd dqr q_r BUFx4_ASAP7_75t_R
xbqf 0 vdd dqf q_f BUFx4_ASAP7_75t_R
xdut q_r q_f ck_r ck_f b0 b1 b2 b3 b4 b5 b6 b7 ck2_rx vddd 0 rx_demux
xl0 0 vdd b0 nb0 INVx1_ASAP7_75t_R
xl1 0 vdd b1 nb1 INVx1_ASAP7_75t_R
xl2 0 vdd b2 nb2 INVx1_ASAP7_75t_R
xl3 0 vdd b3 nb3 INVx1_ASAP7_75t_R
xl4 0 vdd b4 nb4 INVx1_ASAP7_75t_R
xl5 0 vdd b5 nb5 INVx1_ASAP7_75t_R
xl6 0 vdd b6 nb6 INVx1_ASAP7_75t_R
xl7 0 vdd b7 nb7 INVx1_ASAP7_75t_R
xlc 0 vdd ck2_rx nck2 INVx1_ASAP7_75t_R
.param tq=18p
.ic v(xdut.xd4.s)=0 v(xdut.xd2.s)=0
.tran 1p 5100p uic
.control
run
let vh = 0.5*v(vdd)[0]
compose pat values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0
let errors = 0
let nbits = 0
let cqmin = 1
let cqmax = 0
let j = 3
while j < 10
  meas tran tj when v(ck2_rx)=$&vh fall=$&j
  let tw = tj - 300e-12
  meas tran tu when v(ck2_rx)=$&vh rise=1 td=$&tw
  let i = 0
  while i < 8
    let idx = 8*(j-3) + i
    meas tran vb find v(b$&i) at=$&tj
    let got = vb gt vh
    let want = pat[idx]
    if got ne want
      let errors = errors + 1
    end
    let nbits = nbits + 1
    let tb = 1
    meas tran tb when v(b$&i)=$&vh cross=1 td=$&tu
    if tb lt tj
      let dq = tb - tu
      if dq lt cqmin
        let cqmin = dq
      end
      if dq gt cqmax
        let cqmax = dq
      end
    end
    let i = i + 1
  end
  let j = j + 1
end
meas tran t3 when v(ck2_rx)=$&vh fall=3
meas tran t9 when v(ck2_rx)=$&vh fall=9
meas tran tu3 when v(ck2_rx)=$&vh rise=1 td=750p
meas tran tk5 when v(ck_r)=$&vh rise=6 td=50p
meas tran idut avg i(vdut) from=$&t3 to=$&t9
meas tran tqr when v(q_r)=$&vh rise=1 td=50p
meas tran tcr when v(ck_r)=$&vh rise=4 td=50p
meas tran tqf when v(q_f)=$&vh rise=1 td=200p
meas tran tcf when v(ck_f)=$&vh rise=7 td=120p
let energy_fj_bit = -idut*v(vdd)[0]/16e9*1e15
let word0_read_ps = t3*1e12
let ck2_rise_ps = tu3*1e12
let ck2_from_ckr5_ps = (tu3 - tk5)*1e12
let launch_r_ps = (tqr - tcr)*1e12
let launch_f_ps = (tqf - tcf)*1e12
let b_from_ck2_min_ps = cqmin*1e12
let b_from_ck2_max_ps = cqmax*1e12
let b_valid_before_read_ps = (t3 - tu3)*1e12 - b_from_ck2_max_ps
echo "launch_r_ps = $&launch_r_ps"
echo "launch_f_ps = $&launch_f_ps"
echo "word0_read_ps = $&word0_read_ps"
echo "ck2_rise_ps = $&ck2_rise_ps"
echo "ck2_from_ckr5_ps = $&ck2_from_ckr5_ps"
echo "b_from_ck2_min_ps = $&b_from_ck2_min_ps"
echo "b_from_ck2_max_ps = $&b_from_ck2_max_ps"
echo "b_valid_before_read_ps = $&b_valid_before_read_ps"
echo "energy_fj_bit = $&energy_fj_bit"
echo "errors = $&errors"
echo "bits = $&nbits"
.endc
.end
