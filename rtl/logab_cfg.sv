// LOGAB configuration register.
//
// One 64-bit word, written whole on a clock with wr_en high. Fields are
// byte aligned so that a driver writes each one as it reads in the datasheet:
//
//   bits    field       unit          legal
//   [7:0]   code_c      DAC code      0..15   cathodic amplitude (5 uA a step at the electrode)
//   [15:8]  code_a      DAC code      0..15   anodic amplitude
//   [23:16] t_c         ticks (10 us) 1..255  cathodic phase width
//   [31:24] t_a         ticks         1..255  anodic phase width
//   [39:32] t_gap       ticks         1..255  interphase gap
//   [55:40] t_short     ticks         1..1023 shorting window (fits the sequencer's 10-bit count)
//   [56]    cath_first  -             0/1     1: cathodic phase first
//   [58:57] range       -             0..3    full scale 0: x10, 1: x5, 2: x2, 3: x1
//   [63:59] reserved    -             0
//
// A word is refused, and the last good word kept, when any of these holds
// (each one is a bit of err, registered from the last write):
//   err[0] code: code_c or code_a above 15;
//   err[1] time: a zero t_c, t_a, t_gap or t_short, or t_short above 1023
//          (it would wrap the sequencer's 10-bit count);
//   err[2] charge: code_c*t_c differs from code_a*t_a;
//   err[3] shape: code_c != code_a or t_c != t_a. The sequencer runs one code
//          and one width for both phases (code = code_c, t_phase = t_c), so a
//          balanced but asymmetric word cannot be run as written. While this
//          holds, err[2] implies err[3]; err[2] stays so that the charge rule
//          is kept as written if the sequencer gains separate phase fields;
//   err[4] reserved bits not zero.
//
// Reset holds a legal word (code 0, 10/2/500 ticks, cathodic first, x10) but not
// armed: armed rises on the first good write and falls only in reset. The
// logic top ignores start until armed.

`timescale 1ns/1ns
`default_nettype none

module logab_cfg (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        wr_en,
  input  wire [63:0] wr_word,
  output reg  [3:0]  code,
  output reg  [7:0]  t_phase,
  output reg  [7:0]  t_gap,
  output reg  [9:0]  t_short,
  output reg         cath_first,
  output reg  [1:0]  range,
  output reg         armed,       // a good word has been written since reset
  output reg         refused,     // the last write was refused
  output reg  [4:0]  err          // reasons of the last write, 0 when accepted
);

  wire [7:0]  w_code_c  = wr_word[7:0];
  wire [7:0]  w_code_a  = wr_word[15:8];
  wire [7:0]  w_t_c     = wr_word[23:16];
  wire [7:0]  w_t_a     = wr_word[31:24];
  wire [7:0]  w_t_gap   = wr_word[39:32];
  wire [15:0] w_t_short = wr_word[55:40];
  wire        w_first   = wr_word[56];
  wire [1:0]  w_range   = wr_word[58:57];
  wire [4:0]  w_rsvd    = wr_word[63:59];

  wire [15:0] q_c = w_code_c * w_t_c;   // phase charges in code-ticks
  wire [15:0] q_a = w_code_a * w_t_a;

  wire [4:0] e;
  assign e[0] = (w_code_c > 8'd15) || (w_code_a > 8'd15);
  assign e[1] = (w_t_c == 8'd0) || (w_t_a == 8'd0) || (w_t_gap == 8'd0) ||
                (w_t_short == 16'd0) || (w_t_short > 16'd1023);
  assign e[2] = (q_c != q_a);
  assign e[3] = (w_code_c != w_code_a) || (w_t_c != w_t_a);
  assign e[4] = (w_rsvd != 5'd0);

  wire good = (e == 5'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= 4'd0;
      t_phase    <= 8'd10;
      t_gap      <= 8'd2;
      t_short    <= 10'd500;
      cath_first <= 1'b1;
      range      <= 2'd0;
      armed      <= 1'b0;
      refused    <= 1'b0;
      err        <= 5'd0;
    end else if (wr_en) begin
      refused <= !good;
      err     <= e;
      if (good) begin
        code       <= w_code_c[3:0];
        t_phase    <= w_t_c;
        t_gap      <= w_t_gap;
        t_short    <= w_t_short[9:0];
        cath_first <= w_first;
        range      <= w_range;
        armed      <= 1'b1;
      end
    end
  end

endmodule

`default_nettype wire
