// Tri-state phase detector whose reset pulse has the measured width.
`timescale 1s/1fs

module pfd_model (
  input  logic ref_clk,
  input  logic fb,
  input  logic rst,
  output logic up,
  output logic dn
);

  model_parameters parameters ();

  real  reset_s;
  logic both;
  logic clear;

  initial begin
    reset_s = parameters.value("pfd_reset_s");
    if (!(reset_s > 0.0 && reset_s < 2e-9))
      $fatal(1, "pfd_model: pfd_reset_s = %g s is out of range", reset_s);
    up    = 1'b0;
    dn    = 1'b0;
    clear = 1'b0;
  end

  // FLOPS
  always @(posedge ref_clk or posedge clear or posedge rst)
    if (clear || rst) up <= 1'b0;
    else              up <= 1'b1;

  always @(posedge fb or posedge clear or posedge rst)
    if (clear || rst) dn <= 1'b0;
    else              dn <= 1'b1;

  // RESET PATH
  assign both = up && dn;

  // A reset by rst during the pulse must not leave a late clear behind, so the
  // clear is raised only if both flops are still set when the pulse ends.
  always @(posedge both) begin
    #(reset_s);
    if (both)
      clear = 1'b1;
  end

  always @(negedge both) clear = 1'b0;

endmodule
