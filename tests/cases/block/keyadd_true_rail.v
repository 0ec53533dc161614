// keyadd in behaviour, with C_T wrong at D = 1, K = 3 alone (C_F stays right)
module keyadd (input [3:0] D, input [3:0] K, output [3:0] Y, output P,
               output C_T, output C_F);
    wire carry = D[1] & K[1] | (D[1] | K[1]) & D[0] & K[0];
    assign Y = D ^ K;
    assign P = ^(D ^ K);
    assign C_T = carry ^ (D == 4'h1 && K == 4'h3);
    assign C_F = !carry;
endmodule
