// Bench-side top for ngspice d_cosim (Icarus, simulation="ivlng"); not synthesised.
//
// ngspice drives one input vector and reads one output vector. d_cosim numbers
// the bits of each vector from its left (most significant) end:
//   din  = [clk rst_n start]
//   dout = [cath_en anod_en short_en busy ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 armed]
//
// This top raises wr_en at the first rising clock edge after rst_n rises, and
// the register takes the word at the second; start must rise after that second
// edge (an earlier start is ignored, as the register is not yet armed).
// The configuration is chosen per run by plusargs in the model's sim_args
// (ngspice lower-cases them), with these defaults (the specification's pulse):
//   +code=15 +t_phase=10 +t_gap=2 +t_short=500 +cath_first=1
//   +code_step=1  after each pulse the code is rewritten as code+1 (15 wraps
//                 to 0), so successive starts run successive codes.
// A word that logab_cfg refuses leaves armed low (with the reset word) and the
// run prints the refusal.

`timescale 1ns/1ns
`default_nettype none

module logab_cosim_top (
  input  wire [2:0]  din,
  output wire [12:0] dout
);

  wire clk   = din[2];
  wire rst_n = din[1];
  wire start = din[0];

  integer code = 15, t_phase = 10, t_gap = 2, t_short = 500, cath_first = 1;
  integer code_step = 0;

  initial begin
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("t_phase=%d", t_phase));
    void'($value$plusargs("t_gap=%d", t_gap));
    void'($value$plusargs("t_short=%d", t_short));
    void'($value$plusargs("cath_first=%d", cath_first));
    void'($value$plusargs("code_step=%d", code_step));
    $display("logab_cosim_top: code=%0d t_phase=%0d t_gap=%0d t_short=%0d cath_first=%0d code_step=%0d",
             code, t_phase, t_gap, t_short, cath_first, code_step);
  end

  function automatic [63:0] word(input integer c);
    word = {7'd0, cath_first[0], t_short[15:0], t_gap[7:0], t_phase[7:0], t_phase[7:0],
            c[7:0], c[7:0]};
  endfunction

  reg        wr_en;
  reg [63:0] wr_word;
  reg        pending;    // a word waits to be written
  reg        busy_q;
  integer    code_now;

  wire cath_en, anod_en, short_en, busy, armed, refused;
  wire [3:0] ca, cc;
  wire [4:0] err;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wr_en    <= 1'b0;
      wr_word  <= 64'd0;
      pending  <= 1'b1;
      busy_q   <= 1'b0;
    end else begin
      busy_q <= busy;
      wr_en  <= 1'b0;
      if (pending) begin
        wr_en    <= 1'b1;
        wr_word  <= word(code);
        code_now <= code;
        pending  <= 1'b0;
      end else if (code_step != 0 && busy_q && !busy) begin
        code_now <= (code_now + 1) % 16;
        wr_en    <= 1'b1;
        wr_word  <= word((code_now + 1) % 16);
      end
    end
  end

  always @(posedge clk)
    if (wr_en) #1 if (refused) $display("logab_cosim_top: word %h refused, err=%b", wr_word, err);

  logab_logic u_logic (
    .clk, .rst_n, .wr_en, .wr_word, .start,
    .cath_en, .anod_en, .short_en, .ca, .cc, .busy, .armed, .refused, .err
  );

  assign dout = {cath_en, anod_en, short_en, busy, ca, cc, armed};

endmodule

`default_nettype wire
