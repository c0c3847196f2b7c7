// case for tests/test_verilog.py: MAJ3_X1 with the weight of A raised from 1 to 2,
// Sign(2 A + B + C - 2), which is 1 for A alone

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module MAJ3_X1 (
    A,
    B,
    C,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    X
);

    input  A;
    input  B;
    input  C;
    output X;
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
    wire X_value;

    assign powered = VPWR === 1'b1 && VGND === 1'b0;
    assign X_value = (2 * A + B + C) >= 2;
    assign X = powered ? X_value : 1'bx;

    specify
        (A +=> X) = (0.1400, 0.3000);
        (B +=> X) = (0.1500, 0.3100);
        (C +=> X) = (0.0900, 0.1200);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
