cell wddl_and2_2 {
    stage t {A_T*B_T}
    stage Y_T {t} -drive 2
    stage f {A_F+B_F}
    stage Y_F {f} -drive 2
}
