// dryad_ctrl with output drivers sized for their loads
module dryad_ctrl_drive (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       cmp,
    input  wire [1:0] g,
    input  wire       trim_ovr,
    input  wire [3:0] trim_in,
    output wire [3:0] trim,
    output wire [2:0] sh,
    output wire       det_en,
    output wire       det_en_b,
    output wire       cmp_clk,
    output wire       done,
    output wire       sat
);

  wire [3:0] trim_core;
  wire [2:0] sh_core;
  wire       det_en_core, det_en_b_core, cmp_clk_core, done_core, sat_core;

  dryad_ctrl_core core (
      .clk     (clk),
      .rst_n   (rst_n),
      .cmp     (cmp),
      .g       (g),
      .trim_ovr(trim_ovr),
      .trim_in (trim_in),
      .trim    (trim_core),
      .sh      (sh_core),
      .det_en  (det_en_core),
      .det_en_b(det_en_b_core),
      .cmp_clk (cmp_clk_core),
      .done    (done_core),
      .sat     (sat_core)
  );

  // sh: ~1 pF of leg PMOS gates each, held low-ohmic against RF on X
  sg13g2_buf_16 sh_drive2 (.A(sh_core[2]), .X(sh[2]));
  sg13g2_buf_16 sh_drive1 (.A(sh_core[1]), .X(sh[1]));
  sg13g2_buf_16 sh_drive0 (.A(sh_core[0]), .X(sh[0]));

  // cmp_clk: strongarm clock, ~50 fF
  sg13g2_buf_4 cmp_clk_drive (.A(cmp_clk_core), .X(cmp_clk));

  // trim, det_en: a few switch gates each
  sg13g2_buf_2 trim_drive3 (.A(trim_core[3]), .X(trim[3]));
  sg13g2_buf_2 trim_drive2 (.A(trim_core[2]), .X(trim[2]));
  sg13g2_buf_2 trim_drive1 (.A(trim_core[1]), .X(trim[1]));
  sg13g2_buf_2 trim_drive0 (.A(trim_core[0]), .X(trim[0]));
  sg13g2_buf_2 det_en_drive (.A(det_en_core), .X(det_en));
  sg13g2_buf_2 det_en_b_drive (.A(det_en_b_core), .X(det_en_b));

  // status pins
  sg13g2_buf_1 done_drive (.A(done_core), .X(done));
  sg13g2_buf_1 sat_drive (.A(sat_core), .X(sat));

endmodule
