// Flags a lost reference when fb runs four periods without a ref edge.
`timescale 1ns/1ps

module ref_watchdog (
  input  logic ref_clk,
  input  logic rst_n,            // synchronised to ref_clk
  input  logic fb,
  input  logic arm,              // loop closed and fb running
  output logic lost              // fb domain, held until arm falls
);

  logic [1:0] ref_gray;          // counts ref falls, one bit changing at a time
  logic       armed;             // arm retimed on the ref fall
  logic [1:0] gray_meta;
  logic [1:0] gray_sync;
  logic [1:0] gray_last;
  logic [2:0] quiet;             // fb periods without a ref edge

  // REF SIDE
  // The count and the arm line change on the ref fall, half a period away from
  // the fb rise that samples them once the loop is near lock. A two-bit count
  // is used because a toggle looks still when two ref edges fall between fb
  // rises, as they do with the VCO slow in ACQUIRE.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ref_gray <= 2'b00;
      armed    <= 1'b0;
    end else begin
      ref_gray <= {ref_gray[0], !ref_gray[1]};
      armed    <= arm;
    end

  // FB SIDE
  // armed clears the flag asynchronously, because ref may not be running to
  // clock anything else.
  always_ff @(posedge fb or negedge armed)
    if (!armed) begin
      gray_meta <= 2'b00;
      gray_sync <= 2'b00;
      gray_last <= 2'b00;
      quiet     <= 3'd0;
      lost      <= 1'b0;
    end else begin
      gray_meta <= ref_gray;
      gray_sync <= gray_meta;
      gray_last <= gray_sync;
      if (gray_sync != gray_last)
        quiet <= 3'd0;
      else if (quiet != 3'd4)
        quiet <= quiet + 3'd1;
      if (quiet == 3'd3 && gray_sync == gray_last)
        lost <= 1'b1;
    end

endmodule
