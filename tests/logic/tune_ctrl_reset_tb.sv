`timescale 1ns/1ps

module tune_ctrl_reset_tb;

  localparam int CASES = 3;
  localparam realtime HALF = 62.5;

  logic             clk = 1'b0;
  logic             clk_gated = 1'b0;
  logic [CASES-1:0] en = 3'b011;
  logic [CASES-1:0] bias_ok = 3'b000;
  logic [CASES-1:0] clk_ok = 3'b101;
  logic [3:0]       trim_in [CASES] = '{4'b1000, 4'b0111, 4'b1111};
  logic [CASES-1:0] rst, rstb, ready;
  logic [3:0]       trim [CASES];
  logic [CASES-1:0] case_clk;
  logic             gate = 1'b0;

  int unknowns = 0;
  int checks = 0;
  int expected = 0;

  always #HALF clk = ~clk;

  // case 1 sees the clock only once clk_ok rises
  always @(clk) clk_gated = clk & gate;

  assign case_clk = {clk, clk_gated, clk};

  for (genvar i = 0; i < CASES; i++) begin : dut
    tune_ctrl u_ctrl (
      .clk     (case_clk[i]),
      .en      (en[i]),
      .bias_ok (bias_ok[i]),
      .clk_ok  (clk_ok[i]),
      .trim_in (trim_in[i]),
      .rst     (rst[i]),
      .rstb    (rstb[i]),
      .trim    (trim[i]),
      .ready   (ready[i])
    );
  end

  task automatic check(input int index, input string label);
    logic [6:0] outputs;
    int count;
    outputs = {rst[index], rstb[index], trim[index], ready[index]};
    count = 0;
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if ($isunknown(outputs[bit_index])) count++;
    if (count != 0)
      $display("case %0d, %s: %0d unknown outputs (rst %b rstb %b trim %b ready %b)",
               index, label, count, rst[index], rstb[index], trim[index], ready[index]);
    unknowns += count;
    checks++;
  endtask

  // the inputs start at their levels with no event at time zero
  // case 0: en high, clock running, bias_ok rising later
  // case 1: en high, no clock edge until clk_ok rises
  // case 2: en low, clock running, en rising later
  initial begin
    expected = 9;

    #1000;
    check(0, "bias_ok low, clock running");
    check(1, "bias_ok low, no clock");
    check(2, "en low, clock running");

    #2000 bias_ok[0] = 1'b1;
    #1000;
    check(0, "after release");

    clk_ok[1] = 1'b1;
    gate = 1'b1;
    #1000 bias_ok[1] = 1'b1;
    bias_ok[2] = 1'b1;
    #1000;
    check(1, "after release");
    check(2, "bias_ok high, en low");

    en[2] = 1'b1;
    #20000;
    check(0, "after ready");
    check(1, "after ready");
    check(2, "after ready");

    if (checks != expected) begin
      $display("%0d of %0d checks ran", checks, expected);
      $fatal(1);
    end
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
