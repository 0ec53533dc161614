// Testbench for keyadd: every value of D and K, against Y = D ^ K, P = ^Y and
// the carry out of D[1:0] + K[1:0] on both rails
`timescale 1ns/1ps

module keyadd_tb;
    reg  [3:0] D;
    reg  [3:0] K;
    wire [3:0] Y;
    wire       P;
    wire       C_T;
    wire       C_F;
    reg  [2:0] low_sum;
    reg        carry;
    integer    value;
    integer    mismatches;

    keyadd dut (.D(D), .K(K), .Y(Y), .P(P), .C_T(C_T), .C_F(C_F));

    // The models' longest path is well under 2 ns, so 10 ns per vector is
    // settled. The !== compare counts an X or Z output as a mismatch.
    initial begin
        mismatches = 0;
        for (value = 0; value < 256; value = value + 1) begin
            {D, K} = value;
            low_sum = D[1:0] + K[1:0];
            carry = low_sum[2];
            #10;
            if (Y !== (D ^ K) || P !== ^(D ^ K) || C_T !== carry || C_F !== !carry) begin
                mismatches = mismatches + 1;
                if (mismatches <= 8)
                    $display("mismatch: D=%b K=%b Y=%b P=%b C_T=%b C_F=%b", D, K, Y, P, C_T, C_F);
            end
        end
        $display("vectors = %0d", value);
        $display("mismatches = %0d", mismatches);
        $finish;
    end
endmodule
