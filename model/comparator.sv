// Hysteretic comparator whose decisions reach data after an inertial delay.
`timescale 1ns / 1ps

module comparator #(
    parameter real step_s = 10e-9
) (
    input  logic clk,
    input  logic rst,
    input  real  in_v,
    input  real  rise_v,
    input  real  fall_v,
    input  real  rise_delay_s,
    input  real  fall_delay_s,
    output logic data
);

    int   rise_steps;
    int   fall_steps;
    logic decision;
    logic next_decision;
    int   remaining;

    always_comb rise_steps = $rtoi(rise_delay_s / step_s + 0.5);
    always_comb fall_steps = $rtoi(fall_delay_s / step_s + 0.5);

    // A decision that data already shows cancels the one still pending, so a
    // crossing that reverses within its delay never reaches data.
    always @(posedge clk) begin
        if (rst) begin
            decision <= 1'b0;
            remaining <= 0;
            data <= 1'b0;
        end else begin
            if (decision)
                next_decision = !(in_v < fall_v);
            else
                next_decision = in_v >= rise_v;

            if (next_decision == data) begin
                remaining <= 0;
            end else if (next_decision != decision) begin
                if (next_decision) begin
                    remaining <= rise_steps - 1;
                    if (rise_steps <= 0)
                        data <= next_decision;
                end else begin
                    remaining <= fall_steps - 1;
                    if (fall_steps <= 0)
                        data <= next_decision;
                end
            end else begin
                remaining <= remaining - 1;
                if (remaining <= 0)
                    data <= next_decision;
            end
            decision <= next_decision;
        end
    end

endmodule
