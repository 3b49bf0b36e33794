// seq: the training sequencer of the byte. From `start` it runs, in this order:
//   1. ZQ pull-up search: the pull-up replica against the external 240 ohm reference (zq_sel = 0);
//   2. ZQ pull-down search: the pull-down replica against a copy of the pull-up replica set to the
//      pull-up code just found (zq_sel = 1);
//      each ZQ search runs twice: first with the comparator's inputs as drawn (zq_swap = 0), then with
//      them exchanged (zq_swap = 1: the comparator compares the reference against the node) and its
//      decision inverted. An offset of the comparator moves the two passes' crossings by about the
//      same amount either way (chopping; with the byte's fixed-seed mismatch the comparator's offset
//      is about 11 mV, five codes at code 80). Each pass ends on an adjacent pair (a, a + 1) with its
//      own crossing inside, so the crossing without offset lies within half a code of
//      x = (a1 + a2 + 1) / 2, the mean of the two pairs' middles, and the result is the code nearest
//      it (function nearest):
//        - a1 + a2 odd: x is a code, the nearer of the pair around the crossing, whatever the offset;
//        - a1 + a2 even (a tie; every time the offset is under half a code): x lies half way between
//          two codes. The decisions do not tell which is nearer; the node's voltage bends over the
//          offset's span (it saturates towards the strong codes), which puts x a little on the strong
//          side of the crossing, so the weaker is kept (on the corners' replica tables with offsets
//          up to 12 mV either way, the nearer in 57 to 62 % of ties; tests/test_logic_bench.py).
//      The pull-down is matched to the pull-up copy at the pull-up's result, and on a pull-up tie
//      that copy is about half a code weaker than the code that matches the reference; keeping the
//      weaker on both sides then puts the pull-down up to two codes weak. So the pull-down's x is
//      taken half a code stronger after a pull-up tie (pu_tie): its result is the code nearest the
//      one that matches the reference through the copy (a pull-down tie after a pull-up tie goes to
//      the stronger code; a pull-down without a tie after one, half way again, to the weaker). With
//      an offset under half a code both searches tie, and the pull-down lies within one code of the
//      reference's match where it lay up to two codes weak (on the corners' replica tables spread by
//      +-3 %: worst 1.05 codes where it was 2.05; with offsets up to 12 mV either way 1.22 where it
//      was 1.81, 0.31 to 0.34 codes on average where it was 0.48 to 0.57; tests/test_logic_bench.py);
//   3. the ALU step: the slice enables of the driver and the ODT of every channel are loaded from the
//      new codes and the channel's tap and drive settings (one clocked alu inside this module, run
//      channel after channel; see "The ALU step" below);
//   4. the offset trim of the rising-edge slicer, then of the falling-edge slicer, of each lane in turn
//      (trim_cal = 1: the receivers put both inputs of their slicers at the same level);
//   5. with rd_en = 1 at the start (byte_top: CTRL rd_train), the read training (see "Read training"
//      below): the delay search (P_RD), every DQ lane's DQS delay code scanned coarsely at once against
//      its own PRBS checker, each lane's window found on its own (per-bit deskew across the byte), then
//      the Vref search (P_RV) at each lane's coarse centre, a fine scan of each window's edges at the
//      trained Vref (still P_RV) and the centre from them, and one write of every lane's trained pair
//      into the register bank selected (rtl/regs.sv). With rd_en = 0 the sequence ends after step 4, in the
//      clocks it took before read training (12,643 for the byte).
//
// Every search is one bisection on a decision that is monotone in the code, with its direction read
// from the two ends of the range: the decision is sampled at index 0 and at the top index (127 for a
// ZQ code, 62 for a trim, whose index is t + 31), the two must differ, and then the interval
// [lo, hi] with dec(lo) = dec(0) and dec(hi) /= dec(0) is halved until hi = lo + 1. The crossing is
// then always between two adjacent codes, whatever the plant's polarity; a table that is not
// monotone still ends on an adjacent pair whose decisions differ.
//   - pull-up:   dec = zq_hi (inverted while zq_swap = 1), 1 when the replica is too strong (R_pu
//                below the reference). It must read 0 at code 0 (all legs off) and 1 at code 127.
//                Result: lo, the strongest code that is not too strong (R_pu just above the reference;
//                within one code of the crossing).
//   - pull-down: dec = zq_hi (inverted while zq_swap = 1), 1 when the pull-down replica is too weak
//                (R_pd above R_pu). It must read 1 at code 0 and 0 at code 127. Result: lo, the
//                strongest code that is still too weak.
//   - trim:      dec = q (1 when the slicer's offset is below zero). Either polarity: the ends must
//                differ. Result: the nearer of the final pair (lo, hi) to zero offset, as far as the
//                decisions tell: each decision's count of ones among its VOTES samples is kept for lo
//                and for hi (ones_lo, ones_hi), and the slicer's own input noise makes the count at a
//                code whose offset lies within about two noise sigmas of zero fall short of 0 or
//                VOTES, the nearer the offset the closer to VOTES / 2. The code whose count lies
//                nearer VOTES / 2 (|2 ones - VOTES| the smaller) is kept; where the two are equal
//                (both counts 0 or VOTES: an offset beyond the noise on both sides, which the
//                decisions cannot rank) the first trim past the crossing counted from t = -31 (hi).
//                Where the noise reaches the decisions at one code of the pair, that code is kept
//                unless the counts' own spread reverses their order; otherwise the offset left is at
//                most one trim step, as before (with 2 mV rms, the specification's noise at the slicer
//                input, an offset 0.3 mV from zero gives on average 8.4 ones of 15 and one 2.7 mV from
//                zero 1.3 (or 13.7): tests/test_logic_run.py test_trim_keeps_the_nearer_code keeps the
//                nearer in both orders at three seeds). Trim code: [4:0] = |t|, [5] = 1 for t < 0.
// Each decision is the majority of VOTES samples of the comparator (zq_hi, q_r or q_f) taken on
// consecutive clocks after a settle wait from the code change: SETTLE_CYCLES clocks for a ZQ code,
// TRIM_SETTLE_CYCLES for a trim.
//
// SETTLE_CYCLES default 128: the seq runs on the 1 GHz word clock, and 128 ns are seven time
// constants (a settling error under 1/1000 of a step, well under half a code of 1/128) of the 240 ohm
// reference with 76 pF on the ZQ pad, ten times a pad and package of a few pF.
// TRIM_SETTLE_CYCLES default 32 (32 ns), from the sa_slicer bench (benches/sa_slicer_tb.sp): there a
// new trim code reaches the slicer's trim pins through a kit BUFx4 40 ps after a clock edge and the
// decision 85 ps later already takes that code's threshold (the bench's transfer and steps are read
// that way), so the trim's switched fingers settle within 85 ps: 32 ns is 376 times that. The slower
// part is the input after a code change: the fingers' gates hang on inp and inn, so a code change
// moves their charge, and inn is the Vref DAC's node. On that bench inn is a Thevenin stand-in for the
// DAC (its ladder's resistance with the 2 pF decap), and its node moves by 0.25 mV peak to peak over
// twelve decisions through codes +31, -31 and 0 (vref_kick_mv at tt, its header's run), a tenth of the
// mean trim step (about 2.7 mV). The DAC as drawn reaches its decap through the transmission-gate tree
// of its code and settles far more slowly than that stand-in: 32 ns does not settle its node after a
// trim's kick, and the kick's size and decay on the DAC as drawn are not measured (the trim_loop bench,
// benches/trim_loop.py, decides each trim on rx_dq with its own DAC, but each decision in a run of its
// own from the node's level, so no kick carries from one decision to the next).
// The whole training with one lane is 36 ZQ decisions of 144 clocks (SETTLE_CYCLES, VOTES and one
// clock to decide; 9 a ZQ search's pass, four passes), 16 trim decisions of 48 (8 a trim), one clock
// more after each decision inside the interval (S_STEP: 7 a ZQ pass, 6 a trim) and the ALU step: 6127
// clocks, 6.1 us (tests/test_logic_run.py); the byte's eight lanes 12643, and 23,465 with the read
// training (below).
//
// Read training: three scans, every lane's codes under test set at once (byte_top steers the DQ lanes'
// dly_code and vref_code outputs to rd_dly and rd_vref while rd_on):
//   P_RD, the coarse delay scan: every second delay code, k = 0, 2, .. 62 (32 steps), on every lane,
//     with each lane's register Vref on rd_vref: each lane's window (the pass run kept, below);
//   P_RV, the Vref scan: Vref k = 0..63 on every lane, each at its coarse window's centre on rd_dly;
//   then, still in P_RV (`fine` set), the fine delay scan: each lane at its trained Vref, each edge of
//     its coarse window scanned at every code from RD_FIN codes inside it to RD_FOUT outside (the first
//     edge from first + RD_FIN down to first - RD_FOUT, then the last from last - RD_FIN up to
//     last + RD_FOUT; 2 (RD_FIN + RD_FOUT + 1) = 18 steps, each lane at its own code), which gives the
//     window's first and last code at full resolution and at the trained level, and its centre.
// Each step restarts every checker (rd_restart, a pulse: in byte_top the toggle of CTRL prbs_load into
// ck1_rx), waits RD_SETTLE clocks, takes each lane's lock and error count as the status crossing shows
// them (rd_lock, rd_errs: u_rx_stat's lock and errors on clk1), waits RD_WORDS clocks (one word a
// clock), and takes them again: the lane passes at its code when it was locked at both takes and its
// count did not move. A wait for the Vref DAC's node comes before the restart where the Vref moves:
// RD_VJUMP clocks before the Vref scan's code 0 (the jump from the register's code) and before the fine
// scan's first step (the jump from code 63 to the trained code), RD_VSETTLE before each later Vref code.
//   RD_SETTLE = 32, from the clock edge E that loads the new code and rd_restart (both from one next
//     state): byte_top's load_t toggles at E + 1; load_s takes it on ck1_rx and the checker restarts on
//     its third ck1_rx edge, by E + 5 with the two clocks' phase (rtl/byte_top.sv); the words decided at
//     the new code reach the checker within 4 clocks of E (the delay line settles within a few hundred ps,
//     under one word; the demultiplexer's word, rtl/des8to16.sv's two words of the logic bench's
//     rx_latency_words, the checker's input register), so a good code's hunt sees LOCK_WORDS = 8 clean
//     words (rtl/prbs.sv) and locks by E + 14; u_rx_stat (rtl/snap_cdc.sv) shows the checkers' status as
//     it was at most 9 clocks before (a word taken every 4 to 6 clocks, 2 to 3 clocks old): the lock
//     shows by E + 23, and the first take at E + 32 leaves 9 clocks of margin. The count that the first
//     take reads includes every word that reached the checker by 32 - 9 - 3 = 20 clocks after E (the
//     count follows its words by three, rtl/prbs.sv), so every word the two takes compare was decided at
//     least 16 clocks after the code change: none is an old code's, and the hunt's own words (which may
//     be) are not compared.
//   RD_WORDS = 32: the two takes are 32 clocks apart, and the crossing's age at each differs by at most
//     4 clocks, so 28 to 36 words (448 to 576 bits, 32 words on average: 256 of each slicer) are
//     compared. A pass is then no error in about 512 bits after a hunt of 128 clean bits: a lane with
//     a bit error rate p passes with the chance (1 - p)^640, one half at p = 1.1e-3, under 1e-3 at
//     p = 1.1e-2; a pass bounds p below 3 / 512 = 5.9e-3 with 95 % confidence. The window found is
//     therefore the span of codes whose BER lies below about 1e-3 (tb/rdtrain.py's pass threshold: the
//     chance of 40 clean words at least one half), and its centre, not its edges, is what the
//     training keeps: the specification's BER target (1e-12) is met at the centre of a window whose edges
//     lie at 1e-3, where the eye's bathtub falls by decades a ps.
//   RD_VSETTLE = 48, RD_VJUMP = 160: the waits before a Vref code's restart, after a one-code step and
//     after a jump of up to 63 codes (before code 0, from the register's code; before the fine scan,
//     from code 63 to the trained one); the first decision that the takes compare comes at least 16
//     clocks after the restart (above), so 64 and 176 ns after the code change. They do not settle the
//     Vref DAC's node: it reaches its 2 pF decap through the transmission-gate tree of its code and
//     settles far more slowly than its ladder's resistance with that decap would, so on transistors the
//     Vref scan and the fine scan take their codes before the node has settled. The read training's
//     plant (tb/rdtrain.py) lets the node follow as that faster lag, and the lanes run on the model's
//     Vref codes, not the read training's.
// The coarse and the Vref scans are linear scans; each lane keeps its pass run in progress (in_run,
// cur_first, cur_last, pend) and the run kept (b_first, b_last, has). In the Vref scan a lone failing
// code between two passing ones is bridged, a glitch filter: a failure in a run with none pending is
// pending and the run goes on; a pass clears it; a second failure in a row closes the run, its last
// code the last that passed; at the scan's last code a run that goes on closes. A code at 4e-5 a bit (a
// decade and a half inside the pass threshold) fails by chance about once in 36 steps (2.8 %:
// docs/failures.md, "The read training"), which split the run without the filter; two such failures in
// a row come about once in 1300. The Vref scan's window is one span of levels, so the filter cannot
// join two of them. The coarse scan bridges nothing: a failure closes its run. Its two windows of the
// delay line may lie one coarse step apart: at the register's Vref after one training (the trained
// level, where a retraining's coarse scan runs) the narrowest closed span between two windows on the
// plant is 4 codes at ss, two coarse steps, and with their pass chances drawn a bridge joined two
// windows in 1 of 1,800 coarse runs (docs/failures.md, "The read training"). A chance failure inside a
// window splits its coarse run instead; near an edge (where the chances are) the fine scan of that edge
// mends it (it runs from RD_FIN codes inside the kept run to RD_FOUT outside, bridging a lone failure),
// and deeper inside the kept half is a window of its own (the rule's answer on the outcomes; the
// tests/test_rdtrain.py and tb/test_seq_rd.py rd_no_bridge cases). A closed run replaces the run kept
// when none is kept or when its width (last - first, in codes) exceeds the kept one's by more than
// RD_TIE = 2 codes: of two runs within two codes of each other the earlier is kept. The delay line
// spans more than a UI (the model's timing runs: about 80 ps over the 64 codes at ff, 130 at tt, 210 at
// ss, 1.3 to 3.4 UIs of 62.5 ps), so its windows repeat about a UI apart, and two such windows give the
// slicers the same phase: the earlier is the earliest code of equivalent delay, the least insertion
// delay. The coarse
// widths are even and each coarse edge lies up to a code inside the window's own, so two windows of one
// width read up to one step (2 codes) apart: the tie absorbs that, and in the Vref scan a code of
// chance at each edge. A run that touches the scan's first or last code (0; 62 in the coarse scan, 63
// in the Vref scan) is open (its true edge lies outside the range): kept by the same rule, its lane's
// bit set in rd_open or rv_open. The centre is (first + last) / 2, rounded down. A linear scan, not a
// bisection: a lane's pass is not monotone in the delay code (windows repeat), and the eight lanes
// share every step (each lane's own window from the one scan, the cost of a lane's search).
// Why three scans: the coarse scan finds each lane's window at the register's Vref, which may lie off
// the eye's level; the Vref scan at its centre gives the level; and the window's edges are taken again
// at that level, where the eye is widest, at full resolution. On the plant's tables the fine edges lie
// up to 4 codes outside the coarse ones at every corner and lane skew (the edges at the trained level 2
// to 4 codes outside those at Vref 32, the coarse edge up to a code inside its own; scripts/
// rd_centring.py, move), so each edge is scanned from RD_FIN = 2 codes inside (codes that pass before
// the edge, so that a failure by chance among them is bridged) to RD_FOUT = 6 outside (4, a code of
// chance and a code of margin). The fine edge, scanned from the inside outwards (its run alive from the
// first step), follows each passing code in range while the run lives, a lone failure bridged and the
// second in a row ending it (a code outside 0..63 counts as a failure: the lane's code is held at the
// range's end); an edge with no pass before that keeps its coarse code. Where the fine edges touch one
// end of the range alone (first 0 or last 63, not both), the lane keeps its coarse window (its last
// code 63 where the coarse one ended at 62 and the fine scan reached 63): at the trained level the
// closed edge moves outwards while the open one cannot follow, so the fine window's centre would move
// away from the eye's (on the ff table at +0.11 to +0.25 UI of skew, where the window reaches code 0,
// by a code: 0.25 to 1.24 ps further; scripts/rd_centring.py, attempt2_fine_open). The trained delay is the centre of the window so found,
// rd_wid its width and rd_open whether it touches code 0 or 63 (or a fine edge did and the lane kept
// its coarse window); rv_wid and rv_open the Vref window's.
// At a scan's end (S_RDRAIN, once the update unit has taken the last step's outcomes) a lane with no
// passing code fails the training: error 12 (P_RD) or 13 (the Vref scan), `lane` the lowest such lane,
// rd_fail a bit a lane; no code is written (the fine scan starts from a window on every lane and always
// ends on one). Otherwise the unit's end pass (S_RENDW) puts P_RD's centres on each lane's rd_dly for
// the Vref scan, the Vref scan's on rd_vref for the fine scan (and the fine scan's first code on rd_dly),
// and after the fine scan the trained delay on rd_dly; then S_RWE and S_RWH: rd_we is high for one
// clock (S_RWH's) with every lane's trained pair held on rd_dly and rd_vref, rtl/regs.sv writes it into
// the bank that MODE selects at that clock's end, which is where the phase goes idle (done), and rd_on
// falls a clock later: for that clock the lanes' outputs show the bank's new values and the held pair,
// the same codes, and when rd_on falls neither of byte_top's multiplexer inputs moves (rd_dly and
// rd_vref hold the trained pair until the next training's start). So the switch from the codes under
// test to the bank's is made with both sides equal and still, with no extra clock of latency and no
// 96 more flip-flops with a reset on byte_top's code outputs, which registering them would cost.
// Time: a delay step is RD_SETTLE + RD_WORDS + 1 = 65 clocks (S_RHUNT, S_RWIN, S_RSTEP); a scan's end
// RD_END = 2 (LANES + 3) = 22 clocks (the unit's last update pass and its end pass, LANES + 3 clocks
// each with S_RDRAIN's and S_RENDW's clock); P_RD 32 steps and its end, 2102 clocks; the Vref scan's
// steps RD_VSETTLE + 65 = 113 clocks, the first RD_VJUMP + 65 = 225, and its end: 7366; the fine scan
// RD_VJUMP, 18 steps of 65 and its end, 1352; S_RWE and S_RWH 2: the read training is 10,822 clocks,
// and the whole training from the start edge 23,465 clocks, 23.47 us at the 1 GHz clock (the logic
// bench's train_rd_us), 1.53 us under the specification's stretch row of 25 us (12,643 of them the
// phases before).
//
// The update unit. The scans' bookkeeping is one unit for the eight lanes, not one a lane: S_RSTEP
// starts an update pass (u_start), and the unit takes lane 0, 1, .. LANES - 1 one a clock during the
// next step's settle wait (RD_SETTLE or RD_VSETTLE clocks, which the checkers' hunt needs anyway), in
// three register stages: A copies the lane's registers (in_run, pend, has, rpass, cur_first, cur_last,
// b_first, b_last, c_first, c_last) through one multiplexer, P does the arithmetic (the run's first and
// last code and width, the kept run's width, the fine scan's codes, the end pass's centre, width and
// open flag), and B compares the widths and writes the lane's new values. A pass is LANES + 2 clocks,
// well inside the 65 clocks to the next step's outcome. At a scan's end the last update pass and then
// an end pass run (S_RDRAIN, S_RENDW). The codes under test change for every lane at once, on the edge
// E that restarts the checkers (S_RSTEP's: the coarse scan's next delay and the Vref scan's next level
// are the registered probe plus one, the fine scan's next codes were computed by the unit a step ahead
// into cur_first, which the fine scan does not use otherwise), so RD_SETTLE's argument above holds as
// it was; rd_on follows the phase a clock late, so P_RD's first step alone shows its code (0 on every
// lane, set at the start) from E + 1, within 5 clocks of E at the checker. No path from the state or
// the phase to rd_dly or rd_vref goes through the scans' arithmetic: every code comes from a register
// through a multiplexer (the flow's worst path was phase to rd_dly through a decode, half adders and
// a multiplexer, 1.73 ns at slow, before the unit).
//
// Error codes (error[3:0], held until the next start; 0 = none):
//   1  ZQ pull-up: zq_hi is still 0 at code 127 (the reference is below the replica's range)
//   2  ZQ pull-up: zq_hi is 1 at code 0, or the crossing is at code 0 (code 1 already too strong: the
//      reference is above the replica's range, or the comparator is stuck high)
//   3  ZQ pull-down: zq_hi is still 1 at code 127 (the pull-down cannot match the pull-up)
//   4  ZQ pull-down: zq_hi is 0 at code 0, or the crossing is at code 0
//   5  ZQ pull-up time-out         6  ZQ pull-down time-out         7  ALU step time-out
//   8  trim, rising slicer of lane `lane`: q is the same at t = -31 and t = +31 (its offset is beyond
//      the trim range)
//   9  trim, falling slicer of lane `lane`: the same
//   10 trim, rising slicer time-out 11 trim, falling slicer time-out (lane `lane`)
//   12 read training, delay search: no passing coarse code on lane `lane` (rd_fail: every such lane)
//   13 read training, Vref search: no passing Vref code at its coarse centre on lane `lane`
//   14 read-training time-out (any of its scans), or the state register held a value outside its
//      states (the sequencer's own timing or state broken either way)
//   15 read training: the RX status crossing stalled (rd_stale: byte_top's u_rx_stat `stalled`, no
//      new status word for RX_STALL clocks) at any clock of the read training; seen at the next step's
//      end (S_RSTEP) or a scan's end (S_RDRAIN): the status shown is a word from before the stall, whose
//      lock and unchanged count would pass every code, so no pair is written. Not seen: a stall shorter
//      than RX_STALL that ends by itself, and one that begins under RX_STALL clocks before S_RDRAIN
// A time-out is a watchdog of TIMEOUT_CYCLES clocks on each phase, restarted at each phase's entry;
// the phases end in a bounded number of decisions, so it fires only when the sequencer or its inputs'
// timing is broken (the default allows 16 decisions where a phase takes at most 9; each pass of a ZQ
// search restarts it). In the read training the watchdog restarts at each code step of a scan (its
// phase entry, the fine scan's entry and S_RSTEP), a step being at most RD_VJUMP + RD_SETTLE +
// RD_WORDS + 1 = 225 clocks:
// TIMEOUT_CYCLES is ten times that.
//
// Codes stay safe on a failure: pu_code, pd_code, trim_r and trim_f always show the last good result
// of their search (reset: PU_SAFE, PD_SAFE, trim 0), and take a new one only when its search ends
// without error. While a ZQ search runs, its codes under test go to the replica on zq_code, not to
// the driver; while a trim search runs, its trim under test is on that slicer's trim output (the
// slicer is out of service during training). No code is ever outside its range. The read training
// writes no code until both of its searches have ended on a window on every lane: the lanes' delay and
// Vref registers (rtl/regs.sv) keep their values on any failure, and byte_top shows them again as soon
// as rd_on falls (with the failure's clock).
//
// Status: busy = 1 from start to the end; done = 1 when the sequence ended without error, error /= 0
// when it ended on a failure (busy = 0 and done = 0). A start (rising edge) while busy is ignored.
//
// Reset. rst_n (asynchronous) resets the control state alone: the engine's state and phase, start_d,
// the status (done, error), the last good codes (PU_SAFE, PD_SAFE, trims 0) and the lane counter,
// which the outputs show from reset on, and the outputs' registers (zq_swap, zq_code, trim_r, trim_f); the ALU step's sequencing (a_ch, a_start, a_fresh, a_load,
// phase_d); and the mission registers pu_en, pd_en, sel_pre, sel_post and odt_en (810 flip-flops with
// NCH = 9), which drive the driver's and the ODT's legs from reset on and are first loaded about 135
// clocks later, so they are not loaded before use: at 0 every leg is off, and byte_top's outputs are
// known from reset (the reset test, benches/reset_test.py). The read training's outputs take the reset
// too: rd_on (a copy a lane, rtl/keep_reg.sv), rd_restart and rd_we (which steer byte_top's codes, restart the checkers and write the
// registers from reset on), and the status the registers read from reset (rd_open, rv_open, rd_fail,
// rd_wid, rv_wid: 8 + 8 + 8 + 48 + 48 flip-flops), all cleared at each start, with the stale flag
// `stale` and the update unit's u_go and its stages' a_ok and p_ok (each pass's valid bits). Its data
// take none: the codes under test rd_dly and rd_vref (96 flip-flops, loaded at each start with 0 and
// the register's Vref, before rd_on rises; byte_top shows them only while rd_on, and rtl/regs.sv takes
// them only with rd_we, both 0 from reset), rd_go (loaded at the start, read at the trims' end), lock1,
// cnt1 (loaded at the first take before the second reads them), rpass (at the second take, before the
// unit reads it), in_run, pend and has (cleared at the start and by P_RD's end pass; in_run and pend set again by
// the Vref scan's end pass and at the fine scan's last edge), cur_first, cur_last, b_first and b_last
// (loaded when a run opens, passes or is kept, read only then or when in_run or `has` says one is;
// b_first and b_last loaded with the coarse window by the Vref scan's end pass, cur_first with each
// next fine code), c_first and c_last (loaded by P_RD's end pass before the fine scan reads them) and
// fine (cleared at each scan's entry, read only in P_RV): 1 + 1 + 8 x (1 + 10 + 1 + 1 + 1 + 1 + 12 +
// 12 + 12) = 410 flip-flops; and the unit's pass context and stages (u_endp, u_crs, u_fin, u_lastk,
// u_k, u_j, u_ln, a_ln and a_*, p_ln and p_*: 4 + 6 + 7 + 3 + 3 + 40 + 3 + 6 + 72 = 144 flip-flops),
// each loaded at a pass's start or on the clock before the next stage reads it. cnt1 keeps a
// count's low 10 bits: a count restarts at each step and grows by at most 16 a word, by at most 16 x 36 = 576
// between the takes, so a count that moved differs in its low 10 bits. The search's data (step, cnt, ones, the
// counts kept, the watchdog wd, lo, hi, the width wid, probe, d0, zsw, lo_a, pu_tie: 72 flip-flops) and u_alu's data
// registers (rtl/alu.sv: its input, run, side and best registers and its outputs) take no reset: each
// is loaded before it is read (the text above the engine's next-state logic and rtl/alu.sv's say by
// what), and each asynchronous reset costs the flow an inverter and a tie cell (the kit's one
// flip-flop with an asynchronous reset has only an inverted output and a set pin to tie).
//
// Ports added to the Logic table of "bytepodslice: blocks and ports", and why:
//   zq_sel, zq_code  the ZQ level has its own replica legs: zq_code is the code under test, zq_sel picks
//                    the comparator's input (0: the ZQ pad, pull-up search; 1: the internal node of the
//                    pull-down search), so the driver keeps its good codes during a calibration;
//   zq_swap          the second pass of each ZQ search: the ZQ level exchanges its comparator's inputs;
//   drive_sel, odt_sel, tap_pre, tap_post, pu_en, pd_en, sel_pre, sel_post, odt_en  the ALU step: the
//                    alu sits in this module, and its results are registered here (held during training,
//                    loaded at the ALU step, and following the settings while idle, a channel's five
//                    words at once when its run is complete);
//   trim_cal         puts the receiver in its offset calibration (slicer inputs at the same level);
//   phase            the phase running, for the status register and the benches (0 idle, 1 ZQ pull-up,
//                    2 ZQ pull-down, 3 ALU step, 4 trim rising, 5 trim falling, 6 the read training's
//                    coarse delay scan, 7 its Vref scan and fine delay scan);
//   lane             the slicer pair being trimmed (or the one that failed), for the status register;
//   rd_en, rd_lock, rd_errs, rd_stale, vref_in, rd_on, rd_restart, rd_we, rd_dly, rd_vref, rd_open,
//   rv_open, rd_fail, rd_wid, rv_wid  the read training: rd_en its enable (byte_top: CTRL rd_train);
//                    rd_lock and rd_errs each lane's checker status through the RX status crossing,
//                    rd_stale that crossing's stall (its `stalled`: the status is old); vref_in the
//                    registers' Vref codes (the delay search's level); rd_on, rd_dly, rd_vref the codes
//                    under test, which byte_top puts on the lanes' dly_code and vref_code while rd_on;
//                    rd_restart the checkers' restart; rd_we the trained pair's write into rtl/regs.sv;
//                    the rest the status of RDSTAT and RDWID (rtl/regs.sv).
// With NCH = 1 and LANES = 1 (the defaults) the settings, enables, decisions and trims are the single
// ports of "bytepodslice: blocks and ports"; byte_top sets NCH = 9 (8 DQ and DQS, each channel its own
// drive and tap settings, through the one shared alu) and LANES = 8 (the DQS receiver has no trimmed
// slicer).
//
// The ALU step. One alu (rtl/alu.sv) serves every channel in turn: run c takes channel c's codes and
// settings into the alu's input registers on its start clock, steps through the rule one step every
// ALU_MC clocks, and puts the channel's five 18-bit words into the alu's output registers (the shadow
// registers) at its end. One clock after its done the five words go into the channel's registers
// pu_en, pd_en, sel_pre, sel_post and odt_en here (the mission registers) together, in one clock, if
// at the done the phase was idle or the ALU step and the channel's codes and settings still equalled
// those the run took (u_alu's input registers, on its port taken); the load strobe a_load[c] is a
// register, and the alu's output registers hold the words until the next run's end. A register write
// therefore never glitches the driver's impedance: its enables change in one clock from one complete
// result to the next. A channel takes 2 + 26 ALU_MC clocks (its start clock, 26 steps, its done
// clock); with NCH = 9 and ALU_MC = 5 a sweep over the channels is 9 x 132 = 1188 clocks, and the ALU
// step (from the restart at its entry to the last channel's load) NCH (2 + 26 ALU_MC) + 3 clocks, 1191
// (135 with NCH = 1: the trainer's one-lane build, logic/run.py), within the phase's watchdog of
// TIMEOUT_CYCLES (2352 by default). A setting written while idle reaches its channel's enables at the
// end of that channel's first run that starts after the write (a run in progress is dropped at its
// done): 133 to 1320 clocks later. A change of every channel's settings on one edge (a MODE write,
// rtl/regs.sv) therefore reaches the enables channel by channel, one channel every 132 clocks in the
// sweep's order, the first channel's 133 to 264 clocks after the edge and the last's 1189 to 1320
// (tests/test_seq_sweep.py, the write at every clock of a sweep); the register outputs themselves
// (vref_code, dly_code and the settings the alu reads) move on the edge. The byte's training from reset is 12,519 clocks, 12.5 us (logic/run.py byte_train_cycles:
// 36 ZQ decisions of 144 clocks, 128 trim decisions of 48, the ALU step of 1191 and the start edge;
// before the trim had its own settle, 24,807 with every trim decision 144 clocks), of which the ALU
// step at ALU_MC = 5 is 1191; ALU_MC = 5 leaves the longest multicycle path, 3.26 ns unbuffered at the
// slow corner (rtl/alu.sv's header), 1.7 ns of its 5 ns.
// Multicycle path (clock clk; clk1 in byte_top, whose instance of this module is u_seq): every register
// of u_alu but its step counter cc and done loads only on the last clock of a step (u_alu.tick) or,
// the input registers, on the start clock, and every step lasts ALU_MC = 5 clocks, so the flow's SDC
// may state, with MC the registers u_seq.u_alu.{i_pu, i_pd, i_ds, i_os, i_pre, i_post, r_cp, r_cd,
// r_codt, r_npost, r_g_pu, r_g_pd, r_tp_pu, r_tq_pu, r_tp_pd, r_tq_pd, s_bad_pu, s_bad_pd, s_cost_pu,
// s_cost_pd, s_p_pu, s_m_pu, s_p_pd, s_m_pd, b_key, b_m, b_p_pu, b_m_pu, b_p_pd, b_m_pd, stage, m, ph,
// pu_en, pd_en, sel_pre, sel_post, odt_en} (every u_alu register but cc and done):
//   set_multicycle_path -setup 5 -from MC -to [the data pins of MC]
//   set_multicycle_path -hold 4 -from MC -to [the data pins of MC]
// The paths that stay one clock: from u_alu.cc (the tick) and a_start to every u_alu register, from
// the ports (pu_good, pd_good, channel a_ch's settings through a mux) into u_alu.i_*, from u_alu.i_*
// (taken) to a_load, and from u_alu's output registers to the mission registers (loaded on a_load).
// Cell counts (yosys 0.69: read_slang rtl/*.sv --top byte_top; synth -top byte_top -flatten; dfflibmap
// with the ASAP7 RVT SS NLDM library SEQ, abc -D 1000 with SIMPLE, INVBUF, AO, OA and SEQ of the flow's
// platforms/asap7/lib/NLDM; stat with the same; on a clean clone of commit c36a3df): byte_top 25,507
// cells (5,091 of them flip-flops: 2,385 DFFASRHQNx1 with a reset, 2,706 DFFHQx4; 3,468 um2); seq alone
// with byte_top's parameters (read_slang -G NCH=9 -G LANES=8 --top seq, the same flow) 12,850 (2,126
// flip-flops: 1,106 and 1,020; 1,590 um2). The same runs on a clean clone of 9de4558, the read training
// with its update a lane in one clock: byte_top 27,864 (5,053 flip-flops), seq 15,112 (2,072): the one
// update unit and the codes under test without a reset save 2,262 cells in seq and 2,357 in byte_top,
// for 54 more flip-flops (the unit's stages, less cen_dly and cen_vref). With LANES = 1 (NCH = 9, the
// same flow) seq is 9,713 cells on 70b502e (12,941 with LANES = 8 there, rd_dly and rd_vref still
// reset) and 9,340 on 9de4558: a lane of the read training and the trims costs about 461 cells on
// 70b502e, 825 before, and the one unit about 370. The read training's flip-flops: 131 with a reset (rd_on (8),
// rd_restart, rd_we, the status and a fourth bit of the state register) and the stale flag and the
// unit's three valid bits; rd_dly and rd_vref (96) and the 410 and 144 without, listed under "Reset"
// above.
module seq #(
    parameter int unsigned SETTLE_CYCLES  = 128,  // a ZQ decision's settle wait (module text)
    parameter int unsigned TRIM_SETTLE_CYCLES = 32,  // a trim decision's settle wait (module text)
    parameter int unsigned VOTES          = 15,
    parameter int unsigned TIMEOUT_CYCLES = 16 * (SETTLE_CYCLES + VOTES + 4),
    parameter int unsigned ALU_MC         = 5,    // clocks a step of the alu (its multicycle factor)
    parameter logic [6:0]  PU_SAFE        = 7'd80,
    parameter logic [6:0]  PD_SAFE        = 7'd80,
    parameter int unsigned NCH            = 1,    // channels whose slice enables the ALU step sets
    parameter int unsigned LANES          = 1,    // slicer pairs trimmed, one after the other (1..8)
    parameter int unsigned RD_SETTLE      = 32,   // read training: restart to the first take (module text)
    parameter int unsigned RD_WORDS       = 32,   // read training: words between the two takes
    parameter int unsigned RD_VSETTLE     = 48,   // Vref search: the wait after a code step (module text)
    parameter int unsigned RD_VJUMP       = 160,  // Vref search: the wait before the first code (a jump)
    parameter int unsigned RD_TIE         = 2,    // widths within RD_TIE codes: the earlier run is kept
    parameter int unsigned RD_FIN         = 2,    // fine delay scan: codes inside each coarse edge
    parameter int unsigned RD_FOUT        = 6     // fine delay scan: codes outside each coarse edge
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 start,
    // ZQ
    input  logic                 zq_hi,
    output logic                 zq_sel,
    output logic                 zq_swap,
    output logic [6:0]           zq_code,
    output logic [6:0]           pu_code,
    output logic [6:0]           pd_code,
    // ALU step: channel c's settings and enables at [c], [3c+2:3c] and [18c+17:18c]
    input  logic [NCH-1:0]       drive_sel,
    input  logic [NCH-1:0]       odt_sel,
    input  logic [3*NCH-1:0]     tap_pre,
    input  logic [3*NCH-1:0]     tap_post,
    output logic [18*NCH-1:0]    pu_en,
    output logic [18*NCH-1:0]    pd_en,
    output logic [18*NCH-1:0]    sel_pre,
    output logic [18*NCH-1:0]    sel_post,
    output logic [18*NCH-1:0]    odt_en,
    // slicer offset trim: lane l's decisions at [l], its trims at [6l+5:6l]
    input  logic [LANES-1:0]     q_r,
    input  logic [LANES-1:0]     q_f,
    output logic                 trim_cal,
    output logic [6*LANES-1:0]   trim_r,
    output logic [6*LANES-1:0]   trim_f,
    // status
    output logic                 busy,
    output logic                 done,
    output logic [3:0]           error,
    output logic [2:0]           phase,
    output logic [2:0]           lane,
    // read training: lane l's checker status (from the RX status crossing) at [l] and [16l+15:16l], the
    // register's Vref code of lane l at [6l+5:6l]; the codes under test and the end's write strobe
    input  logic                 rd_en,
    input  logic [LANES-1:0]     rd_lock,
    input  logic [16*LANES-1:0]  rd_errs,
    input  logic                 rd_stale,
    input  logic [6*LANES-1:0]   vref_in,
    output logic [LANES-1:0]     rd_on,
    output logic                 rd_restart,
    output logic                 rd_we,
    output logic [6*LANES-1:0]   rd_dly,
    output logic [6*LANES-1:0]   rd_vref,
    output logic [LANES-1:0]     rd_open,
    output logic [LANES-1:0]     rv_open,
    output logic [LANES-1:0]     rd_fail,
    output logic [6*LANES-1:0]   rd_wid,
    output logic [6*LANES-1:0]   rv_wid
);
  localparam logic [2:0] P_IDLE = 3'd0, P_PU = 3'd1, P_PD = 3'd2, P_ALU = 3'd3, P_TR = 3'd4, P_TF = 3'd5,
                         P_RD = 3'd6, P_RV = 3'd7;

  // Engine states.
  typedef enum logic [3:0] {S_IDLE, S_SETTLE, S_VOTE, S_DECIDE, S_ALU, S_STEP,
                            S_RVSET, S_RHUNT, S_RWIN, S_RSTEP, S_RDRAIN, S_RENDW, S_RWE,
                            S_RWH} state_t;
  // Steps of one search.
  typedef enum logic [1:0] {K_END0, K_END1, K_MID} step_t;

  localparam int unsigned SW0 = (SETTLE_CYCLES > TRIM_SETTLE_CYCLES) ? SETTLE_CYCLES : TRIM_SETTLE_CYCLES;
  localparam int unsigned SW1 = (RD_VJUMP > RD_VSETTLE) ? RD_VJUMP : RD_VSETTLE;
  localparam int unsigned SW2 = (RD_SETTLE > RD_WORDS) ? RD_SETTLE : RD_WORDS;
  localparam int unsigned SW3 = (SW1 > SW2) ? SW1 : SW2;
  localparam int unsigned SW = (SW0 > SW3) ? SW0 : SW3;
  localparam int unsigned CW = $clog2(SW + VOTES + 2);
  localparam int unsigned WW = $clog2(TIMEOUT_CYCLES + 2);
  localparam int unsigned VW = $clog2(VOTES + 1);

  state_t          state;
  step_t           step;
  logic [CW-1:0]   cnt;      // settle and vote counter
  logic [VW-1:0]   ones;     // samples at 1 among the votes
  logic [VW-1:0]   ones_lo, ones_hi;  // the vote counts at lo and at hi (the trim's nearer code)
  logic [WW-1:0]   wd;       // the phase's watchdog
  logic [6:0]      lo, hi, probe;
  logic [6:0]      wid;      // the interval's width hi - lo, kept beside it (S_STEP's test)
  logic            d0;       // decision at index 0
  logic            zsw;      // the ZQ search's second pass: comparator inputs exchanged
  logic [6:0]      lo_a;     // the first pass's code
  logic            pu_tie;   // the pull-up's two passes ended on codes of an even sum (module text)
  logic            start_d;
  logic [6:0]      pu_good, pd_good;
  logic [6*LANES-1:0] tr_good, tf_good;
  logic [2:0]      ln;       // the lane being trimmed
  // read training (module text): the start's rd_en, each lane's first take and pass, its pass run's
  // bookkeeping and the centred delays
  logic               rd_go;
  logic [LANES-1:0]   lock1, rpass, in_run, pend, has;
  logic [10*LANES-1:0] cnt1;
  logic [6*LANES-1:0] cur_first, cur_last, b_first, b_last, c_first, c_last;
  logic               fine;     // P_RV's fine delay scan (after its Vref scan) in progress
  logic               stale;    // the status crossing stalled (rd_stale) during the read training

  logic            zq_phase, trim_phase, sample, dec;
  logic [6:0]      top;
  logic [6:0]      nlo, nhi;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0]      nsum;  // bit 0 is dropped by the halving
  /* verilator lint_on UNUSEDSIGNAL */
  logic [6:0]      mid;
  logic            more;

  assign zq_phase   = (phase == P_PU) || (phase == P_PD);
  assign trim_phase = (phase == P_TR) || (phase == P_TF);
  assign top        = zq_phase ? 7'd127 : 7'd62;
  logic [7:0]      qr8, qf8;  // the decisions padded to the lane counter's range
  assign qr8        = 8'(q_r);
  assign qf8        = 8'(q_f);
  assign sample     = zq_phase ? (zq_hi ^ zsw) : ((phase == P_TR) ? qr8[ln] : qf8[ln]);
  assign dec        = (32'(ones) > (VOTES / 2));

  // The interval after a decision at `probe` (step K_MID, in S_DECIDE: loaded into lo and hi). The
  // next probe and whether the search goes on are taken on the next clock (S_STEP) from the registered
  // interval, so that the vote count, its majority and the new interval are not in one clock with the
  // interval's width, its middle and the actions that follow.
  always_comb begin
    nlo = lo;
    nhi = hi;
    if (dec == d0) nlo = probe;
    else nhi = probe;
  end
  // The width wid = hi - lo is kept as a register of its own (halved with each decision: the middle
  // is lo + wid / 2, rounded down, so the upper half is wid - wid / 2 wide, the lower wid / 2), so that
  // S_STEP's test of it, hi - lo > 1, is an OR of its upper bits, not a subtraction.
  assign nsum = {1'b0, lo} + {1'b0, hi};
  assign mid  = nsum[7:1];
  assign more = |wid[6:1];

  // The code nearest x = (c1 + c2 + 1) / 2 + half / 2, the crossing that the two passes' codes c1, c2
  // put without the comparator's offset, taken half a code stronger when `half` is set (the pull-down
  // after a pull-up tie); half way between two codes, the weaker (module text). c1, c2 <= 126 (each
  // pass ends below code 127), so the sum fits in 8 bits and the result in 7.
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic logic [6:0] nearest(input logic [6:0] c1, input logic [6:0] c2, input logic half);
    logic [7:0] sum2;
    sum2 = {1'b0, c1} + {1'b0, c2} + 8'd1 + {7'd0, half};
    return sum2[7:1];  // bit 0 is dropped by the halving
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  // Trim index u = t + 31 (0..62) to the signed-magnitude trim code.
  function automatic logic [5:0] trim_code(input logic [6:0] u);
    logic [4:0] m;
    if (u < 7'd31) begin
      m = 5'(7'd31 - u);
      return {1'b1, m};
    end
    m = 5'(u - 7'd31);
    return {1'b0, m};
  endfunction

  // Outputs: the code under test during its own search, the last good one otherwise. zq_swap, zq_code,
  // trim_r and trim_f are registers, loaded from the next state (below, with the control state) with
  // the value that the state they follow gives: on every clock the same values as the state's own
  // decode, and no decode of the lane, the phase and the trim code between a register and the ports.
  assign zq_sel   = (phase == P_PD);
  assign pu_code  = pu_good;
  assign pd_code  = pd_good;
  assign trim_cal = trim_phase;
  assign busy     = (phase != P_IDLE);
  assign lane     = ln;

  // The ALU step: one alu shared over the channels, and the registered enables (the mission registers).
  // The alu runs channel after channel (a_ch = 0, 1, .. NCH - 1, 0, ..), always: a run takes the
  // channel's codes and settings on its start clock (its input registers, shown on a_taken), and at
  // its done the channel's five 18-bit words are loaded together, in one clock, from the alu's output
  // registers, provided the phase is idle or the ALU step and the channel's codes and settings still
  // equal those the run took (a result of settings since changed is dropped and the next sweep brings the
  // new one). Each word of the driver is then either the old complete result or the new one: a register
  // write never shows a partial set of enables. Entering the ALU step restarts the sweep at channel 0
  // (the run in progress is dropped); the step ends once channel NCH - 1's run of that sweep is done
  // (a_fresh), NCH (2 + 26 ALU_MC) + 3 clocks (1191 with NCH = 9, ALU_MC = 5).
  localparam int unsigned CHW = (NCH > 1) ? $clog2(NCH) : 1;
  logic [CHW-1:0]  a_ch;        // the channel of the alu's run
  logic            a_start, a_busy, a_done, a_fresh, a_enter, a_same;
  logic [2:0]      phase_d;
  logic [NCH-1:0]  a_load;      // channel c's mission registers load on the next clock
  logic [21:0]     a_taken, a_live;  // {pu, pd, drive_sel, odt_sel, tap_pre, tap_post}: the run's, channel a_ch's
  logic [17:0]     r_pu_en, r_pd_en, r_sel_pre, r_sel_post, r_odt_en;
  logic            r_drive, r_odt;
  logic [2:0]      r_pre, r_post;

  // the channel a_ch's settings: an AND-OR of the channels' settings with a_ch's decode (one term at
  // most is nonzero, so it equals a chain of choices, and 0 for a code past NCH as the chain gives), not
  // a chain of NCH multiplexers: the chain into a_same and a_load missed setup by 31 ps at the slow
  // corner after the clock tree in the flow's run on 290689a
  always_comb begin
    r_drive = 1'b0;
    r_odt   = 1'b0;
    r_pre   = 3'd0;
    r_post  = 3'd0;
    for (int c = 0; c < int'(NCH); c++) begin
      logic hit;
      hit     = (a_ch == CHW'(c));
      r_drive = r_drive | (hit & drive_sel[c]);
      r_odt   = r_odt | (hit & odt_sel[c]);
      r_pre   = r_pre | ({3{hit}} & tap_pre[3*c+:3]);
      r_post  = r_post | ({3{hit}} & tap_post[3*c+:3]);
    end
  end
  assign a_live  = {pu_good, pd_good, r_drive, r_odt, r_pre, r_post};
  assign a_same  = (a_live == a_taken);
  assign a_enter = (phase == P_ALU) && (phase_d != P_ALU);

  alu #(.MC(ALU_MC)) u_alu (
      .clk      (clk),
      .rst_n    (rst_n),
      .start    (a_start),
      .pu_code  (pu_good),
      .pd_code  (pd_good),
      .drive_sel(r_drive),
      .tap_pre  (r_pre),
      .tap_post (r_post),
      .odt_sel  (r_odt),
      .busy     (a_busy),
      .done     (a_done),
      .taken    (a_taken),
      .pu_en    (r_pu_en),
      .pd_en    (r_pd_en),
      .sel_pre  (r_sel_pre),
      .sel_post (r_sel_post),
      .odt_en   (r_odt_en)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_ch     <= '0;
      a_start  <= 1'b0;
      a_fresh  <= 1'b0;
      a_load   <= '0;
      phase_d  <= P_IDLE;
      pu_en    <= '0;
      pd_en    <= '0;
      sel_pre  <= '0;
      sel_post <= '0;
      odt_en   <= '0;
    end else begin
      phase_d <= phase;
      a_start <= 1'b0;
      // the channel's load strobe, one clock after the done it follows (the alu's output registers hold
      // the result until its next run's end)
      for (int c = 0; c < int'(NCH); c++) begin
        a_load[c] <= a_done && !a_start && (phase == P_IDLE || phase == P_ALU) && a_same && (a_ch == CHW'(c));
        if (a_load[c]) begin
          pu_en[18*c+:18]    <= r_pu_en;
          pd_en[18*c+:18]    <= r_pd_en;
          sel_pre[18*c+:18]  <= r_sel_pre;
          sel_post[18*c+:18] <= r_sel_post;
          odt_en[18*c+:18]   <= r_odt_en;
        end
      end
      // a done is taken only with no start pending (a start drops the run it would belong to)
      if (a_done && !a_start) begin
        if (phase == P_ALU && 32'(a_ch) + 1 == NCH) a_fresh <= 1'b1;
        a_ch    <= (32'(a_ch) + 1 >= NCH) ? '0 : a_ch + 1'b1;
        a_start <= 1'b1;
      end else if (!a_busy && !a_start && !a_done) begin
        a_start <= 1'b1;                       // after reset
      end
      if (a_enter) begin
        a_ch    <= '0;
        a_start <= 1'b1;
        a_fresh <= 1'b0;
      end
    end
  end

  // The search engine, as next-state logic (always_comb) and two register blocks: the control state
  // (state, phase, the status, the last good codes and the lane counter, whose values the outputs show
  // or the sequence steers on) takes the asynchronous reset; the search's data (the settle and vote
  // counter, the watchdog, the interval, the probe, the decisions and counts kept) takes none, since
  // every one of them is loaded before it is read: SEQ_BEGIN_PHASE loads cnt, ones, wd, step and probe at
  // each phase's entry (and the reset state is idle, in which none is read; zq_code and zq_swap show 0
  // while idle whatever probe and zsw hold), K_END0 and K_END1 load d0, lo, hi, wid and the counts kept
  // before K_MID reads them, the first ZQ pass loads lo_a and the pull-up's end pu_tie before they are
  // read, and zsw is cleared at each start.
  state_t          state_n;
  step_t           step_n;
  logic [2:0]      phase_n;
  logic [CW-1:0]   cnt_n;
  logic [VW-1:0]   ones_n, ones_lo_n, ones_hi_n;
  logic [WW-1:0]   wd_n;
  logic [6:0]      lo_n, hi_n, wid_n, probe_n, lo_a_n, pu_good_n, pd_good_n;
  logic            d0_n, zsw_n, pu_tie_n, done_n;
  logic [3:0]      error_n;
  logic [6*LANES-1:0] tr_good_n, tf_good_n;
  logic [2:0]      ln_n;
  logic               rd_go_n, restart_n, fine_n;
  logic [LANES-1:0]   lock1_n, rpass_n;
  logic [10*LANES-1:0] cnt1_n;

  // The three actions of the search, as macros of the next-state logic below (a task called from
  // always_comb would write its variables from another process): begin a search at index 0 of phase
  // P; fail with error code C; probe a new index I (restart the settle wait).
`define SEQ_BEGIN_PHASE(P) begin \
    phase_n = (P); \
    if ((P) == P_ALU) state_n = S_ALU; \
    else state_n = S_SETTLE; \
    step_n  = K_END0; \
    probe_n = 7'd0; \
    cnt_n   = '0; \
    ones_n  = '0; \
    wd_n    = '0; \
  end
`define SEQ_FAIL(C) begin \
    error_n = (C); \
    phase_n = P_IDLE; \
    state_n = S_IDLE; \
    probe_n = 7'd0; \
    zsw_n   = 1'b0; \
  end
`define SEQ_PROBE_AT(I) begin \
    probe_n = (I); \
    state_n = S_SETTLE; \
    cnt_n   = '0; \
    ones_n  = '0; \
  end
  // begin read-training phase P (P_RD or P_RV) at code 0 (no lane in a run and no run kept: the start
  // and P_RD's end pass clear them, below); P_RD restarts
  // the checkers at once (the delay line settles within the checkers' crossing), P_RV first waits for
  // the Vref DAC's node (S_RVSET)
`define SEQ_RD_BEGIN(P) begin \
    phase_n  = (P); \
    probe_n  = 7'd0; \
    cnt_n    = '0; \
    wd_n     = '0; \
    ln_n     = 3'd0; \
    fine_n   = 1'b0; \
    if ((P) == P_RD) begin \
      state_n   = S_RHUNT; \
      restart_n = 1'b1; \
    end else begin \
      state_n = S_RVSET; \
    end \
  end

  // The trim's result (module text): of the final pair, the code whose vote count lay nearer half the
  // votes (the count's distance from half the votes, |2 ones - VOTES|, is smaller for the code whose
  // offset lies nearer zero against the slicer's noise), the first code past the crossing (hi) when
  // the two distances are equal (no noise reaches the decisions: 0 and VOTES ones). It is taken in
  // S_STEP, the clock after the search's last decision, from registers only: by then lo and hi hold the
  // final pair and ones_lo and ones_hi their counts (the last one included); both codes' trim codes are
  // formed beside the distances' comparison, which then only chooses between them.
  localparam logic [VW+1:0] VV = (VW + 2)'(VOTES);
  logic [VW+1:0]   two_lo, two_hi, dist_lo, dist_hi;
  logic [5:0]      pick_code;
  assign two_lo    = {1'b0, ones_lo, 1'b0};
  assign two_hi    = {1'b0, ones_hi, 1'b0};
  assign dist_lo   = (two_lo >= VV) ? (two_lo - VV) : (VV - two_lo);
  assign dist_hi   = (two_hi >= VV) ? (two_hi - VV) : (VV - two_hi);
  assign pick_code = (dist_lo < dist_hi) ? trim_code(lo) : trim_code(hi);

  // Read training: one update unit for the eight lanes (module text, "The update unit"). The scans'
  // update at code u_k (P_RD's coarse scan: 2 probe; P_RV's Vref scan: probe) from the lane's pass there
  // (rpass): a pass opens a run at u_k or goes on with it (its last code u_k); in the Vref scan a failure
  // in a run with none pending is pending (the run goes on: a lone failure is bridged when a pass
  // follows it) and a second failure in a row closes the run; in the coarse scan a failure closes it
  // (no bridge: two windows of the delay line may lie one coarse step apart); either way its last code
  // is the last pass, and at the scan's last code a run that goes on closes. A closed run of width
  // last - first replaces the kept one when none is kept or when it is wider by more than RD_TIE codes.
  // The end pass from the kept run (or, after the fine scan, its edges): its centre (first + last) / 2
  // rounded down, its width, open when it touches the scan's first or last code (0; 62 for the coarse
  // scan, 63 otherwise).
  //
  // The unit is started by the engine (u_start: the clock after S_RSTEP, an update pass at the step's
  // outcome; u_end: the clock after S_RDRAIN has seen the last update done, the end pass) and takes one
  // lane a clock: stage A (u_ln) copies lane u_ln's registers through one multiplexer into a_*, stage B
  // (a_ln, the next clock) computes the lane's new values from a_* and the pass's context (u_*, held
  // through the pass) and writes them into that lane's registers. A pass is LANES + 1 clocks; the next
  // step's outcome comes RD_SETTLE + RD_WORDS + 1 clocks later, so a pass never meets the next.
  localparam logic [6:0] TIE7 = 7'(RD_TIE);
  localparam int unsigned FN = RD_FIN + RD_FOUT + 1;  // the fine scan's codes an edge
  localparam int unsigned LW = (LANES > 1) ? $clog2(LANES) : 1;
  logic [5:0]         kc;
  logic               lastk;
  logic [LANES-1:0]   nowin;
  logic [2:0]         fail_ln;
  assign kc    = (phase == P_RD) ? {probe[4:0], 1'b0} : probe[5:0];
  assign lastk = (phase == P_RD) ? (probe == 7'd31) : (probe == 7'd63);
  always_comb begin
    for (int l = 0; l < int'(LANES); l++) nowin[l] = !has[l];
    fail_ln = 3'd0;
    for (int l = int'(LANES) - 1; l >= 0; l--)
      if (nowin[l]) fail_ln = 3'(l);
  end

  // The fine scan's code of a lane at its step j (0 .. 2 FN - 1): the first edge's from RD_FIN codes
  // inside the coarse window's first code to RD_FOUT outside (j < FN), then the last edge's; ok when
  // the code lies in 0..63 (outside it the lane's code is held at the range's end and its outcome
  // counts as a failure).
  function automatic logic [6:0] fine_code(input logic [5:0] cf, input logic [5:0] cl, input logic [6:0] j);
    int x;
    if (32'(j) < FN) x = int'(cf) + int'(RD_FIN) - int'(j);
    else x = int'(cl) - int'(RD_FIN) + (int'(j) - int'(FN));
    if (x < 0) return 7'd0;
    if (x > 63) return {1'b0, 6'd63};
    return {1'b1, 6'(x)};
  endfunction

  // the pass's context (loaded at its start), the lane counter, stage A's copy of the lane
  logic               u_go, u_endp, u_crs, u_fin, u_lastk, a_ok;
  logic [5:0]         u_k;
  logic [6:0]         u_j;
  logic [LW-1:0]      u_ln, a_ln;
  logic               a_run, a_pend, a_has, a_pass;
  logic [5:0]         a_cf, a_cl, a_bf, a_bl, a_kf, a_kl;
  logic               u_any, s_run, s_pend, s_has, s_pass;   // lane u_ln's state (below)
  logic [5:0]         s_cf, s_cl, s_bf, s_bl, s_kf, s_kl;
  logic               u_start, u_end, u_idle, p_ok;
  assign u_start = (state == S_RSTEP) && (phase == P_RD || phase == P_RV);
  assign u_end   = (state == S_RDRAIN) && u_idle && !stale && !rd_stale && !(|nowin);
  assign u_idle  = !u_go && !a_ok && !p_ok;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      u_go <= 1'b0;
      a_ok <= 1'b0;
    end else begin
      a_ok <= u_go;
      if (u_start || u_end) u_go <= 1'b1;
      else if (32'(u_ln) + 1 >= LANES) u_go <= 1'b0;
    end
  end
  always_ff @(posedge clk) begin
    if (u_start || u_end) begin
      u_endp  <= u_end;
      u_crs   <= (phase == P_RD);
      u_fin   <= fine;
      u_lastk <= lastk;
      u_k     <= kc;
      u_j     <= probe;
      u_ln    <= '0;
    end else if (u_go) begin
      u_ln <= u_ln + 1'b1;
    end
    a_ln <= u_ln;
    if (u_any) begin
      a_run  <= s_run;
      a_pend <= s_pend;
      a_has  <= s_has;
      a_pass <= s_pass;
      a_cf   <= s_cf;
      a_cl   <= s_cl;
      a_bf   <= s_bf;
      a_bl   <= s_bl;
      a_kf   <= s_kf;
      a_kl   <= s_kl;
    end
  end
  // lane u_ln's state for stage A: an AND-OR of the lanes' state with u_ln's decode (one term at most is
  // nonzero, so it equals a chain of choices; u_any keeps stage A's copy where u_ln names no lane), not a
  // chain of LANES multiplexers: the chain into a_pass and a_kf missed setup by 37 ps at the slow corner
  // after the clock tree in the flow's run on 290689a
  always_comb begin
    u_any = 1'b0;
    {s_run, s_pend, s_has, s_pass} = 4'd0;
    {s_cf, s_cl, s_bf, s_bl, s_kf, s_kl} = '0;
    for (int l = 0; l < int'(LANES); l++) begin
      logic hit;
      hit    = (u_ln == LW'(l));
      u_any  = u_any | hit;
      s_run  = s_run | (hit & in_run[l]);
      s_pend = s_pend | (hit & pend[l]);
      s_has  = s_has | (hit & has[l]);
      s_pass = s_pass | (hit & rpass[l]);
      s_cf   = s_cf | ({6{hit}} & cur_first[6*l+:6]);
      s_cl   = s_cl | ({6{hit}} & cur_last[6*l+:6]);
      s_bf   = s_bf | ({6{hit}} & b_first[6*l+:6]);
      s_bl   = s_bl | ({6{hit}} & b_last[6*l+:6]);
      s_kf   = s_kf | ({6{hit}} & c_first[6*l+:6]);
      s_kl   = s_kl | ({6{hit}} & c_last[6*l+:6]);
    end
  end

  // stage P (the clock after A): the lane's arithmetic, from a_* and the pass's context, registered in
  // p_*: the update's run (its first and last code, its width and the kept run's), the fine scan's
  // codes, and the end pass's centre, width and open flag
  logic       p_run, p_pend, p_has, p_pass, p_fok, p_open;
  logic [LW-1:0] p_ln;
  logic [5:0] p_f, p_la, p_w, p_bw, p_fca, p_fcb, p_cen, p_wid, p_kf, p_kl, p_bf, p_bl;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) p_ok <= 1'b0;
    else p_ok <= a_ok;
  end
  always_ff @(posedge clk) begin
    logic [5:0] f, la, ff, fl;
    logic       fo1;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [6:0] fc_a, fc_b, sum;  // fc_b's range bit is not used; sum's bit 0 is dropped by the halving
    /* verilator lint_on UNUSEDSIGNAL */
    // the update's run
    f      = a_run ? a_cf : u_k;
    la     = a_pass ? u_k : a_cl;
    // the fine scan's codes: this outcome's (fc_a, its range bit fok) and the code two steps on (fc_b,
    // the next step's code, rd_dly's at the next S_RSTEP); in the Vref scan's end pass the fine scan's
    // first two codes (fc_a to rd_dly now, fc_b for the first S_RSTEP)
    fc_a   = fine_code(a_kf, a_kl, u_endp ? 7'd0 : u_j);
    fc_b   = fine_code(a_kf, a_kl, u_endp ? 7'd1 : (u_j + 7'd2));
    // the trained window after the fine scan (module text): its edges, or the coarse window's where the
    // fine edges touch one end of the range alone (its last code 63 when it ended at 62 and the fine
    // scan reached 63)
    fo1    = (a_bf == 6'd0) != (a_bl == 6'd63);
    ff     = (u_fin && fo1) ? a_kf : a_bf;
    fl     = !(u_fin && fo1) ? a_bl : ((a_kl == 6'd62 && a_bl == 6'd63) ? 6'd63 : a_kl);
    sum    = {1'b0, ff} + {1'b0, fl};
    p_ln   <= a_ln;
    p_run  <= a_run;
    p_pend <= a_pend;
    p_has  <= a_has;
    p_pass <= a_pass;
    p_f    <= f;
    p_la   <= la;
    p_w    <= la - f;
    p_bw   <= a_bl - a_bf;
    p_fca  <= fc_a[5:0];
    p_fok  <= fc_a[6];
    p_fcb  <= fc_b[5:0];
    p_cen  <= sum[6:1];
    p_wid  <= fl - ff;
    // open: the kept run at the scan's first or last code; after the fine scan also where a fine edge
    // touched the range's end and the lane fell back to its coarse window
    p_open <= (ff == 6'd0) || (fl == (u_crs ? 6'd62 : 6'd63)) || (u_fin && ((a_bf == 6'd0) || (a_bl == 6'd63)));
    p_kf   <= a_kf;
    p_kl   <= a_kl;
    p_bf   <= a_bf;
    p_bl   <= a_bl;
  end

  // stage B (the clock after P): the lane's new values (the `w_` values and their write enables), from
  // p_* alone: the run's continuation and close, the kept run's comparison, the fine edge's step
  logic       w_run, w_pend, w_has, w_cur, w_bf_en, w_bl_en, w_nxt, w_ck;
  logic [5:0] w_bf, w_bl;
  always_comb begin
    logic cont, close, better;
    cont   = p_pass || (!u_crs && p_run && !p_pend);
    close  = (p_run && !p_pass && (u_crs || p_pend)) || (u_lastk && cont);
    better = !p_has || ({1'b0, p_w} > {1'b0, p_bw} + TIE7);

    w_run = p_run; w_pend = p_pend; w_has = p_has;
    w_cur = 1'b0;
    w_bf_en = 1'b0; w_bl_en = 1'b0; w_bf = p_f; w_bl = p_la;
    w_nxt = 1'b0;
    w_ck = 1'b0;
    if (!u_endp && !u_fin) begin
      w_run  = cont;
      w_pend = !u_crs && p_run && !p_pass && !p_pend;
      w_cur  = p_pass;
      if (close && better) begin
        w_bf_en = 1'b1;
        w_bl_en = 1'b1;
        w_has   = 1'b1;
      end
    end else if (!u_endp) begin
      // the fine scan: the edge follows each passing code in range while the run from the inside
      // lives; a lone failure is bridged, the second in a row ends the edge's scan
      w_bf = p_fca;
      w_bl = p_fca;
      if (p_run) begin
        if (p_pass && p_fok) begin
          if (32'(u_j) < FN) w_bf_en = 1'b1;
          else w_bl_en = 1'b1;
          w_pend = 1'b0;
        end else if (p_pend) begin
          w_run = 1'b0;
        end else begin
          w_pend = 1'b1;
        end
      end
      if (32'(u_j) + 1 == FN) begin   // the last edge's scan starts afresh
        w_run  = 1'b1;
        w_pend = 1'b0;
      end
      w_nxt = 1'b1;
    end else if (u_crs) begin
      // P_RD's end: the coarse window kept for the fine scan, its centre on rd_dly for the Vref scan,
      // no run for the Vref scan
      w_ck   = 1'b1;
      w_run  = 1'b0;
      w_pend = 1'b0;
      w_has  = 1'b0;
    end else if (!u_fin) begin
      // the Vref scan's end: its centre on rd_vref for the fine scan, the fine scan's edges from the
      // coarse ones, its first code on rd_dly and the next in cur_first
      w_bf    = p_kf;
      w_bl    = p_kl;
      w_bf_en = 1'b1;
      w_bl_en = 1'b1;
      w_run   = 1'b1;
      w_pend  = 1'b0;
      w_nxt   = 1'b1;
    end
    // the fine scan's end: the trained delay, its width and open flag (p_cen, p_wid, p_open) alone
  end

  // each lane's coarse centre, as the Vref scan took it from rd_dly: no logic reads it (synthesis drops
  // it); the benches read it beside c_first and c_last (tb/test_byte.py)
  /* verilator lint_off UNUSEDSIGNAL */
  logic [6*LANES-1:0] cen_dly /* verilator public_flat_rd */;
  always_comb begin
    for (int l = 0; l < int'(LANES); l++) begin
      logic [6:0] cs;  // bit 0 is dropped by the halving
      cs = {1'b0, c_first[6*l+:6]} + {1'b0, c_last[6*l+:6]};
      cen_dly[6*l+:6] = cs[6:1];
    end
  end
  /* verilator lint_on UNUSEDSIGNAL */

  // stage B's writes into lane p_ln's registers (no reset: module text, "Reset")
  always_ff @(posedge clk) begin
    for (int l = 0; l < int'(LANES); l++) begin
      if (p_ok && p_ln == LW'(l)) begin
        in_run[l] <= w_run;
        pend[l]   <= w_pend;
        has[l]    <= w_has;
        if (w_cur) begin
          cur_first[6*l+:6] <= p_f;
          cur_last[6*l+:6]  <= u_k;
        end
        if (w_nxt) cur_first[6*l+:6] <= p_fcb;
        if (w_bf_en) b_first[6*l+:6] <= w_bf;
        if (w_bl_en) b_last[6*l+:6] <= w_bl;
        if (w_ck) begin
          c_first[6*l+:6] <= p_bf;
          c_last[6*l+:6]  <= p_bl;
        end
      end
    end
    // the start: no lane in a run, no run kept (P_RD's first outcome)
    if (phase == P_IDLE && start && !start_d) begin
      in_run <= '0;
      pend   <= '0;
      has    <= '0;
    end
  end

  always_comb begin
    state_n   = state;
    step_n    = step;
    phase_n   = phase;
    cnt_n     = cnt;
    ones_n    = ones;
    ones_lo_n = ones_lo;
    ones_hi_n = ones_hi;
    wd_n      = wd;
    lo_n      = lo;
    hi_n      = hi;
    wid_n     = wid;
    probe_n   = probe;
    d0_n      = d0;
    zsw_n     = zsw;
    lo_a_n    = lo_a;
    pu_tie_n  = pu_tie;
    pu_good_n = pu_good;
    pd_good_n = pd_good;
    tr_good_n = tr_good;
    tf_good_n = tf_good;
    ln_n      = ln;
    done_n    = done;
    error_n   = error;
    rd_go_n     = rd_go;
    restart_n   = 1'b0;
    lock1_n     = lock1;
    cnt1_n      = cnt1;
    rpass_n     = rpass;
    fine_n      = fine;
    if (phase != P_IDLE) wd_n = wd + 1'b1;

    if (phase == P_IDLE) begin
      if (start && !start_d) begin
        done_n  = 1'b0;
        error_n = 4'd0;
        ln_n    = 3'd0;
        zsw_n   = 1'b0;
        rd_go_n   = rd_en;
        `SEQ_BEGIN_PHASE(P_PU)
      end
    end else if (32'(wd) >= TIMEOUT_CYCLES) begin
      case (phase)
        P_PU:    `SEQ_FAIL(4'd5)
        P_PD:    `SEQ_FAIL(4'd6)
        P_ALU:   `SEQ_FAIL(4'd7)
        P_TR:    `SEQ_FAIL(4'd10)
        P_TF:    `SEQ_FAIL(4'd11)
        default: `SEQ_FAIL(4'd14)
      endcase
    end else begin
      case (state)
        S_SETTLE: begin
          cnt_n = cnt + 1'b1;
          if (32'(cnt) + 1 >= (trim_phase ? TRIM_SETTLE_CYCLES : SETTLE_CYCLES)) begin
            cnt_n   = '0;
            state_n = S_VOTE;
          end
        end

        S_VOTE: begin
          cnt_n  = cnt + 1'b1;
          ones_n = ones + VW'(sample);
          if (32'(cnt) + 1 >= VOTES) state_n = S_DECIDE;
        end

        S_DECIDE: begin
          case (step)
            K_END0: begin
              d0_n      = dec;
              ones_lo_n = ones;
              step_n    = K_END1;
              `SEQ_PROBE_AT(top)
            end
            K_END1: begin
              if (phase == P_PU && d0) `SEQ_FAIL(4'd2)
              else if (phase == P_PU && !dec) `SEQ_FAIL(4'd1)
              else if (phase == P_PD && !d0) `SEQ_FAIL(4'd4)
              else if (phase == P_PD && dec) `SEQ_FAIL(4'd3)
              else if (phase == P_TR && dec == d0) `SEQ_FAIL(4'd8)
              else if (phase == P_TF && dec == d0) `SEQ_FAIL(4'd9)
              else begin
                lo_n      = 7'd0;
                hi_n      = top;
                wid_n     = top;
                ones_hi_n = ones;
                step_n    = K_MID;
                `SEQ_PROBE_AT(7'((8'(top)) >> 1))
              end
            end
            default: begin  // K_MID: the new interval and the pair's counts; S_STEP goes on
              lo_n    = nlo;
              hi_n    = nhi;
              wid_n   = (dec == d0) ? (wid - (wid >> 1)) : (wid >> 1);
              if (dec == d0) ones_lo_n = ones;
              else ones_hi_n = ones;
              state_n = S_STEP;
            end
          endcase
        end

        // the clock after a K_MID decision: the next probe, or the search's end on an adjacent pair
        S_STEP: begin
          if (more) begin
            `SEQ_PROBE_AT(mid)
          end else begin
            case (phase)
              P_PU, P_PD:
              if (lo == 7'd0) `SEQ_FAIL((phase == P_PU) ? 4'd2 : 4'd4)
              else if (!zsw) begin
                // the first pass: keep its code, run the search again with the inputs swapped
                lo_a_n = lo;
                zsw_n  = 1'b1;
                `SEQ_BEGIN_PHASE(phase)
              end else begin
                zsw_n = 1'b0;
                if (phase == P_PU) begin
                  pu_good_n = nearest(lo_a, lo, 1'b0);
                  pu_tie_n  = (lo_a[0] == lo[0]);  // an even sum: x half way between codes
                  `SEQ_BEGIN_PHASE(P_PD)
                end else begin
                  pd_good_n = nearest(lo_a, lo, pu_tie);
                  `SEQ_BEGIN_PHASE(P_ALU)
                end
              end
              P_TR: begin
                tr_good_n[6*ln+:6] = pick_code;
                `SEQ_BEGIN_PHASE(P_TF)
              end
              default: begin
                tf_good_n[6*ln+:6] = pick_code;
                if (32'(ln) + 1 < LANES) begin
                  ln_n = ln + 3'd1;
                  `SEQ_BEGIN_PHASE(P_TR)
                end else if (rd_go) begin
                  `SEQ_RD_BEGIN(P_RD)
                end else begin
                  phase_n = P_IDLE;
                  state_n = S_IDLE;
                  probe_n = 7'd0;
                  done_n  = 1'b1;
                end
              end
            endcase
          end
        end

        S_ALU: begin
          if (a_fresh) `SEQ_BEGIN_PHASE(P_TR)
        end

        // read training (module text): the wait for the Vref DAC's node (RD_VJUMP before code 0,
        // RD_VSETTLE before each step), then the checkers' restart
        S_RVSET: begin
          cnt_n = cnt + 1'b1;
          if (32'(cnt) + 1 >= ((probe == 7'd0) ? RD_VJUMP : RD_VSETTLE)) begin
            cnt_n     = '0;
            state_n   = S_RHUNT;
            restart_n = 1'b1;
          end
        end

        // RD_SETTLE clocks from the restart: the first take of every lane's lock and count, the one of
        // the state's last clock (lock1 and cnt1 load on every clock of S_RHUNT, so that their enable is
        // the state's decode alone, not the count's end: that enable's tree to their 88 flip-flops after
        // the count's compare missed setup by 46 ps at the slow corner after the clock tree in the flow's
        // run on 757e087; S_RWIN reads them only after the last load)
        S_RHUNT: begin
          cnt_n   = cnt + 1'b1;
          lock1_n = rd_lock;
          for (int l = 0; l < int'(LANES); l++) cnt1_n[10*l+:10] = rd_errs[16*l+:10];
          if (32'(cnt) + 1 >= RD_SETTLE) begin
            cnt_n   = '0;
            state_n = S_RWIN;
          end
        end

        // RD_WORDS clocks (words) later the second take: the lane passes at k when it was locked at
        // both takes and its count did not move
        S_RWIN: begin
          cnt_n = cnt + 1'b1;
          if (32'(cnt) + 1 >= RD_WORDS) begin
            cnt_n = '0;
            for (int l = 0; l < int'(LANES); l++)
              rpass_n[l] = lock1[l] && rd_lock[l] && (rd_errs[16*l+:10] == cnt1[10*l+:10]);
            state_n = S_RSTEP;
          end
        end

        // the step's end: the update unit takes every lane's outcome at this step (u_go, below, one lane
        // a clock during the next step's settle); the next code (the watchdog restarts), or the scan's
        // end (S_RDRAIN); a status crossing that stalled during the read training ends it (error 15)
        S_RSTEP: begin
          wd_n = '0;
          if (stale || rd_stale) begin
            `SEQ_FAIL(4'd15)
          end else if (fine ? (32'(probe) + 1 == 2 * FN) : lastk) begin
            state_n = S_RDRAIN;
          end else begin
            probe_n = probe + 7'd1;
            cnt_n   = '0;
            if (phase == P_RV && !fine) begin
              state_n = S_RVSET;
            end else begin
              state_n   = S_RHUNT;
              restart_n = 1'b1;
            end
          end
        end

        // the scan's last outcomes through the unit: then a lane with no run fails the training (error 12
        // delay, 13 Vref, `lane` the first such lane, rd_fail every such lane, every code as it was);
        // otherwise the unit's end pass (the centres, widths and open flags, S_RENDW)
        S_RDRAIN: begin
          if (u_idle) begin
            if (stale || rd_stale) begin
              `SEQ_FAIL(4'd15)
            end else if (|nowin) begin
              ln_n = fail_ln;
              `SEQ_FAIL((phase == P_RD) ? 4'd12 : 4'd13)
            end else begin
              state_n = S_RENDW;
            end
          end
        end

        // the end pass done: the next scan (P_RD: the Vref scan at each lane's coarse centre; the Vref
        // scan: the fine scan, from the Vref DAC's jump, RD_VJUMP in S_RVSET at probe 0), or after the
        // fine scan the write (S_RWE)
        S_RENDW: begin
          if (u_idle) begin
            if (phase == P_RD) begin
              `SEQ_RD_BEGIN(P_RV)
            end else if (!fine) begin
              fine_n  = 1'b1;
              probe_n = 7'd0;
              cnt_n   = '0;
              wd_n    = '0;
              state_n = S_RVSET;
            end else begin
              state_n = S_RWE;
            end
          end
        end

        // the write: rd_we follows this state by a clock (S_RWH), with every lane's trained pair held on
        // rd_dly and rd_vref since the end pass; rd_on follows the phase by a clock, so it falls one
        // clock after rtl/regs.sv's bank has taken the pair (the module text)
        S_RWE: state_n = S_RWH;

        S_RWH: begin
          phase_n = P_IDLE;
          state_n = S_IDLE;
          probe_n = 7'd0;
          done_n  = 1'b1;
        end

        default: `SEQ_FAIL(4'd14)
      endcase
    end
  end

  // the outputs' registers (module text above): their values for the next state
  logic [6*LANES-1:0] trim_r_n, trim_f_n;
  logic [5:0]         probe_code_n;
  logic               zq_phase_n;
  assign probe_code_n = trim_code(probe_n);
  assign zq_phase_n   = (phase_n == P_PU) || (phase_n == P_PD);
  always_comb begin
    for (int l = 0; l < int'(LANES); l++) begin
      trim_r_n[6*l+:6] = (phase_n == P_TR && ln_n == 3'(l)) ? probe_code_n : tr_good_n[6*l+:6];
      trim_f_n[6*l+:6] = (phase_n == P_TF && ln_n == 3'(l)) ? probe_code_n : tf_good_n[6*l+:6];
    end
  end
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      zq_swap <= 1'b0;
      zq_code <= 7'd0;
      trim_r  <= '0;
      trim_f  <= '0;
    end else begin
      zq_swap <= zq_phase_n && zsw_n;
      zq_code <= zq_phase_n ? probe_n : 7'd0;
      trim_r  <= trim_r_n;
      trim_f  <= trim_f_n;
    end
  end

  // the read training's outputs (module text), each loaded from registers only (the state, the probe and
  // the unit's stage B; no next-state logic): the codes under test, one code for every lane at once at
  // each step's S_RSTEP (P_RD: the next delay 2 (probe + 1) on every lane, the register's Vref; the Vref
  // scan: the next Vref probe + 1 on every lane, each lane's centred delay held; the fine scan: each
  // lane's next code from cur_first, its trained Vref held) and at a scan's entry (the start: delay 0,
  // the register's Vref; the Vref scan's: Vref 0), and lane by lane from the unit's end passes (P_RD's
  // centre, the Vref scan's centre and the fine scan's first code, the trained delay); held after the
  // training (the trained pair, so that the lanes' outputs do not move when rd_on falls: module text);
  // rd_on while P_RD or P_RV, a clock after the phase (a copy a lane: keep_reg, each steering its own
  // lane's twelve code bits in byte_top, as rtl/regs.sv's copies of MODE do, so that no one flip-flop
  // drives the 96 selects through a chain of buffers); the restart and write pulses
  logic rd_phase, rd_begin, ld_crs, ld_vr, ld_fin, ld_vr0;
  assign rd_phase = (phase == P_RD) || (phase == P_RV);
  assign rd_begin = (phase == P_IDLE) && start && !start_d;
  assign ld_crs   = (state == S_RSTEP) && (phase == P_RD) && !lastk;
  assign ld_vr    = (state == S_RSTEP) && (phase == P_RV) && !fine && !lastk;
  assign ld_fin   = (state == S_RSTEP) && (phase == P_RV) && fine;
  assign ld_vr0   = (state == S_RENDW) && (phase == P_RD);
  for (genvar l = 0; l < int'(LANES); l++) begin : g_rd_on
    keep_reg #(.W(1)) u_on (.clk(clk), .rst_n(rst_n), .d(rd_phase), .q(rd_on[l]));
  end
  // the codes under test: no reset (module text, "Reset": loaded at each start, before rd_on rises)
  always_ff @(posedge clk) begin
    for (int l = 0; l < int'(LANES); l++) begin
      if (rd_begin || ld_crs) rd_dly[6*l+:6] <= rd_begin ? 6'd0 : {probe[4:0] + 5'd1, 1'b0};
      if (ld_fin) rd_dly[6*l+:6] <= cur_first[6*l+:6];
      if (rd_begin || phase == P_RD) rd_vref[6*l+:6] <= vref_in[6*l+:6];
      if (ld_vr0 || ld_vr) rd_vref[6*l+:6] <= ld_vr0 ? 6'd0 : (probe[5:0] + 6'd1);
      if (p_ok && p_ln == LW'(l) && u_endp) begin
        if (u_crs) rd_dly[6*l+:6] <= p_cen;
        else if (!u_fin) begin
          rd_dly[6*l+:6]  <= p_fca;
          rd_vref[6*l+:6] <= p_cen;
        end else rd_dly[6*l+:6] <= p_cen;
      end
    end
  end
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rd_restart <= 1'b0;
      rd_we      <= 1'b0;
      rd_open    <= '0;
      rv_open    <= '0;
      rd_fail    <= '0;
      rd_wid     <= '0;
      rv_wid     <= '0;
      stale      <= 1'b0;
    end else begin
      rd_restart <= restart_n;
      rd_we      <= (state == S_RWE);
      if (rd_begin) stale <= 1'b0;
      else if (rd_phase && rd_stale) stale <= 1'b1;
      for (int l = 0; l < int'(LANES); l++) begin
        if (p_ok && p_ln == LW'(l) && u_endp) begin
          if (u_crs) begin
            rd_wid[6*l+:6]  <= p_wid;
            rd_open[l]      <= p_open;
          end else if (!u_fin) begin
            rv_wid[6*l+:6]  <= p_wid;
            rv_open[l]      <= p_open;
          end else begin
            rd_wid[6*l+:6]  <= p_wid;
            rd_open[l]      <= p_open;
          end
        end
      end
      if (rd_begin) begin
        rd_open <= '0;
        rv_open <= '0;
        rd_fail <= '0;
        rd_wid  <= '0;
        rv_wid  <= '0;
      end else if (state == S_RDRAIN && u_idle && !stale && !rd_stale) begin
        rd_fail <= nowin;
      end
    end
  end
  // control state: reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= S_IDLE;
      phase   <= P_IDLE;
      start_d <= 1'b0;
      pu_good <= PU_SAFE;
      pd_good <= PD_SAFE;
      tr_good <= '0;
      tf_good <= '0;
      ln      <= 3'd0;
      done    <= 1'b0;
      error   <= 4'd0;
    end else begin
      state   <= state_n;
      phase   <= phase_n;
      start_d <= start;
      pu_good <= pu_good_n;
      pd_good <= pd_good_n;
      tr_good <= tr_good_n;
      tf_good <= tf_good_n;
      ln      <= ln_n;
      done    <= done_n;
      error   <= error_n;
    end
  end

  // the search's data: no reset (each loaded before it is read; see above)
  always_ff @(posedge clk) begin
    step    <= step_n;
    cnt     <= cnt_n;
    ones    <= ones_n;
    ones_lo <= ones_lo_n;
    ones_hi <= ones_hi_n;
    wd      <= wd_n;
    lo      <= lo_n;
    hi      <= hi_n;
    wid     <= wid_n;
    probe   <= probe_n;
    d0      <= d0_n;
    zsw     <= zsw_n;
    lo_a    <= lo_a_n;
    pu_tie  <= pu_tie_n;
    rd_go     <= rd_go_n;
    lock1     <= lock1_n;
    cnt1      <= cnt1_n;
    rpass     <= rpass_n;
    fine      <= fine_n;
  end
`undef SEQ_BEGIN_PHASE
`undef SEQ_FAIL
`undef SEQ_PROBE_AT
endmodule
