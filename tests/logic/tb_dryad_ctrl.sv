`timescale 1ns / 1ps

module tb_dryad_ctrl;

  localparam real PERIOD = 5.0;
  localparam int DONE_EDGE = 34;  // rising clk edges from the rst_n pin to done
  localparam int STROBE_SPACING = 7;

  logic       clk = 1'b0;
  logic       rst_n;  // unknown until the power-up assert
  logic       cmp = 1'b0;
  logic [1:0] g = 2'b00;
  logic       trim_ovr = 1'b0;
  logic [3:0] trim_in = 4'b0000;
  wire  [3:0] trim;
  wire  [2:0] sh;
  wire        det_en, det_en_b, cmp_clk, done, sat;

  int failures = 0;
  int cases = 0;
  int checks = 0;

  always #(PERIOD / 2) clk = ~clk;

  dryad_ctrl dut (
      .clk(clk), .rst_n(rst_n), .cmp(cmp), .g(g), .trim_ovr(trim_ovr), .trim_in(trim_in),
      .trim(trim), .sh(sh), .det_en(det_en), .det_en_b(det_en_b), .cmp_clk(cmp_clk),
      .done(done), .sat(sat)
  );

  function automatic logic [2:0] decode(input logic [1:0] level);
    case (level)
      2'b11:   decode = 3'b111;
      2'b10:   decode = 3'b110;
      2'b01:   decode = 3'b100;
      default: decode = 3'b000;
    endcase
  endfunction

  task automatic check(input string name, input string what, input logic [31:0] got,
                       input logic [31:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: %s = %b, expected %b (t = %0.3f ns)", name, what, got, want, $realtime);
    end
  endtask

  task automatic check_known(input string name);
    checks++;
    // reduction xor: Icarus' $isunknown misreads one-bit nets
    if ((^{trim, sh, det_en, det_en_b, cmp_clk, done, sat}) === 1'bx) begin
      failures++;
      $display("FAIL %s: unknown output trim=%b sh=%b det_en=%b det_en_b=%b cmp_clk=%b done=%b sat=%b (t = %0.3f ns)",
               name, trim, sh, det_en, det_en_b, cmp_clk, done, sat, $realtime);
    end
  endtask

  task automatic check_idle(input string name);
    check_known(name);
    check(name, "trim", trim, 4'b1000);
    check(name, "det_en", det_en, 1'b0);
    check(name, "det_en_b", det_en_b, 1'b1);
    check(name, "cmp_clk", cmp_clk, 1'b0);
    check(name, "done", done, 1'b0);
    check(name, "sat", sat, 1'b0);
    check(name, "sh", sh, decode(g));
  endtask

  // sh = decode(g) for every g, and the override mux, without a clock edge in between
  task automatic check_static(input string name, input logic [3:0] code);
    logic [1:0] level;
    logic [1:0] kept;
    kept = g;
    for (int k = 0; k < 4; k++) begin
      level = k[1:0];
      g = level;
      #0.05;
      check(name, $sformatf("sh at g=%b", level), sh, decode(level));
    end
    g = kept;
    trim_ovr = 1'b1;
    for (int k = 0; k < 16; k += 5) begin
      trim_in = k[3:0];
      #0.05;
      check(name, $sformatf("trim with override %b", k[3:0]), trim, k[3:0]);
    end
    trim_ovr = 1'b0;
    trim_in = ~code;
    #0.05;
    check(name, "trim without override", trim, code);
  endtask

  // mode 0: cmp at bit i's strobe is arg[i]
  // mode 1: gain model, cmp = 1 while trim > arg
  // mode 2: cmp held at arg[0]
  // cmp shows the opposite value outside the last half of each strobe cycle
  task automatic run_case(input string name, input int mode, input logic [3:0] arg,
                          input real phase, input logic [1:0] level);
    logic [3:0] want_code;
    logic [3:0] decided;
    logic       value;
    logic       strobe_before;
    int         strobes;
    int         strobe_edge[4];
    int         det_edge;
    int         done_edge;
    int         bit_index;

    cases++;
    case (mode)
      0: want_code = ~arg;
      1: want_code = arg;
      default: want_code = arg[0] ? 4'b0000 : 4'b1111;
    endcase
    cmp = (mode == 2) ? arg[0] : 1'b0;

    // asynchronous assert away from any edge
    @(negedge clk);
    #0.7 rst_n = 1'b0;
    #0.1 check_idle({name, " at assert"});
    repeat (3) @(posedge clk);
    #0.3 check_idle({name, " in reset"});
    check_static({name, " in reset"}, 4'b1000);
    g = level;

    @(posedge clk);
    if (phase > 0.0) #(phase);
    rst_n = 1'b1;

    strobes = 0;
    decided = 4'b1000;
    det_edge = -1;
    done_edge = -1;
    strobe_before = 1'b0;
    for (int n = 1; n <= DONE_EDGE + 12; n++) begin
      @(posedge clk);
      #0.3;
      if (strobe_before && mode != 2) cmp = ~value;
      check_known($sformatf("%s edge %0d", name, n));
      if (det_en === 1'b1 && det_edge < 0) det_edge = n;
      if (done === 1'b1 && done_edge < 0) done_edge = n;
      if (done_edge < 0) begin
        check(name, $sformatf("done low before strobes end, edge %0d", n), done, 1'b0);
        check(name, $sformatf("det_en_b, edge %0d", n), det_en_b, !det_en);
        if (det_en === 1'b1) check(name, $sformatf("sh searching at g=%b, edge %0d", g, n), sh, 3'b111);
        else check(name, $sformatf("sh before search, edge %0d", n), sh, decode(g));
      end
      if (strobe_before) check(name, $sformatf("strobe one cycle wide, edge %0d", n), cmp_clk, 1'b0);
      if (cmp_clk === 1'b1 && !strobe_before) begin
        if (strobes < 4) begin
          bit_index = 3 - strobes;
          strobe_edge[strobes] = n;
          check(name, $sformatf("det_en at strobe %0d", strobes), det_en, 1'b1);
          check(name, $sformatf("trim at strobe %0d", strobes), trim, decided);
          case (mode)
            0: value = arg[bit_index];
            1: value = trim > arg;
            default: value = arg[0];
          endcase
          if (value) decided[bit_index] = 1'b0;
          if (bit_index > 0) decided[bit_index-1] = 1'b1;
          if (mode != 2) begin
            cmp = ~value;
            #(PERIOD / 2 - 0.3) cmp = value;
          end
        end else begin
          failures++;
          $display("FAIL %s: more than four strobes, edge %0d", name, n);
        end
        strobes++;
        strobe_before = 1'b1;
      end else begin
        strobe_before = 1'b0;
      end
      // the search moves g; sh must not follow
      if (det_en === 1'b1 && n % 5 == 0) g = g + 2'd1;
    end
    g = level;
    #0.05;

    check(name, "strobes", strobes, 4);
    if (phase == 0.0) begin
      // released on the edge: that edge may or may not count
      checks++;
      if (done_edge != DONE_EDGE && done_edge != DONE_EDGE - 1) begin
        failures++;
        $display("FAIL %s: done at edge %0d, expected %0d or %0d", name, done_edge, DONE_EDGE - 1,
                 DONE_EDGE);
      end
    end else begin
      check(name, "done edge", done_edge, DONE_EDGE);
    end
    check(name, "det_en edge", det_edge, done_edge - 31);
    for (int k = 0; k < 4 && k < strobes; k++)
      check(name, $sformatf("strobe %0d edge", k), strobe_edge[k], done_edge - 22 + STROBE_SPACING * k);
    check(name, "code", trim, want_code);
    check(name, "sat", sat, (want_code == 4'b0000) || (want_code == 4'b1111));
    check(name, "done", done, 1'b1);
    check(name, "det_en after done", det_en, 1'b0);
    check(name, "det_en_b after done", det_en_b, 1'b1);
    check_static({name, " after done"}, want_code);

    // the code holds whatever cmp does
    for (int n = 0; n < 20; n++) begin
      @(negedge clk);
      cmp = ~cmp;
      @(posedge clk);
      #0.3;
      check(name, "cmp_clk held low", cmp_clk, 1'b0);
    end
    check(name, "code held", trim, want_code);
    check(name, "done held", done, 1'b1);
    check_known({name, " at end"});
  endtask

  // reset asserted in the middle of a search
  task automatic run_abort(input string name);
    cases++;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1.1 rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #1.7 rst_n = 1'b0;
    #0.1 check_idle({name, " right after assert"});
    @(posedge clk);
    #0.3 check_idle({name, " one edge later"});
  endtask

  initial begin
    // power-up: reset asserted right away
    #0.05 rst_n = 1'b0;
    #0.1 check_idle("power-up");
    repeat (2) @(posedge clk);
    #0.3 check_idle("power-up");

    for (int p = 0; p < 16; p++) run_case($sformatf("pattern %b", p[3:0]), 0, p[3:0], 1.25, 2'b00);
    for (int k = 0; k < 16; k++)
      run_case($sformatf("gain model %0d", k), 1, k[3:0], 2.5, k[1:0]);
    run_case("no tone", 2, 4'b0000, 1.25, 2'b00);
    run_case("stuck comparator", 2, 4'b0001, 1.25, 2'b11);
    run_case("release on the edge", 1, 4'd6, 0.0, 2'b00);
    run_case("release just after the edge", 1, 4'd9, 0.001, 2'b01);
    run_case("release just before the edge", 1, 4'd3, PERIOD - 0.001, 2'b10);
    run_case("release at the falling edge", 0, 4'b0110, PERIOD / 2, 2'b11);
    run_abort("reset during search");

    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
