`timescale 1ps / 1fs

module tb_model;

  localparam real PERIOD = 4000.0;
  localparam real FIRST_EDGE = 1000.0;
  localparam real CONVERSION = 10.0 * PERIOD;
  localparam real PI = 3.14159265358979323846;
  localparam int CODES = 32;
  localparam int EDGES = 2048;
  localparam int RUNS = 3;
  localparam int TOGGLED = 2;
  localparam logic [4:0] LOW = 5'd15;
  localparam logic [4:0] HIGH = 5'd16;

  // a sine near fs/2 at 99% of full scale, so that the delay of each code moves the held value
  localparam real AMPLITUDE = 0.792;
  localparam real FREQUENCY = 23.4375e6;
  localparam real PHASE = 0.3;

  localparam real BIT_SKEW = 50.0;
  localparam real TOGGLE_REACH = 500.0;

  localparam int WORDS_FIRST = 48;
  localparam int WORDS_SECOND = 24;

  // Toggles of a channel's pins start this far from its sampling edges, one bit every 50 ps
  // from bit 0 up, so a step from 15 to 16 passes through 14, 12, 8 and 0. The middle offset
  // lets the edge catch a step half done (8 or 23).
  function automatic real toggle_offset(input int step);
    case (step % 3)
      0: return -450.0;
      1: return -125.0;
      default: return 250.0;
    endcase
  endfunction

  logic clk = 1'b0;
  logic rst_n;
  logic [4:0] trim_a_toggled = LOW, trim_b_toggled = LOW;
  real vin = 0.0, vin_slope = 0.0, vin_curve = 0.0;

  logic [7:0] data_low, data_high, data_toggled;
  logic       valid_low, valid_high, valid_toggled;
  logic       channel_low, channel_high, channel_toggled;

  skewtrim_model model_low (
      .clk(clk), .rst_n(rst_n), .trim_a(LOW), .trim_b(LOW), .vin(vin), .vin_slope(vin_slope),
      .vin_curve(vin_curve), .data(data_low), .valid(valid_low), .channel(channel_low));

  skewtrim_model model_high (
      .clk(clk), .rst_n(rst_n), .trim_a(HIGH), .trim_b(HIGH), .vin(vin), .vin_slope(vin_slope),
      .vin_curve(vin_curve), .data(data_high), .valid(valid_high), .channel(channel_high));

  skewtrim_model model_toggled (
      .clk(clk), .rst_n(rst_n), .trim_a(trim_a_toggled), .trim_b(trim_b_toggled), .vin(vin),
      .vin_slope(vin_slope), .vin_curve(vin_curve), .data(data_toggled), .valid(valid_toggled),
      .channel(channel_toggled));

  // outputs of one run as {data, valid, channel}
  function automatic logic [9:0] outputs(input int run);
    case (run)
      0: return {data_low, valid_low, channel_low};
      1: return {data_high, valid_high, channel_high};
      default: return {data_toggled, valid_toggled, channel_toggled};
    endcase
  endfunction

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
  endtask

  function automatic string run_name(input int run);
    return run == 0 ? "pins at 15" : run == 1 ? "pins at 16" : "pins toggled";
  endfunction

  // parameters, from the file that the models read
  real vref;
  real gain [2], offset [2], skew [2];
  real delay [2][CODES];

  bit found [7 + 2 * CODES];

  task automatic store(input string name, input real value);
    int entry = -1;
    for (int side = 0; side < 2; side++) begin
      string suffix = side == 0 ? "a" : "b";
      if (name == $sformatf("gain_%s", suffix)) begin gain[side] = value; entry = 1 + side; end
      if (name == $sformatf("offset_%s", suffix)) begin offset[side] = value; entry = 3 + side; end
      if (name == $sformatf("skew_%s", suffix)) begin skew[side] = value; entry = 5 + side; end
      for (int code = 0; code < CODES; code++)
        if (name == $sformatf("delay_%s_%0d", suffix, code)) begin
          delay[side][code] = value;
          entry = 7 + side * CODES + code;
        end
    end
    if (name == "vref") begin vref = value; entry = 0; end
    if (entry >= 0) found[entry] = 1'b1;
  endtask

  task automatic read_parameters();
    string path, line, name;
    real value;
    integer file, count;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "tb_model: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tb_model: cannot open %s", path);
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      name = "";
      count = $sscanf(line, "%s %f", name, value);
      if (count == 2 && name.substr(0, 0) != "#") store(name, value);
    end
    $fclose(file);
    foreach (found[entry])
      if (!found[entry]) $fatal(1, "tb_model: %s lacks a gain, offset, skew or delay", path);
  endtask

  // clock, and the input for each rising edge set on the falling edge before it
  real edge_vin [EDGES], edge_slope [EDGES], edge_curve [EDGES];

  function automatic int edge_index(input real at);
    return $rtoi((at - FIRST_EDGE) / PERIOD + 0.5);
  endfunction

  function automatic int first_edge_after(input real at);
    return $rtoi($floor((at - FIRST_EDGE) / PERIOD)) + 1;
  endfunction

  task automatic set_input(input real edge_time);
    real angle, omega;
    int index = edge_index(edge_time);
    omega = 2.0 * PI * FREQUENCY;
    angle = omega * edge_time * 1.0e-12 + PHASE;
    vin = AMPLITUDE * $sin(angle);
    vin_slope = AMPLITUDE * omega * $cos(angle);
    vin_curve = -AMPLITUDE * omega * omega * $sin(angle);
    if (index >= EDGES) $fatal(1, "tb_model: the run outgrew its stimulus table");
    edge_vin[index] = vin;
    edge_slope[index] = vin_slope;
    edge_curve[index] = vin_curve;
  endtask

  initial begin
    read_parameters();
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

  // expected code of a channel's held input, with the transfer of an ideal 8-bit converter
  function automatic int expected_code(input int side, input int index, input logic [4:0] code);
    real shift, held, position;
    shift = skew[side] - delay[side][code];
    held = edge_vin[index] + edge_slope[index] * shift + edge_curve[index] * shift * shift / 2.0;
    held = gain[side] * held + offset[side];
    position = 128.0 + 128.0 * held / vref;
    if (position < 0.0) return 0;
    if (position >= 255.0) return 255;
    return $rtoi($floor(position));
  endfunction

  // aux codes at each rising edge; they move only on falling edges
  logic [4:0] aux_at [RUNS][2][EDGES];

  always @(posedge clk) begin : record_aux
    int index;
    index = edge_index($realtime);
    if (index < EDGES) begin
      aux_at[0][0][index] = model_low.aux_a;
      aux_at[0][1][index] = model_low.aux_b;
      aux_at[1][0][index] = model_high.aux_a;
      aux_at[1][1][index] = model_high.aux_b;
      aux_at[2][0][index] = model_toggled.aux_a;
      aux_at[2][1][index] = model_toggled.aux_b;
    end
  end

  // the aux enables never move while their channel tracks
  task automatic check_aux_move(input int run, input int side, input logic tracking);
    if (rst_n === 1'b1 && tracking !== 1'b0)
      fail($sformatf("%s: aux_%s changed while channel %s tracks", run_name(run), side ? "b" : "a",
                     side ? "B" : "A"));
  endtask

  always @(model_low.aux_a) check_aux_move(0, 0, model_low.track_a);
  always @(model_low.aux_b) check_aux_move(0, 1, model_low.track_b);
  always @(model_high.aux_a) check_aux_move(1, 0, model_high.track_a);
  always @(model_high.aux_b) check_aux_move(1, 1, model_high.track_b);
  always @(model_toggled.aux_a) check_aux_move(2, 0, model_toggled.track_a);
  always @(model_toggled.aux_b) check_aux_move(2, 1, model_toggled.track_b);

  // words
  real release_time;
  int  words [RUNS];
  int  conversions [RUNS][2];
  int  last_channel [RUNS];
  real last_word [RUNS];
  int  word_at [RUNS][EDGES];
  int  aux_words [2][2];

  task automatic restart_words();
    for (int run = 0; run < RUNS; run++) begin
      last_channel[run] = -1;
      conversions[run][0] = 0;
      conversions[run][1] = 0;
    end
  endtask

  task automatic check_word(input int run, input real edge_time);
    int side, index, sampled, expected, first_edge;
    logic [4:0] code, meant;
    logic [7:0] word;
    logic [9:0] out;
    string name;
    name = run_name(run);
    out = outputs(run);
    word = out[9:2];
    side = out[0];
    // Icarus 13 reads $isunknown of part-selects of an automatic variable as 1, hence the reduction.
    if ((^out) === 1'bx) begin
      fail($sformatf("%s: unknown word", name));
      return;
    end
    index = edge_index(edge_time);
    words[run]++;

    // order and spacing
    first_edge = first_edge_after(release_time);
    if (last_channel[run] < 0) begin
      if (side != 0) fail($sformatf("%s: the first word after reset is from channel B", name));
      if (index != first_edge + 12)
        fail($sformatf("%s: the first word after reset comes %0d edges after the release, expected 13",
                       name, index - first_edge + 1));
    end else begin
      if (side == last_channel[run]) fail($sformatf("%s: two words in a row from channel %s", name, side ? "B" : "A"));
      if (edge_time - last_word[run] != CONVERSION / 2.0)
        fail($sformatf("%s: %0.1f ns between words, expected 20", name, (edge_time - last_word[run]) / 1000.0));
    end
    last_channel[run] = side;
    last_word[run] = edge_time;

    // The word is read at the start of cycle 8, and its input was sampled at the start of cycle 0.
    sampled = index - 8;
    if (sampled < 0) begin
      fail($sformatf("%s: a word before any sampling edge", name));
      return;
    end
    code = aux_at[run][side][sampled];
    if (run == TOGGLED) begin
      if (code != LOW && code != HIGH && !(code == 0 && conversions[run][side] == 0))
        fail($sformatf("%s: channel %s sampled with aux code %0d", name, side ? "B" : "A", code));
      if (code == LOW || code == HIGH) aux_words[side][code == HIGH]++;
    end else begin
      // The first conversion after reset tracks with the reset value of the aux enables.
      meant = conversions[run][side] == 0 ? 5'd0 : (run == 0 ? LOW : HIGH);
      if (code !== meant)
        fail($sformatf("%s: channel %s sampled with aux code %0d, expected %0d", name, side ? "B" : "A", code, meant));
      code = meant;
    end
    conversions[run][side]++;

    expected = expected_code(side, sampled, code);
    word_at[run][index] = word;
    if (word != expected)
      fail($sformatf("%s: channel %s word %0d, expected %0d (aux code %0d)", name, side ? "B" : "A",
                     word, expected, code));
    if (run == TOGGLED && (code == LOW || code == HIGH) && word != word_at[code == HIGH][index])
      fail($sformatf("%s: word %0d differs from the static run's %0d", name, word, word_at[code == HIGH][index]));
  endtask

  always @(posedge clk) begin : watch_words
    real edge_time;
    logic [9:0] out;
    edge_time = $realtime;
    #(PERIOD / 4.0);
    for (int run = 0; run < RUNS; run++) begin
      out = outputs(run);
      if (rst_n === 1'b0) begin
        if (out !== 10'b0)
          fail($sformatf("%s: outputs not at their reset values during reset", run_name(run)));
      end else if (rst_n === 1'b1) begin
        if (out[1] === 1'b1) check_word(run, edge_time);
        else if (out[1] !== 1'b0) fail($sformatf("%s: valid is unknown", run_name(run)));
      end
    end
  end

  // trim pins of the toggled run
  int toggles = 0;

  task automatic set_pins(input int side, input logic [4:0] code);
    for (int position = 0; position < 5; position++) begin
      if (side == 0) trim_a_toggled[position] = code[position];
      else trim_b_toggled[position] = code[position];
      if (position < 4) #(BIT_SKEW);
    end
  endtask

  // A channel's pins step at every other one of its sampling edges, so that each code
  // is still on the pins at the next conversion's load and reaches the aux enables.
  // A toggling task ends at its next step once a later run has started.
  task automatic toggle(input int side, input int run);
    real first_sample, edge_time, offset;
    int step = 0;
    first_sample = FIRST_EDGE + PERIOD * (first_edge_after(release_time) + (side ? 8 : 3));
    edge_time = first_sample + 2.0 * CONVERSION;
    while (toggles == run) begin
      offset = toggle_offset(step);
      if (offset < -TOGGLE_REACH || offset + 4.0 * BIT_SKEW > TOGGLE_REACH)
        $fatal(1, "tb_model: a toggle lies outside %0.1f ns of its edge", TOGGLE_REACH / 1000.0);
      #(edge_time + offset - $realtime);
      if (toggles != run || rst_n !== 1'b1) break;
      set_pins(side, step % 2 == 0 ? HIGH : LOW);
      step++;
      edge_time += 2.0 * CONVERSION;
    end
  endtask

  task automatic convert(input int count);
    int run;
    real limit;
    toggles++;
    run = toggles;
    fork
      toggle(0, run);
      toggle(1, run);
    join_none
    limit = (count - words[TOGGLED]) * CONVERSION / 2.0 + 30.0 * PERIOD;
    fork
      wait (words[TOGGLED] >= count);
      #(limit);
    join_any
    if (words[TOGGLED] < count) fail("pins toggled: the words stopped");
    toggles++;
  endtask

  // reset from an unknown state, a run, a reset in the middle of a conversion, another run
  initial begin
    for (int run = 0; run < RUNS; run++) words[run] = 0;
    for (int side = 0; side < 2; side++) begin
      aux_words[side][0] = 0;
      aux_words[side][1] = 0;
    end
    restart_words();
    rst_n = 1'bx;
    #(6500.0);
    rst_n = 1'b0;
    #(10.0);
    for (int run = 0; run < RUNS; run++)
      if (outputs(run) !== 10'b0)
        fail($sformatf("%s: outputs not at their reset values after reset from an unknown state", run_name(run)));
    #(15000.0);
    release_time = $realtime;
    rst_n = 1'b1;
    convert(WORDS_FIRST);

    #(PERIOD * 2.3);
    rst_n = 1'b0;
    #(10.0);
    for (int run = 0; run < RUNS; run++)
      if (outputs(run) !== 10'b0)
        fail($sformatf("%s: outputs not at their reset values after a reset mid-conversion", run_name(run)));
    #(PERIOD * 3.0);
    restart_words();
    release_time = $realtime;
    rst_n = 1'b1;
    convert(WORDS_FIRST + WORDS_SECOND);
    #(PERIOD * 6.0);

    for (int run = 0; run < RUNS; run++)
      if (words[run] < WORDS_FIRST + WORDS_SECOND)
        fail($sformatf("%s: %0d words, expected %0d or more", run_name(run), words[run], WORDS_FIRST + WORDS_SECOND));
    for (int side = 0; side < 2; side++)
      if (aux_words[side][0] < 2 || aux_words[side][1] < 2)
        fail($sformatf("pins toggled: channel %s sampled %0d words at code 15 and %0d at 16, so the toggles did not reach the aux enables",
                       side ? "B" : "A", aux_words[side][0], aux_words[side][1]));

    $display("words = %0d", words[0] + words[1] + words[2]);
    $display("toggled_words_a = %0d %0d", aux_words[0][0], aux_words[0][1]);
    $display("toggled_words_b = %0d %0d", aux_words[1][0], aux_words[1][1]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
