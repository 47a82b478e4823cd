`timescale 1ps / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] trim_a,
    input  logic [4:0] trim_b,
    input  logic [7:0] bits_a,
    input  logic [7:0] bits_b,
    output logic [1:0] win_a,
    output logic [1:0] win_b,
    output logic [7:0] sel_a,
    output logic [7:0] sel_b,
    output logic       rst_a,
    output logic       rst_b,
    output logic [4:0] aux_a,
    output logic [4:0] aux_b,
    output logic [7:0] data,
    output logic       valid,
    output logic       channel
);

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // phase counter
  logic [3:0] count;
  logic [3:0] count_next;
  logic [3:0] phase_a, phase_b;
  logic [3:0] phase_a_next, phase_b_next;

  function automatic logic [3:0] plus_five(input logic [3:0] value);
    return (value >= 4'd5) ? value - 4'd5 : value + 4'd5;
  endfunction

  function automatic logic [7:0] pointer(input logic [3:0] phase);
    return (phase <= 4'd7) ? (8'h80 >> phase) : 8'h00;
  endfunction

  assign count_next   = (count == 4'd9) ? 4'd0 : count + 4'd1;
  assign phase_a      = count;
  assign phase_b      = plus_five(count);
  assign phase_a_next = count_next;
  assign phase_b_next = plus_five(count_next);

  // Both channels hold from reset until their own first tracking window,
  // because the boost capacitors of the input switches charge only while
  // a channel holds. The counter leaves reset in channel A's cycle 7, so
  // every sample, A's first among them, tracks for cycles 8 and 9.
  logic run_a, run_b;
  logic run_a_next, run_b_next;

  assign run_a_next = run_a | (phase_a == 4'd8);
  assign run_b_next = run_b | (phase_b == 4'd8);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count <= 4'd7;
      run_a <= 1'b0;
      run_b <= 1'b0;
    end else begin
      count <= count_next;
      run_a <= run_a_next;
      run_b <= run_b_next;
    end

  // pointers
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sel_a <= 8'h00;
      sel_b <= 8'h00;
    end else begin
      sel_a <= run_a_next ? pointer(phase_a_next) : 8'h00;
      sel_b <= run_b_next ? pointer(phase_b_next) : 8'h00;
    end

  // trim synchronisers
  logic [4:0] trim_a_meta, trim_a_sync, trim_a_last;
  logic [4:0] trim_b_meta, trim_b_sync, trim_b_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trim_a_meta <= 5'd0;
      trim_a_sync <= 5'd0;
      trim_a_last <= 5'd0;
      trim_b_meta <= 5'd0;
      trim_b_sync <= 5'd0;
      trim_b_last <= 5'd0;
    end else begin
      trim_a_meta <= trim_a;
      trim_a_sync <= trim_a_meta;
      trim_a_last <= trim_a_sync;
      trim_b_meta <= trim_b;
      trim_b_sync <= trim_b_meta;
      trim_b_last <= trim_b_sync;
    end

  // windows, cell reset and aux enables on the falling edge
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      win_a <= 2'b00;
      win_b <= 2'b00;
      rst_a <= 1'b1;
      rst_b <= 1'b1;
      aux_a <= 5'd0;
      aux_b <= 5'd0;
    end else begin
      win_a[0] <= phase_a == 4'd7 || phase_a == 4'd8;
      win_a[1] <= run_a && phase_a != 4'd7 && phase_a != 4'd8;
      win_b[0] <= phase_b == 4'd7 || phase_b == 4'd8;
      win_b[1] <= run_b && phase_b != 4'd7 && phase_b != 4'd8;
      rst_a    <= !run_a || phase_a == 4'd8;
      rst_b    <= !run_b || phase_b == 4'd8;

      // A code that is still moving between synchroniser stages is not
      // loaded, because bits arriving in different cycles would pass
      // through an unrelated code for one conversion.
      if (phase_a == 4'd1 && trim_a_sync == trim_a_last) aux_a <= trim_a_sync;
      if (phase_b == 4'd1 && trim_b_sync == trim_b_last) aux_b <= trim_b_sync;
    end

  // output word
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      data    <= 8'h00;
      valid   <= 1'b0;
      channel <= 1'b0;
    end else if (run_a && phase_a == 4'd7) begin
      data    <= bits_a;
      valid   <= 1'b1;
      channel <= 1'b0;
    end else if (run_b && phase_b == 4'd7) begin
      data    <= bits_b;
      valid   <= 1'b1;
      channel <= 1'b1;
    end else begin
      valid   <= 1'b0;
    end

endmodule
