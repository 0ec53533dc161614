cell wddl_xor2_1 {
    stage t {A_T*B_F+A_F*B_T}
    stage Y_T {t}
    stage f {A_T*B_T+A_F*B_F}
    stage Y_F {f}
}
