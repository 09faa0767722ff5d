// Envelope detector pair as a power law with one output pole.
`timescale 1ns / 1ps

module detector #(
    parameter real step_s = 10e-9
) (
    input  logic clk,
    input  real  power_w,
    input  real  noise_v,
    input  real  reference_dbm,
    input  real  step_v,
    input  real  exponent,
    input  real  pole_hz,
    output real  det_v
);

    localparam real pi = 3.14159265358979323846;

    real reference_w;
    real settled_v;
    real alpha;

    always_comb reference_w = 1e-3 * $pow(10.0, reference_dbm / 10.0);
    always_comb alpha = 1.0 - $exp(-2.0 * pi * pole_hz * step_s);

    // STEP FOR THE PRESENT POWER
    always_comb begin
        if (power_w > 0.0)
            settled_v = step_v * $pow(power_w / reference_w, exponent);
        else
            settled_v = 0.0;
    end

    // OUTPUT POLE
    always @(posedge clk)
        det_v <= det_v + (settled_v + noise_v - det_v) * alpha;

endmodule
