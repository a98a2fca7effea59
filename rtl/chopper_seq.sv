// Chopper sequencer for the first integrator of the kerchop modulator.
module chopper_seq (
  input  logic       clk,        // master clock, rising edge starts phi1
  input  logic       rst_n,      // asynchronous reset, active low
  input  logic [1:0] rate,       // 00 fs/2, 01 fs/4, 10 fs/8, 11 fs/16
  output logic       chop,       // 0 straight, 1 crossed
  output logic       int_reset   // clears both integrators
);

  // RESET HOLD
  // int_reset rises with rst_n low and falls on the second clk edge after
  // rst_n rises, so the first counted cycle starts from cleared integrators.
  logic [1:0] hold;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) hold <= 2'b11;
    else        hold <= {hold[0], 1'b0};
  end

  assign int_reset = hold[1];

  // CHOPPER
  // The half period is 2^rate cycles. rate is sampled only at a chopper
  // boundary, so a half period is never cut short.
  logic [1:0] active_rate;
  logic [2:0] count;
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
      count       <= 3'd0;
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
