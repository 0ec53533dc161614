// keyadd in behaviour, with P left undriven
module keyadd (input [3:0] D, input [3:0] K, output [3:0] Y, output P);
    assign Y = D ^ K;
endmodule
