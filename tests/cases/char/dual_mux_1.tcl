cell dual_mux_1 {
    stage t {S_T*A0_T+S_F*A1_T}
    stage Y_T {t}
    stage f {S_T*A0_F+S_F*A1_F}
    stage Y_F {f}
}
