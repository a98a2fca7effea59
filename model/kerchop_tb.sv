// Record bench of the kerchop model, which writes y and x1 once per counted cycle.
`timescale 1ns / 1fs

module kerchop_tb;

  localparam real PERIOD = 195.3125;       // ns, fs = 5.12 MHz
  localparam real READ_AHEAD = 1.0;        // ns before phi2, where x1 is read
  localparam real RELEASE = 32.3;          // cycles of rst_n low after the first clk edge
  localparam real PI = 3.14159265358979323846;

  logic       clk = 1'b0;   // no edge from X at time 0
  logic       rst_n;
  logic [1:0] rate;
  real        vin;
  logic       y;
  logic       chop;
  logic       int_reset;
  real        x1;
  real        x2;

  kerchop_model dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .rate      (rate),
    .vin       (vin),
    .y         (y),
    .chop      (chop),
    .int_reset (int_reset),
    .x1        (x1),
    .x2        (x2)
  );

  // CLOCK AND RESET
  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  initial begin
    rst_n = 1'b0;
    #(PERIOD / 2.0 + RELEASE * PERIOD) rst_n = 1'b1;
  end

  // OPTIONS
  int     rate_code;
  int     settle;
  int     count;
  string  out;
  bit     sine;
  real    vin_dc;
  real    amplitude;
  longint bin;
  longint points;

  function automatic real input_at(input longint n);
    longint phase;
    if (!sine) return vin_dc;
    phase = (bin * n) % points;
    if (phase < 0) phase += points;
    return amplitude * $sin(2.0 * PI * $itor(phase) / $itor(points));
  endfunction

  // RECORD
  int     file;
  longint n;

  initial begin
    if (!$value$plusargs("rate=%d", rate_code)) $fatal(1, "kerchop_tb: plusarg +rate=VALUE is missing");
    if (!$value$plusargs("settle=%d", settle))  $fatal(1, "kerchop_tb: plusarg +settle=VALUE is missing");
    if (!$value$plusargs("count=%d", count))    $fatal(1, "kerchop_tb: plusarg +count=VALUE is missing");
    if (!$value$plusargs("out=%s", out))        $fatal(1, "kerchop_tb: plusarg +out=PATH is missing");
    if (rate_code < 0 || rate_code > 3) $fatal(1, "kerchop_tb: rate %0d is not 0 to 3", rate_code);
    if (settle < 0) $fatal(1, "kerchop_tb: settle %0d is negative", settle);
    if (count < 1)  $fatal(1, "kerchop_tb: count %0d is not positive", count);

    sine = $value$plusargs("amplitude=%f", amplitude);
    if (sine) begin
      if ($test$plusargs("vin_dc=")) $fatal(1, "kerchop_tb: give either +vin_dc or +amplitude, not both");
      if (!$value$plusargs("bin=%d", bin))       $fatal(1, "kerchop_tb: plusarg +bin=VALUE is missing");
      if (!$value$plusargs("points=%d", points)) $fatal(1, "kerchop_tb: plusarg +points=VALUE is missing");
      if (points < 1 || bin < 0 || bin >= points) $fatal(1, "kerchop_tb: bin %0d of %0d points", bin, points);
    end else if (!$value$plusargs("vin_dc=%f", vin_dc)) begin
      $fatal(1, "kerchop_tb: plusarg +vin_dc=VALUE or +amplitude=VALUE is missing");
    end
    rate = rate_code[1:0];

    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "kerchop_tb: cannot write %s", out);

    // Counted cycle 0 starts at the clk edge where int_reset falls, and the
    // settle cycles come ahead of it on the same input sequence.
    vin = input_at(-settle);
    wait (rst_n === 1'b1);
    @(negedge int_reset);
    for (n = -settle; n < count; n++) begin
      vin = input_at(n);
      #(PERIOD / 2.0 - READ_AHEAD);
      if (n >= 0) $fdisplay(file, "%0d %0d %.12e", n, y ? 1 : -1, x1);
      @(posedge clk);
    end
    #(PERIOD / 2.0 - READ_AHEAD);
    $fdisplay(file, "%0d %.12e", count, x1);
    $fclose(file);
    $display("kerchop_tb: %0d cycles written", count);
    $finish(0);
  end

endmodule
