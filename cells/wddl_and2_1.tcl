cell wddl_and2_1 {
    stage t {A_T*B_T}
    stage Y_T {t}
    stage f {A_F+B_F}
    stage Y_F {f}
}
