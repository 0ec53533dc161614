cell buf_2 {
    stage x_n {A}
    stage X {x_n} -drive 2
}
