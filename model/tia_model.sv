// ----------------------------------------------------------------------------
// tia_model.sv : TIA transimpedance with two poles a range
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module tia_model #(
    parameter real STEP_S = 200e-12
) (
    input  logic clock,
    input  logic enable,
    input  logic low_range,
    input  real  current_a,
    input  real  zt_high,
    input  real  f0_high,
    input  real  q_high,
    input  real  zt_low,
    input  real  f0_low,
    input  real  q_low,
    output real  vout_v
);

    localparam real PI = 3.141592653589793;

    // =========================================================================
    // Biquad coefficients
    // =========================================================================
    // Bilinear transform prewarped at w0, so the pole frequency and Q carry
    // over exactly. The parameters are read at time zero, so both ranges are
    // computed on the first step.

    bit  ready = 0;
    real b_high, a1_high, a2_high;
    real b_low, a1_low, a2_low;
    real w0, c, norm;

    task coefficients(input real zt, input real f0, input real q, output real b, output real a1, output real a2);
        w0   = 2.0 * PI * f0;
        c    = w0 / $tan(w0 * STEP_S / 2.0);
        norm = c * c + c * w0 / q + w0 * w0;
        b    = zt * w0 * w0 / norm;
        a1   = 2.0 * (w0 * w0 - c * c) / norm;
        a2   = (c * c - c * w0 / q + w0 * w0) / norm;
    endtask

    // =========================================================================
    // Difference equation
    // =========================================================================

    real x1 = 0.0, x2 = 0.0, y1 = 0.0, y2 = 0.0;
    real y = 0.0;

    initial vout_v = 0.0;

    always @(posedge clock) begin
        if (!ready) begin
            coefficients(zt_high, f0_high, q_high, b_high, a1_high, a2_high);
            coefficients(zt_low, f0_low, q_low, b_low, a1_low, a2_low);
            ready = 1;
        end

        if (!enable) begin
            x1 = 0.0; x2 = 0.0; y1 = 0.0; y2 = 0.0;
            y  = 0.0;
        end else begin
            // y'' + (w0/Q) y' + w0^2 y = Zt w0^2 i
            if (low_range)
                y = b_low * (current_a + 2.0 * x1 + x2) - a1_low * y1 - a2_low * y2;
            else
                y = b_high * (current_a + 2.0 * x1 + x2) - a1_high * y1 - a2_high * y2;
            x2 = x1; x1 = current_a;
            y2 = y1; y1 = y;
        end
        vout_v <= y;
    end

endmodule
