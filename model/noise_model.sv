// ----------------------------------------------------------------------------
// noise_model.sv : seeded input-referred noise current, a + b f^2
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module noise_model #(
    parameter real STEP_S = 200e-12
) (
    input  logic   clock,
    input  logic   enable,
    input  logic   low_range,
    input  integer seed,
    input  real    white_high,
    input  real    rise_high,
    input  real    white_low,
    input  real    rise_low,
    output real    noise_a
);

    localparam real PI = 3.141592653589793;

    // =========================================================================
    // Shaping coefficients
    // =========================================================================
    // i[n] = c0 g[n] - c1 g[n-1] for unit Gaussian g held over each step has
    // the one-sided density 2 dt ((c0 - c1)^2 + 2 c0 c1 (1 - cos(2 pi f dt))),
    // which is a + b f^2 below a tenth of the step rate when
    // 2 dt (c0 - c1)^2 = a and 2 dt c0 c1 (2 pi dt)^2 = b.

    bit  ready = 0;
    real c0_high, c1_high, c0_low, c1_low;

    task coefficients(input real white, input real rise, output real c0, output real c1);
        real root_white, product;
        root_white = $sqrt(white / (2.0 * STEP_S));
        product    = rise / (2.0 * STEP_S * (2.0 * PI * STEP_S) ** 2);
        c0         = (root_white + $sqrt(root_white * root_white + 4.0 * product)) / 2.0;
        c1         = c0 - root_white;
    endtask

    // =========================================================================
    // Samples
    // =========================================================================
    // $dist_normal follows the standard's own algorithm, so a seed gives the
    // same record on every simulator. Its integer result is scaled by 1e-6.

    integer state;
    real    gaussian, previous = 0.0;

    initial noise_a = 0.0;

    always @(posedge clock) begin
        if (!ready) begin
            coefficients(white_high, rise_high, c0_high, c1_high);
            coefficients(white_low, rise_low, c0_low, c1_low);
            state = seed;
            ready = 1;
        end

        if (!enable) begin
            previous = 0.0;
            noise_a <= 0.0;
        end else begin
            gaussian = $dist_normal(state, 0, 1000000) * 1e-6;
            // i = i_white + d(w)/dt, with i_white of density a and w of b / (2 pi)^2
            if (low_range)
                noise_a <= c0_low * gaussian - c1_low * previous;
            else
                noise_a <= c0_high * gaussian - c1_high * previous;
            previous = gaussian;
        end
    end

endmodule
