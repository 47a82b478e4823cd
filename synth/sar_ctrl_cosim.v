`timescale 1ps / 1ps

// The ivlng shim packs each port into one 32-bit word, so the 42 outputs
// are split over two vectors. Bit order in the d_cosim instance follows the
// port order here, most significant bit first.
module sar_ctrl_cosim (
    input  wire [27:0] d_in,
    output wire [21:0] d_fast,
    output wire [19:0] d_slow
);

  wire       clk    = d_in[27];
  wire       rst_n  = d_in[26];
  wire [4:0] trim_a = d_in[25:21];
  wire [4:0] trim_b = d_in[20:16];
  wire [7:0] bits_a = d_in[15:8];
  wire [7:0] bits_b = d_in[7:0];

  wire [1:0] win_a, win_b;
  wire [7:0] sel_a, sel_b;
  wire       rst_a, rst_b;
  wire [4:0] aux_a, aux_b;
  wire [7:0] data;
  wire       valid, channel;

  sar_ctrl logic_core (
      .clk(clk), .rst_n(rst_n), .trim_a(trim_a), .trim_b(trim_b),
      .bits_a(bits_a), .bits_b(bits_b),
      .win_a(win_a), .win_b(win_b), .sel_a(sel_a), .sel_b(sel_b),
      .rst_a(rst_a), .rst_b(rst_b), .aux_a(aux_a), .aux_b(aux_b),
      .data(data), .valid(valid), .channel(channel)
  );

  assign d_fast = {win_a, win_b, sel_a, sel_b, rst_a, rst_b};
  assign d_slow = {aux_a, aux_b, data, valid, channel};

endmodule
