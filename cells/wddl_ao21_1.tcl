cell wddl_ao21_1 {
    stage t {A1_T*A2_T+B1_T}
    stage Y_T {t}
    stage f {(A1_F+A2_F)*B1_F}
    stage Y_F {f}
}
