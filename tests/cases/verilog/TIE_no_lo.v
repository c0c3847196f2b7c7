// case for tests/test_verilog.py: TIE that has lost its output LO

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module TIE (
    HI
);

    output HI;
    supply1 VPWR;
    supply0 VGND;

    assign HI = VPWR === 1'b1 && VGND === 1'b0 ? 1'b1 : 1'bx;
endmodule
`endcelldefine

`default_nettype wire
