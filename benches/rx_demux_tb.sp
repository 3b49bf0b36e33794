* rx_demux_tb: 1:8 receive demultiplexer with a known 16 Gb/s pattern (PRBS7 bits split into the
* ck_r stream q_r and the ck_f stream q_f), strobes and data from kit buffers with real edges.
* Strobes: 8 GHz complementary pulses behind BUFx4 (ck_r rises at 100 ps + k*125 ps, ck_f 62.5 ps later).
* q_r bit k is launched about 30 ps after ck_r edge k (PWL 18 ps + the BUFx4 delay), q_f bit k 30 ps
* after ck_f edge k: the timing of the slicers' SR-latch outputs. Loads: b0..b7 and ck2_rx each drive
* a kit INVx1 (the des8to16 flop input it feeds); rx_demux has its own supply vdut (energy).
* Reference divider state: .ic v(xdut.xd4.s)=0 v(xdut.xd2.s)=0. The deck reads b0..b7 at each ck2_rx
* falling edge from the 3rd on and compares them with pattern word j-3 (bits 8(j-3) .. 8(j-3)+7 in time
* order): errors counts the wrong bits, bits the bits compared.
* .tran uses uic (start from zero, no operating point: the kit's extracted cells make the op solver fail).
.include spice/rx_demux.sp
vdd vdd 0 {vdd}
vdut vddd 0 {vdd}
vckr ickr 0 pulse(0 {vdd} 100p 8p 8p 54.5p 125p)
vckf ickf 0 pulse({vdd} 0 100p 8p 8p 54.5p 125p)
xbr 0 vdd ickr ck_r BUFx4_ASAP7_75t_R
xbf 0 vdd ickf ck_f BUFx4_ASAP7_75t_R
* q_r/q_f pattern: PRBS7 (x^7+x^6+1, seed 0x7f), 80 bits, S = 00000010000011000010100011110010001011001110101001111101000011100010010011011010
vqr dqr 0 pwl(0 {0*vdd} 493p {0*vdd} 501p {1*vdd} 618p {1*vdd} 626p {0*vdd} 868p {0*vdd} 876p {1*vdd} 993p {1*vdd} 1001p {0*vdd} 1243p {0*vdd} 1251p {1*vdd} 1493p {1*vdd} 1501p {0*vdd} 1618p {0*vdd} 1626p {1*vdd} 1868p {1*vdd} 1876p {0*vdd} 1993p {0*vdd} 2001p {1*vdd} 2118p {1*vdd} 2126p {0*vdd} 2243p {0*vdd} 2251p {1*vdd} 2493p {1*vdd} 2501p {0*vdd} 2618p {0*vdd} 2626p {1*vdd} 3118p {1*vdd} 3126p {0*vdd} 3243p {0*vdd} 3251p {1*vdd} 3493p {1*vdd} 3501p {0*vdd} 3868p {0*vdd} 3876p {1*vdd} 4118p {1*vdd} 4126p {0*vdd} 4243p {0*vdd} 4251p {1*vdd} 4368p {1*vdd} 4376p {0*vdd} 4618p {0*vdd} 4626p {1*vdd} 4743p {1*vdd} 4751p {0*vdd} 4868p {0*vdd} 4876p {1*vdd})
vqf dqf 0 pwl(0 {0*vdd} 930.5p {0*vdd} 938.5p {1*vdd} 1056p {1*vdd} 1064p {0*vdd} 1681p {0*vdd} 1689p {1*vdd} 1931p {1*vdd} 1939p {0*vdd} 2431p {0*vdd} 2438p {1*vdd} 2556p {1*vdd} 2564p {0*vdd} 2680p {0*vdd} 2688p {1*vdd} 2806p {1*vdd} 2814p {0*vdd} 3181p {0*vdd} 3189p {1*vdd} 3681p {1*vdd} 3689p {0*vdd} 3931p {0*vdd} 3939p {1*vdd} 4056p {1*vdd} 4064p {0*vdd} 4430p {0*vdd} 4438p {1*vdd} 4556p {1*vdd} 4564p {0*vdd} 4681p {0*vdd} 4689p {1*vdd} 4931p {1*vdd} 4939p {0*vdd})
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
.ic v(xdut.xd4.s)=0 v(xdut.xd2.s)=0
.tran 1p 5100p uic
.control
run
let vh = 0.5*v(vdd)[0]
compose pat values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0
let errors = 0
let nbits = 0
let j = 3
while j < 10
  meas tran tj when v(ck2_rx)=$&vh fall=$&j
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
    let i = i + 1
  end
  let j = j + 1
end
meas tran t3 when v(ck2_rx)=$&vh fall=3
meas tran t9 when v(ck2_rx)=$&vh fall=9
meas tran idut avg i(vdut) from=$&t3 to=$&t9
let energy_fj_bit = -idut*v(vdd)[0]/16e9*1e15
let latency_ps = (t3 - 100e-12)*1e12
echo "errors = $&errors"
echo "bits = $&nbits"
echo "energy_fj_bit = $&energy_fj_bit"
echo "word0_read_ps = $&latency_ps"
.endc
.end
