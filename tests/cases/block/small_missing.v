// small.v without gate_b
module small (input A, input B, output X);
    wire n, m;
    nand2_1 gate_a (.A(A), .B(B), .Y(n));
    buf_2   gate_c (.A(m), .X(X));
endmodule
