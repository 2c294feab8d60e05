// Gate-level activity bench of the routed LOGAB logic (flow/run_flow.sh).
//
// Runs the flow's final netlist (6_final.v) with the kit's cell models through
// one 60 Hz stimulation frame at the 100 kHz clock and writes the value change
// dump of that frame, from which OpenSTA's report_power takes every net's
// activity (flow/sta.tcl). The frame is the pulse of `make typ`: code 15,
// cathodic first, 100 us phases (10 ticks), 20 us gap (2 ticks), 5 ms of
// shorting (500 ticks); the word is written and start raised once in the frame,
// as the implant's controller does. The frame is 1667 ticks (16.67 ms).
//
// The kit's cell models carry zero delays, so the dump has no glitches; at a
// 10 us period every net settles once per edge. The bench also checks the
// pulse's shape on the netlist's outputs and prints "gate_failures = N" last.

`timescale 1ns/1ps
`default_nettype none

module logab_power_tb;

  localparam integer TICK_NS      = 10000;   // 100 kHz
  localparam integer FRAME_TICKS  = 1667;    // one 60 Hz frame
  // the word of `make typ` (layout in rtl/logab_cfg.sv)
  localparam [63:0] WORD = {7'd0, 1'b1, 16'd500, 8'd2, 8'd10, 8'd10, 8'd15, 8'd15};

  reg         clk = 1'b0;
  reg         rst_n = 1'b0;
  reg         wr_en = 1'b0;
  reg  [63:0] wr_word = 64'd0;
  reg         start = 1'b0;
  wire        cath_en, anod_en, short_en, busy, armed, refused;
  wire        grp2, grp3, grp4;
  wire [3:0]  ca, cc;
  wire [4:0]  err;

  always #(TICK_NS/2) clk = ~clk;

  logab_logic dut (
    .clk(clk), .rst_n(rst_n), .wr_en(wr_en), .wr_word(wr_word), .start(start),
    .cath_en(cath_en), .anod_en(anod_en), .short_en(short_en), .ca(ca), .cc(cc),
    .busy(busy), .grp2(grp2), .grp3(grp3), .grp4(grp4),
    .armed(armed), .refused(refused), .err(err)
  );

  integer failures = 0;
  integer n_cath = 0, n_anod = 0, n_busy = 0, n_cc = 0, n_ca = 0, n_overlap = 0;
  integer n_groups = 0;

  // Inputs change half a tick after the rising edge, as a controller's flops
  // on the same clock would give them (hold is checked by the STA, not here).
  initial begin
    $dumpfile("logab_frame.vcd");
    repeat (2) @(posedge clk);
    #(TICK_NS/2) rst_n = 1'b1;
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
    end
    $dumpflush;
    if (!armed || refused || err != 5'd0) begin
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
    if (busy || !short_en) begin failures++; $display("FAIL: not back in idle at the frame's end"); end
    $display("frame_ticks = %0d", FRAME_TICKS);
    $display("gate_failures = %0d", failures);
    $finish;
  end

endmodule

`default_nettype wire
