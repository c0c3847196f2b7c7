// deliberate test case: behavioural incrementer whose CO is stuck at 0, wrong only at A = 255 with CI = 1

module inc8 (
    input  wire [7:0] A,
    input  wire       CI,
    output wire [7:0] S,
    output wire       CO
);
    assign S = A + CI;
    assign CO = 1'b0;
endmodule
