`timescale 1ns / 1ps

// The leapfrog ladder in differential volts: three R-MOSFET-C integrators,
// each with its input resistors into node X, the quad (Gp from X to the
// summing node S, Gn from X to the dump node), the phase-lead device and the
// integrating capacitor from S to the output, the op amp's input capacitance
// on S, and the op amp with two poles.
// INT1 sums -vin, y1 and y2, INT2 sums -y1 and y3, INT3 sums -y2 and y3,
// because every positive input crosses over on its way to X.
module filter (
    input real vin,
    input rst,
    input real vcp,
    input real vcn,
    output real y1,
    output real y2,
    output real y3
);
    `include "model_params.svh"

    localparam integer N = 12;
    localparam real H = STEP_NS * 1e-9;

    // per integrator: capacitor voltage (mid node less output), S, op-amp poles
    real x [0:N-1];
    real rate [0:N-1];
    real rate_old [0:N-1];
    real rate_new [0:N-1];
    real jacobian [0:N*N-1];
    real delta [0:N-1];

    // conductances frozen over a step
    real gp [0:2];
    real gn [0:2];
    real gl [0:2];
    real vds_p [0:2];
    real vds_n [0:2];

    real vin_old, vin_now;
    integer i, j;

    function automatic real output_of(input integer k);
        if (IDEAL_OPAMPS)
            output_of = -x[4 * k];
        else
            output_of = x[4 * k + 3];
    endfunction

    // rates of one integrator from the driving current Iw = sum G w, and the
    // X and S voltages for the quad's cubic term
    task automatic integrator(input integer k, input real g_in, input real i_in,
                              input real capacitance, input real summing_capacitance,
                              input real a0, input real w1, input real w2, input integer store);
        real vc, y, vx, vs, current, quad_current, a11, a12, a21, a22, r2, det;
        vc = x[4 * k];
        y = output_of(k);
        rate[4 * k + 1] = 0.0;
        if (IDEAL_OPAMPS) begin
            vs = 0.0;
            vx = i_in / (g_in + gp[k] + gn[k]);
            current = gp[k] * vx;
        end else if (summing_capacitance > 0.0) begin
            vs = x[4 * k + 1];
            vx = (i_in + gp[k] * vs) / (g_in + gp[k] + gn[k]);
            quad_current = gp[k] * (vx - vs);
            current = gl[k] * (vs - y - vc);
            rate[4 * k + 1] = (quad_current - current) / summing_capacitance;
        end else begin
            a11 = g_in + gp[k] + gn[k];
            a12 = -gp[k];
            a21 = gp[k];
            a22 = -(gp[k] + gl[k]);
            r2 = -gl[k] * (y + vc);
            det = a11 * a22 - a12 * a21;
            vx = (i_in * a22 - a12 * r2) / det;
            vs = (a11 * r2 - a21 * i_in) / det;
            current = gl[k] * (vs - y - vc);
        end
        rate[4 * k] = current / capacitance;
        if (IDEAL_OPAMPS) begin
            rate[4 * k + 2] = 0.0;
            rate[4 * k + 3] = 0.0;
        end else begin
            rate[4 * k + 2] = w1 * (-a0 * vs - x[4 * k + 2]);
            rate[4 * k + 3] = w2 * (x[4 * k + 2] - x[4 * k + 3]);
        end
        if (store) begin
            vds_p[k] = (vx - vs) / 2;
            vds_n[k] = vx / 2;
        end
    endtask

    task automatic rates(input real source, input integer store);
        real o1, o2, o3;
        o1 = output_of(0);
        o2 = output_of(1);
        o3 = output_of(2);
        integrator(0, 1.0 / INT1_R_VIN + 1.0 / INT1_R_Y1 + 1.0 / INT1_R_Y2,
                   -source / INT1_R_VIN + o1 / INT1_R_Y1 + o2 / INT1_R_Y2,
                   INT1_C, INT1_CS, INT1_A0, INT1_W1, INT1_W2, store);
        integrator(1, 1.0 / INT2_R_Y1 + 1.0 / INT2_R_Y3,
                   -o1 / INT2_R_Y1 + o3 / INT2_R_Y3,
                   INT2_C, INT2_CS, INT2_A0, INT2_W1, INT2_W2, store);
        integrator(2, 1.0 / INT3_R_Y2 + 1.0 / INT3_R_Y3,
                   -o2 / INT3_R_Y2 + o3 / INT3_R_Y3,
                   INT3_C, INT3_CS, INT3_A0, INT3_W1, INT3_W2, store);
    endtask

    // quads and lead devices at the gate lines, each with its source at its
    // own summing node's level, and the cubic term at last step's Vds
    task automatic conductances;
        gp[0] = int1_gp(vcp) * (1.0 + QUAD_K3P * vds_p[0] * vds_p[0]);
        gp[1] = int2_gp(vcp) * (1.0 + QUAD_K3P * vds_p[1] * vds_p[1]);
        gp[2] = int3_gp(vcp) * (1.0 + QUAD_K3P * vds_p[2] * vds_p[2]);
        gn[0] = int1_gn(vcn) * (1.0 + QUAD_K3N * vds_n[0] * vds_n[0]);
        gn[1] = int2_gn(vcn) * (1.0 + QUAD_K3N * vds_n[1] * vds_n[1]);
        gn[2] = int3_gn(vcn) * (1.0 + QUAD_K3N * vds_n[2] * vds_n[2]);
        gl[0] = int1_lead(vcp);
        gl[1] = int2_lead(vcp);
        gl[2] = int3_lead(vcp);
    endtask

    // (I - H/2 J) delta = H/2 (f(x, u_old) + f(x, u_new)), then x += delta
    task automatic trapezoidal_step(input real source_old, input real source_new);
        real saved, pivot, factor, sum, eps;
        integer row, column, k, best;
        rates(source_old, 1);
        for (i = 0; i < N; i = i + 1) rate_old[i] = rate[i];
        rates(source_new, 0);
        for (i = 0; i < N; i = i + 1) rate_new[i] = rate[i];

        for (j = 0; j < N; j = j + 1) begin
            saved = x[j];
            eps = 1e-6;
            x[j] = saved + eps;
            rates(source_new, 0);
            x[j] = saved;
            for (i = 0; i < N; i = i + 1)
                jacobian[i * N + j] = ((i == j) ? 1.0 : 0.0) - H / 2 * (rate[i] - rate_new[i]) / eps;
        end
        for (i = 0; i < N; i = i + 1) delta[i] = H / 2 * (rate_old[i] + rate_new[i]);

        // gaussian elimination with partial pivoting
        for (column = 0; column < N; column = column + 1) begin
            best = column;
            for (row = column + 1; row < N; row = row + 1)
                if (abs_real(jacobian[row * N + column]) > abs_real(jacobian[best * N + column])) best = row;
            if (best != column) begin
                for (k = 0; k < N; k = k + 1) begin
                    saved = jacobian[column * N + k];
                    jacobian[column * N + k] = jacobian[best * N + k];
                    jacobian[best * N + k] = saved;
                end
                saved = delta[column];
                delta[column] = delta[best];
                delta[best] = saved;
            end
            pivot = jacobian[column * N + column];
            for (row = column + 1; row < N; row = row + 1) begin
                factor = jacobian[row * N + column] / pivot;
                for (k = column; k < N; k = k + 1)
                    jacobian[row * N + k] = jacobian[row * N + k] - factor * jacobian[column * N + k];
                delta[row] = delta[row] - factor * delta[column];
            end
        end
        for (row = N - 1; row >= 0; row = row - 1) begin
            sum = delta[row];
            for (k = row + 1; k < N; k = k + 1) sum = sum - jacobian[row * N + k] * delta[k];
            delta[row] = sum / jacobian[row * N + row];
        end

        for (i = 0; i < N; i = i + 1) x[i] = x[i] + delta[i];
        limit(0, INT1_LIMIT);
        limit(1, INT2_LIMIT);
        limit(2, INT3_LIMIT);
    endtask

    task automatic limit(input integer k, input real swing);
        if (!IDEAL_OPAMPS) begin
            if (x[4 * k + 2] > swing) x[4 * k + 2] = swing;
            if (x[4 * k + 2] < -swing) x[4 * k + 2] = -swing;
            if (x[4 * k + 3] > swing) x[4 * k + 3] = swing;
            if (x[4 * k + 3] < -swing) x[4 * k + 3] = -swing;
        end
    endtask

    function automatic real abs_real(input real value);
        abs_real = value < 0.0 ? -value : value;
    endfunction

    initial begin
        for (i = 0; i < N; i = i + 1) x[i] = 0.0;
        for (i = 0; i < 3; i = i + 1) begin
            vds_p[i] = 0.0;
            vds_n[i] = 0.0;
        end
        vin_old = 0.0;
        y1 = 0.0;
        y2 = 0.0;
        y3 = 0.0;
    end

    // outputs and summing nodes pulled to vss empty every capacitor
    always #(STEP_NS) begin
        vin_now = vin;
        if (rst) begin
            for (i = 0; i < N; i = i + 1) x[i] = 0.0;
        end else begin
            conductances();
            trapezoidal_step(vin_old, vin_now);
        end
        vin_old = vin_now;
        y1 = output_of(0);
        y2 = output_of(1);
        y3 = output_of(2);
    end
endmodule
