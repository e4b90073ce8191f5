// Loop filter with band tracking tied off
`timescale 1ps/1fs

module filter_bench (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,
    input  logic              enable,
    input  logic [8:0]        preset_code,
    input  logic signed [5:0] base_cycles,
    input  logic signed [1:0] slip,
    input  logic [8:0]        since_rise,
    input  logic [26:0]       integral_weight,
    input  logic [31:0]       code_weight,
    input  logic [15:0]       gain,
    output logic [8:0]        fine
);

    loop_filter filter (
        .clk(clk),
        .rst_n(rst_n),
        .load(load),
        .clear(load),
        .enable(enable),
        .preset_code(preset_code),
        .base_cycles(base_cycles),
        .slip(slip),
        .since_rise(since_rise),
        .integral_weight(integral_weight),
        .code_weight(code_weight),
        .gain(gain),
        .track_en(1'b0),
        .n(4'd10),
        .band(6'd32),
        .step_load(1'b0),
        .step_valid(2'b00),
        .step_below(9'd0),
        .step_above(9'd0),
        .fine(fine),
        .band_up(),
        .band_down(),
        .gain_correction()
    );

endmodule
