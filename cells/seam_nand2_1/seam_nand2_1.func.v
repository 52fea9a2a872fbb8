// ----------------------------------------------------------------------------
// seam_nand2_1.func.v  two-input NAND function
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module seam_nand2_1 (
    input  A,
    input  B,
    output Y
);
    assign Y = ~(A & B);
endmodule
