`timescale 1ns/1ns
`default_nettype none

// d_cosim numbers each vector's bits from its left end, and the new lines sit on the
// left so that a 3-bit din and a 16-bit dout still connect as before (decisions low).
module logab_cosim_top (
  input  wire [4:0]  din,     // cmp_hi cmp_lo clk rst_n start
  output wire [18:0] dout     // bal_err cmp_strobe cmp_en cath_en anod_en short_en busy ca[3:0] cc[3:0] armed grp2 grp3 grp4
);

  wire cmp_hi     = din[4];
  wire cmp_lo     = din[3];
  wire clk        = din[2];
  wire rst_n      = din[1];
  wire deck_start = din[0];

  integer code = 15, t_phase = 10, t_gap = 2, t_short = 500, cath_first = 1, range = 0;
  integer mode = 0, max_corrections = 32;
  integer code_step = 0;
  bit     ranges = 0;

  localparam integer PLAN_LENGTH = 9;

  // plusargs (ngspice passes them lower-cased)
  initial begin
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("t_phase=%d", t_phase));
    void'($value$plusargs("t_gap=%d", t_gap));
    void'($value$plusargs("t_short=%d", t_short));
    void'($value$plusargs("cath_first=%d", cath_first));
    void'($value$plusargs("code_step=%d", code_step));
    void'($value$plusargs("range=%d", range));
    void'($value$plusargs("mode=%d", mode));
    void'($value$plusargs("max_corrections=%d", max_corrections));
    ranges = $test$plusargs("ranges");
    if (range < 0 || range > 3) $fatal(1, "logab_cosim_top: range %0d is not 0..3", range);
    if (mode < 0 || mode > 2) $fatal(1, "logab_cosim_top: mode %0d is not 0..2", mode);
    if (max_corrections < 0 || max_corrections > 255)
      $fatal(1, "logab_cosim_top: max_corrections %0d is not 0..255", max_corrections);
    $display("logab_cosim_top: code=%0d t_phase=%0d t_gap=%0d t_short=%0d cath_first=%0d code_step=%0d range=%0d ranges=%0d mode=%0d max_corrections=%0d",
             code, t_phase, t_gap, t_short, cath_first, code_step, range, ranges, mode,
             max_corrections);
  end

  function automatic [79:0] word(input integer c, input integer r, input integer tph);
    word = {max_corrections[7:0], 6'd0, mode[1:0], 5'd0, r[1:0], cath_first[0],
            t_short[15:0], t_gap[7:0], tph[7:0], tph[7:0], c[7:0], c[7:0]};
  endfunction

  // +ranges: nine pulses, each started by the top three ticks after the last one ends
  function automatic [79:0] plan_word(input integer index);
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
  reg [79:0] wr_word;
  reg        pending;
  reg        busy_q;
  reg        kick;
  reg        plan_start;
  integer    code_now;
  integer    plan_index;

  wire start = deck_start || plan_start;
  wire cath_en, anod_en, short_en, busy, armed, refused, grp2, grp3, grp4;
  wire cmp_en, cmp_strobe, bal_err;
  wire [3:0] ca, cc;
  wire [6:0] err;

  // the word goes in at the first edge after reset, so start may rise after the second
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wr_en      <= 1'b0;
      wr_word    <= 80'd0;
      pending    <= 1'b1;
      busy_q     <= 1'b0;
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

  always @(posedge clk)
    if (ranges && wr_en)
      $display("logab_cosim_top: %0.2f us: word %0d of %0d written: range=%0d code=%0d t_phase=%0d (%h)",
               $realtime / 1000.0, plan_index + 1, PLAN_LENGTH, wr_word[58:57], wr_word[3:0],
               wr_word[23:16], wr_word);

  always @(posedge clk)
    if (wr_en) #1 if (refused) $display("logab_cosim_top: word %h refused, err=%b", wr_word, err);

  logab_logic u_logic (
    .clk, .rst_n, .wr_en, .wr_word, .start, .cmp_hi, .cmp_lo,
    .cath_en, .anod_en, .short_en, .ca, .cc, .busy, .grp2, .grp3, .grp4,
    .cmp_en, .cmp_strobe, .bal_err, .armed, .refused, .err
  );

  assign dout = {bal_err, cmp_strobe, cmp_en,
                 cath_en, anod_en, short_en, busy, ca, cc, armed, grp2, grp3, grp4};

endmodule

`default_nettype wire
