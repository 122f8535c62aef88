`timescale 1ns/1ps

module tune_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       bias_ok,
  input  logic       clk_ok,
  input  logic [3:0] trim_in,
  output logic       rst,
  output logic       rstb,
  output logic [3:0] trim,
  output logic       ready
);

  logic       clear_n;
  logic [1:0] sync;
  logic [6:0] count;

  // asynchronous clear, released through the synchroniser
  // always_comb rather than assign: it runs once at time zero, after the flops
  // wait on clear_n, so inputs that start low without an event still clear them
  always_comb clear_n = en & bias_ok & clk_ok;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) sync <= 2'b00;
    else          sync <= {sync[0], en};

  // both resets come from sync[1], so they move on the same edge
  assign rstb = sync[1];
  assign rst  = ~sync[1];

  // ready after 128 clocks, then the counter holds still
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)
      {ready, count} <= '0;
    else if (sync[1] && !ready)
      {ready, count} <= {ready, count} + 8'd1;

  // trim switches on the rising edge, ahead of the phi1 that sets the new unit's plates
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) trim <= 4'b0000;
    else          trim <= trim_in;

endmodule
