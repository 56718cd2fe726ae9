// Logic of the orange-sweep PLL, from the register port to the PI control words.
`timescale 1ns/1ps

module orange_sweep_logic (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic [9:0] word_a,     // {sign_i, sign_q, weight[7:0]}, taken while sel is high
  output logic [9:0] word_b,     // taken while sel is low
  output logic       sel,
  output logic [4:0] band,
  output logic [2:0] preset,
  output logic [1:0] icp_trim,
  output logic       standby,
  output logic       lock,
  output logic       cal_fail
);

  logic [1:0] reset_pipe;
  logic       rst_sync_n;
  logic       run;
  logic       update;
  logic       band_override;

  // RESET SYNCHRONISER
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign rst_sync_n = reset_pipe[1];

  // START-UP AND LOCK
  // The start-up sequencer and lock detector are not part of this logic yet,
  // so codes move from the first update after reset and lock reads 0.
  assign run      = 1'b1;
  assign lock     = 1'b0;
  assign cal_fail = 1'b0;

  // SPREADING PATH
  spread_path spread_path (
    .ref_clk       (ref_clk),
    .rst_n         (rst_sync_n),
    .run           (run),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_write     (reg_write),
    .reg_rdata     (reg_rdata),
    .lock          (lock),
    .cal_fail      (cal_fail),
    .state         (4'd0),
    .standby       (standby),
    .band_override (band_override),
    .band          (band),
    .preset        (preset),
    .icp_trim      (icp_trim),
    .update        (update),
    .word_a        (word_a),
    .word_b        (word_b),
    .sel           (sel)
  );

endmodule
