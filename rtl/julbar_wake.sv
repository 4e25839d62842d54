// Clock qualifier that raises clk_ok and sequences sleep entry.
`timescale 1ns / 1ps

module julbar_wake (
    input  logic clk,     // CLK_DIV8
    input  logic pd,
    input  logic det,
    output logic clk_ok,
    output logic sleep
);

  // CLEAR
  // The divided clock stops with the oscillator, so pd and a low det must
  // clear every register without a clock edge.
  logic clear_n;
  assign clear_n = ~pd & det;

  // SYNCHRONISER
  // The release of clear_n is asynchronous to clk, so a constant one is
  // shifted through two stages before the counter may start.
  logic [1:0] sync;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  // QUALIFIER COUNT
  // 64 counts (238 ns at 269 MHz) rather than 32, because at VTUNE 0.2 V the
  // tune tail is still slewing when DET rises and TANK is 1.2 dB short at ff.
  logic [5:0] count;
  logic       ok;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      count <= 6'd0;
      ok    <= 1'b0;
    end else if (sync[1] && !ok) begin
      count <= count + 6'd1;
      if (count == 6'd63) ok <= 1'b1;
    end

  // OUTPUTS
  assign clk_ok = ok;
  assign sleep  = pd & ~ok;

endmodule
