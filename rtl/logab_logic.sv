// LOGAB logic top: configuration register and sequencer; the unit that is
// synthesised. start is taken on its rising edge, and only while a good word
// is armed: a start that rose before the first good write is not remembered.

`timescale 1ns/1ns
`default_nettype none

module logab_logic (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        wr_en,
  input  wire [63:0] wr_word,     // layout in logab_cfg.sv
  input  wire        start,
  output wire        cath_en,
  output wire        anod_en,
  output wire        short_en,
  output wire [3:0]  ca,
  output wire [3:0]  cc,
  output wire        busy,
  output wire        grp2,
  output wire        grp3,
  output wire        grp4,
  output wire        armed,
  output wire        refused,
  output wire [4:0]  err
);

  wire [3:0] code;
  wire [7:0] t_phase, t_gap;
  wire [9:0] t_short;
  wire       cath_first;
  wire [1:0] range;

  logab_cfg u_cfg (
    .clk, .rst_n, .wr_en, .wr_word,
    .code, .t_phase, .t_gap, .t_short, .cath_first, .range,
    .armed, .refused, .err
  );

  reg start_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) start_q <= 1'b0;
    else        start_q <= start;

  wire go = start && !start_q && armed;   // one-clock request

  logab_seq u_seq (
    .clk, .rst_n, .start(go), .cath_first, .code, .range, .t_phase, .t_gap, .t_short,
    .cath_en, .anod_en, .short_en, .ca, .cc, .busy, .grp2, .grp3, .grp4
  );

endmodule

`default_nettype wire
