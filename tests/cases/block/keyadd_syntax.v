// keyadd with a statement that does not parse
module keyadd (input [3:0] D, input [3:0] K, output [3:0] Y, output P);
    assign Y = D ^ ;
    assign P = ^(D ^ K);
endmodule
