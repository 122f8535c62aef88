`timescale 1ns/1ps

module blatune_tb;

  localparam realtime HALF = 62.5;
  localparam realtime EDGE_TOL = 2.0;
  localparam int      READY_CLOCKS = 128;
  localparam real     SETTLE_TOL = 5e-3;
  localparam real     GATE_MIN = 1.0;
  localparam real     GATE_MAX = 1.65;
  localparam logic [3:0] NOMINAL = 4'b1000;

  real vinp = 0.504;
  real vinn = 0.504;
  real iref = 0.0;
  real voutp, voutn, vcm;
  logic clk = 1'b0;
  logic en = 1'b1;
  logic [3:0] trim_pins = NOMINAL;
  wire ready;

  blatune dut (
    .vinp  (vinp),
    .vinn  (vinn),
    .voutp (voutp),
    .voutn (voutn),
    .vcm   (vcm),
    .clk   (clk),
    .iref  (iref),
    .en    (en),
    .trim  (trim_pins),
    .ready (ready)
  );

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  // clock, stopped on request at its present level
  bit clock_on = 1'b1;
  always #HALF if (clock_on) clk = ~clk;

  realtime t_posedge = -1.0, t_negedge = -1.0;
  int edges_since_release = 0;
  always @(posedge clk) begin
    t_posedge = $realtime;
    edges_since_release++;
  end
  always @(negedge clk) t_negedge = $realtime;

  wire enabled = en === 1'b1 && dut.bias_ok === 1'b1 && dut.clk_ok === 1'b1;

  // resets and ready held while any of the three is low
  int holds = 0;
  bit in_hold = 1'b0, hold_bad = 1'b0;
  realtime t_disabled = 0.0;
  always @(negedge enabled) t_disabled = $realtime;
  initial begin
    #10;
    forever begin
      if (!enabled) begin
        if (!in_hold) begin
          in_hold = 1'b1;
          hold_bad = 1'b0;
          holds++;
        end
        if ($realtime - t_disabled > EDGE_TOL &&
            !(dut.rst === 1'b1 && dut.rstb === 1'b0 && ready === 1'b0)) begin
          if (!hold_bad)
            $display("  rst %b rstb %b ready %b with en %b bias_ok %b clk_ok %b",
                     dut.rst, dut.rstb, ready, en, dut.bias_ok, dut.clk_ok);
          hold_bad = 1'b1;
        end
      end else if (in_hold) begin
        in_hold = 1'b0;
        if (hold_bad) fail("resets or ready not held while en, bias_ok or clk_ok was low");
      end
      #25;
    end
  end

  // release of both resets on one rising edge
  int releases = 0;
  realtime t_release = -1.0, t_rst_fall = -1.0, t_rstb_rise = -1.0;
  always @(negedge dut.rst) t_rst_fall = $realtime;
  always @(posedge dut.rstb) begin
    t_rstb_rise = $realtime;
    t_release = $realtime;
    edges_since_release = 0;
    releases++;
    if (!enabled) fail("resets released while en, bias_ok or clk_ok was low");
    if (!(t_posedge >= 0 && t_release - t_posedge <= EDGE_TOL && t_posedge > t_negedge))
      fail("resets not released on a rising clock edge");
    #(EDGE_TOL);
    if (dut.rst !== 1'b0 || t_rst_fall < t_rstb_rise - EDGE_TOL || t_rst_fall > t_rstb_rise + EDGE_TOL)
      fail($sformatf("rst and rstb not released together (rst fell at %0.3f ns, rstb rose at %0.3f ns)",
                     t_rst_fall, t_rstb_rise));
  end

  // gate lines, sampled once a clock at the same phase to leave out the clock ripple
  real vcp_phase = 0.0, vcn_phase = 0.0;
  bit range_bad = 1'b0;
  always @(posedge clk) begin
    #(HALF / 2);
    vcp_phase = dut.vcp;
    vcn_phase = dut.vcn;
    if (ready === 1'b1 && !range_bad &&
        !(vcp_phase >= GATE_MIN && vcp_phase <= GATE_MAX && vcn_phase >= GATE_MIN && vcn_phase <= GATE_MAX)) begin
      range_bad = 1'b1;
      fail($sformatf("gate lines outside %0.2f to %0.2f V in operation (vcp %0.4f V, vcn %0.4f V)",
                     GATE_MIN, GATE_MAX, vcp_phase, vcn_phase));
    end
  end

  // ready 128 clocks after the release
  int readies = 0;
  realtime t_ready = -1.0;
  real ready_vcp [$];
  real ready_vcn [$];
  always @(posedge ready) begin
    t_ready = $realtime;
    readies++;
    range_bad = 1'b0;
    if (dut.rstb !== 1'b1 || t_release < 0)
      fail("ready rose with the resets held");
    else if (edges_since_release != READY_CLOCKS)
      fail($sformatf("ready rose %0d clocks after the release", edges_since_release));
    if (!(t_posedge >= 0 && t_ready - t_posedge <= EDGE_TOL && t_posedge > t_negedge))
      fail("ready did not rise on a rising clock edge");
    if (dut.u_ctrl.trim !== trim_pins)
      fail($sformatf("trim %b at ready, pins %b", dut.u_ctrl.trim, trim_pins));
    ready_vcp.push_back(vcp_phase);
    ready_vcn.push_back(vcn_phase);
  end

  // counter still once ready is high
  realtime t_count = -1.0;
  always @(dut.u_ctrl.count) begin
    t_count = $realtime;
    #0.001;
    if (ready === 1'b1 && t_ready < t_count)
      fail("counter toggled after ready");
  end

  // trim register moves only on a rising edge
  always @(dut.u_ctrl.trim) begin
    if (enabled && !(t_posedge >= 0 && $realtime - t_posedge <= EDGE_TOL && t_posedge > t_negedge))
      fail($sformatf("trim changed to %b away from a rising clock edge", dut.u_ctrl.trim));
  end

  task automatic set_trim(input logic [3:0] code);
    @(negedge clk);
    #20 trim_pins = code;
    @(posedge clk);
    #5;
    if (dut.u_ctrl.trim !== code)
      fail($sformatf("trim %b, not %b, after the rising edge", dut.u_ctrl.trim, code));
  endtask

  task automatic wait_ready(input realtime limit, input string scenario);
    fork : wait_block
      begin
        wait (ready === 1'b1);
      end
      begin
        #(limit);
        fail($sformatf("%s: ready did not return within %0.1f us", scenario, limit / 1000.0));
      end
    join_any
    disable wait_block;
  endtask

  task automatic expect_counts(input string scenario, input int hold_count, input int release_count,
                               input int ready_count);
    if (holds != hold_count)
      fail($sformatf("%s: %0d reset episodes so far, expected %0d", scenario, holds, hold_count));
    if (releases != release_count)
      fail($sformatf("%s: %0d releases so far, expected %0d", scenario, releases, release_count));
    if (readies != ready_count)
      fail($sformatf("%s: %0d ready rises so far, expected %0d", scenario, readies, ready_count));
  endtask

  task automatic stop_clock(input logic level, input realtime length);
    if (level) @(posedge clk);
    else       @(negedge clk);
    clock_on = 1'b0;
    #(length);
    clock_on = 1'b1;
  endtask

  initial begin
    // supply start with en high and no bias current
    #1000;
    if (dut.bias_ok !== 1'b0) fail("bias_ok not low before iref flows");
    #4000 iref = 10e-6;
    wait_ready(40000, "supply start");
    expect_counts("supply start", 1, 1, 1);

    // trim steps
    #2000;
    set_trim(4'b1111);
    #3000;
    set_trim(4'b0000);
    #3000;
    set_trim(4'b0101);
    #3000;
    set_trim(NOMINAL);
    #3000;
    expect_counts("trim steps", 1, 1, 1);

    // clock stopped high
    stop_clock(1'b1, 5010);
    wait_ready(30000, "clock stopped high");
    expect_counts("clock stopped high", 2, 2, 2);
    #3000;

    // clock stopped low
    stop_clock(1'b0, 5010);
    wait_ready(30000, "clock stopped low");
    expect_counts("clock stopped low", 3, 3, 3);
    #3000;

    // enable toggled
    en = 1'b0;
    #2000 en = 1'b1;
    wait_ready(30000, "enable toggle");
    expect_counts("enable toggle", 4, 4, 4);

    // late values of the gate lines
    #15000;
    @(posedge clk);
    #(HALF);
    $display("late values: vcp %0.4f V, vcn %0.4f V", vcp_phase, vcn_phase);
    foreach (ready_vcp[i]) begin
      $display("ready %0d: vcp %0.4f V, vcn %0.4f V", i + 1, ready_vcp[i], ready_vcn[i]);
      if (!($abs(ready_vcp[i] - vcp_phase) <= SETTLE_TOL && $abs(ready_vcn[i] - vcn_phase) <= SETTLE_TOL))
        fail($sformatf("gate lines not settled within %0.0f mV at ready %0d", SETTLE_TOL * 1e3, i + 1));
    end
    if (ready_vcp.size() != 4) fail($sformatf("%0d ready rises recorded, expected 4", ready_vcp.size()));
    if (ready !== 1'b1) fail("ready low at the end of the run");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
