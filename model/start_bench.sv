// Cold start and standby-wake cases of the model top level, recorded as edge and event times.
`timescale 1s/1fs

module start_bench;

  localparam real T_REF     = 8e-9;
  localparam real T_RESET   = 20e-9;
  localparam real STANDBY_S = 1e-3;
  localparam real AFTER_LOCK_S = 3e-6;
  localparam real WAKE_WINDOW_S = 8e-6;
  localparam real COLD_LIMIT_S  = 40e-6;

  // Plusargs: +params=FOLDER +case=cold|relock +record=FILE, optional +vco_table=FILE
  string case_name, record_name;
  int    record;

  logic       ref_clk, rst_n, reg_write, lock, cal_fail;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic [2:0] restart_phase;
  real        pause_until;

  orange_sweep_model dut (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_write     (reg_write),
    .reg_rdata     (reg_rdata),
    .lock          (lock),
    .cal_fail      (cal_fail),
    .force_rail    (2'b00),
    .restart_phase (restart_phase)
  );

  // REFERENCE
  // A pause keeps whole periods, so the reference phase is the same after it.
  initial begin
    ref_clk     = 1'b0;
    pause_until = 0.0;
    #(2e-9);
    forever begin
      if ($realtime < pause_until) #(pause_until - $realtime);
      ref_clk = 1'b1;
      #(T_REF / 2.0) ref_clk = 1'b0;
      #(T_REF / 2.0);
    end
  end

  // The logic takes the port on the aligned reference, up to 1.5 ns after ref_clk, so the
  // port changes half a period after ref_clk.
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(posedge ref_clk) #(T_REF / 2.0);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(posedge ref_clk) #(T_REF / 2.0);
    reg_write = 1'b0;
  endtask

  task automatic wait_for_lock(input real limit_s);
    real t_limit;
    t_limit = $realtime + limit_s;
    while (!lock && !cal_fail && $realtime < t_limit) @(posedge ref_clk);
  endtask

  // CASES
  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "start_bench: +case is missing");
    if (!$value$plusargs("record=%s", record_name)) $fatal(1, "start_bench: +record is missing");
    if (case_name != "cold" && case_name != "relock") $fatal(1, "start_bench: case %s", case_name);
    record = $fopen(record_name, "w");
    if (record == 0) $fatal(1, "start_bench: cannot write %s", record_name);

    rst_n         = 1'b0;
    reg_write     = 1'b0;
    reg_addr      = 4'd0;
    reg_wdata     = 8'd0;
    restart_phase = 3'd0;

    // cold start, spreading off
    #(T_RESET) rst_n = 1'b1;
    $fdisplay(record, "reset %.15e", $realtime);
    wait_for_lock(COLD_LIMIT_S);
    if (lock) #(AFTER_LOCK_S);

    if (case_name == "relock" && lock) begin
      for (int phase = 0; phase < 8; phase++) begin
        real t_off, periods;
        restart_phase = phase[2:0];
        write_register(4'd0, 8'b0000_0100);
        wait (!dut.en || cal_fail);
        if (cal_fail) break;
        t_off = $realtime;
        $fdisplay(record, "standby %.15e", t_off);

        // The standby is stepped whole: with the VCO and the dividers off and the ref
        // clock paused, the filter's exact solution carries C1 and C2 across it, leakage
        // and the preset switch included, and the logic in STANDBY only waits.
        repeat (4) @(posedge ref_clk);
        periods     = $floor((t_off + STANDBY_S - $realtime) / T_REF);
        pause_until = $realtime + periods * T_REF + T_REF / 2.0;
        repeat (4) @(posedge ref_clk);
        write_register(4'd0, 8'b0000_0000);
        $fdisplay(record, "wake %.15e %0d", $realtime - T_REF / 2.0, phase);
        #(WAKE_WINDOW_S);
        $fdisplay(record, "window %.15e", $realtime);
        wait_for_lock(10e-6);
        if (!lock) break;
        #(1e-6);
      end
    end

    $fdisplay(record, "end %.15e", $realtime);
    $fclose(record);
    $finish;
  end

  // RECORD
  always @(posedge dut.ref_match) $fdisplay(record, "ref %.15e", $realtime);
  always @(posedge dut.analog.fb) $fdisplay(record, "fb %.15e", $realtime);
  always @(lock) $fdisplay(record, "lock %.15e %0d", $realtime, lock);
  always @(posedge cal_fail) $fdisplay(record, "cal_fail %.15e", $realtime);
  always @(negedge dut.rst_div) $fdisplay(record, "release %.15e", $realtime);
  always @(dut.band) $fdisplay(record, "band %.15e %0d", $realtime, dut.band);
  always @(dut.preset) $fdisplay(record, "preset %.15e %0d", $realtime, dut.preset);

endmodule
