`timescale 1ns / 1ps

// The response bench's multi-tone on the model: 20 tones of 10 mV at
// multiples of 50 kHz with Schroeder phases, en at 1 us, 40 us, written every
// 5 ns in the response bench's columns; +trim sets the code.
module response_tb;
    `include "model_params.svh"

    localparam integer TONES = 20;
    localparam real SPACING_HZ = 50e3;

    real vinp, vinn, voutp, voutn, vcm, source, t;
    reg clk = 1'b0;
    reg en = 1'b0;
    wire ready;
    integer file, k;
    integer code = 8;
    reg [3:0] trim;

    blatune dut (
        .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn), .vcm(vcm),
        .clk(clk), .iref(10e-6), .en(en), .trim(trim), .ready(ready)
    );

    always #62.5 clk = ~clk;

    // the source moves on a finer grid than the model's step
    always #1 begin
        t = $realtime * 1e-9;
        source = 0.0;
        for (k = 1; k <= TONES; k = k + 1)
            source = source + 0.005 * $sin(2.0 * 3.14159265358979 * SPACING_HZ * k * t - 3.14159265358979 * k * (k - 1) / TONES);
        vinp = vcm + source;
        vinn = vcm - source;
    end

    initial begin
        void'($value$plusargs("trim=%d", code));
        trim = code;
        file = $fopen("model_response.dat", "w");
        #1000 en = 1'b1;
    end

    always #(STEP_NS) begin
        $fwrite(file, "%e %e %e %e %e %e %e %e\n", $realtime * 1e-9, vinp - vinn, $realtime * 1e-9, voutp - voutn,
                $realtime * 1e-9, dut.vcp, $realtime * 1e-9, dut.vcn);
        if ($realtime >= 40000.0) begin
            $fclose(file);
            $finish;
        end
    end
endmodule
