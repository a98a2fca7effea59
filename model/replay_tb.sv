// Replay bench of the kerchop model, which records y, x1 and x2 once per counted cycle or replays such a record.
`timescale 1ns / 1fs

module replay_tb;

  localparam real PERIOD = 195.3125;       // ns, fs = 5.12 MHz
  localparam real READ_AHEAD = 1.0;        // ns before phi2, where x1 and x2 are read
  localparam real RELEASE = 32.3;          // cycles of rst_n low after the first clk edge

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
  int    rate_code;
  int    settle;
  int    count;
  string mode;
  string out;
  string source;
  real   vin_dc;

  // RECORD IN
  // "vin V", then "n y x1 x2" for n = 0 to N-1, then "N x1 x2".
  int  bits [];
  real x1_in [];
  real x2_in [];

  function automatic void read_record(input string path);
    int  handle, index, bit_value, fields;
    real level, first, second;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "replay_tb: cannot read %s", path);
    if ($fscanf(handle, "vin %f\n", level) != 1) $fatal(1, "replay_tb: %s does not begin with a vin line", path);
    if (level != vin_dc) $fatal(1, "replay_tb: %s holds vin %g, the bench was given %g", path, level, vin_dc);
    bits  = new[count];
    x1_in = new[count + 1];
    x2_in = new[count + 1];
    for (int n = 0; n < count; n++) begin
      fields = $fscanf(handle, "%d %d %f %f\n", index, bit_value, first, second);
      if (fields != 4 || index != n || (bit_value != 1 && bit_value != -1))
        $fatal(1, "replay_tb: %s, cycle %0d cannot be read", path, n);
      bits[n]  = bit_value;
      x1_in[n] = first;
      x2_in[n] = second;
    end
    if ($fscanf(handle, "%d %f %f\n", index, first, second) != 3 || index != count)
      $fatal(1, "replay_tb: %s, the last line cannot be read", path);
    x1_in[count] = first;
    x2_in[count] = second;
    $fclose(handle);
  endfunction

  // RUN
  // record: the model runs its own loop. free: it starts from the record's
  // cycle 0 and follows the record's bits. step: it also starts every cycle
  // from the record's states, so each line holds one step from the record.
  int     file;
  longint n;

  initial begin
    if (!$value$plusargs("rate=%d", rate_code)) $fatal(1, "replay_tb: plusarg +rate=VALUE is missing");
    if (!$value$plusargs("settle=%d", settle))  $fatal(1, "replay_tb: plusarg +settle=VALUE is missing");
    if (!$value$plusargs("count=%d", count))    $fatal(1, "replay_tb: plusarg +count=VALUE is missing");
    if (!$value$plusargs("vin_dc=%f", vin_dc))  $fatal(1, "replay_tb: plusarg +vin_dc=VALUE is missing");
    if (!$value$plusargs("mode=%s", mode))      $fatal(1, "replay_tb: plusarg +mode=VALUE is missing");
    if (!$value$plusargs("out=%s", out))        $fatal(1, "replay_tb: plusarg +out=PATH is missing");
    if (rate_code < 0 || rate_code > 3) $fatal(1, "replay_tb: rate %0d is not 0 to 3", rate_code);
    if (settle != 0) $fatal(1, "replay_tb: settle must be 0, the record starts at counted cycle 0");
    if (count < 1)  $fatal(1, "replay_tb: count %0d is not positive", count);
    if (mode != "record" && mode != "free" && mode != "step")
      $fatal(1, "replay_tb: mode %s is not record, free or step", mode);
    if (mode != "record") begin
      if (!$value$plusargs("record=%s", source)) $fatal(1, "replay_tb: plusarg +record=PATH is missing");
      read_record(source);
    end
    rate = rate_code[1:0];
    vin = vin_dc;

    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "replay_tb: cannot write %s", out);
    $fdisplay(file, "vin %.17g", vin_dc);

    wait (rst_n === 1'b1);
    @(negedge int_reset);
    #(PERIOD / 2.0 - READ_AHEAD);
    if (mode != "record") dut.load_state(x1_in[0], x2_in[0]);
    for (n = 0; n < count; n++) begin
      if (mode != "record") dut.replay_bit(bits[n] == 1);
      $fdisplay(file, "%0d %0d %.17g %.17g", n, y ? 1 : -1, x1, x2);
      if (mode == "step") dut.load_state(x1_in[n], x2_in[n]);
      @(posedge clk);
      #(PERIOD / 2.0 - READ_AHEAD);
    end
    $fdisplay(file, "%0d %.17g %.17g", count, x1, x2);
    $fclose(file);
    $display("replay_tb: %0d cycles written", count);
    $finish(0);
  end

endmodule
