module dryad_ctrl #(
    parameter int WARM_CYCLES   = 3,
    parameter int SETTLE_CYCLES = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [1:0] g,
    input  logic       trim_ovr,
    input  logic [3:0] trim_in,
    output logic [3:0] trim,
    output logic [2:0] sh,
    output logic       det_en,
    output logic       det_en_b,
    output logic       cmp_clk,
    output logic       done,
    output logic       sat
);

  // gated clock: its harmonics fall in the band, so it stops after done; rst_n low starts it.
  // The enable changes on the falling edge, while clk is low, so the AND makes no short pulse.
  logic clk_en;
  logic gclk;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) clk_en <= 1'b1;
    else        clk_en <= ~done;
  end

  assign gclk = clk & clk_en;

  // reset synchroniser: asynchronous assert, release after two edges
  logic [1:0] sync;
  logic       run_n;

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  assign run_n = sync[1];

  // SAR search
  localparam int FIRST_WAIT = WARM_CYCLES + SETTLE_CYCLES - 1;

  logic       search;
  logic [3:0] wait_left;
  logic [1:0] index;
  logic [3:0] code;
  logic [3:0] code_next;

  // strobe result: clear the bit under test on cmp = 1, set the next one
  always_comb begin
    for (int i = 0; i < 4; i++) begin
      if (i == int'(index))          code_next[i] = ~cmp;
      else if (i + 1 == int'(index)) code_next[i] = 1'b1;
      else                           code_next[i] = code[i];
    end
  end

  always_ff @(posedge gclk or negedge run_n) begin
    if (!run_n) begin
      search    <= 1'b0;
      cmp_clk   <= 1'b0;
      done      <= 1'b0;
      sat       <= 1'b0;
      wait_left <= 4'(FIRST_WAIT);
      index     <= 2'd3;
      code      <= 4'b1000;
    end else if (!search) begin
      if (!done) search <= 1'b1;
    end else if (cmp_clk) begin
      cmp_clk   <= 1'b0;
      code      <= code_next;
      wait_left <= 4'(SETTLE_CYCLES - 1);
      if (index == 2'd0) begin
        search <= 1'b0;
        done   <= 1'b1;
        sat    <= (code_next == 4'b0000) || (code_next == 4'b1111);
      end else begin
        index <= index - 2'd1;
      end
    end else if (wait_left == 4'd0) begin
      cmp_clk <= 1'b1;
    end else begin
      wait_left <= wait_left - 4'd1;
    end
  end

  assign det_en   = search;
  assign det_en_b = ~search;

  // gain decoder, top level forced while searching
  assign sh[2] = search | g[1] | g[0];
  assign sh[1] = search | g[1];
  assign sh[0] = search | (g[1] & g[0]);

  // trim override mux
  assign trim = trim_ovr ? trim_in : code;

endmodule
