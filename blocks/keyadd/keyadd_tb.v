// Testbench for keyadd: every value of D and K, against Y = D ^ K and P = ^Y
`timescale 1ns/1ps

module keyadd_tb;
    reg  [3:0] D;
    reg  [3:0] K;
    wire [3:0] Y;
    wire       P;
    integer    value;
    integer    mismatches;

    keyadd dut (.D(D), .K(K), .Y(Y), .P(P));

    // The models' longest path is well under 2 ns, so 10 ns per vector is
    // settled. The !== compare counts an X or Z output as a mismatch.
    initial begin
        mismatches = 0;
        for (value = 0; value < 256; value = value + 1) begin
            {D, K} = value;
            #10;
            if (Y !== (D ^ K) || P !== ^(D ^ K)) begin
                mismatches = mismatches + 1;
                if (mismatches <= 8)
                    $display("mismatch: D=%b K=%b Y=%b P=%b", D, K, Y, P);
            end
        end
        $display("vectors = %0d", value);
        $display("mismatches = %0d", mismatches);
        $finish;
    end
endmodule
