// Chopper sequencer for the first integrator of the kerchop modulator.
module chopper_seq (
  input  logic       clk,        // master clock, rising edge starts phi1
  input  logic       rst_n,      // asynchronous reset, active low
  input  logic [1:0] rate,       // 00 fs/2, 01 fs/4, 10 fs/8, 11 fs/16
  output logic       chop,       // 0 straight, 1 crossed
  output logic       int_reset   // clears both integrators
);

  // RESET HOLD
  // int_reset is set while rst_n is low and cleared on the eighth clk edge
  // after rst_n rises, once the common-mode loops of both OTAs have settled.
  // It drives analog switches, so it must stay a register output.
  logic [2:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                          int_reset <= 1'b1;
    else if (int_reset && count == 3'd7) int_reset <= 1'b0;
  end

  // CHOPPER
  // The half period is 2^rate cycles. rate is sampled only at a chopper
  // boundary, so a half period is never cut short. count also times the
  // reset. It runs through the reset cycles and wraps to 0 on the edge that
  // clears int_reset, where the first half period starts.
  logic [1:0] active_rate;
  logic [2:0] last_count;

  always_comb begin
    unique case (active_rate)
      2'b00:   last_count = 3'd0;
      2'b01:   last_count = 3'd1;
      2'b10:   last_count = 3'd3;
      default: last_count = 3'd7;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      chop        <= 1'b0;
      count       <= 3'd0;
      active_rate <= 2'b00;
    end else if (int_reset) begin
      chop        <= 1'b0;
      count       <= count + 3'd1;
      active_rate <= rate;
    end else if (count == last_count) begin
      chop        <= ~chop;
      count       <= 3'd0;
      active_rate <= rate;
    end else begin
      count       <= count + 3'd1;
    end
  end

endmodule
