`timescale 1ns / 1fs

// Counts unknown sequencer and modulator outputs from power-up and after resets.
module sequencer_reset_tb;

  localparam realtime PERIOD = 195.3125;
  localparam int      MAX_CYCLES = 4000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] rate = 2'b10;
  real        vin = 0.25;
  logic       y, chop, int_reset;
  real        x1, x2;

  kerchop_model dut (.*);

  initial forever #(PERIOD / 2) clk = ~clk;

  // SAMPLING
  // Every sixteenth of a cycle, half a step off the clk edges. chop and
  // int_reset are watched from the first rising edge on, and through every
  // later reset because they reset asynchronously. y is watched from the
  // first rising edge after each fall of rst_n.
  int samples = 0;
  int unknown_outputs = 0;
  bit watch_sequencer = 1'b0;
  bit watch_y = 1'b0;

  initial begin
    #(PERIOD / 32);
    forever begin
      if (watch_sequencer) begin
        samples += 2;
        if ($isunknown(chop)) unknown_outputs++;
        if ($isunknown(int_reset)) unknown_outputs++;
      end
      if (watch_y) begin
        samples++;
        if ($isunknown(y)) unknown_outputs++;
      end
      #(PERIOD / 16);
    end
  end

  always @(negedge rst_n) begin
    watch_y = 1'b0;
    @(posedge clk) watch_y = 1'b1;
  end

  initial begin
    #(MAX_CYCLES * PERIOD);
    $display("sequencer_reset_tb: no end after %0d cycles", MAX_CYCLES);
    $fatal(1);
  end

  task automatic reset_mid_run(realtime fall, int low_cycles, realtime rise, logic [1:0] code);
    @(posedge clk);
    #(fall / 2) rate = code;
    #(fall / 2) rst_n = 1'b0;
    #(low_cycles * PERIOD + rise - fall) rst_n = 1'b1;
    repeat (300) @(posedge clk);
  endtask

  initial begin
    // POWER-UP
    // rst_n is low from time 0, so the simulator sees no falling edge of it,
    // and the RTL registers stay unknown until the first rising clk edge.
    @(posedge clk);
    watch_sequencer = 1'b1;
    watch_y = 1'b1;
    repeat (32) @(posedge clk);
    #(0.6 * PERIOD) rst_n = 1'b1;
    repeat (300) @(posedge clk);

    // RESETS MID-RUN
    reset_mid_run(0.37 * PERIOD, 3, 0.8 * PERIOD, 2'b11);
    reset_mid_run(0.9 * PERIOD, 0, 0.95 * PERIOD, 2'b00);
    reset_mid_run(0.1 * PERIOD, 1, 0.3 * PERIOD, 2'b01);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
