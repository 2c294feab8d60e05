`timescale 1ns/1ps
`default_nettype none

module logab_power_tb;

  localparam integer TICK_NS      = 10000;   // 100 kHz
  localparam integer FRAME_TICKS  = 1667;    // one 60 Hz frame
  // the word of `make typ` (layout in rtl/logab_cfg.sv)
  localparam [79:0] WORD = {8'd32, 8'd0, 7'd0, 1'b1, 16'd500, 8'd2, 8'd10, 8'd10, 8'd15, 8'd15};
  // mode 2, K 4, 3-tick phases
  localparam [79:0] BALANCE_WORD = {8'd4, 8'd2, 7'd0, 1'b1, 16'd5, 8'd2, 8'd3, 8'd3, 8'd15, 8'd15};

  reg         clk = 1'b0;
  reg         rst_n = 1'b0;
  reg         wr_en = 1'b0;
  reg  [79:0] wr_word = 80'd0;
  reg         start = 1'b0;
  reg         cmp_hi = 1'b0, cmp_lo = 1'b0;
  wire        cath_en, anod_en, short_en, busy, armed, refused;
  wire        grp2, grp3, grp4, cmp_en, cmp_strobe, bal_err;
  wire [3:0]  ca, cc;
  wire [6:0]  err;

  always #(TICK_NS/2) clk = ~clk;

  logab_logic dut (
    .clk(clk), .rst_n(rst_n), .wr_en(wr_en), .wr_word(wr_word), .start(start),
    .cmp_hi(cmp_hi), .cmp_lo(cmp_lo),
    .cath_en(cath_en), .anod_en(anod_en), .short_en(short_en), .ca(ca), .cc(cc),
    .busy(busy), .grp2(grp2), .grp3(grp3), .grp4(grp4),
    .cmp_en(cmp_en), .cmp_strobe(cmp_strobe), .bal_err(bal_err),
    .armed(armed), .refused(refused), .err(err)
  );

  integer failures = 0;
  integer n_cath = 0, n_anod = 0, n_busy = 0, n_cc = 0, n_ca = 0, n_overlap = 0;
  integer n_groups = 0, n_window = 0;
  integer electrode, corrections;

  // the knee rule of the register on the netlist: every range, code and phase width
  task automatic knee_sweep();
    integer range, code, ticks, wrong;
    integer gain [4] = '{10, 5, 2, 1};
    wrong = 0;
    for (range = 0; range < 4; range++)
      for (code = 0; code < 16; code++)
        for (ticks = 1; ticks < 256; ticks++) begin
          #(TICK_NS/2) begin
            wr_en   = 1'b1;
            wr_word = {16'd0, 5'd0, range[1:0], 1'b1, 16'd20, 8'd2, ticks[7:0], ticks[7:0],
                       code[7:0], code[7:0]};
          end
          @(posedge clk); #1;
          if (err[5] !== (code * gain[range] * (100 + ticks) > 19800)) wrong++;
        end
    #(TICK_NS/2) wr_en = 1'b0;
    if (wrong != 0) begin
      failures++;
      $display("FAIL: knee bit wrong for %0d of the 16320 words on the netlist", wrong);
    end
  endtask

  // one balancing pulse on a bench electrode, in correction steps above +Vth
  task automatic balance(input integer residual, input integer want, input bit want_err);
    electrode = residual;
    corrections = 0;
    @(posedge clk); #(TICK_NS/2) start = 1'b1;
    repeat (40) begin
      @(posedge clk); #1;
      start = 1'b0;
      if (cmp_en && cath_en) begin
        corrections++;
        electrode--;
      end
      cmp_hi = (electrode > 0);
    end
    if (corrections != want || bal_err !== want_err || busy || short_en) begin
      failures++;
      $display("FAIL: balancing on the netlist: %0d corrections, bal_err %b, busy %b, short_en %b",
               corrections, bal_err, busy, short_en);
    end
  endtask

  // Inputs change half a tick after the rising edge, as a controller's flops on the
  // same clock would give them. The kit's cell models have no delays, so the dump of
  // the frame (the pulse of `make typ`, mode 0) holds no glitches.
  initial begin
    $dumpfile("logab_frame.vcd");
    repeat (2) @(posedge clk);
    #(TICK_NS/2) rst_n = 1'b1;

    // the register and the window on the netlist, before the frame
    @(posedge clk); #1;
    knee_sweep();
    @(posedge clk); #(TICK_NS/2) begin wr_en = 1'b1; wr_word = BALANCE_WORD; end
    @(posedge clk); #(TICK_NS/2) wr_en = 1'b0;
    balance(3, 3, 1'b0);
    balance(9, 4, 1'b1);
    cmp_hi = 1'b0;
    #(TICK_NS/2) rst_n = 1'b0;
    @(posedge clk); #(TICK_NS/2) rst_n = 1'b1;
    @(posedge clk);
    // the frame starts here: write the word, then start the pulse
    $dumpvars(0, dut);
    #(TICK_NS/2) begin wr_en = 1'b1; wr_word = WORD; end
    @(posedge clk); #(TICK_NS/2) wr_en = 1'b0;
    @(posedge clk); #(TICK_NS/2) start = 1'b1;
    // every tick from the edge that takes start to the frame's end
    repeat (FRAME_TICKS - 2) begin
      @(posedge clk); #1;
      start = 1'b0;
      n_cath    += cath_en;
      n_anod    += anod_en;
      n_busy    += busy;
      n_cc      += (cc == 4'd15);
      n_ca      += (ca == 4'd15);
      n_overlap += (cath_en && anod_en) || ((cath_en || anod_en) && short_en);
      n_groups  += ({grp2, grp3, grp4} === 3'b111);
      n_window  += cmp_en || cmp_strobe || bal_err;
    end
    $dumpflush;
    if (!armed || refused || err != 7'd0) begin
      failures++; $display("FAIL: word refused (armed %b refused %b err %b)", armed, refused, err);
    end
    if (n_cath != 10) begin failures++; $display("FAIL: cath_en high %0d ticks, not 10", n_cath); end
    if (n_anod != 10) begin failures++; $display("FAIL: anod_en high %0d ticks, not 10", n_anod); end
    if (n_cc != 11)   begin failures++; $display("FAIL: cc = 15 for %0d ticks, not 11", n_cc); end
    if (n_ca != 12)   begin failures++; $display("FAIL: ca = 15 for %0d ticks, not 12", n_ca); end
    if (n_busy != 524) begin failures++; $display("FAIL: busy %0d ticks, not 524", n_busy); end
    if (n_overlap != 0) begin failures++; $display("FAIL: %0d ticks with overlapping enables", n_overlap); end
    if (n_groups != FRAME_TICKS - 2) begin
      failures++; $display("FAIL: group lines at x10 for %0d ticks, not %0d", n_groups, FRAME_TICKS - 2);
    end
    if (n_window != 0) begin failures++; $display("FAIL: balancing lines high for %0d ticks in mode 0", n_window); end
    if (busy || !short_en) begin failures++; $display("FAIL: not back in idle at the frame's end"); end
    $display("frame_ticks = %0d", FRAME_TICKS);
    $display("gate_failures = %0d", failures);
    $finish;
  end

endmodule

`default_nettype wire
