module tiny (A, Y);
    input A;
    output Y;

    INV_X1 inv (.A(A), .Y(Y));
endmodule
