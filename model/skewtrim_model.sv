`timescale 1ps / 1fs

// vin (differential, V), vin_slope (V/s) and vin_curve (V/s^2) must hold the input at the next
// rising clock edge before that edge comes, so a testbench sets them on the falling edge to
// avoid a race with the sampling.
module skewtrim_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] trim_a,
    input  logic [4:0] trim_b,
    input  real        vin,
    input  real        vin_slope,
    input  real        vin_curve,
    output logic [7:0] data,
    output logic       valid,
    output logic       channel
);

  localparam int CODES = 32;

  // capacitor weights of bits 7 to 0 and the dummy, in units
  localparam real UNITS_TOTAL = 256.0;
  localparam real UNITS_DUMMY = 1.0;

  // parameters from the block runs, per channel (0 for A, 1 for B), in V, s and V rms at the input
  real vref;
  real gain [2];
  real offset [2];
  real skew [2];
  real delay [2][CODES];
  real noise_sample;
  real noise_compare;
  bit  noise_on;
  integer seed;

  // parameter file: one name and one number a line, every name exactly once
  localparam int SCALARS = 9;
  localparam int ENTRIES = SCALARS + 2 * CODES;

  function automatic string channel_name(input int index);
    return index == 0 ? "a" : "b";
  endfunction

  function automatic string entry_name(input int entry);
    string scalars [SCALARS] = '{"vref", "gain_a", "gain_b", "offset_a", "offset_b", "skew_a", "skew_b",
                                 "noise_sample", "noise_compare"};
    if (entry < SCALARS) return scalars[entry];
    entry -= SCALARS;
    return $sformatf("delay_%s_%0d", channel_name(entry / CODES), entry % CODES);
  endfunction

  task automatic store(input int entry, input real value);
    case (entry)
      0: vref = value;
      1: gain[0] = value;
      2: gain[1] = value;
      3: offset[0] = value;
      4: offset[1] = value;
      5: skew[0] = value;
      6: skew[1] = value;
      7: noise_sample = value;
      8: noise_compare = value;
      default: delay[(entry - SCALARS) / CODES][(entry - SCALARS) % CODES] = value;
    endcase
  endtask

  task automatic read_parameters(input string path);
    integer file, count, entry, line_number, found;
    string line, name, extra;
    real value;
    bit seen [ENTRIES];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "skewtrim_model: cannot open parameter file %s", path);
    foreach (seen[index]) seen[index] = 1'b0;
    line_number = 0;
    found = 0;
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      line_number++;
      name = "";
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name == "" || name.substr(0, 0) == "#") continue;
      if (count != 2)
        $fatal(1, "skewtrim_model: %s:%0d: a line needs a name and one number", path, line_number);
      if (value != value || value > 1.0e300 || value < -1.0e300)
        $fatal(1, "skewtrim_model: %s:%0d: %s is not finite", path, line_number, name);
      entry = -1;
      for (int trial = 0; trial < ENTRIES; trial++)
        if (name == entry_name(trial)) entry = trial;
      if (entry < 0) $fatal(1, "skewtrim_model: %s:%0d: unknown parameter %s", path, line_number, name);
      if (seen[entry]) $fatal(1, "skewtrim_model: %s:%0d: %s appears twice", path, line_number, name);
      seen[entry] = 1'b1;
      found++;
      store(entry, value);
    end
    $fclose(file);

    if (found != ENTRIES)
      $fatal(1, "skewtrim_model: %s holds %0d of the %0d parameters", path, found, ENTRIES);
    if (vref <= 0.0) $fatal(1, "skewtrim_model: vref must be positive");
    if (gain[0] <= 0.0 || gain[1] <= 0.0) $fatal(1, "skewtrim_model: a channel gain is not positive");
    if (noise_sample < 0.0 || noise_compare < 0.0) $fatal(1, "skewtrim_model: a noise figure is negative");
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "skewtrim_model: no +params=FILE");
    if (!$value$plusargs("noise=%d", noise_on)) noise_on = 1'b0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    read_parameters(path);
  end

  function real gaussian();
    gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // conversion logic, unchanged from the circuit's
  logic [7:0] bits_a, bits_b;
  logic [1:0] win_a, win_b;
  logic [7:0] sel_a, sel_b;
  logic       rst_a, rst_b;
  logic [4:0] aux_a, aux_b;

  sar_ctrl logic_core (
      .clk(clk), .rst_n(rst_n), .trim_a(trim_a), .trim_b(trim_b),
      .bits_a(bits_a), .bits_b(bits_b),
      .win_a(win_a), .win_b(win_b), .sel_a(sel_a), .sel_b(sel_b),
      .rst_a(rst_a), .rst_b(rst_b), .aux_a(aux_a), .aux_b(aux_b),
      .data(data), .valid(valid), .channel(channel)
  );

  // core: each channel holds its input at t + skew - delay(aux code)
  real held [2];

  function real input_at(input real shift);
    input_at = vin + vin_slope * shift + vin_curve * shift * shift / 2.0;
  endfunction

  task automatic sample(input int index, input logic [4:0] code);
    real shift;
    if ($isunknown(code)) $fatal(1, "skewtrim_model: channel %s samples with an unknown aux code", channel_name(index));
    shift = skew[index] - delay[index][code];
    held[index] = gain[index] * input_at(shift) + offset[index];
    if (noise_on) held[index] += noise_sample * gaussian();
  endtask

  // phase generator: windows registered on the rising edge, which opens the top switch
  logic track_a = 1'b0, track_b = 1'b0;
  logic convert_a = 1'b0, convert_b = 1'b0;

  always @(posedge clk) begin
    if (track_a && !win_a[0]) sample(0, aux_a);
    if (track_b && !win_b[0]) sample(1, aux_b);
    track_a   <= win_a[0];
    track_b   <= win_b[0];
    convert_a <= win_a[1];
    convert_b <= win_b[1];
  end

  // DAC: bottom plates of a trial word, P side on qb and N side on q, dummies tied.
  // The capacitors are binary weighted, so the units on vref are the word itself.
  function real dac_p(input logic [7:0] word);
    dac_p = vref * real'(word) / UNITS_TOTAL;
  endfunction

  function real dac_n(input logic [7:0] word);
    dac_n = vref * (real'(~word) + UNITS_DUMMY) / UNITS_TOTAL;
  endfunction

  // comparator and bit cells: topn against topp, then the next trial raised
  function logic [7:0] decide(input logic [7:0] word, input logic [7:0] sel, input real held_input);
    real top_p, top_n, noise;
    logic keep;
    top_p = dac_p(word) - held_input / 2.0;
    top_n = dac_n(word) + held_input / 2.0;
    noise = noise_on ? noise_compare * gaussian() : 0.0;
    keep = (top_n - top_p + noise >= 0.0);
    decide = (word & ~sel) | (keep ? sel : 8'h00) | (sel >> 1);
  endfunction

  // strobe on the falling edge of each convert cycle; the cell reset sets the MSB trial
  logic [7:0] cells_a = 8'h80, cells_b = 8'h80;

  always @(negedge clk or posedge rst_a)
    if (rst_a) cells_a <= 8'h80;
    else if (convert_a) cells_a <= decide(cells_a, sel_a, held[0]);

  always @(negedge clk or posedge rst_b)
    if (rst_b) cells_b <= 8'h80;
    else if (convert_b) cells_b <= decide(cells_b, sel_b, held[1]);

  assign bits_a = cells_a;
  assign bits_b = cells_b;

endmodule
