// case for tests/test_verilog.py: TIE with its two levels exchanged, HI = 0 and LO = 1

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module TIE (
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    HI,
    LO
);

    output HI;
    output LO;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif

    wire powered;

    assign powered = VPWR === 1'b1 && VGND === 1'b0;
    assign HI = powered ? 1'b0 : 1'bx;
    assign LO = powered ? 1'b1 : 1'bx;
endmodule
`endcelldefine

`default_nettype wire
