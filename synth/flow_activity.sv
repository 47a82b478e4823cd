`timescale 1ps / 1ps

module flow_activity;

  localparam int PERIOD = 4000;
  localparam int SETTLE_WORDS = 4;
  localparam int WORDS = 100;
  localparam real SINE_HZ = 7.0 / 64.0 * 50.0e6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [4:0] trim_a = 5'd16, trim_b = 5'd16;
  logic [7:0] bits_a, bits_b;
  logic [1:0] win_a, win_b;
  logic [7:0] sel_a, sel_b;
  logic       rst_a, rst_b;
  logic [4:0] aux_a, aux_b;
  logic [7:0] data;
  logic       valid, channel;

  sar_ctrl logic_core (.*);

  always #(PERIOD / 2) clk = ~clk;

  // phase generator registers, bit cells and comparator
  logic       track_a = 1'b1, track_b = 1'b1;
  logic       convert_a = 1'b0, convert_b = 1'b0;
  logic [7:0] cells_a = 8'h80, cells_b = 8'h80;
  logic [7:0] held_a = 8'h00, held_b = 8'h00;

  function automatic logic [7:0] sine_code(input time at);
    real value = 127.5 + 126.0 * $sin(2.0 * 3.14159265358979 * SINE_HZ * at * 1.0e-12);
    return 8'($rtoi(value));
  endfunction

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

  always @(posedge clk) begin
    if (track_a && win_a[0] === 1'b0) held_a = sine_code($time);
    if (track_b && win_b[0] === 1'b0) held_b = sine_code($time);
    track_a   <= win_a[0];
    track_b   <= win_b[0];
    convert_a <= win_a[1];
    convert_b <= win_b[1];
  end

  always @(negedge clk) begin
    if (convert_a) cells_a <= #300 decide(cells_a, sel_a, held_a);
    if (convert_b) cells_b <= #300 decide(cells_b, sel_b, held_b);
    if (rst_a) cells_a <= #100 8'h80;
    if (rst_b) cells_b <= #100 8'h80;
  end

  assign bits_a = cells_a;
  assign bits_b = cells_b;

  // words against the held codes
  int words = 0;
  int wrong = 0;

  always @(posedge clk) begin
    #(PERIOD / 4);
    if (valid === 1'b1) begin
      words++;
      if (data !== (channel ? held_b : held_a)) wrong++;
    end
  end

  initial begin
    repeat (3) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // activity of whole conversions only, after both channels run
    wait (words == SETTLE_WORDS);
    @(posedge clk);
    $dumpfile("build/flow/activity.vcd");
    $dumpvars(0, logic_core);
    repeat (WORDS * 5) @(posedge clk);
    $dumpflush;

    $display("words = %0d", words - SETTLE_WORDS);
    $display("wrong_words = %0d", wrong);
    if (wrong != 0 || words < WORDS + SETTLE_WORDS)
      $fatal(1, "the routed netlist does not convert");
    $finish;
  end

endmodule
