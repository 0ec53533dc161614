/* The same three cells, as the flow writes them */
module small (A,
    B,
    X);
 input A;
 input B;
 output X;

 wire \n ;
 wire m;

 nand2_1 gate_a (.A(A),
    .B(B),
    .Y(\n ));
 inv_1 gate_b (.A(\n ),
    .Y(m));
 buf_2 gate_c (.A(m),
    .X(X));
endmodule
