`timescale 1ns / 1ps

// Blatune as a real-number model: the filter and its tuning master in
// differential volts, the bias and the clock detector as delays, and the
// control logic itself. vinp and vinn are the source's open-circuit voltages,
// because the specified 2 x 100 ohm driver is part of INT1's input resistor.
module blatune (
`ifdef USE_POWER_PINS
    inout vdd,
    inout vss,
`endif
    input real vinp,
    input real vinn,
    output real voutp,
    output real voutn,
    output real vcm,
    input clk,
    input real iref,
    input en,
    input [3:0] trim,
    output ready
);
    `include "model_params.svh"

    wire powered;
`ifdef USE_POWER_PINS
    assign powered = (vdd === 1'b1) && (vss === 1'b0);
`else
    assign powered = 1'b1;
`endif

    reg bias_ok = 1'b0;
    reg clk_ok = 1'b0;
    real bias_on_ns = 0.0;
    real last_edge_ns = -1e9;
    real vin, vcp, vcn, vd, vgcm, y1, y2, y3;
    wire rst, rstb;
    wire [3:0] trim_q;

    // bias: bias_ok a fixed delay after en with iref flowing
    always #(STEP_NS) begin
        if (powered && en && iref > IREF_MIN)
            bias_on_ns = bias_on_ns + STEP_NS;
        else
            bias_on_ns = 0.0;
        bias_ok = bias_on_ns >= BIAS_DELAY_NS;
        clk_ok = bias_ok && ($realtime - last_edge_ns < CLK_TIMEOUT_NS);
    end

    // clkdet: every rising edge restarts its time-out
    always @(posedge clk) last_edge_ns = $realtime;

    tune_ctrl u_ctrl (
        .clk(clk),
        .en(en),
        .bias_ok(bias_ok),
        .clk_ok(clk_ok),
        .trim_in(trim),
        .rst(rst),
        .rstb(rstb),
        .trim(trim_q),
        .ready(ready)
    );

    tuner u_tuner (
        .clk(clk),
        .rst(rst !== 1'b0),
        .trim(trim_q),
        .vcp(vcp),
        .vcn(vcn),
        .vd(vd),
        .vgcm(vgcm)
    );

    filter u_filter (
        .vin(vin),
        .rst(rst !== 1'b0),
        .vcp(vcp),
        .vcn(vcn),
        .y1(y1),
        .y2(y2),
        .y3(y3)
    );

    always @* vin = vinp - vinn;

    // resets pull the outputs to vss
    always @* begin
        vcm = powered ? VCM : 0.0;
        if (!powered || rst !== 1'b0) begin
            voutp = 0.0;
            voutn = 0.0;
        end else begin
            voutp = VCM + y3 / 2;
            voutn = VCM - y3 / 2;
        end
    end
endmodule
