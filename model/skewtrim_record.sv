`timescale 1ps / 1fs

module skewtrim_record;

  // clock and reset as on the converter decks: first rising edge at 0.52 ns, reset released at 20.05 ns
  localparam real PERIOD = 4000.0;
  localparam real FIRST_EDGE = 520.0;
  localparam real RELEASE = 20050.0;
  localparam real PI = 3.14159265358979323846;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [4:0] trim_a, trim_b;
  real        vin = 0.0, vin_slope = 0.0, vin_curve = 0.0;
  logic [7:0] data;
  logic       valid, channel;

  skewtrim_model converter (.*);

  real    amplitude, frequency, phase;
  integer code_a, code_b, words, file, written;
  string  path;

  initial begin
    if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency)
        || !$value$plusargs("phase=%f", phase) || !$value$plusargs("trim_a=%d", code_a)
        || !$value$plusargs("trim_b=%d", code_b) || !$value$plusargs("words=%d", words)
        || !$value$plusargs("out=%s", path))
      $fatal(1, "skewtrim_record: needs +amplitude +frequency +phase +trim_a +trim_b +words +out");
    if (code_a < 0 || code_a > 31 || code_b < 0 || code_b > 31) $fatal(1, "skewtrim_record: a trim code lies outside 0 to 31");
    trim_a = code_a[4:0];
    trim_b = code_b[4:0];
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "skewtrim_record: cannot write %s", path);
    written = 0;
    #(RELEASE) rst_n = 1'b1;
  end

  // input for the next rising edge, set on the falling edge before it
  task automatic set_input(input real edge_ps);
    real angle, omega;
    omega = 2.0 * PI * frequency;
    angle = omega * edge_ps * 1.0e-12 + phase * PI / 180.0;
    vin = amplitude * $sin(angle);
    vin_slope = amplitude * omega * $cos(angle);
    vin_curve = -amplitude * omega * omega * $sin(angle);
  endtask

  initial begin
    set_input(FIRST_EDGE);
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2.0);
      clk = 1'b0;
      set_input($realtime + PERIOD / 2.0);
      #(PERIOD / 2.0);
    end
  end

  // words, with the rising edge that loaded them
  always @(negedge clk)
    if (valid === 1'b1) begin
      if ($isunknown({data, channel})) $fatal(1, "skewtrim_record: unknown word at %0t", $realtime);
      $fwrite(file, "word %0.3f %0d %0d\n", $realtime - PERIOD / 2.0, channel, data);
      written++;
      if (written == words) begin
        $fclose(file);
        $finish;
      end
    end

endmodule
