`timescale 1ns/1ns
`default_nettype none

module logab_seq (
  input  wire       clk,               // one period is one 10 us tick
  input  wire       rst_n,
  input  wire       start,
  input  wire       cath_first,
  input  wire [3:0] code,
  input  wire [1:0] range,
  input  wire [7:0] t_phase,
  input  wire [7:0] t_gap,
  input  wire [9:0] t_short,
  input  wire [1:0] mode,              // 0 shorting, 1 balancing then shorting, 2 balancing alone
  input  wire [7:0] max_corrections,
  input  wire       cmp_hi,            // electrode above +Vth
  input  wire       cmp_lo,            // electrode below -Vth
  output reg        cath_en,
  output reg        anod_en,
  output reg        short_en,
  output reg  [3:0] ca,
  output reg  [3:0] cc,
  output reg        busy,
  output reg        grp2,
  output reg        grp3,
  output reg        grp4,
  output reg        cmp_en,
  output reg        cmp_strobe,
  output reg        bal_err
);

  typedef enum logic [3:0] {
    S_IDLE    = 4'd0,
    S_BBM0    = 4'd1,
    S_PH1     = 4'd2,
    S_GAP     = 4'd3,
    S_PH2     = 4'd4,
    S_BBM1    = 4'd5,
    S_SHORT   = 4'd6,
    S_CORRECT = 4'd7,
    S_QUIET   = 4'd8
  } state_t;

  state_t     state, state_n;
  logic [9:0] cnt, cnt_n;       // ticks spent in the present state, 1..length
  logic       start_q;          // start one clock ago, for the edge
  logic       first_l;          // latched cath_first
  logic [3:0] code_l;
  logic [1:0] range_l;
  logic [7:0] tph_l, tgap_l;
  logic [9:0] tsh_l;
  logic [1:0] mode_l;
  logic [7:0] max_l;
  logic [7:0] corrections, corrections_n;
  logic       cathodic, cathodic_n;   // direction of the present correction
  logic       fault_n;

  wire start_edge = start && !start_q;
  wire take       = (state == S_IDLE) && start_edge;

  // state length, never below one tick
  logic [9:0] len;
  always_comb begin
    case (state)
      S_PH1, S_PH2: len = (tph_l  == 8'd0)  ? 10'd1 : {2'b00, tph_l};
      S_GAP:        len = (tgap_l == 8'd0)  ? 10'd1 : {2'b00, tgap_l};
      S_SHORT:      len = (tsh_l  == 10'd0) ? 10'd1 : tsh_l;
      default:      len = 10'd1;
    endcase
  end

  wire done      = (cnt >= len);
  wire balancing = (mode_l != 2'd0);
  wire shorting  = (mode_l != 2'd2);

  // The break tick after the second phase is the window's first quiet tick, so the
  // decision taken at its end already steers the first correction.
  always_comb begin
    state_n       = state;
    cnt_n         = (cnt == 10'h3ff) ? cnt : cnt + 10'd1;
    corrections_n = corrections;
    cathodic_n    = cathodic;
    fault_n       = 1'b0;
    case (state)
      S_IDLE: begin
        cnt_n = 10'd1;
        corrections_n = 8'd0;
        if (start_edge) state_n = S_BBM0;
      end
      S_BBM0:  if (done) begin state_n = S_PH1; cnt_n = 10'd1; end
      S_PH1:   if (done) begin state_n = S_GAP; cnt_n = 10'd1; end
      S_GAP:   if (done) begin state_n = S_PH2; cnt_n = 10'd1; end
      S_PH2:   if (done) begin state_n = S_BBM1; cnt_n = 10'd1; end
      S_BBM1, S_QUIET: begin
        cnt_n = 10'd1;
        if (!balancing) begin
          state_n = S_SHORT;
        end else if (cmp_hi != cmp_lo && corrections != max_l) begin
          state_n       = S_CORRECT;
          corrections_n = corrections + 8'd1;
          cathodic_n    = cmp_hi;
        end else begin
          fault_n = cmp_hi || cmp_lo;
          if (shorting) state_n = S_SHORT;
          else          state_n = S_IDLE;
        end
      end
      S_CORRECT: begin state_n = S_QUIET; cnt_n = 10'd1; end
      S_SHORT: if (done) begin state_n = S_IDLE; cnt_n = 10'd1; end
      default: begin state_n = S_IDLE; cnt_n = 10'd1; end
    endcase
  end

  // word taken at start
  wire       first_n = take ? cath_first      : first_l;
  wire [3:0] code_n  = take ? code            : code_l;
  wire [7:0] tph_n   = take ? t_phase         : tph_l;
  wire [1:0] range_n = take ? range           : range_l;
  wire [1:0] mode_n  = take ? mode            : mode_l;

  // outputs from the next state
  wire ph_on_n  = (tph_n != 8'd0);
  wire window_n = (mode_n != 2'd0) &&
                  (state_n == S_BBM1 || state_n == S_CORRECT || state_n == S_QUIET);
  // the comparator powers up through the second phase's last tick
  wire early_n  = (mode_n != 2'd0) && (state_n == S_PH2) &&
                  (cnt_n >= ((tph_n == 8'd0) ? 10'd1 : {2'b00, tph_n}));
  wire cath_n   = (ph_on_n && (( first_n && state_n == S_PH1) ||
                               (!first_n && state_n == S_PH2))) ||
                  (state_n == S_CORRECT && cathodic_n);
  wire anod_n   = (ph_on_n && ((!first_n && state_n == S_PH1) ||
                               ( first_n && state_n == S_PH2))) ||
                  (state_n == S_CORRECT && !cathodic_n);
  // each DAC from the tick before its phase to the phase's end
  wire win1_n   = (state_n == S_BBM0) || (state_n == S_PH1);
  wire win2_n   = (state_n == S_GAP)  || (state_n == S_PH2);
  wire cwin_n   = ph_on_n && (first_n ? win1_n : win2_n);
  wire awin_n   = ph_on_n && (first_n ? win2_n : win1_n);
  // idle short_en follows the held mode, so a mode written in idle acts at once
  wire short_n  = (state_n == S_SHORT) || (state_n == S_IDLE && mode != 2'd2);
  wire busy_n   = (state_n != S_IDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_IDLE;
      cnt         <= 10'd1;
      start_q     <= 1'b0;    // a start held high through reset counts as an edge
      first_l     <= 1'b1;
      code_l      <= 4'd0;
      range_l     <= 2'd0;
      tph_l       <= 8'd10;
      tgap_l      <= 8'd2;
      tsh_l       <= 10'd500;
      mode_l      <= 2'd0;
      max_l       <= 8'd32;
      corrections <= 8'd0;
      cathodic    <= 1'b0;
      cath_en  <= 1'b0;
      anod_en  <= 1'b0;
      short_en <= 1'b1;
      ca       <= 4'd0;
      cc       <= 4'd0;
      busy     <= 1'b0;
      grp2     <= 1'b1;
      grp3     <= 1'b1;
      grp4     <= 1'b1;
      cmp_en     <= 1'b0;
      cmp_strobe <= 1'b0;
      bal_err    <= 1'b0;
    end else begin
      state       <= state_n;
      cnt         <= cnt_n;
      start_q     <= start;
      first_l     <= first_n;
      code_l      <= code_n;
      range_l     <= range_n;
      tph_l       <= tph_n;
      mode_l      <= mode_n;
      corrections <= corrections_n;
      cathodic    <= cathodic_n;
      if (take) begin
        tgap_l <= t_gap;
        tsh_l  <= t_short;
        max_l  <= max_corrections;
      end
      cath_en    <= cath_n;
      anod_en    <= anod_n;
      short_en   <= short_n;
      ca         <= window_n ? 4'd1 : (awin_n ? code_n : 4'd0);
      cc         <= window_n ? 4'd1 : (cwin_n ? code_n : 4'd0);
      busy       <= busy_n;
      grp2       <= (range_n != 2'd3);
      grp3       <= (range_n <= 2'd1);
      grp4       <= (range_n == 2'd0);
      cmp_en     <= window_n || early_n;
      cmp_strobe <= window_n && (state_n != S_CORRECT);
      if (fault_n) bal_err <= 1'b1;
    end
  end

endmodule

`default_nettype wire
