// Denvo receiver chain from available RF power to the data bit.
`timescale 1ns / 1ps

module denvo_rx #(
    parameter real step_s = 10e-9
) (
    input  logic clk,
    input  logic rst,
    input  real  power_w,
    input  real  noise_v,
    input  real  detector_power_dbm,
    input  real  detector_step_v,
    input  real  detector_exponent,
    input  real  detector_pole_hz,
    input  real  amplifier_gain,
    input  real  amplifier_low_hz,
    input  real  amplifier_high_hz,
    input  real  amplifier_rest_v,
    input  real  amplifier_top_v,
    input  real  amplifier_bottom_v,
    input  real  comparator_rise_v,
    input  real  comparator_fall_v,
    input  real  comparator_rise_delay_s,
    input  real  comparator_fall_delay_s,
    output logic data,
    output real  out_v
);

    real det_v;

    detector #(.step_s(step_s)) detector (
        .clk(clk),
        .power_w(power_w),
        .noise_v(noise_v),
        .reference_dbm(detector_power_dbm),
        .step_v(detector_step_v),
        .exponent(detector_exponent),
        .pole_hz(detector_pole_hz),
        .det_v(det_v)
    );

    amplifier #(.step_s(step_s)) amplifier (
        .clk(clk),
        .rst(rst),
        .det_v(det_v),
        .gain(amplifier_gain),
        .low_hz(amplifier_low_hz),
        .high_hz(amplifier_high_hz),
        .rest_v(amplifier_rest_v),
        .top_v(amplifier_top_v),
        .bottom_v(amplifier_bottom_v),
        .out_v(out_v)
    );

    comparator #(.step_s(step_s)) comparator (
        .clk(clk),
        .rst(rst),
        .in_v(out_v),
        .rise_v(comparator_rise_v),
        .fall_v(comparator_fall_v),
        .rise_delay_s(comparator_rise_delay_s),
        .fall_delay_s(comparator_fall_delay_s),
        .data(data)
    );

endmodule
