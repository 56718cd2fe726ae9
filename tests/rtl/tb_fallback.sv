`timescale 1ns/1ps

module tb_fallback;

  `include "checks.svh"

  logic       ref_clk = 1'b0;
  logic       rst_n   = 1'b0;

  always #4 ref_clk = ~ref_clk;

  // MODULATOR ALONE
  logic       enable = 1'b0;
  logic [3:0] m      = 4'd0;
  logic [4:0] step;

  fallback_modulator modulator (.ref_clk(ref_clk), .rst_n(rst_n), .enable(enable), .m(m), .step(step));

  // SPREADING PATH, CODES RUNNING
  logic [3:0] reg_addr  = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;
  logic [9:0] word_a;
  logic [9:0] word_b;
  logic       sel;

  spread_path dut (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .run           (1'b1),
    .m_ceiling     (4'd15),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_write     (reg_write),
    .reg_rdata     (reg_rdata),
    .lock          (1'b1),
    .cal_fail      (1'b0),
    .state         (4'd7),
    .standby       (),
    .band_override (),
    .band          (),
    .preset        (),
    .icp_trim      (),
    .update        (),
    .m_zero        (),
    .word_a        (word_a),
    .word_b        (word_b),
    .sel           (sel)
  );

  task automatic write_register(input logic [3:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  // UPDATE MONITOR
  // Every update edge is checked against the previous resting code, taken
  // from the word B of the update before. The active mode changes on an
  // update edge, so the mode in effect is the one seen after the previous one.
  int   previous_code = 0;
  int   code_a;
  int   code_b;
  int   half_a;
  int   half_b;
  int   updates = 0;
  int   whole_steps = 0;       // 16-code steps seen
  int   bad_words = 0;
  int   misaligned = 0;        // aligned fallback updates off a multiple of 8
  int   bad_halves = 0;
  int   alignment_updates = 0;
  int   alignment_errors = 0;
  bit   counting = 1'b0;
  bit   aligned_once = 1'b0;
  int   entry_code = -1;       // code when fallback became active
  logic in_fallback = 1'b0;

  always @(posedge sel) begin
    #1;
    code_a = word_to_code(word_a);
    code_b = word_to_code(word_b);
    if (code_a < 0 || code_b < 0) bad_words++;
    half_a = (code_a - previous_code + 32) % 32;
    half_b = (code_b - code_a + 32) % 32;
    if (in_fallback) begin
      if (entry_code < 0) entry_code = previous_code;
      if (!aligned_once && previous_code % 8 != 0) begin
        alignment_updates++;
        if (half_a != (half_a + half_b + 1) / 2 ||
            half_a + half_b != ((previous_code % 8 <= 4) ? 4 : 8 - previous_code % 8))
          alignment_errors++;
      end else begin
        aligned_once = 1'b1;
        if (code_a % 8 != 0 || code_b % 8 != 0) misaligned++;
        if (!((half_a == 0 && half_b == 0) || (half_a == 8 && half_b == 8))) bad_halves++;
        if (counting && half_a == 8) whole_steps++;
      end
    end
    if (counting) updates++;
    in_fallback   = dut.fallback;
    previous_code = code_b;
  end

  initial begin
    int carries;
    int rate_errors;
    int value_errors;
    string detail;

    #10 rst_n = 1'b1;

    // CARRY RATE
    // The accumulator returns to its start after 128 updates, so 1024
    // updates must give exactly 16 m carries.
    rate_errors  = 0;
    value_errors = 0;
    detail       = "";
    for (int value = 0; value < 16; value++) begin
      @(negedge ref_clk);
      m       = value[3:0];
      enable  = 1'b1;
      carries = 0;
      repeat (1024) begin
        @(posedge ref_clk);
        if (step == 5'd16) carries++;
        else if (step !== 5'd0) value_errors++;
        #1;
      end
      if (carries != 16 * value) begin
        if (rate_errors == 0)
          detail = $sformatf("m = %0d: %0d carries in 1024 updates", value, carries);
        rate_errors++;
      end
    end
    enable = 1'b0;
    check("carry rate is 2m/128 for m = 0..15", rate_errors == 0, detail);
    check("fallback steps are 0 or 16 codes", value_errors == 0,
          $sformatf("%0d other values", value_errors));

    // ENTRY FROM PI MODE
    // PI mode climbs to m = 5 and runs there before the fallback request, and
    // the hand-over at m = 0 must start from a code that PI mode left off a
    // quadrature phase.
    write_register(4'd1, 8'd5);
    write_register(4'd0, 8'b0000_1001);
    wait (dut.m === 4'd5);
    repeat (100) @(posedge sel);
    write_register(4'd0, 8'b0000_1011);
    wait (dut.fallback === 1'b1);
    repeat (4) @(posedge sel);
    $display("  fallback entered at code %0d, aligned in %0d updates", entry_code, alignment_updates);
    check("fallback entered from a code between quadrature phases", entry_code % 8 != 0,
          $sformatf("entry code %0d", entry_code));
    check("alignment moves at most 4 codes an update", alignment_updates > 0 && alignment_errors == 0,
          $sformatf("%0d updates, %0d errors", alignment_updates, alignment_errors));

    // HELD AT m = 15
    write_register(4'd1, 8'd15);
    wait (dut.m === 4'd15);
    @(posedge sel);
    @(posedge sel);
    #2 counting = 1'b1;
    repeat (1024) @(posedge sel);
    #2 counting = 1'b0;
    check("m = 15 gives 240 whole steps in 1024 updates", whole_steps == 240,
          $sformatf("%0d whole steps in %0d updates", whole_steps, updates));

    // SPREADING PROFILE
    write_register(4'd0, 8'b0000_0011);
    repeat (2 * 1920) @(posedge sel);

    check("fallback code always a multiple of 8", aligned_once && misaligned == 0,
          $sformatf("%0d misaligned updates", misaligned));
    check("fallback halves are 8 and 8", bad_halves == 0,
          $sformatf("%0d updates with other halves", bad_halves));
    check("every word is in the decode table", bad_words == 0,
          $sformatf("%0d bad words", bad_words));

    summary();
    $finish;
  end

endmodule
