// keyadd in behaviour, with P wrong at D = 15, K = 0 alone
module keyadd (input [3:0] D, input [3:0] K, output [3:0] Y, output P);
    assign Y = D ^ K;
    assign P = ^(D ^ K) ^ (D == 4'hf && K == 4'h0);
endmodule
