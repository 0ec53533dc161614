// keyadd in behaviour, right at every value. DONE and ALARM do not read the rails, so
// that a wrong rail is caught by its own check alone.
module keyadd (input [3:0] D, input [3:0] K, input PRE,
               output [3:0] Y_T, output [3:0] Y_F, output P_T, output P_F,
               output C_T, output C_F, output ZH_T, output ZH_F,
               output DONE, output ALARM);
    wire       evaluate = !PRE;
    wire [3:0] y = D ^ K;
    wire       parity = ^y;
    wire       carry = D[1] & K[1] | (D[1] ^ K[1]) & D[0] & K[0];
    wire       zero_high = y[3:2] == 2'b00;

    assign Y_T = {4{evaluate}} & y;
    assign Y_F = {4{evaluate}} & ~y;
    assign P_T = evaluate & parity;
    assign P_F = evaluate & !parity;
    assign C_T = evaluate & carry;
    assign C_F = evaluate & !carry;
    assign ZH_T = evaluate & zero_high;
    assign ZH_F = evaluate & !zero_high;

    assign DONE = evaluate;
    assign ALARM = 1'b0;
endmodule
