cell uneven_1 {
    stage t {A_T*B_T}
    stage Y_T {t}
    stage Y_F {A_F}
}
