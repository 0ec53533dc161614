cell mux_1 {
    stage s_n {S}
    stage Y {s_n*A0+S*A1}
}
