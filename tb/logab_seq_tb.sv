// Self-checking bench of the LOGAB logic (Icarus Verilog 13, -g2012).
//
// Two devices run side by side on one clock:
//   u_logic  logab_logic: configuration register + sequencer, driven through
//            written words (good and bad) and start;
//   u_seq    logab_seq alone, driven with raw inputs that the register would
//            refuse (zero and largest times), so the sequencer's own guards
//            are shown too.
// Each is compared, every tick, with a reference model that works from the
// absolute tick offsets of one pulse rather than from states and counters.
// Independent monitors check, on both devices: no enable high for more than
// the latched t_phase ticks; never both enables; never an enable with
// short_en; one tick with nothing on between a phase and short_en and between
// the two phases; ca/cc nonzero only in their own DAC window (the state before
// the phase and the phase), at the latched code, and never both; grp2..grp4
// change only on the tick that takes start, and only to the latched range's
// groups (1, 1, 3 and 5 units: x1 group 1 alone up to x10 all four). Outputs are
// compared in four states: every output of both devices must be 0 or 1, never
// x or z, in reset and on every tick after it.
// Directed parts come first (reset word, start right after reset, zero and
// largest times, refused words, start while busy, every range, a range written
// while busy, reserved bits set); then a fixed count of
// random ticks from a fixed seed, with every input changed at random while
// busy. The last line is "failures = N"; the run exits non-zero when N > 0.

`timescale 1us/1ns
`default_nettype none

module logab_seq_tb;

  parameter  integer RANDOM_TICKS = 200000;   // fixed count (iverilog -P to change)
  localparam integer SEED         = 20240611;
  localparam integer MAX_REPORTS  = 30;

  integer failures = 0;
  integer checks   = 0;
  integer seed     = SEED;

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      if (failures <= MAX_REPORTS)
        $display("FAIL t=%0t us: %s", $time, what);
    end
  endtask

  // ---------------------------------------------------------------- clock
  reg clk = 1'b0;
  always #5 clk = ~clk;                 // 10 us tick
  reg rst_n = 1'b0;

  // ------------------------------------------------------------ devices
  reg         l_wr_en = 1'b0;
  reg  [63:0] l_wr_word = 64'd0;
  reg         l_start = 1'b0;
  wire        l_cath, l_anod, l_short, l_busy, l_armed, l_refused;
  wire        l_grp2, l_grp3, l_grp4;
  wire [3:0]  l_ca, l_cc;
  wire [4:0]  l_err;

  logab_logic u_logic (
    .clk, .rst_n, .wr_en(l_wr_en), .wr_word(l_wr_word), .start(l_start),
    .cath_en(l_cath), .anod_en(l_anod), .short_en(l_short), .ca(l_ca), .cc(l_cc),
    .busy(l_busy), .grp2(l_grp2), .grp3(l_grp3), .grp4(l_grp4),
    .armed(l_armed), .refused(l_refused), .err(l_err)
  );

  reg         s_start = 1'b0, s_first = 1'b1;
  reg  [3:0]  s_code = 4'd0;
  reg  [1:0]  s_range = 2'd0;
  reg  [7:0]  s_tph = 8'd10, s_tgap = 8'd2;
  reg  [9:0]  s_tsh = 10'd500;
  wire        s_cath, s_anod, s_short, s_busy;
  wire        s_grp2, s_grp3, s_grp4;
  wire [3:0]  s_ca, s_cc;

  logab_seq u_seq (
    .clk, .rst_n, .start(s_start), .cath_first(s_first), .code(s_code),
    .range(s_range), .t_phase(s_tph), .t_gap(s_tgap), .t_short(s_tsh),
    .cath_en(s_cath), .anod_en(s_anod), .short_en(s_short), .ca(s_ca), .cc(s_cc),
    .busy(s_busy), .grp2(s_grp2), .grp3(s_grp3), .grp4(s_grp4)
  );

  // ------------------------------------------- configuration word helpers
  function automatic [63:0] mkword(input [7:0] code_c, input [7:0] code_a,
                                   input [7:0] t_c, input [7:0] t_a,
                                   input [7:0] t_gap, input [15:0] t_short,
                                   input first, input [6:0] rsvd);
    mkword = {rsvd, first, t_short, t_gap, t_a, t_c, code_a, code_c};
  endfunction

  function automatic [63:0] sym(input [7:0] code, input [7:0] t, input [7:0] gap,
                                input [15:0] tsh, input first);
    sym = mkword(code, code, t, t, gap, tsh, first, 7'd0);
  endfunction

  function automatic [63:0] ranged(input [1:0] range, input [7:0] code, input [7:0] t);
    ranged = mkword(code, code, t, t, 8'd2, 16'd20, 1'b1, {5'd0, range});
  endfunction

  // group lines {grp2, grp3, grp4} of a range
  function automatic [2:0] groups(input [1:0] range);
    groups = {range != 2'd3, range <= 2'd1, range == 2'd0};
  endfunction

  // Expected refusal reasons of a word, from the register's documented rules.
  function automatic [4:0] reasons(input [63:0] w);
    integer cc_, ca_, tc_, ta_, tg_, ts_;
    cc_ = w[7:0]; ca_ = w[15:8]; tc_ = w[23:16]; ta_ = w[31:24];
    tg_ = w[39:32]; ts_ = w[55:40];
    reasons[0] = (cc_ > 15) || (ca_ > 15);
    reasons[1] = (tc_ == 0) || (ta_ == 0) || (tg_ == 0) || (ts_ == 0) || (ts_ > 1023);
    reasons[2] = (cc_ * tc_) != (ca_ * ta_);
    reasons[3] = (cc_ != ca_) || (tc_ != ta_);
    reasons[4] = (w[63:59] != 0);
  endfunction

  // ------------------------------------------------------ reference model
  // One pulse, counted in ticks from the edge that took start (rel = 0):
  //   [0,1) break; [1,1+P) first phase; then G gap; then P second phase;
  //   then 1 break; then S shorting inside busy; P, G, S never below 1.
  typedef struct packed {
    bit       busy;
    integer   rel;
    bit       first;
    integer   code, tph, tgap, tsh;
    bit [1:0] range;
    bit       start_q;
  } model_t;

  typedef struct packed {
    logic       cath, anod, short_, busy;
    logic [3:0] ca, cc;
    logic [2:0] grp;
  } outs_t;

  function automatic integer atleast1(input integer v);
    atleast1 = (v < 1) ? 1 : v;
  endfunction

  function automatic integer total_ticks(input model_t m);
    total_ticks = 1 + 2 * atleast1(m.tph) + atleast1(m.tgap) + 1 + atleast1(m.tsh);
  endfunction

  function automatic outs_t expect_outs(input model_t m);
    integer p, g, r;
    bit ph1, ph2, w1, w2;
    expect_outs = '0;
    expect_outs.short_ = 1;
    expect_outs.grp = groups(m.range);
    if (m.busy) begin
      p = atleast1(m.tph); g = atleast1(m.tgap); r = m.rel;
      ph1 = (r >= 1) && (r < 1 + p);
      ph2 = (r >= 1 + p + g) && (r < 1 + 2 * p + g);
      w1  = (r < 1 + p);                    // break tick and first phase
      w2  = (r >= 1 + p) && (r < 1 + 2 * p + g);   // gap and second phase
      expect_outs.busy   = 1;
      expect_outs.short_ = (r >= 2 + 2 * p + g);
      if (m.tph != 0) begin
        expect_outs.cath = m.first ? ph1 : ph2;
        expect_outs.anod = m.first ? ph2 : ph1;
      end
      if (m.tph != 0) begin
        expect_outs.cc = (m.first ? w1 : w2) ? m.code[3:0] : 4'd0;
        expect_outs.ca = (m.first ? w2 : w1) ? m.code[3:0] : 4'd0;
      end
    end
  endfunction

  // Advance a model by one clock edge; take = a start is taken at this edge.
  task automatic model_edge(inout model_t m, input bit take, input bit first,
                            input integer code, tph, tgap, tsh, input bit [1:0] range);
    if (!m.busy && take) begin
      m.busy = 1; m.rel = 0;
      m.first = first; m.code = code; m.tph = tph; m.tgap = tgap; m.tsh = tsh;
      m.range = range;
    end else if (m.busy) begin
      m.rel++;
      if (m.rel >= total_ticks(m)) m.busy = 0;
    end
  endtask

  function automatic model_t model_reset();
    model_reset = '0;
    model_reset.first = 1; model_reset.tph = 10; model_reset.tgap = 2; model_reset.tsh = 500;
  endfunction

  // Configuration register model.
  typedef struct packed {
    integer code, tph, tgap, tsh;
    bit [1:0] range;
    bit     first, armed, refused;
    bit [4:0] err;
  } cfgm_t;

  function automatic cfgm_t cfg_reset();
    cfg_reset = '0;
    cfg_reset.first = 1; cfg_reset.tph = 10; cfg_reset.tgap = 2; cfg_reset.tsh = 500;
  endfunction

  task automatic cfg_edge(inout cfgm_t c, input bit wr, input [63:0] w);
    bit [4:0] e;
    if (wr) begin
      e = reasons(w);
      c.err = e; c.refused = (e != 0);
      if (e == 0) begin
        c.code = w[7:0]; c.tph = w[23:16]; c.tgap = w[39:32]; c.tsh = w[55:40];
        c.first = w[56]; c.range = w[58:57]; c.armed = 1;
      end
    end
  endtask

  model_t mL, mS;
  cfgm_t  cL;

  // ------------------------------------------------------------ monitors
  // Run lengths and the previous tick, per device.
  integer runL_c = 0, runL_a = 0, runS_c = 0, runS_a = 0;
  outs_t  prevL, prevS;
  bit     have_prev = 0;

  // Coverage counters: the random part must have exercised each case.
  integer n_pulses_L = 0, n_pulses_S = 0, n_busy_starts_L = 0, n_busy_starts_S = 0;
  integer n_good_wr = 0, n_bad_wr = 0, n_zero_tph_S = 0, n_zero_gap_S = 0;
  integer n_zero_tsh_S = 0, n_code_chg_busy_S = 0, n_max_tph_S = 0;
  integer n_range_L [4] = '{0, 0, 0, 0};
  integer n_range_S [4] = '{0, 0, 0, 0};
  integer n_range_wr_busy_L = 0, n_range_chg_busy_S = 0;

  function automatic outs_t got_L();
    got_L.cath = l_cath; got_L.anod = l_anod; got_L.short_ = l_short;
    got_L.busy = l_busy; got_L.ca = l_ca; got_L.cc = l_cc;
    got_L.grp = {l_grp2, l_grp3, l_grp4};
  endfunction
  function automatic outs_t got_S();
    got_S.cath = s_cath; got_S.anod = s_anod; got_S.short_ = s_short;
    got_S.busy = s_busy; got_S.ca = s_ca; got_S.cc = s_cc;
    got_S.grp = {s_grp2, s_grp3, s_grp4};
  endfunction

  task automatic known(input string who, input logic [4:0] value, input string name);
    check(!$isunknown(value), {who, " ", name, " unknown"});
  endtask

  // every output of both devices
  task automatic outputs_known(input string when);
    known(when, l_cath, "logic cath_en");
    known(when, l_anod, "logic anod_en");
    known(when, l_short, "logic short_en");
    known(when, l_ca, "logic ca");
    known(when, l_cc, "logic cc");
    known(when, l_busy, "logic busy");
    known(when, l_grp2, "logic grp2");
    known(when, l_grp3, "logic grp3");
    known(when, l_grp4, "logic grp4");
    known(when, l_armed, "logic armed");
    known(when, l_refused, "logic refused");
    known(when, l_err, "logic err");
    known(when, s_cath, "seq cath_en");
    known(when, s_anod, "seq anod_en");
    known(when, s_short, "seq short_en");
    known(when, s_ca, "seq ca");
    known(when, s_cc, "seq cc");
    known(when, s_busy, "seq busy");
    known(when, s_grp2, "seq grp2");
    known(when, s_grp3, "seq grp3");
    known(when, s_grp4, "seq grp4");
  endtask

  task automatic compare(input string who, input outs_t got, input outs_t exp);
    check(got.cath   === exp.cath,   $sformatf("%s cath_en %0b, expected %0b", who, got.cath, exp.cath));
    check(got.anod   === exp.anod,   $sformatf("%s anod_en %0b, expected %0b", who, got.anod, exp.anod));
    check(got.short_ === exp.short_, $sformatf("%s short_en %0b, expected %0b", who, got.short_, exp.short_));
    check(got.busy   === exp.busy,   $sformatf("%s busy %0b, expected %0b", who, got.busy, exp.busy));
    check(got.ca     === exp.ca,     $sformatf("%s ca %0d, expected %0d", who, got.ca, exp.ca));
    check(got.cc     === exp.cc,     $sformatf("%s cc %0d, expected %0d", who, got.cc, exp.cc));
    check(got.grp    === exp.grp,    $sformatf("%s grp2..4 %b, expected %b", who, got.grp, exp.grp));
  endtask

  // Invariants that do not use the reference model's timing.
  task automatic invariants(input string who, input outs_t o, input outs_t p,
                            inout integer run_c, inout integer run_a,
                            input integer tph_latched);
    run_c = o.cath ? run_c + 1 : 0;
    run_a = o.anod ? run_a + 1 : 0;
    check(run_c <= tph_latched && run_a <= tph_latched,
          $sformatf("%s enable high %0d/%0d ticks, t_phase %0d", who, run_c, run_a, tph_latched));
    check(!(o.cath && o.anod), {who, " both phases on"});
    check(!((o.cath || o.anod) && o.short_), {who, " phase overlaps short_en"});
    check(o.cc == 0 || o.cath || (o.busy && !o.short_ && !o.anod),
          {who, " cc nonzero outside the cathodic window"});
    check(o.ca == 0 || o.anod || (o.busy && !o.short_ && !o.cath),
          {who, " ca nonzero outside the anodic window"});
    check(o.ca == 0 || o.cc == 0, {who, " both DACs on"});
    check(!o.cath || o.ca == 0, {who, " anodic DAC on in the cathodic phase"});
    check(!o.anod || o.cc == 0, {who, " cathodic DAC on in the anodic phase"});
    check(o.busy || (o.short_ && !o.cath && !o.anod), {who, " idle without short_en"});
    check(o.grp == 3'b111 || o.grp == 3'b110 || o.grp == 3'b100 || o.grp == 3'b000,
          {who, " group lines not a range"});
    if (have_prev) begin
      check(!(o.short_ && (p.cath || p.anod)), {who, " short_en right after a phase"});
      check(!((o.cath || o.anod) && p.short_), {who, " phase right after short_en"});
      check(!(o.cath && p.anod) && !(o.anod && p.cath), {who, " phases without a gap"});
      // ca/cc never change inside a phase, and a phase never starts on a DAC
      // that was off the tick before (its window leads it by one state)
      check(!(o.anod && p.anod) || o.ca == p.ca, {who, " ca changed inside a phase"});
      check(!(o.cath && p.cath) || o.cc == p.cc, {who, " cc changed inside a phase"});
      check(!(o.anod && !p.anod) || (p.ca == o.ca), {who, " anodic phase without a lead tick of ca"});
      check(!(o.cath && !p.cath) || (p.cc == o.cc), {who, " cathodic phase without a lead tick of cc"});
      check(o.grp == p.grp || (o.busy && !p.busy), {who, " group lines changed without a start"});
    end
  endtask

  // ----------------------------------------------------------- one tick
  // Inputs are applied between edges; step() takes the next rising edge,
  // advances the models with the inputs seen at that edge and compares.
  task automatic step();
    bit takeL, takeS, goL;
    outs_t oL, oS;
    // what the devices see at this edge
    goL   = l_start && !mL.start_q && cL.armed;
    takeL = goL && !mL.busy;
    takeS = s_start && !mS.start_q && !mS.busy;
    if (goL && mL.busy)              n_busy_starts_L++;
    if (s_start && !mS.start_q && mS.busy) n_busy_starts_S++;
    @(posedge clk);
    #1;
    outputs_known(rst_n ? "running:" : "in reset:");
    if (!rst_n) return;
    model_edge(mL, takeL, cL.first, cL.code, cL.tph, cL.tgap, cL.tsh, cL.range);
    model_edge(mS, takeS, s_first, s_code, s_tph, s_tgap, s_tsh, s_range);
    mL.start_q = l_start;
    mS.start_q = s_start;
    if (l_wr_en && mL.busy && !takeL && reasons(l_wr_word) == 0 &&
        l_wr_word[58:57] != mL.range)
      n_range_wr_busy_L++;
    cfg_edge(cL, l_wr_en, l_wr_word);
    if (takeL) begin
      n_pulses_L++;
      n_range_L[mL.range]++;
    end
    if (takeS) begin
      n_pulses_S++;
      n_range_S[mS.range]++;
      if (s_tph == 0) n_zero_tph_S++;
      if (s_tph == 255) n_max_tph_S++;
      if (s_tgap == 0) n_zero_gap_S++;
      if (s_tsh == 0) n_zero_tsh_S++;
    end
    if (l_wr_en) begin
      if (reasons(l_wr_word) == 0) n_good_wr++; else n_bad_wr++;
    end
    oL = got_L(); oS = got_S();
    compare("logic", oL, expect_outs(mL));
    compare("seq", oS, expect_outs(mS));
    check(l_armed === cL.armed && l_refused === cL.refused && l_err === cL.err,
          $sformatf("cfg flags armed %0b refused %0b err %b, expected %0b %0b %b",
                    l_armed, l_refused, l_err, cL.armed, cL.refused, cL.err));
    check(u_logic.code === cL.code[3:0] && u_logic.t_phase === cL.tph[7:0] &&
          u_logic.t_gap === cL.tgap[7:0] && u_logic.t_short === cL.tsh[9:0] &&
          u_logic.cath_first === cL.first && u_logic.range === cL.range,
          "cfg held word differs from the last good word");
    invariants("logic", oL, prevL, runL_c, runL_a, mL.tph);
    invariants("seq",   oS, prevS, runS_c, runS_a, mS.tph);
    prevL = oL; prevS = oS; have_prev = 1;
  endtask

  task automatic ticks(input integer n);
    repeat (n) step();
  endtask

  // Run until both devices are idle (bounded by count).
  task automatic settle();
    integer guard;
    guard = 0;
    while ((mL.busy || mS.busy) && guard < 4000) begin
      step(); guard++;
    end
    check(!mL.busy && !mS.busy, "devices did not return to idle");
  endtask

  task automatic write(input [63:0] w);
    l_wr_word = w; l_wr_en = 1'b1;
    step();
    l_wr_en = 1'b0;
  endtask

  task automatic pulse_L();
    l_start = 1'b1; step(); l_start = 1'b0; step();
  endtask

  task automatic pulse_S();
    s_start = 1'b1; step(); s_start = 1'b0; step();
  endtask

  task automatic do_reset();
    rst_n = 1'b0;
    l_wr_en = 0;
    mL = model_reset(); mS = model_reset(); cL = cfg_reset();
    have_prev = 0; runL_c = 0; runL_a = 0; runS_c = 0; runS_a = 0;
    @(posedge clk); #2;
    // In reset: idle outputs and the legal reset word.
    outputs_known("in reset:");
    compare("logic in reset", got_L(), expect_outs(mL));
    compare("seq in reset", got_S(), expect_outs(mS));
    check(l_armed === 1'b0 && l_refused === 1'b0 && l_err === 5'd0, "cfg flags not clear in reset");
    check(u_logic.code === 4'd0 && u_logic.t_phase === 8'd10 && u_logic.t_gap === 8'd2 &&
          u_logic.t_short === 10'd500 && u_logic.cath_first === 1'b1 && u_logic.range === 2'd0,
          "reset word is not 0/10/2/500 at x10");
    check({l_grp2, l_grp3, l_grp4} === 3'b111 && {s_grp2, s_grp3, s_grp4} === 3'b111,
          "group lines not all high in reset");
    check(reasons(sym(u_logic.code, u_logic.t_phase, u_logic.t_gap,
                      {6'd0, u_logic.t_short}, u_logic.cath_first)) == 0,
          "reset word is not legal");
    #3 rst_n = 1'b1;           // released between edges
  endtask

  // Random helpers (fixed seed).
  function automatic integer urand(input integer n);   // 0..n-1
    urand = $unsigned($random(seed)) % n;
  endfunction

  function automatic [7:0] rand_tph();
    integer r; r = urand(100);
    if (r < 8)       rand_tph = 0;
    else if (r < 12) rand_tph = 255;
    else             rand_tph = 1 + urand(20);
  endfunction

  function automatic [7:0] rand_gap();
    integer r; r = urand(100);
    if (r < 8)       rand_gap = 0;
    else if (r < 10) rand_gap = 255;
    else             rand_gap = 1 + urand(5);
  endfunction

  function automatic [9:0] rand_tsh();
    integer r; r = urand(100);
    if (r < 8)       rand_tsh = 0;
    else if (r < 10) rand_tsh = 1023;
    else             rand_tsh = 1 + urand(30);
  endfunction

  // A random word: mostly good, otherwise broken in one random way.
  function automatic [63:0] rand_word();
    reg [7:0] c, t, g; reg [15:0] s; reg f; integer k;
    c = urand(16); t = 1 + urand(30); g = 1 + urand(5); s = 1 + urand(40); f = urand(2);
    if (urand(50) == 0) begin t = 255; g = 255; s = 1023; c = 15; end
    rand_word = sym(c, t, g, s, f);
    rand_word[58:57] = urand(4);
    k = urand(12);
    case (k)
      0: rand_word[7:0]   = 16 + urand(240);                       // code out of range
      1: rand_word[23:16] = 0;                                     // zero t_c
      2: rand_word[31:24] = 0;                                     // zero t_a
      3: rand_word[39:32] = 0;                                     // zero gap
      4: rand_word[55:40] = urand(2) ? 16'd0 : 16'd1024 + urand(64512); // zero or wrapping t_short
      5: rand_word[15:8]  = (c == 15) ? 8'd14 : c + 8'd1;          // charges differ
      6: rand_word[63:59] = 1 + urand(31);                         // reserved bits
      default: ;                                                   // good
    endcase
  endfunction

  // ------------------------------------------------------------- script
  integer i, k0;
  reg [63:0] w;

  initial begin
    do_reset();

    // R9: start right after reset. The logic ignores it (no good word armed);
    // the sequencer alone runs the reset word (code 0, 10/2/500): a legal pulse.
    l_start = 1'b1; s_start = 1'b1;
    step();
    l_start = 1'b0; s_start = 1'b0;
    check(!l_busy, "logic took start before a good word");
    check(s_busy, "sequencer did not take start right after reset");
    settle();
    check(n_pulses_L == 0 && n_pulses_S == 1, "start right after reset: pulse count");

    // Start held high through the release of reset: one pulse only.
    rst_n = 1'b0; s_start = 1'b1;
    do_reset();
    ticks(3);
    check(s_busy, "start held through reset not taken");
    settle();
    ticks(5);
    check(!s_busy, "start held high started a second pulse");
    s_start = 1'b0; step();

    // Refused words keep the reset word and leave the logic unarmed.
    write(sym(15, 0, 2, 500, 1));            // t_phase = 0
    check(l_refused && l_err[1] && !l_armed, "t_phase = 0 accepted");
    write(sym(15, 10, 2, 0, 1));             // t_short = 0
    check(l_refused && l_err[1] && !l_armed, "t_short = 0 accepted");
    write(sym(15, 10, 0, 500, 1));           // t_gap = 0
    check(l_refused && l_err[1], "t_gap = 0 accepted");
    write(sym(15, 10, 2, 1024, 1));          // t_short wraps a 10-bit count
    check(l_refused && l_err[1], "t_short = 1024 accepted");
    write(sym(15, 10, 2, 16'hffff, 1));
    check(l_refused && l_err[1], "t_short = 65535 accepted");
    write(sym(16, 10, 2, 500, 1));           // code out of range
    check(l_refused && l_err[0], "code 16 accepted");
    write(sym(255, 10, 2, 500, 1));
    check(l_refused && l_err[0], "code 255 accepted");
    write(mkword(15, 14, 10, 10, 2, 500, 1, 0));   // charges differ (R7)
    check(l_refused && l_err[2], "15x10 against 14x10 accepted");
    write(mkword(15, 10, 4, 6, 2, 500, 1, 0));     // balanced, but not runnable
    check(l_refused && !l_err[2] && l_err[3], "15x4 against 10x6 not refused as shape");
    write(mkword(15, 15, 10, 10, 2, 500, 1, 7'h40));
    check(l_refused && l_err[4], "reserved bit accepted");
    for (k0 = 59; k0 < 64; k0++) begin
      w = ranged(2, 15, 10);
      w[k0] = 1'b1;
      write(w);
      check(l_refused && l_err == 5'b10000 && u_logic.range == 0,
            $sformatf("reserved bit %0d accepted", k0));
    end
    check(!l_armed && u_logic.t_phase == 10 && u_logic.code == 0,
          "refused words changed the held word");
    pulse_L();
    check(!l_busy, "start taken with no good word");
    settle();

    // The specification's pulse: code 15, 10/2/500 ticks, cathodic first.
    write(sym(15, 10, 2, 500, 1));
    check(!l_refused && l_armed, "specification word refused");
    pulse_L();
    // Start while busy is ignored (checked by the model as well).
    ticks(20);
    pulse_L();
    ticks(300);
    pulse_L();
    settle();
    check(n_pulses_L == 1, "logic: start while busy was not ignored");

    // A bad word after a good one keeps the good one.
    write(sym(15, 0, 2, 500, 1));
    check(l_refused && l_armed && u_logic.t_phase == 10 && u_logic.code == 15,
          "bad word replaced the last good word");

    // Largest values, then smallest, through the register.
    write(sym(15, 255, 255, 1023, 0));
    check(!l_refused, "largest legal word refused");
    pulse_L(); settle();
    write(sym(15, 1, 1, 1, 1));
    check(!l_refused, "smallest legal word refused");
    pulse_L(); settle();
    // Code 0 is legal (a pulse with no current).
    write(sym(0, 10, 2, 5, 1));
    check(!l_refused, "code 0 refused");
    pulse_L(); settle();

    // Every range, from x1 up: the group lines keep the last pulse's range
    // through the write and change on the tick that takes start.
    for (k0 = 3; k0 >= 0; k0--) begin
      write(ranged(k0, 15, 4));
      check(!l_refused && u_logic.range == k0, $sformatf("range %0d refused", k0));
      check({l_grp2, l_grp3, l_grp4} === groups(mL.range),
            $sformatf("range %0d reached the group lines before start", k0));
      pulse_L();
      check(l_busy && {l_grp2, l_grp3, l_grp4} === groups(k0),
            $sformatf("range %0d: group lines %b", k0, {l_grp2, l_grp3, l_grp4}));
      settle();
      ticks(2);
      check({l_grp2, l_grp3, l_grp4} === groups(k0),
            $sformatf("range %0d: group lines changed after the pulse", k0));
    end

    // A range written while busy waits for the next start.
    pulse_L();
    ticks(5);
    write(ranged(3, 15, 4));
    check(!l_refused && u_logic.range == 3, "range written while busy refused");
    check(l_busy && {l_grp2, l_grp3, l_grp4} === 3'b111, "range written while busy reached the lines");
    w = ranged(1, 15, 4);
    w[61] = 1'b1;
    write(w);
    check(l_refused && u_logic.range == 3, "refused word changed the held range");
    settle();
    ticks(3);
    check({l_grp2, l_grp3, l_grp4} === 3'b111, "range written while busy reached the lines in idle");
    pulse_L();
    check({l_grp2, l_grp3, l_grp4} === 3'b000, "range written while busy not taken at the next start");
    settle();

    // The sequencer alone: every range, then zero and largest raw times.
    s_code = 9; s_tph = 3; s_tgap = 1; s_tsh = 2;
    for (k0 = 0; k0 < 4; k0++) begin
      s_range = k0;
      pulse_S();
      check({s_grp2, s_grp3, s_grp4} === groups(k0), $sformatf("seq range %0d: group lines", k0));
      settle();
    end
    s_range = 0;
    s_code = 9; s_first = 1; s_tph = 0; s_tgap = 2; s_tsh = 5;
    pulse_S(); settle();                               // no phase at all
    s_tph = 4; s_tgap = 0; s_tsh = 0;
    pulse_S(); settle();                               // one-tick gap, one-tick short
    s_tph = 255; s_tgap = 255; s_tsh = 1023; s_first = 0;
    pulse_S(); settle();                               // largest
    s_tph = 8'hff; s_tgap = 8'hff; s_tsh = 10'h3ff;    // all ones: no wrap
    pulse_S(); settle();

    // R7: inputs changed at random while busy; ca/cc must not follow.
    s_code = 15; s_tph = 10; s_tgap = 2; s_tsh = 20; s_first = 1;
    pulse_S();
    for (i = 0; i < 60; i++) begin
      s_code = urand(16); s_tph = urand(256); s_tgap = urand(256);
      s_tsh = urand(1024); s_first = urand(2); s_range = urand(4);
      if (s_busy) begin
        n_code_chg_busy_S++;
        n_range_chg_busy_S++;
      end
      step();
    end
    s_tph = 10; s_tgap = 2; s_tsh = 20;
    settle();

    // Random part: fixed count, fixed seed.
    write(sym(7, 5, 1, 10, 1));
    for (i = 0; i < RANDOM_TICKS; i++) begin
      // sequencer alone: inputs change at any time, start toggles
      if (urand(4) == 0) begin
        if (s_busy) n_code_chg_busy_S++;
        s_code = urand(16);
      end
      if (urand(8) == 0) s_first = urand(2);
      if (urand(8) == 0) begin
        if (s_busy) n_range_chg_busy_S++;
        s_range = urand(4);
      end
      if (urand(8) == 0) s_tph   = rand_tph();
      if (urand(8) == 0) s_tgap  = rand_gap();
      if (urand(8) == 0) s_tsh   = rand_tsh();
      if (urand(10) == 0) s_start = ~s_start;
      // logic: random writes (good and bad) at any time, start toggles
      l_wr_en = (urand(40) == 0);
      if (l_wr_en) l_wr_word = rand_word();
      if (urand(10) == 0) l_start = ~l_start;
      // occasional reset in the middle of anything
      if (urand(20000) == 0) begin
        do_reset();
      end
      step();
    end
    l_wr_en = 0; l_start = 0; s_start = 0;
    settle();

    // The random part must have reached every case it is meant to show.
    check(n_pulses_L > 50,        $sformatf("few logic pulses: %0d", n_pulses_L));
    check(n_pulses_S > 50,        $sformatf("few sequencer pulses: %0d", n_pulses_S));
    check(n_busy_starts_L > 10,   "logic: few starts while busy");
    check(n_busy_starts_S > 10,   "sequencer: few starts while busy");
    check(n_good_wr > 50 && n_bad_wr > 50, "few good or bad writes");
    check(n_zero_tph_S > 0 && n_zero_gap_S > 0 && n_zero_tsh_S > 0 && n_max_tph_S > 0,
          "zero or largest times not reached");
    check(n_code_chg_busy_S > 100, "few code changes while busy");
    for (k0 = 0; k0 < 4; k0++)
      check(n_range_L[k0] > 10 && n_range_S[k0] > 10, $sformatf("few pulses at range %0d", k0));
    check(n_range_wr_busy_L > 10 && n_range_chg_busy_S > 10, "few range changes while busy");

    $display("pulses: logic %0d, sequencer %0d; starts while busy: %0d, %0d",
             n_pulses_L, n_pulses_S, n_busy_starts_L, n_busy_starts_S);
    $display("writes: good %0d, refused %0d; code changes while busy %0d",
             n_good_wr, n_bad_wr, n_code_chg_busy_S);
    $display("pulses per range x10 x5 x2 x1: logic %0d %0d %0d %0d, sequencer %0d %0d %0d %0d",
             n_range_L[0], n_range_L[1], n_range_L[2], n_range_L[3],
             n_range_S[0], n_range_S[1], n_range_S[2], n_range_S[3]);
    $display("range changes while busy: logic %0d, sequencer %0d",
             n_range_wr_busy_L, n_range_chg_busy_S);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "sequencer bench failed");
    $finish(0);
  end

endmodule

`default_nettype wire
