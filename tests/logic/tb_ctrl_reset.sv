`timescale 1ns / 1ps

// Reset test of dryad_ctrl (RTL or its cell netlist): with every flop unknown, rst_n low must
// define every output, with or without a clock, at every g and override, whatever cmp is.
// Prints reset_unknown = N: output bits found X or Z over all checks in reset.
module tb_ctrl_reset;

  localparam real PERIOD = 5.0;

  logic       clk;       // unknown until the clock starts
  logic       rst_n;     // unknown until asserted
  logic       cmp;       // unknown: no comparator decision in reset
  logic [1:0] g = 2'b00;
  logic       trim_ovr = 1'b0;
  logic [3:0] trim_in = 4'b0000;
  logic       running = 1'b0;
  wire  [3:0] trim;
  wire  [2:0] sh;
  wire        det_en, det_en_b, cmp_clk, done, sat;

  int reset_unknown = 0;
  int reset_checks = 0;

  dryad_ctrl dut (
      .clk(clk), .rst_n(rst_n), .cmp(cmp), .g(g), .trim_ovr(trim_ovr), .trim_in(trim_in),
      .trim(trim), .sh(sh), .det_en(det_en), .det_en_b(det_en_b), .cmp_clk(cmp_clk),
      .done(done), .sat(sat)
  );

  always begin
    wait (running);
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // every output bit that is not 0 or 1 counts
  task automatic count(input string where);
    logic [11:0] bits;
    int          found;
    bits = {trim, sh, det_en, det_en_b, cmp_clk, done, sat};
    found = 0;
    reset_checks++;
    for (int i = 0; i < 12; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) found++;
    if (found > 0) begin
      reset_unknown += found;
      $display("UNKNOWN %s: trim=%b sh=%b det_en=%b det_en_b=%b cmp_clk=%b done=%b sat=%b (t = %0.3f ns)",
               where, trim, sh, det_en, det_en_b, cmp_clk, done, sat, $realtime);
    end
  endtask

  // every g and override setting, without a clock edge in between
  task automatic sweep(input string where);
    for (int k = 0; k < 4; k++) begin
      g = k[1:0];
      for (int o = 0; o < 2; o++) begin
        trim_ovr = o[0];
        trim_in = o ? 4'b0101 : 4'b1010;
        #0.05 count($sformatf("%s, g=%b trim_ovr=%0d", where, g, o));
      end
    end
    g = 2'b00;
    trim_ovr = 1'b0;
    trim_in = 4'b0000;
  endtask

  initial begin
    cmp = 1'bx;
    // power-up: every flop unknown, no clock; rst_n asserted
    #1.0 rst_n = 1'b0;
    #0.1 sweep("asserted, no clock yet");
    // the clock starts in reset
    clk = 1'b0;
    running = 1'b1;
    repeat (4) begin
      @(posedge clk) #0.3 sweep("in reset after a rising edge");
      @(negedge clk) #0.3 sweep("in reset after a falling edge");
    end

    // a search with cmp unknown leaves unknown state; then rst_n asserted again mid-cycle
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #0.3;
    if ((^trim) !== 1'bx) begin
      $display("ERROR: the search with cmp unknown left the code known (trim=%b); the test did not set up unknown state", trim);
      $fatal(1);
    end
    #1.4 rst_n = 1'b0;
    #0.1 sweep("asserted on unknown state, before any edge");
    repeat (3) begin
      @(posedge clk) #0.3 sweep("asserted on unknown state, after a rising edge");
      @(negedge clk) #0.3 sweep("asserted on unknown state, after a falling edge");
    end

    // the clock stopped in reset
    running = 1'b0;
    #7 sweep("in reset, clock stopped");

    $display("reset_checks = %0d", reset_checks);
    $display("reset_unknown = %0d", reset_unknown);
    $finish;
  end

endmodule
