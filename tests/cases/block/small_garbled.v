// small.v with gate_b's name left out
module small (input A, input B, output X);
    wire n, m;
    nand2_1 gate_a (.A(A), .B(B), .Y(n));
    inv_1   (.A(n), .Y(m));
    buf_2   gate_c (.A(m), .X(X));
endmodule
