// keyadd in behaviour, with P left undriven
module keyadd (input [3:0] D, input [3:0] K, output [3:0] Y, output P,
               output C_T, output C_F);
    assign Y = D ^ K;
    assign C_T = D[1] & K[1] | (D[1] | K[1]) & D[0] & K[0];
    assign C_F = !C_T;
endmodule
