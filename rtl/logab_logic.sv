`timescale 1ns/1ns
`default_nettype none

module logab_logic (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        wr_en,
  input  wire [79:0] wr_word,
  input  wire        start,
  input  wire        cmp_hi,
  input  wire        cmp_lo,
  output wire        cath_en,
  output wire        anod_en,
  output wire        short_en,
  output wire [3:0]  ca,
  output wire [3:0]  cc,
  output wire        busy,
  output wire        grp2,
  output wire        grp3,
  output wire        grp4,
  output wire        cmp_en,
  output wire        cmp_strobe,
  output wire        bal_err,
  output wire        armed,
  output wire        refused,
  output wire [6:0]  err
);

  wire [3:0] code;
  wire [7:0] t_phase, t_gap;
  wire [9:0] t_short;
  wire       cath_first;
  wire [1:0] range, mode;
  wire [7:0] max_corrections;

  logab_cfg u_cfg (
    .clk, .rst_n, .wr_en, .wr_word,
    .code, .t_phase, .t_gap, .t_short, .cath_first, .range, .mode, .max_corrections,
    .armed, .refused, .err
  );

  // a start that rose before the first good word is not remembered
  reg start_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) start_q <= 1'b0;
    else        start_q <= start;

  wire go = start && !start_q && armed;

  logab_seq u_seq (
    .clk, .rst_n, .start(go), .cath_first, .code, .range, .t_phase, .t_gap, .t_short,
    .mode, .max_corrections, .cmp_hi, .cmp_lo,
    .cath_en, .anod_en, .short_en, .ca, .cc, .busy, .grp2, .grp3, .grp4,
    .cmp_en, .cmp_strobe, .bal_err
  );

endmodule

`default_nettype wire
