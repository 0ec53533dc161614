// Testbench for keyadd: every value of D and K through precharge and evaluation
`timescale 1ns/1ps

module keyadd_tb;
    reg  [3:0] D;
    reg  [3:0] K;
    reg        PRE;
    wire [3:0] Y_T, Y_F;
    wire       P_T, P_F, C_T, C_F, ZH_T, ZH_F;
    wire       DONE, ALARM;

    reg  [3:0] y;
    reg  [2:0] low_sum;
    reg        carry;
    reg        wrong;
    reg        alarm_seen;
    integer    value;
    integer    mismatches;
    integer    reported;

    keyadd dut (.D(D), .K(K), .PRE(PRE), .Y_T(Y_T), .Y_F(Y_F), .P_T(P_T), .P_F(P_F),
        .C_T(C_T), .C_F(C_F), .ZH_T(ZH_T), .ZH_F(ZH_F), .DONE(DONE), .ALARM(ALARM));

    task report(input [8*32-1:0] phase);
        begin
            if (!wrong && reported < 8) begin
                $display("mismatch: %0s D=%b K=%b Y_T=%b Y_F=%b P=%b%b C=%b%b ZH=%b%b DONE=%b ALARM=%b",
                    phase, D, K, Y_T, Y_F, P_T, P_F, C_T, C_F, ZH_T, ZH_F, DONE, ALARM);
                reported = reported + 1;
            end
            wrong = 1;
        end
    endtask

    // ALARM between the samples
    // A change away from 0 counts against the value in progress, so the first
    // 10 ns, while the netlist settles from X, count against none. A level held
    // from the start gives no event, so the precharge check reads ALARM too.
    always @(ALARM)
        if (ALARM !== 1'b0)
            alarm_seen = 1;

    // The models' longest path is well under 5 ns, so 10 ns after each edge of PRE
    // is settled. D and K change only in precharge. Every compare is !==, so an X
    // or Z output counts as wrong.
    initial begin
        mismatches = 0;
        reported = 0;
        PRE = 1;
        {D, K} = 0;
        #10;
        for (value = 0; value < 256; value = value + 1) begin
            wrong = 0;
            alarm_seen = 0;
            PRE = 1;
            #5;
            {D, K} = value;
            #5;
            if ({Y_T, Y_F, P_T, P_F, C_T, C_F, ZH_T, ZH_F} !== 14'b0 || DONE !== 1'b0
                    || ALARM !== 1'b0)
                report("precharge");
            if (alarm_seen)
                report("ALARM pulse in precharge");

            y = D ^ K;
            low_sum = D[1:0] + K[1:0];
            carry = low_sum[2];
            PRE = 0;
            #10;
            if (Y_T !== y || Y_F !== ~y || P_T !== ^y || P_F !== ~^y || C_T !== carry
                    || C_F !== !carry || ZH_T !== (y[3:2] == 0) || ZH_F !== (y[3:2] != 0)
                    || DONE !== 1'b1)
                report("evaluation");
            if (alarm_seen)
                report("ALARM pulse in evaluation");

            if (wrong)
                mismatches = mismatches + 1;
        end
        $display("vectors = %0d", value);
        $display("mismatches = %0d", mismatches);
        $finish;
    end
endmodule
