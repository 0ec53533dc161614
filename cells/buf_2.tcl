cell buf_2 {
    stage X_n {A}
    stage X {X_n} -drive 2
}
