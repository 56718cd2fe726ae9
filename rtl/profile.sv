// Triangle spreading profile with hold and a mode hand-over at m = 0.
`timescale 1ns/1ps

module profile (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       update,
  input  logic       run,            // codes move, else m waits at 0 or M_HOLD
  input  logic       spread_en,
  input  logic       m_hold,
  input  logic [3:0] m_hold_value,
  input  logic [3:0] m_ceiling,      // the hold goes no higher
  input  logic       mode_request,   // 0 PI, 1 fallback
  output logic [3:0] m,
  output logic       mode            // active mode
);

  logic [5:0] dwell;                 // updates spent at the present m
  logic       rising;
  logic       change_pending;
  logic       holding;
  logic       stopping;
  logic       step_due;
  logic [3:0] hold_level;

  assign change_pending = mode_request != mode;
  assign holding        = spread_en && m_hold && !change_pending;
  assign stopping       = !spread_en || change_pending;
  assign step_due       = dwell == 6'd63;
  assign hold_level     = m_hold_value < m_ceiling ? m_hold_value : m_ceiling;

  // A stop or a mode change ramps m down at the normal rate even from a hold,
  // so the loop never sees the whole spread removed in one frequency step.
  // A hold moves m to its level at the same rate. The dwell waits at 0 only
  // while m sits at M_HOLD, so two steps are never closer than 64 updates, and
  // m follows a rising ceiling without falling a further dwell behind it.
  // Only with the codes still does m take the level at once.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      m      <= 4'd0;
      dwell  <= 6'd0;
      rising <= 1'b1;
      mode   <= 1'b0;
    end else if (update) begin
      if (holding && !run) begin
        m      <= hold_level;
        dwell  <= 6'd0;
        rising <= 1'b1;
      end else if (holding) begin
        rising <= 1'b1;
        dwell  <= m == m_hold_value ? 6'd0 : dwell + 6'd1;
        if (step_due && m != hold_level)
          m <= m < hold_level ? m + 4'd1 : m - 4'd1;
      end else if (!run) begin
        m      <= 4'd0;
        dwell  <= 6'd0;
        rising <= 1'b1;
        mode   <= mode_request;
      end else if (stopping) begin
        if (m == 4'd0) begin
          mode   <= mode_request;
          dwell  <= 6'd0;
          rising <= 1'b1;
        end else begin
          dwell <= dwell + 6'd1;
          if (step_due)
            m <= m - 4'd1;
        end
      end else begin
        dwell <= dwell + 6'd1;
        if (step_due) begin
          if (m == 4'd15 || (!rising && m != 4'd0)) begin
            m      <= m - 4'd1;
            rising <= m == 4'd1;
          end else begin
            m      <= m + 4'd1;
            rising <= m != 4'd14;
          end
        end
      end
    end

endmodule
