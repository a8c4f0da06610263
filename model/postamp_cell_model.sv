// ----------------------------------------------------------------------------
// postamp_cell_model.sv : one CML cell, gain, limit and pole
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module postamp_cell_model #(
    parameter real STEP_S = 200e-12
) (
    input  logic clock,
    input  logic enable,
    input  real  vin_v,
    input  real  gain,
    input  real  pole_hz,
    input  real  limit_v,
    output real  vout_v
);

    // Exact for an input held over the step
    real alpha, pole_used = 0.0;
    real y = 0.0;
    real drive;

    initial vout_v = 0.0;

    always @(posedge clock) begin
        if (pole_hz != pole_used) begin
            pole_used = pole_hz;
            alpha     = 1.0 - $exp(-2.0 * 3.141592653589793 * pole_hz * STEP_S);
        end

        if (!enable) begin
            y = 0.0;
        end else begin
            // The pair's tanh limits the current, the load's RC sets the pole.
            drive = limit_v * $tanh(gain * vin_v / limit_v);
            // y' = 2 pi fp (L tanh(A x / L) - y)
            y = y + alpha * (drive - y);
        end
        vout_v <= y;
    end

endmodule
