cell both_rails_1 {
    stage y_n {A_F+A_T*B_T*B_F}
    stage Y {y_n}
}
