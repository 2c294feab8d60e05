`timescale 1us/1ns
`default_nettype none

module logab_seq_tb;

  parameter  integer RANDOM_TICKS = 200000;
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

  // clock and reset
  reg clk = 1'b0;
  always #5 clk = ~clk;
  reg rst_n = 1'b0;

  // logic top, driven through written words
  reg         l_wr_en = 1'b0;
  reg  [79:0] l_wr_word = 80'd0;
  reg         l_start = 1'b0;
  reg         l_hi = 1'b0, l_lo = 1'b0;
  wire        l_cath, l_anod, l_short, l_busy, l_armed, l_refused;
  wire        l_grp2, l_grp3, l_grp4, l_cmp_en, l_strobe, l_bal_err;
  wire [3:0]  l_ca, l_cc;
  wire [6:0]  l_err;

  logab_logic u_logic (
    .clk, .rst_n, .wr_en(l_wr_en), .wr_word(l_wr_word), .start(l_start),
    .cmp_hi(l_hi), .cmp_lo(l_lo),
    .cath_en(l_cath), .anod_en(l_anod), .short_en(l_short), .ca(l_ca), .cc(l_cc),
    .busy(l_busy), .grp2(l_grp2), .grp3(l_grp3), .grp4(l_grp4),
    .cmp_en(l_cmp_en), .cmp_strobe(l_strobe), .bal_err(l_bal_err),
    .armed(l_armed), .refused(l_refused), .err(l_err)
  );

  // sequencer alone, driven with raw values that the register would refuse
  reg         s_start = 1'b0, s_first = 1'b1;
  reg  [3:0]  s_code = 4'd0;
  reg  [1:0]  s_range = 2'd0, s_mode = 2'd0;
  reg  [7:0]  s_tph = 8'd10, s_tgap = 8'd2, s_max = 8'd32;
  reg  [9:0]  s_tsh = 10'd500;
  reg         s_hi = 1'b0, s_lo = 1'b0;
  wire        s_cath, s_anod, s_short, s_busy;
  wire        s_grp2, s_grp3, s_grp4, s_cmp_en, s_strobe, s_bal_err;
  wire [3:0]  s_ca, s_cc;

  logab_seq u_seq (
    .clk, .rst_n, .start(s_start), .cath_first(s_first), .code(s_code),
    .range(s_range), .t_phase(s_tph), .t_gap(s_tgap), .t_short(s_tsh),
    .mode(s_mode), .max_corrections(s_max), .cmp_hi(s_hi), .cmp_lo(s_lo),
    .cath_en(s_cath), .anod_en(s_anod), .short_en(s_short), .ca(s_ca), .cc(s_cc),
    .busy(s_busy), .grp2(s_grp2), .grp3(s_grp3), .grp4(s_grp4),
    .cmp_en(s_cmp_en), .cmp_strobe(s_strobe), .bal_err(s_bal_err)
  );

  // configuration words
  function automatic [79:0] mkword(input [7:0] code_c, input [7:0] code_a,
                                   input [7:0] t_c, input [7:0] t_a,
                                   input [7:0] t_gap, input [15:0] t_short,
                                   input first, input [6:0] rsvd);
    mkword = {8'd0, 8'd0, rsvd, first, t_short, t_gap, t_a, t_c, code_a, code_c};
  endfunction

  function automatic [79:0] sym(input [7:0] code, input [7:0] t, input [7:0] gap,
                                input [15:0] tsh, input first);
    sym = mkword(code, code, t, t, gap, tsh, first, 7'd0);
  endfunction

  function automatic [79:0] ranged(input [1:0] range, input [7:0] code, input [7:0] t);
    ranged = mkword(code, code, t, t, 8'd2, 16'd20, 1'b1, {5'd0, range});
  endfunction

  function automatic [79:0] balanced(input [1:0] mode, input [7:0] max_corr,
                                     input [1:0] range, input [7:0] code, input [7:0] t,
                                     input [15:0] tsh);
    balanced = mkword(code, code, t, t, 8'd2, tsh, 1'b1, {5'd0, range});
    balanced[65:64] = mode;
    balanced[79:72] = max_corr;
  endfunction

  // group lines {grp2, grp3, grp4} of a range
  function automatic [2:0] groups(input [1:0] range);
    groups = {range != 2'd3, range <= 2'd1, range == 2'd0};
  endfunction

  // Electrode at the end of a phase, in nV: the range's LSB current into 10 kOhm and
  // 100 nF over ticks of 10 us, against 990 mV.
  function automatic bit beyond_knee(input integer code, input integer ticks, input [1:0] range);
    longint lsb_na, volts_nv;
    longint ohms = 10_000, tick_ns = 10_000, farads_n = 100;
    case (range)
      2'd0: lsb_na = 5000;
      2'd1: lsb_na = 2500;
      2'd2: lsb_na = 1000;
      default: lsb_na = 500;
    endcase
    volts_nv = code * lsb_na * (ohms + ticks * tick_ns / farads_n);
    beyond_knee = volts_nv > 64'd990_000_000;
  endfunction

  function automatic [6:0] reasons(input [79:0] w);
    integer cc_, ca_, tc_, ta_, tg_, ts_;
    cc_ = w[7:0]; ca_ = w[15:8]; tc_ = w[23:16]; ta_ = w[31:24];
    tg_ = w[39:32]; ts_ = w[55:40];
    reasons[0] = (cc_ > 15) || (ca_ > 15);
    reasons[1] = (tc_ == 0) || (ta_ == 0) || (tg_ == 0) || (ts_ == 0) || (ts_ > 1023);
    reasons[2] = (cc_ * tc_) != (ca_ * ta_);
    reasons[3] = (cc_ != ca_) || (tc_ != ta_);
    reasons[4] = (w[63:59] != 0) || (w[71:66] != 0);
    reasons[5] = (cc_ <= 15 && beyond_knee(cc_, tc_, w[58:57])) ||
                 (ca_ <= 15 && beyond_knee(ca_, ta_, w[58:57]));
    reasons[6] = (w[65:64] == 3) || (w[65:64] != 0 && w[79:72] == 0);
  endfunction

  // Reference model of one pulse. The pulse part is counted in ticks from the edge
  // that took start (rel 0 is the break tick, then P, G, P, then the break tick after
  // the second phase); the window and the shorting follow as segments.
  localparam integer SEG_PULSE = 0, SEG_WINDOW = 1, SEG_SHORT = 2;

  typedef struct packed {
    bit       busy;
    integer   rel;
    integer   seg;
    integer   srel;
    bit       first;
    integer   code, tph, tgap, tsh, kmax;
    bit [1:0] range, mode;
    integer   corr;
    bit       in_corr, cath_dir;
    bit       bal_err;
    bit [1:0] idle_mode;
    bit       start_q;
  } model_t;

  typedef struct packed {
    logic       cath, anod, short_, busy;
    logic [3:0] ca, cc;
    logic [2:0] grp;
    logic       cmp_en, strobe, bal_err;
  } outs_t;

  // a correction tick: a phase enable in the window, both DACs at code 1
  function automatic bit correcting(input outs_t o);
    correcting = o.cmp_en && (o.cath || o.anod) && o.ca == 4'd1 && o.cc == 4'd1;
  endfunction

  function automatic integer atleast1(input integer v);
    atleast1 = (v < 1) ? 1 : v;
  endfunction

  function automatic integer last_break(input model_t m);
    last_break = 1 + 2 * atleast1(m.tph) + atleast1(m.tgap);
  endfunction

  function automatic outs_t expect_outs(input model_t m);
    integer p, g, r;
    bit ph1, ph2, w1, w2;
    expect_outs = '0;
    expect_outs.short_  = (m.idle_mode != 2);
    expect_outs.grp     = groups(m.range);
    expect_outs.bal_err = m.bal_err;
    if (m.busy) begin
      expect_outs.busy   = 1;
      expect_outs.short_ = 0;
      case (m.seg)
        SEG_PULSE: begin
          p = atleast1(m.tph); g = atleast1(m.tgap); r = m.rel;
          ph1 = (r >= 1) && (r < 1 + p);
          ph2 = (r >= 1 + p + g) && (r < 1 + 2 * p + g);
          w1  = (r < 1 + p);
          w2  = (r >= 1 + p) && (r < 1 + 2 * p + g);
          if (m.tph != 0) begin
            expect_outs.cath = m.first ? ph1 : ph2;
            expect_outs.anod = m.first ? ph2 : ph1;
            expect_outs.cc = (m.first ? w1 : w2) ? m.code[3:0] : 4'd0;
            expect_outs.ca = (m.first ? w2 : w1) ? m.code[3:0] : 4'd0;
          end
          if (r == last_break(m) - 1 && m.mode != 0)
            expect_outs.cmp_en = 1;
          if (r == last_break(m) && m.mode != 0) begin
            expect_outs.ca = 1; expect_outs.cc = 1;
            expect_outs.cmp_en = 1; expect_outs.strobe = 1;
          end
        end
        SEG_WINDOW: begin
          expect_outs.ca = 1; expect_outs.cc = 1;
          expect_outs.cmp_en = 1;
          expect_outs.strobe = !m.in_corr;
          expect_outs.cath = m.in_corr && m.cath_dir;
          expect_outs.anod = m.in_corr && !m.cath_dir;
        end
        default: expect_outs.short_ = 1;
      endcase
    end
  endfunction

  integer n_err_both = 0, n_err_k = 0, n_inside = 0;

  task automatic end_window(inout model_t m);
    if (m.mode != 2) begin
      m.seg = SEG_SHORT; m.srel = 0;
    end else begin
      m.busy = 0;
    end
  endtask

  task automatic decide(inout model_t m, input bit hi, input bit lo);
    if (hi && lo) begin
      m.bal_err = 1; n_err_both++; end_window(m);
    end else if (!hi && !lo) begin
      n_inside++; end_window(m);
    end else if (m.corr == m.kmax) begin
      m.bal_err = 1; n_err_k++; end_window(m);
    end else begin
      m.seg = SEG_WINDOW; m.in_corr = 1; m.cath_dir = hi; m.corr++;
    end
  endtask

  // one clock edge; take: a start is taken at this edge
  task automatic model_edge(inout model_t m, input bit take, input bit first,
                            input integer code, tph, tgap, tsh, input bit [1:0] range,
                            input bit [1:0] mode, input integer kmax,
                            input bit hi, input bit lo);
    if (!m.busy && take) begin
      m.busy = 1; m.rel = 0; m.seg = SEG_PULSE; m.corr = 0; m.in_corr = 0;
      m.first = first; m.code = code; m.tph = tph; m.tgap = tgap; m.tsh = tsh;
      m.range = range; m.mode = mode; m.kmax = kmax;
    end else if (m.busy) begin
      case (m.seg)
        SEG_PULSE:
          if (m.rel < last_break(m)) m.rel++;
          else if (m.mode == 0) begin m.seg = SEG_SHORT; m.srel = 0; end
          else decide(m, hi, lo);
        SEG_WINDOW:
          if (m.in_corr) m.in_corr = 0;
          else decide(m, hi, lo);
        default: begin
          m.srel++;
          if (m.srel >= atleast1(m.tsh)) m.busy = 0;
        end
      endcase
    end
    m.idle_mode = mode;
  endtask

  function automatic model_t model_reset();
    model_reset = '0;
    model_reset.first = 1; model_reset.tph = 10; model_reset.tgap = 2; model_reset.tsh = 500;
    model_reset.kmax = 32;
  endfunction

  // configuration register model
  typedef struct packed {
    integer code, tph, tgap, tsh, kmax;
    bit [1:0] range, mode;
    bit     first, armed, refused;
    bit [6:0] err;
  } cfgm_t;

  function automatic cfgm_t cfg_reset();
    cfg_reset = '0;
    cfg_reset.first = 1; cfg_reset.tph = 10; cfg_reset.tgap = 2; cfg_reset.tsh = 500;
    cfg_reset.kmax = 32;
  endfunction

  task automatic cfg_edge(inout cfgm_t c, input bit wr, input [79:0] w);
    bit [6:0] e;
    if (wr) begin
      e = reasons(w);
      c.err = e; c.refused = (e != 0);
      if (e == 0) begin
        c.code = w[7:0]; c.tph = w[23:16]; c.tgap = w[39:32]; c.tsh = w[55:40];
        c.first = w[56]; c.range = w[58:57]; c.mode = w[65:64]; c.kmax = w[79:72];
        c.armed = 1;
      end
    end
  endtask

  model_t mL, mS;
  cfgm_t  cL;

  // Electrode of each device for the directed cases, in correction steps: a
  // correction moves it by one, and while a correction runs the comparator reads
  // I x R across the 10 kOhm, the other way.
  bit     l_electrode = 0, s_electrode = 0;
  integer l_elec = 0, s_elec = 0;
  integer l_both_after = -1;   // both flags from this correction count on

  // monitors
  integer runL_c = 0, runL_a = 0, runS_c = 0, runS_a = 0;
  outs_t  prevL, prevS;
  bit     have_prev = 0;
  integer l_corr_c = 0, l_corr_a = 0, l_window_ticks = 0;

  // coverage
  integer n_pulses_L = 0, n_pulses_S = 0, n_busy_starts_L = 0, n_busy_starts_S = 0;
  integer n_good_wr = 0, n_bad_wr = 0, n_zero_tph_S = 0, n_zero_gap_S = 0;
  integer n_zero_tsh_S = 0, n_code_chg_busy_S = 0, n_max_tph_S = 0;
  integer n_range_L [4] = '{0, 0, 0, 0};
  integer n_range_S [4] = '{0, 0, 0, 0};
  integer n_mode_L [4] = '{0, 0, 0, 0};
  integer n_mode_S [4] = '{0, 0, 0, 0};
  integer n_range_wr_busy_L = 0, n_range_chg_busy_S = 0, n_mode_wr_busy_L = 0;
  integer n_corr_cath = 0, n_corr_anod = 0, n_knee_refused = 0;

  function automatic outs_t got_L();
    got_L.cath = l_cath; got_L.anod = l_anod; got_L.short_ = l_short;
    got_L.busy = l_busy; got_L.ca = l_ca; got_L.cc = l_cc;
    got_L.grp = {l_grp2, l_grp3, l_grp4};
    got_L.cmp_en = l_cmp_en; got_L.strobe = l_strobe; got_L.bal_err = l_bal_err;
  endfunction
  function automatic outs_t got_S();
    got_S.cath = s_cath; got_S.anod = s_anod; got_S.short_ = s_short;
    got_S.busy = s_busy; got_S.ca = s_ca; got_S.cc = s_cc;
    got_S.grp = {s_grp2, s_grp3, s_grp4};
    got_S.cmp_en = s_cmp_en; got_S.strobe = s_strobe; got_S.bal_err = s_bal_err;
  endfunction

  task automatic known(input string who, input logic [6:0] value, input string name);
    check(!$isunknown(value), {who, " ", name, " unknown"});
  endtask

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
    known(when, l_cmp_en, "logic cmp_en");
    known(when, l_strobe, "logic cmp_strobe");
    known(when, l_bal_err, "logic bal_err");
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
    known(when, s_cmp_en, "seq cmp_en");
    known(when, s_strobe, "seq cmp_strobe");
    known(when, s_bal_err, "seq bal_err");
  endtask

  task automatic compare(input string who, input outs_t got, input outs_t exp);
    check(got.cath    === exp.cath,    $sformatf("%s cath_en %0b, expected %0b", who, got.cath, exp.cath));
    check(got.anod    === exp.anod,    $sformatf("%s anod_en %0b, expected %0b", who, got.anod, exp.anod));
    check(got.short_  === exp.short_,  $sformatf("%s short_en %0b, expected %0b", who, got.short_, exp.short_));
    check(got.busy    === exp.busy,    $sformatf("%s busy %0b, expected %0b", who, got.busy, exp.busy));
    check(got.ca      === exp.ca,      $sformatf("%s ca %0d, expected %0d", who, got.ca, exp.ca));
    check(got.cc      === exp.cc,      $sformatf("%s cc %0d, expected %0d", who, got.cc, exp.cc));
    check(got.grp     === exp.grp,     $sformatf("%s grp2..4 %b, expected %b", who, got.grp, exp.grp));
    check(got.cmp_en  === exp.cmp_en,  $sformatf("%s cmp_en %0b, expected %0b", who, got.cmp_en, exp.cmp_en));
    check(got.strobe  === exp.strobe,  $sformatf("%s cmp_strobe %0b, expected %0b", who, got.strobe, exp.strobe));
    check(got.bal_err === exp.bal_err, $sformatf("%s bal_err %0b, expected %0b", who, got.bal_err, exp.bal_err));
  endtask

  // rules that do not use the reference model's timing
  task automatic invariants(input string who, input outs_t o, input outs_t p,
                            inout integer run_c, inout integer run_a,
                            input integer tph_latched);
    run_c = o.cath ? run_c + 1 : 0;
    run_a = o.anod ? run_a + 1 : 0;
    check(run_c <= atleast1(tph_latched) && run_a <= atleast1(tph_latched),
          $sformatf("%s enable high %0d/%0d ticks, t_phase %0d", who, run_c, run_a, tph_latched));
    check(!(o.cath && o.anod), {who, " both phases on"});
    check(!((o.cath || o.anod) && o.short_), {who, " phase overlaps short_en"});
    check(o.busy || (!o.cath && !o.anod && !o.cmp_en), {who, " enable in idle"});
    check(!o.strobe || (o.cmp_en && !o.cath && !o.anod), {who, " strobe outside a quiet tick"});
    check(!o.cmp_en || (o.busy && !o.short_), {who, " comparator on outside busy"});
    check(!o.strobe || (o.ca == 1 && o.cc == 1), {who, " window without both DACs at code 1"});
    check(o.cmp_en || o.ca == 0 || o.cc == 0, {who, " both DACs on outside the window"});
    check(o.cmp_en || o.cc == 0 || o.cath || (o.busy && !o.short_ && !o.anod),
          {who, " cc nonzero outside the cathodic window"});
    check(o.cmp_en || o.ca == 0 || o.anod || (o.busy && !o.short_ && !o.cath),
          {who, " ca nonzero outside the anodic window"});
    check(o.cmp_en || !o.cath || o.ca == 0, {who, " anodic DAC on in the cathodic phase"});
    check(o.cmp_en || !o.anod || o.cc == 0, {who, " cathodic DAC on in the anodic phase"});
    check(o.grp == 3'b111 || o.grp == 3'b110 || o.grp == 3'b100 || o.grp == 3'b000,
          {who, " group lines not a range"});
    if (have_prev) begin
      check(!(o.short_ && (p.cath || p.anod)), {who, " short_en right after a phase"});
      check(!((o.cath || o.anod) && p.short_), {who, " phase right after short_en"});
      check(!(o.cath && p.anod) && !(o.anod && p.cath), {who, " phases without a gap"});
      check(!(o.anod && p.anod) || o.ca == p.ca, {who, " ca changed inside a phase"});
      check(!(o.cath && p.cath) || o.cc == p.cc, {who, " cc changed inside a phase"});
      check(!(o.anod && !p.anod) || (p.ca == o.ca), {who, " anodic phase without a lead tick of ca"});
      check(!(o.cath && !p.cath) || (p.cc == o.cc), {who, " cathodic phase without a lead tick of cc"});
      check(o.grp == p.grp || (o.busy && !p.busy), {who, " group lines changed without a start"});
      check(!(correcting(o) && correcting(p)), {who, " corrections without a quiet tick"});
      check(!correcting(o) || p.strobe, {who, " correction not after a quiet tick"});
      check(o.bal_err || !p.bal_err, {who, " bal_err fell without reset"});
    end
  endtask

  // comparator inputs for the next edge, from each electrode
  task automatic drive_comparators();
    if (l_electrode) begin
      if (l_cmp_en && l_cath)      begin l_hi = 0; l_lo = 1; end
      else if (l_cmp_en && l_anod) begin l_hi = 1; l_lo = 0; end
      else begin l_hi = (l_elec > 0); l_lo = (l_elec < 0); end
      if (l_both_after >= 0 && l_corr_c + l_corr_a >= l_both_after) begin
        l_hi = 1; l_lo = 1;
      end
    end
    if (s_electrode) begin
      if (s_cmp_en && s_cath)      begin s_hi = 0; s_lo = 1; end
      else if (s_cmp_en && s_anod) begin s_hi = 1; s_lo = 0; end
      else begin s_hi = (s_elec > 0); s_lo = (s_elec < 0); end
    end
  endtask

  // One tick: inputs are applied between edges; step() takes the next rising edge,
  // advances the models with the inputs seen at that edge and compares.
  task automatic step();
    bit takeL, takeS, goL;
    outs_t oL, oS;
    drive_comparators();
    goL   = l_start && !mL.start_q && cL.armed;
    takeL = goL && !mL.busy;
    takeS = s_start && !mS.start_q && !mS.busy;
    if (goL && mL.busy)                    n_busy_starts_L++;
    if (s_start && !mS.start_q && mS.busy) n_busy_starts_S++;
    @(posedge clk);
    #1;
    outputs_known(rst_n ? "running:" : "in reset:");
    if (!rst_n) return;
    model_edge(mL, takeL, cL.first, cL.code, cL.tph, cL.tgap, cL.tsh, cL.range,
               cL.mode, cL.kmax, l_hi, l_lo);
    model_edge(mS, takeS, s_first, s_code, s_tph, s_tgap, s_tsh, s_range,
               s_mode, s_max, s_hi, s_lo);
    mL.start_q = l_start;
    mS.start_q = s_start;
    if (l_wr_en && mL.busy && !takeL && reasons(l_wr_word) == 0) begin
      if (l_wr_word[58:57] != mL.range) n_range_wr_busy_L++;
      if (l_wr_word[65:64] != mL.mode)  n_mode_wr_busy_L++;
    end
    cfg_edge(cL, l_wr_en, l_wr_word);
    if (takeL) begin
      n_pulses_L++;
      n_range_L[mL.range]++;
      n_mode_L[mL.mode]++;
    end
    if (takeS) begin
      n_pulses_S++;
      n_range_S[mS.range]++;
      n_mode_S[mS.mode]++;
      if (s_tph == 0) n_zero_tph_S++;
      if (s_tph == 255) n_max_tph_S++;
      if (s_tgap == 0) n_zero_gap_S++;
      if (s_tsh == 0) n_zero_tsh_S++;
    end
    if (l_wr_en) begin
      if (reasons(l_wr_word) == 0) n_good_wr++; else n_bad_wr++;
      if (reasons(l_wr_word) == 7'b0100000) n_knee_refused++;
    end
    oL = got_L(); oS = got_S();
    compare("logic", oL, expect_outs(mL));
    compare("seq", oS, expect_outs(mS));
    check(l_armed === cL.armed && l_refused === cL.refused && l_err === cL.err,
          $sformatf("cfg flags armed %0b refused %0b err %b, expected %0b %0b %b",
                    l_armed, l_refused, l_err, cL.armed, cL.refused, cL.err));
    check(u_logic.code === cL.code[3:0] && u_logic.t_phase === cL.tph[7:0] &&
          u_logic.t_gap === cL.tgap[7:0] && u_logic.t_short === cL.tsh[9:0] &&
          u_logic.cath_first === cL.first && u_logic.range === cL.range &&
          u_logic.mode === cL.mode && u_logic.max_corrections === cL.kmax[7:0],
          "cfg held word differs from the last good word");
    invariants("logic", oL, prevL, runL_c, runL_a, mL.tph);
    invariants("seq",   oS, prevS, runS_c, runS_a, mS.tph);
    if (correcting(oL) && oL.cath) begin l_corr_c++; n_corr_cath++; l_elec--; end
    if (correcting(oL) && oL.anod) begin l_corr_a++; n_corr_anod++; l_elec++; end
    if (correcting(oS) && oS.cath) begin s_elec--; n_corr_cath++; end
    if (correcting(oS) && oS.anod) begin s_elec++; n_corr_anod++; end
    if (oL.strobe || correcting(oL)) l_window_ticks++;
    prevL = oL; prevS = oS; have_prev = 1;
  endtask

  task automatic ticks(input integer n);
    repeat (n) step();
  endtask

  task automatic settle();
    integer guard;
    guard = 0;
    while ((mL.busy || mS.busy) && guard < 4000) begin
      step(); guard++;
    end
    check(!mL.busy && !mS.busy, "devices did not return to idle");
  endtask

  task automatic write(input [79:0] w);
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
    // reset shorts whatever the mode
    outputs_known("in reset:");
    mS.idle_mode = 0;
    compare("logic in reset", got_L(), expect_outs(mL));
    compare("seq in reset", got_S(), expect_outs(mS));
    check(l_armed === 1'b0 && l_refused === 1'b0 && l_err === 7'd0, "cfg flags not clear in reset");
    check(u_logic.code === 4'd0 && u_logic.t_phase === 8'd10 && u_logic.t_gap === 8'd2 &&
          u_logic.t_short === 10'd500 && u_logic.cath_first === 1'b1 && u_logic.range === 2'd0 &&
          u_logic.mode === 2'd0 && u_logic.max_corrections === 8'd32,
          "reset word is not 0/10/2/500 at x10, mode 0, K 32");
    check({l_grp2, l_grp3, l_grp4} === 3'b111 && {s_grp2, s_grp3, s_grp4} === 3'b111,
          "group lines not all high in reset");
    check(l_short === 1'b1 && s_short === 1'b1, "short_en low in reset");
    check(reasons(balanced(u_logic.mode, u_logic.max_corrections, u_logic.range, u_logic.code,
                           u_logic.t_phase, {6'd0, u_logic.t_short})) == 0,
          "reset word is not legal");
    mS.idle_mode = s_mode;
    #3 rst_n = 1'b1;
  endtask

  // one balancing pulse of the logic on the bench electrode
  task automatic window_case(input string name, input [1:0] mode, input [7:0] max_corr,
                             input integer residual, input integer both_after,
                             input integer want_cath, input integer want_anod,
                             input bit want_err);
    integer busy_ticks;
    do_reset();
    write(balanced(mode, max_corr, 2'd0, 8'd15, 8'd10, 16'd20));
    check(!l_refused, {name, ": word refused"});
    l_electrode = 1; l_elec = residual; l_both_after = both_after;
    l_corr_c = 0; l_corr_a = 0; l_window_ticks = 0;
    l_start = 1'b1; step(); l_start = 1'b0;
    busy_ticks = 0;
    while (l_busy && busy_ticks < 4000) begin step(); busy_ticks++; end
    check(l_corr_c == want_cath && l_corr_a == want_anod,
          $sformatf("%s: %0d cathodic and %0d anodic corrections, expected %0d and %0d",
                    name, l_corr_c, l_corr_a, want_cath, want_anod));
    check(l_bal_err === want_err, $sformatf("%s: bal_err %0b", name, l_bal_err));
    check(l_window_ticks == (mode == 0 ? 0 : 1 + 2 * (want_cath + want_anod)),
          $sformatf("%s: window of %0d ticks", name, l_window_ticks));
    check(busy_ticks == 1 + 10 + 2 + 10 + 1 + 2 * (want_cath + want_anod) + (mode == 2 ? 0 : 20),
          $sformatf("%s: busy for %0d ticks", name, busy_ticks));
    ticks(2);
    check(l_short === (mode != 2), $sformatf("%s: idle short_en %0b", name, l_short));
    l_electrode = 0; l_both_after = -1; l_hi = 0; l_lo = 0;
  endtask

  // random helpers (fixed seed)
  function automatic integer urand(input integer n);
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

  function automatic [1:0] rand_mode();
    integer r; r = urand(100);
    if (r < 40)      rand_mode = 0;
    else if (r < 70) rand_mode = 1;
    else if (r < 97) rand_mode = 2;
    else             rand_mode = 3;
  endfunction

  // mostly good, otherwise broken in one random way
  function automatic [79:0] rand_word();
    reg [7:0] c, t, g; reg [15:0] s; reg f; integer k;
    c = urand(16); t = 1 + urand(30); g = 1 + urand(5); s = 1 + urand(40); f = urand(2);
    if (urand(50) == 0) begin t = 255; g = 255; s = 1023; c = 15; end
    rand_word = sym(c, t, g, s, f);
    rand_word[58:57] = urand(4);
    rand_word[65:64] = rand_mode();
    rand_word[79:72] = urand(20) == 0 ? 8'd0 : 1 + urand(6);
    k = urand(14);
    case (k)
      0: rand_word[7:0]   = 16 + urand(240);
      1: rand_word[23:16] = 0;
      2: rand_word[31:24] = 0;
      3: rand_word[39:32] = 0;
      4: rand_word[55:40] = urand(2) ? 16'd0 : 16'd1024 + urand(64512);
      5: rand_word[15:8]  = (c == 15) ? 8'd14 : c + 8'd1;
      6: rand_word[63:59] = 1 + urand(31);
      7: rand_word[71:66] = 1 + urand(63);
      8: begin
        rand_word[58:57] = 0; rand_word[7:0] = 15; rand_word[15:8] = 15;
        rand_word[23:16] = 33 + urand(10); rand_word[31:24] = rand_word[23:16];
      end
      default: ;
    endcase
  endfunction

  // longest accepted phase at codes 6..15 of x10 and 12..15 of x5, from the electrode
  // figures (255 where the field ends first)
  function automatic integer longest(input [1:0] range, input integer code);
    longest = 255;
    if (range == 2'd0)
      case (code)
        6: longest = 230;  7: longest = 182;  8: longest = 147;  9: longest = 120;
        10: longest = 98;  11: longest = 80;  12: longest = 65;  13: longest = 52;
        14: longest = 41;  15: longest = 32;
        default: ;
      endcase
    else if (range == 2'd1)
      case (code)
        12: longest = 230;  13: longest = 204;  14: longest = 182;  15: longest = 164;
        default: ;
      endcase
  endfunction

  // script
  integer i, k0, c0, t0;
  reg [79:0] w;

  initial begin
    do_reset();

    // start right after reset: ignored by the logic (no good word), run by the
    // sequencer alone on its reset word
    l_start = 1'b1; s_start = 1'b1;
    step();
    l_start = 1'b0; s_start = 1'b0;
    check(!l_busy, "logic took start before a good word");
    check(s_busy, "sequencer did not take start right after reset");
    settle();
    check(n_pulses_L == 0 && n_pulses_S == 1, "start right after reset: pulse count");

    // start held high through the release of reset: one pulse only
    rst_n = 1'b0; s_start = 1'b1;
    do_reset();
    ticks(3);
    check(s_busy, "start held through reset not taken");
    settle();
    ticks(5);
    check(!s_busy, "start held high started a second pulse");
    s_start = 1'b0; step();

    // refused words keep the reset word and leave the logic unarmed
    write(sym(15, 0, 2, 500, 1));
    check(l_refused && l_err[1] && !l_armed, "t_phase = 0 accepted");
    write(sym(15, 10, 2, 0, 1));
    check(l_refused && l_err[1] && !l_armed, "t_short = 0 accepted");
    write(sym(15, 10, 0, 500, 1));
    check(l_refused && l_err[1], "t_gap = 0 accepted");
    write(sym(15, 10, 2, 1024, 1));
    check(l_refused && l_err[1], "t_short = 1024 accepted");
    write(sym(15, 10, 2, 16'hffff, 1));
    check(l_refused && l_err[1], "t_short = 65535 accepted");
    write(sym(16, 10, 2, 500, 1));
    check(l_refused && l_err[0], "code 16 accepted");
    write(sym(255, 10, 2, 500, 1));
    check(l_refused && l_err[0], "code 255 accepted");
    write(mkword(15, 14, 10, 10, 2, 500, 1, 0));
    check(l_refused && l_err[2], "15x10 against 14x10 accepted");
    write(mkword(15, 10, 4, 6, 2, 500, 1, 0));
    check(l_refused && !l_err[2] && l_err[3], "15x4 against 10x6 not refused as shape");
    write(mkword(15, 15, 10, 10, 2, 500, 1, 7'h40));
    check(l_refused && l_err[4], "reserved bit accepted");
    for (k0 = 59; k0 < 72; k0++) begin
      if (k0 == 64 || k0 == 65) continue;
      w = ranged(2, 15, 10);
      w[k0] = 1'b1;
      write(w);
      check(l_refused && l_err == 7'b0010000 && u_logic.range == 0,
            $sformatf("reserved bit %0d accepted", k0));
    end
    write(balanced(3, 32, 0, 15, 10, 500));
    check(l_refused && l_err == 7'b1000000, "mode 3 accepted");
    write(balanced(1, 0, 0, 15, 10, 500));
    check(l_refused && l_err == 7'b1000000, "mode 1 with K = 0 accepted");
    write(balanced(2, 0, 0, 15, 10, 500));
    check(l_refused && l_err == 7'b1000000, "mode 2 with K = 0 accepted");
    check(!l_armed && u_logic.t_phase == 10 && u_logic.code == 0 && u_logic.mode == 0 &&
          u_logic.max_corrections == 32, "refused words changed the held word");
    pulse_L();
    check(!l_busy, "start taken with no good word");
    settle();

    // a word of today's 64-bit layout keeps its meaning: mode 0, K unused
    write(sym(15, 10, 2, 500, 1));
    check(!l_refused && l_armed && u_logic.mode == 0, "specification word refused");
    pulse_L();
    ticks(20);
    pulse_L();
    ticks(300);
    pulse_L();
    settle();
    check(n_pulses_L == 1, "logic: start while busy was not ignored");

    // a bad word after a good one keeps the good one
    write(sym(15, 0, 2, 500, 1));
    check(l_refused && l_armed && u_logic.t_phase == 10 && u_logic.code == 15,
          "bad word replaced the last good word");

    // largest and smallest values
    write(sym(1, 255, 255, 1023, 0));
    check(!l_refused, "largest legal word refused");
    pulse_L(); settle();
    write(sym(15, 1, 1, 1, 1));
    check(!l_refused, "smallest legal word refused");
    pulse_L(); settle();
    write(sym(0, 10, 2, 5, 1));
    check(!l_refused, "code 0 refused");
    pulse_L(); settle();

    // R30: the phase charge limit on each side at every range, then every word
    for (k0 = 0; k0 < 4; k0++)
      for (c0 = 1; c0 < 16; c0++) begin
        t0 = longest(k0, c0);
        write(ranged(k0, c0, t0));
        check(!l_refused, $sformatf("range %0d code %0d: longest phase %0d refused", k0, c0, t0));
        if (t0 < 255) begin
          write(ranged(k0, c0, t0 + 1));
          check(l_refused && l_err == 7'b0100000,
                $sformatf("range %0d code %0d: phase %0d accepted past the knee", k0, c0, t0 + 1));
        end
      end
    w = mkword(15, 15, 32, 32, 2, 20, 1, 0);
    write(w);
    check(!l_refused, "x10 code 15, 32 ticks refused");
    w[31:24] = 33; w[23:16] = 32;
    write(w);
    check(l_refused && l_err[5], "anodic phase past the knee accepted");
    w[31:24] = 32; w[23:16] = 33;
    write(w);
    check(l_refused && l_err[5], "cathodic phase past the knee accepted");
    for (k0 = 0; k0 < 4; k0++)
      for (c0 = 0; c0 < 16; c0++)
        for (t0 = 1; t0 < 256; t0++) begin
          l_wr_word = ranged(k0, c0, t0); l_wr_en = 1'b1;
          step();
          check(l_err[5] == (t0 > longest(k0, c0)),
                $sformatf("range %0d code %0d ticks %0d: knee bit %0b", k0, c0, t0, l_err[5]));
        end
    l_wr_en = 1'b0;

    // every range, from x1 up: the group lines change on the tick that takes start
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

    // a range written while busy waits for the next start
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

    // balancing window on the bench electrode, 15 x 10 ticks at x10
    window_case("mode 0",                  0, 32,  5, -1, 0, 0, 0);
    window_case("mode 1 inside",           1, 32,  0, -1, 0, 0, 0);
    window_case("mode 1 cathodic",         1, 32,  7, -1, 7, 0, 0);
    window_case("mode 1 anodic",           1, 32, -4, -1, 0, 4, 0);
    window_case("mode 2 cathodic",         2, 32,  3, -1, 3, 0, 0);
    window_case("mode 2 anodic",           2, 32, -9, -1, 0, 9, 0);
    window_case("mode 1 K exactly enough", 1,  6,  6, -1, 6, 0, 0);
    window_case("mode 1 K reached",        1,  6,  7, -1, 6, 0, 1);
    window_case("mode 2 K reached",        2,  4, -8, -1, 0, 4, 1);
    window_case("mode 1 both flags",       1, 32,  5,  0, 0, 0, 1);
    window_case("mode 2 both flags",       2, 32, -5,  3, 0, 3, 1);
    window_case("mode 2 K 255",            2, 255, 200, -1, 200, 0, 0);

    // R27: the longest accepted phase at x10, code 15, with a 5 % residual reaches the
    // window with the reset K
    do_reset();
    write(balanced(2, 32, 0, 15, 32, 20));
    check(!l_refused && u_logic.max_corrections == 32, "longest x10 phase refused");
    l_electrode = 1; l_elec = (15 * 32 * 5 + 99) / 100; l_corr_c = 0; l_corr_a = 0;
    pulse_L(); settle();
    check(l_corr_c == 24 && !l_bal_err && l_elec == 0,
          $sformatf("5 %% residual at 32 ticks: %0d corrections, bal_err %0b", l_corr_c, l_bal_err));
    l_electrode = 0; l_hi = 0; l_lo = 0;

    // bal_err holds through later good windows and clears only in reset
    window_case("mode 2 K reached again", 2, 2, 5, -1, 2, 0, 1);
    l_electrode = 1; l_elec = 2; l_corr_c = 0; l_corr_a = 0;
    write(balanced(1, 32, 0, 15, 10, 20));
    pulse_L(); settle();
    check(l_corr_c == 2 && l_bal_err, "bal_err cleared by a good window");
    l_electrode = 0; l_hi = 0; l_lo = 0;

    // a mode written while busy: the pulse keeps its own, idle short_en takes the new one
    do_reset();
    write(balanced(1, 32, 0, 15, 10, 20));
    l_electrode = 1; l_elec = 3; l_corr_c = 0; l_corr_a = 0;
    pulse_L(); ticks(4);
    write(balanced(2, 1, 0, 15, 10, 20));
    check(!l_refused && u_logic.mode == 2 && l_busy, "mode written while busy refused");
    settle();
    check(l_corr_c == 3 && !l_bal_err, "mode written while busy changed the running window");
    ticks(1);
    check(!l_short, "idle short_en ignores the mode written while busy");
    l_elec = 2; l_corr_c = 0;
    pulse_L(); ticks(5);
    write(balanced(0, 0, 0, 15, 10, 20));
    settle();
    check(l_corr_c == 1 && l_bal_err, "K written while busy changed the running window");
    ticks(1);
    check(l_short, "idle short_en stays low after mode 0 was written");
    l_electrode = 0; l_hi = 0; l_lo = 0;
    write(balanced(2, 8, 0, 15, 10, 20));
    ticks(1);
    check(!l_short, "idle short_en does not follow mode 2 written in idle");
    write(balanced(1, 8, 0, 15, 10, 20));
    ticks(1);
    check(l_short, "idle short_en does not follow mode 1 written in idle");

    // reset inside a window, mode 2 held: reset shorts and clears bal_err
    write(balanced(2, 3, 0, 15, 10, 20));
    l_electrode = 1; l_elec = 9;
    s_mode = 2; s_max = 3; s_code = 5; s_tph = 2; s_tgap = 1; s_tsh = 3;
    s_electrode = 1; s_elec = -9;
    pulse_L(); pulse_S(); settle();
    check(l_bal_err && s_bal_err, "K reached did not raise bal_err");
    l_elec = 9; s_elec = 9; s_tph = 10; s_tgap = 2;
    l_start = 1'b1; s_start = 1'b1; step(); l_start = 1'b0; s_start = 1'b0;
    ticks(25);
    check(l_cmp_en && s_cmp_en, "reset case: not inside the window");
    rst_n = 1'b0; #1;
    check(l_short === 1'b1 && s_short === 1'b1 && !l_bal_err && !s_bal_err && !l_cmp_en &&
          !s_cmp_en && !l_strobe && !s_strobe && l_ca == 0 && s_cc == 0,
          "reset inside a window: outputs not cleared at once");
    do_reset();
    l_electrode = 0; s_electrode = 0; l_hi = 0; l_lo = 0; s_hi = 0; s_lo = 0;
    ticks(2);
    check(!s_short, "sequencer: idle short_en high in mode 2 after reset");
    s_mode = 0;

    // the sequencer alone: every range, then zero and largest raw times
    s_code = 9; s_tph = 3; s_tgap = 1; s_tsh = 2;
    for (k0 = 0; k0 < 4; k0++) begin
      s_range = k0;
      pulse_S();
      check({s_grp2, s_grp3, s_grp4} === groups(k0), $sformatf("seq range %0d: group lines", k0));
      settle();
    end
    s_range = 0;
    s_code = 9; s_first = 1; s_tph = 0; s_tgap = 2; s_tsh = 5;
    pulse_S(); settle();
    s_tph = 4; s_tgap = 0; s_tsh = 0;
    pulse_S(); settle();
    s_tph = 255; s_tgap = 255; s_tsh = 1023; s_first = 0;
    pulse_S(); settle();
    s_tph = 8'hff; s_tgap = 8'hff; s_tsh = 10'h3ff;
    pulse_S(); settle();
    s_electrode = 1;
    s_mode = 2; s_max = 0; s_elec = 1; s_tph = 0;
    pulse_S(); settle();
    s_mode = 3; s_max = 2; s_elec = -1;
    pulse_S(); settle();
    s_electrode = 0; s_hi = 0; s_lo = 0; s_mode = 0; s_max = 32;

    // R7: inputs changed at random while busy; ca/cc must not follow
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

    // random part: fixed count, fixed seed
    s_max = 3;
    write(sym(7, 5, 1, 10, 1));
    for (i = 0; i < RANDOM_TICKS; i++) begin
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
      if (urand(16) == 0) s_mode = rand_mode();
      if (urand(16) == 0) s_max  = urand(6);
      if (urand(10) == 0) s_start = ~s_start;
      s_hi = urand(3) == 0; s_lo = urand(3) == 0;
      l_hi = urand(3) == 0; l_lo = urand(3) == 0;
      l_wr_en = (urand(40) == 0);
      if (l_wr_en) l_wr_word = rand_word();
      if (urand(10) == 0) l_start = ~l_start;
      if (urand(20000) == 0) begin
        do_reset();
      end
      step();
    end
    l_wr_en = 0; l_start = 0; s_start = 0;
    settle();

    // the random part must have reached every case it is meant to show
    check(n_pulses_L > 50,        $sformatf("few logic pulses: %0d", n_pulses_L));
    check(n_pulses_S > 50,        $sformatf("few sequencer pulses: %0d", n_pulses_S));
    check(n_busy_starts_L > 10,   "few logic starts while busy");
    check(n_busy_starts_S > 10,   "few sequencer starts while busy");
    check(n_good_wr > 50 && n_bad_wr > 50, "few good or bad writes");
    check(n_zero_tph_S > 0 && n_zero_gap_S > 0 && n_zero_tsh_S > 0 && n_max_tph_S > 0,
          "zero or largest times not reached");
    check(n_code_chg_busy_S > 100, "few code changes while busy");
    for (k0 = 0; k0 < 4; k0++)
      check(n_range_L[k0] > 10 && n_range_S[k0] > 10, $sformatf("few pulses at range %0d", k0));
    for (k0 = 0; k0 < 3; k0++)
      check(n_mode_L[k0] > 10 && n_mode_S[k0] > 10, $sformatf("few pulses in mode %0d", k0));
    check(n_mode_S[3] > 0, "few sequencer pulses in mode 3");
    check(n_range_wr_busy_L > 10 && n_range_chg_busy_S > 10, "few range changes while busy");
    check(n_mode_wr_busy_L > 10, "few mode writes while busy");
    check(n_err_both > 10 && n_err_k > 10 && n_inside > 10, "few windows of each ending");
    check(n_knee_refused > 10, "few words refused at the knee");

    $display("pulses: logic %0d, sequencer %0d; starts while busy: %0d, %0d",
             n_pulses_L, n_pulses_S, n_busy_starts_L, n_busy_starts_S);
    $display("writes: good %0d, refused %0d (at the knee %0d); code changes while busy %0d",
             n_good_wr, n_bad_wr, n_knee_refused, n_code_chg_busy_S);
    $display("pulses per range x10 x5 x2 x1: logic %0d %0d %0d %0d, sequencer %0d %0d %0d %0d",
             n_range_L[0], n_range_L[1], n_range_L[2], n_range_L[3],
             n_range_S[0], n_range_S[1], n_range_S[2], n_range_S[3]);
    $display("pulses per mode 0 1 2 3: logic %0d %0d %0d %0d, sequencer %0d %0d %0d %0d",
             n_mode_L[0], n_mode_L[1], n_mode_L[2], n_mode_L[3],
             n_mode_S[0], n_mode_S[1], n_mode_S[2], n_mode_S[3]);
    $display("windows ended inside %0d, both flags %0d, K reached %0d; corrections cathodic %0d, anodic %0d",
             n_inside, n_err_both, n_err_k, n_corr_cath, n_corr_anod);
    $display("range changes while busy: logic %0d, sequencer %0d; mode writes while busy %0d",
             n_range_wr_busy_L, n_range_chg_busy_S, n_mode_wr_busy_L);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "sequencer bench failed");
    $finish(0);
  end

endmodule

`default_nettype wire
