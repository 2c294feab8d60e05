// LOGAB sequencer: one biphasic pulse per rising edge of start.
//
// Time base: one clk period = one tick (100 kHz clock, 10 us ticks).
// Sequence after a start edge is taken in idle (ticks from the first busy tick):
//   BBM0   1 tick            short_en low, no phase       (break before make)
//   PH1    max(t_phase,1)    first phase on if t_phase != 0
//   GAP    max(t_gap,1)      all enables low, short_en low
//   PH2    max(t_phase,1)    second phase on if t_phase != 0
//   BBM1   1 tick            nothing on                   (break before make)
//   SHORT  max(t_short,1)    short_en high, busy high
// then IDLE: busy low, short_en high (as in reset).
// Every state lasts at least one tick, so a zero gap still separates the
// phases; a zero t_phase gives no phase at all. Each state counts up from 1 to
// its length in a counter as wide as the widest field, and leaves at
// cnt >= length, so no count can wrap and no phase outlasts t_phase ticks.
// code, range, cath_first and the three times are latched at start and held
// while busy. ca/cc carry the latched code in their DAC's window, 0 otherwise: the
// window opens one state before its phase (BBM0 before the first phase, the
// whole GAP before the second) and closes with the phase, so each DAC's current
// settles in its mirror's input before the phase switches the output on (design
// review R10); the other DAC stays off through a phase. grp2..grp4 enable the
// mirrors' output groups of the latched range and change only on the tick that
// takes start, so a range written later waits for the next pulse. Every output
// is a flop.

`timescale 1ns/1ns
`default_nettype none

module logab_seq (
  input  wire       clk,
  input  wire       rst_n,       // asynchronous reset, active low
  input  wire       start,       // a rising edge in idle starts one pulse
  input  wire       cath_first,  // 1: cathodic phase first
  input  wire [3:0] code,        // amplitude code for both phases
  input  wire [1:0] range,       // full scale 0: x10, 1: x5, 2: x2, 3: x1
  input  wire [7:0] t_phase,     // width of each phase, ticks
  input  wire [7:0] t_gap,       // interphase gap, ticks
  input  wire [9:0] t_short,     // shorting window inside busy, ticks
  output reg        cath_en,
  output reg        anod_en,
  output reg        short_en,
  output reg  [3:0] ca,          // anodic DAC code: code in the anodic window, else 0
  output reg  [3:0] cc,          // cathodic DAC code: code in the cathodic window, else 0
  output reg        busy,
  output reg        grp2,        // groups 2..4 of each mirror's output units on
  output reg        grp3,
  output reg        grp4
);

  typedef enum logic [2:0] {
    S_IDLE  = 3'd0,
    S_BBM0  = 3'd1,
    S_PH1   = 3'd2,
    S_GAP   = 3'd3,
    S_PH2   = 3'd4,
    S_BBM1  = 3'd5,
    S_SHORT = 3'd6
  } state_t;

  state_t     state, state_n;
  logic [9:0] cnt, cnt_n;       // ticks spent in the present state, 1..length
  logic       start_q;          // start one clock ago, for the edge
  logic       first_l;          // latched cath_first
  logic [3:0] code_l;
  logic [1:0] range_l;
  logic [7:0] tph_l, tgap_l;
  logic [9:0] tsh_l;

  wire start_edge = start && !start_q;

  // Length of the present state in ticks, never below one.
  logic [9:0] len;
  always_comb begin
    case (state)
      S_PH1, S_PH2: len = (tph_l  == 8'd0)  ? 10'd1 : {2'b00, tph_l};
      S_GAP:        len = (tgap_l == 8'd0)  ? 10'd1 : {2'b00, tgap_l};
      S_SHORT:      len = (tsh_l  == 10'd0) ? 10'd1 : tsh_l;
      default:      len = 10'd1;
    endcase
  end

  wire done = (cnt >= len);

  always_comb begin
    state_n = state;
    cnt_n   = (cnt == 10'h3ff) ? cnt : cnt + 10'd1;  // saturates; done ends it first
    case (state)
      S_IDLE: begin
        cnt_n = 10'd1;
        if (start_edge) state_n = S_BBM0;
      end
      S_BBM0:  if (done) begin state_n = S_PH1;   cnt_n = 10'd1; end
      S_PH1:   if (done) begin state_n = S_GAP;   cnt_n = 10'd1; end
      S_GAP:   if (done) begin state_n = S_PH2;   cnt_n = 10'd1; end
      S_PH2:   if (done) begin state_n = S_BBM1;  cnt_n = 10'd1; end
      S_BBM1:  if (done) begin state_n = S_SHORT; cnt_n = 10'd1; end
      S_SHORT: if (done) begin state_n = S_IDLE;  cnt_n = 10'd1; end
      default: begin state_n = S_IDLE; cnt_n = 10'd1; end
    endcase
  end

  // Latched word: taken only on the start edge in idle.
  wire take = (state == S_IDLE) && start_edge;
  wire       first_n = take ? cath_first : first_l;
  wire [3:0] code_n  = take ? code       : code_l;
  wire [7:0] tph_n   = take ? t_phase    : tph_l;
  wire [1:0] range_n = take ? range      : range_l;

  // Next value of each output, from the next state and the next latched word.
  wire ph_on_n   = (tph_n != 8'd0);
  wire cath_n    = ph_on_n && (( first_n && state_n == S_PH1) ||
                               (!first_n && state_n == S_PH2));
  wire anod_n    = ph_on_n && ((!first_n && state_n == S_PH1) ||
                               ( first_n && state_n == S_PH2));
  // DAC windows: the state before each phase and the phase itself
  wire win1_n    = (state_n == S_BBM0) || (state_n == S_PH1);
  wire win2_n    = (state_n == S_GAP)  || (state_n == S_PH2);
  wire cwin_n    = ph_on_n && (first_n ? win1_n : win2_n);
  wire awin_n    = ph_on_n && (first_n ? win2_n : win1_n);
  wire short_n   = (state_n == S_IDLE) || (state_n == S_SHORT);
  wire busy_n    = (state_n != S_IDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_IDLE;
      cnt      <= 10'd1;
      start_q  <= 1'b0;    // a start held high through reset counts as an edge
      first_l  <= 1'b1;
      code_l   <= 4'd0;
      range_l  <= 2'd0;
      tph_l    <= 8'd10;
      tgap_l   <= 8'd2;
      tsh_l    <= 10'd500;
      cath_en  <= 1'b0;
      anod_en  <= 1'b0;
      short_en <= 1'b1;
      ca       <= 4'd0;
      cc       <= 4'd0;
      busy     <= 1'b0;
      grp2     <= 1'b1;
      grp3     <= 1'b1;
      grp4     <= 1'b1;
    end else begin
      state    <= state_n;
      cnt      <= cnt_n;
      start_q  <= start;
      first_l  <= first_n;
      code_l   <= code_n;
      range_l  <= range_n;
      tph_l    <= tph_n;
      if (take) begin
        tgap_l <= t_gap;
        tsh_l  <= t_short;
      end
      cath_en  <= cath_n;
      anod_en  <= anod_n;
      short_en <= short_n;
      ca       <= awin_n ? code_n : 4'd0;
      cc       <= cwin_n ? code_n : 4'd0;
      busy     <= busy_n;
      grp2     <= (range_n != 2'd3);
      grp3     <= (range_n <= 2'd1);
      grp4     <= (range_n == 2'd0);
    end
  end

endmodule

`default_nettype wire
