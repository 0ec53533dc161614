cell rail_select_1 {
    stage s_n {S}
    stage y_n {S*A_T+s_n*A_F}
    stage Y {y_n}
}
