// Register view of the control logic
`timescale 1ns / 1ps

module test_register (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sle,
    input  logic       rst_n,
    output logic       sdo,
    output logic [5:0] sel
);

    // Tie the tuning side off
    ladder_control control (
        .sclk(sclk),
        .sdi(sdi),
        .sle(sle),
        .rst_n(rst_n),
        .sdo(sdo),
        .ref_clk(1'b0),
        .pd(1'b0),
        .trim_in(5'd0),
        .cmp(1'b0),
        .code(),
        .sel(sel),
        .tune_enable(),
        .tune_reset(),
        .tune_sign(),
        .tune_integrate(),
        .tune_compare()
    );

endmodule
