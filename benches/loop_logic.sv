// Loop bench wrapper: the spreading path set up for m = 15, and the retimed code count.
`timescale 1ns/1ps

module loop_logic #(
  parameter int MODE = 0            // 0 PI, 1 fallback
) (
  input  logic [3:0]  din,          // {ref_clk, rst_n, run, fb}
  output logic [30:0] dout          // {count[9:0], sel, word_b, word_a}
);

  logic        ref_clk;
  logic        rst_n;
  logic        run;
  logic        fb;
  logic        sel;
  logic [9:0]  word_a;
  logic [9:0]  word_b;
  logic [9:0]  count;               // codes loaded at the PI, unwrapped
  logic [2:0]  setup_count;         // ref cycles since rst_n rose
  logic [3:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic        reg_write;

  assign {ref_clk, rst_n, run, fb} = din;
  assign dout = {count, sel, word_b, word_a};

  // REGISTER SET-UP
  // The writes wait two ref cycles for the logic's reset synchroniser, then
  // load M_HOLD = 15 and CTRL = spread_en | m_hold | mode.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)                   setup_count <= 3'd0;
    else if (setup_count != 3'd7) setup_count <= setup_count + 3'd1;

  always_comb begin
    reg_write = 1'b0;
    reg_addr  = 4'd0;
    reg_wdata = 8'd0;
    case (setup_count)
      3'd2: begin
        reg_write = 1'b1;
        reg_addr  = 4'd1;
        reg_wdata = 8'd15;
      end
      3'd3: begin
        reg_write = 1'b1;
        reg_addr  = 4'd0;
        reg_wdata = {4'b0000, 1'b1, 1'b0, MODE != 0, 1'b1};
      end
      default: ;
    endcase
  end

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  spread_path logic_core (
    .ref_clk       (ref_clk),
    .rst_n         (reset_pipe[1]),
    .run           (run),            // raised between ref edges by the bench
    .m_ceiling     (4'd15),          // m = 15 from the start, as the closed-loop runs need
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_write     (reg_write),
    .reg_rdata     (),
    .lock          (1'b0),
    .cal_fail      (1'b0),
    .state         (4'd0),
    .standby       (),
    .band_override (),
    .band          (),
    .preset        (),
    .icp_trim      (),
    .update        (),
    .word_a        (word_a),
    .word_b        (word_b),
    .sel           (sel)
  );

  // RETIMED CODE COUNT
  // The retime flops catch word A while sel is high and word B while it is low
  // on each fb fall, and apply it to the PI on the next fb rise. The
  // phase-domain stand-in sums the applied count, which gains 32 for every
  // turn of the interpolator, as the feedback divider does. It is ten bits
  // wide because d_cosim hangs with more than 32 outputs, and it does not wrap
  // within 4 us at m = 15.
  logic [9:0] retimed;
  logic [3:0] level;
  logic       odd;
  logic [2:0] offset;
  logic [4:0] code;
  logic [4:0] advance;
  logic [9:0] caught;               // count of the word caught on the last fb fall

  assign retimed = sel ? word_a : word_b;
  assign level   = 4'($countones(retimed[7:0]));
  assign odd     = retimed[9] ^ retimed[8];
  assign offset  = odd ? level[2:0] : 3'(4'd8 - level);
  assign code    = {retimed[8], odd, offset};
  assign advance = code - caught[4:0];

  always_ff @(negedge fb or negedge rst_n)
    if (!rst_n) caught <= 10'd0;
    else        caught <= caught + {5'd0, advance};

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) count <= 10'd0;
    else        count <= caught;

endmodule

// The loop decks pick a mode by naming one of these as the top level.
module loop_logic_pi (
  input  logic [3:0]  din,
  output logic [30:0] dout
);
  loop_logic #(.MODE(0)) mode_pi (.din(din), .dout(dout));
endmodule

module loop_logic_fallback (
  input  logic [3:0]  din,
  output logic [30:0] dout
);
  loop_logic #(.MODE(1)) mode_fallback (.din(din), .dout(dout));
endmodule
