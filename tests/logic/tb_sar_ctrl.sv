`timescale 1ps / 1ps

module tb_sar_ctrl;

  localparam int PERIOD = 4000;
  localparam int HALF = PERIOD / 2;
  localparam int SETTLE = 200;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [4:0] trim_a = 5'd0, trim_b = 5'd0;
  logic [7:0] bits_a, bits_b;
  logic [1:0] win_a, win_b;
  logic [7:0] sel_a, sel_b;
  logic       rst_a, rst_b;
  logic [4:0] aux_a, aux_b;
  logic [7:0] data;
  logic       valid, channel;

  sar_ctrl dut (.*);

  always #(HALF) clk = ~clk;

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0t ps: %s", $time, what);
  endtask

  // analog loop model: phasegen registers, bit cells, comparator
  logic       track_reg_a = 1'b0, track_reg_b = 1'b0;
  logic       convert_reg_a = 1'b0, convert_reg_b = 1'b0;
  logic [7:0] cells_a = 8'h80, cells_b = 8'h80;
  logic [7:0] input_a = 8'h00, input_b = 8'h00;
  logic [7:0] held_a, held_b;
  logic [7:0] word_a = 8'h00, word_b = 8'h00;
  int         samples_a = 0, samples_b = 0;
  time        sample_time_a, sample_time_b;
  time        last_sample = 0;
  int         last_channel = -1;

  always @(posedge clk) begin
    if (rst_n && track_reg_a && !win_a[0]) begin
      held_a = input_a;
      samples_a++;
      sample_time_a = $time;
      if (last_channel == 0) fail("channel A sampled twice in a row");
      if (last_channel == 1 && $time - last_sample != 5 * PERIOD) fail("A sample not 20 ns after B");
      last_sample = $time;
      last_channel = 0;
    end
    if (rst_n && track_reg_b && !win_b[0]) begin
      held_b = input_b;
      samples_b++;
      sample_time_b = $time;
      if (last_channel == 1) fail("channel B sampled twice in a row");
      if (last_channel == 0 && $time - last_sample != 5 * PERIOD) fail("B sample not 20 ns after A");
      last_sample = $time;
      last_channel = 1;
    end
    track_reg_a   <= win_a[0];
    track_reg_b   <= win_b[0];
    convert_reg_a <= win_a[1];
    convert_reg_b <= win_b[1];
  end

  function automatic logic [7:0] decide(input logic [7:0] cells, input logic [7:0] sel,
                                        input logic [7:0] held);
    logic [7:0] next = cells;
    for (int i = 7; i >= 0; i--)
      if (sel[i]) begin
        next[i] = held[i];
        if (i > 0) next[i-1] = 1'b1;
      end
    return next;
  endfunction

  always @(negedge clk) begin
    if (convert_reg_a) cells_a <= #300 decide(cells_a, sel_a, held_a);
    if (convert_reg_b) cells_b <= #300 decide(cells_b, sel_b, held_b);
  end

  always @(posedge rst_a) cells_a <= #100 8'h80;
  always @(posedge rst_b) cells_b <= #100 8'h80;
  always @(negedge clk) begin
    if (rst_a) cells_a <= #100 8'h80;
    if (rst_b) cells_b <= #100 8'h80;
  end

  assign bits_a = cells_a;
  assign bits_b = cells_b;

  // input codes, a new pair every conversion
  always @(posedge clk) begin
    input_a <= input_a + 8'd37;
    input_b <= input_b + 8'd91;
  end

  // expected state, from the rising edges since the reset release
  int edges = 0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) edges <= 0;
    else        edges <= edges + 1;

  function automatic int phase_a(input int n);
    return ((n - 5) % 10 + 10) % 10;
  endfunction

  function automatic bit running(input int n, input int channel_b);
    return channel_b ? n >= 9 : n >= 4;
  endfunction

  // The track window stands as set at the last falling edge, so before the falling edge of cycle n
  // it is that of cycle n - 1. The first falling edge out of reset is that of cycle 2.
  function automatic bit tracking(input int n, input int half, input int channel_b);
    int set = half ? n : n - 1;
    int p = (phase_a(set) + (channel_b ? 5 : 0)) % 10;
    return set >= 2 && (p == 7 || p == 8);
  endfunction

  task automatic check_channel(input int n, input int half, input int b,
                               input logic [1:0] win, input logic [7:0] sel, input logic cell_reset);
    int p;
    bit track, reset_cell;
    logic [7:0] pointer;
    string name = b ? "B" : "A";
    p = (phase_a(n) + (b ? 5 : 0)) % 10;
    track = tracking(n, half, b);
    if (running(n, b)) begin
      reset_cell = (p == 8 && half == 1) || (p == 9 && half == 0);
      pointer = (p <= 7) ? 8'h80 >> p : 8'h00;
    end else begin
      reset_cell = 1'b1;
      pointer = 8'h00;
    end
    if (win !== {running(n, b) && !track, track})
      fail($sformatf("win_%s = %b, expected %b (cycle %0d, half %0d)", name, win, {running(n, b) && !track, track}, p, half));
    if (sel !== pointer)
      fail($sformatf("sel_%s = %b, expected %b (cycle %0d)", name, sel, pointer, p));
    if (cell_reset !== reset_cell)
      fail($sformatf("rst_%s = %b, expected %b (cycle %0d, half %0d)", name, cell_reset, reset_cell, p, half));
  endtask

  int words_a = 0, words_b = 0;

  task automatic check_word(input int n);
    int pa = phase_a(n);
    int pb = (pa + 5) % 10;
    if (running(n, 0) && pa == 8 && n >= 13) begin
      words_a++;
      if (valid !== 1'b1 || channel !== 1'b0 || data !== held_a)
        fail($sformatf("word A: valid %b channel %b data %h, expected 1 0 %h", valid, channel, data, held_a));
    end else if (running(n, 1) && pb == 8) begin
      words_b++;
      if (valid !== 1'b1 || channel !== 1'b1 || data !== held_b)
        fail($sformatf("word B: valid %b channel %b data %h, expected 1 1 %h", valid, channel, data, held_b));
    end else if (valid !== 1'b0) begin
      fail("valid outside cycle 8");
    end
  endtask

  task automatic check_reset_values();
    if ({win_a, win_b} !== 4'b0000 || {rst_a, rst_b} !== 2'b11 || {sel_a, sel_b} !== 16'h0 ||
        {aux_a, aux_b} !== 10'h0 || data !== 8'h00 || valid !== 1'b0 || channel !== 1'b0)
      fail("outputs not at reset values");
  endtask

  task automatic check_known();
    if ((^{win_a, win_b, sel_a, sel_b, rst_a, rst_b, aux_a, aux_b, data, valid, channel}) === 1'bx)
      fail("unknown output");
  endtask

  // checks just before every clock edge
  always @(posedge clk) begin
    #(HALF - SETTLE);
    check_known();
    if (!rst_n) check_reset_values();
    else begin
      check_channel(edges, 0, 0, win_a, sel_a, rst_a);
      check_channel(edges, 0, 1, win_b, sel_b, rst_b);
      check_word(edges);
    end
  end

  always @(negedge clk) begin
    #(HALF - SETTLE);
    check_known();
    if (!rst_n) check_reset_values();
    else begin
      check_channel(edges, 1, 0, win_a, sel_a, rst_a);
      check_channel(edges, 1, 1, win_b, sel_b, rst_b);
    end
  end

  // aux enables move only on the falling edge of their channel's cycle 1
  time fall_time = 0;
  time trim_a_time = 0, trim_b_time = 0;

  always @(negedge clk) fall_time = $time;
  always @(trim_a) trim_a_time = $time;
  always @(trim_b) trim_b_time = $time;

  function automatic bit aux_window(input int b);
    return !clk && $time - fall_time < SETTLE && running(edges, b) && (phase_a(edges) + (b ? 5 : 0)) % 10 == 1;
  endfunction

  always @(aux_a) if (rst_n === 1'b1 && !aux_window(0)) fail("aux_a changed outside cycle 1");
  always @(aux_b) if (rst_n === 1'b1 && !aux_window(1)) fail("aux_b changed outside cycle 1");

  always @(negedge clk) begin
    #(SETTLE);
    if (rst_n === 1'b1) begin
      if (in_cycle_one(0) && $time - trim_a_time > 4 * PERIOD && aux_a !== trim_a)
        fail($sformatf("aux_a = %h, expected %h", aux_a, trim_a));
      if (in_cycle_one(1) && $time - trim_b_time > 4 * PERIOD && aux_b !== trim_b)
        fail($sformatf("aux_b = %h, expected %h", aux_b, trim_b));
    end
  end

  function automatic bit in_cycle_one(input int b);
    return running(edges, b) && (phase_a(edges) + (b ? 5 : 0)) % 10 == 1;
  endfunction

  // asynchronous reset takes effect between clock edges
  task automatic reset_pulse(input int cycles);
    #(PERIOD / 3);
    rst_n = 1'b0;
    last_channel = -1;
    #10;
    check_reset_values();
    repeat (cycles) @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
  endtask

  time first_a;

  initial begin
    rst_n = 1'b0;
    #1;
    check_reset_values();
    repeat (3) @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;

    // first conversions start cleanly, B 20 ns after A
    repeat (6) @(posedge clk);
    #1;
    if (samples_a != 1 || samples_b != 0) fail("A did not sample first");
    first_a = sample_time_a;
    repeat (5) @(posedge clk);
    #1;
    if (samples_b != 1) fail("B did not sample");
    else if (sample_time_b - first_a != 5 * PERIOD) fail("first B sample not 20 ns after A");

    // trim codes, changed at an odd time and once more mid-conversion
    repeat (23) @(posedge clk);
    #(PERIOD / 7) trim_a = 5'b10101;
    trim_b = 5'b01011;
    repeat (40) @(posedge clk);
    #(PERIOD / 3) trim_a = 5'b11111;
    repeat (3) @(posedge clk);
    trim_b = 5'b10000;
    repeat (40) @(posedge clk);

    // reset in the middle of a conversion
    reset_pulse(3);
    repeat (80) @(posedge clk);
    reset_pulse(1);
    repeat (60) @(posedge clk);

    if (words_a < 20 || words_b < 20) fail($sformatf("too few words: %0d from A, %0d from B", words_a, words_b));
    $display("words_a = %0d", words_a);
    $display("words_b = %0d", words_b);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "sar_ctrl bench failed");
    $finish;
  end

endmodule
