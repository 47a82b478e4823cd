`timescale 1ps / 1ps

module tb_reset;

  localparam int PERIOD = 4000;
  localparam int CONVERSIONS = 6;
  localparam int OUTPUTS = 42;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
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

  // phase generator registers and bit cells, deciding a fixed pattern
  logic       convert_a = 1'b0, convert_b = 1'b0;
  logic [7:0] cells_a, cells_b;

  function automatic logic [7:0] decide(input logic [7:0] cells, input logic [7:0] sel,
                                        input logic [7:0] held);
    logic [7:0] next = cells;
    for (int i = 7; i >= 0; i--)
      if (sel[i] === 1'b1) begin
        next[i] = held[i];
        if (i > 0) next[i-1] = 1'b1;
      end
    return next;
  endfunction

  always @(posedge clk) begin
    convert_a <= win_a[1];
    convert_b <= win_b[1];
  end

  always @(negedge clk) begin
    if (convert_a === 1'b1) cells_a <= #300 decide(cells_a, sel_a, 8'h5a);
    if (convert_b === 1'b1) cells_b <= #300 decide(cells_b, sel_b, 8'ha5);
    if (rst_a === 1'b1) cells_a <= #100 8'h80;
    if (rst_b === 1'b1) cells_b <= #100 8'h80;
  end

  assign bits_a = cells_a;
  assign bits_b = cells_b;

  // output bits found unknown at least once, checked before every clock edge
  logic [OUTPUTS-1:0] outputs, unknown = '0;
  int checks = 0;
  bit watching = 1'b0;

  assign outputs = {win_a, win_b, sel_a, sel_b, rst_a, rst_b, aux_a, aux_b, data, valid, channel};

  always @(clk) begin
    #(PERIOD / 2 - 100);
    if (watching) begin
      checks++;
      for (int position = 0; position < OUTPUTS; position++)
        if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1) unknown[position] = 1'b1;
    end
  end

  int count;

  // The netlist starts unknown, with the clock running and reset neither asserted nor released.
  initial begin
    #(2 * PERIOD + PERIOD / 3);
    rst_n = 1'b0;
    #(PERIOD / 4);
    watching = 1'b1;
    #(3 * PERIOD);
    rst_n = 1'b1;
    #(CONVERSIONS * 10 * PERIOD);

    count = 0;
    for (int position = 0; position < OUTPUTS; position++) count += unknown[position];
    $display("unknown_bits = %b", unknown);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
