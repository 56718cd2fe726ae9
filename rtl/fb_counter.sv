// Feedback edge counters, clocked by fb and cleared while the divider is held.
`timescale 1ns/1ps

module fb_counter (
  input  logic       fb,
  input  logic       rst_div,      // divider held, counters cleared
  output logic       race_done,    // the 129th fb edge since release has come
  output logic       fb_seen,      // an fb edge has come since release
  output logic [3:0] count_gray    // fb edges since release, Gray coded
);

  logic [7:0] race_count;
  logic [3:0] count;
  logic [3:0] count_next;

  assign count_next = count + 4'd1;

  // The ref domain reads race_done on a single flop and count_gray one bit
  // change at a time, so both change only on fb rising edges.
  always_ff @(posedge fb or posedge rst_div)
    if (rst_div) begin
      race_count <= 8'd0;
      race_done  <= 1'b0;
      fb_seen    <= 1'b0;
      count      <= 4'd0;
      count_gray <= 4'd0;
    end else begin
      if (!race_done)
        race_count <= race_count + 8'd1;
      if (race_count == 8'd128)
        race_done <= 1'b1;
      fb_seen    <= 1'b1;
      count      <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end

endmodule
