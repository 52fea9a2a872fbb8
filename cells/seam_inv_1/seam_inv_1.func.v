// ----------------------------------------------------------------------------
// seam_inv_1.func.v  inverter function
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module seam_inv_1 (
    input  A,
    output Y
);
    assign Y = ~A;
endmodule
