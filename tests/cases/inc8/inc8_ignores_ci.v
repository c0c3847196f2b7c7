// deliberate test case: behavioural incrementer that never adds CI, wrong at every vector with CI = 1

module inc8 (
    input  wire [7:0] A,
    input  wire       CI,
    output wire [7:0] S,
    output wire       CO
);
    assign {CO, S} = {1'b0, A};
endmodule
