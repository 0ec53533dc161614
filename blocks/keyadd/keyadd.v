// Dual-rail key addition with parity, built by hand from wolay cells.
// wddl_pre_1 turns D and K into WDDL pairs that are both low while PRE is high and
// carry the data while PRE is low, and WDDL gates give Y = D ^ K, its parity, the
// carry out of D[1:0] + K[1:0] and a zero flag for Y[3:2]. Static cells watch the
// output pairs for DONE and ALARM. The flow keeps every instance as it is.

module keyadd (
    input  [3:0] D,
    input  [3:0] K,
    input        PRE,
    output [3:0] Y_T,
    output [3:0] Y_F,
    output       P_T,
    output       P_F,
    output       C_T,
    output       C_F,
    output       ZH_T,
    output       ZH_F,
    output       DONE,
    output       ALARM
);
    wire       one, zero;
    wire       precharge;
    wire [3:0] d_T, d_F, k_T, k_F;
    wire       low_T, low_F, high_T, high_F;
    wire       c0_T, c0_F, g1_T, g1_F;
    wire [6:0] open_n;
    wire [5:0] valid;
    wire       both_n0, both0, quiet_01;
    wire       both_n2, both2, quiet_23;
    wire       both_nz, both_nc, both_zc, quiet_zcp;

    // Tie
    // HI starts the DONE chain and LO turns aoi31_1 into a three-input NAND.
    conb_1 tie (.HI(one), .LO(zero));

    // Precharge
    // One buf_2 drives PRE to the eight wddl_pre_1.
    buf_2 pre_buffer (.A(PRE), .X(precharge));

    // Dual-rail inputs, both rails low while PRE is high
    wddl_pre_1 pre_d0 (.D(D[0]), .PRE(precharge), .Y_T(d_T[0]), .Y_F(d_F[0]));
    wddl_pre_1 pre_d1 (.D(D[1]), .PRE(precharge), .Y_T(d_T[1]), .Y_F(d_F[1]));
    wddl_pre_1 pre_d2 (.D(D[2]), .PRE(precharge), .Y_T(d_T[2]), .Y_F(d_F[2]));
    wddl_pre_1 pre_d3 (.D(D[3]), .PRE(precharge), .Y_T(d_T[3]), .Y_F(d_F[3]));
    wddl_pre_1 pre_k0 (.D(K[0]), .PRE(precharge), .Y_T(k_T[0]), .Y_F(k_F[0]));
    wddl_pre_1 pre_k1 (.D(K[1]), .PRE(precharge), .Y_T(k_T[1]), .Y_F(k_F[1]));
    wddl_pre_1 pre_k2 (.D(K[2]), .PRE(precharge), .Y_T(k_T[2]), .Y_F(k_F[2]));
    wddl_pre_1 pre_k3 (.D(K[3]), .PRE(precharge), .Y_T(k_T[3]), .Y_F(k_F[3]));

    // Key addition, Y = D ^ K
    // The WDDL gates drive the ports themselves. A buf_2 would be needed on both
    // rails of a pair to keep them alike, fourteen in all for a 10 fF load.
    wddl_xor2_1 sum_0 (.A_T(d_T[0]), .A_F(d_F[0]), .B_T(k_T[0]), .B_F(k_F[0]),
        .Y_T(Y_T[0]), .Y_F(Y_F[0]));
    wddl_xor2_1 sum_1 (.A_T(d_T[1]), .A_F(d_F[1]), .B_T(k_T[1]), .B_F(k_F[1]),
        .Y_T(Y_T[1]), .Y_F(Y_F[1]));
    wddl_xor2_1 sum_2 (.A_T(d_T[2]), .A_F(d_F[2]), .B_T(k_T[2]), .B_F(k_F[2]),
        .Y_T(Y_T[2]), .Y_F(Y_F[2]));
    wddl_xor2_1 sum_3 (.A_T(d_T[3]), .A_F(d_F[3]), .B_T(k_T[3]), .B_F(k_F[3]),
        .Y_T(Y_T[3]), .Y_F(Y_F[3]));

    // Parity of Y
    wddl_xor2_1 parity_low (.A_T(Y_T[0]), .A_F(Y_F[0]), .B_T(Y_T[1]), .B_F(Y_F[1]),
        .Y_T(low_T), .Y_F(low_F));
    wddl_xor2_1 parity_high (.A_T(Y_T[2]), .A_F(Y_F[2]), .B_T(Y_T[3]), .B_F(Y_F[3]),
        .Y_T(high_T), .Y_F(high_F));
    wddl_xor2_1 parity (.A_T(low_T), .A_F(low_F), .B_T(high_T), .B_F(high_F),
        .Y_T(P_T), .Y_F(P_F));

    // Carry out of D[1:0] + K[1:0]
    // carry = g1 | y1 & c0, with the propagate y1 = D[1] ^ K[1] taken from sum_1.
    wddl_and2_1 gen_0 (.A_T(d_T[0]), .A_F(d_F[0]), .B_T(k_T[0]), .B_F(k_F[0]),
        .Y_T(c0_T), .Y_F(c0_F));
    wddl_and2_1 gen_1 (.A_T(d_T[1]), .A_F(d_F[1]), .B_T(k_T[1]), .B_F(k_F[1]),
        .Y_T(g1_T), .Y_F(g1_F));
    wddl_ao21_1 carry (.A1_T(Y_T[1]), .A1_F(Y_F[1]), .A2_T(c0_T), .A2_F(c0_F),
        .B1_T(g1_T), .B1_F(g1_F), .Y_T(C_T), .Y_F(C_F));

    // Zero flag of Y[3:2]
    // Inversion in WDDL is a swap of the rails, so the AND of !y2 and !y3 reads the
    // false rails on its true inputs. The full flag of Y waits for wddl_and3_1.
    wddl_and2_2 zero_high (.A_T(Y_F[2]), .A_F(Y_T[2]), .B_T(Y_F[3]), .B_F(Y_T[3]),
        .Y_T(ZH_T), .Y_F(ZH_F));

    // DONE, every output pair with one rail high
    // Each oai21_1 gives !((T | F) & valid) and each inv_1 turns it into the running
    // AND. The pairs that settle last (ZH, C, P) come last in the chain.
    oai21_1 open_y0 (.A1(Y_T[0]), .A2(Y_F[0]), .B1(one), .Y(open_n[0]));
    inv_1 valid_y0 (.A(open_n[0]), .Y(valid[0]));
    oai21_1 open_y1 (.A1(Y_T[1]), .A2(Y_F[1]), .B1(valid[0]), .Y(open_n[1]));
    inv_1 valid_y1 (.A(open_n[1]), .Y(valid[1]));
    oai21_1 open_y2 (.A1(Y_T[2]), .A2(Y_F[2]), .B1(valid[1]), .Y(open_n[2]));
    inv_1 valid_y2 (.A(open_n[2]), .Y(valid[2]));
    oai21_1 open_y3 (.A1(Y_T[3]), .A2(Y_F[3]), .B1(valid[2]), .Y(open_n[3]));
    inv_1 valid_y3 (.A(open_n[3]), .Y(valid[3]));
    oai21_1 open_zh (.A1(ZH_T), .A2(ZH_F), .B1(valid[3]), .Y(open_n[4]));
    inv_1 valid_zh (.A(open_n[4]), .Y(valid[4]));
    oai21_1 open_c (.A1(C_T), .A2(C_F), .B1(valid[4]), .Y(open_n[5]));
    inv_1 valid_c (.A(open_n[5]), .Y(valid[5]));
    oai21_1 open_p (.A1(P_T), .A2(P_F), .B1(valid[5]), .Y(open_n[6]));
    inv_1 valid_p (.A(open_n[6]), .Y(DONE));

    // ALARM, some output pair with both rails high
    // nand2_1 gives !(T & F) of a pair, and inv_1 turns it back so that aoi21_1 can
    // add the next pair, !((T & F) | both). A third nand2_1 ORs the conflicts of ZH
    // and C. Each quiet net is high while its pairs have no conflict, and aoi31_1
    // with B1 low is the NAND of the three.
    nand2_1 both_y0 (.A(Y_T[0]), .B(Y_F[0]), .Y(both_n0));
    inv_1 both_y0_high (.A(both_n0), .Y(both0));
    aoi21_1 quiet_y01 (.A1(Y_T[1]), .A2(Y_F[1]), .B1(both0), .Y(quiet_01));

    nand2_1 both_y2 (.A(Y_T[2]), .B(Y_F[2]), .Y(both_n2));
    inv_1 both_y2_high (.A(both_n2), .Y(both2));
    aoi21_1 quiet_y23 (.A1(Y_T[3]), .A2(Y_F[3]), .B1(both2), .Y(quiet_23));

    nand2_1 both_zh (.A(ZH_T), .B(ZH_F), .Y(both_nz));
    nand2_1 both_c (.A(C_T), .B(C_F), .Y(both_nc));
    nand2_1 both_zc_or (.A(both_nz), .B(both_nc), .Y(both_zc));
    aoi21_1 quiet_p (.A1(P_T), .A2(P_F), .B1(both_zc), .Y(quiet_zcp));

    aoi31_1 alarm (.A1(quiet_01), .A2(quiet_23), .A3(quiet_zcp), .B1(zero), .Y(ALARM));
endmodule
