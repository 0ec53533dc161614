// small.v with gate_a and gate_b exchanging cells
module small (input A, input B, output X);
    wire n, m;
    inv_1   gate_a (.A(A), .B(B), .Y(n));
    nand2_1 gate_b (.A(n), .Y(m));
    buf_2   gate_c (.A(m), .X(X));
endmodule
