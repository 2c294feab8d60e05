// Bench-side top for ngspice d_cosim (Icarus, simulation="ivlng"); not synthesised.
//
// ngspice drives one input vector and reads one output vector. d_cosim numbers
// the bits of each vector from its left (most significant) end:
//   din  = [clk rst_n start]
//   dout = [cath_en anod_en short_en busy ca3 ca2 ca1 ca0 cc3 cc2 cc1 cc0 armed
//           grp2 grp3 grp4]
//
// This top raises wr_en at the first rising clock edge after rst_n rises, and
// the register takes the word at the second; start must rise after that second
// edge (an earlier start is ignored, as the register is not yet armed).
// The configuration is chosen per run by plusargs in the model's sim_args
// (ngspice lower-cases them), with these defaults (the specification's pulse):
//   +code=15 +t_phase=10 +t_gap=2 +t_short=500 +cath_first=1 +range=0
//   +code_step=1  after each pulse the code is rewritten as code+1 (15 wraps
//                 to 0), so successive starts run successive codes.
//   +ranges       the deck's start runs the first of nine pulses (range, code,
//                 t_phase): (x10, 15, 10) (x10, 1, 10) (x5, 15, 10) (x5, 1, 10)
//                 (x2, 15, 10) (x2, 1, 10) (x1, 15, 10) (x1, 1, 10) (x1, 1, 1).
//                 Each time busy falls the top writes the next word and raises
//                 start itself one tick later, so a pulse starts three ticks
//                 after the last one ends. +code, +t_phase, +range and
//                 +code_step are ignored; every word written is printed with
//                 its time.
// A word that logab_cfg refuses leaves armed low (with the reset word) and the
// run prints the refusal.

`timescale 1ns/1ns
`default_nettype none

module logab_cosim_top (
  input  wire [2:0]  din,
  output wire [15:0] dout
);

  wire clk   = din[2];
  wire rst_n = din[1];
  wire deck_start = din[0];

  integer code = 15, t_phase = 10, t_gap = 2, t_short = 500, cath_first = 1, range = 0;
  integer code_step = 0;
  bit     ranges = 0;

  localparam integer PLAN_LENGTH = 9;

  initial begin
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("t_phase=%d", t_phase));
    void'($value$plusargs("t_gap=%d", t_gap));
    void'($value$plusargs("t_short=%d", t_short));
    void'($value$plusargs("cath_first=%d", cath_first));
    void'($value$plusargs("code_step=%d", code_step));
    void'($value$plusargs("range=%d", range));
    ranges = $test$plusargs("ranges");
    if (range < 0 || range > 3) $fatal(1, "logab_cosim_top: range %0d is not 0..3", range);
    $display("logab_cosim_top: code=%0d t_phase=%0d t_gap=%0d t_short=%0d cath_first=%0d code_step=%0d range=%0d ranges=%0d",
             code, t_phase, t_gap, t_short, cath_first, code_step, range, ranges);
  end

  function automatic [63:0] word(input integer c, input integer r, input integer tph);
    word = {5'd0, r[1:0], cath_first[0], t_short[15:0], t_gap[7:0], tph[7:0], tph[7:0],
            c[7:0], c[7:0]};
  endfunction

  function automatic [63:0] plan_word(input integer index);
    case (index)
      0:       plan_word = word(15, 0, 10);
      1:       plan_word = word(1,  0, 10);
      2:       plan_word = word(15, 1, 10);
      3:       plan_word = word(1,  1, 10);
      4:       plan_word = word(15, 2, 10);
      5:       plan_word = word(1,  2, 10);
      6:       plan_word = word(15, 3, 10);
      7:       plan_word = word(1,  3, 10);
      default: plan_word = word(1,  3, 1);
    endcase
  endfunction

  reg        wr_en;
  reg [63:0] wr_word;
  reg        pending;    // a word waits to be written
  reg        busy_q;
  reg        kick;       // the plan's next word is written: start next tick
  reg        plan_start;
  integer    code_now;
  integer    plan_index;

  wire start = deck_start || plan_start;
  wire cath_en, anod_en, short_en, busy, armed, refused, grp2, grp3, grp4;
  wire [3:0] ca, cc;
  wire [4:0] err;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wr_en    <= 1'b0;
      wr_word  <= 64'd0;
      pending  <= 1'b1;
      busy_q   <= 1'b0;
      kick       <= 1'b0;
      plan_start <= 1'b0;
      plan_index <= 0;
    end else begin
      busy_q     <= busy;
      wr_en      <= 1'b0;
      kick       <= 1'b0;
      plan_start <= kick;
      if (pending) begin
        wr_en    <= 1'b1;
        wr_word  <= ranges ? plan_word(0) : word(code, range, t_phase);
        code_now <= code;
        pending  <= 1'b0;
      end else if (ranges) begin
        if (busy_q && !busy && plan_index + 1 < PLAN_LENGTH) begin
          plan_index <= plan_index + 1;
          wr_en      <= 1'b1;
          wr_word    <= plan_word(plan_index + 1);
          kick       <= 1'b1;
        end
      end else if (code_step != 0 && busy_q && !busy) begin
        code_now <= (code_now + 1) % 16;
        wr_en    <= 1'b1;
        wr_word  <= word((code_now + 1) % 16, range, t_phase);
      end
    end
  end

  // plan: every word with its time
  always @(posedge clk)
    if (ranges && wr_en)
      $display("logab_cosim_top: %0.2f us: word %0d of %0d written: range=%0d code=%0d t_phase=%0d (%h)",
               $realtime / 1000.0, plan_index + 1, PLAN_LENGTH, wr_word[58:57], wr_word[3:0],
               wr_word[23:16], wr_word);

  always @(posedge clk)
    if (wr_en) #1 if (refused) $display("logab_cosim_top: word %h refused, err=%b", wr_word, err);

  logab_logic u_logic (
    .clk, .rst_n, .wr_en, .wr_word, .start,
    .cath_en, .anod_en, .short_en, .ca, .cc, .busy, .grp2, .grp3, .grp4,
    .armed, .refused, .err
  );

  assign dout = {cath_en, anod_en, short_en, busy, ca, cc, armed, grp2, grp3, grp4};

endmodule

`default_nettype wire
