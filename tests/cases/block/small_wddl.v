// The carry of two bits in WDDL, as written by hand
module small_wddl (input A0, input B0, input A1, input B1, output C_T, output C_F);
    wire a0_f, b0_f, a1_f, b1_f;
    wire c_t, c_f, g_t, g_f, p_t, p_f;
    inv_1 rail_a0 (.A(A0), .Y(a0_f));
    inv_1 rail_b0 (.A(B0), .Y(b0_f));
    inv_1 rail_a1 (.A(A1), .Y(a1_f));
    inv_1 rail_b1 (.A(B1), .Y(b1_f));
    wddl_and2_1 gen_0 (.A_T(A0), .A_F(a0_f), .B_T(B0), .B_F(b0_f), .Y_T(c_t), .Y_F(c_f));
    wddl_and2_1 gen_1 (.A_T(A1), .A_F(a1_f), .B_T(B1), .B_F(b1_f), .Y_T(g_t), .Y_F(g_f));
    wddl_and2_2 prop_1 (.A_T(a1_f), .A_F(A1), .B_T(b1_f), .B_F(B1), .Y_T(p_f), .Y_F(p_t));
    wddl_ao21_1 carry (.A1_T(p_t), .A1_F(p_f), .A2_T(c_t), .A2_F(c_f),
        .B1_T(g_t), .B1_F(g_f), .Y_T(C_T), .Y_F(C_F));
endmodule
