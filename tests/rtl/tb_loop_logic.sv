`timescale 1ns/1ps

module tb_loop_logic;

  `include "checks.svh"

  logic        ref_clk = 1'b0;
  logic        rst_n   = 1'b0;
  logic        run     = 1'b0;
  logic        fb      = 1'b0;
  logic [30:0] dout_pi;
  logic [30:0] dout_fallback;

  loop_logic_pi       pi       (.din({ref_clk, rst_n, run, fb}), .dout(dout_pi));
  loop_logic_fallback fallback (.din({ref_clk, rst_n, run, fb}), .dout(dout_fallback));

  // FEEDBACK
  // fb rises 0.5 ns after each ref edge and falls 5.33 ns after it, as near lock.
  always @(posedge ref_clk) begin
    #0.5  fb = 1'b1;
    #4.83 fb = 1'b0;
  end

  // Reference edges at 2 ns + 8k ns, as in the loop decks
  initial begin
    #2;
    forever begin
      ref_clk = 1'b1;
      #4 ref_clk = 1'b0;
      #4;
    end
  end

  // RETIME MODEL
  // An fb fall follows each ref edge by 5.33 ns, and each retime flop takes
  // word A while sel is high and word B while it is low. The count moves on
  // the fb rise after that fall.
  int  codes_pi [$];
  int  codes_fallback [$];
  int  counts_pi [$];
  int  counts_fallback [$];
  real first_sample_ns = -1.0;

  function automatic int retimed(input logic [30:0] dout);
    return word_to_code(dout[20] ? dout[9:0] : dout[19:10]);
  endfunction

  always @(posedge ref_clk) begin
    #5.33;
    if (rst_n) begin
      if (first_sample_ns < 0.0) first_sample_ns = $realtime;
      codes_pi.push_back(retimed(dout_pi));
      codes_fallback.push_back(retimed(dout_fallback));
    end
  end

  always @(posedge fb) begin
    #0.1;
    if (counts_pi.size() < codes_pi.size()) begin
      counts_pi.push_back(dout_pi[30:21]);
      counts_fallback.push_back(dout_fallback[30:21]);
    end
  end

  function automatic int sample(input bit in_fallback, input int k);
    return in_fallback ? codes_fallback[k] : codes_pi[k];
  endfunction

  // Half steps from the first move on: count of halves, codes advanced, largest half
  task automatic halves(input bit in_fallback, input int count, output int first,
                        output int advance, output int largest, output int bad);
    int half;
    int size;
    first   = -1;
    advance = 0;
    largest = 0;
    bad     = 0;
    if (in_fallback) size = codes_fallback.size();
    else             size = codes_pi.size();
    for (int k = 1; k < size; k++) begin
      if (sample(in_fallback, k) < 0 || sample(in_fallback, k - 1) < 0) begin
        bad++;
      end else begin
        half = (sample(in_fallback, k) - sample(in_fallback, k - 1) + 32) % 32;
        if (first < 0 && half > 0) first = k;
        if (first >= 0 && k < first + count) begin
          advance += half;
          if (half > largest) largest = half;
        end
      end
    end
  endtask

  initial begin
    int first;
    int advance;
    int largest;
    int bad;
    int misaligned;
    int run_sample;
    int held;
    int unwrapped;
    int miscounted;

    #21 rst_n = 1'b1;

    // SET-UP
    repeat (7) @(posedge ref_clk);
    #1;
    check("PI wrapper holds m = 15 by the 7th ref edge after reset",
          pi.mode_pi.logic_core.m == 4'd15 && !pi.mode_pi.logic_core.fallback,
          $sformatf("m = %0d", pi.mode_pi.logic_core.m));
    repeat (2) @(posedge ref_clk);
    #1;
    check("fallback wrapper holds m = 15 in fallback by the 9th ref edge",
          fallback.mode_fallback.logic_core.m == 4'd15 && fallback.mode_fallback.logic_core.fallback,
          $sformatf("m = %0d, fallback %b", fallback.mode_fallback.logic_core.m, fallback.mode_fallback.logic_core.fallback));

    // RUN
    // run rises half a ref period before the loop starts, as in the loop decks.
    repeat (11) @(posedge ref_clk);
    #4 run = 1'b1;
    run_sample = codes_pi.size();
    repeat (1100) @(posedge ref_clk);

    held = 0;
    for (int k = 0; k < run_sample; k++)
      if (codes_pi[k] != 0 || codes_fallback[k] != 0) held++;
    check("codes hold code 0 until run rises", held == 0, $sformatf("%0d samples moved", held));
    halves(1'b0, 2, first, advance, largest, bad);
    check("PI codes move within two updates of run", first >= run_sample && first <= run_sample + 4,
          $sformatf("first move at sample %0d, run at %0d", first, run_sample));
    halves(1'b1, 2, first, advance, largest, bad);
    check("fallback codes move within 10 updates of run", first >= run_sample && first <= run_sample + 20,
          $sformatf("first move at sample %0d, run at %0d", first, run_sample));

    // COUNT
    // The count gains each retimed half step, so it must equal the codes summed.
    unwrapped = 0;
    miscounted = 0;
    for (int k = 1; k < counts_pi.size(); k++) begin
      unwrapped += (codes_pi[k] - codes_pi[k - 1] + 32) % 32;
      if (counts_pi[k] != unwrapped % 1024) miscounted++;
    end
    check("PI count follows the retimed codes", miscounted == 0 && unwrapped > 1000,
          $sformatf("%0d samples wrong, %0d codes", miscounted, unwrapped));
    unwrapped = 0;
    miscounted = 0;
    for (int k = 1; k < counts_fallback.size(); k++) begin
      unwrapped += (codes_fallback[k] - codes_fallback[k - 1] + 32) % 32;
      if (counts_fallback[k] != unwrapped % 1024) miscounted++;
    end
    check("fallback count follows the retimed codes", miscounted == 0 && unwrapped > 1000,
          $sformatf("%0d samples wrong, %0d codes", miscounted, unwrapped));

    // PI MODE
    // 64 updates are 128 halves and must advance exactly 240 codes.
    halves(1'b0, 128, first, advance, largest, bad);
    $display("  PI: first move %0.2f ns, %0d codes in 64 updates, largest half %0d",
             first_sample_ns + 8.0 * first, advance, largest);
    check("PI retimed words are valid", bad == 0, $sformatf("%0d bad", bad));
    check("PI mean step 3.75 codes per update", advance == 240, $sformatf("%0d codes", advance));
    check("PI halves at most 2 codes", largest <= 2, $sformatf("largest %0d", largest));

    // FALLBACK MODE
    // 512 updates are 1024 halves and must advance 120 whole VCO cycles.
    halves(1'b1, 1024, first, advance, largest, bad);
    misaligned = 0;
    foreach (codes_fallback[k])
      if (codes_fallback[k] % 8 != 0) misaligned++;
    $display("  fallback: first move %0.2f ns, %0d codes in 512 updates",
             first_sample_ns + 8.0 * first, advance);
    check("fallback retimed words are valid", bad == 0, $sformatf("%0d bad", bad));
    check("fallback mean step 3.75 codes per update", advance == 1920, $sformatf("%0d codes", advance));
    check("fallback halves are 8 codes", largest == 8, $sformatf("largest %0d", largest));
    check("fallback codes stay on quadrature phases", misaligned == 0,
          $sformatf("%0d samples", misaligned));

    summary();
    $finish;
  end

endmodule
