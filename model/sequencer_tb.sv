`timescale 1ns / 1fs

// Self-checking bench of the chopper sequencer inside the modulator model.
module sequencer_tb;

  localparam realtime PERIOD = 195.3125;
  localparam realtime SETTLE = 5.0;        // the cell models switch 1 ns after an edge
  localparam int      MAX_CYCLES = 60000;
  localparam int      CONVERT_CYCLES = 512;
  localparam int      RESET_CYCLES = 8;     // int_reset falls on this edge after rst_n rises
  localparam real     VIN = 0.25;
  localparam real     MEAN_TOLERANCE = 0.02;
  localparam real     ESTIMATE_TOLERANCE = 0.01;
  localparam int      RANDOM_CHANGES = 400;
  localparam int      REPORT_LIMIT = 30;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] rate = 2'b00;
  real        vin = VIN;
  logic       y, chop, int_reset;
  real        x1, x2;

  kerchop_model dut (.*);

  initial forever #(PERIOD / 2) clk = ~clk;

  // RESULTS
  int failures = 0;
  int checks = 0;
  int cycle = 0;                           // rising clk edges so far

  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= REPORT_LIMIT) $display("FAIL at %0.3f ns, cycle %0d: %s", $realtime, cycle, what);
    end
  endfunction

  // REFERENCE MODEL
  // int_reset is high while rst_n is low and falls on the eighth rising edge
  // after rst_n rises. That edge starts a straight half period. Every half
  // period lasts 2^rate cycles, with rate as the pins show it at the edge
  // that starts the half period.
  int      edges_released = 0;
  bit      expect_reset = 1'b1;
  bit      expect_chop = 1'b0;
  int      half_length = 1;
  int      half_elapsed = 0;
  int      rate_at_edge [0:MAX_CYCLES];
  realtime last_edge = -1.0e9;
  realtime last_reset_fall = 0.0;
  event    boundary;

  always @(negedge rst_n) begin
    last_reset_fall = $realtime;
    edges_released = 0;
    expect_reset = 1'b1;
    expect_chop = 1'b0;
  end

  always @(posedge clk) begin
    cycle++;
    last_edge = $realtime;
    if (cycle <= MAX_CYCLES) rate_at_edge[cycle] = rate;
    if (rst_n) begin
      edges_released++;
      if (edges_released == RESET_CYCLES) begin
        expect_reset = 1'b0;
        half_length = 1 << rate;
        half_elapsed = 0;
        -> boundary;
      end else if (edges_released > RESET_CYCLES) begin
        half_elapsed++;
        if (half_elapsed == half_length) begin
          expect_chop = !expect_chop;
          half_length = 1 << rate;
          half_elapsed = 0;
          -> boundary;
        end
      end
    end
  end

  // SAMPLING AGAINST THE REFERENCE
  // Six points a cycle: just after the rising edge, mid phi1, either side of
  // the falling edge, mid phi2 and just before the next rising edge.
  realtime sample_points [0:5];

  initial begin
    sample_points = '{SETTLE, PERIOD / 4, PERIOD / 2 - 1.0, PERIOD / 2 + 1.0, 3 * PERIOD / 4, PERIOD - 1.0};
    forever begin
      @(posedge clk);
      for (int point = 0; point < 6; point++) begin
        #(sample_points[point] - (point == 0 ? 0.0 : sample_points[point - 1]));
        if ($realtime - last_reset_fall >= SETTLE) begin
          check(chop === expect_chop, $sformatf("chop is %b, the reference %b", chop, expect_chop));
          check(int_reset === expect_reset, $sformatf("int_reset is %b, the reference %b", int_reset, expect_reset));
        end
      end
    end
  end

  // TRANSITIONS
  // Outputs may move only just after a rising clk edge, or after rst_n falls.
  // Each half period is measured between the edges that start it and end it.
  int boundary_cycle = -1;

  always @(negedge rst_n) boundary_cycle = -1;

  always @(chop) begin
    bit at_clock;
    bit by_reset;
    at_clock = $realtime - last_edge <= SETTLE;
    by_reset = !rst_n && $realtime - last_reset_fall <= SETTLE && chop === 1'b0;
    check(at_clock || by_reset, $sformatf("chop changed to %b away from a rising clk edge", chop));
    if (at_clock && rst_n && int_reset === 1'b0) begin
      if (boundary_cycle >= 0)
        check(cycle - boundary_cycle == 1 << rate_at_edge[boundary_cycle],
              $sformatf("half period of %0d cycles at rate %b", cycle - boundary_cycle, rate_at_edge[boundary_cycle]));
      boundary_cycle = cycle;
    end
  end

  always @(int_reset) begin
    if (int_reset === 1'b1) begin
      check(!rst_n && ($realtime - last_reset_fall <= SETTLE || $realtime - last_edge <= SETTLE),
            "int_reset rose without rst_n falling");
    end else if (int_reset === 1'b0) begin
      check($realtime - last_edge <= SETTLE && edges_released == RESET_CYCLES,
            $sformatf("int_reset fell %0.3f ns after an edge, %0d edges after rst_n rose", $realtime - last_edge, edges_released));
      boundary_cycle = cycle;
    end else begin
      check(1'b0, "int_reset went unknown");
    end
  end

  // CONVERSION AFTER RESET
  // From the first cycle with int_reset low, y and x1 are read mid phi1 for
  // CONVERT_CYCLES cycles, and x1 once more at the end.
  real a1, vref;
  bit  window_open = 1'b0;
  int  window_cycle;
  int  bit_sum;
  int  unknown_bits;
  real x1_first;
  int  conversions = 0;

  initial begin
    if (!$value$plusargs("a1p=%f", a1)) $fatal(1, "missing +a1p");
    if (!$value$plusargs("vref=%f", vref)) $fatal(1, "missing +vref");
  end

  always @(posedge clk) begin
    #(PERIOD / 4);
    if (!rst_n || int_reset !== 1'b0) begin
      window_open = 1'b1;
      window_cycle = 0;
      bit_sum = 0;
      unknown_bits = 0;
    end else if (window_open) begin
      if (window_cycle == 0) x1_first = x1;
      if (window_cycle < CONVERT_CYCLES) begin
        if (y === 1'b1) bit_sum++;
        else if (y === 1'b0) bit_sum--;
        else unknown_bits++;
        window_cycle++;
      end else begin
        real mean, estimate;
        mean = vref * bit_sum / CONVERT_CYCLES;
        estimate = (vref * bit_sum + (x1 - x1_first) / a1) / CONVERT_CYCLES;
        check(unknown_bits == 0, $sformatf("%0d unknown bits after reset", unknown_bits));
        check(mean > VIN - MEAN_TOLERANCE && mean < VIN + MEAN_TOLERANCE, $sformatf("bit mean %0.4f after reset", mean));
        check(estimate > VIN - ESTIMATE_TOLERANCE && estimate < VIN + ESTIMATE_TOLERANCE,
              $sformatf("charge-balance estimate %0.5f after reset", estimate));
        window_open = 1'b0;
        conversions++;
      end
    end
  end

  // STIMULUS
  // Every change is placed a nonzero time after a rising edge, so that the
  // design and the reference always see the pins on the same side of it.
  function automatic realtime random_phase();
    return 0.3 + (PERIOD - 0.6) * $urandom_range(0, 1000000) / 1.0e6;
  endfunction

  // A pin moved on a rising edge would race the design, so the bench counts
  // it as a failure of its own.
  always @(rate or rst_n) begin
    realtime phase;
    phase = $realtime - PERIOD / 2 - PERIOD * $floor(($realtime - PERIOD / 2) / PERIOD);
    check(phase > 0.1 && phase < PERIOD - 0.1, "the bench moved rate or rst_n on a rising clk edge");
  end

  task automatic pulse_reset(realtime fall, int low_cycles, realtime rise);
    @(posedge clk);
    #(fall) rst_n = 1'b0;
    #(low_cycles * PERIOD + rise - fall) rst_n = 1'b1;
  endtask

  task automatic expect_conversion();
    int finished;
    finished = conversions;
    for (int count = 0; count < CONVERT_CYCLES + RESET_CYCLES + 8 && conversions == finished; count++) @(posedge clk);
    check(conversions == finished + 1, "no conversion finished after reset");
  endtask

  task automatic wait_boundaries(int count);
    repeat (count) @(boundary);
  endtask

  // Four whole chopper periods counted between edges of chop alone.
  task automatic measure_period(logic [1:0] code);
    int toggles [0:8];
    int found;
    logic last;
    @(posedge clk);
    #(PERIOD / 3) rate = code;
    wait_boundaries(2);
    #(SETTLE) last = chop;
    found = 0;
    for (int count = 0; count < 10 * (1 << code) + 4 && found < 9; count++) begin
      @(posedge clk);
      #(SETTLE);
      if (chop !== last) begin
        toggles[found] = cycle;
        found++;
        last = chop;
      end
    end
    check(found == 9, $sformatf("rate %b: %0d chop edges in %0d cycles", code, found, 10 * (1 << code) + 4));
    for (int index = 0; index + 2 < found; index += 2)
      check(toggles[index + 2] - toggles[index] == 2 << code,
            $sformatf("rate %b: chopper period of %0d cycles", code, toggles[index + 2] - toggles[index]));
  endtask

  // The pins settle on old_code, then change to new_code at_cycle cycles and
  // phase ns after the boundary where old_code took effect.
  task automatic rate_trial(logic [1:0] old_code, logic [1:0] new_code, int at_cycle, realtime phase);
    #(PERIOD / 3) rate = old_code;
    wait_boundaries(1);
    #(at_cycle * PERIOD + phase) rate = new_code;
    wait_boundaries(2);
  endtask

  // One bit just before a boundary and the other just after it, so the
  // boundary takes a code that neither the old nor the new pins show.
  task automatic split_trial(logic [1:0] old_code, logic [1:0] new_code);
    #(PERIOD / 3) rate = old_code;
    wait_boundaries(1);
    #(((1 << old_code) - 1) * PERIOD + PERIOD - 0.5) rate[1] = new_code[1];
    #(1.0) rate[0] = new_code[0];
    wait_boundaries(2);
  endtask

  initial begin
    #(MAX_CYCLES * PERIOD);
    $display("sequencer_tb: no end after %0d cycles", MAX_CYCLES);
    $fatal(1);
  end

  initial begin
    realtime release_phases [0:5];
    realtime fall_phases [0:5];
    int      low_cycles [0:5];
    int      quarter;
    int      pin;

    // POWER-UP
    repeat (32) @(posedge clk);
    #(0.6 * PERIOD) rst_n = 1'b1;
    expect_conversion();

    // EVERY RATE
    for (int code = 0; code < 4; code++) measure_period(code[1:0]);
    for (int code = 3; code >= 0; code--) measure_period(code[1:0]);

    // RATE CHANGES AT CHOSEN POINTS
    // Right after a boundary, a quarter and three quarters through the half
    // period, and right before the next boundary, at several phases of clk.
    for (int old_code = 0; old_code < 4; old_code++) begin
      for (int new_code = 0; new_code < 4; new_code++) begin
        quarter = (1 << old_code) / 4;
        rate_trial(old_code, new_code, 0, 0.5);
        rate_trial(old_code, new_code, 0, PERIOD / 2 + 1.0);
        rate_trial(old_code, new_code, quarter, PERIOD / 4);
        rate_trial(old_code, new_code, (3 << old_code) / 4, 3 * PERIOD / 4);
        rate_trial(old_code, new_code, (1 << old_code) - 1, PERIOD / 2 - 1.0);
        rate_trial(old_code, new_code, (1 << old_code) - 1, PERIOD - 0.5);
        split_trial(old_code, new_code);
      end
    end

    // RATE CHANGES AT RANDOM
    // Whole codes or single bits, at any phase, sometimes several within one
    // half period.
    repeat (RANDOM_CHANGES) begin
      @(posedge clk);
      #($urandom_range(0, 24) * PERIOD + random_phase());
      if ($urandom_range(0, 2) == 0) begin
        pin = $urandom_range(0, 1);
        rate[pin] = ~rate[pin];
      end
      else rate = $urandom_range(0, 3);
    end
    wait_boundaries(2);

    // RESETS MID-RUN
    // Released right after a rising edge, in phi1, either side of the falling
    // edge, in phi2 and right before a rising edge.
    release_phases = '{1.0, PERIOD / 4, PERIOD / 2 - 1.0, PERIOD / 2 + 1.0, 0.7 * PERIOD, PERIOD - 1.0};
    fall_phases = '{0.4 * PERIOD, 0.8 * PERIOD, 2.0, PERIOD - 2.0, 0.55 * PERIOD, 0.1 * PERIOD};
    low_cycles = '{1, 3, 2, 1, 0, 5};
    foreach (release_phases[index]) begin
      #(PERIOD / 3) rate = index % 4;
      repeat ($urandom_range(3, 40)) @(posedge clk);
      pulse_reset(fall_phases[index], low_cycles[index], release_phases[index]);
      expect_conversion();
    end

    // rst_n falls again before int_reset has fallen, and the pins change
    // while rst_n is low, during the reset cycles after it rises and just
    // after the edge where int_reset falls.
    pulse_reset(0.3 * PERIOD, 2, 0.9 * PERIOD);
    @(posedge clk);
    #(0.5 * PERIOD) rst_n = 1'b0;
    #(0.2 * PERIOD) rate = 2'b11;
    #(PERIOD) rst_n = 1'b1;
    #(0.4 * PERIOD) rate = 2'b01;
    #((RESET_CYCLES - 1) * PERIOD) rate = 2'b10;
    expect_conversion();
    wait_boundaries(3);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
