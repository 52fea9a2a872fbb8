// ----------------------------------------------------------------------------
// seam_mux2_1.func.v  two-input multiplexer function
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module seam_mux2_1 (
    input  A0,
    input  A1,
    input  S,
    output X
);
    assign X = S ? A1 : A0;
endmodule
