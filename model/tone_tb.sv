`timescale 1ns / 1ps

// A tone on the model: +tone_hz, +peak_v (each source side), +stop_us and
// +trim from the command line, written every step as the tone bench writes.
module tone_tb;
    `include "model_params.svh"

    real tone_hz = 100e3;
    real peak_v = 0.206;
    real stop_us = 60.0;
    integer code = 8;

    real vinp, vinn, voutp, voutn, vcm, source;
    reg clk = 1'b0;
    reg en = 1'b0;
    reg [3:0] trim;
    wire ready;
    integer file;

    blatune dut (
        .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn), .vcm(vcm),
        .clk(clk), .iref(10e-6), .en(en), .trim(trim), .ready(ready)
    );

    always #62.5 clk = ~clk;

    always #1 begin
        source = peak_v * $sin(2.0 * 3.14159265358979 * tone_hz * $realtime * 1e-9);
        vinp = vcm + source;
        vinn = vcm - source;
    end

    initial begin
        void'($value$plusargs("tone_hz=%f", tone_hz));
        void'($value$plusargs("peak_v=%f", peak_v));
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("trim=%d", code));
        trim = code;
        file = $fopen("tone.dat", "w");
        #1000 en = 1'b1;
    end

    always #(STEP_NS) begin
        $fwrite(file, "%e %e %e %e %e %e\n", $realtime * 1e-9, voutp - voutn, $realtime * 1e-9, dut.vcp,
                $realtime * 1e-9, dut.vcn);
        if ($realtime >= stop_us * 1000.0) begin
            $fclose(file);
            $finish;
        end
    end
endmodule
