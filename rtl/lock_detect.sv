// Compares fb and ref edge counts and the vctrl window for lock and loss of lock.
`timescale 1ns/1ps

module lock_detect #(
  parameter int LOCK_CYCLES = 128
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       enable,       // loop closed, counts compared
  input  logic [3:0] count_gray,   // fb domain
  input  logic       vlow,         // asynchronous, vctrl below 0.5 V
  input  logic       vhigh,        // asynchronous, vctrl above 1.2 V
  output logic       stable,       // counts equal and vctrl inside for LOCK_CYCLES
  output logic       slip,         // the count difference moved last cycle
  output logic       window_ok
);

  logic [3:0] fb_sample;
  logic [3:0] fb_gray;
  logic [3:0] fb_count;
  logic [3:0] ref_count;
  logic [3:0] difference;
  logic [3:0] held_difference;
  logic       moved;
  logic [7:0] streak;
  logic [1:0] vlow_pipe;
  logic [1:0] vhigh_pipe;

  // FB COUNT CROSSING
  // fb rises next to the ref rising edge when locked, so its count is sampled
  // on the falling edge, then retimed once on the rising edge.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) fb_sample <= 4'd0;
    else        fb_sample <= count_gray;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) fb_gray <= 4'd0;
    else        fb_gray <= fb_sample;

  assign fb_count = {fb_gray[3], ^fb_gray[3:2], ^fb_gray[3:1], ^fb_gray[3:0]};

  // WINDOW COMPARATORS
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      vlow_pipe  <= 2'b00;
      vhigh_pipe <= 2'b00;
    end else begin
      vlow_pipe  <= {vlow_pipe[0], vlow};
      vhigh_pipe <= {vhigh_pipe[0], vhigh};
    end

  assign window_ok = !vlow_pipe[1] && !vhigh_pipe[1];

  // COUNT COMPARISON
  // Only the difference of the two counts is judged, so the pipeline delay of
  // the fb count needs no matching ref delay.
  assign difference = fb_count - ref_count;
  assign moved      = difference != held_difference;
  assign stable     = streak == LOCK_CYCLES[7:0];

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ref_count       <= 4'd0;
      held_difference <= 4'd0;
      streak          <= 8'd0;
    end else if (!enable) begin
      ref_count       <= 4'd0;
      held_difference <= difference;
      streak          <= 8'd0;
    end else begin
      ref_count <= ref_count + 4'd1;
      if (moved || !window_ok) begin
        held_difference <= difference;
        streak          <= 8'd0;
      end else if (!stable) begin
        streak <= streak + 8'd1;
      end
    end

  // The count comparison and the sequencer's response do not fit in one ref_clk
  // period at the slow corner, so the sequencer sees a slip one cycle late.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) slip <= 1'b0;
    else        slip <= moved;

endmodule
