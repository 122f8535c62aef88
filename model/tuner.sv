`timescale 1ns / 1ps

// The tuning master: the replica (Rm into a quad whose vcp devices feed the
// master's summing nodes) charges the master integrator continuously, each
// phi2 removes C1 dV/2 from each side, scaled by the charge factor that the
// master run measured at that code, and the F loop integrates the replica's
// X difference against dV/Fm on vgcm. The gate drivers make
// vcp, vcn = vgcm +/- k vd, each followed by its gate RC.
module tuner (
    input clk,
    input rst,
    input [3:0] trim,
    output real vcp,
    output real vcn,
    output real vd,
    output real vgcm
);
    `include "model_params.svh"

    localparam real H = STEP_NS * 1e-9;

    real vxm, gp, gn, replica_current, drive_p, drive_n, gate_follow;
    integer k;

    function automatic real clamp(input real value, input real low, input real high);
        clamp = value < low ? low : (value > high ? high : value);
    endfunction

    // one side of the replica at its own Vds, which the slave quads don't carry
    task automatic replica;
        vxm = DV / 2 / FM;
        for (k = 0; k < 4; k = k + 1) begin
            gp = quad_gp(vcp) * (1.0 + QUAD_K3P * vxm * vxm);
            gn = quad_gn(vcn) * (1.0 + QUAD_K3N * vxm * vxm);
            vxm = DV / 2 / (1.0 + RM * (gp + gn));
        end
        replica_current = gp * vxm;
    endtask

    initial begin
        vd = 0.0;
        vgcm = VSTART;
        vcp = VSTART;
        vcn = VSTART;
        gate_follow = 1.0 - $exp(-H / GATE_TAU);
    end

    always #(STEP_NS) begin
        if (rst) begin
            vd = 0.0;
            vgcm = VSTART;
            vcp = VSTART;
            vcn = VSTART;
        end else begin
            replica();

            // excess charge into smp lowers ctlp and raises ctln
            vd = clamp(vd - 2.0 * replica_current * H / CINT, -CTL_LIMIT, CTL_LIMIT);
            vgcm = clamp(vgcm + H * F_RATE * (2.0 * vxm - DV / FM), 0.0, VDD);

            drive_p = clamp(vgcm + GATE_GAIN * vd, 0.0, VDD);
            drive_n = clamp(vgcm - GATE_GAIN * vd, 0.0, VDD);
            vcp = vcp + gate_follow * (drive_p - vcp);
            vcn = vcn + gate_follow * (drive_n - vcn);
        end
    end

    // phi2 begins as clk falls; clkgen holds both phases low in reset
    always @(negedge clk)
        if (!rst) vd = clamp(vd + 2.0 * c1_charge_factor(trim) * c1_farad(trim) * (DV / 2) / CINT, -CTL_LIMIT, CTL_LIMIT);
endmodule
