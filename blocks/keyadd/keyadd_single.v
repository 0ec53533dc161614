// Single-rail key addition with parity, kept as the reference for keyadd's energy.
// Each bit is Y = D ^ K and P is the parity of Y, in static cells. The carry out of
// D[1:0] + K[1:0] uses the first WDDL cells on rails that inv_1 makes from D and K,
// with no precharge. This netlist does not go through the flow.

module keyadd_single (
    input  [3:0] D,
    input  [3:0] K,
    output [3:0] Y,
    output       P,
    output       C_T,
    output       C_F
);
    wire       one;
    wire [3:0] nand_dk;
    wire [3:0] xnor_dk;
    wire [3:0] sum;
    wire       low_a, low_b, low_c, parity_low;
    wire       high_nor, parity_high;
    wire       last_nor, parity_all;
    wire [1:0] D_F, K_F;
    wire       c1_T, c1_F, g1_T, g1_F, p1_T, p1_F;

    // Tie
    // HI holds the spare inputs that turn oai21_1 into a NOR and aoi31_1 into
    // an aoi21. LO is not used.
    conb_1 tie (.HI(one), .LO());

    // Key addition, one bit each
    // xnor = !((D | K) & !(D & K)), then an inverter gives the sum and feeds the
    // parity tree, and buf_2 drives the output port.
    nand2_1 nand_0 (.A(D[0]), .B(K[0]), .Y(nand_dk[0]));
    nand2_1 nand_1 (.A(D[1]), .B(K[1]), .Y(nand_dk[1]));
    nand2_1 nand_2 (.A(D[2]), .B(K[2]), .Y(nand_dk[2]));
    nand2_1 nand_3 (.A(D[3]), .B(K[3]), .Y(nand_dk[3]));

    oai21_1 xnor_0 (.A1(D[0]), .A2(K[0]), .B1(nand_dk[0]), .Y(xnor_dk[0]));
    oai21_1 xnor_1 (.A1(D[1]), .A2(K[1]), .B1(nand_dk[1]), .Y(xnor_dk[1]));
    oai21_1 xnor_2 (.A1(D[2]), .A2(K[2]), .B1(nand_dk[2]), .Y(xnor_dk[2]));
    oai21_1 xnor_3 (.A1(D[3]), .A2(K[3]), .B1(nand_dk[3]), .Y(xnor_dk[3]));

    inv_1 sum_0 (.A(xnor_dk[0]), .Y(sum[0]));
    inv_1 sum_1 (.A(xnor_dk[1]), .Y(sum[1]));
    inv_1 sum_2 (.A(xnor_dk[2]), .Y(sum[2]));
    inv_1 sum_3 (.A(xnor_dk[3]), .Y(sum[3]));

    buf_2 out_y0 (.A(sum[0]), .X(Y[0]));
    buf_2 out_y1 (.A(sum[1]), .X(Y[1]));
    buf_2 out_y2 (.A(sum[2]), .X(Y[2]));
    buf_2 out_y3 (.A(sum[3]), .X(Y[3]));

    // Parity of bits 0 and 1
    // Four nand2_1 make an XOR. It reads the two xnor nets, whose XOR equals that
    // of the sums.
    nand2_1 low_nand_a (.A(xnor_dk[0]), .B(xnor_dk[1]), .Y(low_a));
    nand2_1 low_nand_b (.A(xnor_dk[0]), .B(low_a), .Y(low_b));
    nand2_1 low_nand_c (.A(xnor_dk[1]), .B(low_a), .Y(low_c));
    nand2_1 low_nand_d (.A(low_b), .B(low_c), .Y(parity_low));

    // Parity of bits 2 and 3
    // oai21_1 with B1 high is a NOR, and aoi21_1 gives
    // !((a & b) | !(a | b)) = a ^ b.
    oai21_1 high_nor_gate (.A1(sum[2]), .A2(sum[3]), .B1(one), .Y(high_nor));
    aoi21_1 high_xor (.A1(sum[2]), .A2(sum[3]), .B1(high_nor), .Y(parity_high));

    // Parity of all four
    // The same XOR as above, with aoi31_1 in place of aoi21_1. A3 is tied high,
    // so its AND term detects that both halves are one.
    oai21_1 last_nor_gate (.A1(parity_low), .A2(parity_high), .B1(one), .Y(last_nor));
    aoi31_1 last_xor (.A1(parity_low), .A2(parity_high), .A3(one), .B1(last_nor), .Y(parity_all));

    buf_2 out_p (.A(parity_all), .X(P));

    // False rails of D[1:0] and K[1:0]
    // The ports are the true rails.
    inv_1 rail_d0 (.A(D[0]), .Y(D_F[0]));
    inv_1 rail_k0 (.A(K[0]), .Y(K_F[0]));
    inv_1 rail_d1 (.A(D[1]), .Y(D_F[1]));
    inv_1 rail_k1 (.A(K[1]), .Y(K_F[1]));

    // Generate from bit 0, generate and propagate of bit 1
    // The OR is a WDDL AND on swapped rails, so wddl_and2_2 reads the false
    // rails on A_T and B_T and gives p1 = D[1] | K[1] on Y_F.
    wddl_and2_1 gen_0 (.A_T(D[0]), .A_F(D_F[0]), .B_T(K[0]), .B_F(K_F[0]),
        .Y_T(c1_T), .Y_F(c1_F));
    wddl_and2_1 gen_1 (.A_T(D[1]), .A_F(D_F[1]), .B_T(K[1]), .B_F(K_F[1]),
        .Y_T(g1_T), .Y_F(g1_F));
    wddl_and2_2 prop_1 (.A_T(D_F[1]), .A_F(D[1]), .B_T(K_F[1]), .B_F(K[1]),
        .Y_T(p1_F), .Y_F(p1_T));

    // Carry out of D[1:0] + K[1:0]
    // carry = g1 | p1 & c1
    wddl_ao21_1 carry (.A1_T(p1_T), .A1_F(p1_F), .A2_T(c1_T), .A2_F(c1_F),
        .B1_T(g1_T), .B1_F(g1_F), .Y_T(C_T), .Y_F(C_F));
endmodule
