// Capacitively coupled amplifier as a band-pass with a clamped output.
`timescale 1ns / 1ps

module amplifier #(
    parameter real step_s = 10e-9
) (
    input  logic clk,
    input  logic rst,
    input  real  det_v,
    input  real  gain,
    input  real  low_hz,
    input  real  high_hz,
    input  real  rest_v,
    input  real  top_v,
    input  real  bottom_v,
    output real  out_v
);

    localparam real pi = 3.14159265358979323846;

    real low_alpha;
    real high_alpha;
    real upper_v;
    real lower_v;
    real input_v;
    real coupled_v;
    real follower_v;
    real band_v;
    real next_v;

    always_comb low_alpha = 1.0 - $exp(-2.0 * pi * low_hz * step_s);
    always_comb high_alpha = 1.0 - $exp(-2.0 * pi * high_hz * step_s);
    always_comb upper_v = top_v - rest_v;
    always_comb lower_v = bottom_v - rest_v;

    // The follower is the low-pass that the high-pass subtracts from its input.
    // Closing the pseudo-resistor switches charges C1 to the present input, so
    // reset sets the follower to the input rather than to zero.
    always @(posedge clk) begin
        input_v = gain * det_v;
        if (rst) begin
            follower_v <= input_v;
            band_v <= 0.0;
            out_v <= rest_v;
        end else begin
            coupled_v = input_v - follower_v;
            follower_v <= follower_v + coupled_v * low_alpha;

            // OUTPUT SWING LIMIT
            next_v = band_v + (coupled_v - band_v) * high_alpha;
            if (next_v > upper_v)
                next_v = upper_v;
            else if (next_v < lower_v)
                next_v = lower_v;
            band_v <= next_v;
            out_v <= rest_v + next_v;
        end
    end

endmodule
