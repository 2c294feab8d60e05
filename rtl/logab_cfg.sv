`timescale 1ns/1ns
`default_nettype none

module logab_cfg (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        wr_en,
  input  wire [79:0] wr_word,
  output reg  [3:0]  code,
  output reg  [7:0]  t_phase,
  output reg  [7:0]  t_gap,
  output reg  [9:0]  t_short,
  output reg         cath_first,
  output reg  [1:0]  range,
  output reg  [1:0]  mode,
  output reg  [7:0]  max_corrections,
  output reg         armed,
  output reg         refused,
  output reg  [6:0]  err
);

  localparam int unsigned ELECTRODE_LIMIT = 19800;  // 0.99 V, 50 mV inside the NMOS x10 knee at slow_hot and 1.35 V

  // fields
  wire [7:0]  w_code_c  = wr_word[7:0];
  wire [7:0]  w_code_a  = wr_word[15:8];
  wire [7:0]  w_t_c     = wr_word[23:16];
  wire [7:0]  w_t_a     = wr_word[31:24];
  wire [7:0]  w_t_gap   = wr_word[39:32];
  wire [15:0] w_t_short = wr_word[55:40];
  wire        w_first   = wr_word[56];
  wire [1:0]  w_range   = wr_word[58:57];
  wire [1:0]  w_mode    = wr_word[65:64];
  wire [7:0]  w_max     = wr_word[79:72];
  wire        w_rsvd    = (wr_word[63:59] != 5'd0) || (wr_word[71:66] != 6'd0);

  // phase charges in code-ticks
  wire [15:0] q_c = w_code_c * w_t_c;
  wire [15:0] q_a = w_code_a * w_t_a;

  // longest accepted phase of each range and code, worked out at elaboration
  function automatic int unsigned longest_phase(input int unsigned range, input int unsigned code);
    int unsigned gain, ticks;
    gain  = (range == 0) ? 10 : (range == 1) ? 5 : (range == 2) ? 2 : 1;
    ticks = (code == 0) ? 355 : ELECTRODE_LIMIT / (code * gain);
    ticks = (ticks > 100) ? ticks - 100 : 0;
    return (ticks > 255) ? 255 : ticks;
  endfunction

  logic [7:0] longest [4][16];
  for (genvar r = 0; r < 4; r++) begin : g_range
    for (genvar c = 0; c < 16; c++) begin : g_code
      assign longest[r][c] = longest_phase(r, c);
    end
  end

  // refusal reasons
  wire [6:0] e;
  assign e[0] = (w_code_c > 8'd15) || (w_code_a > 8'd15);
  assign e[1] = (w_t_c == 8'd0) || (w_t_a == 8'd0) || (w_t_gap == 8'd0) ||
                (w_t_short == 16'd0) || (w_t_short > 16'd1023);
  assign e[2] = (q_c != q_a);
  assign e[3] = (w_code_c != w_code_a) || (w_t_c != w_t_a);
  assign e[4] = w_rsvd;
  assign e[5] = (w_code_c < 8'd16 && w_t_c > longest[w_range][w_code_c[3:0]]) ||
                (w_code_a < 8'd16 && w_t_a > longest[w_range][w_code_a[3:0]]);
  assign e[6] = (w_mode == 2'd3) || (w_mode != 2'd0 && w_max == 8'd0);

  wire good = (e == 7'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code            <= 4'd0;
      t_phase         <= 8'd10;
      t_gap           <= 8'd2;
      t_short         <= 10'd500;
      cath_first      <= 1'b1;
      range           <= 2'd0;
      mode            <= 2'd0;
      max_corrections <= 8'd32;
      armed           <= 1'b0;
      refused         <= 1'b0;
      err             <= 7'd0;
    end else if (wr_en) begin
      refused <= !good;
      err     <= e;
      if (good) begin
        code            <= w_code_c[3:0];
        t_phase         <= w_t_c;
        t_gap           <= w_t_gap;
        t_short         <= w_t_short[9:0];
        cath_first      <= w_first;
        range           <= w_range;
        mode            <= w_mode;
        max_corrections <= w_max;
        armed           <= 1'b1;
      end
    end
  end

endmodule

`default_nettype wire
