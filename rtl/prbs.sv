// prbs: PRBS7 / PRBS15 / PRBS31, one generator shared by LANES lanes and one checker a lane, 16 bits a
// word clock.
//
// Polynomials and bit order. The sequence a[n] obeys a[n] = a[n-N] XOR a[n-M]:
//   mode 0: PRBS7,  x^7  + x^6  + 1 (N = 7,  M = 6)   the lane bench's pattern (benches/lanemeas.py prbs7)
//   mode 1: PRBS15, x^15 + x^14 + 1 (N = 15, M = 14)
//   mode 2: PRBS31, x^31 + x^28 + 1 (N = 31, M = 28)   (mode 3 is PRBS31 too)
// As in the lane bench, the state s holds the last N bits with s[0] = a[n-1] and s[k] = a[n-1-k]; a step
// outputs f = s[N-1] XOR s[M-1] and shifts it in at s[0]. Word w carries a[16w + k] on bit k, so bit 0 is
// the first bit in time: through ser16to8 (bits 7:0 first, then 15:8) and the 8:1 tree (d0 first) the pad
// sends bit 0, bit 1, .. bit 15. With mode 0 and seed 7'h7F lane 0's words carry the bits of the lane
// bench's prbs7(n, 0x7F), in order.
//
// Networks. Each mode's 16 steps are a fixed XOR network of its own (PRBS31's is one XOR a bit, since
// 16 < M; PRBS15's two levels, PRBS7's a few); the mode register chooses among the three results once, at
// the state's and the word's inputs (a 3:1 choice a bit), in place of taps and a mask chosen at every step.
// The generator's choice is steered by its own copy of the mode (g_mode), each checker's by its own
// (g_chk[l].c_mode, from its keep_reg g_chk[l].u_mode).
//
// Generator (clock clk): `load`, a change of `mode` (mode differs from g_mode) and the first clock after
// reset (g_fresh) set the state from `seed` (its low N bits of the new mode; an all-zero seed, which would
// never leave zero, is taken as all ones). The reload on a change of mode is needed: the state held for
// one mode, cut to a shorter mode's N bits, may be zero (1 state in 128 from PRBS31 to PRBS7), and a zero
// state sends zeros for ever (the logic bench's case prbs_mode_change switches at such a state). The
// state takes no reset: g_fresh (reset to 1) loads it on the first clock. The word register `out_w` and
// the tail (the 7 bits before the word) are registered; on a load both take 0.
//
// Lanes. Every lane sends the shared sequence, lane l delayed by l bits (l = 0..LANES-1 <= 7): lane l's
// word w carries a[16w + k - l] on bit k, that is the generator's word shifted up by l bits with the
// tail's l newest bits below it (wiring, no register a lane). The eight lanes' streams differ at every
// time in every mode (a delay of 1..7 bits is under every mode's period), and each is the mode's
// sequence from its own start: after a load, lane l first sends the seed's bits a[-l] .. a[-1] (the
// state's bits l-1 .. 0), which the recurrence continues (the state is the last N bits sent, N >= 7).
//
// Checker (clock ck_chk, one a lane): while hunting, the checker's state is the last N bits received, and
// each received bit is compared with the bit that the state predicts; a word with no mismatch and a state
// not all zero (an idle zero line would predict itself) adds one to a run, any other word clears it.
// After LOCK_WORDS such words in a row, `lock` goes high and the checker's state runs on its own from then
// on (it shifts in its own prediction, not the received bit), so that one bit in error counts once, not
// once at each tap. `errors` counts the bits in error of each word after lock, saturating at 16'hFFFF.
// `chk_load` or a change of `chk_mode` restarts the hunt and clears the count. Watchdog: after a
// `chk_load`, `lock_timeout` goes high once LOCK_TIMEOUT words have passed without lock (no pattern, or one
// of another mode or polynomial), and stays high until the next chk_load; the hunt goes on. A hunt from
// reset or from a change of mode alone has no time-out (the checker may wait for a pattern that was never
// asked for). In the hunt the prediction
// is an XOR of received bits; after lock it is the generator's network on the checker's state: two fixed
// networks a mode, chosen by lock and by c_mode.
//
// Restart. A restart (chk_load, or chk_mode differing from c_mode, which takes it on that edge) clears
// the hunt and the count on its edge and on the next (c_restart_q): the new c_mode is first used by a
// register that is not forced on the second edge after it changed. On that next edge the state takes the
// received word shifted in above nothing of the mode ({c_state[14:0], the word's bits last first}: the
// hunt's shift with no mask, the last N bits received for every mode), and the nonzero test of the state
// masks it to the mode's N bits. So no register takes a value that depends on c_mode one clock after
// c_mode changes (err_q does, and is read by no register that is not forced then: nerr_q's sum reaches
// the count only two clocks after a locked word), and the paths from c_mode have two word clocks (a
// multicycle path of 2, flow/byte_top.sdc). The hunt after a restart decides on the words received
// after its edge only; a lock comes LOCK_WORDS + 1 words after the restart at the earliest.
//
// Timing. The checker registers its input first (in_q), so the prediction and comparison have a whole
// word clock. A word's error bits are registered as the counts of their eight pairs (err_q, two bits a
// pair: the first level of the popcount beside the comparison) and counted a word later (nerr_q, the
// eight pairs' sum), then added a word after that: the count, the popcount and the saturating add each
// have a whole word clock (the whole popcount of sixteen bits in nerr_q's clock missed setup by 13 ps at
// the slow corner after the clock tree in the flow's run on 8faf405, a chain of 14 full and half adders,
// ck1_rx's leaves lagging by its divider). So
// `errors` follows the received words by three word clocks; the hunt and `lock` by one.
// Registers with no reset (data, loaded or flushed before use): g_state, out_w, tail, c_state, in_q,
// err_q, nerr_q. With reset (control): g_fresh, g_mode, c_mode, c_restart_q, run, lock_q (lock), count (errors),
// cnt_q, add_q, and the watchdog's armed, age and tmo (lock_timeout).
//
// Ports added to the Logic table of "bytepodslice: blocks and ports", and why: `load`, to start a pattern
// from its seed and restart the checker's hunt at a test's start without a reset of the whole logic; the
// checker's own clock, reset, mode and load (ck_chk, rst_chk_n, chk_mode, chk_load), since the checker
// reads the received words on their own word clock.
module prbs #(
    parameter int unsigned LANES      = 1,
    parameter int unsigned LOCK_WORDS   = 8,
    parameter int unsigned LOCK_TIMEOUT = 64
) (
    // generator (clk)
    input  logic                clk,
    input  logic                rst_n,
    input  logic [1:0]          mode,
    input  logic [30:0]         seed,
    input  logic                load,
    output logic [16*LANES-1:0] out,
    // checkers (ck_chk)
    input  logic                ck_chk,
    input  logic                rst_chk_n,
    input  logic [1:0]          chk_mode,
    input  logic                chk_load,
    input  logic [16*LANES-1:0] in,
    output logic [LANES-1:0]    lock,
    output logic [16*LANES-1:0] errors,
    output logic [LANES-1:0]    lock_timeout
);
  localparam int unsigned RW = $clog2(LOCK_WORDS + 1);
  localparam int unsigned TW = $clog2(LOCK_TIMEOUT + 1);
  if (LANES < 1 || LANES > 8) begin : g_bad_lanes
    $error("prbs: LANES must be 1 to 8 (a lane's delay is at most the tail's 7 bits)");
  end

  function automatic logic [30:0] mask_of(input logic [1:0] m);
    case (m)
      2'd0:    return 31'h0000_007F;
      2'd1:    return 31'h0000_7FFF;
      default: return 31'h7FFF_FFFF;
    endcase
  endfunction

  // 16 steps of the recurrence of (N, M) from state st: {next state, word}. With own = 1 each step
  // shifts in its own bit (a generator); with own = 0 it shifts in the received bit rx[k] (a hunt), and the
  // word is the prediction of each bit. Every call has constant N, M and own: a fixed network.
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic logic [46:0] steps(input int n, input int m, input logic own, input logic [30:0] st0,
                                        input logic [15:0] rx);
  /* verilator lint_on UNUSEDSIGNAL */
    logic [30:0] st, msk;
    logic [15:0] w;
    logic        f;
    msk = 31'((64'd1 << n) - 1);
    st  = st0 & msk;
    for (int k = 0; k < 16; k++) begin
      f    = st[n-1] ^ st[m-1];
      w[k] = f;
      st   = ((st << 1) | {30'd0, own ? f : rx[k]}) & msk;
    end
    return {st, w};
  endfunction

  // ---- generator
  logic [30:0] g_state, g_next;
  logic [15:0] g_word, out_w;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [6:0]  tail;    // read by lanes 1 .. LANES-1 (none when LANES = 1)
  /* verilator lint_on UNUSEDSIGNAL */
  logic [1:0]  g_mode;
  logic        g_fresh;
  logic [46:0] g7, g15, g31;
  always_comb begin
    g7  = steps(7, 6, 1'b1, g_state, 16'd0);
    g15 = steps(15, 14, 1'b1, g_state, 16'd0);
    g31 = steps(31, 28, 1'b1, g_state, 16'd0);
    case (g_mode)
      2'd0:    {g_next, g_word} = g7;
      2'd1:    {g_next, g_word} = g15;
      default: {g_next, g_word} = g31;
    endcase
  end

  logic [30:0] seed_m;
  logic        g_reload;
  assign seed_m   = ((seed & mask_of(mode)) == 31'd0) ? mask_of(mode) : (seed & mask_of(mode));
  assign g_reload = load || g_fresh || mode != g_mode;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g_fresh <= 1'b1;
      g_mode  <= 2'd0;
    end else begin
      g_fresh <= 1'b0;
      g_mode  <= mode;
    end
  end
  always_ff @(posedge clk) begin
    if (g_reload) begin
      g_state <= seed_m;
      out_w   <= 16'd0;
      tail    <= 7'd0;
    end else begin
      g_state <= g_next;
      out_w   <= g_word;
      tail    <= g_state[6:0];
    end
  end

  // lane l: the word shifted up by l bits, the tail's bits l-1 .. 0 below it (bit k < l is a[16w-(l-k)],
  // the state's bit l-1-k before the word's steps)
  for (genvar l = 0; l < int'(LANES); l++) begin : g_out
    if (l == 0) begin : g_l0
      assign out[15:0] = out_w;
    end else begin : g_ln
      logic [15:0] w;
      always_comb begin
        for (int k = 0; k < 16; k++) w[k] = (k >= l) ? out_w[k-l] : tail[l-1-k];
      end
      assign out[16*l+:16] = w;
    end
  end

  // ---- checkers
  for (genvar l = 0; l < int'(LANES); l++) begin : g_chk
    // the lane's own copy of the mode (rtl/keep_reg.sv: kept apart in synthesis, it steers the 47
    // choices of its lane alone)
    logic [1:0] c_mode;
    logic       c_restart, c_restart_q, c_clear, c_live;
    keep_reg #(.W(2)) u_mode (.clk(ck_chk), .rst_n(rst_chk_n), .d(chk_mode), .q(c_mode));
    assign c_restart = chk_load || chk_mode != c_mode;
    assign c_clear   = c_restart || c_restart_q;   // the restart's edge and the next (the header)
    always_ff @(posedge ck_chk or negedge rst_chk_n) begin
      if (!rst_chk_n) c_restart_q <= 1'b1;
      else c_restart_q <= c_restart;
    end
    logic [30:0]   c_state, c_next;
    logic [15:0]   c_err, in_q, in_rev, err_q;
    logic          cnt_q, add_q;
    logic [4:0]    nerr_q, nerr;
    logic [RW-1:0] run;
    logic [46:0]   h7, h15, h31, o7, o15, o31, pick;
    logic          lock_q, armed, tmo;
    logic [15:0]   count, count_n;
    logic [8:0]    sum_lo;
    logic [7:0]    hi_inc;
    logic [TW-1:0] age;
    assign lock[l]          = lock_q;
    assign errors[16*l+:16] = count;
    assign lock_timeout[l]  = tmo;

    // the lock's watchdog: armed by chk_load (a test's start), it counts the words without lock; at
    // LOCK_TIMEOUT of them `lock_timeout` goes high, until the next chk_load (the hunt goes on)
    always_ff @(posedge ck_chk or negedge rst_chk_n) begin
      if (!rst_chk_n) begin
        armed <= 1'b0;
        tmo   <= 1'b0;
        age   <= '0;
      end else if (chk_load) begin
        armed <= 1'b1;
        tmo   <= 1'b0;
        age   <= '0;
      end else if (armed && !lock_q) begin
        if (32'(age) + 1 >= LOCK_TIMEOUT) tmo <= 1'b1;
        else age <= age + 1'b1;
      end
    end

    always_comb begin
      h7  = steps(7, 6, 1'b0, c_state, in_q);
      h15 = steps(15, 14, 1'b0, c_state, in_q);
      h31 = steps(31, 28, 1'b0, c_state, in_q);
      o7  = steps(7, 6, 1'b1, c_state, 16'd0);
      o15 = steps(15, 14, 1'b1, c_state, 16'd0);
      o31 = steps(31, 28, 1'b1, c_state, 16'd0);
      case (c_mode)
        2'd0:    pick = lock_q ? o7 : h7;
        2'd1:    pick = lock_q ? o15 : h15;
        default: pick = lock_q ? o31 : h31;
      endcase
      c_next = pick[46:16];
      c_err  = pick[15:0] ^ in_q;
      for (int k = 0; k < 16; k++) in_rev[15-k] = in_q[k];   // the hunt's order: in_q[0] shifted in first
      // the state's nonzero test at its mode's N bits (the restart's second edge leaves bits above N)
      c_live = (|c_state[6:0]) || (c_mode != 2'd0 && (|c_state[14:7])) || (c_mode[1] && (|c_state[30:15]));
      nerr   = 5'd0;
      for (int k = 0; k < 8; k++) nerr = nerr + {3'd0, err_q[2*k+:2]};
      // the saturating add count + nerr_q as a carry select: the low byte's add (nerr_q <= 16) beside
      // the high byte's increment, its carry choosing between them (not one 16-bit carry chain)
      sum_lo = {1'b0, count[7:0]} + {4'd0, nerr_q};
      hi_inc = count[15:8] + 8'd1;
      if (!sum_lo[8]) count_n = {count[15:8], sum_lo[7:0]};
      else if (count[15:8] == 8'hFF) count_n = 16'hFFFF;
      else count_n = {hi_inc, sum_lo[7:0]};
    end

    always_ff @(posedge ck_chk) begin
      in_q    <= in[16*l+:16];
      // on the restart's second edge the received word shifted in with no mask (the header)
      if (c_restart_q) c_state <= {c_state[14:0], in_rev};
      else c_state <= c_next;
      for (int k = 0; k < 8; k++) err_q[2*k+:2] <= {1'b0, c_err[2*k]} + {1'b0, c_err[2*k+1]};
      nerr_q  <= nerr;
    end

    always_ff @(posedge ck_chk or negedge rst_chk_n) begin
      if (!rst_chk_n) begin
        run    <= '0;
        lock_q <= 1'b0;
        count  <= 16'd0;
        cnt_q  <= 1'b0;
        add_q  <= 1'b0;
      end else if (c_clear) begin
        run    <= '0;
        lock_q <= 1'b0;
        count  <= 16'd0;
        cnt_q  <= 1'b0;
        add_q  <= 1'b0;
      end else begin
        // the count's pipeline: a locked word's error bits, their count, the add
        cnt_q <= lock_q;
        add_q <= cnt_q;
        if (add_q) count <= count_n;
        // the hunt, until lock
        if (!lock_q) begin
          if (c_err == 16'd0 && c_live) begin
            if (32'(run) + 1 >= LOCK_WORDS) lock_q <= 1'b1;
            run <= run + 1'b1;
          end else begin
            run <= '0;
          end
        end
      end
    end
  end
endmodule
